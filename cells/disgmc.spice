* disgmc top: control logic, tuning master and filter
.subckt disgmc en band1 band0 clk vref vcm in out ready vdd vss
xcontrol clk en band0 band1 run run_n sel_mid sel_mid_n sel_hi sel_hi_n chop chop_n preset preset_n ready vdd vss control
xmaster clk run run_n sel_mid sel_mid_n sel_hi sel_hi_n chop chop_n preset preset_n vref vcm biasp vdd vss master
xfilter in out vcm biasp vdd vss filter

* wire load estimates
cw_run run vss 5f
cw_run_n run_n vss 5f
cw_sel_mid sel_mid vss 10f
cw_sel_mid_n sel_mid_n vss 10f
cw_sel_hi sel_hi vss 10f
cw_sel_hi_n sel_hi_n vss 10f
cw_chop chop vss 5f
cw_chop_n chop_n vss 5f
cw_preset preset vss 5f
cw_preset_n preset_n vss 5f
cw_biasp biasp vss 40f
cw_vcm vcm vss 40f
cw_vref vref vss 10f
.ends disgmc
