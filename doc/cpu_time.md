# Simulation cost

Every figure here is the CPU time of one ngspice process with one thread on this design machine (8 cores),
from the schematic. In the earlier rows a process ran about twice as fast on an idle machine as with every
core busy, so each row says which. In the third clean-clone run below, the thd run at tt took 9.2 minutes
with every core busy and 9.2 minutes alone in `make typical`. The bench lengths and the `minutes` of each bench in `signoff/disgmc.toml` were set from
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
| whole circuit, 100 kHz, 250 us, tt (commit 13f2071) | thd deck as in CI | 32384 | 460 s | `signoff sim ... thd --corner tt`, 4 to 6 processes busy |
| the same with the held filter's 250 us transient (50 ns step limit) and AC after it | the same | | 508 s | the same (commit b4e4e00) |
| held filter alone, square wave, 250 us, tt | 50 ns / 10 ns step limit | | 22 / 77 s | scratch copy of the held deck; phase 4.814 / 4.864 degrees |

In the last three rows the locked unit tail read 240.0, 240.6 and 239.3 nA, so reltol 1e-3 with gear moves
it by 0.25%. The master's benches (f0, lock, noise) used gear at reltol 1e-3 until the levers below moved them
to trapezoidal integration with xmu 0.3 and chgtol 1e-13. chgtol 1e-16, which the bank bench needs for its
femtocoulomb figures, moved the same tail by 0.2% (240.1 against 240.6 nA) at 2.4 times the CPU (6.5 against
2.7 minutes on an idle machine), so only the bank bench has it. The whole-circuit benches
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
| chgtol 1e-13 | thd, tt | 47 / 67 s, ratio 0.71 | 124 / 145, rejected 23 / 596 | BIASP -2.9 uV; full run: THD -52.485 / -52.486 dB, idd 9.058 / 9.058 uA | first yes; then out again, since the first clean-clone run below failed at fast_hot with a time reversal in the co-simulation (`doc/failures.md`) |
| chgtol 1e-13 | thd, slow_cold | ratio 0.71 | 124 / 142 | BIASP +113 uV at 30 us | as above |
| d_cosim `irreversible=1`, with chgtol 1e-13 | thd, tt; full run at fast_hot | 83 / 81 s (not paired) | | BIASP unchanged at 30 us; the same time reversal at 48.50 us at fast_hot | no: it changes nothing |
| d_cosim output delay 10 ns (default 1 ns) | thd, tt | 76 / 72 s (not paired) | 164 / 161, rejected 384 / 356 | CHOP 11.3 ns after the CLK edge against 2.2 ns; BIASP +1.0 mV at 30 us, still locking | only with chgtol, below |
| output delay 10 ns and chgtol 1e-13 | thd, tt; 50 us at fast_hot | 60 / 72 s (not paired) | 131 / 161, rejected 80 / 356 | no time reversal at fast_hot, where chgtol alone met it at 48.50 us; full runs: THD -52.39 / -52.38 dB (tt), -41.01 / -41.00 (slow_cold), -52.40 / -52.37 (fast_hot) | yes, whole-circuit benches |
| six-segment stacks in the filter cells | thd, tt | ratio 0.91; full run 550 / 646 s | 145 / 145 | f0 +0.13 / +0.09 / +0.04%, section Q -0.35%, THD -52.39 / -52.49 dB | yes |
| four-segment stacks in the filter cells | thd, tt and slow_cold | ratio 0.87 and 0.69 | 144 / 145 | f0 +0.36% on 20 kHz | no (`doc/failures.md`) |
| 17 load tails as 1.31 pF | f0, tt | ratio 0.96 | 185 / 185 | lock settle 58.5 / 54.5 us; 3 of 7 decks stopped | no |
| abstol 1e-11, vntol 1e-5 | thd, tt | ratio 1.01 | 147 / 145 | | no |
| clock generator without slow ramps, 10 ns limit | f0, tt | 58 / 50 s (not paired) | 218 / 218 | f0 +0.1 / -0.0 / +0.1% (full f0 run at tt) | yes, for robustness: it costs no points and removes the starved ramps |
| no step limit, old generator | f0, tt / slow_cold | 38 / 50 s at tt | 144 / 218 at tt | slow_cold stopped at 7.0 us | no |
| no step limit, new generator | f0, tt / slow_cold | 51 / 58 s at tt | 133 / 218 at tt | slow_cold stopped at 3.3 us | no: the limit stays |
| chgtol 1e-13 with gear | f0 with the hi group alone, tt / slow_cold | 23 / 40 s at tt, 35 / 48 s at slow_cold (not paired) | | tail -0.21% at tt, -0.09% at slow_cold, 30 us in | no: trapezoidal below moves the tail less |
| trapezoidal, xmu 0.3 | f0 with the hi group alone, tt / slow_cold | 32 / 40 s, 34 / 48 s (not paired) | | tail +0.04% / +0.03% | with chgtol, below |
| trapezoidal, xmu 0.3, chgtol 1e-13 | f0 with the hi group alone, tt / slow_cold; 72 us of the 100 kHz band at fast_hot | ratio 0.78 (0.61 to 0.95) at tt; 30 / 48 s at slow_cold and 79 / 106 s at fast_hot (not paired) | 144 / 211 at fast_hot, rejected 141 / 1982 | tail +0.04% / -0.07% at 30 us; full runs: f0 -0.12 / -0.09 / +0.02% at tt and -0.05 / -0.05 / -0.06% at slow_cold, final lock tails -0.03 to -0.05% at tt; at fast_hot f0 -0.35 to -0.40%, toward the reltol 1e-4 runs (`doc/failures.md`) | yes, master benches (f0, lock, noise) |

