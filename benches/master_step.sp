* disgmc tuning master: 5 % clock frequency step after lock
.param band=0
.param sel_mid={band >= 1 ? 1 : 0} sel_hi={band >= 2 ? 1 : 0}
.param units={2 + 3*sel_mid + 5*sel_hi}
.param trun=5u
.include $ROOT/cells/master.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* logic inputs through 1 kOhm, 5 ns edges
.param tstep=80u tfast={1u/1.05}
vclk1 clk1 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
vclk2 clk2 0 pulse(0 {vdd} {tstep} 5n 5n {tfast/2-5n} {tfast})
bclk clk_src 0 v = time < tstep ? v(clk1) : v(clk2)
rclk clk_src clk 1k
vrun run_src 0 pwl(0 0 {trun+1n} 0 {trun+6n} {vdd})
rrun run_src run 1k
vrunn run_n_src 0 pwl(0 {vdd} {trun+1n} {vdd} {trun+6n} 0)
rrunn run_n_src run_n 1k
vchop1 chop1 0 pulse(0 {vdd} 1.001u 5n 5n 995n 2u)
vchop2 chop2 0 pulse(0 {vdd} {tstep+tfast+1n} 5n 5n {tfast-5n} {2*tfast})
bchop chop_src 0 v = time < tstep ? v(chop1) : v(chop2)
bchopn chop_n_src 0 v = {vdd} - v(chop_src)
rchop chop_src chop 1k
rchopn chop_n_src chop_n 1k
vpre pre_src 0 pwl(0 0 {trun+1n} 0 {trun+6n} {vdd} {trun+8u+1n} {vdd} {trun+8u+6n} 0)
rpre pre_src preset 1k
vpren pre_n_src 0 pwl(0 {vdd} {trun+1n} {vdd} {trun+6n} 0 {trun+8u+1n} 0 {trun+8u+6n} {vdd})
rpren pre_n_src preset_n 1k
vmid mid_src 0 {vdd*sel_mid}
rmid mid_src sel_mid 1k
vmidn mid_n_src 0 {vdd*(1-sel_mid)}
rmidn mid_n_src sel_mid_n 1k
vhi hi_src 0 {vdd*sel_hi}
rhi hi_src sel_hi 1k
vhin hi_n_src 0 {vdd*(1-sel_hi)}
rhin hi_n_src sel_hi_n 1k

* references through 1 kOhm
vref ref_src 0 0.475
rref ref_src vref 1k
vcm cm_src 0 0.45
rcm cm_src vcm 1k

xdut clk run run_n sel_mid sel_mid_n sel_hi sel_hi_n chop chop_n preset preset_n vref vcm biasp vdd 0 master

* filter tails as the BIASP load, one unit read as the tuning bias
vunit unit_drain 0 0.9
vload load_drain 0 0.9
xunit unit_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload1 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload2 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload3 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload4 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload5 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload6 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload7 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload8 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload9 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload10 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload11 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload12 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload13 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload14 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload15 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload16 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload17 load_drain biasp vddl vddl sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nominal Cc of the selected bank, from the kit's cmim area and edge values
vcc cc_nominal 0 {units*(14.4*14.4*cap_carea + 4*14.4*40e-18)}

.nodeset v(xdut.x)=0.45 v(xdut.vint)=0.45 v(xdut.vctl)=0.45 v(biasp)={vdd}
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vunit) i(vref) i(vdd) v(vref) v(vcm) v(xdut.x) v(xdut.vint) v(cc_nominal) v(biasp)
tran 10n 140u
linearize i(vunit) i(vref) i(vdd) v(vref) v(vcm) v(xdut.x) v(xdut.vint) v(cc_nominal) v(biasp)

* clock-period averages of the unit tail current, periods start on clk rising
let trun = 5e-6
let tstop = 140e-6
let per = 100
let first = 1 + floor(trun/1u)
let last = floor(tstop/1u) - 1
let count = last - first
let iu = i(vunit)
let avg = vector(count)
let k = 0
while k < count
  let lo = (first + k)*per
  let avg[k] = mean(iu[lo, lo + per - 1])
  let k = k + 1
end

* locked values over the last 10 periods
let lo = (last - 10)*per
let hi = last*per - 1
let final = mean(iu[lo, hi])
let iu_na = final*1e9
let ripple_pct = 100*(maximum(iu[lo, hi]) - minimum(iu[lo, hi]))/final
let dv = mean(v(vref)[lo, hi]) - mean(v(vcm)[lo, hi])
let gm_rep_us = -mean(i(vref)[lo, hi])/dv*1e6
let gsc_us = 1.05e6*v(cc_nominal)[0]*1e6
let idd_ua = -mean(i(vdd)[lo, hi])*1e6
let vint_v = mean(v(xdut.vint)[lo, hi])

* X - VCM at the end of phi2, sampled just before each clk rising edge
let xerr = 0
let k = last - 10
while k < last
  let xerr = xerr + v(xdut.x)[k*per - 1] - v(vcm)[k*per - 1]
  let k = k + 1
end
let x_err_mv = xerr/10*1e3

* step response to the clock step at 80 us
let kstep = 80 - first
let before = mean(avg[kstep - 10, kstep - 1])
let peak = maximum(avg[kstep, count - 1])
let low = minimum(avg[kstep, count - 1])
let up = final > before
if up
  let overshoot_pct = 100*(peak - final)/(final - before)
else
  let overshoot_pct = 100*(low - final)/(final - before)
end
let settle_k = kstep
let k = kstep
while k < count
  if abs(avg[k] - final) > 0.01*abs(final - before)*10
    let settle_k = k + 1
  end
  let k = k + 1
end
let step_settle_us = settle_k - kstep
let step_pct = 100*(final - before)/before

echo "iu_na = $&iu_na"
echo "gsc_us = $&gsc_us"
echo "gm_rep_us = $&gm_rep_us"
echo "step_pct = $&step_pct"
echo "step_settle_us = $&step_settle_us"
echo "x_err_mv = $&x_err_mv"
echo "ripple_pct = $&ripple_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "vint_v = $&vint_v"
echo "idd_ua = $&idd_ua"
.endc
.end
