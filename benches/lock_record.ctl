*ng_script
* one record of the lock bench: from run until settled, then a 5% clock step and until settled again
* The caller sets the save list and the variables band and prefix (which name the figures), benches (the
* rule's folder), run_at (when run rises, on a clock edge), from_ramp (1 for a start from a supply ramp,
* which needs uic) and clock_step (0 ends the record once it has settled, with no step). They are variables
* and not vectors, since each tran opens a new plot. Checks are every 2 us. Where the clock steps, run_at is
* an even microsecond, so the checks fall 0.2 us before one, where the clock and the chop are both low, and
* the step falls where the old clock and chop would both rise (see the bench sources). Sourcing the rule
* clears every stop, so each check sets the next one.
let first_check = $run_at + 51.8u
let t_stop = $run_at + 350u
stop when time = $&first_check
if $from_ramp eq 1
  tran 10n $&t_stop 0 10n uic
else
  tran 10n $&t_stop 0 10n
end

* Before the step the windows are 20 us long and 30 us apart, so the first check is 50 us after run, and
* the record steps, or ends, by 200 us after run whatever its tail does. After the step they are 20 and 32
* periods of the faster clock, so that they hold whole chop periods, and the rule is read once both lie
* after the step, until 150 us after it.
let cap = $run_at + 199.7u
let t_step = 1
let half = 10u
let lag = 30u
let record_end = 1
repeat 150
  let now = vecmax(time)
  source $benches/settled.ctl
  if t_step gt now
    if ($clock_step eq 0) & (settled | (now gt cap))
      break
    end
    if settled | (now gt cap)
      let t_step = now + 0.2u
      let clock_pulse = @vclk[pulse]
      let clock_pulse[2] = t_step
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
let t_end_us = vecmax(time) * 1e6
echo "t_end_{$prefix}{$band}_us = $&t_end_us"
if $clock_step eq 1
  let t_step_us = t_step * 1e6
  echo "t_step_{$prefix}{$band}_us = $&t_step_us"
end
