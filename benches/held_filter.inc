* a copy of the filter on a held bias, for small-signal analyses at the locked point
vhold biasp_held 0 dc 0.7
vvcm_held vcm_held_src 0 0.45
rvcm_held vcm_held_src vcm_held 1k
vin_held in_held_src 0 dc 0.45 ac 1
rin_held in_held_src in_held 10k
xheld in_held out_held vcm_held biasp_held vdd vss filter
cout_held out_held 0 2p
