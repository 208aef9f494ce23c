* piarxtia follower gain
.include $ROOT/ip/piarxtia.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/frontend.spice
.include $ROOT/ip/reffilter.spice
.include $ROOT/ip/postamp.spice
.include $ROOT/ip/dcoc.spice
.param code=8
.param iavg=0
.param loop=1
.include $ROOT/benches/fixture.spice

* photodiode at its average current, small signal on top
IPD vdd pda dc {iavg} ac 1

.control
set num_threads=1
save outp xdut.vdp

* output level
op
let outp_v = v(outp)
echo "bf_outp_v = $&outp_v"

ac dec 20 1e6 10e9

* outp over vdp, low and at the chain's 1 GHz
let gain = mag(v(outp) / v(xdut.vdp))
meas ac gain_low find gain at=1e6
meas ac gain_high find gain at=1e9
echo "bf_gain = $&gain_low"
echo "bf_gain_1g = $&gain_high"
.endc
.end
