filter block: unit tail current, gm_u, VL and section Q on each band

.include $ROOT/cells/biquad.spice
.include $ROOT/cells/filter.spice

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.45

ib biasp 0 1u
xd1 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

vsig source vcm dc 0 ac 1
rsource source in 10k
xdut in out vcm biasp vdd vss filter
cload out vss 2p

* unit cell probe, output held at VCM
vprobe probe_in vcm dc 0 ac 0
vprobe_out probe_out 0 0.45
xprobe probe_in vcm probe_out biasp vdd vss gm_cell

.option method=gear reltol=1e-4
.control
set num_threads=1
save in out xdut.n2 vprobe_out#branch
let iunit = 0.05e-6
foreach band 20 50
  let target = $band*1e3
  let iprev = 0
  let fprev = 0
  let slope = 0.8
  let k = 0
  repeat 10
    let ibias = 4*iunit
    alter ib dc = $&ibias
    ac dec 100 2k 1meg
    let hdb = db(v(out)/v(in))
    meas ac hpk max hdb
    let h3 = hpk - 3
    meas ac flo when hdb=h3 rise=1
    meas ac fhi when hdb=h3 fall=1
    let fnow = sqrt(flo*fhi)
    if abs(fnow/target - 1) > 1e-5
      if k > 0
        let slope = ln(fnow/fprev)/ln(iunit/iprev)
      end
      let iprev = iunit
      let fprev = fnow
      let iunit = iunit*(target/fnow)^(1/slope)
      let k = k + 1
    end
  end
  let ibias = 4*iunit
  alter ib dc = $&ibias
  ac dec 400 2k 1meg
  let hdb = db(v(out)/v(in))
  let s3 = db(v(out)/v(xdut.n2))
  meas ac hpk max hdb
  let h3 = hpk - 3
  meas ac flo when hdb=h3 rise=1
  meas ac fhi when hdb=h3 fall=1
  let f0 = sqrt(flo*fhi)
  meas ac gain_db_$band find hdb at=$&f0
  meas ac peak_db_3_$band max s3
  let e3 = peak_db_3_$band - 3
  meas ac lo3 when s3=e3 rise=1
  meas ac hi3 when s3=e3 fall=1
  let q_3_$band = sqrt(lo3*hi3)/(hi3-lo3)
  let iu_na_$band = iunit*1e9
  print iu_na_$band q_3_$band
  op
  let gm_u_us_$band = @n.xprobe.xinp.nsg13_lv_pmos[gm]*1e6
  let vl_mv_$band = 2e3*@n.xprobe.xinp.nsg13_lv_pmos[ids]/@n.xprobe.xinp.nsg13_lv_pmos[gm]
  print gm_u_us_$band vl_mv_$band
end
.endc
.end
