* piarxtia frontend: common-gate input and replica
.subckt frontend in vcg vrep vg trim3 trim2 trim1 trim0 vdd vss

* input stage
XMCGI vcg vg in vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58 m=16 $ 0.6 mA at gm/ID 15.5, gm ro 20, V_GS 0.80 V leaves vg headroom at ss_cold
XRSKI in vss vss sky130_fd_pr__res_high_po w=1.41 l=10.372 m=4 $ sink 667 Ohm: 4kT/R is a sixth of an nfet sink's noise at this headroom
XRFIXI vdd vcg vss sky130_fd_pr__res_high_po w=1.41 l=4.716 $ fixed leg 2 Rmin = 1.36 kOhm

* input load trim, G(c) = Gmax (1 - c/30)
XMSW0I nb0i trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ R_on 2 % of its branch at ss_hot
XRB0I nb0i vcg vss sky130_fd_pr__res_high_po w=0.69 l=42.277 $ LSB 30 Rmin = 20.5 kOhm
XMSW1I nb1i trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=2 $ switch scaled with its branch
XRB1I nb1i vcg vss sky130_fd_pr__res_high_po w=0.69 l=20.589 $ 10.2 kOhm
XMSW2I nb2i trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=4 $ switch scaled with its branch
XRB2I nb2i vcg vss sky130_fd_pr__res_high_po w=0.69 l=9.746 $ 5.1 kOhm
XMSW3I nb3i trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=8 $ switch scaled with its branch
XRB3I nb3i vcg vss sky130_fd_pr__res_high_po w=0.69 l=4.324 $ MSB 2.56 kOhm

* replica stage, same devices, source left to its own sink
XMCGR vrep vg srep vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58 m=16 $ matched to XMCGI
XRSKR srep vss vss sky130_fd_pr__res_high_po w=1.41 l=10.372 m=4 $ matched to XRSKI
XRFIXR vdd vrep vss sky130_fd_pr__res_high_po w=1.41 l=4.716 $ matched to XRFIXI

* replica load trim
XMSW0R nb0r trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB0R nb0r vrep vss sky130_fd_pr__res_high_po w=0.69 l=42.277
XMSW1R nb1r trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=2
XRB1R nb1r vrep vss sky130_fd_pr__res_high_po w=0.69 l=20.589
XMSW2R nb2r trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=4
XRB2R nb2r vrep vss sky130_fd_pr__res_high_po w=0.69 l=9.746
XMSW3R nb3r trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=8
XRB3R nb3r vrep vss sky130_fd_pr__res_high_po w=0.69 l=4.324

* gate decoupling
XCVG vg vss sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 $ 4 pF, with the bias block's 1 MOhm a 40 kHz pole on vg

* wire loads, estimated, drop when drawn
CWIN in vss 10f
CWCG vcg vss 15f
CWREP vrep vss 10f
CWVG vg vss 5f
.ends frontend
