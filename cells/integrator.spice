* Loop integrator: two-stage Miller OTA with switched Cint and Chold
.subckt integrator x vcm vint plate sel_mid sel_mid_n run run_n preset preset_n vdd vss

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

* tail start
* The tail holds 6 to 8 pF, mostly the pair's gates, and its own 0.75 uA took 4 to 6 us to lift it. It waits on
* vcm, since on VDD the pair's gates leak 4 to 200 nA, and at enable the lower plate of the kick capacitor steps
* to VDD: 1.35 pF leaves the tail 50 to 150 mV short, which its current covers in 1 to 3 us. A larger step
* overshoots at 1.32 V, and the pair dumps the excess into the mirror gate.
* The lower plate floats after preset, since the capacitor left on the tail moved the locked X by 5 uV at slow_cold.
xtail_park tail run_n vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtail_kick tail kick cap_cmim w=30u l=30u
* 1 um long: 0.6/0.13 um leaked 1.7 nA from VDD in power-down at fast_hot
xkick_up kick preset_n vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xkick_down kick run_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* PMOS cascode bias, an NMOS diode on a half copy of the reference
xcb_src casp bias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb_d casp casp vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 1440 um2 each, in weak inversion
* Offset sigma by the kit's mismatch figures at the tt lock point (gm 9.9 uS pair, 4.6 uS mirror): pair VT 82,
* pair current factor 10, mirror VT 90, mirror current factor 22, NMOS cascodes 25, PMOS cascodes 1; 127 uV in all.
* Fingers of 10 um: a single 100 um finger reads about 0.15 V more VT in the kit's model.
* The pair's gate leaks about 85 pA into X at tt in the kit's model (11 pA for a 25/8 pair), which the loop balances with
* less tail: the 20 kHz f0 falls 0.9% against the 25/8 pair at tt and 2.4% at fast_hot.
* x drives the mirror side, so the first stage does not invert and the second stage does.
xinp left x tail tail sg13_lv_pmos w=120u l=12u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xinn right vcm tail tail sg13_lv_pmos w=120u l=12u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* PMOS cascodes
xcpl cascode casp left left sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xcpr first casp right right sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* self-biased cascode load mirror
* The mirror keeps the W/L of 1/8 so that its gate stays near 0.3 V at every corner, and grows to 800 um2 for
* offset. Its gate node then holds about 11 pF, a pole near 70 kHz at tt. At fast_hot the NMOS cascodes keep
* only 80 to 110 mV under a VDSsat of 0.15 V, as before.
xcas_r cascode mirror vss rhigh w=0.5u l=110u
xcd mirror cascode fold_in vss sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xco first cascode fold_out vss sg13_lv_nmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd fold_in mirror_in vss vss sg13_lv_nmos w=10u l=80u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmo fold_out mirror vss vss sg13_lv_nmos w=10u l=80u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* mirror gate start
* In power-down xmd's half of the gate waits on vcm and xmo's half on vss. At enable the halves share their charge,
* and from 0.1 us on the gate stays within 35 mV of its level at every corner, so the diode only trims the rest
* through its 2 us pole. Parked whole on vcm, the gate was still 10 mV high at the end of preset, and the output
* side meanwhile held first near vss.
* The landing scales with vcm: 3 us after a supply ramp at slow_cold the vcm copy is still 67 mV low, and the
* gate ends preset 6 mV low. xmd's gate leaks 0.3 to 12 nA from vcm in power-down.
* 1 um join: 17 ns for the share at slow_cold
xmirror_pre mirror_in run_n vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmirror_join mirror_in run mirror vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Pulled down through first, which has its own switch to vss. A switch straight to vss sits at VGS = 0 in run
* and drew 0.1 to 1.8 nA from the diode at fast_hot, while this one sees only first's 20 to 35 mV.
xmirror_off mirror run_n first vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* second stage, NMOS common source at 0.5 uA
* About 20% above the mirror's current density, so the first stage's output sits 20 to 35 mV above the mirror
* gate. Where the NMOS cascodes run short of VDS (fast_hot) that evens out the two sides, and X stays within
* 50 uV of VCM at every corner.
xload1 out bias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 out bias vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsecond out first vss vss sg13_lv_nmos w=5.6u l=40u as=1.9p ad=1.9p ps=11.9u pd=11.9u

