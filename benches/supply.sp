* piarxtia supply rejection
.param code=8
.param loop=1
.param iavg=0
.param ilow={iavg-10u} ihigh={iavg+10u}
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode: iavg in the AC run, and in the eye iavg for 4 ns followed by 24 warm-up bits and a PRBS7 period at 1 Gb/s, 20 uA pp about iavg
.include $ROOT/benches/prbs7.spice

* KLU solves the extracted chain's matrix about 12 % faster than Sparse, with the same eye at ss_hot and tt
.option klu
.control
set num_threads=1

* differential output per volt on vdd
alter @vsup[acmag] = 1
ac dec 40 1e6 1e9
let gain = db((v(outp) - v(outn)) / v(vdd))
meas ac supply_gain max gain
meas ac supply_1meg find gain at=1e6
meas ac supply_100meg find gain at=1e8
meas ac supply_1g find gain at=1e9
echo "r_supply_gain = $&supply_gain"
echo "r_supply_1meg = $&supply_1meg"
echo "r_supply_100meg = $&supply_100meg"
echo "r_supply_1g = $&supply_1g"

* eye with a 10 mV step on the supply at 51 ns, 23 bits into the period that is read
* Build the PWL as a vector, because $& would round the supply to 6 digits.
let vdd0 = @vsup[dc]
let steps = vector(6)
let steps[0] = 0
let steps[1] = vdd0
let steps[2] = 5.1e-08
let steps[3] = vdd0
let steps[4] = 5.108e-08
let steps[5] = vdd0 + 0.01
alter @vsup[pwl] = steps
* steps of at most 40 ps, a 25th of a bit: at ff_cold and 50 uA the eye read within 0.002 mV of a 5 ps run
tran 2p 155n 0 40p
wrdata supply_eye.txt v(outp) v(outn)
echo "r_done = 1"
.endc
.end
