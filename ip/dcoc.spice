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
XMPB ibt ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=17 $ lvt, since the pfet_01v8 needs 1.2 V of V_SG at ss_cold
XMPT tail ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 0.3 uA tail, puts the loop's corner at 12.3 to 41.8 kHz over the corners and the injection range

* sense pair, twelve fingers a side, n-well on vdd
XMS1A na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ 1056 um2 a side for 0.47 mV sigma of the pair; the n-well on vdd raises V_T, so the drains keep 0.14 V past V_dsat at +90 uA when hot
XMS1B na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1C na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1D na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1E na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1F na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1G na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1H na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1I na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1J na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1K na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS1L na gp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2A y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38 $ matched to XMS1A
XMS2B y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2C y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2D y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2E y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2F y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2G y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2H y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2I y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2J y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2K y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
XMS2L y gn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38

* load mirror, wide-swing cascode
XML1A nb na vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 200 um2 a side, 0.34 mV sigma of the mirror
XML1B nb na vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XML2A nc na vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to XML1A
XML2B nc na vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC1 na idc nb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the cascodes leave the pair's output conductance alone at y, a DC gain near 500
XMC2 y idc nc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gates on the injection reference, which tracks the lowest level of y, so XML2 and XMC2 share its room at every corner

* integrator
XCI yz vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF, within the 10 pF budget
XRZ y yz vss sky130_fd_pr__res_high_po w=0.35 l=90 $ 90 kOhm, a zero near 180 kHz under the reference filter's pole (430 kHz at tt), keeps the loop's bump under 0.5 dB above the level at 1 MHz

* injection reference, 10 uA from bias into a degenerated diode
XMNR idc idc nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ lvt, so the integrator reaches the top of the range below the pair's drains at ss_cold
XRNR nr vss vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kOhm, so the loop's corner moves by at most 1.41 times from -40 to +90 uA

* fixed sink, ten copies of the reference
XMNS srep idc ns vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=80 $ 100 uA, so XMNV still carries 6 uA, in moderate inversion, at -40 uA of net injection
XRNS ns vss vss sky130_fd_pr__res_high_po w=0.69 l=20 m=10

* injection, a copy of the reference driven from the integrator, mirrored ten times into srep
XMNV nv y nvs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ matched to XMNR
XRNV nvs vss vss sky130_fd_pr__res_high_po w=0.69 l=20 $ matched to XRNR
XMPM nv nv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt, so XMNV keeps its V_DS at ss_cold; 6 um long, so the mirror's drain difference leaves the held injection within 5 uA
XMPI srep nv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=10 $ 60 to 190 uA, net -40 to +90 uA with XMNS

* hold switch, the integrator on the reference gate while dcoc_en is low
XMHN y enb idc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the sense current that it carries in the DC-coupled mode moves the gain by at most 0.01 dB
XMHP y dcoc_en idc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, since y sits near 0.6 V

* start-up hold, the integrator on the reference until the sense bias has charged XCR
XMPR rdy ibt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of XMPB, 0.15 uA, carries no current once rdy is up
XCR rdy vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF, releases the integrator 4.9 to 6.6 us after the supply starts, once the bias is up
XMRP rst rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, to limit the crossing current while rdy rises slowly
XMRN rst rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHR y rst idc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMHN

.ends dcoc
