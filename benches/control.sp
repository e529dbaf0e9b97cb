* control logic on the kit's standard cells, from EN on the 100 kHz band
.include $ROOT/cells/control.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply and inputs
vdd vdd 0 {vdd}
* Each 5 ns edge is a straight ramp given in 1 ns pieces. The corners are
* breakpoints, which keep gear from stepping across the switching point of the
* flops' clock inverters, where it otherwise stops with "timestep too small".
vclk clk_source 0 pwl(0 0 0.5u 0 0.501u {0.2*vdd} 0.502u {0.4*vdd} 0.503u {0.6*vdd}
+ 0.504u {0.8*vdd} 0.505u {vdd} 1u {vdd} 1.001u {0.8*vdd} 1.002u {0.6*vdd}
+ 1.003u {0.4*vdd} 1.004u {0.2*vdd} 1.005u 0 1.5u 0) r=0.5u
ven en_source 0 pwl(0 0 2u 0 2.001u {0.2*vdd} 2.002u {0.4*vdd} 2.003u {0.6*vdd}
+ 2.004u {0.8*vdd} 2.005u {vdd})
vband1 band1_source 0 {vdd}
vband0 band0_source 0 0
rclk clk_source clk 1k
ren en_source en 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k

xdut clk en band0 band1 run run_n sel_mid sel_mid_n sel_hi sel_hi_n
+ chop chop_n preset preset_n ready vdd 0 control

* Switch and pin loads
crun run 0 10f
crun_n run_n 0 10f
csel_mid sel_mid 0 10f
csel_mid_n sel_mid_n 0 10f
csel_hi sel_hi 0 10f
csel_hi_n sel_hi_n 0 10f
cchop chop 0 10f
cchop_n chop_n 0 10f
cpreset preset 0 10f
cpreset_n preset_n 0 10f
cready ready 0 10f

* trtol is tightened from 7 for the same reason. With either aid alone the
* run still stopped at a later clock edge.
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
save clk en run preset chop ready vdd vdd#branch

* CPU ticks of this process around the transient
* Linux reports process times in /proc in units of 1/100 s.
let hz = 100
let ticks_start = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`
tran 100n 150u
let ticks_end = `cut -d" " -f14 /proc/$$/stat` + `cut -d" " -f15 /proc/$$/stat`

let period = 1u
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level / 2
meas tran t_en when v(en)=half rise=1
meas tran t_run when v(run)=half rise=1
meas tran t_edge1 when v(clk)=half rise=1 from=t_en
meas tran t_preset_rise when v(preset)=half rise=1
meas tran t_preset_fall when v(preset)=half fall=1
meas tran t_chop3 when v(chop)=half rise=3
meas tran t_chop4 when v(chop)=half rise=4
meas tran t_ready when v(ready)=half rise=1
meas tran idd_avg avg vdd#branch from=t_preset_rise to=t_ready
meas tran idd_ready_avg avg vdd#branch from=141u to=150u

* Edges counted from the first CLK edge after EN, so the figure is a whole number
let run_delay_cycles = floor((t_run - t_edge1) / period + 0.5) + 1
let preset_cycles = (t_preset_fall - t_preset_rise) / period
let chop_period_us = (t_chop4 - t_chop3) / 1u
let ready_cycles = (t_ready - t_preset_fall) / period
let idd_ua = -idd_avg / 1u
let idd_ready_ua = -idd_ready_avg / 1u
let tran_cpu_s = (ticks_end - ticks_start) / hz
let cpu_s_per_us = tran_cpu_s / 150
print run_delay_cycles
print preset_cycles
print chop_period_us
print ready_cycles
print idd_ua
print idd_ready_ua
print tran_cpu_s
print cpu_s_per_us
.endc
.end
