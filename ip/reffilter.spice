* piarxtia reference filter
.subckt reffilter vrep vref vdd vss
XRREF vrep vref vss sky130_fd_pr__res_high_po w=0.35 l=67.38 $ 68 kOhm, 470 kHz with 5 pF at tt, so the pole stays six times above the loop's 50 kHz with high resistors hot
XCREFD vref vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vdd
XCREFS vref vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 47 fF to vss, so vref follows vdd by 0.985 above the corner as vcg does between dark and 50 uA
.ends reffilter
