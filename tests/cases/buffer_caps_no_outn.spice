* buffer caps case: no capacitor on outn
.subckt buffer vdp vdn vsf outp outn vdd vss
Cw1 outp vss 1.5e-14
.ends buffer
