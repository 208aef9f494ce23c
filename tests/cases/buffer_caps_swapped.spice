* buffer caps case: outp 23.5 fF, outn 20.0 fF
.subckt buffer vdp vdn vsf outp outn vdd vss
Cw0 outn outp 2.0e-15
Cw1 outn vss 1.5e-14
Cw2 outn vdd 3f
Cw3 outp vss 21.5f
.ends buffer
