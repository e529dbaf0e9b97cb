master_chop: replica chop-swap charge against the 20 kHz packet, X held at VCM

* VREF - VCM as in master_sources.inc; the 20 kHz packet is Cc = 2 x 0.314 pF times it
.param dv=0.014

vdd vdd 0 {vdd}
vref vref 0 {0.45+dv}
vcm vcm 0 0.45

* BIASP at the 20 kHz point: the typical lock current (19 nA a unit) into a diode of four tail units
ibias biasp 0 76n
xdiode1 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode2 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode3 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode4 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* chop as the master drives it
* The logic's chop changes on the rising clock edge, and the reference sampler retimes it to the start of
* phase 2, so the clock generator and the sampler run here as in the master, with run high and the base
* group alone. Only the sampler's chop outputs are used.
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclk clk_src clk 1k
vchop chop_src 0 pulse(0 {vdd} 0.1n 5n 5n 995n 2u)
rchop chop_src chop_logic 1k
xclock clk hi lo lo phi2 base_c1 base_c1_n base_c2 base_c2_n base_h1 base_h1_n base_h2 base_h2_n mid_c1 mid_c1_n
+ mid_c2 mid_c2_n mid_h1 mid_h1_n mid_h2 mid_h2_n hi_c1 hi_c1_n hi_c2 hi_c2_n hi_h1 hi_h1_n hi_h2 hi_h2_n vdd 0 nonoverlap
xsampler vref vcm phi2 base_c1 base_c1_n hi lo lo hi chop_logic vref_held vcm_held vcm_settled chop chop_n vdd 0
+ reference_sampler
vhi hi 0 {vdd}
vlo lo 0 0

* chopped replica and one replica held in each chop state, each into its own X held at VCM; run high, preset low
xchopped vref vcm x_chopped biasp chop chop_n lo lo hi sense_chopped sense_chopped vdd 0 replica
vx_chopped x_chopped 0 0.45
xheld1 vref vcm x_held1 biasp hi lo lo lo hi sense_held1 sense_held1 vdd 0 replica
vx_held1 x_held1 0 0.45
xheld2 vref vcm x_held2 biasp lo hi lo lo hi sense_held2 sense_held2 vdd 0 replica
vx_held2 x_held2 0 0.45

* rshunt: 1 TOhm from every node, leakage level; the clock generator and the sampler's latches need it for
* the slow_cold operating point, as in the master's benches
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save i(vx_chopped) i(vx_held1) i(vx_held2) v(sense_chopped) v(sense_held1) v(sense_held2)
tran 10n 24u

* ten chop periods after the gate loop has settled
meas tran i_chopped avg i(vx_chopped) from=4u to=24u
meas tran i_held1 avg i(vx_held1) from=4u to=24u
meas tran i_held2 avg i(vx_held2) from=4u to=24u
meas tran v_sense avg v(sense_chopped) from=4u to=24u
meas tran v_sense1 avg v(sense_held1) from=4u to=24u
meas tran v_sense2 avg v(sense_held2) from=4u to=24u

* charge per clock cycle (1 us) against Cc = 2 x 0.314 pF times VREF - VCM
let packet_fc = 2*0.314e-12*(@vref[dc] - @vcm[dc])*1e15
let swap_fc = ((i_held1 + i_held2)/2 - i_chopped)*1e-6*1e15
let swap_pct = 100*abs(swap_fc)/packet_fc
let sense_mv = (v_sense - 0.45)*1e3
let sense_held_mv = max(abs(v_sense1 - 0.45), abs(v_sense2 - 0.45))*1e3
echo "packet_fc = $&packet_fc"
echo "swap_fc = $&swap_fc"
echo "swap_pct = $&swap_pct"
echo "sense_mv = $&sense_mv"
echo "sense_held_mv = $&sense_held_mv"
.endc
.end
