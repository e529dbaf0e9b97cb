* Tuning replica: two gm_cell units, chopped
.subckt replica vref vcm x biasp chop chop_n run_n preset preset_n sense sense_in vdd vss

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

* gate loop preset
* During preset sense sits on x, which the integrator holds at vcm, and the mirror gate on the driver's
* diode, so the loop leaves preset at its working point with the Miller capacitor charged, instead of
* slewing that capacitor on one tail unit. The mirror stacks carry the vref-side current, about 0.8 of a
* half tail, so a third input device takes that share of the driver's tail meanwhile. The diode then sits
* within 3.5 mV of the mirror gate's working point at tt and slow_cold; on 100 kHz at fast_hot the share
* is too large and it sits 9 mV low.
* minimum switches, as in the choppers
xps_n sense preset x vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xps_p sense preset_n x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xpm_n mirror preset amp_diode vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpm_p mirror preset_n amp_diode vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xtrim_en amp_tail preset_n trim_src vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* 0.45 of an input device, so 0.82 of the tail stays in the diode
xtrim vss vcm trim_src trim_src sg13_lv_pmos w=0.9u l=4u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* preset booster: a second diode at the same current density, joined to the first during preset
* The Miller capacitor settles on the diodes' gm. With BIASP fixed at the 20 kHz point, one diode alone left
* 6 to 7 mV on the mirror gate at the end of preset and two leave 0.7 to 2.2 mV.
xbst_tail bst_tail biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 um long: the tail holds its drain at vdd outside preset, and a 0.13 um switch leaked 1.1 nA at fast_hot
xbst_en bst_tail preset_n bst_src vdd sg13_lv_pmos w=0.6u l=1u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* split as the driver's pair and trim device
xbst_main bst_diode vcm bst_src bst_src sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbst_trim vss vcm bst_src bst_src sg13_lv_pmos w=0.9u l=4u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xbst1 bst_diode bst_diode xbst1_1 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst12 xbst1_1 bst_diode xbst1_2 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst13 xbst1_2 bst_diode xbst1_3 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst14 xbst1_3 bst_diode xbst1_4 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst15 xbst1_4 bst_diode xbst1_5 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst16 xbst1_5 bst_diode xbst1_6 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst17 xbst1_6 bst_diode xbst1_7 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst18 xbst1_7 bst_diode vss vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst2 bst_diode bst_diode xbst2_1 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst22 xbst2_1 bst_diode xbst2_2 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst23 xbst2_2 bst_diode xbst2_3 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst24 xbst2_3 bst_diode xbst2_4 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst25 xbst2_4 bst_diode xbst2_5 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst26 xbst2_5 bst_diode xbst2_6 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst27 xbst2_6 bst_diode xbst2_7 vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbst28 xbst2_7 bst_diode vss vss sg13_lv_nmos w=0.15u l=0.75u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Joined to both sides of the driver, whose two gates are one node during preset anyway. The open
* switches then leak alike from the two branches, and the driver stays balanced (one switch alone moved
* sense by 0.15 mV at fast_hot).
xbst_a bst_diode preset amp_diode vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbst_m bst_diode preset mirror vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* power-down: Miller capacitor discharged
* With sense and the mirror gate shorted, the gate lands above its working point when preset pulls sense to
* vcm, and the diodes pull it down fast; from below they charge it with their feed current alone.
* Two switches in series halve the open switch's leakage from sense, which reaches x (4 pA at fast_hot for one).
xpd1 sense run_n pd_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpd2 pd_mid run_n mirror vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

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
cw_trim_src trim_src vss 1f
cw_bst_tail bst_tail vss 1f
cw_bst_src bst_src vss 1f
cw_bst_diode bst_diode vss 1f
cw_pd_mid pd_mid vss 1f
.ends replica
