* postamp caps case: s1 35.5 fF, s2 33.0 fF
.subckt frontend in vcg vrep srep vg trim3 trim2 trim1 trim0 vdd vss
C0 s1 vss 50f
.ends frontend
.subckt postamp vcg vref vtail vdp vdn vdd vss
X0 s1 s2 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Cw0 s1 s2 1.0e-14
Cw1 s2 vss 2e-14
Cw2 S2 vdn
+ 3f
Cw3 s1 vss 25.5f
Cw4 vdn vdp 4f $ not on either
.ends postamp
