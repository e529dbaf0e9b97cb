from_enable: whole circuit from enable on the 20 kHz band, two periods of output once READY is high
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/master.spice
.include $ROOT/cells/biquad.spice
.include $ROOT/cells/filter.spice
.include $ROOT/cells/disgmc.spice

.param t_en=2u t_band=1 t_band2=2
.param band1_a=0 band1_b=0 band1_c=0 band0_a=0 band0_b=0 band0_c=0
.include $ROOT/benches/top_sources.inc

.model control_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=10n
.include $ROOT/benches/control_cosim.inc

* 40 mVpp square wave at 20 kHz; READY rises near 476 us and 477 to 577 us is judged
vin in_src 0 pulse(0.43 0.47 0.25u 20n 20n 24.98u 50u)
rin in_src in 10k

* With XSPICE devices present ngspice lowers trtol to 1, so xtrtol below puts back the usual 7.
* xmu 0.3 damps the trapezoidal ringing at clock edges, where runs stopped with timestep too small.
* rshunt (1 TOhm from every node, leakage level) lets the slow_cold operating point converge, most likely by
* holding the stack nodes between off switches. A 10 ns step limit made the slow_cold time-step stops rare
* (20 ns did not); it does not rule them out.
* KLU halves the whole circuit's factor time (about 5% of CPU) with the same points and figures.
* chgtol 1e-13 (default 1e-14) cuts the time points by 18% (30 us at tt), THD within 0.03 dB at every corner.
.option reltol=1e-3 itl4=100 xmu=0.3 rshunt=1e12 klu chgtol=1e-13
.control
set num_threads=1
set xtrtol=7
save v(out) v(in_src) v(ready)
tran 20n 577u 0 10n
wrdata from_enable.dat v(out) v(in_src) v(ready)
.endc
.end
