* Tuning master
.subckt master clk run run_n sel_mid sel_mid_n sel_hi sel_hi_n chop chop_n preset preset_n vref vcm biasp vdd vss
xclock clk run sel_mid sel_hi phi2 base_c1 base_c1_n base_c2 base_c2_n base_h1 base_h1_n base_h2 base_h2_n mid_c1 mid_c1_n mid_c2 mid_c2_n mid_h1 mid_h1_n mid_h2 mid_h2_n hi_c1 hi_c1_n hi_c2 hi_c2_n hi_h1 hi_h1_n hi_h2 hi_h2_n vdd vss nonoverlap
xbank vref vcm x base_c1 base_c1_n base_c2 base_c2_n base_h1 base_h1_n base_h2 base_h2_n mid_c1 mid_c1_n mid_c2 mid_c2_n mid_h1 mid_h1_n mid_h2 mid_h2_n hi_c1 hi_c1_n hi_c2 hi_c2_n hi_h1 hi_h1_n hi_h2 hi_h2_n vdd vss sc_bank
* chop_n is left unused because the sampler retimes chop and makes its own complement
xsampler vref vcm phi2 base_c1 base_c1_n run run_n preset preset_n chop vref_held vcm_held vcm_settled chop_held chop_held_n vdd vss reference_sampler
xreplica vref_held vcm_held x biasp chop_held chop_held_n run_n preset preset_n sense sense vdd vss replica
xintegrator x vcm_settled vint vint sel_mid sel_mid_n run run_n preset preset_n vdd vss integrator
xsmoothing vint vctl vss smoothing
xbias vctl vint biasp preset preset_n sel_mid_n sel_hi_n run run_n vdd vss bias_ref

* wire load estimate
cw_base_c1 base_c1 vss 2f
cw_base_c1_n base_c1_n vss 2f
cw_base_c2 base_c2 vss 2f
cw_base_c2_n base_c2_n vss 2f
cw_base_h1 base_h1 vss 2f
cw_base_h1_n base_h1_n vss 2f
cw_base_h2 base_h2 vss 2f
cw_base_h2_n base_h2_n vss 2f
cw_mid_c1 mid_c1 vss 2f
cw_mid_c1_n mid_c1_n vss 2f
cw_mid_c2 mid_c2 vss 2f
cw_mid_c2_n mid_c2_n vss 2f
cw_mid_h1 mid_h1 vss 2f
cw_mid_h1_n mid_h1_n vss 2f
cw_mid_h2 mid_h2 vss 2f
cw_mid_h2_n mid_h2_n vss 2f
cw_hi_c1 hi_c1 vss 2f
cw_hi_c1_n hi_c1_n vss 2f
cw_hi_c2 hi_c2 vss 2f
cw_hi_c2_n hi_c2_n vss 2f
cw_hi_h1 hi_h1 vss 2f
cw_hi_h1_n hi_h1_n vss 2f
cw_hi_h2 hi_h2 vss 2f
cw_hi_h2_n hi_h2_n vss 2f
cw_phi2 phi2 vss 1f
* The logic's chop reaches only the sampler's first latch, whose switches alone would leave it a node of
* about 1 fF; a lock run at tt, 1.32 V stopped there with timestep too small at a phase edge.
cw_chop chop vss 5f
cw_x x vss 3f
cw_vint vint vss 2f
cw_vctl vctl vss 2f
cw_biasp biasp vss 20f
cw_vref_held vref_held vss 2f
cw_vcm_held vcm_held vss 2f
cw_vcm_settled vcm_settled vss 2f
cw_chop_held chop_held vss 2f
cw_chop_held_n chop_held_n vss 2f
.ends master
