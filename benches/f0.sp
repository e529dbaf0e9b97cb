f0: tuning master locked on each band from run, then the band-pass of the filter held at each locked bias
.include $ROOT/cells/master.spice

.param t_run=2.05u t_step=1 t_band=1 t_band2=1
.param mid_start=0 mid_next=0 hi_start=0 hi_next=0
.include $ROOT/benches/master_sources.inc

* reltol 1e-3 moves the locked tail by 0.25% against 1e-4 (100 kHz band, tt) at half the CPU time
* rshunt: 1 TOhm from every node, leakage level; with it the slow_cold operating point converges
* (most likely it holds the stack nodes between off switches). A 10 ns step limit keeps each Newton step short
* at the slow phase edges, where runs stopped with timestep too small; it makes those stops rare, not impossible.
.option method=gear reltol=1e-3 rshunt=1e12
.control
set num_threads=1
save v(biasp) i(vtail_probe)

* held bias: mean of the last 20 clock periods of each band, whose tail record the post checks
tran 10n 150u 0 10n
meas tran biasp_20k avg v(biasp) from=130u to=150u
wrdata f0_tail_20k.dat i(vtail_probe)
alterparam mid_start = 1
reset
tran 10n 150u 0 10n
meas tran biasp_50k avg v(biasp) from=130u to=150u
wrdata f0_tail_50k.dat i(vtail_probe)
alterparam hi_start = 1
reset
tran 10n 150u 0 10n
meas tran biasp_100k avg v(biasp) from=130u to=150u
wrdata f0_tail_100k.dat i(vtail_probe)

shell sh $ROOT/benches/held_deck.sh $ROOT
source held.cir
alter vhold dc = tran1.biasp_20k
ac dec 400 2k 1meg
wrdata f0_20k.dat mag(v(out_held))
alter vhold dc = tran2.biasp_50k
ac dec 400 2k 1meg
wrdata f0_50k.dat mag(v(out_held))
alter vhold dc = tran3.biasp_100k
ac dec 400 2k 1meg
wrdata f0_100k.dat mag(v(out_held))
.endc
.end
