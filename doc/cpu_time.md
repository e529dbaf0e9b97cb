# Simulation cost

Every figure here is CPU time of one ngspice process with one thread on this design machine (8 cores),
from the schematic. The bench lengths and the `minutes` of each bench in `signoff/disgmc.toml` were set
from these figures.

## Cost per simulated microsecond

| circuit | options | CPU s per simulated us | run that measured it |
|---|---|---|---|
| filter alone, held bias, square-wave input | gear, reltol 1e-4 | 0.06 | 40 us transient, `rusage` |
| tuning master alone, 100 kHz band, 18 tail loads | gear, reltol 1e-4 | 1.1 | 20 us transient, `rusage` |
| control logic alone (64 cells, 828 MOS) | gear, reltol 1e-4, gmin 1e-15 | 2.7 to 5.0 | `benches/control.sp`, 150 us |
| control logic alone | trapezoidal, reltol 1e-3, itl4 100, trtol 20 | 0.8 to 0.9 | 30 us and 150 us transients |
| whole circuit, 100 kHz band | gear, reltol 1e-4 | about 15 | 17.5 us before it stopped |
| whole circuit, 100 kHz band | trapezoidal, reltol 1e-3, itl4 100, trtol 20 | 3.7 | 30 us transient, wall time of `signoff sim` |

In the whole circuit every edge of the logic and of the clock phases forces all of its devices (about
1,350 MOS with the standard cells) through Newton iterations, so its cost is far more than the sum of its
parts. The held-filter benches therefore solve the filter as a separate circuit after the master's
transient, which cut the noise bench from over 10 minutes to about 1.5.

## Bench lengths

| bench | simulated | held to | wall time at tt, first full run in the working tree |
|---|---|---|---|
| thd | 250 us: lock, settling, then 10 periods at 100 kHz | 30 minutes | stopped after 114 s (see `signoff/pending`) |
| bands | 750 us: 100 kHz to 200 us, 50 kHz to 450 us, then 20 kHz; 2 periods judged on each | 90 minutes | stopped after 159 s |
| from_enable | 450 us on 20 kHz, 2 periods judged | 60 minutes | stopped after 131 s |
| f0 | 240 us of master (80 us a band) and three AC sweeps of the held filter | 20 minutes | 241 s (280 to 330 s for each mismatch sample) |
| lock | three 150 us runs of the master, one a band | 20 minutes | 490 to 560 s |
| noise | 80 us of master and one .noise sweep | 10 minutes | 98 s |
| master_chop | 24 us of the bank and three replicas | 10 minutes | under 60 s |

At 3.7 s per simulated us the three whole-circuit benches would take about 15, 46 and 28 minutes at
each corner. The plan's lengths (320 us, 1.7 ms and 650 us) would have taken 20, 105 and 40 minutes, so
the windows were cut to the periods listed above.

The first full `signoff run signoff/disgmc.toml` in the working tree spent 1,423 s on the spec check,
with 8 runs at a time. The last `.ci/run` on a clean clone took 27 minutes in all, 1,637 s of it in the
spec check, after the replica's mirror had grown to 40 more devices. The whole-circuit benches stop early at present, so a run in
which they complete will take about 50 minutes, bounded by the bands bench.
