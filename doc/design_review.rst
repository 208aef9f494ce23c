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
     - The crossing is a corner of signoff/piarxtia.toml (ss_rlow_hot_lv), so the bw and peaking rows hold there in CI on the extracted core: 1178 MHz when the core was first drawn, 1123 MHz now with the offset loop on the outputs and the repaired layout. ff_cold: 1516 MHz then, 1409 MHz now, no peaking. Worst over the ten crossings in doc/crossings.md (a run before the loop): 1179 MHz, and 0.77 dB of peaking at ss_cold_hv.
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
     - The crossing is a corner of signoff/piarxtia.toml (ff_rhigh_hot_lv), so the zin row holds there in CI on the extracted core: 114.7 Ohm when the core was first drawn, 114.8 Ohm now, 43 % under 200 Ohm.
   * - 16
     - The untrimmed output offset was 58 mV at 3 sigma at tt, about 58 uA at the input.
     - low
     - The trim bench prints the offset referred to the input and logs its largest contributors, each device's output step for 1 mV of threshold or 0.1 % of resistance times the kit's sigma for that instance. Input and replica devices and loads are drawn in common centroid.
     - offset_mismatch at tt on the extracted core: 3 sigma of 31.6 mV over 10 samples when the core was first drawn, 35.8 mV now in the DC-coupled mode with the loop held, about 36 uA at the input. In the receiver mode the loop removes it (finding 17). The contributor log gives 10.4 uA for one sigma, led by the followers (28 % each, overstated because the schematic buffer draws one value for all eight fingers of each), then the fixed legs of the loads and the post-amplifier pair, and 7.2 uA when each finger draws its own value.

Review of the drawn core and the model
--------------------------------------

