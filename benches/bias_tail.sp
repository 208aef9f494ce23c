* piarxtia bias block, post-amplifier tail current
.include $ROOT/ip/piarxtia.spice
.include $ROOT/ip/frontend.spice
.include $ROOT/ip/reffilter.spice
.include $ROOT/ip/postamp.spice
.include $ROOT/ip/buffer.spice
.include $ROOT/ip/dcoc.spice
.param code=8
.param iavg=0
.param loop=1
.include $ROOT/benches/fixture.spice

* average photocurrent
IPD vdd pda {iavg}

.control
set num_threads=1
save xdut.vtail xdut.vref
op

* both tails, each sixteen fingers on vtail
let tail1 = @m.xdut.xpa.xmt1.msky130_fd_pr__nfet_01v8[id] * 1e3
let tail2 = @m.xdut.xpa.xmt2.msky130_fd_pr__nfet_01v8[id] * 1e3
let vtail = v(xdut.vtail)
let vref = v(xdut.vref)
echo "bias_tail_ma = $&tail1"
echo "bias_tail2_ma = $&tail2"
echo "bias_vtail_v = $&vtail"
echo "bias_vref_v = $&vref"
.endc
.end
