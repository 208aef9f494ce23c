* piarxtia reference filter corner
.include $ROOT/ip/bias.spice
.include $ROOT/ip/frontend.spice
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

* photodiode dark, its capacitance on the input
CPD in vdd 0.1p

XFE in vcg vrep srep vg trim3 trim2 trim1 trim0 vdd 0 frontend
XRF vrep vref vdd 0 reffilter

* the chain around the filter, so vrep and vref sit at their levels and vref carries its gates
XBIAS ibias vg vtail vsf vref idc ibt vdd 0 bias
XPA vcg vref vtail vdp vdn vdd 0 postamp
XBUF vdp vdn vsf outp outn vdd 0 buffer
XDCOC outp outn srep idc ibt vdd vdd 0 dcoc
CLP outp 0 120f
CLN outn 0 120f

* small-signal drive into vrep; the ratio vref/vrep is the filter's own, whatever the replica's impedance
IDRIVE 0 vrep dc 0 ac 1

.control
set num_threads=1
save v(vrep) v(vref)
ac dec 100 1e3 1e8
let ratio = db(v(vref) / v(vrep))
meas ac rf_low find ratio at=1e3
let rf_edge = rf_low - 3
meas ac rf_corner when ratio=rf_edge fall=1
let rf_corner_khz = rf_corner / 1e3
echo "rf_low_db = $&rf_low"
echo "rf_corner_khz = $&rf_corner_khz"
.endc
.end
