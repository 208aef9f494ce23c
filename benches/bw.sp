* piarxtia AC transimpedance
.param code=8
.param loop=1
.param iavg=0
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode at its average current
IPD vdd pda dc {iavg} ac 1

.control
set num_threads=1
ac dec 40 1e6 20e9

* low-frequency level, peak and -3 dB edge
let tz = db(v(outp) - v(outn))
meas ac tz_low find tz at=1e6
meas ac tz_peak max tz
let tz_edge = tz_low - 3
meas ac f3db when tz=tz_edge fall=last
let f3db_mhz = f3db / 1e6
let peaking_db = tz_peak - tz_low

echo "r_tz_low = $&tz_low"
echo "r_f3db_mhz = $&f3db_mhz"
echo "r_peaking_db = $&peaking_db"
.endc
.end
