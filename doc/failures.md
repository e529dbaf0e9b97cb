# Design failures

Each failure met while the circuit was built, with its cause and the fix taken. Figures are from the
schematic at typical unless a corner is named.

## Filter

| failure | cause | fix |
|---|---|---|
| The first gm cell had 28 dB of DC gain, far below the 48 dB that the section Q needs. | sg13_lv_nmos has an Early voltage of only 2 to 4 V near 0.1 uA, even at L = 8 um. | Each side of the load mirror is a stack of eight 0.15/0.75 um segments on one gate, which gives about 7 dB more gain. |
| Long mirror stacks (16 um and more in all) put the mirror pole at 1 to 4 MHz, under 60 f0 on the 100 kHz band. | The stack's gate area grows with its length while gm stays fixed. | 6 um in all, in eight segments: the pole is at 7.7 MHz, 77 f0. |
| The mirror ratio came out at 0.75, BP and LP sat 20 to 50 mV off VCM and C read 3% high. | One internal node of the stack had the same name as d1, which shorted a diode segment. | Unique node names in the stack (md1 to md7, mo1 to mo7). |
| The capacitor correction for node loads was wrong by the same error. | It was sized from the loads of the broken cell. | Loads measured again on the corrected cell. C now reads 4.984 pF. |
| The gm cell's DC gain is 43.5 dB on the 100 kHz band (49.7 dB on 20 kHz), under the plan's 48 dB. | The PMOS pair's output conductance alone caps the gain near 52 dB, and the NMOS stack adds about 6.5 nS. | Open against the plan, not against a row: the section damping error is +1.2% and the section Q reads 1.977. |
| .noise stopped with "no data saved". | A `save` list came before the noise analysis. | The noise analysis runs before any save list. |
| The first held-filter benches (f0, noise) ran past their 10-minute limit. | The held copy of the filter sat in the same circuit as the master, so its 342 devices were solved at every one of the master's clock-edge time points. | The held filter is a circuit of its own (`benches/held_deck.sh` writes it from the run's own models and cells), loaded after the master's transient. |

## Tuning master

