* control logic core in Icarus, between the pins and the output stage
* Each deck defines control_vlog, the d_cosim model of its own Icarus image, with delay=10n.
* The logic's outputs then come 10 ns (the step limit) after its events, not the default 1 ns, so no output
* lies more than one step back and cuts an accepted step. With 1 ns and chgtol 1e-13, most likely a cut
* step that did not converge took the thd run at fast_hot back before the logic's own time (a time
* reversal in the Icarus shim). The delay must follow the step limit.

* in_low equals in_high, so a slow edge never reads as X; an X on CLK gives Icarus two rising edges
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ain [clk en band1 band0] [clk_d en_d band1_d band0_d] pin_in

alogic [clk_d en_d band1_d band0_d] [run_d run_inv_d sel_mid_d sel_mid_inv_d sel_hi_d sel_hi_inv_d
+ chop_d chop_inv_d preset_d preset_inv_d ready_d] control_vlog

.model pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
aout [run_d run_inv_d sel_mid_d sel_mid_inv_d sel_hi_d sel_hi_inv_d chop_d chop_inv_d preset_d preset_inv_d ready_d]
+ [core_run core_run_inv core_sel_mid core_sel_mid_inv core_sel_hi core_sel_hi_inv core_chop core_chop_inv
+ core_preset core_preset_inv core_ready] pin_out

xdut clk vref vcm in out ready core_run core_run_inv core_sel_mid core_sel_mid_inv
+ core_sel_hi core_sel_hi_inv core_chop core_chop_inv core_preset core_preset_inv core_ready vdd vss disgmc
