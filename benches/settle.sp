* piarxtia settling
.param code=8
.param loop=1
.param iavg=50u
.include $ROOT/ip/piarxtia.spice
.include $ROOT/benches/fixture.spice

* photodiode at its average current
IPD vdd pda dc {iavg}

.control
set num_threads=1
* Build each PWL as a vector, because $& would round the supply to 6 digits. Vectors made after a
* run belong to its plot and vanish with the next run, so each value is echoed before the next run.
* An op takes the sources' DC values and a transient starts from their PWL values at time 0.
let iavg = @ipd[dc]
let vdd0 = @vsup[dc]

* final values from operating points in the receiver mode at each case's photocurrent
let enable_level = @ven[dc]
echo "r_vdd = $&vdd0"
echo "r_final_dcoc_en = $&enable_level"
op
let final = v(outp) - v(outn)
let photocurrent = @ipd[dc]
echo "r_step_final = $&final"
echo "r_step_final_ipd = $&photocurrent"
echo "r_enable_final = $&final"
echo "r_enable_final_ipd = $&photocurrent"
echo "r_power_final = $&final"
echo "r_power_final_ipd = $&photocurrent"
alter ipd dc = 0
op
let final = v(outp) - v(outn)
let photocurrent = @ipd[dc]
echo "r_power_dark_final = $&final"
echo "r_power_dark_final_ipd = $&photocurrent"
alter ipd dc = -40e-6
op
let final = v(outp) - v(outn)
let photocurrent = @ipd[dc]
echo "r_power_low_final = $&final"
echo "r_power_low_final_ipd = $&photocurrent"
alter ipd dc = 90e-6
op
let final = v(outp) - v(outn)
let photocurrent = @ipd[dc]
echo "r_power_high_final = $&final"
echo "r_power_high_final_ipd = $&photocurrent"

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
let step_ipd = step[5]
echo "r_step_at = $&step_at"
echo "r_step_ipd = $&step_ipd"
tran 100n 111u 0 200n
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
let enable_ipd = held[1]
echo "r_enable_at = $&enable_at"
echo "r_enable_ipd = $&enable_ipd"
tran 100n 111u 0 200n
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
let power_ipd = iavg
echo "r_power_at = $&power_at"
echo "r_power_ipd = $&power_ipd"
tran 100n 110u 0 200n
wrdata settle_power.txt v(outp) v(outn)

* the same in the dark and at the ends of the net injection range
let lit = vector(2)
let lit[0] = 0
let lit[1] = 0
alter @ipd[pwl] = lit
let power_dark_at = 0
let power_dark_ipd = lit[1]
echo "r_power_dark_at = $&power_dark_at"
echo "r_power_dark_ipd = $&power_dark_ipd"
tran 100n 110u 0 200n
wrdata settle_power_dark.txt v(outp) v(outn)

let lit = vector(2)
let lit[0] = 0
let lit[1] = -40e-6
alter @ipd[pwl] = lit
let power_low_at = 0
let power_low_ipd = lit[1]
echo "r_power_low_at = $&power_low_at"
echo "r_power_low_ipd = $&power_low_ipd"
tran 100n 110u 0 200n
wrdata settle_power_low.txt v(outp) v(outn)

let lit = vector(2)
let lit[0] = 0
let lit[1] = 90e-6
alter @ipd[pwl] = lit
let power_high_at = 0
let power_high_ipd = lit[1]
echo "r_power_high_at = $&power_high_at"
echo "r_power_high_ipd = $&power_high_ipd"
tran 100n 110u 0 200n
wrdata settle_power_high.txt v(outp) v(outn)
.endc
.end
