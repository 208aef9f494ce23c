* piarxtia offset-cancellation loop
.subckt dcoc outp outn srep idc ibt dcoc_en vdd vss

* mode, dcoc_en high closes the loop
XMEP enb dcoc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enb dcoc_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense resistors, 47 kOhm a side
XRSP1 outp sp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ short head segment, so only its own end capacitance loads the output (0.7 fF at 1 GHz)
XRSP2 sp gp vss sky130_fd_pr__res_high_po w=0.35 l=30 $ pole with the pair's gates near 1 MHz, 50 times the loop's corner
XRSN1 outn sn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ matched to XRSP1
XRSN2 sn gn vss sky130_fd_pr__res_high_po w=0.35 l=30 $ matched to XRSP2
XMSH gp enb gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ joins the pair's gates in the DC-coupled mode, so the open-loop sense amplifier stays linear and its diode side never starves

* sense amplifier bias from the 2.5 uA that bias sinks at ibt
XMPB ibt ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 $ lvt, since the pfet_01v8 needs 1.2 V of V_SG at ss_cold
XMPT tail ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 0.35 uA tail, sets the loop's corner near 20 kHz with the 8 pF integrator
XMPC vbn ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.17 uA into the cascode bias

* sense pair, eight fingers a side, n-well on vdd
XMS1A na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ 704 um2 a side for 0.58 mV sigma of the pair; the n-well on vdd raises V_T, so the drains keep 0.2 V when hot
XMS1B na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1C na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1D na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1E na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1F na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1G na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1H na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2A y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ matched to XMS1A
XMS2B y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2C y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2D y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2E y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2F y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2G y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2H y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38

* load mirror, wide-swing cascode
XML1A nb na vss vss sky130_fd_pr__nfet_01v8 w=5 l=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 150 um2 a side, 0.39 mV sigma of the mirror
XML1B nb na vss vss sky130_fd_pr__nfet_01v8 w=5 l=15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML2A nc na vss vss sky130_fd_pr__nfet_01v8 w=5 l=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to XML1A
XML2B nc na vss vss sky130_fd_pr__nfet_01v8 w=5 l=15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1 na vbn nb vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the cascodes leave the pair's output conductance alone at y, a DC gain near 500
XMC2 y vbn nc vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow, so vbn sits above a cascode's V_GS by the room that XML1 and XML2 need

* integrator
XCI yz vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pF, within the 10 pF budget
XRZ y yz vss sky130_fd_pr__res_high_po w=0.35 l=66.77 $ 62 kOhm, a zero on the reference filter's 320 kHz pole, keeps the high-pass peaking under 0.7 dB

* injection reference, 10 uA from bias into a degenerated diode
XMNR idc idc nr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 $ lvt and wide, so the integrator reaches the top of the range below the pair's drains at ss_cold
XRNR nr vss vss sky130_fd_pr__res_high_po w=0.69 l=15 $ 7.5 kOhm, 1.7 times 1/gm at 10 uA, so the injection's transconductance follows its current only weakly, and the pair's drains keep 0.25 V at +90 uA when hot

* fixed sink, five copies of the reference
XMNS srep idc ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=40 $ 50 uA, so the net injection reaches -40 uA referred to in
XRNS ns vss vss sky130_fd_pr__res_high_po w=0.69 l=15 m=5

* injection, a copy of the reference driven from the integrator, mirrored five times into srep
XMNV nv y nvs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 $ matched to XMNR
XRNV nvs vss vss sky130_fd_pr__res_high_po w=0.69 l=15 $ matched to XRNR
XMPM nv nv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt, so XMNV keeps its V_DS at ss_cold
XMPI srep nv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5 $ 0 to 140 uA, net -40 to +90 uA with XMNS

* hold switch, the integrator on the reference gate while dcoc_en is low
XMHN y enb idc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the sense current that it carries in the DC-coupled mode moves the gain by at most 0.01 dB
XMHP y dcoc_en idc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, since y sits near 0.6 V

* wire loads, estimated, drop when drawn
CWOP outp vss 2f
CWON outn vss 2f
CWGP gp vss 5f
CWGN gn vss 5f
CWNA na vss 5f
CWY y vss 5f
CWSREP srep vss 10f
.ends dcoc
