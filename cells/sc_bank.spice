* Switched-capacitor resistor bank, stray-insensitive
.subckt sc_bank vref vcm x base_c1 base_c1_n base_c2 base_c2_n base_h1 base_h1_n base_h2 base_h2_n mid_c1 mid_c1_n mid_c2 mid_c2_n mid_h1 mid_h1_n mid_h2 mid_h2_n hi_c1 hi_c1_n hi_c2 hi_c2_n hi_h1 hi_h1_n hi_h2 hi_h2_n vdd vss

* One switch at each plate, NMOS 0.3 um and PMOS 0.3 um a unit. That gives a time constant
* of 48 ns at slow_cold (phase 1, base group), against 65 ns allowed. Wider switches only add
* channel charge and gate feedthrough onto the plates. At 0.45 V the PMOS barely conducts,
* so it is kept at the NMOS width. Each switch on the x-side plate then leaves about 0.2 mV on
* it at tt, against 1.1 mV with the earlier 1 um NMOS and 2 um PMOS a unit.
* The left plate is driven (vref, vcm) and the right plate faces x. Both right-plate switches
* open before the left-plate ones and see the same gate drive, so the charge that each leaves
* on the right plate cancels over a period.

* base group, 2 units
xbase_ref_n vref base_c1 base_left vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_ref_p vref base_c1_n base_left vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_cm_left_n vcm base_h2 base_left vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_cm_left_p vcm base_h2_n base_left vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_cm_right_n vcm base_h1 base_right vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_cm_right_p vcm base_h1_n base_right vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_x_n x base_c2 base_right vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_x_p x base_c2_n base_right vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc_base1 base_right base_left cap_cmim w=14.4u l=14.4u
xc_base2 base_right base_left cap_cmim w=14.4u l=14.4u

* mid group, 3 units
xmid_ref_n vref mid_c1 mid_left vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmid_ref_p vref mid_c1_n mid_left vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmid_cm_left_n vcm mid_h2 mid_left vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmid_cm_left_p vcm mid_h2_n mid_left vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmid_cm_right_n vcm mid_h1 mid_right vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmid_cm_right_p vcm mid_h1_n mid_right vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmid_x_n x mid_c2 mid_right vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmid_x_p x mid_c2_n mid_right vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xc_mid1 mid_right mid_left cap_cmim w=14.4u l=14.4u
xc_mid2 mid_right mid_left cap_cmim w=14.4u l=14.4u
xc_mid3 mid_right mid_left cap_cmim w=14.4u l=14.4u

* hi group, 5 units
xhi_ref_n vref hi_c1 hi_left vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xhi_ref_p vref hi_c1_n hi_left vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xhi_cm_left_n vcm hi_h2 hi_left vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xhi_cm_left_p vcm hi_h2_n hi_left vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xhi_cm_right_n vcm hi_h1 hi_right vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xhi_cm_right_p vcm hi_h1_n hi_right vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xhi_x_n x hi_c2 hi_right vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xhi_x_p x hi_c2_n hi_right vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xc_hi1 hi_right hi_left cap_cmim w=14.4u l=14.4u
xc_hi2 hi_right hi_left cap_cmim w=14.4u l=14.4u
xc_hi3 hi_right hi_left cap_cmim w=14.4u l=14.4u
xc_hi4 hi_right hi_left cap_cmim w=14.4u l=14.4u
xc_hi5 hi_right hi_left cap_cmim w=14.4u l=14.4u

* wire load estimate
cw_base_left base_left vss 2f
cw_base_right base_right vss 2f
cw_mid_left mid_left vss 2f
cw_mid_right mid_right vss 2f
cw_hi_left hi_left vss 2f
cw_hi_right hi_right vss 2f
.ends sc_bank
