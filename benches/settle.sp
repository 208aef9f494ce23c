* piarxtia settling
.param code=8
.param loop=1
.param iavg=50u
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode at its average current, from 0 in the first run
IPD vdd pda dc {iavg}

.control
set num_threads=1
* Build each PWL as a vector, because $& would round the supply to 6 digits. Vectors made after a
* run belong to its plot and vanish with the next run, so each event time is echoed before its run.
let iavg = @ipd[dc]
let vdd0 = @vsup[dc]

* average photocurrent steps from 0 at 1 us, loop closed
let step = vector(6)
let step[0] = 0
let step[1] = 0
let step[2] = 1e-06
let step[3] = 0
let step[4] = 1.001e-06
let step[5] = iavg
alter @ipd[pwl] = step
let step_at = step[2]
echo "r_step_at = $&step_at"
tran 10n 200u 0 50n
wrdata settle_step.txt v(outp) v(outn)

* dcoc_en rises at 1 us from the DC-coupled operating point
let held = vector(2)
let held[0] = 0
let held[1] = iavg
alter @ipd[pwl] = held
let rise = vector(6)
let rise[0] = 0
let rise[1] = 0
let rise[2] = 1e-06
let rise[3] = 0
let rise[4] = 1.001e-06
let rise[5] = vdd0
alter @ven[pwl] = rise
let enable_at = rise[2]
echo "r_enable_at = $&enable_at"
tran 10n 200u 0 50n
wrdata settle_enable.txt v(outp) v(outn)

* vdd, the 20 uA reference, the trim pins and dcoc_en ramp together from 0 in 1 us
let ramp = vector(4)
let ramp[0] = 0
let ramp[1] = 0
let ramp[2] = 1e-06
let ramp[3] = vdd0
alter @vsup[pwl] = ramp
alter @ven[pwl] = ramp
let ramp[3] = @iref[dc]
alter @iref[pwl] = ramp
let ramp[3] = @vt3[dc]
alter @vt3[pwl] = ramp
let ramp[3] = @vt2[dc]
alter @vt2[pwl] = ramp
let ramp[3] = @vt1[dc]
alter @vt1[pwl] = ramp
let ramp[3] = @vt0[dc]
alter @vt0[pwl] = ramp
let power_at = ramp[0]
echo "r_power_at = $&power_at"
tran 10n 200u 0 50n
wrdata settle_power.txt v(outp) v(outn)
.endc
.end
