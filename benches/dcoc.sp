* piarxtia offset loop
.param code=8
.param loop=1
.param iavg=0
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode at its average current
IPD vdd pda dc {iavg} ac 1

.control
set num_threads=1
let average = @ipd[dc]

* residual offset after dcoc_en rises at 2 us from the DC-coupled operating point
let high = @ven[dc]
let enable = vector(6)
let enable[0] = 0
let enable[1] = 0
let enable[2] = 2e-6
let enable[3] = 0
let enable[4] = 2.1e-6
let enable[5] = high
alter @ven[pwl] = enable
tran 50n 110u 0 200n
let vd = v(outp) - v(outn)
meas tran held find vd at=1.9e-6
meas tran earlier avg vd from=90e-6 to=100e-6
meas tran final avg vd from=100e-6 to=110e-6
let held_mv = held * 1e3
let offset_signed_mv = final * 1e3
let drift_mv = (final - earlier) * 1e3
echo "r_held_mv = $&held_mv"
echo "r_offset_signed_mv = $&offset_signed_mv"
echo "r_drift_mv = $&drift_mv"

* transimpedance in the receiver mode, for the loop's low corner at both ends and inside the net injection range
alter ipd dc = -40e-6
ac dec 20 100 10e6
let tz = db(v(outp) - v(outn))
wrdata dcoc_ac_minus40.txt tz
alter ipd dc = 0
ac dec 20 100 10e6
let tz = db(v(outp) - v(outn))
wrdata dcoc_ac_0.txt tz
alter ipd dc = 50e-6
ac dec 20 100 10e6
let tz = db(v(outp) - v(outn))
wrdata dcoc_ac_50.txt tz
alter ipd dc = 90e-6
ac dec 20 100 10e6
let tz = db(v(outp) - v(outn))
wrdata dcoc_ac_90.txt tz

* residual at the ends of the net injection range, -40 and +90 uA referred to in
alter ipd dc = -40e-6
op
let range_low_mv = (v(outp) - v(outn)) * 1e3
echo "r_range_low_mv = $&range_low_mv"
alter ipd dc = 90e-6
op
let range_high_mv = (v(outp) - v(outn)) * 1e3
echo "r_range_high_mv = $&range_high_mv"

* the chain's levels in the receiver mode at the bench's own current, which the sense-load deck holds
alter ipd dc = average
op
echo "r_vp = $&v(outp)"
echo "r_vn = $&v(outn)"
echo "r_vsrep = $&v(xdut.srep)"
echo "r_vvref = $&v(xdut.vref)"
echo "r_done = 1"
.endc
.end
