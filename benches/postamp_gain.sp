* piarxtia post-amplifier DC gain
.include $ROOT/ip/piarxtia.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/frontend.spice
.include $ROOT/ip/reffilter.spice
.include $ROOT/ip/buffer.spice
.include $ROOT/ip/dcoc.spice
.param code=8
.param iavg=0
* DC-coupled mode, because the closed loop would cancel the step
.param loop=0
.include $ROOT/benches/fixture.spice

* average photocurrent, plus a 2 uA step that moves vcg alone
IPD vdd pda {iavg}
ISTEP 0 pda 0

.control
set num_threads=1
save xdut.vcg xdut.vref xdut.vdp xdut.vdn
dc ISTEP 0 2u 1u
let vin = v(xdut.vcg) - v(xdut.vref)
let vout = v(xdut.vdp) - v(xdut.vdn)
let pa_gain = (vout[2] - vout[0]) / (vin[2] - vin[0])
let vcg_v = v(xdut.vcg)[0]
let vref_v = v(xdut.vref)[0]
echo "pa_gain = $&pa_gain"
echo "pa_vcg_v = $&vcg_v"
echo "pa_vref_v = $&vref_v"
.endc
.end
