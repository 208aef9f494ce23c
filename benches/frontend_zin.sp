* piarxtia frontend DC input impedance
.include $ROOT/ip/bias.spice
.include $ROOT/ip/reffilter.spice
.include $ROOT/ip/postamp.spice
.include $ROOT/ip/buffer.spice
.include $ROOT/ip/dcoc.spice
.param code=8

* supply through 1 Ohm
VSUP supply 0 {vdd}
RSUP supply vdd 1

* 20 uA into ibias from a pfet mirror on vdd
IREF pref 0 20u
XPM1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=2
XPM2 ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=2

* static trim pins through 1 kOhm
VT3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 t0 0 {vdd*(code-2*floor(code/2))}
RT3 t3 trim3 1k
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k

* photocurrent into in, plus the sweep step
IIN 0 in {iin}
ISTEP 0 in 0

XFE in vcg vrep srep vg trim3 trim2 trim1 trim0 vdd 0 frontend

* the chain behind the input stage, so vcg and vrep see the post-amplifier and srep the offset loop
XBIAS ibias vg vtail vsf vref idc ibt vdd 0 bias
XRF vrep vref vdd 0 reffilter
XPA vcg vref vtail vdp vdn vdd 0 postamp
XBUF vdp vdn vsf outp outn vdd 0 buffer
XDCOC outp outn srep idc ibt vdd vdd 0 dcoc
CLP outp 0 120f
CLN outn 0 120f

.control
set num_threads=1
save v(in)
dc ISTEP -1u 1u 1u
let fe_zin = (v(in)[2] - v(in)[0]) / 2e-6
echo "fe_zin_dc_ohm = $&fe_zin"
.endc
.end