The master spends its time evaluating about 300 PSP devices at 4 to 6 Newton iterations a point, and its
points sit in the first 70 ns after each clock edge (about 60 a edge), so neither the solver nor the step
limit moves it much. What cut its cost was the record length, and then a looser charge tolerance, which
takes fewer points at each edge.

| record lever | run | before | after |
|---|---|---|---|
| f0 records that end once settled (checked every 5 us, 0.15% in the deck, 0.2% in the post) | f0, tt | 150 us a band | 87, 57 and 62 us (20, 50, 100 kHz), 291 s of CPU |
| the same | f0, slow_cold | 150 us a band | 97, 62 and 112 us, 455 s |
| lock: step once settled, 60 us after it | lock, tt, 1.2 V | 210 us a band | 144, 110 and 120 us, 557 s |
| lock_overshoot at both supply edges, shared with lock_settle | lock | nine runs | six runs |
| records that end on two windows 30 us apart (design-review case N3), not one | f0, tt | 90, 65 and 55 us after run, 181 s | 116, 92 and 84 us, 261 s |
| the same, and the record after the clock step by the rule, not a fixed 60 us | lock, tt, both supply edges | 88 to 148 us a band, 818 s for both runs | 160 to 206 us a band, 1,174 s |
| each band's lock found once in the stability bench, its node voltages reloaded as nodesets for Newton and the four AC sweeps | stability, tt | 97 s | 23 s, every phase margin within 0.0001 degree |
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
| f0 | the master from run on each band until its tail is settled (at most 200 us), then three AC sweeps of the held filter | 45 minutes |
| lock | on each band, the master from run until settled (at most 200 us), a 5% clock step, then until settled again (at most 150 us); then the master from a supply ramp, 100 us of power-down, and from run until settled (at most 200 us) | 60 minutes |
| noise | 80 us of master on 100 kHz and one .noise sweep | 20 minutes |
| bank, master_chop | a few tens of us of the bank, and of the replica with the clock generator and the reference sampler that drive its chop | 10 minutes |
| stability | no transient of its own: on each band, one 400 us transient operating point in steps of at most 0.1 us, then an operating point and four AC sweeps from its node voltages | 10 minutes |

The f0 and lock records are checked every 2 us and end at the first check where two 20-period windows, one
ending at the check and one 30 us earlier, have each moved less than 0.15% between their halves and agree
within 0.15% (benches/settled.ctl). The 30 us is the price of reading a ringing loop right: ended at the
first window that passes, a loop with zeta 0.35 reads 1.7% of overshoot where the truth is 31%. The caps
are 200 us after run (the 20 kHz tail at slow_cold, 1.08 V settled past 150 us before the power-down
levels), and 150 us after the clock step. bands is the longest single run, so it bounds the wall time of CI whatever the number of cores.

## The reference sampler

