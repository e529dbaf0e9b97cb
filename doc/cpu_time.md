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
| whole circuit, first 30 us from EN, tt (two-stage integrator not yet in) | trapezoidal, xmu 0.3, trtol 7, 100 ns step limit | | 84.5 s | scratch copy of the thd deck, 6 to 8 processes busy |
| the same | the same with rshunt 1e12 and a 20 ns step limit | | 93.4 s | the same |
| whole circuit, first 30 us from EN, slow_cold, rshunt 1e12 | trapezoidal, xmu 0.3, trtol 7, 20 ns step limit | | 126 s | the same |
| the same | 10 ns step limit | | 137 s | the same |
| the same | gear, 20 ns step limit | | 189 s | the same |
| tuning master alone, 20 kHz, slow_cold, 60 us | gear, reltol 1e-3, 50 ns step limit | 7720 | 148 s | scratch copy of the lock deck, 6 to 8 processes busy |
| the same | 5 ns step limit | 16818 | 180 s | the same |
| the same | 50 ns step limit, reltol 1e-4 | 19542 | 269 s | the same |
| whole circuit with the two-stage integrator, 250 us from EN on 100 kHz, slow_cold | trapezoidal, xmu 0.3, trtol 7, rshunt 1e12, 10 ns step limit | | 917 s | scratch copy of the thd deck, 8 processes busy |

In the last three rows the locked unit tail read 240.0, 240.6 and 239.3 nA, so reltol 1e-3 with gear moves
it by 0.25%. The master's benches (f0, lock, noise) now use gear at reltol 1e-3. chgtol 1e-16, which the bank bench needs for its femtocoulomb figures, moved the same tail by 0.2% (240.1 against 240.6 nA) at 2.4 times the CPU (6.5 against 2.7 minutes on an idle machine), so those benches keep the default. The whole-circuit benches
use trapezoidal integration with xmu 0.3 and trtol 7, which also removed the "timestep too small" stops
at tt (`doc/failures.md`). The slow_cold runs need more (`doc/failures.md`): every bench that holds the
master has rshunt 1e12 for its operating point, and thd, from_enable, f0, lock and noise limit the step to
10 ns, since 20 ns still stopped an f0 and a thd run at slow_cold. A short step costs less than the number
of time points suggests, because each step then converges in fewer Newton iterations: twice the points
cost 22% more CPU in the master. bands has the 10 ns limit too: with 100 ns it stopped at 992.5 us at tt
in a clean-clone run of the two-stage integrator. With the bank as it was, the lock point itself moved with these settings, and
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

The lock and f0 records stay at 150 us before the hold window or the clock step: with the two-stage
integrator the 20 kHz tail at slow_cold, 1.08 V settles only 73.5 us after run, and the settled-record
rule then needs 20 flat periods after that. bands is the longest single run, about an hour with every core
busy, so it bounds the wall time of CI whatever the number of cores.

## Clean-clone CI

The clean-clone `.ci/run` of the two-stage integrator (10 ns step limits, rshunt) took 79.2 minutes of wall
time and 585 minutes of CPU on 8 cores, every core busy for most of it. The earlier circuit took 64.5 and
470 minutes. Each bench's CPU in that run, one process a corner or sample:

| bench | minutes a run |
|---|---|
| bands (tt) | 57 |
| from_enable | 33 to 38 |
| lock (9 runs: 3 corners, 3 supplies) | 17 to 23 |
| f0 (3 corners and 10 samples) | 12 to 16 |
| thd | 12 to 16 |
| noise, bank | 1 to 2 |
| master_chop | under 1 |

The plan's 30 minutes for the whole of CI, and the 35 minutes at most, are not met: bands alone takes
57 minutes under that load, and a perfect spread of 585 CPU minutes over 8 cores would still take 73.
Both are set by the whole circuit's cost per simulated microsecond (about 3.2 s with every core busy; the
tuning master alone costs about 2.2 s in its own benches, table above) and by the READY counts, which fix the lengths of bands and
from_enable. Neither has been cut yet.

One place to look, measured but not tried in the circuit: the filter cells' load mirrors are stacks of
eight 0.15/0.75 um segments a side, 288 of the whole circuit's roughly 650 MOSFETs. In a DC run of one
gm_cell at the 100 kHz bias (BIASP 0.72 V, tt, output held at VCM; a scratch deck), four 1.5 um segments
gave 41.6 dB of cell gain against 43.4 dB for eight, two 3 um segments 39.7 dB and one 6 um device 38.0
dB, with the same 1.60 uS. Four segments would take 144 devices out, at 1.8 dB of cell gain. In the biquad bench at tt
(`signoff sim ... biquad --corner tt` on a scratch copy) the section Q went from 1.977 to 1.959 and the
section peak gain from -0.12 to -0.20 dB, with f0 unchanged at 99.99 kHz. The first 30 us of the thd deck
at tt took 65 s of CPU with four segments against 90 s with eight (scratch copies of the clean-clone run's
deck, 4 processes busy), 27% less. The replica's stacks, which copy the cell's, were left at eight. This is
not in the circuit yet: it moves the section Q and the filter gain, so every row would have to be re-run.
