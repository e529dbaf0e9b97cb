gm_cell unit on each band: tail current, gm, gain, excess phase, VL and compression

.param iu=0.2u
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.45

* bench bias diode, 4 units at 4 I_u
ib biasp 0 {4*iu}
xd1 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transconductance, output held at VCM
vin inp vcm dc 0 ac 1
vo out 0 dc 0.45 ac 0
x1 inp vcm out biasp vdd vss gm_cell

* output conductance, input held
vo2 out2 0 dc 0.45 ac 1
x2 vcm vcm out2 biasp vdd vss gm_cell

.option method=gear reltol=1e-4
.control
set num_threads=1
let iunit = 0.2e-6
foreach band 20 50 100
  let fband = $band*1e3
  let target = 2*pi*fband*5e-12/2
  repeat 6
    let ibias = 4*iunit
    alter ib dc = $&ibias
    ac lin 1 1k 1k
    let gm_now = real(i(vo))
    let iunit = iunit*(target/gm_now)^1.25
  end
  let ibias = 4*iunit
  alter ib dc = $&ibias
  ac dec 40 1k 100meg
  let gmf = i(vo)
  let gmmag = mag(gmf)
  let gmph = 180/pi*cph(gmf)
  let gore = real(-i(vo2))
  meas ac gm_u_$band find gmmag at=1k
  meas ac go_u find gore at=1k
  meas ac phase find gmph at=$&fband
  let excess_deg_$band = -phase
  let a0_db_$band = 20*log10(gm_u_$band/go_u)
  let fp_mhz_$band = fband/(2*excess_deg_$band*pi/180)/1e6
  let iu_na_$band = iunit*1e9
  print iu_na_$band gm_u_$band a0_db_$band excess_deg_$band fp_mhz_$band
  op
  let vl_mv_$band = 2e3*@n.x1.xinp.nsg13_lv_pmos[ids]/@n.x1.xinp.nsg13_lv_pmos[gm]
  let vd1_$band = v(x1.d1)
  let vsd_tail_$band = v(vdd) - v(x1.tail)
  print vl_mv_$band vd1_$band vsd_tail_$band
  * large-signal current at 25 mV against the small-signal figure
  dc vin -25m 25m 1m
  let iout = i(vo)
  let gm_zero = (iout[26] - iout[24])/2e-3
  let compression_pct_$band = 100*(1 - (iout[50] - iout[0])/(50e-3*gm_zero))
  print compression_pct_$band
end
.endc
.end
