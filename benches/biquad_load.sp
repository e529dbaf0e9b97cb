gm_cell gate and drain load on the biquad nodes at the 100 kHz bias

* unit tail current for gm_u on the 100 kHz band
.param iu=239.3n
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.45

ib biasp 0 {4*iu}
xd1 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd4 biasp biasp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* band-pass node: four outputs with quiet inputs, four gates with held outputs
vbp bp 0 dc 0.45 ac 1
vheld held 0 0.45
xinput vcm vcm bp biasp vdd vss gm_cell
xdamping vcm vcm bp biasp vdd vss gm_cell
xfeedback1 vcm vcm bp biasp vdd vss gm_cell
xfeedback2 vcm vcm bp biasp vdd vss gm_cell
xdampgate vcm bp held biasp vdd vss gm_cell
xforward1 bp vcm held biasp vdd vss gm_cell
xforward2 bp vcm held biasp vdd vss gm_cell
xnext bp vcm held biasp vdd vss gm_cell

* low-pass node: two outputs, two gates
vlp lp 0 dc 0.45 ac 1
xforward3 vcm vcm lp biasp vdd vss gm_cell
xforward4 vcm vcm lp biasp vdd vss gm_cell
xfeedback3 vcm lp held biasp vdd vss gm_cell
xfeedback4 vcm lp held biasp vdd vss gm_cell

* one gate alone
vgate gate 0 dc 0.45 ac 1
xgate gate vcm held biasp vdd vss gm_cell

.control
set num_threads=1
ac lin 1 100k 100k
let cbp_ff = -imag(i(vbp))/(2*pi*100e3)*1e15
let clp_ff = -imag(i(vlp))/(2*pi*100e3)*1e15
let cgate_ff = -imag(i(vgate))/(2*pi*100e3)*1e15
print cbp_ff clp_ff cgate_ff
.endc
.end
