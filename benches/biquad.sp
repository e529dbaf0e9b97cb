filter block bench: section Q and peak gain, f0 and gain at the 100 kHz tail bias

.include $ROOT/cells/biquad.spice
.include $ROOT/cells/filter.spice

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.45

* bench bias: I_u scaled by 4 into four copies of the unit tail
ib biasp 0 1u
xd1 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd4 biasp biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* device under test
vsig source vcm dc 0 ac 1
rsource source in 10k
xdut in out vcm biasp vdd vss filter
cload out vss 2p

* unit cell probe for gm_u, output held at VCM
vprobe probe_in vcm dc 0 ac 0
vprobe_out probe_out 0 0.45
xprobe probe_in vcm probe_out biasp vdd vss gm_cell

.option method=gear reltol=1e-4
.control
set num_threads=1
save in out xdut.n1 xdut.n2 vprobe_out#branch xdut.x3.xsection.xdamping.tail vdd

* search for the unit tail current that centres the cascade on 100 kHz
let iunit = 0.25e-6
let iprev = 0
let fprev = 0
let slope = 0.8
let k = 0
repeat 8
  let ibias = 4*iunit
  alter ib dc = $&ibias
  ac dec 100 10k 1meg
  let hdb = db(v(out)/v(in))
  meas ac hpk max hdb
  let h3 = hpk - 3
  meas ac flo when hdb=h3 rise=1
  meas ac fhi when hdb=h3 fall=1
  let fnow = sqrt(flo*fhi)
  if abs(fnow/100e3 - 1) > 1e-5
    if k > 0
      let slope = ln(fnow/fprev)/ln(iunit/iprev)
    end
    let iprev = iunit
    let fprev = fnow
    let iunit = iunit*(100e3/fnow)^(1/slope)
    let k = k + 1
  end
end

* final run at the found current
let ibias = 4*iunit
alter ib dc = $&ibias
ac dec 400 10k 1meg
let hdb = db(v(out)/v(in))
let s1 = db(v(xdut.n1)/v(in))
let s2 = db(v(xdut.n2)/v(xdut.n1))
let s3 = db(v(out)/v(xdut.n2))
meas ac hpk max hdb
let h3 = hpk - 3
meas ac flo when hdb=h3 rise=1
meas ac fhi when hdb=h3 fall=1
let f0 = sqrt(flo*fhi)
let f0_khz = f0/1e3
set f0_hz = "$&f0"
meas ac gain_db find hdb at=$&f0

meas ac peak_db_1 max s1
meas ac peak_db_2 max s2
meas ac peak_db_3 max s3
let e1 = peak_db_1 - 3
let e2 = peak_db_2 - 3
let e3 = peak_db_3 - 3
meas ac lo1 when s1=e1 rise=1
meas ac hi1 when s1=e1 fall=1
meas ac lo2 when s2=e2 rise=1
meas ac hi2 when s2=e2 fall=1
meas ac lo3 when s3=e3 rise=1
meas ac hi3 when s3=e3 fall=1
let q_1 = sqrt(lo1*hi1)/(hi1-lo1)
let q_2 = sqrt(lo2*hi2)/(hi2-lo2)
let q_3 = sqrt(lo3*hi3)/(hi3-lo3)
let f0_1_khz = sqrt(lo1*hi1)/1e3
let f0_2_khz = sqrt(lo2*hi2)/1e3
let f0_3_khz = sqrt(lo3*hi3)/1e3
let iu_na = iunit*1e9
print f0_khz gain_db iu_na
print q_1 q_2 q_3 peak_db_1 peak_db_2 peak_db_3 f0_1_khz f0_2_khz f0_3_khz

* gm per unit and the effective capacitance it implies
alter vsig acmag = 0
alter vprobe acmag = 1
ac lin 1 1k 1k
let gm_u_us = real(i(vprobe_out))*1e6
let c_eff_pf = 2*gm_u_us*1e-6/(2*pi*$f0_hz)*1e12
print gm_u_us c_eff_pf

* headroom of the unit tail in the last section's damping cell
op
let vsd_tail_mv = (v(vdd) - v(xdut.x3.xsection.xdamping.tail))*1e3
print vsd_tail_mv
.endc
.end
