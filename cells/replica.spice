* Tuning replica: two gm_cell units, chopped
.subckt replica vref vcm x biasp chop chop_n sense sense_in vdd vss

* input chopper
xci1_n vref chop gate_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xci1_p vref chop_n gate_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xci2_n vcm chop_n gate_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xci2_p vcm chop gate_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xci3_n vcm chop gate_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xci3_p vcm chop_n gate_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xci4_n vref chop_n gate_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xci4_p vref chop gate_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* unit 1, device sizes as in gm_cell
xtail1 tail1 biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinp1 drain_a gate_a tail1 tail1 sg13_lv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xinn1 drain_b gate_b tail1 tail1 sg13_lv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* load mirror stacks as in gm_cell, for the same output resistance
xmd1 drain_a mirror xmd1_1 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd12 xmd1_1 mirror xmd1_2 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd13 xmd1_2 mirror xmd1_3 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd14 xmd1_3 mirror xmd1_4 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd15 xmd1_4 mirror xmd1_5 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd16 xmd1_5 mirror xmd1_6 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd17 xmd1_6 mirror xmd1_7 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd18 xmd1_7 mirror vss vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo1 drain_b mirror xmo1_1 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo12 xmo1_1 mirror xmo1_2 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo13 xmo1_2 mirror xmo1_3 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo14 xmo1_3 mirror xmo1_4 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo15 xmo1_4 mirror xmo1_5 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo16 xmo1_5 mirror xmo1_6 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo17 xmo1_6 mirror xmo1_7 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo18 xmo1_7 mirror vss vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* unit 2, device sizes as in gm_cell
xtail2 tail2 biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinp2 drain_a gate_a tail2 tail2 sg13_lv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xinn2 drain_b gate_b tail2 tail2 sg13_lv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* load mirror stacks as in gm_cell
xmd2 drain_a mirror xmd2_1 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd22 xmd2_1 mirror xmd2_2 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd23 xmd2_2 mirror xmd2_3 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd24 xmd2_3 mirror xmd2_4 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd25 xmd2_4 mirror xmd2_5 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd26 xmd2_5 mirror xmd2_6 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd27 xmd2_6 mirror xmd2_7 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmd28 xmd2_7 mirror vss vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo2 drain_b mirror xmo2_1 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo22 xmo2_1 mirror xmo2_2 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo23 xmo2_2 mirror xmo2_3 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo24 xmo2_3 mirror xmo2_4 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo25 xmo2_4 mirror xmo2_5 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo26 xmo2_5 mirror xmo2_6 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo27 xmo2_6 mirror xmo2_7 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo28 xmo2_7 mirror vss vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drain neutralisation
* At each swap the input gates step by VREF - VCM, and the input devices couple part of that step
* into their drains through their gate-drain capacitance. That charge lands on sense with the same sign at every swap, and the gate
* loop copies it into x. A MOS capacitor from each drain to the opposite input gate cancels it.
* Its size (0.47/5.5 um against the 1.5/2 um pair) is set at the 20 kHz bias, where the packet is
* smallest. The pair's own coupling grows with its channel charge, so 0.5 to 1.8% of the packet is left
* on 100 kHz.
xneut_a drain_a gate_b drain_a drain_a sg13_lv_pmos w=0.47u l=5.5u as=0.16p ad=0.16p ps=1.62u pd=1.62u
xneut_b drain_b gate_a drain_b drain_b sg13_lv_pmos w=0.47u l=5.5u as=0.16p ad=0.16p ps=1.62u pd=1.62u

* output chopper
xco1_n sense chop drain_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xco1_p sense chop_n drain_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xco2_n x chop drain_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xco2_p x chop_n drain_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xco3_n sense chop_n drain_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xco3_p sense chop drain_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xco4_n x chop_n drain_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xco4_p x chop drain_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* mirror gate driver: five-transistor OTA that holds the mirror-side drain at vcm
* Its input is a port of its own, tied to sense in the master, so a loop-gain bench can break the loop there.
* Its load stacks carry half a tail unit each, as every replica mirror stack does, so the
* balanced OTA output already sits at the mirror gate voltage and its systematic offset is small.
xatail amp_tail biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xasense amp_diode sense_in amp_tail amp_tail sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xavcm mirror vcm amp_tail amp_tail sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadiode amp_diode amp_diode xadiode_1 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xadiode2 xadiode_1 amp_diode xadiode_2 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xadiode3 xadiode_2 amp_diode xadiode_3 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xadiode4 xadiode_3 amp_diode xadiode_4 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xadiode5 xadiode_4 amp_diode xadiode_5 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xadiode6 xadiode_5 amp_diode xadiode_6 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xadiode7 xadiode_6 amp_diode xadiode_7 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xadiode8 xadiode_7 amp_diode vss vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xaout mirror amp_diode xaout_1 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xaout2 xaout_1 amp_diode xaout_2 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xaout3 xaout_2 amp_diode xaout_3 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xaout4 xaout_3 amp_diode xaout_4 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xaout5 xaout_4 amp_diode xaout_5 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xaout6 xaout_5 amp_diode xaout_6 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xaout7 xaout_6 amp_diode xaout_7 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xaout8 xaout_7 amp_diode vss vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Miller compensation of the gate loop, whose two poles (sense and mirror) are both high impedance
* The rhigh in series moves the Miller zero into the left half plane on the 20 kHz band. A longer
* one leaves the 100 kHz band's loop gain flat near its crossing, so it is kept short.
xcmiller sense comp cap_cmim w=25u l=25u
xnull comp mirror vss rhigh w=0.5u l=230u

* wire load estimate
cw_gate_a gate_a vss 2f
cw_gate_b gate_b vss 2f
cw_tail1 tail1 vss 2f
cw_tail2 tail2 vss 2f
cw_drain_a drain_a vss 2f
cw_drain_b drain_b vss 2f
cw_mirror mirror vss 2f
cw_sense sense vss 2f
cw_amp_tail amp_tail vss 1f
cw_amp_diode amp_diode vss 1f
cw_comp comp vss 1f
.ends replica
