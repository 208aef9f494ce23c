Design review
=============

The plan of piarxtia was reviewed before design work began, by reading it against the specification and working concrete cases through it. The table keeps each finding, what was done about it, and the run that covers it. Results in this first table are from the first cut's schematic with estimated wire loads, in the runs named, and later changes are in the second table. Where the first cut departs from the fix that the review asked for, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its result
   * - 1
     - The CG gate stack could not hold the input at 0.40 V. A sink copy sized into triode left the real sink in triode at every corner, the CG current gain fell to 0.7 to 0.9, and at ff_cold the trim ran out of range.
     - high
     - The CG copy's source sits on a res_high_po, so v(in) follows the resistor corner (0.40 V at tt, 0.38 V at ff_cold, 0.48 V at ss_hot). No node is set by two saturated sources in series. The first cut goes further and makes the sink itself a res_high_po, the same units as the copy's resistor, because an nfet sink missed the noise limit (doc/failures.md).
     - op bench at all four corners prints v(in) and the smallest V_DS - V_dsat of the signal path. trim at ff_cold picks code 13 of 15 and lands at 60.5 dBOhm.
   * - 2
     - The noise budget left out the post-amplifier's tail noise, R_S and R_L, and the total reached 0.59 to 0.69 uA at ss_hot.
     - high
     - Post-amplifier at 0.8 mA a side with the tail noise budgeted. In simulation the nfet CG sink itself was the larger problem, because the kit's drain noise is about twice 4kT gm, so the sink became a res_high_po. The lvt pair and a lower load drop give the tails 0.24 V at ss_cold.
     - noise bench with a per-device summary: 0.37 uA at tt, 0.44 uA at ss_hot, against 0.6 uA. The tails give 0.029 uA^2 of 0.134 at tt, the sink resistor 0.025.
   * - 3
     - Bandwidth was budgeted with capacitances that were too low and a root-sum-square of poles, 0.68 GHz at ss_hot extracted against 700 MHz.
     - high
     - Poles solved by simulation with operating-point capacitances and estimated wire loads. The lower load drop of finding 4 also lowered R_L to 333 Ohm.
     - bw bench, schematic, at the trimmed code: 1.07 GHz at tt, 1.16 GHz at ss_hot, 0.95 GHz at ff_cold, no peaking (first cut). The retuned circuit on the extracted core is in finding 10 below.
   * - 4
     - The gain partition ignored the pair's body effect, the trim moved up, and at ss_cold the load drop left the tails 0.1 V.
     - medium
     - The lvt pair needed more V_GS than planned (0.76 V at ss_cold at 64 um), so the load drop was cut to 0.56 V at code 8 and the gain moved into the load (930 Ohm). Code 8 reads 59.9 dBOhm at tt, centred in the trim window.
     - trim at every corner prints the code (8 at tt, 3 at ss, 13 at ff). op at ss_cold at the trimmed code: tails 0.25 V from saturation.
   * - 5
     - A cascoded nmos diode at ibias needs about 1.85 V at ss_cold, and the bench's ideal source hid it.
     - medium
     - Wide-swing cascoded reference with the pin at the gate of the bottom device (0.69 V at tt, 0.74 V at ss_cold). Every bench feeds ibias from a pfet_01v8 mirror on vdd.
     - op bench prints vdd - v(ibias) and the mirror's own margin: 0.88 V and 0.71 V at ss_cold, against 0.3 V.
   * - 6
     - The trim procedure could not refuse a reading, so a halved reading shipped code 15 and swapped outputs passed at code 8.
     - medium
     - piarxtia/trim.py raises for a reading that is not finite, a slope that is not positive, a default figure outside 56.5 to 62.8 dBOhm, and a final figure more than half a step plus 0.1 dB from target.
     - tests/test_trim.py on a known-answer network with halved, doubled, negated, missing and out-of-range readings and exact codes 0, 8 and 15 (pytest, 104 cases pass).
   * - 7
     - Tails and follower sinks had only 0.15 to 0.24 V at ss_cold, too little for cascoded mirrors.
     - medium
     - Tails and follower sinks are single long devices at V_dsat of at most 0.15 V. The tail copy sits under a pair finger gated by vref, so it has the tail's V_DS. The follower-sink copy is diode-connected, which matches the sink's V_DS at tt (0.75 V against 0.78 V) but not at the supply extremes, where the sink sits between 0.54 V (ss_cold) and 1.03 V (ff_cold) so it carries 3.6 % less and 3.3 % more than ten times the copy's current. Only bias legs are cascoded.
     - op at ss_cold at the trimmed code: sinks and tails at least 0.25 V from saturation (own row op_sinks, at least 0.1 V, met at all four corners). eye at ss_cold.
   * - 8
     - With the reference capacitor on vss, a 10 mV vdd step moved vcg and not vref, about 15 mV at the output, more than the eye.
     - low
     - The reference capacitor returns to vdd. vcg follows vdd by 0.92, not fully, so a small residue remains (doc/failures.md).
     - supply bench at tt: eye with a 10 mV vdd step 18.9 mV against 19.6 mV without (own row supply_eye, at least 12 mV, met). Differential output per volt of supply: about -23 dB at 1 MHz, -5.6 dB at 1 GHz.
   * - 9
     - At ff_cold a closed trim switch sees V_SG of 1.98 V, past the 1.95 V for which the pfet_01v8 model is stated.
     - low
     - No change. 1.98 V is the specification's supply limit and the switch is the specified device.
     - op at ff_cold prints the largest |V_GS|: 1.97 V.

Review of the first cut
-----------------------

