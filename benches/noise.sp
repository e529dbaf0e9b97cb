noise: master locked on the 100 kHz band, then .noise of the filter held at the locked bias
.include $ROOT/cells/master.spice

.param t_run=2.05u t_band=1 t_band2=1
.param mid_start=1 mid_next=1 hi_start=1 hi_next=1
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
save v(biasp)
tran 10n 80u 0 10n
meas tran biasp_locked avg v(biasp) from=70u to=80u
shell sh $ROOT/benches/held_deck.sh $ROOT
source held.cir
alter vhold dc = tran1.biasp_locked

* the switches take no part: the filter is continuous-time and its bias is held
noise v(out_held) vin_held dec 50 1k 1meg
setplot noise2
let vrms_uv = onoise_total * 1e6
print vrms_uv
.endc
.end
