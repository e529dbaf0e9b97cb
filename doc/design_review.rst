Design review
=============

The plan was reviewed before any circuit was drawn. Its cases were worked by hand from the
specification and the plan alone. A second review of the plan added two cases (S1 and
S2). The first circuit was then reviewed from its netlists and short single-block runs (C1 to C4),
the whole-circuit benches added L1, and the revised plan was reviewed once more (P1 to P3). The whole
circuit was reviewed from a clean-clone run (W1 to W5), and the plan revised after it once more (Q1 to
Q5). The circuit after the corner work was reviewed from a clean-clone run (M1 to M6), and the plan
revised after that review once more (N1 to N4). A start from a supply ramp, found on the whole circuit
after those reviews, is case E1, and a review of the README's Ports table is case D1. Each finding below was accepted and the plan was changed. Where the circuit is not changed yet, the
case says so and the work stands in ``signoff/pending``.
Figures in the last column are named by the bench that prints them. "Open" means the case is covered by
a row that is still in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - A one-stage integrator leaves X about 25 mV from VCM and unsettled within phi2 (tau 1.1 us
       against 0.48 us), so the charge packet becomes Cc(dV + X - VCM) and f0 locks 10 to 39% off.
     - blocks every f0 row, gain and THD
     - Chold of 20 pF from X to VSS, so each packet sees the cycle mean of X. The integrator has its
       own fixed tail.
     - lock ``x_err_mv``; f0 rows
   * - R2
     - With Cint fixed, the loop's unity gain grows with Cc to 70 to 100 kHz on the 100 kHz band,
       against a smoothing pole of 75 kHz at slow_cold. Phase margin 18 to 44 degrees.
     - blocks lock_overshoot
     - Cint switched with the bank (2, 3 and 4 pF in the circuit, since Mctl's gm/I falls on the
       upper bands), smoothing pole at least 100 kHz at slow_cold,
       four-unit bias diode with at most 2 pF on BIASP.
     - lock ``overshoot_pct``, every band
   * - R3
     - Three degrees of excess phase in each integrator raise each section's Q by 26% and the
       cascade's gain at f0 by 6 dB.
     - blocks gain_100k
     - Net damping error of each section held within -3.9% to +7.4%: mirror doublet at least 60 f0
       and cell DC gain at least 48 dB.
     - f0 ``gain_100k_db``; biquad ``q_1`` to ``q_3`` and ``peak_db_1`` to ``peak_db_3``
   * - R4
     - From enable at slow_cold and 1.08 V the integrator output climbs from VSS at 7.9 mV/us and
       the loop takes 80 to 137 us to lock. X floats in power-down.
     - blocks lock_settle
     - Power-down shorts Cint and holds X at VCM. PRESET holds the integrator output at the 20 kHz
       lock point for 8 cycles after run rises.
     - lock ``settle_us`` at both supply edges
   * - R5
     - A 5% peak-to-peak ripple never enters the 1% band and reads as overshoot. A bias sampled at
       one instant can be 2.5% of f0 off.
     - blocks both lock rows as benched
     - Lock figures from period means. Held-bias benches use the mean of the last 20 periods.
     - lock ``ripple_pct``; f0 rows
   * - R6
     - Charge packets through the 1 kOhm VREF and VCM pins shift their means, and f0 locks 0.94% high
       on 100 kHz.
     - costs f0 margin
     - First kept as a budgeted systematic term; at dV 14 mV it grew to 1.59% on 100 kHz, so it is now
       taken out by the reference sampler (case M4). The benches feed both pins through 1 kOhm.
     - f0_100k_typ
   * - R7
     - Input devices sized for offset load the 5 pF nodes with 0.6 to 1.8 pF, f0 falls 6 to 17% and
       the bands spread by 10%.
     - blocks the f0 rows
     - Small filter devices. Each cap_cmim is drawn as C less its node's gate and drain load.
     - f0 rows, all bands
   * - R8
     - Small replica devices give 1.7 mV offset sigma, or 7% of f0 at 25 mV.
     - blocks the mismatch rows
     - The replica is chopped at fCLK/2 and the integrator has large devices.
     - f0 mismatch rows: every sample within 7.6% (third clean-clone run)
   * - R9
     - The replica output sits at VCM while its diode sits at VGS, a systematic offset of
       (0.45 V - VGS)/A0 that chopping keeps.
     - costs f0 margin
     - Cell DC gain at least 48 dB, term budgeted at 1%.
     - f0 rows at every corner
   * - R10
     - The whole circuit with standard-cell logic costs about 1.3 s per simulated microsecond, and
       the bands bench alone exceeded 30 minutes.
     - bands bench fails as written
     - Master-only benches for f0, lock and noise; bands gets 90 minutes. The whole circuit's CPU
       time was measured and the bench table replanned.
     - ``doc/cpu_time.md``
   * - R11
     - A bare 128-cycle READY rises 270 us before the 20 kHz output settles.
     - misleads the system
     - READY counts 128, 256 or 464 cycles by band and restarts on a BAND change. The 464 on
       20 kHz comes from the output's measured settling (case Q2).
     - control logic bench (open)
   * - S1
     - Swapping the replica's load mirror every cycle moves a drain between the mirror's VGS and X,
       injecting charge of one sign at every swap, about 10% of f0 on 20 kHz at fast_hot.
     - blocks f0_20k at fast_hot
     - The case held in simulation (replica and bank alone, X held at VCM, fast_hot): 5.9 fC a
       swap against a 13.9 fC packet. A small stage now drives the mirror gate and holds the
       mirror-side drain at VCM, so both drains stay at VCM. An OTA on the mirror gate and MOS
       capacitors that cancel the input step then took the residue under 1% (case C4).
     - ``master_chop`` row replica_swap_charge 0.015, 0.84 and 0.34% at tt, slow_cold and fast_hot
   * - S2
     - A settling figure taken on the BIASP voltage hides about 10% of tail-current error, since 1%
       of 0.8 V is 8 mV at gm/I of 12 per volt.
     - lock_settle passes on a wrong quantity
     - settle_us, overshoot_pct and ripple_pct are taken on the drain current of one filter tail
       unit (bench device on BIASP), settling meaning within 1% of that current's final value.
     - lock rows lock_settle and lock_overshoot
   * - C1
     - slow_cold, 100 kHz. Every bank switch was one minimum transmission gate, and the mid and hi
       groups had a select switch in series, so the hi group moved 53% of its ideal charge and f0
       came out 32.7% low.
     - blocks f0_50k and f0_100k at slow_cold
     - Each group is clocked by its own gated phases from the non-overlap generator (one switch at
       each plate, no select switch) and an idle group's plates are held on VCM. The first gated bank
       left 14% of the packet as switch charge in X, so f0 locked 13 to 16% low on every band. The
       x-side switches now open first, the two switches on the x-side plate have the same drive, and
       the switches are 0.3/0.3 um a unit (48 ns at slow_cold).
     - ``bank`` rows bank_charge and bank_offset at every corner (third clean-clone run: charge error
       0.029, 0.0076 and 0.0026%, offset 0.053, 0.042 and 0.019% at tt, slow_cold and fast_hot); f0
       rows at every corner: 2.7, 2.6 and 2.5% high at tt, 3.7, 3.8 and 5.2% high at slow_cold, 0.2, 1.4
       and 1.3% high at fast_hot
   * - C2
     - tt, 100 kHz. The loop settled with a 20 us tail, the lock bench took its final value while
       the tail still moved by 2.5% (87.5 us read, 118.5 us true), and f0 was held on a moving bias.
     - lock_settle read met while failing
     - Preset near each band's own lock point, per-band Cint, and the settled-record rule: a final
       value only where the period-mean tail drifted less than 0.2% over its last 20 periods, else no
       figure.
     - lock ``settle_us``: 40.5 to 57.5 us at tt, 57.5 to 64.5 us at slow_cold and 65.5 us at fast_hot,
       1.32 V (fourth clean-clone run, 2f7cb0c); at fast_hot, 1.08 V the 20 kHz record after the clock
       step misses the settled-record rule by 0.001% (open); f0 ``iu_*_na``
       (every band settled in the f0 records at every corner and in all 10 samples); tests of
       ``settled_final``
   * - C3
     - fast_hot, 100 kHz. The integrator's gain fell from 192 to 25 at the top of the output range,
       and X settled 2.27 mV under VCM, 6.1% of f0.
     - costs f0_100k at fast_hot
     - A two-stage Miller integrator: PMOS-input cascoded first stage, NMOS common-source second
       stage, a Miller capacitor with a nulling rhigh (3 pF since the stability bench, case W5), Cint
       3.6 pF (4.2 pF on 50 and 100 kHz).
       94 to 105 dB at tt and slow_cold in block runs. The single-stage cascoded OTA before it gave
       59 to 64 dB. X is read 10 ns before phi2 falls, where the x switches open, and before the
       clock edge that swaps the chop.
     - lock ``x_err_mv`` at every corner: at most 0.045 mV at tt, 0.060 mV at slow_cold and 0.027 mV
       at fast_hot (third clean-clone run)
   * - C4
     - tt, 20 kHz. Compression and a 2.9% chop swap charge pushed f0 up together, and the 1/4 um
       tails matched to 2.7% sigma.
     - f0_20k margin and f0_20k_mismatch
     - A Miller-compensated five-transistor OTA of 50 dB drives the replica's mirror gate, a MOS
       capacitor from each drain to the opposite gate cancels the input step, the tail unit is
       2/8 um (1.16% sigma from 160 units, two fixed seeds), and VREF - VCM was 22 mV (14 mV since
       the wider input pair, case Q1).
     - ``master_chop`` row replica_swap_charge (at most 1%): 0.015% at tt, 0.84% at slow_cold and
       0.34% at fast_hot on the replica bench
   * - L1
     - Every whole-circuit transient with the kit's flip-flops on transistors stopped with
       "timestep too small", or let a latch settle wrong with no error.
     - function_typ, function_corners, thd_100k and supply_current unmeasured
     - The logic's gate-level netlist runs in Icarus through d_cosim, with its output buffers on
       transistors, and the logic core's current comes from OpenSTA on the run's own VCD.
     - thd, bands and from_enable at every corner they run (third clean-clone run): thd_db -52.4 at tt
       with idd_ua 8.89, -41.0 at slow_cold and -52.4 at fast_hot; bands thd_worst_db -48.7;
       from_enable -48.7 at tt, -49.0 at slow_cold and -46.3 at fast_hot. The slow_cold runs need rshunt for their operating point and
       a 10 ns step limit (``doc/failures.md``)
   * - P1
     - 20 kHz from EN. READY needs 512 cycles, so a 450 us from_enable run ends before READY.
     - function_corners prints no figure
     - Bench lengths follow the READY counts (from_enable 577 us and bands 1027 us with the 464-cycle
       count), and each judged window must lie where READY is high, or the post fails.
     - from_enable ``thd_db`` and bands ``thd_worst_db``, judged after READY; ``doc/cpu_time.md``
       (CI time: case W2)
   * - P2
     - Mismatch, 20 kHz. Every offset-like term grows as 1/dV, and the stack passes 10% below
       about 19 mV.
     - f0 mismatch rows
     - dV = 22 mV, the flat minimum of the worst 20 kHz stack (8.4% against 8.5% at 25 mV and 8.6% at
       18 mV, worked from the first circuit's terms), with the integrator pair kept at 200 um2. The wider
       input pair of case Q1 raised compression, so dV is now 14 mV, and the mismatch stack has less room.
     - f0 mismatch rows at 14 mV: at most 8.9, 9.3 and 8.4% over the 10 samples, all from sample 5
       (fourth clean-clone run, 2f7cb0c; 7.6, 6.7 and 6.0% at 22 mV in the third)
   * - P3
     - EN rising. X was released with EN, so the preset's charge on Cint came out of Chold when
       PRESET ended, and the 20 kHz tail overshot to twice its final value.
     - lock_settle margin
     - X held at VCM and the integrator output disconnected while PRESET is high; all released on
       the rising CLK edge that starts phi1.
     - lock ``excursion_*_pct`` (from the end of the first PRESET cycle) and ``settle_*_us`` on every
       band; the excursion is still open (case W5)
   * - W1
     - slow_cold, 1.08 V, 100 kHz. The tails sat in triode (about 0.10 V across the replica's tail),
       so H2 was -41.3 dB, THD -41.0 dB, and the lock had no figure after the clock step.
     - main figure at 1 dB of margin; lock rows at slow_cold
     - A 1.5/2 um input pair in every gm unit, five times the W/L: VSG 0.41 V at slow_cold, and the
       same gm at about 130 nA a tail, so the 2/8 um tail's VDSsat falls to 0.134 V. dV 14 mV (case Q1).
     - f0 row tail_headroom (own, at least 50 mV): 259.8, 81.2 and 201.7 mV at tt, slow_cold and fast_hot;
       thd ``h2_db`` -57.9, -71.5 and -53.0 dB and ``thd_db`` -49.4, -49.4 and -48.9 dB at tt, slow_cold and fast_hot
       (fourth clean-clone run, 2f7cb0c). lock at slow_cold, 1.08 V now settles (64.5 us at 1.08 V and 57.5 us at 1.32 V). H2 at fast_hot is over the
       plan's -55 dB (``margin`` in ``signoff/pending``)
   * - W2
     - Every landing. A clean-clone CI took 79 to 84 minutes and about 600 CPU-minutes, and could not
       finish on 2 cores inside CI's two hours.
     - CI over its time
     - The lock rows share six supply-edge runs, f0 and lock records end once the settled-record
       rule is met, the 20 kHz READY count comes from the measured settling, six-segment load stacks
       in the filter cells, KLU and chgtol 1e-13 in the whole-circuit benches (with a 10 ns output delay
       on the co-simulated logic, which chgtol needs), trapezoidal integration with chgtol 1e-13 in the
       master's benches, and a clock generator without slow ramps. The step limit stays, since a trial
       without it still stopped.
     - CPU and wall time of the clean-clone CI, per run, in ``doc/cpu_time.md``: 185 CPU-minutes and
       26.4 minutes in the third run; bands takes 24.4 to 25.9 minutes over three runs, about the 25
       allowed to one run
   * - W3
     - tt, 100 kHz. The whole circuit's f0 read about 1.4% under the held filter's AC at the same
       BIASP, cause not found.
     - f0 rows may read 1 to 2% off
     - The thd bench runs the held filter in a transient at its own run's mean BIASP, with the same
       input and DFT window, and prints f0_gap_pct and the held AC's phase. The 1.4% was two parts:
       compression, a true large-signal shift, and a lock point 1.3 to 2.4 mV higher in BIASP in the
       whole-circuit benches (-1.0% of f0), two thirds of it from the co-simulation's 10 ns output delay
       on CHOP (``doc/failures.md``). That part is carried in ``signoff/pending`` (f0_lock_point).
     - thd ``f0_gap_pct`` +0.038, +0.042 and +0.035% and ``held_phase_deg`` +9.6, +13.0 and +1.3 degrees at tt,
       slow_cold and fast_hot (fourth clean-clone run, 2f7cb0c)
   * - W4
     - The drawn biquad. The held filter is built from cells/, so an extracted run would still
       simulate the schematic.
     - extracted f0 and noise rows would be false
     - Open, with the layout. The thd bench's held filter already copies gm_cell, biquad, biquad_out
       and filter from the run's own netlist and fails where one is missing; the f0 and noise benches
       still read cells/.
     - none yet (``layout`` in ``signoff/pending``)
   * - W5
     - Every band, EN rising. The replica's gate driver slews for about 20 us after EN, the tail sits
       -59 to +57% off during PRESET, and no bench shows the local loops stable.
     - stability requirement; lock_settle margin
     - A stability bench breaks the integrator's loop at its OTA's output and the replica's gate loop at
       the driver's input (Middlebrook's double injection, zero DC) at each band's lock, taken as a DC
       operating point with X fed the bank's mean current. The integrator's Miller capacitor went from 1 to
       3 pF (30 to 34 degrees before). The tail's excursion is now taken from the end of the first PRESET
       cycle. The gate loop is preset during PRESET and no longer slews after it (case E1). The excursion is
       set inside PRESET by the slow fall of vint and BIASP onto a preset level that follows VDD, so this
       part stays open.
     - stability row amplifier_stability (at least 45 degrees): 59.3, 51.5 and 51.0 degrees at tt, slow_cold
       and fast_hot (fourth clean-clone run, 2f7cb0c; 62.3, 64.5 and 54.1 in the run of 53df882); lock ``excursion_pct`` -73 and +86% at tt, -100 and -99% at slow_cold and +100 and +168% at fast_hot at 1.08 and 1.32 V (clean-clone run of 53df882; ``margin`` in ``signoff/pending``)
   * - Q1
     - slow_cold, 1.08 V. Of the headroom levers only a 4 to 5 times wider input pair closes W1, and
       it raises the replica's compression.
     - W1's fix as first written cannot close it
     - The pair's W/L, five times larger at 2 um long (a 4 um pair put 1.9% of f0 of chop swap charge into
       X on 100 kHz). VL fell to 77 to 90 mV and compression on 100 kHz rose from 0.7 to 1.9% at dV 22 mV,
       so dV is now 14 mV (f0_100k at tt 4.04, 3.39, 3.10 and 3.00% at 22, 18, 16 and 14 mV). The
       replica's neutralisers were sized again on the master_chop bench (0.47/5.5 um).
     - as W1; f0 rows at every corner (1.6, 2.6 and 2.8% high at tt, 3.5, 3.7 and 3.5% at slow_cold, 1.1, 0.9 and 1.5% at fast_hot) and the ten mismatch samples (at most 8.9, 9.3 and 8.4% on 20, 50 and 100 kHz, sample 5),
       fourth clean-clone run, 2f7cb0c
   * - Q2
     - Clean-clone CI. The step limit costs about 20%, not half, 80 us records do not settle yet, and
       the lock bench ran nine times. Counted, the levers reached about 250 CPU-minutes.
     - CI budget
     - Per-run budgets in the plan, KLU measured first (about 5% on the whole circuit, nothing on
       the master alone), lock_overshoot at both supply edges so the lock rows share six runs,
       records that end once settled, and a 20 kHz READY count of 464 from the measured settling
       (fundamental within 1% and THD within 0.5 dB of their final values at slow_cold).
     - CPU per run and in total in ``doc/cpu_time.md``, from the clean-clone CI: 185 CPU-minutes in
       all; bands, from_enable and thd over their per-run budgets, f0 and lock under theirs
   * - Q3
     - fast_hot. A 10 ns dead time from ordinary stages takes 33 to 42 of the kit's slowest cells and
       more time points than the step limit.
     - the first CPU lever would add cost
     - A latch of two three-input NAND gates with a three-stage delay line a phase: 2.75 ns of dead
       time at fast_hot, 3.03 at tt and 3.81 at slow_cold, 116 devices against 126 and two cap_cmim.
     - bank row clock_dead_time (``dead_time_ns``, at least 2 ns) at every corner; time points per
       microsecond in ``doc/cpu_time.md``
   * - Q4
     - tt, 100 kHz. The held AC is small-signal, while each cell's describing function at 25 mV
       shifts the phase, so a gap read from the AC chases a true large-signal shift.
     - W3's check reads a false gap; model_f0
     - The gap is taken between two transients at the same bias, input and window, and the held AC's
       phase is printed beside it. The model's f0 is to come from a small sine.
     - thd ``f0_gap_pct`` and ``held_phase_deg`` as in W3; the model part stays open (``model`` in
       ``signoff/pending``)
   * - Q5
     - The drawn biquad. biquad_out is a parameterised biquad, which an extracted netlist cannot
       take, and the f0 and noise decks do not reach the filter.
     - f0 and gain rows on the extracted core
     - Open, with the layout: biquad_out a subcircuit of its own, the held filter in the decks' own
       circuit.
     - none yet (``layout`` in ``signoff/pending``)
   * - M1
     - Mismatch run, tt. The locked tail and f0 moved together on every band (sample 5 at +9.0, +9.3
       and +8.5%). The integrator's 25/8 um pair and 5/40 um mirror gave about 0.27 mV of offset at X,
       and each 0.1 mV moves f0 by 0.72% at dV 14 mV.
     - f0 mismatch rows 0.7% from their limit
     - The integrator's pair is 120/12 um (twelve 10 um fingers) and its mirror 10/80 um: 127 uV of
       input-referred sigma by the kit's mismatch figures (82 uV pair threshold, 90 uV mirror threshold,
       the rest current factor and cascodes), 120 uV over 30 seeds of a scratch run of the integrator at
       its DC lock. A 4 pF Miller capacitor with an 840 kOhm nulling rhigh keeps its loop stable.
     - f0 mismatch rows and the spread table in the README; stability row amplifier_stability
       62.3, 64.5 and 54.1 degrees at tt, slow_cold and fast_hot (clean-clone run of 53df882; 59.3, 51.5 and 51.0 before the integrator was grown); the integrator's DC gain at fast_hot on 20 kHz (61 dB) and its gate leakage are open
       (``margin`` in ``signoff/pending``)
   * - M2
     - fast_hot, 1.08 V, 20 kHz. The lock record after the clock step was a fixed 60 us, the tail still
       moved 0.201%, and the run printed no lock figure for any band.
     - lock rows pending for a record length
     - The record after the step ends by the settled-record rule (case N3), capped 150 us after the
       step. A band that reaches its cap prints none of its figures, the others print theirs, and the
       worst-band figures print only when every band has one. The record before the step, and each f0
       record, are capped 200 us after run, as is each lock record from a supply ramp.
     - lock rows lock_settle and lock_overshoot at both supply edges at every corner: settle_us, worst of both starts, 47.5 / 42.5 us at tt, 68.5 / 44.5 us at slow_cold and 57.5 / 65.5 us at fast_hot (1.08 / 1.32 V), overshoot_pct at most 3.3%, fast_hot 1.08 V included (clean-clone run of 53df882)
   * - M3
     - Mismatch run, 100 kHz. Peak gain spans -0.91 to +1.22 dB over the ten samples while the corners
       give -0.03 to +0.03 dB.
     - datasheet figure and yield; the gm cell is drawn next
     - Open, with the gm cell's matching (the load mirror's ratio error, case N1). Peak gain per
       sample is printed by the f0 bench.
     - peak gain per sample in the README's spread table (-0.92 to +1.22 dB, sigma 0.66 dB, clean-clone run of 53df882)
   * - M4
     - tt, 100 kHz. f0_100k_typ read 2.81%, every systematic term of one sign, 1.59% of it from the VREF
       and VCM pins' packets through their 1 kOhm.
     - f0_100k_typ at 0.14% of margin
     - The reference sampler: the replica's inputs on copies of VREF and VCM that track in phase 2 and
       hold in phase 1, and the integrator's VCM input on a two-stage copy of its own, all on 2 pF
       cap_cmim, with the replica's chop retimed to the start of phase 2. With the pins shorted the sampler
       as first built, before its chop outputs were matched, gave f0 within 0.04% of the 1 kOhm pins at tt. The filter's C and the Cc ratios are as
       specified.
     - f0_100k_typ 1.77% at tt (2.81% before the sampler; clean-clone run of 53df882); f0 rows at every corner; the extracted core is still to come (``layout``)
   * - M5
     - tt. The loop gain is proportional to dV, and at 50 mV the 20 kHz loop oscillated; the port
       table gives one VREF and no range.
     - a user's VREF
     - Open, with the datasheet: the VREF range over which the loop settles and f0 holds, measured at
       both ends, and the loop's phase margin at its top.
     - none yet (``model`` and the datasheet in ``signoff/pending``)
   * - M6
     - fast_hot, 20 kHz, from EN. H2 -44.6 dB in both judged periods, the output 2.0 mV above VCM; at
       slow_cold the output still grows when READY rises.
     - function_corners on 4 dB of margin
     - Open, with the gm cell's matching: H2's cause and the 20 kHz READY count from the slowest corner.
     - from_enable ``thd_db`` at every corner (-46.6, -45.7 and -44.5 dB at tt, slow_cold and fast_hot, H2 -45.1 dB at fast_hot, clean-clone run of 53df882)
   * - N1
     - Mismatch run with the integrator at 0.15 mV. The filter cells' load-mirror ratio error scales each
       cell's gm, which the chopped replica cannot see: about 1.6, 1.2 and 0.8% of f0 sigma.
     - f0 spread budget; explains M3
     - Open, with the gm cell's matching: wider mirror segments where the doublet allows, the target set
       from the whole stack (sigma at most 2.5%, every sample within 7%).
     - f0 mismatch rows and the spread table: sigma 1.5, 1.9 and 1.2% on 20, 50 and 100 kHz, worst sample 4.7, 6.9 and 4.5% (sample 6), clean-clone run of 53df882
   * - N2
     - Clean clone with every view. Per-run budgets times the run counts, with the model, the flow, the
       biquad's own configuration and four faults, come to about 270 CPU-minutes against 200.
     - CI budget
     - Partly. The stability bench finds each band's lock once (97 to 23 s of CPU at tt). The rest is
       for the work that adds the views and faults: the whole-circuit runs and the f0 runs must get
       cheaper.
     - CPU per run and in total in ``doc/cpu_time.md`` from the clean-clone run (329 CPU-minutes and 47.4 minutes of wall time for 53df882, whose lock bench also starts every band from a supply ramp; 258 and 36.0 for 830f5d1); ``ci_run_time`` in
       ``signoff/pending``
   * - N3
     - Lock bench, a loop with a 10 kHz crossing and zeta 0.35. Two 10-period halves straddling an
       overshoot peak have equal means, so a record ended at the first passing check read 1.7% of
       overshoot where the truth is 31%.
     - lock_overshoot could read met for a ringing loop
     - A record ends only when the rule holds on two 20-period windows 30 us apart whose final values
       agree, in the deck (``benches/settled.ctl``, shared by f0.sp and lock.sp) and in the post alike.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` (a zeta 0.35 record reads 31 +- 1% and is not
       taken as settled at its first peak; zeta 0.6 and 0.8 records settle) and ``tests/test_lock_deck.py``,
       which plays behavioural tails through the lock bench's own record script in ngspice
   * - N4
     - tt, every band. Centring f0 by the filter's cap_cmim would move C and the Cc ratios off the
       specification.
     - specification conformance
     - C and the Cc ratios stay as specified; the pins' term is taken out in the master (case M4).
     - f0 rows with the pins shorted against 1 kOhm at tt (+0.79, +1.32, +0.85% against +0.81, +1.31,
       +0.88% before the chop drive was matched, single f0 runs); f0_100k_typ
   * - E1
     - Run 100 us after a supply ramp, slow_cold, 1.08 V, 20 kHz. Nodes floating in power-down left lock
       at 101.5 us.
     - blocks lock_settle
     - Defined power-down levels in the integrator, and a gate-loop preset.
     - lock ``settle_ramp_us``, at most 68.5 us (clean-clone run of 53df882)
   * - D1
     - Ports table. No source impedance for CLK, VREF and VCM, no core output per ``core_*`` pin,
       and no rule that EN is low while VDD comes up.
     - f0_100k_typ missed at 10 kOhm
     - The Ports table states all three.
     - README Ports table