The reference sampler (30 MOS devices and four 2 pF cap_cmim, later two more latches) adds to every run
that holds the master. In a 30 us trial of the f0 deck at tt, run alone, both circuits took 4,436 time
points, and the master with the sampler took 23.5 s against 20.7 s, 13.5% more per simulated microsecond,
with 2% more Newton iterations. The thd run at tt kept its 32,384 points.

One lever was tried against it and not taken: the 17 tail units that load BIASP in the master's benches as
one 34/8 um device. In three paired 30 us runs of the f0 deck on 100 kHz at tt the ratio of CPU was 1.04
(0.89 to 1.10), so it saves nothing that the machine's noise does not hide.

## Power-down levels and the gate-loop preset

The integrator's power-down levels (nine MOS and a cap_cmim) and the replica's gate-loop preset (28 MOS)
add to every run that holds the master. In three paired 30 us trials of the master from the operating
point at tt (scratch copies of the lock deck's first record, run 30 us past run, with one other simulation
running beside them), both circuits took 4,385 time points, and the new one took 1.17 times the CPU
(1.01 to 1.28). The supply-ramp record adds 100 us of power-down and a second settling record to each band
of the lock bench. In a lock run at slow_cold, 1.08 V its power-down cost about 0.6 s a microsecond, about
half of a locked microsecond, since the clock still runs.

## Clean-clone CI

CI's budget is 200 CPU-minutes and 35 minutes of wall time for a clean-clone `.ci/run` on 8 cores, with
no single run over 25 minutes. The plan gives each run a budget of its own: bands 20, from_enable 12, thd 5,
f0 5 and lock 8 CPU-minutes. Three clean clones were run on this machine (8 cores) while the levers went in.
The job's figures are `/usr/bin/time` of the whole `.ci/run`, user plus system time. Each run's figure is
the time from its deck to its finished log in its run folder (`build/signoff/disgmc/spec/BENCH/CORNER`).
With every core busy that is the CPU time of its single-threaded ngspice process, and the runs add up to
the job less its set-up and tests (under a minute).

| clean clone | commit | levers in it | wall time | CPU, whole job | runs summed | verdict |
|---|---|---|---|---|---|---|
| before the levers | two-stage integrator | none | 79.2 min | 585 min | | SIGNOFF OPEN |
| first | 90c031c | records that end once settled, READY after 464 cycles, six lock runs, the clock generator without slow ramps, six-segment stacks, KLU and chgtol 1e-13 in the whole-circuit benches | 30.1 min | 221.1 min | 221.0 min | SIGNOFF FAIL: time reversal in the co-simulation of thd at fast_hot |
| second | c30e455 | the same without chgtol | 33.9 min | 250.8 min | 250.7 min | SIGNOFF OPEN |
| third | 385df84 | chgtol 1e-13 back in the whole-circuit benches with a 10 ns logic output delay; trapezoidal integration and chgtol 1e-13 in the master's benches | 26.4 min | 185.4 min | 185.2 min | SIGNOFF OPEN |
| fourth | 2f7cb0c | the corner work: the 1.5/2 um input pair (half the tail current on 100 kHz), the held-filter transient in thd, the stability bench | 23.5 min | 173.0 min | 172.3 min | SIGNOFF OPEN |
| fifth | 830f5d1 | the master's offset and pin term: the larger integrator, the reference sampler, records that end on two windows 30 us apart, the stability bench's single lock per band | 36.0 min | 258.1 min | 258.5 min | SIGNOFF OPEN |
| sixth | d6815f0 | the same cells and benches (documents only) | 33.0 min | 236.8 min | 236.5 min | SIGNOFF OPEN, the same values.csv |
| seventh | 0d7ffcf | the same cells and benches (documents only) | 31.1 min | 222.1 min | | SIGNOFF OPEN, the same values.csv |
| eighth | c865a04 | power-down levels in the integrator, the gate-loop preset, a 5 fF clk load in the master, and the lock bench's supply-ramp records | 65.0 min | 458.7 min | | SIGNOFF OPEN |
| ninth | 53df882 | the same with the clk load moved to the master benches' clock source | 47.4 min | 329.1 min | 327.7 min | SIGNOFF OPEN |
| tenth | 3b358cd | the same cells and benches (documents only) | 52.5 min | 361.4 min | 361.2 min | SIGNOFF OPEN, the same values.csv |

