* Two-phase non-overlapping clock generator
.subckt nonoverlap clk run sel_mid sel_hi phi2 base_c1 base_c1_n base_c2 base_c2_n base_h1 base_h1_n base_h2 base_h2_n mid_c1 mid_c1_n mid_c2 mid_c2_n mid_h1 mid_h1_n mid_h2 mid_h2_n hi_c1 hi_c1_n hi_c2 hi_c2_n hi_h1 hi_h1_n hi_h2 hi_h2_n vdd vss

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

* delayed phases for the driven plates
* On each plate facing x, the switch must be fully open before the driven plate's switch
* starts to open, so that the charge on that plate is frozen while the other plate is still
* held. The driven plates' switches therefore run from phi1 and phi2_n after a long-channel
* inverter, and open 1.8 ns (phase 2, fast_hot) to 6.5 ns (phase 1, slow_cold) after the
* x-side ones. Both phases of a plate move together, so its dead time does not change.
xdl1_p phi1_slow phi1 vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdl1_n phi1_slow phi1 vss vss sg13_lv_nmos w=0.15u l=8u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdl1i_p phi1_late phi1_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xdl1i_n phi1_late phi1_slow vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xdl2_p phi2_n_slow phi2_n vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdl2_n phi2_n_slow phi2_n vss vss sg13_lv_nmos w=0.15u l=8u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xdl2i_p phi2_n_late phi2_n_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xdl2i_n phi2_n_late phi2_n_slow vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* Each bank group gets its own phases. A charge phase (c) is the main phase while the
* group is enabled. A hold phase (h) is the main phase or idle, so an idle or powered-down
* group keeps both plates on vcm.
* The x switch (c2) comes from a NOR of phi2_n, so it is driven from an early phase through a
* two-input gate and an inverter in the same way as the vcm switch (h1) on that plate. The
* channel charge and gate feedthrough that the two leave on the plate then cancel.

* group enables, run gated by the band selects
xen_mid_g_pa en_mid_n run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen_mid_g_pb en_mid_n sel_mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen_mid_g_na en_mid_n run en_mid_g_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen_mid_g_nb en_mid_g_mid sel_mid vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen_mid_i_p en_mid en_mid_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen_mid_i_n en_mid en_mid_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen_hi_g_pa en_hi_n run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen_hi_g_pb en_hi_n sel_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen_hi_g_na en_hi_n run en_hi_g_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen_hi_g_nb en_hi_g_mid sel_hi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen_hi_i_p en_hi en_hi_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xen_hi_i_n en_hi en_hi_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* base group phases
xbase_c1_pa base_c1_n phi1_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_c1_pb base_c1_n run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_c1_na base_c1_n phi1_late base_c1_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_c1_nb base_c1_mid run vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_c1i_p base_c1 base_c1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_c1i_n base_c1 base_c1_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_c2_pa base_c2_top phi2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_c2_pb base_c2 run_n base_c2_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_c2_na base_c2 phi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_c2_nb base_c2 run_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_c2i_p base_c2_n base_c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_c2i_n base_c2_n base_c2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_h1_pa base_h1 phi1_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_h1_pb base_h1 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_h1_na base_h1 phi1_n base_h1_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_h1_nb base_h1_mid run vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_h1i_p base_h1_n base_h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_h1i_n base_h1_n base_h1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_h2_pa base_h2 phi2_n_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_h2_pb base_h2 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_h2_na base_h2 phi2_n_late base_h2_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_h2_nb base_h2_mid run vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_h2i_p base_h2_n base_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_h2i_n base_h2_n base_h2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* mid group phases
xmid_c1_pa mid_c1_n phi1_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_c1_pb mid_c1_n en_mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_c1_na mid_c1_n phi1_late mid_c1_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_c1_nb mid_c1_mid en_mid vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_c1i_p mid_c1 mid_c1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_c1i_n mid_c1 mid_c1_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_c2_pa mid_c2_top phi2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_c2_pb mid_c2 en_mid_n mid_c2_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_c2_na mid_c2 phi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_c2_nb mid_c2 en_mid_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_c2i_p mid_c2_n mid_c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_c2i_n mid_c2_n mid_c2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_h1_pa mid_h1 phi1_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_h1_pb mid_h1 en_mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_h1_na mid_h1 phi1_n mid_h1_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_h1_nb mid_h1_mid en_mid vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_h1i_p mid_h1_n mid_h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_h1i_n mid_h1_n mid_h1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_h2_pa mid_h2 phi2_n_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_h2_pb mid_h2 en_mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_h2_na mid_h2 phi2_n_late mid_h2_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_h2_nb mid_h2_mid en_mid vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_h2i_p mid_h2_n mid_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_h2i_n mid_h2_n mid_h2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hi group phases
xhi_c1_pa hi_c1_n phi1_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_c1_pb hi_c1_n en_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_c1_na hi_c1_n phi1_late hi_c1_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_c1_nb hi_c1_mid en_hi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_c1i_p hi_c1 hi_c1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_c1i_n hi_c1 hi_c1_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_c2_pa hi_c2_top phi2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_c2_pb hi_c2 en_hi_n hi_c2_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_c2_na hi_c2 phi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_c2_nb hi_c2 en_hi_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_c2i_p hi_c2_n hi_c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_c2i_n hi_c2_n hi_c2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_h1_pa hi_h1 phi1_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_h1_pb hi_h1 en_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_h1_na hi_h1 phi1_n hi_h1_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_h1_nb hi_h1_mid en_hi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_h1i_p hi_h1_n hi_h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_h1i_n hi_h1_n hi_h1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_h2_pa hi_h2 phi2_n_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_h2_pb hi_h2 en_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_h2_na hi_h2 phi2_n_late hi_h2_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_h2_nb hi_h2_mid en_hi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_h2i_p hi_h2_n hi_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_h2i_n hi_h2_n hi_h2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
cw_phi1_late phi1_late vss 1f
cw_phi2_n_late phi2_n_late vss 1f
cw_en_mid en_mid vss 1f
cw_en_hi en_hi vss 1f
.ends nonoverlap
