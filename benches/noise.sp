* piarxtia input-referred noise
.param code=8
.param loop=1
.param iavg=0
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode at its average current
IPD vdd pda dc {iavg} ac 1

.control
set num_threads=1
noise v(outp, outn) ipd dec 40 1e4 1e9 1

* totals, then every contribution for the table by device
setplot noise2
let inoise = inoise_total
let onoise = onoise_total
print all

echo "r_inoise = $&inoise"
echo "r_onoise = $&onoise"
.endc
.end
