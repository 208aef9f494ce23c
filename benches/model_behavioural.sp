* piarxtia model against the fixture
.param code=8
.param loop=1
.param iavg=0
.include $ROOT/model/piarxtia.spice
.include $ROOT/benches/fixture.spice
IPD vdd pda dc {iavg} ac 1

.control
set num_threads=1

* transimpedance
ac dec 20 1e6 20e9
let vd = v(outp) - v(outn)
wrdata model_va_ac.txt vd

* input-referred noise density
noise v(outp, outn) ipd dec 20 1e4 20e9
setplot noise1
wrdata model_va_noise.txt inoise_spectrum onoise_spectrum

* the offset loop's low corner
ac dec 20 100 1e7
let vd = v(outp) - v(outn)
wrdata model_va_lf.txt vd

* DC levels in the dark, and the supply current less the bias mirror's
alter ipd dc = 0
op
let vocm = (v(outp) + v(outn)) / 2
let residual = v(outp) - v(outn)
let mirror = abs(@m.xpm1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xpm2.msky130_fd_pr__pfet_01v8[id])
let idd = -i(vsup) - mirror
echo "r_vin = $&v(in)"
echo "r_vocm = $&vocm"
echo "r_residual = $&residual"
echo "r_idd = $&idd"

* output offset in the DC-coupled mode
alter ven dc = 0
op
let voff = v(outp) - v(outn)
echo "r_voff = $&voff"
.endc
.end
