f0: tuning master locked on each band in turn, then the band-pass of the filter held at each locked bias
.include $ROOT/cells/master.spice

* 20 kHz from run, 50 kHz from 80 us, 100 kHz from 160 us; no clock step
.param t_run=2.05u t_step=1 t_band=80u t_band2=160u
.param mid_start=0 mid_next=1 hi_start=0 hi_next=1
.include $ROOT/benches/master_sources.inc

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(biasp)
tran 10n 240u 0 50n

* held bias: mean of the last 10 clock periods of each band
meas tran biasp_20k avg v(biasp) from=70u to=80u
meas tran biasp_50k avg v(biasp) from=150u to=160u
meas tran biasp_100k avg v(biasp) from=230u to=240u

shell sh $ROOT/benches/held_deck.sh $ROOT
source held.cir
alter vhold dc = tran1.biasp_20k
ac dec 400 2k 1meg
wrdata f0_20k.dat mag(v(out_held))
alter vhold dc = tran1.biasp_50k
ac dec 400 2k 1meg
wrdata f0_50k.dat mag(v(out_held))
alter vhold dc = tran1.biasp_100k
ac dec 400 2k 1meg
wrdata f0_100k.dat mag(v(out_held))
.endc
.end
