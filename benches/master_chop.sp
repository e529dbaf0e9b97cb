master_chop: replica chop-swap charge against the 20 kHz packet, X held at VCM
.param vbp_ov=0.32

vdd vdd 0 {vdd}
vbp biasp 0 {vdd-vbp_ov}
vref vref 0 0.475
vcm vcm 0 0.45

* clock and chop through 1 kOhm, 5 ns edges
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
vchop chop_src 0 pulse(0 {vdd} 0.501u 5n 5n 995n 2u)
vchopn chop_n_src 0 pulse({vdd} 0 0.501u 5n 5n 995n 2u)
rchop chop_src chop 1k
rchopn chop_n_src chop_n 1k
vhi hi 0 {vdd}
vlo lo 0 0

* bank alone, chopped replica and held-chop replicas, each into its own x held at vcm
xclock clk hi phi1 phi1_n phi2 phi2_n vdd 0 nonoverlap
xbank vref vcm x_bank phi1 phi1_n phi2 phi2_n lo hi lo hi vdd 0 sc_bank
vx_bank x_bank 0 0.45
xchopped vref vcm x_chopped biasp chop chop_n vdd 0 replica
vx_chopped x_chopped 0 0.45
xheld1 vref vcm x_held1 biasp hi lo vdd 0 replica
vx_held1 x_held1 0 0.45
xheld2 vref vcm x_held2 biasp lo hi vdd 0 replica
vx_held2 x_held2 0 0.45

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vx_bank) i(vx_chopped) i(vx_held1) i(vx_held2) v(xchopped.sense)
tran 10n 24u
meas tran i_bank avg i(vx_bank) from=4u to=24u
meas tran i_chopped avg i(vx_chopped) from=4u to=24u
meas tran i_held1 avg i(vx_held1) from=4u to=24u
meas tran i_held2 avg i(vx_held2) from=4u to=24u
meas tran v_sense avg v(xchopped.sense) from=4u to=24u
let sc_fc = -i_bank*1e-6*1e15
let swap_fc = ((i_held1 + i_held2)/2 - i_chopped)*1e-6*1e15
let swap_pct = 100*abs(swap_fc/sc_fc)
let sense_mv = (v_sense - 0.45)*1e3
echo "sc_fc = $&sc_fc"
echo "swap_fc = $&swap_fc"
echo "swap_pct = $&swap_pct"
echo "sense_mv = $&sense_mv"
.endc
.end