The third run meets the budget of 200 CPU-minutes and 35 minutes. Two later clean clones of the same
benches (76f9975 and d64cbff, which change only documents and comments) took 25.9 and 24.8 minutes of wall
time and 188.0 and 174.1 CPU-minutes, with the same figures, and bands took 25.3 and 24.4 minutes there. On 2 cores the same CPU would take about
93 minutes, inside CI's two hours.
Each bench in the third run, one process a corner, supply or sample:

| bench | runs | minutes a run | minutes in all | plan, a run |
|---|---|---|---|---|
| bands | 1 (tt) | 25.9 | 25.9 | 20 |
| from_enable | 3 | 12.7 (tt), 17.4 (slow_cold), 13.8 (fast_hot) | 43.9 | 12 |
| thd | 3 | 9.2 (tt), 7.5 (slow_cold), 8.2 (fast_hot) | 24.9 | 5 |
| f0 | 13 | 2.8 (tt), 4.5 (slow_cold), 3.9 (fast_hot), 2.4 to 3.3 (10 samples) | 39.1 | 5 |
| lock | 6 | 5.2 to 8.2 | 40.2 | 8 |
| noise | 3 | 1.3 to 1.6 | 4.2 | |
| bank | 3 | 2.0 to 2.2 | 6.4 | |
| master_chop | 3 | 0.2 | 0.6 | |
| all | 35 | | 185.2 | |

Before the corner work two parts of the budget were still missed. bands took 24.4 to 25.9 minutes over those three runs, at or
over the 25 allowed to a single run and 4.4 to 5.9 over its plan, and it sets the wall time whatever the
number of cores. The whole circuit's
runs (bands, from_enable and thd) took 94.7 CPU-minutes against the 71 that the plan gives them, while f0
and lock took 79.3 against 113. Both come from the whole circuit's cost per simulated microsecond (1.3 to
2.2 s with every core busy, about 131 time points a microsecond in the thd trial, each evaluating 575 PSP
devices) times the lengths that the READY counts fix. The master's clock edges and the 10 ns step limit,
which a trial without it still needed, set those points. Of the other levers tried (table above), none paid
without moving a figure or stopping a run.

Each bench in the fourth run:

| bench | runs | minutes a run | minutes in all | plan, a run |
|---|---|---|---|---|
| bands | 1 (tt) | 23.0 | 23.0 | 20 |
| from_enable | 3 | 11.2 (tt), 15.4 (slow_cold), 12.4 (fast_hot) | 39.1 | 12 |
| thd | 3 | 8.1 (tt), 7.0 (slow_cold), 6.8 (fast_hot) | 21.9 | 5 |
| f0 | 13 | 2.6 (tt), 3.5 (slow_cold), 4.3 (fast_hot), 2.3 to 3.2 (10 samples) | 37.8 | 5 |
| lock | 6 | 5.0 to 7.0 | 36.1 | 8 |
| stability | 3 | 1.6 to 1.7 | 5.0 | |
| noise | 3 | 1.1 to 1.2 | 3.7 | |
| bank | 3 | 1.6 to 1.8 | 5.3 | |
| master_chop | 3 | 0.1 | 0.4 | |
| all | 38 | | 172.3 | |

The wider input pair halves the tail currents on 100 kHz, and the whole-circuit runs got about 11% cheaper
with it. The thd bench's held-filter transient (50 ns step limit, no clocks) and AC add about 0.8 minute a
corner, and the stability bench 5 minutes in all. bands at 23.0 minutes is under the 25 allowed to one run
and still over its plan of 20.

Each bench in the fifth run:

| bench | runs | minutes a run | minutes in all | against the fourth run |
|---|---|---|---|---|
| bands | 1 (tt) | 27.6 | 27.6 | 23.0 |
| from_enable | 3 | 14.6 (tt), 19.2 (slow_cold), 23.7 (fast_hot) | 57.5 | 39.1 |
| thd | 3 | 10.8 (tt), 9.2 (slow_cold), 8.8 (fast_hot) | 28.8 | 21.9 |
| f0 | 13 | 5.7 (tt), 7.9 (slow_cold), 7.0 (fast_hot), 4.0 to 5.2 (10 samples) | 67.2 | 37.8 |
| lock | 6 | 8.6 to 11.7 | 61.7 | 36.1 |
| stability | 3 | 0.4 to 0.5 | 1.3 | 5.0 |
| noise | 3 | 1.4 to 1.7 | 4.7 | 3.7 |
| bank | 3 | 1.7 to 2.0 | 5.6 | 5.3 |
| master_chop | 3 | 1.4 to 1.5 | 4.2 | 0.4 |
| all | 38 | | 258.5 | 172.3 |

