# Simulation cost

Every figure here is the CPU time of one ngspice process with one thread on this design machine (8 cores),
from the schematic. A process runs about twice as fast on an idle machine as with every core busy, so each
row says which. The bench lengths and the `minutes` of each bench in `signoff/disgmc.toml` were set from
these figures.

## Cost per simulated microsecond

| circuit | options | time points | CPU | run that measured it |
|---|---|---|---|---|
| whole circuit, logic co-simulated, first 30 us from EN | trapezoidal, trtol 1 (XSPICE default), reltol 1e-3 | 6336 | 130 s | scratch copy of the bands deck, machine nearly idle |
| the same | trapezoidal, `set xtrtol=7` | 2816 | 80 s | the same |
| whole circuit, 60 us from EN (repaired bank) | gear, trtol 1 | 24974 | 643 s | scratch copy of the thd deck, 6 processes busy |
| the same | trapezoidal, xmu 0.3, trtol 7 | 5872 | 194 s | the same |
| whole circuit, bands sequence, 1075 us | trapezoidal, xmu 0.3, trtol 7 | | 58 min (3.2 s per us) | `signoff sim ... bands --corner tt`, 6 to 8 processes busy |
| whole circuit, from EN on 20 kHz, 625 us | the same | | 32 min (3.1 s per us) | `signoff sim ... from_enable --corner tt`, the same load |
| whole circuit, 100 kHz, 250 us | the same | | 12.9 min | `signoff sim ... thd --corner tt`, the same load |
| tuning master alone, 100 kHz, 100 us | gear, reltol 1e-4 | 48069 | 440 s | scratch copy of the f0 deck, 6 to 8 processes busy |
| the same | gear, reltol 1e-3 | 17019 | 218 s | the same |
| the same | trapezoidal, xmu 0.3, reltol 1e-3 | 11890 | 182 s | the same |

In the last three rows the locked unit tail read 240.0, 240.6 and 239.3 nA, so reltol 1e-3 with gear moves
it by 0.25%. The master's benches (f0, lock, noise) now use gear at reltol 1e-3. chgtol 1e-16, which the bank bench needs for its femtocoulomb figures, moved the same tail by 0.2% (240.1 against 240.6 nA) at 2.4 times the CPU (6.5 against 2.7 minutes on an idle machine), so those benches keep the default. The whole-circuit benches
use trapezoidal integration with xmu 0.3 and trtol 7, which also removed the "timestep too small" stops
at tt (`doc/failures.md`). With the bank as it was, the lock point itself moved with these settings, and
it agreed within 0.3 mV only after the bank's switch charge was removed.

## Bench lengths

| bench | simulated | time-out |
|---|---|---|
| thd | 250 us from EN on 100 kHz, 10 periods judged from 150 us | 30 minutes |
| bands | 1075 us: 100 kHz, 50 kHz from 160 us, 20 kHz from 460 us; two periods judged after each READY | 100 minutes |
| from_enable | 625 us from EN on 20 kHz; READY at 523.5 us, two periods judged | 60 minutes |
| f0 | three 150 us runs of the master from run, one a band, then three AC sweeps of the held filter | 45 minutes |
| lock | three 210 us runs of the master from run, clock step at 150 us | 45 minutes |
| noise | 80 us of master on 100 kHz and one .noise sweep | 20 minutes |
| bank, master_chop | a few tens of us of the bank and of the replica alone | 10 minutes |

The lock and f0 records stay at 150 us before the hold window or the clock step, since a 110 us record
failed the settled-record rule at slow_cold, 1.08 V on 20 kHz in a block run. bands is the longest single run, about
an hour with every core busy, so it bounds the wall time of CI whatever the number of cores. The clean-clone
`.ci/run` of this circuit took 64.5 minutes of wall time and 470 minutes of CPU on 8 cores, so the plan's
30 minutes for the whole of CI is not met: even a perfect spread of that load would take about an hour.
