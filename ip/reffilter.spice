* piarxtia reference filter
.subckt reffilter vrep vref vdd vss
XRREF vrep vref vss sky130_fd_pr__res_high_po w=0.35 l=99.364 $ 100 kOhm
XCREF vref vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vdd, so vref follows vdd above 320 kHz as vcg does

* wire loads, estimated, drop when drawn
CWREF vref vss 5f
.ends reffilter