The job is over its budget of 200 CPU-minutes and, in this run, of 35 minutes, and bands is over the 25
minutes allowed to one run. The sixth run, on the same cells and benches, took 33.0 minutes and 236.8
CPU-minutes with bands at 25.6, f0 at 63.4 and lock at 56.8 minutes, so the machine moves the job by about
10%. On 2 cores 237 to 258 CPU-minutes would take two hours or more, beyond CI's limit. f0 and lock grew by 78 and 71%, about the 45% of the longer records times the 13.5% of the reference
sampler, plus records at slow_cold that now run to 160 to 250 us. The whole-circuit runs grew by 36%, more
than the 10% that 30 us trials of the thd deck at tt show for the new master and integrator together (74.6
against 67.7 s, 4,661 against 4,609 time points, run one at a time after the CI), so part of it is the
machine: the same circuit took 173 and 208 CPU-minutes in two clean clones before. signoff starts the runs
in the order of the locked rows, so the six lock runs start only after the thirteen f0 runs, 19 to 24 minutes
in, and the last of them sets the wall time. The lever that is left is the loop's settling after PRESET
(design-review case W5): the records run long because the 20 kHz tail falls to a quarter of its value when
PRESET ends and then creeps, and a tail that started settled would end every f0 and lock record near its
first check.

`make typical`, the README's main job, runs the typical f0 and thd runs side by side. On a fresh clone of
385df84 it took 9.2 minutes of wall time and 12.3 CPU-minutes, with the machine otherwise idle. The thd
run alone sets it (9.2 minutes).

Each bench in the ninth run:

| bench | runs | minutes a run | minutes in all | against the fifth run |
|---|---|---|---|---|
| bands | 1 (tt) | 33.9 | 33.9 | 27.6 |
| from_enable | 3 | 18.3 (tt), 19.5 (slow_cold), 26.2 (fast_hot) | 64.0 | 57.5 |
| thd | 3 | 10.7 (tt), 8.7 (slow_cold), 9.5 (fast_hot) | 28.9 | 28.8 |
| f0 | 13 | 5.0 (tt), 7.2 (slow_cold), 7.2 (fast_hot), 4.6 to 6.2 (10 samples) | 72.6 | 67.2 |
| lock | 6 | 16.7 to 20.7 | 112.1 | 61.7 |
| stability | 3 | 0.5 | 1.5 | 1.3 |
| noise | 3 | 1.5 to 1.8 | 4.9 | 4.7 |
| bank | 3 | 1.5 to 1.7 | 4.9 | 5.6 |
| master_chop | 3 | 1.6 to 1.7 | 5.0 | 4.2 |
| all | 38 | | 327.7 | 258.5 |

The tenth run, of the same cells and benches, took 6 to 25% more in every bench (bands 36.4, from_enable
72.7, thd 36.2, f0 79.4 and lock 119.1 minutes) and gave the same values.csv. That is the spread of this
machine between two runs, which is why a lever is timed in pairs.

The lock bench nearly doubled: every band now has a second record, 100 us of power-down from a supply ramp
and then from run until the settled-record rule holds, 186 to 239 us in all, and the master costs about 17%
more a microsecond. Its runs start after the thirteen f0 runs, 30 minutes into the job, so the last of them
ends the job. The f0 records end about as before (102 to 104 us after run at tt), and the new master's cost
shows in f0's 8% more. In the eighth run the 5 fF clk load inside the master
cost the whole circuit 30% more Newton iterations a time point (60 us of the thd deck at tt: 51,386
iterations at 8,224 points against 40,676 at 7,886 without it), and bands, from_enable and thd took 209
CPU-minutes against 127 in the ninth. The job is over its budget of 200 CPU-minutes and 35 minutes, and
bands over the 25 minutes allowed to one run; on 2 cores it would take over two and a half hours, beyond
CI's limit. The levers left are the preset level (the tail runs 26% low to 168% high during PRESET, and the loop
then takes 31.5 to 68.5 us to settle, which every f0 and lock record waits out) and the lock bench's
power-down segment, 18 times 100 us with the clock running.
