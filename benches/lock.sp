lock: tuning master from run on each band, then a 5% step of the clock frequency
.include $ROOT/cells/master.spice

.param t_run=2u t_step=150u t_band=1 t_band2=1
.param mid_start=0 mid_next=0 hi_start=0 hi_next=0
.include $ROOT/benches/master_sources.inc

* reltol 1e-3 moves the locked tail by 0.25% against 1e-4 (100 kHz band, tt) at half the CPU time
* rshunt: 1 TOhm from every node, leakage level; with it the slow_cold operating point converges
* (most likely it holds the stack nodes between off switches). A 10 ns step limit keeps each Newton step short
* at the slow phase edges, where runs stopped with timestep too small; it makes those stops rare, not impossible.
.option method=gear reltol=1e-3 rshunt=1e12
.control
set num_threads=1
save i(vtail_probe) v(xmaster.x) v(vcm) v(xmaster.phi2) v(xmaster.vint)

* 20 kHz band
tran 10n 210u 0 10n
let x_error = v(xmaster.x) - v(vcm)
wrdata lock_20k.dat i(vtail_probe) x_error v(xmaster.phi2)
meas tran vint_preset find v(xmaster.vint) at=9.9u
meas tran vint_locked avg v(xmaster.vint) from=130u to=150u

* 50 kHz band
alterparam mid_start = 1
reset
tran 10n 210u 0 10n
let x_error = v(xmaster.x) - v(vcm)
wrdata lock_50k.dat i(vtail_probe) x_error v(xmaster.phi2)
meas tran vint_preset find v(xmaster.vint) at=9.9u
meas tran vint_locked avg v(xmaster.vint) from=130u to=150u

* 100 kHz band
alterparam hi_start = 1
reset
tran 10n 210u 0 10n
let x_error = v(xmaster.x) - v(vcm)
wrdata lock_100k.dat i(vtail_probe) x_error v(xmaster.phi2)
meas tran vint_preset find v(xmaster.vint) at=9.9u
meas tran vint_locked avg v(xmaster.vint) from=130u to=150u

* preset against locked integrator output, each band
let preset_20k_mv = 1e3*(tran1.vint_preset - tran1.vint_locked)
let preset_50k_mv = 1e3*(tran2.vint_preset - tran2.vint_locked)
let preset_100k_mv = 1e3*(tran3.vint_preset - tran3.vint_locked)
let vint_100k_v = tran3.vint_locked
let vint_20k_v = tran1.vint_locked
echo "preset_20k_mv = $&preset_20k_mv"
echo "preset_50k_mv = $&preset_50k_mv"
echo "preset_100k_mv = $&preset_100k_mv"
echo "vint_20k_v = $&vint_20k_v"
echo "vint_100k_v = $&vint_100k_v"
.endc
.end
