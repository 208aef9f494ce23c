* piarxtia supply power
.include $ROOT/ip/piarxtia.spice
.param code=8
.param loop=1
.include $ROOT/benches/fixture.spice

* 500 MHz square of 20 uA pp about 50 uA, the busiest input
IPD vdd pda pulse(40u 60u 0 80p 80p 920p 2n)

.control
set num_threads=1
tran 10p 40n
meas tran supply_current avg i(vsup) from=10n to=40n
let power_mw = -supply_current * v(supply)[0] * 1e3
echo "power_mw = $&power_mw"
.endc
.end
