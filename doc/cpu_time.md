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

## Levers, each tried on 30 us first

Each lever was tried on scratch copies of a run's deck, 30 us after run (the master, f0 deck on the 100 kHz
band) or from EN (the whole circuit, thd deck), A and B in turn on a machine with 2 to 5 other processes
busy. The ratio is the median of the pairs' CPU ratios. A lever is kept where it pays and moves no figure by
more than 0.3 dB of THD, 0.2% of f0 or 0.2% of the locked tail.

| lever | deck, corner | CPU, lever / without | points a us | figure that must not move | taken |
|---|---|---|---|---|---|
| KLU | f0, tt | ratio 1.02 (0.88 to 1.05) | 185 / 185 | tail 232.361 / 232.350 nA | no: device evaluation is 90% of the master's time |
| KLU | f0, slow_cold | ratio 1.00 | 186 / 186 | tail unchanged | no |
| KLU | thd, tt | 76 / 88 s, ratio 0.86 | 145 / 145 | BIASP within 0.1 uV | yes, whole-circuit benches |
| KLU | thd, slow_cold | ratio 1.02 (0.87 to 1.17) | 142 / 142 | BIASP within 3 uV | yes (factor time halves, about 5% in all) |
| chgtol 1e-13 | thd, tt | 47 / 67 s, ratio 0.71 | 124 / 145, rejected 23 / 596 | BIASP -2.9 uV; full run: THD -52.485 / -52.486 dB, idd 9.058 / 9.058 uA | yes, whole-circuit benches |
| chgtol 1e-13 | thd, slow_cold | ratio 0.71 | 124 / 142 | BIASP +113 uV at 30 us | yes; the clean-clone run below shows the corner |
| six-segment stacks in the filter cells | thd, tt | ratio 0.91; full run 550 / 646 s | 145 / 145 | f0 +0.13 / +0.09 / +0.04%, section Q -0.35%, THD -52.39 / -52.49 dB | yes |
| four-segment stacks in the filter cells | thd, tt and slow_cold | ratio 0.87 and 0.69 | 144 / 145 | f0 +0.36% on 20 kHz | no (`doc/failures.md`) |
| 17 load tails as 1.31 pF | f0, tt | ratio 0.96 | 185 / 185 | lock settle 58.5 / 54.5 us; 3 of 7 decks stopped | no |
| abstol 1e-11, vntol 1e-5 | thd, tt | ratio 1.01 | 147 / 145 | | no |
| clock generator without slow ramps, 10 ns limit | f0, tt | 58 / 50 s (not paired) | 218 / 218 | f0 +0.1 / -0.0 / +0.1% (full f0 run at tt) | yes, for robustness: it costs no points and removes the starved ramps |
| no step limit, old generator | f0, tt / slow_cold | 38 / 50 s at tt | 144 / 218 at tt | slow_cold stopped at 7.0 us | no |
| no step limit, new generator | f0, tt / slow_cold | 51 / 58 s at tt | 133 / 218 at tt | slow_cold stopped at 3.3 us | no: the limit stays |

The master spends its time evaluating about 300 PSP devices at 4 to 6 Newton iterations a point, and its
points sit in the first 70 ns after each clock edge (about 60 a edge), so neither the solver nor the step
limit moves it much. What cut its cost was the record length.

| record lever | run | before | after |
|---|---|---|---|
| f0 records that end once settled (checked every 5 us, 0.15% in the deck, 0.2% in the post) | f0, tt | 150 us a band | 87, 57 and 62 us (20, 50, 100 kHz), 291 s of CPU |
| the same | f0, slow_cold | 150 us a band | 97, 62 and 112 us, 455 s |
| lock: step once settled, 60 us after it | lock, tt, 1.2 V | 210 us a band | 144, 110 and 120 us, 557 s |
| lock_overshoot at both supply edges, shared with lock_settle | lock | nine runs | six runs |
| 20 kHz READY after 464 cycles, not 512 | from_enable, tt | 625 us | 577 us, 1,278 s |
| the same | bands, tt | 1075 us | 1027 us, 2,478 s (before KLU, chgtol and the six-segment stacks) |

The READY count was set from two from_enable runs with the old count, at tt and slow_cold. In two-period
windows stepped by 1 us, the fundamental came within 1% and the THD within 0.5 dB of their final values 422
us (tt) and 463 us (slow_cold) after EN, 410.5 and 451.5 cycles after the preset. 464 = 256 + 128 + 64 + 16
covers slow_cold with 12.5 cycles to spare and comes from the carry chain at no cost. On the fundamental
alone 384 cycles would do, but the judged slow_cold THD would then read about 1.3 dB worse.

## Bench lengths

| bench | simulated | time-out |
|---|---|---|
| thd | 250 us from EN on 100 kHz, 10 periods judged from 150 us | 30 minutes |
| bands | 1027 us: 100 kHz, 50 kHz from 160 us, 20 kHz from 460 us; two periods judged after each READY | 95 minutes |
| from_enable | 577 us from EN on 20 kHz; READY at 475.5 us, two periods judged | 55 minutes |
| f0 | the master from run on each band until its tail is settled (at most 150 us), then three AC sweeps of the held filter | 45 minutes |
| lock | the master from run on each band until settled (at most 150 us), a 5% clock step, then 60 us | 45 minutes |
| noise | 80 us of master on 100 kHz and one .noise sweep | 20 minutes |
| bank, master_chop | a few tens of us of the bank and of the replica alone | 10 minutes |

The f0 and lock records end at the first checkpoint where the period-mean tail has moved less than 0.15%
between the two halves of its last 20 periods, and never run past the old 150 us. bands is the longest
single run, so it bounds the wall time of CI whatever the number of cores.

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
