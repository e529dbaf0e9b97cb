stability: loop gain of the integrator's loop and of the replica's gate loop at each band's locked bias

* The lock is a DC operating point, not a clocked transient: X is fed the bank's mean current
* fCLK*Cc*(VREF - VCM), with Cc from this corner's own cap_cmim, and the integrator closes the loop through
* the replica in DC. Chop is held static. Each break is Middlebrook's double injection, a 0 V series source
* and a 0 A shunt source, so neither moves the operating point.

vdd vdd 0 {vdd}
vrun run 0 {vdd}
vrun_n run_n 0 0
vpreset preset 0 0
vpreset_n preset_n 0 {vdd}
vchop chop 0 {vdd}
vchop_n chop_n 0 0
vsel_mid sel_mid 0 0
vsel_mid_n sel_mid_n 0 {vdd}
vsel_hi_n sel_hi_n 0 {vdd}

* references, without the pins' 1 kOhm: at 1 kOhm against a few fF these nodes stopped the transient op
vvref vref 0 0.464
vvcm vcm 0 0.45

* master without its clock and bank, wire loads as in the master
xreplica vref vcm x biasp chop chop_n run_n preset preset_n sense sense_in vdd 0 replica
xintegrator x vcm ota_out vint sel_mid sel_mid_n run run_n preset preset_n vdd 0 integrator
xsmoothing vint vctl 0 smoothing
xbias vctl vint biasp preset preset_n sel_mid_n sel_hi_n run run_n vdd 0 bias_ref
cw_x x 0 3f
cw_vint vint 0 2f
cw_vctl vctl 0 2f
cw_biasp biasp 0 20f

* bank's mean current out of X
ibank x 0 0

* gate loop break: sense returns, sense_in goes on into the driver
vgate sense sense_in 0 ac {gate_v}
igate 0 sense_in 0 ac {gate_i}

* integrator loop break at the OTA's output, ahead of both Cint and the tuning path, so that every loop
* through the OTA passes the break
vloop ota_out vint 0 ac {loop_v}
iloop 0 vint 0 ac {loop_i}
.param gate_v=0 gate_i=0 loop_v=0 loop_i=0

* one bank unit, for Cc
xcunit cunit 0 cap_cmim w=14.4u l=14.4u
vcunit cunit 0 0 ac 1

* the filter's 18 tail units as the bias load, one of them the probe
xtail_probe tail_probe biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vtail_probe tail_probe 0 0.9
xtail1 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail2 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail3 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail4 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail5 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail6 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail7 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail8 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail9 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail10 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail11 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail12 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail13 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail14 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail15 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail16 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail17 tail_load biasp vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vtail_load tail_load 0 0.9

.option reltol=1e-4 rshunt=1e12 method=gear
.control
set num_threads=1

* Newton does not find the locked point from zero, so each band locks in a transient operating point.
* 400 us from zero leaves BIASP as 800 us does, to 1 uV at slow_cold; 200 us left the 100 kHz band there
* unlocked. Steps of at most 0.1 us: at tt the 100 kHz band stopped with timestep too small at the replica's
* input chopper with 0.25 and 1 us, and at 0.5 us with trapezoidal integration, reltol 1e-3 or KLU; 0.1 us
* ran every band at every corner.
* Each AC sweep would run that transient again, so the circuit is loaded once more with the locked node
* voltages as nodesets, and Newton alone takes it from there for the operating point and the four sweeps.
* Gmin and source stepping are off then, so a Newton that fails stops the run. signoff names the deck
* run.sp in the run folder.

* unit capacitance at 1 MHz
optran 0 0 0 10n 1u 0
op
ac lin 1 1meg 1meg
let cu = abs(imag(i(vcunit))) / (2*pi*1e6)
let cu_ff = cu * 1e15
echo "cu_ff = $&cu_ff"
set unit_cap = $&cu
destroy all
shell sh $ROOT/benches/nodeset_deck.sh run.sp stability_plain

foreach band 20k 50k 100k
  if $band eq 20k
    set units = 2
    set mid = 0
    set hi = 0
  end
  if $band eq 50k
    set units = 5
    set mid = 1
    set hi = 0
  end
  if $band eq 100k
    set units = 10
    set mid = 1
    set hi = 1
  end

  * transient lock on the plain circuit, then the circuit with its nodesets
  foreach circuit plain locked
    source stability_$circuit
    let mid_level = $mid * @vdd[dc]
    let mid_n_level = (1 - $mid) * @vdd[dc]
    let hi_n_level = (1 - $hi) * @vdd[dc]
    let feed = 1e6 * $units * $unit_cap * (@vvref[dc] - @vvcm[dc])
    alter vsel_mid dc = $&mid_level
    alter vsel_mid_n dc = $&mid_n_level
    alter vsel_hi_n dc = $&hi_n_level
    alter ibank dc = $&feed
    strcmp other $circuit plain
    if $other eq 0
      optran 0 0 0 0.1u 400u 0
      op
      wrnodev locked_$band
      shell sh $ROOT/benches/nodeset_deck.sh run.sp stability_locked locked_$band
      destroy all
    end
  end
  optran 1 0 0 0 1u 0
  op
  let x_err_uv = 1e6 * (v(x) - v(vcm))
  let biasp_v = v(biasp)
  let vint_v = v(vint)
  echo "biasp_{$band}_v = $&biasp_v"
  echo "vint_{$band}_v = $&vint_v"
  echo "x_dc_err_{$band}_uv = $&x_err_uv"
  destroy all

  * gate loop, voltage then current injection
  alter vgate ac = 1
  ac dec 40 10 100meg
  set first = $curplot
  alter vgate ac = 0
  alter igate ac = 1
  ac dec 40 10 100meg
  set second = $curplot
  alter igate ac = 0
  let v1 = {$first}.v(sense_in)
  let i2 = {$second}.i(vgate)
  let t = (i2 - v1) / (v1 - i2 - 1)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_gate_{$band}.dat t_re t_im
  destroy all

  * integrator loop
  alter vloop ac = 1
  ac dec 40 10 100meg
  set first = $curplot
  alter vloop ac = 0
  alter iloop ac = 1
  ac dec 40 10 100meg
  set second = $curplot
  alter iloop ac = 0
  let v1 = {$first}.v(vint)
  let i2 = {$second}.i(vloop)
  let t = (i2 - v1) / (v1 - i2 - 1)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_integrator_{$band}.dat t_re t_im
  destroy all
end
.endc
.end
