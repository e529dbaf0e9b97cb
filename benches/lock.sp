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

* Each band has two records, each from run until the settled-record rule holds (benches/settled.ctl). The
* first starts from the operating point with run low, and its clock then steps by 5% until the rule holds
* again (benches/lock_record.ctl). The second starts from a supply ramp from 0 V with run low, and run rises
* 100 us after it, with the band's selects and the chop starting on the same clock edge, as the control logic
* gives them. That leaves the nodes that power-down does not hold at whatever the supply's history made of
* them. reset clears the stops and the save list, so each record sets both again.
set run_ramp = 101e-6
foreach band 20k 50k 100k
  set mid = 0
  set hi = 0
  if $band eq 50k
    set mid = 1
  end
  if $band eq 100k
    set mid = 1
    set hi = 1
  end

  alterparam supply_start = 1
  alterparam t_clock = 0
  alterparam t_chop = 0
  alterparam t_run = 2u
  alterparam t_band = 1
  alterparam t_band2 = 1
  alterparam mid_start = $mid
  alterparam hi_start = $hi
  reset
  save i(vtail_probe) v(xmaster.x) v(vcm) v(xmaster.phi2) v(xmaster.vint)
  set prefix = ""
  set run_at = 2e-6
  set from_ramp = 0
  set clock_step = 1
  source $benches/lock_record.ctl
  let x_error = v(xmaster.x) - v(vcm)
  wrdata lock_{$band}.dat i(vtail_probe) x_error v(xmaster.phi2)
  let from_locked = t_step - 20u
  * preset against locked integrator output
  meas tran vint_preset find v(xmaster.vint) at=9.9u
  meas tran vint_locked avg v(xmaster.vint) from=from_locked to=t_step
  let preset_mv = 1e3*(vint_preset - vint_locked)
  echo "preset_{$band}_mv = $&preset_mv"
  echo "vint_{$band}_v = $&vint_locked"

  alterparam supply_start = 0
  alterparam t_clock = 1u
  alterparam t_chop = $run_ramp
  alterparam t_run = $run_ramp
  alterparam t_band = $run_ramp
  alterparam t_band2 = $run_ramp
  alterparam mid_start = 0
  alterparam mid_next = $mid
  alterparam hi_start = 0
  alterparam hi_next = $hi
  reset
  save i(vtail_probe)
  set prefix = ramp_
  set run_at = $run_ramp
  set from_ramp = 1
  set clock_step = 0
  source $benches/lock_record.ctl
  wrdata lock_ramp_{$band}.dat i(vtail_probe)
end

let run_ramp_us = $run_ramp * 1e6
echo "run_ramp_us = $&run_ramp_us"
.endc
.end