The front end with frontend and postamp drawn and the model in place was read as netlists, benches, layout script and extracted netlists, and probed at four corners with decks of the reviewer's own. A second check read the GDS and the extracted netlists. Results in this table are from `signoff run signoff/piarxtia.toml`, `signoff run signoff/frontend.toml` and `signoff run signoff/postamp.toml` as `make test` makes them, on the extracted frontend and postamp with bias, reffilter, buffer and dcoc from their schematics, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its result
   * - 17
     - outp - outn follows the average photocurrent (about 50 mV at 50 uA at every corner) and mismatch adds up to 32 mV at 3 sigma, against a signal of plus and minus 10 mV, so a zero-threshold decision sees only ones above about 10 uA.
     - high
     - The offset-cancellation loop, a new leaf dcoc: an lvt pfet sense pair behind 47 kOhm resistors, a cascoded load mirror, an 8 pF integrator with a 62 kOhm zero resistor, and a degenerated V-to-I device mirrored five times into srep, against a fixed sink of 50 uA matched to the injection's reference. A new pin dcoc_en selects the receiver mode (1) or the DC-coupled mode (0), in which the integrator is held on the reference and the net injection is zero. doc/failures.md keeps the six designs that failed on the way.
     - dcoc bench, own rows in CI: residual offset at 0, 25 and 50 uA at most 0.53 mV at every corner (ss_hot, 50 uA; limit 2 mV), a 3 sigma of 1.80 mV over 10 mismatch samples at tt (limit 3 mV), at most 1.14 mV at -40 and +90 uA of input current (limit 2 mV), low corner 12.6 to 35.4 kHz (limit 10 to 50 kHz), sense load 2.88 fF at most (limit 5 fF). The eye about zero (eye bench) is at least 17.91 mV at every corner and 17.51 mV over mismatch, and 17.77 mV with runs of 72 identical digits (cid bench), against 12 mV. The planted fault dcoc_sense_swap (sense inputs swapped) is caught by dcoc_offset.
   * - 18
     - The output common mode runs from 0.506 V (ss_cold) to 1.005 V (ff_cold), and the datasheet gave tt and ss_cold only.
     - medium
     - The op bench prints the output common mode at every corner, and the datasheet gives all six. The limiting amplifier's input must take the range (finding 29).
     - op bench: 0.506 V at ss_cold, 0.765 V at tt, 1.007 V at ff_cold.
   * - 19
     - The fixture returned the photodiode's capacitance to ideal ground. On a moving rail the output moves 0.061 V/V at 100 MHz and 0.58 V/V at 1 GHz, and the datasheet did not say where the cathode goes.
     - medium
     - The cathode goes to vdd, and the fixture puts it there, with the photocurrent drawn from vdd. A filtered photodiode-bias pin was not added.
     - supply bench in the receiver mode with the cathode on vdd, 0 / 50 uA: at tt -39.7 / -39.2 dB at 1 MHz, -47.0 / -47.3 dB at 100 MHz, -13.8 / -13.7 dB at 1 GHz; at ss_hot -44.7 / -44.4, -41.7 / -41.8, -10.4 / -10.3 dB. Own row supply_eye, now at tt and ss_hot: 19.38 mV at tt, 19.59 mV at ss_hot.
   * - 20
     - No bench ran power-up. After vdd and ibias ramp from 0 in 1 us, the front end alone came within 1 mV after 28.2 us at ss_cold, set by the 1 MOhm and 4 pF on vg.
     - medium
     - A settle bench with three transients: the average stepping from 0 to 50 uA, dcoc_en rising at 50 uA, and vdd, ibias, the trim pins and dcoc_en ramping from 0 in 1 us at 50 uA. No precharge of vg was needed.
     - Own row settle (at most 100 us) at every corner in CI: power-up is the slowest, 63.9 us at ss_hot and 33.8 us at ff_cold. The step and the rising mode pin take 13.1 to 32.7 us.
   * - 21
     - The model read the trim pins at half the supply, while the transistors need a 1 within about 0.3 V of vdd.
     - low
     - The model reads each trim pin with a smooth step at vdd - vsg_switch, and dcoc_en at a fraction of vdd, both fitted by the model bench from sweeps of the transistors' pins. The datasheet gives the pin levels. The model bench measured the shift with the pins that are 1 at 1.0 V as 0.12 dB at ss_hot (code 4) and 1.88 dB at ff_cold (code 13), not the review's 0.28 and 0.94 dB, whose conditions the review does not give.
     - model bench, own figures: with those pins at 1.0 V the model differs from the transistors by 0.053 dB at tt, 0.013 dB at ss_hot and 0.225 dB at ff_cold, where one smooth step cannot follow the switches' slow turn-off (`signoff sim signoff/piarxtia.toml model --corner CORNER`). At 1.5 V the transistors keep their gain within 0.001 dB at tt.
   * - 22
     - Each fixed-leg resistor head had one via and one via2 for up to 0.314 mA, s1 and s2 had 2 via2 a side for 0.80 mA, and the post-amplifier's 1.6 mA returned on a 0.29 um met1 strip.
     - high
     - layout/core.py sizes every via array and strap for the largest current of the op runs plus 10 %, at half the kit's 90 C limits. tools/currents.py runs the op bench at the six corners at codes 7 to 15 and writes tests/cases/layout_currents.txt, which names its command and commit.
     - tests/test_layout.py reads both GDS files and that table and checks the resistor heads, s1 and s2 and the vss and vdd straps. On the old GDS it found 32 head failures and the 0.29 um strip. The largest currents are 0.333 mA in a fixed-leg unit (ff_cold, code 15), 1.34 mA through frontend's vdd and vss (ff_cold, code 7) and 0.813 mA a post-amplifier side (ss_hot, code 15).
   * - 23
     - The post-amplifier's MIM covered more of one tail than the other, and s2 carried 6.2 fF more than s1.
     - medium
     - The MIM sits above the tails, off every device and lower metal, and s1 and s2 are mirror-image met3 lines either side of it. The post-amplifier grew from 1257 to 1783 um2.
     - Own row pa_s_match of signoff/postamp.toml (at most 2 fF): 0.72 fF (s1 99.3 fF, s2 100.0 fF). tests/test_layout.py checks that the MIM covers no device.
   * - 24
     - The frontend's CG row centre was 14.6 um from the nearest p-tap (postamp 11.5 um), against the 15 um latch-up limit.
     - medium
     - A p-tap strip under the CG row, and strips under and over the post-amplifier tails.
     - tests/test_layout.py: the farthest nfet diffusion point is 5.85 um from a p-tap in frontend and 9.53 um in postamp (limit 10 um). The tails' 18 um fingers leave postamp 0.47 um of margin.
   * - 25
     - Trim switch bits 2 and 3 were common centroid and bits 0 and 1 were not. The input's CG fingers took both two-finger end diffusions.
     - low
     - Every trim bit is common centroid (bit 0 as two half-width fingers a side, which netgen adds up), and the CG devices are eight four-finger units in ABBA, each on its own diffusion, so input and replica have the same number of end fingers.
     - tests/test_layout.py reads the centroid of every bit and the end fingers from the GDS. LVS of frontend matches in signoff.
   * - 26
     - Figures that named no run (the output common mode at ss_cold, the 87 % current split, the settling of a 2 uA step into the tail loop, the fault's 92.5 to 238 Ohm), and op_sinks_top's reason gave 61.4 dBOhm where the ss corners read 61.49.
     - low
     - The README and the datasheet name a run for every figure or drop it. op_sinks_top's reason gives what the trim bench reads at code 8 at 27 C.
     - Reading: op_sinks_top's reason now says 61.47 dBOhm at ss_hot and ss_cold and 61.40 at ff_rhigh_hot_lv, the trim bench's tz_default27_dbohm in CI.

Review of the plan for the receiver
-----------------------------------

The third version of the plan, which adds the offset loop and the limiting amplifier, was reviewed by reading with hand calculations. Findings 27 to 29 and 31 concern the limiting amplifier, which is not built yet, and stay open. Finding 30 is covered.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its result
   * - 27
     - The sensitivity and bandwidth budgets could not both hold: at ss_hot the front end's noise over a 1.26 GHz chain is about 0.555 uA, 7.8 uA pp at Q = 7.03, and with the amplifier's share and a 1 mV residual about 10 uA against 8 uA.
     - high
     - In the plan: the chain's bandwidth is bounded above as well (0.75 to 1.3 GHz) and the sensitivity budget is 10 uA pp at the worst corner.
     - Open: the limiting amplifier is not built (signoff/pending, limamp).
   * - 28
     - Four or five stages at 2.5 GHz give 1.09 or 0.96 GHz, not 1.5 GHz, and behind the front end's 1178 MHz at ss_rlow_hot_lv the chain falls to about 0.8 GHz.
     - medium
     - In the plan: the amplifier alone at least 1.2 GHz, with 2.8 and 3.1 GHz a stage for four and five stages.
     - Open: the limiting amplifier is not built.
   * - 29
     - No input stage that the plan offered takes 0.51 to 1.0 V of common mode, and with vdd_la 0.36 V under vdd a pfet pair turns off.
     - high
     - In the plan: vdd_la within 50 mV of vdd, and three ways in to be weighed at ss_cold and ff_cold. The output common mode is now printed at every corner (finding 18).
     - Open: the limiting amplifier is not built.
   * - 30
     - In the receiver mode the eye and rxd benches would start the loop on the wrong level, because the PRBS source started at iavg - 10 uA and the operating point centred the loop there.
     - medium
     - The pattern generator (piarxtia/eye.py) holds the photocurrent at its average for the operating point and a 4-bit lead-in, and the eye, supply and cid benches read their windows after it. The loop's own transients are in the settle bench.
     - eye bench, own row eye_zero: 18.89 mV at tt and 50 uA with the loop closed, 17.91 mV worst (ss_rlow_hot_lv, 50 uA).
   * - 31
     - A single-ended CMOS output couples back into in as positive feedback, 0.69 mV at the output per edge through 0.1 fF.
     - medium
     - In the plan: a complementary pair rxd and rxdb routed together, and a bench case with 0.1 fF from each output to in and 1 Ohm between vss and vss_la.
     - Open: the limiting amplifier is not built.

Review of the offset loop
-------------------------

The landed receiver mode, with the offset loop (dcoc) and its mode pin, was read as netlists and benches and probed with decks of the reviewer's own on the extracted frontend and postamp and the schematic bias, reffilter, buffer and dcoc. "Net injection" is the current that the loop must put into srep, referred to the input: the average photocurrent plus the part's offset, which the design takes as -40 to +90 uA. The fixes below were made on the schematics and then drawn. Results in this table are from `signoff run signoff/piarxtia.toml` as `make test` made it at 68e62d6, with every leaf simulated from its extracted layout, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its result
   * - 32
     - The loop's low corner left its 10 to 50 kHz window at the low end of the injection range: 5.82 kHz at ss_hot and 6.25 kHz at ff_rhigh_hot_lv at -40 uA, because the V-to-I device XMNV carried 1.95 uA there, in weak inversion, and its 1/gm swamped the 7.5 kOhm degeneration. The cascode XMC2 kept only 0.046 to 0.06 V past V_dsat there, and the op bench's loop margins left out XMC2 and XMS2.
     - high
     - A fixed sink of 100 uA, ten copies of the 10 uA injection reference, and a ten-times pfet mirror (XMPI, 6 um long), so XMNV runs from 6 to 19 uA over the range, in moderate inversion, on 10 kOhm of degeneration. The load mirror's cascodes are lvt with their gates on the injection reference, which tracks y's lowest level; the narrow diode that biased them (XMB) and its source were removed. The integrator grew to 9.8 pF with a 90 kOhm zero resistor, and the sense pair to twelve fingers a side, for the peaking and the residual over mismatch. A steering pair was weighed and not built (doc/failures.md).
     - dcoc bench, corner from AC at -40, 0, 50 and +90 uA of input current at every corner (own row dcoc_corner, 10 to 50 kHz): 12.29 kHz at ff_rhigh_hot_lv and -40 uA to 41.76 kHz at ff_cold and +90 uA, peaking at most 0.47 dB. op bench, every loop device that carries current at -40, 0, 50 and +90 uA (new own row op_dcoc, at least 0.1 V): 0.130 V at ff_cold. Residual at the range ends (own row dcoc_range, at most 2 mV): 1.23 mV at ff_rhigh_hot_lv and +90 uA, and over the ten mismatch samples at tt, which print it though the row is judged on the nominal netlist, -0.94 to 1.39 mV.
   * - 33
     - Power-up in the dark and at the ends of the range was slower than the bench's case and missed 100 us: 76.7 us in the dark and 135.8 us at -40 uA at ss_hot, because the integrator started at 0 V, below XMNV's threshold.
     - high
     - A start-up hold: XMHR ties the integrator to the injection reference until one finger of the sense bias (XMPR) has charged 1 pF (XCR) to an inverter's threshold, 4.9 to 6.6 us after the supply starts, so the loop begins at its held value. The larger injection of finding 32 also speeds the low end.
     - settle bench, power-up at 50, 0, -40 and +90 uA besides the 0 to 50 uA step and dcoc_en rising (own row settle, at most 100 us): 50.5 us worst, at ff_rhigh_hot_lv and +90 uA; at ss_hot 43.8 us in the dark and 21.3 us at -40 uA.
   * - 34
     - The settle bench took its last sample as the final value, and its rest check accepted a tail that left the final about 1 mV off, so a slow settle could be understated.
     - medium
     - The final value is the output at a receiver-mode operating point at the same condition, and every transient runs 110 us.
     - settle bench, in CI at every corner: each of the six cases is timed against its operating point and must lie within half the 2 mV band over its last 10 us, or the bench fails.
   * - 35
     - The bandwidth and the peakings are read against the level at 1 MHz, which lies on the loop's bump in the receiver mode, and no document named it.
     - low
     - The README and datasheet name it.
     - None: documents only.

The checks that the review found sound were not rerun on the drawn loop. Of the two that it listed as not run, the residual over mismatch at the range ends is in row 32, and a dcoc_en sequence of 1, 0 and 1 at tt and 50 uA (scratch deck on the extracted chain) takes the output to its DC-coupled level, 46.75 mV, within about 2 us of the fall, and back to within 2 mV of zero 20.0 us after the rise, with no step.

The planted fault dcoc_sense_swap (sense inputs swapped) is now judged by dcoc_range, which runs once a corner where dcoc_offset runs three times: the faulty copy reads 180.0 to 192.7 mV at all six corners. The length slip cg_length now changes the bias generator's one-finger copy of the CG device too, which the drawn bias block checks, and zin reads 180.4 to 292.3 Ohm on the faulty copy, outside its 200 Ohm at ten of its twelve runs.
