* piarxtia input impedance
.param code=8
.param loop=1
.param iavg=0
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode at its average current
IPD vdd pda dc {iavg} ac 1

.control
set num_threads=1
ac dec 40 1e3 500e6

* impedance into the pin, past the bond wire
let zin = abs(v(in) / i(vpin))
meas ac zin_max max zin
meas ac zin_low find zin at=1e3

echo "r_zin_max = $&zin_max"
echo "r_zin_low = $&zin_low"
.endc
.end
