lock: tuning master from run on each band, then a 5% step of the clock frequency
.include $ROOT/cells/master.spice

.param t_run=2u t_band=1 t_band2=1
.param mid_start=0 mid_next=0 hi_start=0 hi_next=0
.include $ROOT/benches/master_sources.inc

* reltol 1e-3 moves the locked tail by 0.25% against 1e-4 (100 kHz band, tt) at half the CPU time.
* Trapezoidal integration with xmu 0.3 and chgtol 1e-13 (default 1e-14) in place of gear: 0.78 of the CPU in
* paired 30 us trials at tt, f0 within 0.12% at tt and slow_cold, and 0.4% lower at fast_hot, where gear at
* 1e-3 was the setting that was off against the reltol 1e-4 runs (doc/failures.md).
* rshunt: 1 TOhm from every node, leakage level; with it the slow_cold operating point converges
* (most likely it holds the stack nodes between off switches). The 10 ns step limit stays: without it a 30 us
* run at slow_cold still stopped with timestep too small, 3.3 us in.
.option reltol=1e-3 xmu=0.3 rshunt=1e12 chgtol=1e-13
.control
set num_threads=1
set benches = $ROOT/benches

* Each band's record runs from run until the settled-record rule holds (benches/settled.ctl), the clock
* then steps by 5% and the record runs until the rule holds again (benches/lock_record.ctl).
* reset clears the stops and the save list, so each band sets both again.
foreach band 20k 50k 100k
  if $band eq 50k
    alterparam mid_start = 1
    reset
  end
  if $band eq 100k
    alterparam hi_start = 1
    reset
  end
  save i(vtail_probe) v(xmaster.x) v(vcm) v(xmaster.phi2) v(xmaster.vint)
  source $benches/lock_record.ctl
  let x_error = v(xmaster.x) - v(vcm)
  wrdata lock_{$band}.dat i(vtail_probe) x_error v(xmaster.phi2)
  let from_locked = t_step - 20u
  meas tran vint_preset find v(xmaster.vint) at=9.9u
  meas tran vint_locked avg v(xmaster.vint) from=from_locked to=t_step
end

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
