* disgmc top: tuning master, filter and the control logic's output stage
* The logic core itself is co-simulated by the benches, which hand its outputs over as the core_* nodes.
.subckt disgmc clk vref vcm in out ready core_run core_run_inv core_sel_mid core_sel_mid_inv
+ core_sel_hi core_sel_hi_inv core_chop core_chop_inv core_preset core_preset_inv core_ready vdd vss
xmaster clk run run_n sel_mid sel_mid_n sel_hi sel_hi_n chop chop_n preset preset_n vref vcm biasp vdd vss master
xfilter in out vcm biasp vdd vss filter

* logic output stage
xbuf_run run core_run vdd vss sg13g2_buf_1
xinv_run run_n core_run_inv vdd vss sg13g2_inv_1
xbuf_sel_mid sel_mid core_sel_mid vdd vss sg13g2_buf_1
xinv_sel_mid sel_mid_n core_sel_mid_inv vdd vss sg13g2_inv_1
xbuf_sel_hi sel_hi core_sel_hi vdd vss sg13g2_buf_1
xinv_sel_hi sel_hi_n core_sel_hi_inv vdd vss sg13g2_inv_1
xbuf_chop chop core_chop vdd vss sg13g2_buf_1
xinv_chop chop_n core_chop_inv vdd vss sg13g2_inv_1
xbuf_preset preset core_preset vdd vss sg13g2_buf_1
xinv_preset preset_n core_preset_inv vdd vss sg13g2_inv_1
xbuf_ready ready core_ready vdd vss sg13g2_buf_1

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
