bank: charge per cycle of the switched-capacitor bank at 1 MHz against a ten times slower clock
.param period=1u mid=0 hi=0

vdd vdd 0 {vdd}
vref vref 0 0.472
vcm vcm 0 0.45
vx x 0 0.45
vrun run 0 {vdd}
vsel_mid sel_mid 0 {mid*vdd}
vsel_hi sel_hi 0 {hi*vdd}

* clock through 1 kOhm, 5 ns edges, rising at 0.5 us and every period after
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n {period/2-5n} {period})
rclk clk_src clk 1k

xclock clk run sel_mid sel_hi phi2 base_c1 base_c1_n base_c2 base_c2_n base_h1 base_h1_n base_h2 base_h2_n mid_c1 mid_c1_n mid_c2 mid_c2_n mid_h1 mid_h1_n mid_h2 mid_h2_n hi_c1 hi_c1_n hi_c2 hi_c2_n hi_h1 hi_h1_n hi_h2 hi_h2_n vdd 0 nonoverlap
xbank vref vcm x base_c1 base_c1_n base_c2 base_c2_n base_h1 base_h1_n base_h2 base_h2_n mid_c1 mid_c1_n mid_c2 mid_c2_n mid_h1 mid_h1_n mid_h2 mid_h2_n hi_c1 hi_c1_n hi_c2 hi_c2_n hi_h1 hi_h1_n hi_h2 hi_h2_n vdd 0 sc_bank

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vx) v(hi_c1) v(hi_c2) v(base_c1) v(base_c2)
* 20 kHz, 50 kHz and 100 kHz bands in turn; the charge delivered to x over whole clock periods.
* Two slow clocks (100 and 200 kHz) split the full packet from the steady leakage into x, which
* at fast_hot would otherwise read as a few tenths of a femtocoulomb per microsecond.
alterparam period = 1u
reset
tran 2n 13u
meas tran q_fast integ i(vx) from=2.5u to=12.5u
meas tran dead_12 trig v(base_c1) val=0.6 fall=3 targ v(base_c2) val=0.6 rise=3
meas tran dead_21 trig v(base_c2) val=0.6 fall=3 targ v(base_c1) val=0.6 rise=3
alterparam period = 10u
reset
tran 10n 31u
meas tran q_slow integ i(vx) from=10.5u to=30.5u
alterparam period = 5u
reset
tran 10n 21u
meas tran q_mid integ i(vx) from=10.5u to=20.5u

alterparam mid = 1
alterparam period = 1u
reset
tran 2n 13u
meas tran q_fast integ i(vx) from=2.5u to=12.5u
meas tran dead_12 trig v(base_c1) val=0.6 fall=3 targ v(base_c2) val=0.6 rise=3
meas tran dead_21 trig v(base_c2) val=0.6 fall=3 targ v(base_c1) val=0.6 rise=3
alterparam period = 10u
reset
tran 10n 31u
meas tran q_slow integ i(vx) from=10.5u to=30.5u
alterparam period = 5u
reset
tran 10n 21u
meas tran q_mid integ i(vx) from=10.5u to=20.5u

alterparam hi = 1
alterparam period = 1u
reset
tran 2n 13u
meas tran q_fast integ i(vx) from=2.5u to=12.5u
meas tran dead_12 trig v(base_c1) val=0.6 fall=3 targ v(base_c2) val=0.6 rise=3
meas tran dead_21 trig v(base_c2) val=0.6 fall=3 targ v(base_c1) val=0.6 rise=3
meas tran dead_hi_12 trig v(hi_c1) val=0.6 fall=3 targ v(hi_c2) val=0.6 rise=3
meas tran dead_hi_21 trig v(hi_c2) val=0.6 fall=3 targ v(hi_c1) val=0.6 rise=3
alterparam period = 10u
reset
tran 10n 31u
meas tran q_slow integ i(vx) from=10.5u to=30.5u
alterparam period = 5u
reset
tran 10n 21u
meas tran q_mid integ i(vx) from=10.5u to=20.5u

* per-band error and the worst of the three
let leak_20k = (tran2.q_slow/2 - tran3.q_mid/2)/5
let full_20k = tran3.q_mid/2 - leak_20k*5
let err_20k = 100*abs((tran1.q_fast/10 - leak_20k)/full_20k - 1)
let charge_20k = -full_20k*1e15
let leak_50k = (tran5.q_slow/2 - tran6.q_mid/2)/5
let full_50k = tran6.q_mid/2 - leak_50k*5
let err_50k = 100*abs((tran4.q_fast/10 - leak_50k)/full_50k - 1)
let charge_50k = -full_50k*1e15
let leak_100k = (tran8.q_slow/2 - tran9.q_mid/2)/5
let full_100k = tran9.q_mid/2 - leak_100k*5
let err_100k = 100*abs((tran7.q_fast/10 - leak_100k)/full_100k - 1)
let charge_100k = -full_100k*1e15
let charge_err_pct = max(err_20k, max(err_50k, err_100k))
let dead_ns = 1e9*min(min(tran1.dead_12, tran1.dead_21), min(tran7.dead_hi_12, tran7.dead_hi_21))
echo "charge_20k_fc = $&charge_20k"
echo "charge_err_20k_pct = $&err_20k"
echo "charge_50k_fc = $&charge_50k"
echo "charge_err_50k_pct = $&err_50k"
echo "charge_100k_fc = $&charge_100k"
echo "charge_err_100k_pct = $&err_100k"
echo "charge_err_pct = $&charge_err_pct"
let leak_pa = -leak_100k*1e12/1e-6
echo "dead_ns = $&dead_ns"
echo "leak_100k_pa = $&leak_pa"
.endc
.end
