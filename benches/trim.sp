* piarxtia trim reading
.param code=8
.param loop=0
.param iavg=10u
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode, dc
IPD vdd pda dc {iavg}

.control
set num_threads=1
op
let vdiff = v(outp) - v(outn)
echo "r_vdiff = $&vdiff"
.endc
.end
