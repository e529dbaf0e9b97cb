* bench sources and loads of the tuning master alone, standing in for the control logic
* supply_start = 1 starts from the operating point with VDD on. With supply_start = 0 and uic, VDD ramps up
* from 0 V in the first microsecond with run low and every complement following it. The clock starts at
* t_clock and the chop at t_chop.
.param supply_start=1 t_clock=0 t_chop=0
vdd vdd 0 pwl(0 {supply_start*vdd} 1u {vdd})
vss vss 0 0

* clock, 1 MHz, and chop at half its rate
* A bench that steps the clock alters both pulses while its run is stopped where both are low. A pulse plans
* its next edge only when it reaches the edge it planned last, so the step must fall where the old clock and
* chop both rise (an even microsecond), or the new edges are stepped over.
vclk clk_src 0 pulse(0 {vdd} {t_clock} 5n 5n 495n 1u)
rclk clk_src clk 1k
* The clock pin meets one minimum inverter, so without its wire a lock run at slow_cold, 1.32 V stopped with
* timestep too small at node clk. The load sits here and not in the master, where it cost the whole circuit
* 30% more Newton iterations.
cw_clk clk 0 5f
vchop chop_src 0 pulse(0 {vdd} {t_chop+0.1n} 5n 5n 995n 2u)
rchop chop_src chop 1k
bchop_n chop_n_src 0 v = v(vdd) - v(chop_src)
rchop_n chop_n_src chop_n 1k

* run and preset, as the control logic gives them: both change on a rising clk edge, so preset ends as phi1 starts
vrun run_src 0 pwl(0 0 {t_run} 0 {t_run+5n} {vdd})
rrun run_src run 1k
vrun_n run_n_src 0 pwl(0 {supply_start*vdd} 1u {vdd} {t_run} {vdd} {t_run+5n} 0)
rrun_n run_n_src run_n 1k
vpreset preset_src 0 pwl(0 0 {t_run} 0 {t_run+5n} {vdd} {t_run+8u} {vdd} {t_run+8u+5n} 0)
rpreset preset_src preset 1k
vpreset_n preset_n_src 0 pwl(0 {supply_start*vdd} 1u {vdd}
+ {t_run} {vdd} {t_run+5n} 0 {t_run+8u} 0 {t_run+8u+5n} {vdd})
rpreset_n preset_n_src preset_n 1k

* band selection: sel_mid and sel_hi at start, and after t_band
vsel_mid sel_mid_src 0 pwl(0 {supply_start*mid_start*vdd} 1u {mid_start*vdd}
+ {t_band} {mid_start*vdd} {t_band+5n} {mid_next*vdd})
rsel_mid sel_mid_src sel_mid 1k
vsel_mid_n sel_mid_n_src 0 pwl(0 {supply_start*(vdd-mid_start*vdd)} 1u {vdd-mid_start*vdd}
+ {t_band} {vdd-mid_start*vdd} {t_band+5n} {vdd-mid_next*vdd})
rsel_mid_n sel_mid_n_src sel_mid_n 1k
vsel_hi sel_hi_src 0 pwl(0 {supply_start*hi_start*vdd} 1u {hi_start*vdd}
+ {t_band2} {hi_start*vdd} {t_band2+5n} {hi_next*vdd})
rsel_hi sel_hi_src sel_hi 1k
vsel_hi_n sel_hi_n_src 0 pwl(0 {supply_start*(vdd-hi_start*vdd)} 1u {vdd-hi_start*vdd}
+ {t_band2} {vdd-hi_start*vdd} {t_band2+5n} {vdd-hi_next*vdd})
rsel_hi_n sel_hi_n_src sel_hi_n 1k

* references
vvref vref_src 0 0.464
rvref vref_src vref 1k
vvcm vcm_src 0 0.45
rvcm vcm_src vcm 1k

* the filter's 18 tail units as the bias load; xtail_probe is one of them, read as the tuning bias
xtail_probe tail_probe biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vtail_probe tail_probe 0 0.9
xtail1 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail2 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail3 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail4 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail5 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail6 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail7 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail8 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail9 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail10 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail11 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail12 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail13 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail14 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail15 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail16 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail17 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vtail_load tail_load 0 0.9
cw_biasp biasp 0 40f

xmaster clk run run_n sel_mid sel_mid_n sel_hi sel_hi_n chop chop_n preset preset_n vref vcm biasp vdd vss master

* The operating point of the loop with run low wanders off without these.
.nodeset v(xmaster.x)=0.45 v(xmaster.vint)=0.45 v(xmaster.vctl)=0.45 v(biasp)={vdd}
