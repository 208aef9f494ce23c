* buffer caps case: outp 20.0 fF, outn 23.5 fF, the postamp's nets ignored
.subckt postamp vcg vref vtail vdp vdn vdd vss
C0 outp vss 50f
.ends postamp
.subckt buffer vdp vdn vsf outp outn vdd vss
X0 vdd vdp outp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
Cw0 outn outp 2.0e-15
Cw1 outp vss 1.5e-14
Cw2 OUTP vdd
+ 3f
Cw3 outn vss 21.5f
Cw4 vdp vdn 4f $ not on either
.ends buffer