* Miller capacitor, 4 pF, with a nulling rhigh
* The mirror's pole near 70 kHz sits at the loop's crossing. The phase peaks between the tuning path's zero and
* that pole, and slow_cold crosses below the peak, so a larger capacitor alone lowered the margin there. The 840 kOhm rhigh puts the zero near 65 kHz at tt,
* close to the mirror's pole, which gives that phase back at every corner.
* During preset the top plate sits on vint, so it already holds the right charge at release.
xmiller miller_top miller_mid cap_cmim w=51.6u l=51.6u
xnull miller_mid null_end vss rhigh w=0.5u l=260u
* 1 um: 3 kOhm at slow_cold, 0.4% of the nulling rhigh
xnull_en null_end run first vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt_n miller_top preset_n out vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmt_p miller_top preset out vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmv_n miller_top preset vint vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmv_p miller_top preset_n vint vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* Miller capacitor start
* Both plates wait on vcm in power-down, and the nulling rhigh is shorted during preset. With its middle plate on
* first, the capacitor came out of power-down holding 0.45 V and shed it through the rhigh (4 us), which held first
* 7 to 34 mV low at release. Now first takes the small rest through the diode, and the capacitor holds vint - first
* at release.
xmid_park miller_mid run_n vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnull_short miller_mid preset first vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output switch, open during preset so that Cint charges from the vcm pin
* The second stage is a diode meanwhile, so neither stage floats to a rail and both are at
* their balanced levels when preset ends.
xout_n out preset_n vint vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p out preset vint vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpark_n out preset first vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpark_p out preset_n first vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* Cint, 3.6 pF always
* Its plate is a port of its own, tied to vint in the master, so a loop-gain bench can break the loop there.
* The replica's gate loop adds phase lag above about 20 kHz, so every band's loop is kept to a
* crossing of 9 to 14 kHz, for 9 to 12 dB of gain margin and 62 to 72 degrees of phase margin.
xcint_base x plate cap_cmim w=49u l=49u

* Cint, 0.6 pF more on sel_mid (50 and 100 kHz), shorted while deselected
xcint_mid x mid_plate cap_cmim w=20u l=20u
xsm_n mid_plate sel_mid plate vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsm_p mid_plate sel_mid_n plate vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsmr_n mid_plate sel_mid_n x vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsmr_p mid_plate sel_mid x vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* Chold, 20 pF
xchold1 x vss cap_cmim w=57.7u l=57.7u
xchold2 x vss cap_cmim w=57.7u l=57.7u
xchold3 x vss cap_cmim w=57.7u l=57.7u
xchold4 x vss cap_cmim w=57.7u l=57.7u

* power-down: Cint shorted, x held at vcm, second stage off
xrst_n x run_n plate vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_p x run plate vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n x run_n vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_p x run vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfirst_off first run_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* preset: x held at vcm as well
* The bank keeps running during preset, and at slow_cold, 1.08 V, a 0.5/1 um pair let its packets
* hold x 0.85 mV (20 kHz) to 1.8 mV (50 kHz) under vcm, a charge that the loop then had to undo.
xpre_n x preset vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_p x preset_n vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire load estimate
cw_bias bias vss 2f
cw_ref_low ref_low vss 1f
cw_tail tail vss 4f
cw_kick kick vss 1f
cw_casp casp vss 1f
cw_left left vss 2f
cw_right right vss 2f
cw_mirror mirror vss 3f
cw_mirror_in mirror_in vss 2f
cw_cascode cascode vss 2f
cw_first first vss 2f
cw_out out vss 2f
cw_miller_top miller_top vss 1f
cw_miller_mid miller_mid vss 1f
cw_null_end null_end vss 1f
cw_fold_in fold_in vss 1f
cw_fold_out fold_out vss 1f
cw_mid_plate mid_plate vss 2f
.ends integrator
