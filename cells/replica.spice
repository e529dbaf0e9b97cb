* Tuning replica: two gm_cell units, chopped
.subckt replica vref vcm x biasp chop chop_n vdd vss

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
xtail1 tail1 biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp1 drain_a gate_a tail1 tail1 sg13_lv_pmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinn1 drain_b gate_b tail1 tail1 sg13_lv_pmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmd1 drain_a mirror vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo1 drain_b mirror vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* unit 2, device sizes as in gm_cell
xtail2 tail2 biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinp2 drain_a gate_a tail2 tail2 sg13_lv_pmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xinn2 drain_b gate_b tail2 tail2 sg13_lv_pmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmd2 drain_a mirror vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo2 drain_b mirror vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output chopper
xco1_n sense chop drain_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xco1_p sense chop_n drain_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xco2_n x chop drain_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xco2_p x chop_n drain_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xco3_n sense chop_n drain_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xco3_p sense chop drain_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xco4_n x chop_n drain_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xco4_p x chop drain_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* mirror gate driver
* The mirror-side drain is held at vcm by this stage in place of a diode, so both drains
* stay at vcm and a chop swap moves no charge into x. The diode is sized for the
* mirror's share of the tail at lock, which keeps sense within about 16 mV of vcm.
xatail amp_tail biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xasense vss sense amp_tail amp_tail sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xavcm mirror vcm amp_tail amp_tail sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadiode mirror mirror vss vss sg13_lv_nmos w=0.85u l=2u as=0.29p ad=0.29p ps=2.38u pd=2.38u
* sense cap sets the dominant pole of the gate loop
xcsense sense vss cap_cmim w=8u l=8u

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
.ends replica
