* BIASP reference: Mctl into a four-unit tail diode, with preset
.subckt bias_ref vctl vint biasp preset preset_n sel_mid_n sel_hi_n run run_n vdd vss

* Mctl, near weak inversion on every band
xmctl ctl_drain vctl vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xctl_en biasp run ctl_drain vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIASP diode, four unit tails at 4 I_u
xdiode1 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode2 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode3 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode4 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down pull-up
xoff biasp run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* preset: four copies of Mctl as a diode, fed from rhigh at four times the selected band's
* lock current (about 105, 340 and 900 nA through Mctl at tt), so they give its gate voltage.
* The integrator's output is open meanwhile, so these drive vint, Cint and vctl alone.
xpre_en pre_top preset_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_r pre_top pre_gate vss rhigh w=0.5u l=1000u
xpre_mid_sel pre_top_mid sel_mid_n pre_top vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_mid_r pre_top_mid pre_gate vss rhigh w=0.5u l=284u
xpre_hi_sel pre_top_hi sel_hi_n pre_top vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_hi_r pre_top_hi pre_gate vss rhigh w=0.5u l=120u
xpre1 pre_gate pre_gate vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre2 pre_gate pre_gate vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre3 pre_gate pre_gate vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre4 pre_gate pre_gate vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_sn pre_gate preset vint vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_sp pre_gate preset_n vint vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vctl is driven as well, so Mctl leaves its power-down level at once and not through the smoothing pole.
xpre_cn pre_gate preset vctl vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_cp pre_gate preset_n vctl vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load estimate
cw_ctl_drain ctl_drain vss 1f
cw_pre_top pre_top vss 1f
cw_pre_top_mid pre_top_mid vss 1f
cw_pre_top_hi pre_top_hi vss 1f
cw_pre_gate pre_gate vss 2f
.ends bias_ref
