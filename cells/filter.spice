* filter: three band-pass sections in cascade

.subckt filter in out vcm biasp vdd vss
x1 in n1 vcm biasp vdd vss biquad
x2 n1 n2 vcm biasp vdd vss biquad
x3 n2 out vcm biasp vdd vss biquad_out

* wire load estimate
cwire_n1 n1 vss 2f
cwire_n2 n2 vss 2f
.ends filter
