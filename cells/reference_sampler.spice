* Sampled copies of the VREF and VCM pins for the replica and the integrator
.subckt reference_sampler vref vcm phi2 base_c1 base_c1_n run run_n preset preset_n chop vref_held vcm_held vcm_settled chop_held chop_held_n vdd vss

* track phase: phi2, held high while run is low
* NOR and inverter sized as the clock generator's two-input gates; they only drive switch gates here.
xtrack_pa track_top phi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrack_pb track_n run_n track_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrack_na track_n phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrack_nb track_n run_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrack_i_p track track_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrack_i_n track track_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* replica copies
* The bank draws on vref only at the start of phase 1, so both copies track in phase 2 and hold in
* phase 1. The replica's chop swap is moved into phase 2 as well (below), so the gate charge of a swap
* (about 0.5 fC) comes from the pins and not from the held caps.
* 1 um switches: their resistance sets how long the replica's gates lag a swap, which lowers its
* mean current. The two copies are identical, so the charge that each switch leaves at the end of
* phase 2 (about 0.11 mV on 2 pF at tt) cancels in vref_held - vcm_held to a few uV.
xref_n vref track vref_held vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_p vref track_n vref_held vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_ref vref_held vss cap_cmim w=36.5u l=36.5u
xcm_n vcm track vcm_held vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm_p vcm track_n vcm_held vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_cm vcm_held vss cap_cmim w=36.5u l=36.5u

* integrator copy
* 0.3 um switches and 2 pF stages: the stages are equal so the second switch's charge cancels over a
* period, and small switches leave little charge in the first stage, which x would see directly.
* Its first stage samples vcm in phase 1, the second takes it over in phase 2 and holds it in phase 1.
* The integrator's input pair couples x's ripple into the held node, so the instant at which the second
* stage opens sets part of its mean. It opens at the end of phase 2, when x is halfway up its ramp
* (taken from the replica's vcm copy and opened at the end of phase 1, it sat 0.24 mV low on 100 kHz).
xsample_n vcm base_c1 vcm_sampled vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsample_p vcm base_c1_n vcm_sampled vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsample_off_n vcm run_n vcm_sampled vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsample_off_p vcm run vcm_sampled vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc_sampled vcm_sampled vss cap_cmim w=36.5u l=36.5u
xsettle_n vcm_sampled track vcm_settled vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsettle_p vcm_sampled track_n vcm_settled vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc_settled vcm_settled vss cap_cmim w=36.5u l=36.5u

* pin bypass during preset, when x is held on this node
* Sized as the integrator's own preset switch, which carries the same packets and Cint's charge.
xpreset_n vcm preset vcm_settled vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpreset_p vcm preset_n vcm_settled vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* chop retimed to phase 2
* Two dynamic latches, the first open in phase 1 and the second in phase 2. The first never opens next
* to phase 2, so chop may change anywhere around the rising clock edge without racing through. Both
* are open while run is low, so no node floats in power-down. Minimum devices, except the output
* inverters, which drive the replica's eight chopper gates.
* chop_held and chop_held_n each come from their own second latch and inverter, so their edges are not a
* gate delay apart. 2 um long output inverters slow the edges to about a nanosecond: on the master_chop
* bench a swap then moves 0.48% of the 20 kHz packet into X at tt, against 1.0% with 0.13 um ones and
* 1.85% with chop_held_n an inverter behind chop_held.
xfirst_n chop base_c1 chop_first vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xfirst_p chop base_c1_n chop_first vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfirst_off_n chop run_n chop_first vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xfirst_off_p chop run chop_first vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfirst_i_p chop_first_n chop_first vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfirst_i_n chop_first_n chop_first vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xfirst_b_p chop_first_b chop_first_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfirst_b_n chop_first_b chop_first_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsecond_n chop_first_n track chop_second vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsecond_p chop_first_n track_n chop_second vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsecond_b_n chop_first_b track chop_second_b vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsecond_b_p chop_first_b track_n chop_second_b vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xheld_p chop_held chop_second vdd vdd sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xheld_n chop_held chop_second vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xheld_b_p chop_held_n chop_second_b vdd vdd sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xheld_b_n chop_held_n chop_second_b vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire load estimate
cw_track_top track_top vss 1f
cw_track_n track_n vss 2f
cw_track track vss 2f
cw_chop_first chop_first vss 1f
cw_chop_first_n chop_first_n vss 1f
cw_chop_second chop_second vss 1f
cw_chop_second_b chop_second_b vss 1f
cw_chop_first_b chop_first_b vss 1f
cw_vcm_sampled vcm_sampled vss 1f
.ends reference_sampler
