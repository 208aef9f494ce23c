* piarxtia degenerated post-amplifier
.subckt postamp vcg vref vtail vdp vdn vdd vss

* pair, drain vdn falls and vdp rises with photocurrent
XM1 vdn vcg s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=16 $ 0.8 mA at gm/ID 15 (12 mS), V_GS 0.71 V, 0.76 V at ss_cold
XM2 vdp vref s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=16 $ matched to XM1
XRS s1 s2 vss sky130_fd_pr__res_high_po w=2.85 l=0.78 $ 230 Ohm, gm (1 + eta) R_S near 1.8 a side so gain drift offsets the load's tc
XCS s1 s2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, zero near the vcg pole
XRL1 vdd vdn vss sky130_fd_pr__res_high_po w=2.85 l=5.442 m=2 $ 382 Ohm in two units interleaved with XRL2, gain 1.6, so the CG load drops less and the tails keep room at the top codes
XRL2 vdd vdp vss sky130_fd_pr__res_high_po w=2.85 l=5.442 m=2 $ matched to XRL1

* tails, one long device a side
XMT1 s1 vtail vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=18.58 ps=18.58 m=16 $ V_dsat 0.14 V at ss_hot, 0.3 V of V_DS at ss_cold
XMT2 s2 vtail vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=18.58 ps=18.58 m=16 $ matched to XMT1

.ends postamp
