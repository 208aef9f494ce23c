* piarxtia offset loop reach
.include $ROOT/ip/piarxtia.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/frontend.spice
.include $ROOT/ip/reffilter.spice
.include $ROOT/ip/postamp.spice
.include $ROOT/ip/buffer.spice
.param code=8
.param iavg=0
.param loop=1
.include $ROOT/benches/fixture.spice

* photocurrent, swept through and past the net injection range
IPD vdd pda dc 0

.control
set num_threads=1
save outp outn

* input currents where the closed loop leaves 2 mV at the output, below the range and above it. Each end is
* found on a coarse sweep and read on a fine one about it, because every point of a sweep needs gmin stepping.
dc ipd -150e-6 0 10e-6
let vd = v(outp) - v(outn)
meas dc coarse when vd=-2e-3 cross=1
let from = coarse - 10e-6
let to = coarse + 10e-6
dc ipd $&from $&to 1e-6
let vd = v(outp) - v(outn)
meas dc low when vd=-2e-3 cross=1
let reach_low_ua = low * 1e6
let low_margin = -40 - reach_low_ua
echo "reach_low_ua = $&reach_low_ua"
set low_margin = "$&low_margin"
dc ipd 0 1e-3 20e-6
let vd = v(outp) - v(outn)
meas dc coarse when vd=2e-3 cross=1
let from = coarse - 20e-6
let to = coarse + 20e-6
dc ipd $&from $&to 1e-6
let vd = v(outp) - v(outn)
meas dc high when vd=2e-3 cross=1
let reach_high_ua = high * 1e6
echo "reach_high_ua = $&reach_high_ua"

* the end with less room
let margin = reach_high_ua - 90
if $low_margin < margin
  let margin = $low_margin
end
echo "reach_margin_ua = $&margin"
.endc
.end