| failure | cause | fix |
|---|---|---|
| The chopped replica put 5.9 fC into X at each swap, 42% of the 13.9 fC packet, on the 20 kHz band at fast_hot (replica and SC alone, X held at VCM). | The mirror-side drain moved between the mirror's VGS and X at every swap, with the same sign each time. | A small stage drives the mirror gate and holds the mirror-side drain at VCM, so both drains stay at VCM. What is left is 0.48 fC (3.4%). It also removes the replica's systematic offset. |
| The integrator had 36 dB of gain, and X sat 1.5 mV (20 kHz) to 4.3 mV (100 kHz) below VCM. | These NMOS keep an Early voltage of about 3 V even at L = 20 um. | Self-biased cascode mirror (rhigh drop for the cascode bias), 54 dB. X now sits 0.2 to 0.9 mV low. |
| The 100 kHz band had not settled 119 us after run, with Cint = 10 pF. | Mctl's gm/I falls from about 10 to 5 per volt between the 20 and 100 kHz bands, so the loop slows as the bias rises. | Cint is 2, 3 and 4 pF for the three bands, not 2, 5 and 10 pF. The 100 kHz band settles in about 85 us. |
| The operating point failed on the 20 kHz band, with rhigh vmax warnings and a stalled transient. | With run low the loop nodes have no defined level, and Newton wanders. | `.nodeset` on X, vint, vctl and BIASP in every bench that holds the master. |
| Mctl at 0.5/10 um put vint at 0.28 V, under the integrator's range. | Too little gate drive needed at that size. | Mctl is 0.4/15 um, and vint now sits at 0.32 to 0.59 V over the bands. |
| f0 of the 100 kHz band came out 5.3% low at tt, with the locked unit tail 9% under the 238 nA that the filter needs, while the 20 kHz band came out 6% high. | The replica's load mirror was a single 0.5/2 um NMOS a side, with an Early voltage of only 2 to 4 V, and its gate driver's diode was a different device, sized for one current. The replica's own offset therefore moved with the band. | The replica's mirror is the filter cell's eight-segment stack, and the gate driver's diode is one more such stack at half a tail unit. f0 at tt is now 3.2% low on 100 kHz and 6.3% high on 20 kHz (first attempt on f0_100k_typ). |
| The preset lifts the 20 kHz unit tail to about twice its final value before the loop settles. | The integrator's output stage fights the preset diode while PRESET is high, and when PRESET ends the charge that the preset put on Cint comes back out of Chold, since X was free. | The integrator's output is disconnected and X is held at VCM while PRESET is high, so Cint charges from the VCM pin, and all are released on the rising CLK edge that starts phi1. The preset has one rhigh branch a band. |
| The preset level was 10 to 68 mV under the lock point on the upper bands. | A narrow, long Mctl worked in moderate to strong inversion there, so vint reached 0.62 V, and the rhigh feed loses current as vint rises. | Mctl is 1/8 um, near weak inversion, with per-band rhigh branches. The feed still follows VDD, so the preset is 23 to 31 mV high at 1.32 V. |
| The lock and f0 benches read the loop as settled while it still moved. The first lock figure (87 us) was taken against a final value 90 us after run, when the tail still moved by 2.5%, and the f0 bench held the bias 80 us after each band change. | A final value was taken at a fixed time, whatever the record did. | A final value is taken only where the period-mean tail moved less than 0.2% over its last 20 clock periods (drift between the two halves of that window, so the chop's alternation of odd and even periods is not read as movement), and the bench prints no figure otherwise. On the first circuit the f0 bench then gave no figure (1.44% still moving 80 us after run). |
| The bank's charge error read 3.3% at fast_hot against a ten times slower clock. | Steady junction leakage of the switches on X counts ten times more a period at 100 kHz than at 1 MHz. | The bank bench adds a 200 kHz run and takes the leakage out as the term that scales with the period. |
| The integrator's gain stayed near 50 dB after PMOS cascodes were added. | The NMOS mirror's rhigh self-bias drop was cut from 145 to 100 um, so the mirror device went into triode (VDS 80 mV). | About 0.15 V of VDS is kept under the cascode. The single-stage integrator still gave only 59 to 64 dB, short of 70 dB; the two-stage integrator that replaced it gives 94 to 105 dB (block runs at tt and slow_cold). |
| With the 2/8 um tails and a base Cint of 1.2 pF together, the 20 kHz loop rang with a period of about 40 us and had not settled 80 us after run (tail 11 to 43 nA, tt). | The 25 units on BIASP grew from 0.46 to 1.9 pF, which puts the BIASP pole near 40 kHz at the 20 kHz bias, too close to the loop's unity gain. | Base Cint 2.4 pF (3.0 and 3.6 pF on the upper bands). The 20 kHz tail is then damped and settles in about 100 us at tt (a 20 kHz run of the lock deck alone). The 20 kHz preset rhigh grew from 730 to 1000 um, since the preset left the tail 37% high at 1.2 V. |
| After the master's repairs f0 came out 13.7, 14.6 and 16.0% low at tt. With VREF at VCM the bank still put 1.96 fC a period into X on the 20 kHz band, 14% of the 22 mV packet, and the other groups lost the same share. | At the end of phase 2 the driven plate's vcm switch opened 0.35 ns before the x switch, so its channel charge reached X through the capacitor. The two switches on the x-side plate turned their NMOS and PMOS off in opposite order and left different charges there (the vcm switch alone left +1.1 mV). The switches were also five times wider than the time constant needs. | The driven plates' switches run from phases delayed by a long-channel inverter and open 1.8 to 6.5 ns after the x-side ones. The x switch is driven through a NOR of phi2_n, as the vcm switch on that plate is. The switches are 0.3/0.3 um a unit (48 ns at slow_cold). The charge at VREF = VCM is at most 0.08% of the packet at every corner (bank bench), and f0 at tt came out 2.0, 1.7 and 1.0% high in an f0 run of that bank. |
| The bank bench could not see the constant charge of the entry above. | It compared two clock rates, and both share a charge that does not depend on the rate. | Runs at VREF = VCM on every band give the bank_offset row (at most 1% of the packet). |
| bank_charge read 0.72% at slow_cold, and wider switches did not change it. | Numerical. The default chgtol (10 fC) is as large as the packet, and the slow clocks ran with a 10 ns maximum step against 2 ns at 1 MHz, so they read up to 0.85% less charge. | chgtol 1e-16 and the same 4 ns maximum step in every run of the bank bench: 0.01% at slow_cold. |
| At tt, 1.32 V, the 20 kHz tail rang (+56%, -7.6%, +1.1%) and settled in 83.5 us, and the 100 kHz tail still moved 0.32% 150 us after run, so lock_settle has no figure. | The loop crosses at 13.9 kHz with 45 degrees of phase margin and 6 dB of gain margin (loop gain from an AC run of the master with the bank as its mean current). The replica's gate loop adds phase lag, and the single-stage integrator a pole near 75 kHz (by hand). | A two-stage Miller integrator (Cint 3.6 pF, 4.2 pF on the upper bands, 1 pF Miller capacitor with a nulling rhigh). In block runs the loop crossed at 9 to 14 kHz with 62 to 72 degrees and the integrator gave 94 to 105 dB at tt and slow_cold. In the clean-clone run of this circuit the tail settles in 19.5 to 59.5 us at tt and 29.5 to 55.5 us at fast_hot, with at most 0.98% overshoot after the clock step. |
| With the two-stage integrator, lock runs at slow_cold stopped with timestep too small on 50 and 100 kHz, and the earlier master stopped there too (2.7 and 75 us). | Not a fault of the circuit. At each stop the last accepted point is the start of phase 1: the starved inverter's slow ramp (slow2) lets the step grow to 10 to 20 ns, and then late2, the NOR gate and the phase buffers all switch inside one step. One Newton iterate of the PSP devices goes to NaN there and sticks (see the control logic below). | A step limit in the master's benches (f0, lock, noise). With 20 ns every lock run at slow_cold ran to the end, but an f0 run there still stopped at 6.0 us; with 10 ns every slow_cold run of the clean-clone CI ran to the end. The limit makes the stop rarer but does not rule it out: on a trial copy with shorter load stacks in the filter cells and the replica, a lock run at tt, 1.2 V, still stopped at 132 us on 100 kHz, at the same phase-1 edge. |
| After PRESET the 20 kHz tail stalls near half its final value for about 30 us at slow_cold, 1.08 V, then overshoots by 70% and settles in 73.5 us; after the 5% clock step the 100 kHz tail at that corner creeps up by 14% with a time constant of about 25 us and has not settled 60 us later, so the lock bench gives no figure there. | Headroom. At 1.08 V, ss and 0 C the replica's tail PMOS has only 0.10 V across it on 100 kHz (its drain at 0.98 V), so the tail current depends on its drain and the loop's gain drops. | Open, with the corners. |
| X was read 0.24 to 2.5 mV off VCM with the single-stage integrator, and 0.13 to 1.5 mV with the two-stage one (tt). | The bench read X on the last point before phi2 fell, which is after the clock edge that swaps the chop, so it caught the chop's kick on X (up to 0.55 mV at tt). Read at the end of phase 1 instead, X carries the ramp from the replica's current between packets (up to 1.7 mV on 100 kHz), which no packet sees. | X is read 10 ns before phi2 falls: with the two-stage integrator at most 0.063 mV at tt, 0.12 mV at slow_cold and 0.086 mV at fast_hot (clean-clone run). The chop's kick is the replica_swap_charge row. |
| After PRESET the tail rebounds 58 to 109% above its final value, and at slow_cold, 1.08 V it stalls for about 20 us. | In the replica. X sits balanced while the tail is 45% low, and the two chop phases differ by about 17 nA. The replica's gate-driver OTA runs on one tail unit (12 to 20 nA) into a 0.94 pF Miller capacitor, so it slews for about 20 us after EN, longer than the 8-cycle PRESET (estimate by hand). | Open: a fixed bias or a preset for the replica's mirror gate. |
| The replica's gate driver, a differential stage with a diode load, had so little gain that its sense node sat 10 to 18 mV under VCM and a chop swap moved 2.9% (tt) to 5.4% (fast_hot) of the 20 kHz packet into X. | A diode load gives a gain near one. | A five-transistor OTA of 50 dB (tt, 20 kHz bias) drives the mirror gate. Sense now sits within 0.35 mV of VCM at every corner. |
| The OTA's gate loop first had about 0 degrees of phase margin. | Both of its poles sit at high-impedance nodes. | A Miller capacitor in series with an rhigh from sense to the mirror gate: 44 degrees or more on 20 kHz at every corner and 64 degrees or more on 100 kHz at tt and slow_cold. |
| With sense at VCM the swap charge was still 2.1% of the packet, and smaller switches or sharper edges barely changed it. | The input gates' step of VREF - VCM couples through the long input devices into their drains with the same sign at every swap, and the gate loop copies it into X. | A PMOS MOS capacitor from each drain to the opposite input gate cancels it: 0.02% at tt, 0.84% at slow_cold. |
| The 1/4 um tail unit matched to 2.57% current sigma at the 20 kHz bias (80 units, two fixed seeds, the kit's mismatch models). | Too small an area for the kit's threshold matching at 26 nA. | 2/8 um at the same W/L, 1.16% sigma. BIASP then carries about 1.9 pF with 25 units, inside the 2 pF bound. |
| The replica first copied the stand-in cell's input pair (0.5/2 um), while the filter cell had moved to 0.6/4 um. | The two blocks were sized side by side. | The replica's pair is the filter cell's (0.6/4 um, bulk on the tail). |

## Whole circuit

The control logic drew 0.74 to 0.83 uA while running (a transistor run of the logic alone on the first netlist, tt), above the plan's
0.5 uA for clocks and logic, most likely in the clock inverters of its 18 flip-flops during the 5 ns
edges. A clock buffer at the CLK input was not tried.

| failure | cause | fix |
|---|---|---|
| The operating point of the whole circuit did not converge (gmin and source stepping both failed). | The loop's nodes float with run low, as in the master alone, and the logic adds many more unknowns. | The master's nodesets, on the nodes inside the top cell. |
| Ramping every source up with the supply, to start from the trivial zero point, stopped at 0.32 us with "timestep too small" at EN. | The flip-flops pass through undefined states while the supply ramps. | Dropped. The supplies are on from the start and the nodesets give the operating point. |
| Every transient with the standard-cell logic stops with "timestep too small" at a node on a clock edge (CLK or EN in the whole circuit, a stack node such as net12 inside a flip-flop when the sources are ideal). This is still open. | Not pinned down. It was reproduced with four sg13g2_dfrbpq_1 toggle flops alone. With `set ngdebug` every failure first reports a node as NaN, and the whole solution vector is NaN, so one Newton iterate of the PSP devices has gone to NaN. ngspice evaluates OSDI devices at the previous iterate and does not fall back to the last accepted point, so each shorter step starts from NaN again until the step vanishes. No NaN was found in DC sweeps of a single kit device, and the initial operating point hits the same NaN on its first direct attempt (gmin stepping rescues it). gmin has no effect on the OSDI devices. | None yet. Gear and trapezoidal integration, reltol 1e-3 and 1e-4, itl4 up to 500, trtol 1 to 20, gmin, rshunt, cshunt, 3 and 10 fF on every logic net, KLU and pivoting options, `noopiter`, a 5 ns and a 20 ns step limit, rshunt down to 1e5, and two other flop cells all fail within 200 us. Only 1 ns PWL clock edges with gear, reltol 1e-4 and trtol 1 ran 200 us clean, at about 1 s per simulated us for four flops; on the whole circuit that recipe fails at the operating point. The whole-circuit benches keep trapezoidal integration with `itl4=100 trtol=20`, which lasted longest, and their rows stay in `signoff/pending`. |
| A first 20 us run of the whole circuit took 15 s per simulated us. | Each edge of the logic forces about 1,350 PSP devices through 5 to 20 Newton iterations, and gear with reltol 1e-4 took many short steps. | Trapezoidal integration with the options above cut it to 3.7 s per simulated us, and the whole-circuit benches were shortened to fit (see `doc/cpu_time.md`). |

With the logic co-simulated, four more failures came up in the whole-circuit benches.

| failure | cause | fix |
|---|---|---|
| thd stopped at 36.5 us and bands at 418 us with "timestep too small" on a clock edge (tt). | Trapezoidal ringing at the clock edges: with XSPICE devices present ngspice lowers trtol to 1, and the phase nets alternated by 0.1 mV from one time point to the next before the failure. | xmu 0.3 damps the ringing and `set xtrtol=7` restores the usual trtol. thd, bands and from_enable then ran to the end at tt, with about half the time points. |
| The whole circuit's lock point moved with the integration settings: BIASP 0.7467 V with gear, 0.7424 V with trapezoidal at trtol 3 and 0.7236 V at trtol 7 (tt, 60 us). | The bank's switch charge (14% of the packet, see the tuning master) depends on how finely each edge is resolved. | Gone with the bank's repair: gear, trtol 3 and trtol 7 then agree within 0.3 mV. |
| At slow_cold the whole circuit's operating point fails: gmin stepping, source stepping and the transient operating point all stop, with NaN on every node by the end. | Most likely leakage-only nodes: with EN low every switch and gate stack is off, and the nodes between two off devices (the phase gates' NOR and NAND stacks, the integrator's and the replica's inner nodes) are held only by leakage, femtoamperes at ss and 0 C. Newton on the kit's PSP devices, which have no voltage limiting, wanders off on them. The bank's repair added more such stacks, which would explain why either half of it was enough to break the point. | rshunt = 1 TOhm in every bench that holds the master: a leakage-level path (0.5 pA at X against a 20 kHz packet current of 14 nA). The slow_cold operating point then converges in 4 s. Nodesets on the stack nodes, 1 GOhm from the NOR stacks' inner nodes to VDD, more stepping, gear, gmin 1e-10 and KLU had not helped. |
| With that operating point, the slow_cold whole-circuit transient stopped at 4.1 to 8.5 us with timestep too small, with 100 and 20 ns step limits, trapezoidal or gear. | The same phase-1 edge as in the master's lock runs (tuning master above). | A 10 ns step limit in thd, bands and from_enable. It costs about 20% more CPU than 100 ns at tt (30 us runs of the thd deck). bands, which runs at tt only, first kept 100 ns and stopped at 992.5 us with timestep too small in a clean-clone run. |

## Control logic in the whole-circuit benches

The kit's flip-flops left the transistor decks. Every transient that held them on transistors stopped with
"timestep too small" 30 to 50 us in (the row above, on four sg13g2_dfrbpq_1 toggle flops alone too).
With `set ngdebug` the whole solution vector was NaN at the failure: the kit's PSP103 Verilog-A has no
voltage limiting, so inside a flip-flop Newton iterates reach tens of volts, a junction residual turns
into NaN, and ngspice's OSDI load evaluates the next iterate from it and never falls back to the last
accepted point. With maximum steps above about 20 ps a latch could also settle in the wrong state with
no error at all, and no recipe of step, method and tolerance gave the same answer twice. A bench whose
figure depends on the logic must not rest on that, so the whole-circuit benches now run the logic's
gate-level netlist in Icarus through d_cosim, and only its output buffers are on transistors.

## Corners

| failure | cause | fix |
|---|---|---|
| At slow_cold the 100 kHz band locks with a unit tail of 130 nA (218 nA at tt), and the held filter's f0 comes out 34.5% low (32.7% after the replica change). The 50 kHz band is 15.3% off (13.4%). | The bank moved only 53% of its ideal charge at slow_cold (design-review case C1): a minimum transmission gate a switch, with a select switch in series on the mid and hi groups. | Gated phases a group with one switch at each plate, then the repair of the switches' charge (tuning master). In the clean-clone run of this bank, f0 at slow_cold is 3.3, 2.4 and 3.0% high. |

## Corner work

| failure | cause | fix |
|---|---|---|
| At slow_cold, 1.08 V on 100 kHz the whole circuit's THD was -41.0 dB with H2 at -41.3 dB, and lock_settle and lock_overshoot had no figure there (the 100 kHz tail still moved 0.73% over the last 20 periods, 60 us after the clock step). | The tails were in triode. The 0.6/4 um input pair needed a VSG of 0.51 V at 242 nA a tail, which left the replica's tail 0.11 V against a VDSsat of 0.156 V, so each cell's gm followed its input common mode and the loop gain fell. | A 1.5/2 um pair (five times the W/L) in every gm unit: VSG 0.41 V at slow_cold, and the tail current for the same gm falls to about 130 nA on 100 kHz, so VDSsat falls to 0.134 V with the same 2/8 um tail. The new row tail_headroom reads 81 mV at slow_cold (f0 bench). THD there is -49.4 dB with H2 at -71 dB, and lock settles in 54.5 us at 1.08 V. |
| With a 3/4 um pair and the replica's drain neutralisers scaled with it (3/5.5 um), f0 on 20 kHz came out 7.2% low at tt. | In weak inversion the pair's channel charge, and so its gate-drain coupling, is far below what its area suggests, while a MOS capacitor keeps its area's capacitance. The neutralisers took 8.5% of the 20 kHz packet out at each chop swap. | Neutralisers sized on the master_chop bench at the 20 kHz bias at all three corners: 0.47/5.5 um, 0.20 to 0.43% of the packet. |
| With the neutralisers right on 20 kHz, the 3/4 um pair still put 1.3 fC a swap into X at the 100 kHz bias, 1.9% of f0. | The pair's coupling follows its channel charge, which grows with the current, so one capacitor cannot cancel it on every band. | The same W/L at 2 um long halves it (0.6 fC at tt, 1.2 fC at slow_cold). |
| With the wider pair at dV = 22 mV, f0_100k at tt read 4.04% against the 3% row. | VL fell from about 150 to 77 to 90 mV, so the replica's compression on 100 kHz went from 0.7 to 1.9%, on top of about 2% that does not move with dV (VREF and VCM packets, the swap charge on 100 kHz). | dV = 14 mV (VREF 0.464 V): 3.39, 3.10 and 3.00% at 18, 16 and 14 mV. The row is met with no margin. |
| The first f0 run with the headroom `op` stopped on an empty node name. | ngspice reads a dot after a variable as part of its name, so `$section.$cell.tail` expanded to nothing. | `$section[0].$cell[0].tail`. |
| The integrator's own loop had 30 to 34 degrees of phase margin at tt, crossing at 110 to 115 kHz (first stability run). | The second stage's 6.5/40 um NMOS puts about 2 pF on the first stage's output, comparable to the 1 pF Miller capacitor, so the poles split too little and the second pole sat near 200 kHz, not the 750 kHz of the hand estimate. | A 3 pF Miller capacitor: 51.5 to 76.7 degrees over every band and corner. |
| Two loop breaks read a phase that rose with frequency. | With the gate driver's Miller capacitor on the driver's side of the break, the driver and its capacitor formed a local positive-feedback loop inside the forward path. Breaking the integrator between the OTA and Cint alone left the tuning loop without Cint, unstable on its own, inside the forward path. | Breaks that every path of the loop passes: the gate driver's input gate alone, and the OTA's output ahead of both Cint and the smoothing filter. |
| The stability bench's DC lock failed. Newton, gmin stepping and source stepping did not find it; the default 10 us transient operating point gave a half-settled state (tail at 2.5 uA, X at 0.21 V); a 200 us one left slow_cold unlocked; after the input-pair change 400 us in steps of 0.5 us stopped with timestep too small on tt 100 kHz and slow_cold 50 kHz. | Not found beyond the node named in the log, the replica's input chopper. The point depends on the step limit: 0.25 and 1 us failed at tt, and 0.5 us failed with trapezoidal integration, reltol 1e-3 or KLU as well. | 400 us in steps of at most 0.1 us, which ran every band at every corner, 1.5 to 1.8 minutes a corner. |
| The whole circuit's f0 read about 1.4% under the held filter's AC at the same BIASP (design-review case W3). | Two parts. Compression at 25 mV, a true large-signal shift: the held AC against a held transient at the same bias, -0.35% at tt before the input-pair change and -1.8% after it. And a different lock point: the whole-circuit benches lock BIASP 1.3 to 2.4 mV above the master benches, -0.97% of f0 at tt and -1.04% at slow_cold. About two thirds of that comes from the co-simulation's 10 ns output delay, which puts CHOP 11 ns after the clock edge against 0.1 ns in the master benches (a master-only run with CHOP 10 ns later moved 0.91 of the 1.36 mV at tt). The rest, about 0.3%, is not separated. | The thd bench compares the whole circuit with a held-filter transient at its own mean BIASP (f0_gap_pct, within 0.04% at every corner) and prints the held AC's phase beside it. The lock-point difference stays in `signoff/pending` (f0_lock_point). |
| With the wider input pair, lock_settle and lock_overshoot had no figure at fast_hot, 1.08 V: 60 us after the clock step the 20 kHz tail still moved 0.201% over the last 20 periods, against the settled-record rule's 0.2% (fourth clean-clone run). | dV 14 mV and the pair's new gm law lowered the tuning loop's gain, and the 3.6 pF Cint of the 20 kHz band left a slow tail. | Open. Cint 3.0 pF on 20 kHz settled fast_hot, 1.08 V in 39.5 us with 0.38% overshoot, but in its clean-clone run (77b2d97) the 20 kHz record at slow_cold, 1.08 V then moved 0.211%, so it was reverted. 2.5 pF gave 57.5 us and 2.4% at fast_hot, 1.08 V, the other corners not run. The rows stay in `signoff/pending`. |
| The first crossings run failed on configuration checks while every row was met. | A configuration named `disgmc.toml` outside `signoff/` picked up the project's pending rows and asked for the locked limits file. | The crossings configuration is `crossings/crossings.toml`. |
| The lock bench's tail excursion from the end of the first PRESET cycle read +47 to +149% at tt and -87 to +78% at slow_cold, against the plan's 10%, although vint ended PRESET only 1.1 mV from its lock value at tt, 1.08 V on 20 kHz. | The excursion is set inside PRESET, not after it. vint falls from 0.45 V onto the four preset diodes, which carry only 4 I_u into about 7 pF, with a time constant of 2 to 3 us (0.279 V at 4 us against 0.230 V locked). BIASP falls from VDD through 22 tail gates on Mctl's 4 I_u alone (1.03 V at 4 us against 0.98 V locked, 1.32 V). The replica's gate loop is still settling at release on 20 kHz (mirror gate 0.072 V and sense 0.308 V at 9.9 us against about 0.25 and 0.45 V locked). The preset current comes from VDD through rhigh, so the tail at the end of PRESET is +5% at 1.32 V and -21% at 1.08 V. | Open. Three attempts in scratch copies of the lock deck at tt, each on top of the one before: 16 preset diodes with the rhigh branches rescaled (worst +11 to -52% after release), a BIASP pull-down switched in during PRESET only, and a preset of the gate loop (sense on VCM and the mirror gate on the driver's own diode). The last gives +51, +35 and +19% (20, 50, 100 kHz) as worst excursions, set during PRESET, and -24 to +21% after release. None of them has been through the lock, f0, master_chop and stability benches at the corners, so none is in the circuit. |
| H2 on 100 kHz at fast_hot rose from -63.9 to -53.1 dB with the 1.5/2 um pair (tt -71.3 to -58.1 dB), against the plan's -55 dB, while slow_cold fell from -41.4 to -71.6 dB. THD at fast_hot is -49.0 dB. | The held filter alone at the same bias gives -53.3 dB, so it comes from the filter cells, not from the master, the VCM pin or the logic. Not isolated further. A short pair in weak inversion, whose drain current follows VDS exponentially through DIBL, is the first suspect. | Open, against the plan's budget only. |

## Master offset and pin term

The integrator was grown for offset, the replica and the integrator were moved onto sampled copies of the
VREF and VCM pins, and every record now ends by the settled-record rule at two checks 30 us apart.
Figures are from single-bench runs on the schematic.

| failure | cause | fix |
|---|---|---|
| A single 120 um finger in the integrator's input pair read a threshold of 0.55 V instead of 0.40 V, and left its tail 7 mV of headroom at slow_cold. | The kit's model gives a very wide single finger a higher threshold. | Twelve fingers of 10 um. |
| A 5 pF Miller capacitor alone, for the larger integrator mirror (10/80 um, its gate pole near 70 kHz), raised the margin at fast_hot but cut it to 41 degrees on 100 kHz at slow_cold. | The loop's crossing at slow_cold moved below the phase peak between the tuning path's zero and the mirror's pole. | 4 pF with an 840 kOhm nulling rhigh, whose zero sits on the mirror's pole: 54.5 degrees or more at every corner (stability runs). |
| With the larger mirror, X sat 114 uV under VCM at fast_hot, and 216 uV with the first stage's output moved below the mirror gate. | The NMOS cascodes run short of VDS at fast_hot, so the two sides of the first stage differ. | The second stage at 5.6/40 um, about 20% above the mirror's current density, puts the first stage's output 20 to 35 mV above the mirror gate: X within 46 uV of VCM (stability bench's DC lock). |
| The 1440 um2 integrator pair leaks about 85 pA of gate current into X at tt (11 pA for 25/8 um), which lowers f0 on 20 kHz by about 0.9% at tt and 2.4% at fast_hot. | Gate tunnelling of the thin-oxide PMOS grows with its area. | Open. A 72/12 um pair would cut it by 40% but leave the offset at 149 uV against 150. The shift is systematic and sits inside the f0 rows. |
| The integrator's DC gain is 61 dB at fast_hot on 20 kHz (57 dB before the resizing), against the plan's 70 dB. | The loop puts vint at 0.16 V there, and the second-stage NMOS is in triode. | Open (``margin`` in ``signoff/pending``). It needs vint placed higher by the bias reference. |
| With its VCM input on the replica's VCM copy, handed over in phase 1, the integrator held X 0.24 mV low and f0 on 100 kHz came out about 1.7% low. | The integrator's input pair couples about a fifth of X's ripple into the held node, and that copy opened at the top of X's ramp. | The integrator has a two-stage copy of its own that opens at the end of phase 2, when X is halfway up its ramp: the node sits 1.8 uV from the pin's settled level. |
| With the replica's chop retimed inside the master, a chop swap moved 1.85% of the 20 kHz packet into X at tt (master_chop bench driven through the clock generator and the sampler), against 0.20% with the bench's old 5 ns chop through 1 kOhm. | Sharp chop edges with the complement one gate delay behind. While both chop lines sit at one level, each chopper's transmission gates short VREF to VCM and X to sense. Aligned sharp edges still gave 1.0%. | chop_held and chop_held_n come from two matched second latches and two 2 um long inverters: 0.48, 0.43 and 0.25% at tt, slow_cold and fast_hot. |
| The master_chop bench's operating point at slow_cold failed once the clock generator and the sampler were in it, and its replicas then sat 6 mV off VCM (swap_pct 27.7%). | The fallback transient operating point leaves the latches and the gate loops in a wrong state. | rshunt 1e12, as in the master's benches. |
| A lock run at tt, 1.32 V stopped with timestep too small at node chop, at a phase edge 79.5 us in. | With the retimed chop the logic's chop line only meets the sampler's first latch, about 1 fF behind the bench's 1 kOhm. | A 5 fF wire load on chop in the master. |
| At slow_cold, 1.08 V the 20 kHz tail had not settled by the rule 150 us after run, in the f0 and the lock bench alike (it moved 0.38% between the two windows). | After PRESET the replica's gate loop is still far from its lock (sense at 0.22 V against 0.45 V), so the tail falls from 23 to 5.4 nA, overshoots to 27 nA and creeps to 21.0 nA with a time constant of about 25 us. That is the excursion of design-review case W5, still open. | Records are capped 200 us after run. |
| With sense tied to X during PRESET (a gate-loop preset) and the integrator's second stage back at 6.5/40 um, the 20 kHz tail at slow_cold, 1.08 V still fell from 22.7 to 6.6 nA after PRESET, and no lock or f0 record ended sooner (lock runs at every corner, f0 at tt). | In a 30 us trace of the gate-loop preset alone (second stage still 5.6/40 um) the gate loop was settled at release (sense 0.451 V), but the integrator's first stage left its preset level: during PRESET its output is held at the second stage's diode voltage, and after it the output rose by about 50 mV, pulled vint down by 0.1 V and X 15 mV under VCM. With the second stage at 6.5/40 um the records were no shorter, and that run was not traced. | Not taken; the circuit is as before the attempt. A lock run at slow_cold, 1.32 V of the attempt also stopped with timestep too small at node clk at the clock step. |
| A control-language file sourced inside a deck's `.control` replaced the circuit. | ngspice reads a sourced file as a netlist unless its first line is `*ng_script`. | `benches/settled.ctl` and `benches/lock_record.ctl` begin with `*ng_script`. |
| The first record with the shared rule ran straight to its end. | Sourcing a script clears every `stop` breakpoint. | Each check sets the next stop. |
| The stability bench's AC sweeps failed with "DC solution failed" when Newton started from the locked point without the transient operating point. | An `op` starts the devices from their initial values, not from the last solution. | The circuit is written out again with the locked node voltages as nodesets and reloaded, and Newton alone then serves the operating point and the four AC sweeps. |

## Start-up from a supply ramp

The lock bench now runs every band twice, from the operating point with run low and from a supply ramp from
0 V with run 100 us later. Figures are from single-bench runs on the schematic at slow_cold, 1.08 V on 20 kHz
unless another corner is named.

| failure | cause | fix |
|---|---|---|
| From the supply ramp the 20 kHz tail settled in 101.5 us, against 70.5 us from the operating point, and rose 35% over its final value (lock run of the earlier circuit). | In power-down BIASP and the integrator's bias gate sit at VDD, so the tails of the integrator's first stage and of the replica's gate driver are off and their nodes float to levels set by the supply's history. The integrator's tail (6 to 8 pF, mostly the pair's gates) then charges at 0.75 uA and its mirror gate (11 pF) at 0.375 uA, and the gate driver slews its 0.94 pF Miller capacitor on one tail unit. When PRESET ended the integrator's mirror gate sat 124 mV and sense 0.2 V under their working levels. The operating point parks those nodes near their levels, and every record started from it, so no bench saw the start. | Defined power-down levels in the integrator and a preset of the gate loop (the next rows). Both starts now settle alike, in 31.5 to 68.5 us at every corner and both supply edges (lock runs of this circuit). |
| With the integrator's tail parked at VDD in power-down, the master drew 59 nA at slow_cold and 276 nA at fast_hot with run low, against 0.7 and 64 nA. | The pair's gates leak 4 to 200 nA into X and VCM with the tail at VDD. | The tail waits on VCM, where the pair sits at VSG = 0, and a 1.35 pF cap_cmim from the tail to a node that steps from VSS to VDD when run rises lifts it to within 50 to 150 mV of its level. The node floats after PRESET, since the capacitor left on the tail moved the locked X by 5 uV. |
| With the PMOS cascode bias parked at VDD, power-down was no longer leakage only. | The cascode bias is an NMOS diode to VSS. | Not parked. |
| With the whole mirror gate parked on VCM, it was still 10 mV over its level when PRESET ended, and meanwhile held the first stage's output near VSS. | From 0.45 V it falls only through the diode's own current. | The gate of the diode-side device waits on VCM and the output-side gate on VSS, and a 1 um switch joins them when run rises: they share their charge within 17 ns and land within 35 mV of the level at every corner, and the diode trims the rest. |
| After the mirror gate was fixed, the first stage's output still ended PRESET 7 to 34 mV under its level. | The Miller capacitor left power-down holding 0.45 V and shed it through the 840 kOhm nulling rhigh over about 4 us. | Both plates wait on VCM in power-down, and the rhigh is shorted during PRESET. At fast_hot the output still ends PRESET 6 to 12 mV under its level, since the second stage, a diode during PRESET, is near triode once locked (vint at 0.16 V); that is not a settling error and the loop takes it up. |
| With sense tied to X and the mirror gate tied to the gate driver's diode during PRESET, the mirror gate sat about 11 mV over its level. | The replica's mirror stacks carry the VREF-side current, about 0.8 of a half tail, while the driver's diode carries the whole half. | A third input device takes that share of the driver's tail during PRESET. The gate then lands within 3.6 mV of its level at the preset bias at tt and slow_cold, and 9 mV low on 100 kHz at fast_hot. |
| With one diode, the mirror gate was still 6 to 7 mV from its level when PRESET ended, and 5 to 7 fC, most of a 20 kHz packet, went into X after it. | The Miller capacitor settles on the diode's gm, about 3 us on 20 kHz. | A second diode at the same current density, on a unit tail of its own, joins the first during PRESET: 0.7 to 2.2 mV and at most 2.1 fC. |
| From the operating point at slow_cold, 1.32 V the gate loop's mirror gate ended PRESET 5.4 mV low. | With the Miller capacitor charged, the gate lands under its level when PRESET pulls sense to VCM, and the diodes charge it up on their feed current alone. | Sense and the mirror gate are shorted in power-down, so the gate lands over its level and the diodes pull it down fast. |
| A lock run of this circuit at slow_cold, 1.32 V stopped with timestep too small at node clk, 20 us after the clock step. | The clock pin meets one minimum inverter in the clock generator, about 0.1 fF behind the bench's 1 kOhm, as chop did before. | A 5 fF wire load on clk in the master benches' clock source. In the master itself the same load cost the whole circuit 30% more Newton iterations a time point (60 us of the thd deck at tt, 51,386 against 40,676), and the first clean-clone run of this circuit took 65 minutes and 459 CPU-minutes with it. |

