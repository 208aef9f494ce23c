* piarxtia offset loop load on the outputs
.param code=8
.param iavg=0
.param vp=0.77
.param vn=0.77
.param vsrep=0.42
.param vvref=1.2

* supply through 1 Ohm, and 20 uA into ibias from a pfet mirror on vdd
VSUP supply 0 {vdd}
RSUP supply vdd 1
IREF pref 0 20u
XPM1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=2
XPM2 ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=2

* the loop and its bias, with outp, outn and srep held at the chain's levels
XBIAS ibias vg vtail vsf vref idc ibt vdd 0 bias
VREF vref 0 {vvref}
XDCOC outp outn srep idc ibt vdd vdd 0 dcoc
VP outp 0 dc {vp} ac 1
VN outn 0 dc {vn}
VS srep 0 {vsrep}

.control
set num_threads=1
op
ac lin 1 1e9 1e9
let admittance = -i(vp)
let load_ff = imag(admittance) / (2 * pi * 1e9) * 1e15
let load_kohm = 1e-3 / real(admittance)
echo "r_load_ff = $&load_ff"
echo "r_load_kohm = $&load_kohm"
.endc
.end
