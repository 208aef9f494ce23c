* piarxtia bias network
.subckt bias ibias vg vtail vsf vref idc ibt vdd vss

* wide-swing reference, 20 uA into the gate of XMR1
XMR1 nr1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ V_GS 0.69 V puts the pin 1 V below vdd at tt
XMR2 ibias vcn nr1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XRCN vdd vcn vss sky130_fd_pr__res_high_po w=0.35 l=59.24 $ 60 kOhm, no loop, so nothing to start
XMCN vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vcn splits the room under ibias between XMR1 and XMR2, at least 0.06 V past V_dsat each over the corners and crossings

* nmos copy into the pfet reference
XMN1 nn1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of XMR1
XMN2 vbp vcn nn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMR2

* wide-swing pfet reference, 2.5 uA a finger
XMP1 np1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 m=8 $ l 0.5, since longer pfets reach |V_T| 1.1 V and starve ss_cold
XMP2 vbp vcp np1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 m=8 $ cascode
XMCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 V more V_SG than XMP2
XMN3 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ uncascoded, vcp has 0.19 V at ss_cold

* CG gate stack, one CG finger on a 16x res_high_po
XMPG vgx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 m=15 $ 37.5 uA, uncascoded for headroom at ss_cold
XMG vgx vgx ng vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.25 ad=1.6 as=1.6 pd=11.58 ps=11.58 $ one finger of XMCGI at its current density
XRG1 ng ng1 vss sky130_fd_pr__res_high_po w=1.41 l=10.372 $ four units in series, the sink's four in parallel
XRG2 ng1 ng2 vss sky130_fd_pr__res_high_po w=1.41 l=10.372
XRG3 ng2 ng3 vss sky130_fd_pr__res_high_po w=1.41 l=10.372
XRG4 ng3 vss vss sky130_fd_pr__res_high_po w=1.41 l=10.372
XRVG vgx vg vss sky130_fd_pr__res_high_po w=0.35 l=1002.163 $ 1 MOhm
XCVG vg vss sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 $ 4 pF, a 40 kHz pole on vg, so bias noise stays below the replica's corner

* tail reference, V_DS copied through a pair finger at vref
XMPT1 npt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 m=24 $ 60 uA, 50 uA for the pair finger and 10 uA for the level shift
XMPT2 tx vcp npt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 m=24 $ cascode
XMTP tx vref stx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of XM1
XMTX stx gt vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ one finger of XMT1
XRVT gt vtail vss sky130_fd_pr__res_high_po w=0.35 l=199.675 $ 200 kOhm

* level shift, tx sits 0.3 V above the tail gate so XMTP stays saturated when vref is high (ff_cold)
XRTS tx gt vss sky130_fd_pr__res_high_po w=0.35 l=28.986 $ 30 kOhm
XCTS tx gt sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF bypass, keeps the loop one-pole above 5 MHz
XMTS gt ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, half of XMR1
XCVT vtail vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF, 0.8 MHz

* follower sink reference
XMPF1 npf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 m=20 $ 50 uA
XMPF2 fx vcp npf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 m=20 $ cascode
XMFX fx fx vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ one finger of XMK1, diode V_DS 0.75 V against the sink's 0.78 V at tt
XRVF fx vsf vss sky130_fd_pr__res_high_po w=0.35 l=199.675 $ 200 kOhm
XCVF vsf vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF, 0.8 MHz

* offset loop references
XMPD1 npd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 m=4 $ 10 uA into the loop's injection reference
XMPD2 idc vcp npd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 m=4 $ cascode
XMND1 nnd ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA out of the loop's sense-amplifier reference, an eighth of XMR1
XMND2 ibt vcn nnd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode, at XMR2's current density
.ends bias
