* Tuning master
.subckt master clk run run_n sel_mid sel_mid_n sel_hi sel_hi_n chop chop_n preset preset_n vref vcm biasp vdd vss
xclock clk run phi1 phi1_n phi2 phi2_n vdd vss nonoverlap
xbank vref vcm x phi1 phi1_n phi2 phi2_n sel_mid sel_mid_n sel_hi sel_hi_n vdd vss sc_bank
xreplica vref vcm x biasp chop chop_n vdd vss replica
xintegrator x vcm vint sel_mid sel_mid_n sel_hi sel_hi_n run run_n vdd vss integrator
xsmoothing vint vctl vss smoothing
xbias vctl vint biasp preset preset_n run run_n vdd vss bias_ref

* wire load estimate
cw_phi1 phi1 vss 3f
cw_phi1_n phi1_n vss 3f
cw_phi2 phi2 vss 3f
cw_phi2_n phi2_n vss 3f
cw_x x vss 3f
cw_vint vint vss 2f
cw_vctl vctl vss 2f
cw_biasp biasp vss 20f
.ends master
