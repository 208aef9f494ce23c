* piarxtia operating point
.param code=8
.param loop=1
.param iavg=0
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode, dark
IPD vdd pda dc {iavg}

.control
set num_threads=1
op
echo "r_vin = $&v(in)"
let vocm = (v(outp) + v(outn)) / 2
echo "r_vocm = $&vocm"

* room for the pfet that feeds ibias, and for its mirror device
let headroom = v(vdd) - v(ibias)
echo "r_ibias_headroom = $&headroom"
let mirror = v(vdd) - v(ibias) - abs(@m.xpm2.msky130_fd_pr__pfet_01v8[vdsat])
echo "r_mirror_margin = $&mirror"

* every device, for the saturation margins
show m : vgs vds vdsat id
.endc
.end