## Port conditions

The Ports table in the README left out three conditions that the figures depend on.

| failure | cause | fix |
|---|---|---|
| The table gave no source impedance for CLK, VREF and VCM, though every figure was measured with each through 1 kOhm and CLK with 5 ns edges. With VREF and VCM through 10 kOhm, f0 at tt read 1.41 / 2.86 / 3.10% high on 20 / 50 / 100 kHz, against 1.01 / 2.01 / 1.77% through 1 kOhm, so f0_100k_typ was missed (`signoff sim ... f0 --corner tt` on a scratch copy of 8c774d1 with both resistors at 10 kOhm, schematic). | The bank's packets and the reference sampler draw from the pins, so their means move with the source resistance (cases R6 and M4). | The CLK, VREF and VCM rows state the impedances, and a sentence under the table says that another reference impedance needs its own run. |
| The README said that the logic core's outputs enter the top cell as `core_*` nodes, but not which output each pin takes. | The top cell inverts each `core_*_inv` pin to make the complement, so the pin takes RUN, not RUN_N, and likewise for SEL_MID, SEL_HI, CHOP and PRESET. Wired to the core's own complements, every switch phase would be inverted. | A table under Ports gives the core output for every pin. |
| With EN already high while VDD comes up, the flip-flops start in any state. From RUN, PRESET and READY all high the logic holds PRESET high for good with READY high, so the loop never runs and READY claims a lock (read from `rtl/control.sv`, not simulated). | EN low is the control logic's only reset, and READY stops the counter whose carry ends PRESET. | The EN row says that EN must be low while VDD comes up. |

