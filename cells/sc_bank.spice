* Switched-capacitor resistor bank, stray-insensitive
.subckt sc_bank vref vcm x phi1 phi1_n phi2 phi2_n sel_mid sel_mid_n sel_hi sel_hi_n vdd vss

* Switches are minimum length, PMOS twice the NMOS width so that their channel
* charges roughly cancel at 0.45 V.

* base group, 2 units
xbase_s1_n vref phi1 base_left vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbase_s1_p vref phi1_n base_left vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xbase_s2_n vcm phi2 base_left vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbase_s2_p vcm phi2_n base_left vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xbase_s3_n vcm phi1 base_right vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbase_s3_p vcm phi1_n base_right vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xbase_s4_n x phi2 base_right vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbase_s4_p x phi2_n base_right vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* bottom plate on the driven side, top plate towards x
xc_base1 base_right base_left cap_cmim w=14.4u l=14.4u
xc_base2 base_right base_left cap_cmim w=14.4u l=14.4u

* mid group, 3 units
xmid_sref_n vref sel_mid mid_ref vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmid_sref_p vref sel_mid_n mid_ref vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmid_sx_n x sel_mid mid_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmid_sx_p x sel_mid_n mid_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmid_s1_n mid_ref phi1 mid_left vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmid_s1_p mid_ref phi1_n mid_left vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmid_s2_n vcm phi2 mid_left vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmid_s2_p vcm phi2_n mid_left vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmid_s3_n vcm phi1 mid_right vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmid_s3_p vcm phi1_n mid_right vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmid_s4_n mid_x phi2 mid_right vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmid_s4_p mid_x phi2_n mid_right vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xc_mid1 mid_right mid_left cap_cmim w=14.4u l=14.4u
xc_mid2 mid_right mid_left cap_cmim w=14.4u l=14.4u
xc_mid3 mid_right mid_left cap_cmim w=14.4u l=14.4u

* hi group, 5 units
xhi_sref_n vref sel_hi hi_ref vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhi_sref_p vref sel_hi_n hi_ref vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xhi_sx_n x sel_hi hi_x vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhi_sx_p x sel_hi_n hi_x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xhi_s1_n hi_ref phi1 hi_left vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhi_s1_p hi_ref phi1_n hi_left vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xhi_s2_n vcm phi2 hi_left vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhi_s2_p vcm phi2_n hi_left vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xhi_s3_n vcm phi1 hi_right vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhi_s3_p vcm phi1_n hi_right vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xhi_s4_n hi_x phi2 hi_right vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhi_s4_p hi_x phi2_n hi_right vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xc_hi1 hi_right hi_left cap_cmim w=14.4u l=14.4u
xc_hi2 hi_right hi_left cap_cmim w=14.4u l=14.4u
xc_hi3 hi_right hi_left cap_cmim w=14.4u l=14.4u
xc_hi4 hi_right hi_left cap_cmim w=14.4u l=14.4u
xc_hi5 hi_right hi_left cap_cmim w=14.4u l=14.4u

* wire load estimate
cw_base_left base_left vss 2f
cw_base_right base_right vss 2f
cw_mid_ref mid_ref vss 2f
cw_mid_x mid_x vss 2f
cw_mid_left mid_left vss 2f
cw_mid_right mid_right vss 2f
cw_hi_ref hi_ref vss 2f
cw_hi_x hi_x vss 2f
cw_hi_left hi_left vss 2f
cw_hi_right hi_right vss 2f
.ends sc_bank
