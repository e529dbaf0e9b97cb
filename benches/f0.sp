f0: tuning master locked on each band from run, then the band-pass of the filter held at each locked bias
.include $ROOT/cells/master.spice

.param t_run=2.05u t_band=1 t_band2=1
.param mid_start=0 mid_next=0 hi_start=0 hi_next=0
.include $ROOT/benches/master_sources.inc

* reltol 1e-3 moves the locked tail by 0.25% against 1e-4 (100 kHz band, tt) at half the CPU time.
* Trapezoidal integration with xmu 0.3 and chgtol 1e-13 (default 1e-14) in place of gear: 0.78 of the CPU in
* paired 30 us trials at tt, f0 within 0.12% at tt and slow_cold, and 0.4% lower at fast_hot, where gear at
* 1e-3 was the setting that was off against the reltol 1e-4 runs (doc/failures.md).
* rshunt: 1 TOhm from every node, leakage level; with it the slow_cold operating point converges
* (most likely it holds the stack nodes between off switches). The 10 ns step limit stays: without it a 30 us
* run at slow_cold still stopped with timestep too small, 3.3 us in.
.option reltol=1e-3 xmu=0.3 rshunt=1e12 chgtol=1e-13
.control
set num_threads=1
set benches = $ROOT/benches

* Each band runs from run until the settled-record rule holds (benches/settled.ctl), checked every 2 us on
* whole clock periods from 50 us after run, or to 200 us after run. The held bias is the mean of the last
* 20 periods. Sourcing the rule clears every stop, so each check sets the next one, and reset clears the
* stops and the save list, so each band sets both again.
foreach band 20k 50k 100k
  if $band eq 50k
    alterparam mid_start = 1
    reset
  end
  if $band eq 100k
    alterparam hi_start = 1
    reset
  end
  save v(biasp) i(vtail_probe) v(xmaster.xreplica.tail1) v(xmaster.xreplica.tail2)
  stop when time = 52.05u
  tran 10n 202.1u 0 10n
  let half = 10u
  let lag = 30u
  repeat 76
    let now = vecmax(time)
    source $benches/settled.ctl
    if settled | (now gt 201.9u)
      break
    end
    let check = now + 2u
    stop when time = $&check
    resume
  end
  let t_end = vecmax(time)
  let t_hold = t_end - 20u
  meas tran biasp_$band avg v(biasp) from=t_hold to=t_end
  meas tran replica_tail1_$band avg v(xmaster.xreplica.tail1) from=t_hold to=t_end
  meas tran replica_tail2_$band avg v(xmaster.xreplica.tail2) from=t_hold to=t_end
  let t_end_us = t_end * 1e6
  echo "t_end_{$band}_us = $&t_end_us"
  wrdata f0_tail_{$band}.dat i(vtail_probe)
end

* the held filter saves every node
delete all
shell sh $ROOT/benches/held_deck.sh $ROOT
source held.cir
* tail headroom
* VSD less VDSsat at each band's held bias, smallest over the 18 filter tails, the four diode units and
* both replica tails. The replica's tail nodes are their means over the held window of the master's run,
* and their VDSsat is the filter tails' at the same BIASP, since the device and its gate are the same.
setplot tran3
let hold = vector(3)
let hold[0] = tran1.biasp_20k
let hold[1] = tran2.biasp_50k
let hold[2] = tran3.biasp_100k
let replica_tail = vector(6)
let replica_tail[0] = tran1.replica_tail1_20k
let replica_tail[1] = tran1.replica_tail2_20k
let replica_tail[2] = tran2.replica_tail1_50k
let replica_tail[3] = tran2.replica_tail2_50k
let replica_tail[4] = tran3.replica_tail1_100k
let replica_tail[5] = tran3.replica_tail2_100k
let headroom = vector(3)
let index = 0
* A dot after a variable is read as part of its name, so [0] ends each one.
foreach band 20k 50k 100k
  alter vhold dc = tran3.hold[tran3.index]
  op
  let worst = 1
  foreach section x1 x2 x3.xsection
    foreach cell xinput xdamping xforward1 xforward2 xfeedback1 xfeedback2
      let tail_margin = v(vdd) - v(xheld.$section[0].$cell[0].tail) - @n.xheld.$section[0].$cell[0].xtail.nsg13_lv_pmos[vdss]
      if tail_margin lt worst
        let worst = tail_margin
      end
    end
  end
  let unit_vdss = @n.xheld.x1.xinput.xtail.nsg13_lv_pmos[vdss]
  let diode_margin = v(vdd) - v(biasp_held) - unit_vdss
  if diode_margin lt worst
    let worst = diode_margin
  end
  foreach unit 0 1
    let replica_margin = v(vdd) - tran3.replica_tail[2 * tran3.index + $unit] - unit_vdss
    if replica_margin lt worst
      let worst = replica_margin
    end
  end
  let tran3.headroom[tran3.index] = 1e3 * worst
  ac dec 400 2k 1meg
  wrdata f0_$band[0].dat mag(v(out_held))
  let tran3.index = tran3.index + 1
end
let headroom_20k = tran3.headroom[0]
let headroom_50k = tran3.headroom[1]
let headroom_100k = tran3.headroom[2]
echo "headroom_20k_mv = $&headroom_20k"
echo "headroom_50k_mv = $&headroom_50k"
echo "headroom_100k_mv = $&headroom_100k"
.endc
.end
