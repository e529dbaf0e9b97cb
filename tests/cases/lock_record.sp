lock record rule on known tails: a behavioural source plays a second-order loop into the tail probe
* The test replaces $ROOT by the project's root, as signoff does in a bench. Run rises at 2 us.
* From run the tail rises from 1 - start of its final value, and from t_jump it steps by 5%; both follow
* a loop of damping zeta and a 10 kHz crossing.
.param vdd=1.2 zeta=0.35 crossing=10e3 start=0 t_jump=54u
.param natural={6.283185307179586*crossing/sqrt(sqrt(1+4*zeta**4)-2*zeta**2)}
.param decay={zeta*natural} ringing={natural*sqrt(1-zeta**2)} phase={zeta/sqrt(1-zeta**2)}
.func response(t) {t > 0 ? 1 - exp(-decay*t) * (cos(ringing*t) + phase*sin(ringing*t)) : 0}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
vchop chop 0 pulse(0 {vdd} 0.1n 5n 5n 995n 2u)
bphi2 phi2 0 v = {vdd} - v(clk)

* 200 nA with 1% of clock ripple and the chop's small alternation
vtail_probe tail_probe 0 0
btail 0 tail_probe i = 200n * (1 + 0.01 * v(clk) / {vdd} - 0.0002 * v(chop) / {vdd}
+ - start * (1 - response(time - 2u)) + 0.05 * response(time - t_jump))

.control
set num_threads=1
set benches = $ROOT/benches
set run_at = 2e-6
set from_ramp = 0
set clock_step = 1
set prefix = ""
* 20k: settled before the step, ringing after it; 50k: damped; 100k: ringing from run, no step response
foreach band 20k 50k 100k
  if $band eq 50k
    alterparam zeta = 0.8
    reset
  end
  if $band eq 100k
    alterparam zeta = 0.35
    alterparam start = 0.5
    alterparam t_jump = 1
    reset
  end
  save i(vtail_probe) v(phi2)
  source $benches/lock_record.ctl
  let x_error = 0 * v(phi2)
  wrdata lock_{$band}.dat i(vtail_probe) x_error v(phi2)
end

* Records from a supply ramp have no clock step: a damped start ends by the rule, a ringing one at the cap,
* 200 us after run.
alterparam start = 0.5
alterparam t_jump = 1
set clock_step = 0
set prefix = ramp_
foreach band 20k 50k 100k
  if $band eq 50k
    alterparam zeta = 0.35
  else
    alterparam zeta = 0.8
  end
  reset
  save i(vtail_probe)
  source $benches/lock_record.ctl
  wrdata lock_ramp_{$band}.dat i(vtail_probe)
end
echo "run_ramp_us = 2"
.endc
.end
