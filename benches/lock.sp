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
save i(vtail_probe) v(xmaster.x) v(vcm) v(xmaster.phi2) v(xmaster.vint)

* stops every 2 us from 49.8 us, 0.2 us before an even microsecond, where the clock and the chop are both low
* reset clears them and the save list, so each band sets both again.
* Each band runs from run until its tail has moved less than 0.15% between the two halves of the last
* 20 us, or to 150 us, and the clock then steps at the next even microsecond. The post holds that record to
* 0.2%, so it never finds unsettled a band that the deck took as settled. A failed meas keeps its old value,
* so each check starts from values that read as moving.
* The run goes on for 60 us after the step whatever the tail does: a tail that is still creeping by 0.1%
* passes the same test, and the post reads that creep as an overshoot of 1.3 to 1.9% of the step (tt).

* 20 kHz band
let check = 49.8u
repeat 81
  stop when time = $&check
  let check = check + 2u
end
tran 10n 210u 0 10n
let t_step = 1
repeat 82
  let now = vecmax(time)
  if now gt 209.9u
    break
  end
  let tail_first = 0
  let tail_second = 1
  let from_first = now - 20u
  let from_second = now - 10u
  meas tran tail_first avg i(vtail_probe) from=from_first to=from_second
  meas tran tail_second avg i(vtail_probe) from=from_second to=now
  let flat = abs(tail_second - tail_first) lt 0.75e-3 * abs(tail_second + tail_first)
  if t_step gt now
    if flat | (now gt 149.7u)
      let t_step = now + 0.2u
      let clock_pulse = vector(7)
      let clock_pulse[1] = @vdd[dc]
      let clock_pulse[2] = t_step
      let clock_pulse[3] = 5n
      let clock_pulse[4] = 5n
      let clock_pulse[5] = 0.5u/1.05 - 5n
      let clock_pulse[6] = 1u/1.05
      let chop_pulse = clock_pulse
      let chop_pulse[2] = t_step + 0.1n
      let chop_pulse[5] = 1u/1.05 - 5n
      let chop_pulse[6] = 2u/1.05
      alter @vclk[pulse] = clock_pulse
      alter @vchop[pulse] = chop_pulse
    end
  else
    if now - t_step gt 59.7u
      break
    end
  end
  resume
end
let t_step_us = t_step * 1e6
let t_end_us = vecmax(time) * 1e6
echo "t_step_20k_us = $&t_step_us"
echo "t_end_20k_us = $&t_end_us"
let x_error = v(xmaster.x) - v(vcm)
wrdata lock_20k.dat i(vtail_probe) x_error v(xmaster.phi2)
let from_locked = t_step - 20u
meas tran vint_preset find v(xmaster.vint) at=9.9u
meas tran vint_locked avg v(xmaster.vint) from=from_locked to=t_step

* 50 kHz band
alterparam mid_start = 1
reset
save i(vtail_probe) v(xmaster.x) v(vcm) v(xmaster.phi2) v(xmaster.vint)
let check = 49.8u
repeat 81
  stop when time = $&check
  let check = check + 2u
end
tran 10n 210u 0 10n
let t_step = 1
repeat 82
  let now = vecmax(time)
  if now gt 209.9u
    break
  end
  let tail_first = 0
  let tail_second = 1
  let from_first = now - 20u
  let from_second = now - 10u
  meas tran tail_first avg i(vtail_probe) from=from_first to=from_second
  meas tran tail_second avg i(vtail_probe) from=from_second to=now
  let flat = abs(tail_second - tail_first) lt 0.75e-3 * abs(tail_second + tail_first)
  if t_step gt now
    if flat | (now gt 149.7u)
      let t_step = now + 0.2u
      let clock_pulse = vector(7)
      let clock_pulse[1] = @vdd[dc]
      let clock_pulse[2] = t_step
      let clock_pulse[3] = 5n
      let clock_pulse[4] = 5n
      let clock_pulse[5] = 0.5u/1.05 - 5n
      let clock_pulse[6] = 1u/1.05
      let chop_pulse = clock_pulse
      let chop_pulse[2] = t_step + 0.1n
      let chop_pulse[5] = 1u/1.05 - 5n
      let chop_pulse[6] = 2u/1.05
      alter @vclk[pulse] = clock_pulse
      alter @vchop[pulse] = chop_pulse
    end
  else
    if now - t_step gt 59.7u
      break
    end
  end
  resume
end
let t_step_us = t_step * 1e6
let t_end_us = vecmax(time) * 1e6
echo "t_step_50k_us = $&t_step_us"
echo "t_end_50k_us = $&t_end_us"
let x_error = v(xmaster.x) - v(vcm)
wrdata lock_50k.dat i(vtail_probe) x_error v(xmaster.phi2)
let from_locked = t_step - 20u
meas tran vint_preset find v(xmaster.vint) at=9.9u
meas tran vint_locked avg v(xmaster.vint) from=from_locked to=t_step

* 100 kHz band
alterparam hi_start = 1
reset
save i(vtail_probe) v(xmaster.x) v(vcm) v(xmaster.phi2) v(xmaster.vint)
let check = 49.8u
repeat 81
  stop when time = $&check
  let check = check + 2u
end
tran 10n 210u 0 10n
let t_step = 1
repeat 82
  let now = vecmax(time)
  if now gt 209.9u
    break
  end
  let tail_first = 0
  let tail_second = 1
  let from_first = now - 20u
  let from_second = now - 10u
  meas tran tail_first avg i(vtail_probe) from=from_first to=from_second
  meas tran tail_second avg i(vtail_probe) from=from_second to=now
  let flat = abs(tail_second - tail_first) lt 0.75e-3 * abs(tail_second + tail_first)
  if t_step gt now
    if flat | (now gt 149.7u)
      let t_step = now + 0.2u
      let clock_pulse = vector(7)
      let clock_pulse[1] = @vdd[dc]
      let clock_pulse[2] = t_step
      let clock_pulse[3] = 5n
      let clock_pulse[4] = 5n
      let clock_pulse[5] = 0.5u/1.05 - 5n
      let clock_pulse[6] = 1u/1.05
      let chop_pulse = clock_pulse
      let chop_pulse[2] = t_step + 0.1n
      let chop_pulse[5] = 1u/1.05 - 5n
      let chop_pulse[6] = 2u/1.05
      alter @vclk[pulse] = clock_pulse
      alter @vchop[pulse] = chop_pulse
    end
  else
    if now - t_step gt 59.7u
      break
    end
  end
  resume
end
let t_step_us = t_step * 1e6
let t_end_us = vecmax(time) * 1e6
echo "t_step_100k_us = $&t_step_us"
echo "t_end_100k_us = $&t_end_us"
let x_error = v(xmaster.x) - v(vcm)
wrdata lock_100k.dat i(vtail_probe) x_error v(xmaster.phi2)
let from_locked = t_step - 20u
meas tran vint_preset find v(xmaster.vint) at=9.9u
meas tran vint_locked avg v(xmaster.vint) from=from_locked to=t_step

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