The first cut was then read as netlists and benches and run at crossings of the corners that the sign-off set does not pair (slow devices with low resistors, fast devices hot at low supply), with the wire loads raised to what a layout of its sizes adds. The table keeps those findings and the runs that now cover them. "Extracted" figures are from signoff on the drawn frontend and postamp with bias, reference filter and buffer as schematics, in `signoff run signoff/piarxtia.toml` (the crossings in `make crossings`). "Drawn loads" means the schematic with vcg and vrep at 40 fF, in at 30 fF, s1 and s2 at 30 fF, vdp and vdn at 20 fF, which was used to settle the circuit before the layout existed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its result
   * - 10
     - Bandwidth at ss, 125 C, 1.62 V with low resistors, where the trim picks code 13: 753 MHz on the schematic and 672 MHz with drawn loads. At ff_cold the drawn loads took 947 MHz to 809 MHz.
     - high
     - A 0.5 pF cap_mim_m3_1 across the degeneration resistor puts a zero near the vcg pole, together with the smaller switches of finding 11. With drawn loads the crossing gave 1174 MHz on the schematic before the layout was drawn.
     - The crossing is a corner of signoff/piarxtia.toml (ss_rlow_hot_lv), so the bw and peaking rows hold there in CI on the extracted core: 1178 MHz. ff_cold: 1516 MHz, no peaking. Worst over the ten crossings in doc/crossings.md: 1179 MHz, and 0.77 dB of peaking at ss_cold_hv.
   * - 11
     - Every open trim branch hangs its switch's drain on vcg behind its resistor. The switches were sized for 2 % of their branch, and at code 13 the open branches added about 60 fF.
     - medium
     - Switch fingers of 3.2 um instead of 8 um, 5 % of their branch at ss_hot. The drift of the trimmed figure between the hot and cold ends of the slow process grew from 0.23 dB to 0.28 dB, less than the 0.1 dB that the plan allows.
     - bw at ss_rlow_hot_lv (above); tz_trimmed at every corner and crossing stays within 59.6 to 60.4 dBOhm.
   * - 12
     - At the slow crossing the tails kept 0.117 V at code 13 and 0.043 V at code 15, a code that a part reading 56.5 to 57.5 dBOhm at code 8 is given.
     - medium
     - Gain moved from the CG load into the post-amplifier: every load resistor is 0.85 times its old value and the post-amplifier load rose from 333 to 382 Ohm. The trim window is unchanged.
     - Own row op_sinks_top (at least 0.1 V at codes 13 to 15) at ss_rlow_hot_lv and ff_cold in CI: 0.136 V at code 15 at ss_rlow_hot_lv. The op bench prints each top code's figure at every corner.
   * - 13
     - At ff_cold the pair finger XMTP of the tail reference was in triode, because its drain is the tail gate and vref is high. The op bench left the bias devices out.
     - low
     - A narrower XMTP starved the tails at the slow crossing (doc/failures.md). XMTP stays one exact pair finger, and a 30 kOhm level shift with a 10 uA sink and a 1 pF bypass holds its drain 0.3 V above the tail gate. The cascode diode of the wide-swing reference was lengthened so that XMR1 and XMR2 share the room under ibias at every corner.
     - The op bench prints the tightest bias device. Own row op_bias (at least 0.03 V past V_dsat for every bias device that carries current) at every corner in CI; at least 0.059 V over the crossings. XMTP keeps 0.14 V at ff_cold.
   * - 14
     - vref follows vdd through its 5 pF while vcg follows by a factor below 1 and lags above its pole: -23 dB per volt of supply at 1 MHz and -5.6 dB at 1 GHz.
     - medium
     - 47 fF of the reference capacitance now returns to vss, so vref follows vdd by 0.985, as vcg does between dark and 50 uA. The phase lag of vcg above 100 MHz cannot be matched by a ratio of capacitors and remains.
     - supply bench at tt, 0 / 50 uA, differential output per volt of supply at 1 MHz, 100 MHz and 1 GHz. Retuned circuit before the split, drawn loads: -34.8 / -43.6, -21.1 / -21.6, -1.7 / -2.0 dB. After it, drawn loads: -42.4 / -45.0, -21.4 / -21.7, -1.7 / -2.0 dB. After it, extracted: -42.0 / -43.9, -24.1 / -24.5, -4.0 / -4.4 dB. The eye with a 10 mV vdd step (own row supply_eye) loses less than 0.2 mV.
   * - 15
     - \|Zin\| reached 164 Ohm at ff, 125 C, 1.62 V with high resistors.
     - medium
     - The load term grew there: the CG device had gm r_o of 9 at 0.55 V of V_DS, so g_ds R_D (0.79) almost doubled 1/(gm + gmb). The CG device and its gate-stack copy are now 0.25 um long.
     - The crossing is a corner of signoff/piarxtia.toml (ff_rhigh_hot_lv), so the zin row holds there in CI on the extracted core: 114.7 Ohm, 43 % under 200 Ohm.
   * - 16
     - The untrimmed output offset was 58 mV at 3 sigma at tt, about 58 uA at the input.
     - low
     - The trim bench prints the offset referred to the input and logs its largest contributors, each device's output step for 1 mV of threshold or 0.1 % of resistance times the kit's sigma for that instance. Input and replica devices and loads are drawn in common centroid.
     - offset_mismatch at tt on the extracted core: 3 sigma of 31.6 mV over 10 samples, about 31 uA at the input. The contributor log gives 10.3 uA for one sigma, led by the followers (28 % each, overstated because the schematic buffer draws one value for all eight fingers of each), then the fixed legs of the loads and the post-amplifier pair, and 7.2 uA when each finger draws its own value.
