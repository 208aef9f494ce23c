* buffer caps case: no buffer subcircuit
.subckt postamp vcg vref vtail vdp vdn vdd vss
Cw0 outn outp 2.0e-15
.ends postamp
