*ng_script
* one band of the lock bench: from run until settled, a 5% clock step, then until settled again
* The caller sets $band, $benches (the rule's folder) and the save list. Checks are every 2 us, 0.2 us
* before an even microsecond, where the clock and the chop are both low, so that the step falls where the
* old clock and chop would both rise (see the bench sources). Sourcing the rule clears every stop, so
* each check sets the next one.
stop when time = 53.8u
tran 10n 352u 0 10n

* Before the step the windows are 20 us long and 30 us apart, so the first check is 50 us after run, and
* the record steps by 200 us after run whatever its tail does. After the step they are 20 and 32 periods
* of the faster clock, so that they hold whole chop periods, and the rule is read once both lie after the
* step, until 150 us after it.
let t_step = 1
let half = 10u
let lag = 30u
let record_end = 1
repeat 150
  let now = vecmax(time)
  source $benches/settled.ctl
  if t_step gt now
    if settled | (now gt 201.7u)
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
      let half = 10u/1.05
      let lag = 32u/1.05
      let record_end = t_step + 149.7u
      * A band that has not settled before the step gives no figure, so its record ends two stops after
      * the step, which leaves the post enough periods of the faster clock to check the step.
      if settled eq 0
        let record_end = t_step + 3.7u
      end
    end
  else
    if (now gt record_end) | (settled & (now - t_step gt 49.7u))
      break
    end
  end
  let check = now + 2u
  stop when time = $&check
  resume
end
let t_step_us = t_step * 1e6
let t_end_us = vecmax(time) * 1e6
echo "t_step_{$band}_us = $&t_step_us"
echo "t_end_{$band}_us = $&t_end_us"
