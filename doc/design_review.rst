Design review
=============

The plan of piarxtia was reviewed before design work began, by reading it against the specification and working concrete cases through it. The table keeps each finding, what was done about it, and the run that covers it. Results are from the schematic (first cut, wire loads estimated) in the runs named. Where the first cut departs from the fix that the review asked for, the row says so.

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
     - bw bench, schematic, at the trimmed code: 1.07 GHz at tt, 1.16 GHz at ss_hot, 0.95 GHz at ff_cold, no peaking. The extracted figure waits for the layout and is pending.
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
