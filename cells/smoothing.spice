* Smoothing low-pass between integrator and Mctl
.subckt smoothing vint vctl vss

* 2 MOhm and 0.5 pF, pole about 160 kHz typical and 110 kHz at slow_cold
xr vint vctl vss rhigh w=0.5u l=676u
xc vctl vss cap_cmim w=18.2u l=18.2u
.ends smoothing
