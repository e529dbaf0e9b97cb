* Loop integrator with switched Cint and Chold
.subckt integrator x vcm vint sel_mid sel_mid_n sel_hi sel_hi_n run run_n preset preset_n vdd vss

* tail reference, rhigh into a PMOS diode, 0.25 uA
* The 3 MOhm rhigh sets the current. In power-down the switch opens it and the pull-up parks the gate.
xref_d bias bias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_r bias ref_low vss rhigh w=0.5u l=1010u
xref_en ref_low run vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xref_off bias run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* tail, three copies of the diode for 0.75 uA
xtail1 tail bias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail2 tail bias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail3 tail bias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS cascode bias, an NMOS diode on a half copy of the reference
* It tracks the input pair's headroom only loosely, so the window is checked at every corner.
xcb_src casp bias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb_d casp casp vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 200 um2 each for 0.3 mV offset sigma
xinp left vcm tail tail sg13_lv_pmos w=25u l=8u as=8.5p ad=8.5p ps=50.7u pd=50.7u
xinn right x tail tail sg13_lv_pmos w=25u l=8u as=8.5p ad=8.5p ps=50.7u pd=50.7u

* PMOS cascodes, wide for a small source-gate drop
* The single-stage integrator without them had about 46 dB, set by the input pair's own output
* resistance, and it fell to 28 dB at the top of the range.
xcpl cascode casp left left sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xcpr out casp right right sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* self-biased cascode load mirror
* These NMOS keep a low Early voltage even at 20 um, hence the cascodes. The rhigh drop biases them.
xcas_r cascode mirror vss rhigh w=0.5u l=150u
xcd mirror cascode fold_in vss sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xco out cascode fold_out vss sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirror devices, long channel so their mismatch adds little
xmd fold_in mirror vss vss sg13_lv_nmos w=10u l=20u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xmo fold_out mirror vss vss sg13_lv_nmos w=10u l=20u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* output switch, open during preset so that Cint charges from the vcm pin
xout_n out preset_n vint vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p out preset vint vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cint, 2.4 pF always
xcint_base x vint cap_cmim w=40u l=40u

* Cint, 0.6 pF more on sel_mid, shorted while deselected
xcint_mid x mid_plate cap_cmim w=20u l=20u
xsm_n mid_plate sel_mid vint vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsm_p mid_plate sel_mid_n vint vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsmr_n mid_plate sel_mid_n x vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsmr_p mid_plate sel_mid x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* Cint, 0.6 pF more on sel_hi, shorted while deselected
xcint_hi x hi_plate cap_cmim w=20u l=20u
xsh_n hi_plate sel_hi vint vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh_p hi_plate sel_hi_n vint vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshr_n hi_plate sel_hi_n x vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xshr_p hi_plate sel_hi x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* Chold, 20 pF
xchold1 x vss cap_cmim w=57.7u l=57.7u
xchold2 x vss cap_cmim w=57.7u l=57.7u
xchold3 x vss cap_cmim w=57.7u l=57.7u
xchold4 x vss cap_cmim w=57.7u l=57.7u

* power-down: Cint shorted, x held at vcm
xrst_n x run_n vint vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_p x run vint vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n x run_n vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_p x run vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preset: x held at vcm as well
xpre_n x preset vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_p x preset_n vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimate
cw_bias bias vss 2f
cw_ref_low ref_low vss 1f
cw_tail tail vss 2f
cw_casp casp vss 1f
cw_left left vss 1f
cw_right right vss 1f
cw_mirror mirror vss 2f
cw_cascode cascode vss 2f
cw_out out vss 2f
cw_fold_in fold_in vss 1f
cw_fold_out fold_out vss 1f
cw_mid_plate mid_plate vss 2f
cw_hi_plate hi_plate vss 2f
.ends integrator
