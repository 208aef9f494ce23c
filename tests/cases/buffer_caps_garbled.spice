* buffer caps case: an unreadable value
.subckt buffer vdp vdn vsf outp outn vdd vss
Cw0 outn outp 2.0e-15
Cw1 outp vss fifteen
.ends buffer
