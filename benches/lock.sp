lock: tuning master from run on each band, then a 5% step of the clock frequency
.include $ROOT/cells/master.spice

.param t_run=2.05u t_step=100u t_band=1 t_band2=1
.param mid_start=0 mid_next=0 hi_start=0 hi_next=0
.include $ROOT/benches/master_sources.inc

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vtail_probe) v(xmaster.x) v(vcm) v(xmaster.phi2)

* 20 kHz band
tran 10n 150u 0 50n
let x_error = v(xmaster.x) - v(vcm)
wrdata lock_20k.dat i(vtail_probe) x_error v(xmaster.phi2)

* 50 kHz band
alterparam mid_start = 1
reset
tran 10n 150u 0 50n
let x_error = v(xmaster.x) - v(vcm)
wrdata lock_50k.dat i(vtail_probe) x_error v(xmaster.phi2)

* 100 kHz band
alterparam hi_start = 1
reset
tran 10n 150u 0 50n
let x_error = v(xmaster.x) - v(vcm)
wrdata lock_100k.dat i(vtail_probe) x_error v(xmaster.phi2)
.endc
.end
