* piarxtia output source followers
.subckt buffer vdp vdn vsf outp outn vdd vss
XMF1 vdd vdp outp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58 m=8 $ 0.5 mA at gm/ID 15, V_GS 0.78 V at ss_cold keeps outp above 0.4 V
XMF2 vdd vdn outn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58 m=8 $ matched to XMF1
XMK1 outp vsf vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=9.58 ps=9.58 m=10 $ 0.5 mA sink, V_dsat 0.13 V at tt
XMK2 outn vsf vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=9.58 ps=9.58 m=10 $ matched to XMK1
.ends buffer
