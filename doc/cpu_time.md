# Simulation cost

Every figure here is CPU time of one ngspice process with one thread on this design machine (8 cores),
from the schematic. The bench lengths and the `minutes` of each bench in `signoff/disgmc.toml` were set
from these figures.

## Cost per simulated microsecond

| circuit | options | CPU s per simulated us | run that measured it |
|---|---|---|---|
| filter alone, held bias, square-wave input | gear, reltol 1e-4 | 0.06 | 40 us transient, `rusage` |
| tuning master alone, 100 kHz band, 18 tail loads | gear, reltol 1e-4 | 1.1 | 20 us transient, `rusage` |
| whole circuit, logic co-simulated, 100 kHz band | trapezoidal, reltol 1e-3 | 2.4 | thd at tt, 250 us in 600 s |
| whole circuit, logic co-simulated, 20 kHz band | trapezoidal, reltol 1e-3 | 2.3 | from_enable at tt, 625 us in 1449 s |
| the same, 40 us of the thd deck | reltol 2e-3, abstol 1e-11, vntol 1e-5 | 2.6 | scratch copy of the thd run |
| the same, 40 us of the thd deck | gear, 250 ns maximum step | 3.2 | scratch copy of the thd run |

The co-simulated logic itself is cheap (0.04 s per simulated us alone). The whole circuit costs 2.5 to 3
times the 0.7 to 1.0 s per us that the master with the co-simulated logic took alone, because the
filter's 342 devices are solved at every time point of the clock edges. Looser tolerances and gear with
a longer step did not help, and ngspice lowers trtol to 1 once XSPICE devices are present.

## Bench lengths

| bench | simulated | held to |
|---|---|---|
| thd | 250 us from EN on 100 kHz, 10 periods judged from 150 us | 20 minutes |
| bands | 1075 us: 100 kHz, 50 kHz from 160 us, 20 kHz from 460 us; two periods judged after each READY | 70 minutes |
| from_enable | 625 us from EN on 20 kHz; READY at 523.5 us, two periods judged | 45 minutes |
| f0 | three 150 us runs of the master from run, one a band, then three AC sweeps of the held filter | 30 minutes |
| lock | three 210 us runs of the master from run, clock step at 150 us | 30 minutes |
| noise | 80 us of master on 100 kHz and one .noise sweep | 10 minutes |
| bank, master_chop | a few tens of us of the bank and of the replica alone | 10 minutes |

The lock and f0 records are as long as the slowest band needs to settle under the settled-record rule
(the 20 kHz band settles in about 100 us at tt). bands is the longest single run, about 43 minutes at
2.4 s per us, so it bounds the wall time of CI whatever the number of cores.
