* Two-phase non-overlapping clock generator
.subckt nonoverlap clk run phi1 phi1_n phi2 phi2_n vdd vss

* input buffers, minimum size
xclkn_p clk_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclkn_n clk_n clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xclkb_p clk_b clk_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xclkb_n clk_b clk_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xrunn_p run_n run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xrunn_n run_n run vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* phase 1 gate: NOR of clk_n, run_n and delayed phase 2
xg1_p1 g1_a run_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xg1_p2 g1_b clk_n g1_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xg1_p3 g1 late2 g1_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xg1_n1 g1 run_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xg1_n2 g1 clk_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xg1_n3 g1 late2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* phase 2 gate: NOR of clk_b, run_n and delayed phase 1
xg2_p1 g2_a run_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xg2_p2 g2_b clk_b g2_a vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xg2_p3 g2 late1 g2_b vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xg2_n1 g2 run_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xg2_n2 g2 clk_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xg2_n3 g2 late1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* phase 1 outputs
xb1n_p phi1_n g1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xb1n_n phi1_n g1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xb1_p phi1 phi1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xb1_n phi1 phi1_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* phase 2 outputs
xb2n_p phi2_n g2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xb2n_n phi2_n g2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xb2_p phi2 phi2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xb2_n phi2 phi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* dead-time delay of phase 1: starved inverter into a cap_cmim
* Long channels set the ramp so that the dead time holds 10 ns at fast_hot.
xd1_p slow1 phi1 vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd1_n slow1 phi1 vss vss sg13_lv_nmos w=0.15u l=8u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd1_c slow1 vss cap_cmim w=5u l=5u
xl1_p late1 slow1 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xl1_n late1 slow1 vss vss sg13_lv_nmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* dead-time delay of phase 2
xd2_p slow2 phi2 vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd2_n slow2 phi2 vss vss sg13_lv_nmos w=0.15u l=8u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd2_c slow2 vss cap_cmim w=5u l=5u
xl2_p late2 slow2 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xl2_n late2 slow2 vss vss sg13_lv_nmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* wire load estimate
cw_clkn clk_n vss 1f
cw_clkb clk_b vss 1f
cw_runn run_n vss 1f
cw_g1a g1_a vss 1f
cw_g1b g1_b vss 1f
cw_g1 g1 vss 1f
cw_g2a g2_a vss 1f
cw_g2b g2_b vss 1f
cw_g2 g2 vss 1f
cw_late1 late1 vss 1f
cw_late2 late2 vss 1f
.ends nonoverlap
