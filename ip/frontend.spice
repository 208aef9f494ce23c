* piarxtia frontend: common-gate input and replica
.subckt frontend in vcg vrep srep vg trim3 trim2 trim1 trim0 vdd vss

* input stage
XMCGI vcg vg in vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.25 ad=1.6 as=1.6 pd=6.08 ps=6.08 m=16 $ 0.6 mA at gm/ID 15, 0.25 um for gm ro near 58, so the load adds little to Zin when hot at low V_DS
XRSKI in vss vss sky130_fd_pr__res_high_po w=1.41 l=10.372 m=4 $ sink 667 Ohm: 4kT/R is a sixth of an nfet sink's noise at this headroom
XRFIXI vdd vcg vss sky130_fd_pr__res_high_po w=1.41 l=8.861 m=2 $ fixed leg 2 Rmin = 1.16 kOhm, two units so input and replica legs interleave

* input load trim, G(c) = Gmax (1 - c/30)
XMSW0I nb0i trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ R_on 5 % of its branch at ss_hot, so its drain adds little to vcg
XRB0I nb0i vcg vss sky130_fd_pr__res_high_po w=0.69 l=35.768 $ LSB 30 Rmin = 17.4 kOhm
XMSW1I nb1i trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 m=2 $ switch scaled with its branch
XRB1I nb1i vcg vss sky130_fd_pr__res_high_po w=0.69 l=17.333 $ 8.7 kOhm
XMSW2I nb2i trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 m=4 $ switch scaled with its branch
XRB2I nb2i vcg vss sky130_fd_pr__res_high_po w=0.69 l=8.117 $ 4.35 kOhm
XMSW3I nb3i trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 m=8 $ switch scaled with its branch
XRB3I nb3i vcg vss sky130_fd_pr__res_high_po w=0.69 l=3.508 $ MSB 2.18 kOhm

* replica stage, same devices, source left to its own sink
XMCGR vrep vg srep vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.25 ad=1.6 as=1.6 pd=6.08 ps=6.08 m=16 $ matched to XMCGI
XRSKR srep vss vss sky130_fd_pr__res_high_po w=1.41 l=10.372 m=4 $ matched to XRSKI
XRFIXR vdd vrep vss sky130_fd_pr__res_high_po w=1.41 l=8.861 m=2 $ matched to XRFIXI

* replica load trim
XMSW0R nb0r trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
XRB0R nb0r vrep vss sky130_fd_pr__res_high_po w=0.69 l=35.768
XMSW1R nb1r trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 m=2
XRB1R nb1r vrep vss sky130_fd_pr__res_high_po w=0.69 l=17.333
XMSW2R nb2r trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 m=4
XRB2R nb2r vrep vss sky130_fd_pr__res_high_po w=0.69 l=8.117
XMSW3R nb3r trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 m=8
XRB3R nb3r vrep vss sky130_fd_pr__res_high_po w=0.69 l=3.508

.ends frontend
