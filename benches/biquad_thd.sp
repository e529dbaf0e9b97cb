filter block: output THD and integrated noise at the 100 kHz tail bias

.include $ROOT/cells/biquad.spice
.include $ROOT/cells/filter.spice

* unit tail currents from the biquad and biquad_bands benches
.param iu=238.05n
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.45

ib biasp 0 {4*iu}
xd1 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 40 mVpp square wave about VCM, 20 ns edges, through 10 kOhm
vsig source vcm dc 0 ac 1 pulse(-20m 20m 0 20n 20n 4.98u 10u)
rsource source in 10k
xdut in out vcm biasp vdd vss filter
cload out vss 2p

.option method=gear reltol=1e-4
.control
set num_threads=1

* noise before any save list, which would leave .noise nothing to keep
noise v(out) vsig dec 20 1k 1meg
setplot noise2
let vrms_uv = onoise_total*1e6
print vrms_uv
setplot const

save out

* 100 kHz band: settle 10 periods, then a coherent DFT over the last 10
tran 20n 200u 0 20n
linearize out
let w = v(out)[5000,9999]
let t = time[5000,9999]
let fsig = 100e3
let a1 = 2*mean(w*cos(2*pi*fsig*t))
let b1 = 2*mean(w*sin(2*pi*fsig*t))
let power = 0
let h = 2
repeat 9
  let ah = 2*mean(w*cos(2*pi*h*fsig*t))
  let bh = 2*mean(w*sin(2*pi*h*fsig*t))
  let power = power + ah^2 + bh^2
  let h = h + 1
end
let thd_100k_db = 10*log10(power/(a1^2 + b1^2))
let amp_100k_mv = sqrt(a1^2 + b1^2)*1e3
print thd_100k_db amp_100k_mv

* 20 kHz band, 4 I_u at 24.51 nA
alter ib dc = 98.04n
alter @vsig[pulse] = [ -20m 20m 0 20n 20n 24.98u 50u ]
tran 100n 1000u 0 100n
linearize out
let w = v(out)[5000,9999]
let t = time[5000,9999]
let fsig = 20e3
let a1 = 2*mean(w*cos(2*pi*fsig*t))
let b1 = 2*mean(w*sin(2*pi*fsig*t))
let power = 0
let h = 2
repeat 9
  let ah = 2*mean(w*cos(2*pi*h*fsig*t))
  let bh = 2*mean(w*sin(2*pi*h*fsig*t))
  let power = power + ah^2 + bh^2
  let h = h + 1
end
let thd_20k_db = 10*log10(power/(a1^2 + b1^2))
let amp_20k_mv = sqrt(a1^2 + b1^2)*1e3
print thd_20k_db amp_20k_mv
.endc
.end
