bands: whole circuit from enable, BAND stepped from 100 to 50 to 20 kHz while running
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/master.spice
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/filter.spice
.include $ROOT/cells/disgmc.spice

* 100 kHz until 160 us, 50 kHz until 460 us, then 20 kHz
* READY rises near 140, 418 and 926 us, and the two periods before each change (or the end) are judged
.param t_en=2u t_band=160u t_band2=460u
.param band1_a=1 band1_b=0 band1_c=0 band0_a=0 band0_b=1 band0_c=0
.include $ROOT/benches/top_sources.inc

.model control_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=10n
.include $ROOT/benches/control_cosim.inc

* the square wave follows the band; each hand-over falls where both waves are low
vin100 in100 0 pulse(0.43 0.47 0.25u 20n 20n 4.98u 10u)
vin50 in50 0 pulse(0.43 0.47 160.25u 20n 20n 9.98u 20u)
vin20 in20 0 pulse(0.43 0.47 460.25u 20n 20n 24.98u 50u)
bin in_src 0 v = time < 160.1u ? v(in100) : time < 460.1u ? v(in50) : v(in20)
rin in_src in 10k

* With XSPICE devices present ngspice lowers trtol to 1, so xtrtol below puts back the usual 7.
* xmu 0.3 damps the trapezoidal ringing at clock edges, where runs stopped with timestep too small.
* rshunt (1 TOhm from every node, leakage level) lets the slow_cold operating point converge, most likely by
* holding the stack nodes between off switches. A 10 ns step limit, as in thd and from_enable: with 100 ns
* this run stopped at 992.5 us with timestep too small at tt, after the two-stage integrator came in.
* KLU halves the whole circuit's factor time (about 5% of CPU) with the same points and figures.
* chgtol 1e-13 (default 1e-14) cuts the time points by 18% (30 us at tt), THD within 0.03 dB at every corner.
.option reltol=1e-3 itl4=100 xmu=0.3 rshunt=1e12 klu chgtol=1e-13
.control
set num_threads=1
set xtrtol=7
save v(out) v(in_src) v(ready)
tran 20n 1027u 0 10n
wrdata bands.dat v(out) v(in_src) v(ready)
.endc
.end