## Simulation cost

These came up while the CI's CPU time was cut. Each lever was tried on 30 us scratch copies of the decks
before it was taken (`doc/cpu_time.md`), and the figures below are from single-bench runs on the schematic.

| failure | cause | fix |
|---|---|---|
| Four 0.15/1.5 um segments in each load stack of the filter cells moved the held filter's f0 by +0.36% on 20 kHz and +0.22% on 50 kHz at tt (f0 runs against eight segments), over the 0.2% that a cost lever may move it. Section Q fell 0.9% and the filter's gain 0.25 dB. | The cell gain falls from 43.5 to 41.7 dB, so the integrators' losses grow and the peak of the held filter moves. The biquad bench did not show it, because it searches the bias that centres its own peak. | Six 0.15/1 um segments a side: f0 moves +0.13, +0.09 and +0.04%, section Q -0.35% at every corner, gain -0.10 dB, at 25% fewer devices in the filter cells (9 to 15% less CPU on the thd deck at tt). The replica keeps eight segments, since it sets the bias. |
| The 17 tail units that load BIASP in the master's benches, replaced by their 1.31 pF, moved the 20 kHz lock settling at tt from 54.5 to 58.5 us, and 3 of 7 trial decks stopped with timestep too small at a chop edge. | The capacitance of the tails changes with the bias (1.31 pF on 20 kHz to 2.07 pF on 100 kHz), and a fixed capacitor to ground or to VDD is not the same load at the chop edges. | Not taken. It saved only about 4% of the master's CPU. |
| A clock generator with five 1 um inverter stages a delay line (edges under 1 ns, 2.5 ns of dead time) stopped the master's runs with timestep too small at clock edges at tt (7.0 to 30.5 us in). | Most likely more stages switching inside one time step at each edge. | Three stages of 0.15/1.6 um NMOS and 0.3/1.6 um PMOS a line: 2.75 ns of dead time at fast_hot, 3.8 ns at slow_cold, edges of at most 2 ns, no stop. |
| Without the 10 ns step limit, the master's 30 us trial at slow_cold still stopped with timestep too small, at 3.3 us with the new clock generator (7.0 us with the old one). At tt it ran to the end, with 4,002 time points against 6,527 and 11% less CPU. | Not found. The starved ramps are gone, so it is not the phase-1 edge of the old generator. | The 10 ns step limit stays in every master and whole-circuit deck. Note that `tran 10n T` alone limits the step to 10 ns as well, since ngspice's default maximum step is the print step. |
| With records that end once settled, f0 of the 20 kHz band at slow_cold read 3.52% high against 4.0% from a 150 us record (f0 runs). The other bands moved by at most 0.12%. | The 20 kHz tail at slow_cold still creeps slowly when it first passes the settled-record rule at 97 us. The rule bounds the drift over the last 20 periods, not the distance to the final value. | Kept, since both figures lie well inside the 8% row and the record is the rule's own. The slow creep is the tail headroom at slow_cold, which the corner work removes. |
| Lock records that ended as soon as the record after the clock step passed the same rule read an overshoot of 1.3 to 1.9% of the step at tt, against 0.2 to 0.3% from a full record. | A tail still creeping by 0.1% passes the rule, and its final value then lies below the true one. | The step comes as soon as the record before it is settled, and every band runs a fixed 60 us after it. |
| The first run-time clock step (a second pulse source whose delay was moved by `alter` at a stop, chosen by a switch flag) stopped the 100 kHz lock run with timestep too small at 67.62 us. | A pulse whose delay lay beyond the stop never set its breakpoints, so its edges were stepped over. | The clock and chop pulses themselves are altered to 1.05 MHz at a stop where both are low, starting at the next even microsecond. |
| With chgtol 1e-13 in the whole-circuit benches, the thd run at fast_hot of the first clean-clone run in `doc/cpu_time.md` logged "XSPICE time is behind vtime" and "time reversal in Icarus Shim VPI" at 48.50 us, so the run failed. A 50 us scratch copy of the deck repeats it at the same time. | Most likely a logic output that comes more than the co-simulation's output delay (d_cosim `delay`, 1 ns by default) after the last accepted point: d_cosim then cuts the step back to just after the output, and when that shorter step did not converge ngspice went back before the time the logic had already reached. The logic's outputs come about 1 ns of gate delay after each clock edge in the Icarus netlist. `irreversible=1` on the d_cosim model changed nothing: the same message came at the same time. | `delay=10n`, the step limit, on the d_cosim model of thd, bands and from_enable: an output never lies more than one step back, so no step is cut for it. The same 50 us copy then ran without the message. The logic's outputs now follow the clock edge by 11 ns instead of 2 ns in these benches (CHOP at the buffer's output, tt), inside the 500 ns phase. |
| With the master's benches on trapezoidal integration and chgtol 1e-13, f0 at fast_hot moved by -0.35, -0.37 and -0.40% (20, 50, 100 kHz) and the locked tails at fast_hot, 1.32 V by -0.41 to -0.62%, over the 0.2% that a cost lever may move them (second and third clean-clone runs). tt and slow_cold moved by at most 0.18%. | Gear at reltol 1e-3 was itself off at fast_hot. On 72 us of the 100 kHz band (scratch copies of the f0 deck, tail averaged over the last 20 periods) gear at reltol 1e-3 held 233.67 nA, gear at 1e-4 232.55, trapezoidal at 1e-4 232.82, trapezoidal at 1e-3 232.19 and trapezoidal with chgtol 1e-13 232.22. So the move comes from the integration method, not from chgtol, and it goes toward the tighter runs: 0.14% from gear at 1e-4, against 0.48% before. | Kept. |
| With the master's benches on trapezoidal integration and chgtol 1e-13, the 50 kHz lock_overshoot at tt, 1.32 V read 0.86% against 0.18% with gear (single lock runs at tt). | The figure lies under the tail's own period-to-period ripple on that band (1.1%), so it reads the ripple at the point the post samples, not a loop overshoot. The final tails moved by 0.03 to 0.05%. | Kept: the row's limit is 20%. |
| The worst f0 mismatch sample moved from 5.1, 5.6 and 5.0% (20, 50, 100 kHz, before the cost levers) to 7.6 to 7.7, 6.7 to 6.8 and 6.0% (the clean-clone runs after them), all under the 10% row. | Each sample's mismatch draws are taken in netlist order from a stream seeded by the sample number, so the new clock generator (116 devices in place of 126) and the six-segment stacks hand every sample a new set of draws. The worst sample (5) locks its master 8.6% high on 20 kHz (27.4 against 25.3 nA at tt, third clean-clone run), so the spread is the master's offsets, as before. | None needed. The ten samples are a new draw, not a worse circuit; the corner work takes the spread up again. |
| from_enable at fast_hot read -46.3 to -46.6 dB against -47.8 dB before the 20 kHz READY moved from 512 to 464 cycles. tt and slow_cold moved by at most 0.4 dB. | At fast_hot the two-period THD at 20 kHz still wanders by 1 to 1.5 dB from one 20 us step of the window to the next after READY (-47.3, -46.0, -47.1 and -46.3 dB for windows ending at 517, 537, 557 and 577 us in the third clean-clone run of `doc/cpu_time.md`), so a window 48 us earlier reads a different point of that wander. The READY count came from tt and slow_cold only. | Kept, 6 dB inside the row. The wander is part of the corner work's settling. |
