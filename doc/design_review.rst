Design review
=============

The plan was reviewed before any circuit was drawn. Its cases were worked by hand from the
specification and the plan alone. A second review of the plan added two cases (S1 and
S2). Each finding below was accepted, the plan or the circuit was changed, and a bench now covers it.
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
     - Lock figures from period means. Held-bias benches use the mean of the last 10 periods.
     - lock ``ripple_pct``; f0 rows
   * - R6
     - Charge packets through the 1 kOhm VREF and VCM pins shift their means, and f0 locks 0.94% high
       on 100 kHz.
     - costs f0 margin
     - Kept as a budgeted systematic term. The benches feed both pins through 1 kOhm.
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
     - f0 mismatch rows (open)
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
     - READY counts 128, 256 or 512 cycles by band and restarts on a BAND change.
     - control logic bench (open)
   * - S1
     - Swapping the replica's load mirror every cycle moves a drain between the mirror's VGS and X,
       injecting charge of one sign at every swap, about 10% of f0 on 20 kHz at fast_hot.
     - blocks f0_20k at fast_hot
     - The case held in simulation (replica and bank alone, X held at VCM, fast_hot): 5.9 fC a
       swap against a 13.9 fC packet. A small stage now drives the mirror gate and holds the
       mirror-side drain at VCM, so both drains stay at VCM. The residue is 2.9% at tt and 5.4% at
       fast_hot.
     - ``master_chop`` row replica_swap_charge (open at fast_hot)
   * - S2
     - A settling figure taken on the BIASP voltage hides about 10% of tail-current error, since 1%
       of 0.8 V is 8 mV at gm/I of 12 per volt.
     - lock_settle passes on a wrong quantity
     - settle_us, overshoot_pct and ripple_pct are taken on the drain current of one filter tail
       unit (bench device on BIASP), settling meaning within 1% of that current's final value.
     - lock rows lock_settle and lock_overshoot
