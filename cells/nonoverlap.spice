* Two-phase non-overlapping clock generator
.subckt nonoverlap clk run sel_mid sel_hi phi2 base_c1 base_c1_n base_c2 base_c2_n base_h1 base_h1_n base_h2 base_h2_n mid_c1 mid_c1_n mid_c2 mid_c2_n mid_h1 mid_h1_n mid_h2 mid_h2_n hi_c1 hi_c1_n hi_c2 hi_c2_n hi_h1 hi_h1_n hi_h2 hi_h2_n vdd vss

* input buffers, minimum size
xclkn_p clk_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkn_n clk_n clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xclkb_p clk_b clk_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkb_n clk_b clk_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xrunn_p run_n run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrunn_n run_n run vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* phase latch
* A phase starts only once the other phase's delay line has gone inactive, so the lines set the
* dead time. The outputs are active low and drive the x-side gates directly.
* PMOS 0.6 um: their rise opens the x-side switches, as sharply as a 0.6/0.3 um gate driver
* NMOS 0.6 um, three in series: about the pull-down of one 0.2 um device
* At slow_cold the PSP devices go to NaN in Newton's first iterations on the bank bench, which has
* no rshunt, and its operating point then comes from gmin stepping or the transient fallback. With
* run next to the output here and en_n next to vdd in the c1 gates both converged in every run,
* while with the first order tried the fallback failed once. Keep the input order when editing.
xg1_pa phi1_n late2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1_pb phi1_n clk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1_pc phi1_n run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1_na phi1_n run g1_a vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1_nb g1_a clk_b g1_b vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg1_nc g1_b late2_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg2_pa phi2_n base_c1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg2_pb phi2_n clk_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg2_pc phi2_n run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg2_na phi2_n run g2_a vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg2_nb g2_a clk_n g2_b vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg2_nc g2_b base_c1_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* delay lines
* Three stages of 0.15/1.6 um NMOS and 0.3/1.6 um PMOS, each loaded by the next, give 2.7 ns of
* dead time at fast_hot with edges of at most 2 ns. Five faster stages of 1 um gave the same dead
* time with edges under 1 ns, but the master's runs then stopped with timestep too small at clock
* edges, most likely because more stages switch inside one time step there.
* The driver, 0.6/0.3 um, takes the fan-out: the other latch gate and the driven-plate gates.
* The end of phase 1's line is the base group's c1_n, since run is already in it.
xd1a_p d1a phi1_n vdd vdd sg13_lv_pmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1a_n d1a phi1_n vss vss sg13_lv_nmos w=0.15u l=1.6u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd1b_p d1b d1a vdd vdd sg13_lv_pmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1b_n d1b d1a vss vss sg13_lv_nmos w=0.15u l=1.6u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd1c_p d1c d1b vdd vdd sg13_lv_pmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1c_n d1c d1b vss vss sg13_lv_nmos w=0.15u l=1.6u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd1d_p base_c1_n d1c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd1d_n base_c1_n d1c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xd2a_p d2a phi2_n vdd vdd sg13_lv_pmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2a_n d2a phi2_n vss vss sg13_lv_nmos w=0.15u l=1.6u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd2b_p d2b d2a vdd vdd sg13_lv_pmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2b_n d2b d2a vss vss sg13_lv_nmos w=0.15u l=1.6u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd2c_p d2c d2b vdd vdd sg13_lv_pmos w=0.3u l=1.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2c_n d2c d2b vss vss sg13_lv_nmos w=0.15u l=1.6u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xd2d_p late2_n d2c vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd2d_n late2_n d2c vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* phase 2 port, minimum size: only the benches read it
xphi2_p phi2 phi2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xphi2_n phi2 phi2_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* Each bank group gets its own phases. A charge phase (c) is the main phase while the
* group is enabled. A hold phase (h) is the main phase or idle, so an idle or powered-down
* group keeps both plates on vcm.
* On the plate facing x, c2 and h1 come from the latch through a two-input gate and an
* inverter each, so the channel charge and gate feedthrough that the two switches leave on
* that plate cancel. c1 and h2 on the driven plate come from the ends of the delay lines, so
* its switches start to open only after the x-side ones are fully open.
* Two-input gates have a series pair of 0.6 um and a parallel pair of 0.3 um, about as strong
* as the 0.6/0.3 um inverters. Each inverter drives one switch gate of at most 1.5 um and its
* wire in under 0.25 ns at slow_cold.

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
xbase_h2_pa base_h2 late2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_h2_pb base_h2 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbase_h2_na base_h2 late2_n base_h2_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_h2_nb base_h2_mid run vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_h2i_p base_h2_n base_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbase_h2i_n base_h2_n base_h2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* mid group phases
xmid_c1_pa mid_c1_top en_mid_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_c1_pb mid_c1 base_c1_n mid_c1_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_c1_na mid_c1 base_c1_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_c1_nb mid_c1 en_mid_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_c1i_p mid_c1_n mid_c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_c1i_n mid_c1_n mid_c1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
xmid_h2_pa mid_h2 late2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_h2_pb mid_h2 en_mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmid_h2_na mid_h2 late2_n mid_h2_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_h2_nb mid_h2_mid en_mid vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_h2i_p mid_h2_n mid_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmid_h2i_n mid_h2_n mid_h2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hi group phases
xhi_c1_pa hi_c1_top en_hi_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_c1_pb hi_c1 base_c1_n hi_c1_top vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_c1_na hi_c1 base_c1_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_c1_nb hi_c1 en_hi_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_c1i_p hi_c1_n hi_c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_c1i_n hi_c1_n hi_c1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
xhi_h2_pa hi_h2 late2_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_h2_pb hi_h2 en_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_h2_na hi_h2 late2_n hi_h2_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_h2_nb hi_h2_mid en_hi vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_h2i_p hi_h2_n hi_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_h2i_n hi_h2_n hi_h2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire load estimate
cw_clk_n clk_n vss 1f
cw_clk_b clk_b vss 1f
cw_run_n run_n vss 1f
cw_g1_a g1_a vss 1f
cw_g1_b g1_b vss 1f
cw_g2_a g2_a vss 1f
cw_g2_b g2_b vss 1f
cw_phi1_n phi1_n vss 1f
cw_phi2_n phi2_n vss 1f
cw_d1a d1a vss 1f
cw_d1b d1b vss 1f
cw_d1c d1c vss 1f
cw_d2a d2a vss 1f
cw_d2b d2b vss 1f
cw_d2c d2c vss 1f
cw_late2_n late2_n vss 1f
cw_en_mid en_mid vss 1f
cw_en_hi en_hi vss 1f
.ends nonoverlap
