# Design failures

Each entry is a failure met while piarxtia was designed, with its cause and the fix that went into the circuit or the layout. Figures are from ngspice on the schematic, or on the extracted core where the entry says so, at the corner named. The later entries come from runs at the crossings of the corners (doc/crossings.md) and from drawing the core.

## Long pfets starve the bias at ss_cold

The first pfet reference used L = 1 um. Its current source needed V_SG = 1.28 V for 20 uA at tt, so vbp sat at 0.52 V and would have fallen to about 0.2 V at ss_cold, below what the nmos copy under it needs. In this kit |V_T| of pfet_01v8 rises from about 0.65 V at L = 0.15 um to about 1.0 V at L = 0.35 um and above (the gm/ID tables show it). The pfets of the bias block are now L = 0.5 um with 2 um fingers in moderate inversion, so V_SG is 1.07 V at tt and 1.20 V at ss_cold.

## Short pfet copies do not copy

With L = 0.25 um the pfet copies had so little output resistance that the copy feeding the gate stack, at 0.35 V more V_SD than the master, carried 40 % more current, and v(in) rose from 0.42 V to 0.59 V. The fix is L = 0.5 um with the master held at V_SD of about 0.22 V by its wide-swing cascode. The uncascoded copy of the gate stack still carries 4 % to 10 % more than its share over the corners, which moves v(in) by the same fraction and does not change the CG current (see the sink entry below).

## The CG gate stack had no headroom

The DC budget of the piarxtia architecture took V_GS of the common-gate device as 0.76 V at ss_cold. With body effect at V_SB = 0.45 V and 1 mA, a 40 um device needs 0.90 V at tt and 0.97 V at ss_cold, which puts vg at about 1.47 V at ss_cold and leaves the pfet that feeds the gate stack 0.15 V. The CG device is now 80 um at 0.6 mA (gm/ID 15.5, V_GS 0.80 V at tt, 0.88 V at ss_cold) and v(in) is 0.40 V at tt, so the feeding pfet keeps 0.29 V at ss_cold.

## The lvt pair and the load drop did not fit at ss_cold

The lvt pair needs V_GS of 0.72 V at tt and 0.82 V at ss_cold at 0.8 mA, where the architecture's DC budget assumed 0.60 V. With its 0.75 V of load drop, vcg sat at 0.85 V at ss_cold and the tails would have had 0.05 V. The pair was widened to 64 um (V_GS 0.76 V at ss_cold), the CG current was cut to 0.6 mA and the load raised to 930 Ohm at code 8, so the drop is 0.56 V and the tails keep 0.24 V at ss_cold. The lost drop was made up in the load, and the post-amplifier gain fell to 1.4.

## The nfet sink was too noisy

A long nfet_01v8 sink at V_dsat of 0.23 V gave 0.20 uA^2 alone at 0.8 mA, and the total was 0.64 uA at tt, over the 0.6 uA limit. In this kit's noise model the drain noise of an nfet in strong inversion is close to 2 x 4kT gm (the gamma column of the gm/ID tables), not the factor of about 1.2 behind the architecture's noise budget (0.12 uA^2 for a 6 mS sink). At 0.6 mA with the 930 Ohm load the total was still 0.50 uA at tt and 0.53 uA at ss_hot. The sink is now a res_high_po of 667 Ohm, whose 4kT/R is a sixth of the nfet's, and the total is 0.37 uA at tt and 0.44 uA at ss_hot. The CG current is then set by vg through the sink resistor, so the sink resistor is four units in parallel and the resistor under the gate-stack copy is the same four units in series. Two consequences follow. About 13 % of the photocurrent flows into the sink resistor rather than the CG device, which the load makes up. Noise on vg now reaches the CG current, so the filter on vg was raised from 50 kOhm and 2 pF to 1 MOhm and 4 pF.

## Fingers written with nf ran at the wrong current

An nf = 16 lvt device carried about 18 % more current than 16 single fingers of the same width. ngspice picks the kit's model bin from the total width, not the finger width, and the gm/ID generator's spot check showed the difference. Every multi-finger device is now written as m copies of one finger, so it takes the bin of its finger as the tables do.

## The cascode bias of the pfet reference ran out of room

The diode that sets vcp was first fed by a cascoded nmos copy. At ss_cold the diode needs about 1.42 V, which left the cascode 0.03 V of V_DS. The copy that feeds the diode is now a single long nmos, which keeps 0.19 V at ss_cold. Its current is not critical, because the diode only sets the cascode gate.

## The untrimmed gain sat at the edge of the trim window

With code 8 at 60.5 dBOhm at tt, the ss process read 62.2 dBOhm at code 8 and 27 C, and one mismatch sample read 62.94 dBOhm, outside the trimmable window of 56.5 to 62.8 dBOhm, so the trim refused the part. All resistors of the chain move together with the res corner, and ss also raises the post-amplifier gain. The post-amplifier load was cut from 360 to 333 Ohm, so code 8 reads 59.9 dBOhm at tt, 61.6 dBOhm at ss and 58.0 dBOhm at ff, 1.2 dB and 1.5 dB inside the ends of the window.

## Supply coupling is smaller but not zero

With the reference capacitor returned to vdd, vref follows vdd fully above 320 kHz, but vcg follows it only by a factor of 0.92, because the CG device's output resistance is about ten times the load. The differential output moves by about -23 dB per volt of supply at 1 MHz, rising to -5.6 dB at 1 GHz where the vcg node's own capacitance to vss takes over. A 10 mV step on vdd during the eye costs 0.7 mV of opening at tt (18.9 mV against 19.6 mV). This is accepted for the first cut. Splitting the reference capacitor between vdd and vss in the ratio of vcg's tracking would cut the low-frequency part.

## Bandwidth at the slow crossing with drawn loads

At ss, 125 C, 1.62 V with low resistors, the trim picks code 13, and the first cut gave 753 MHz on the schematic and 672 MHz once vcg carried the 40 fF that a layout adds. The sign-off corners pair ss with high resistors (code 3), so CI never ran slow devices at a high code. Two causes added up. The open trim branches hung about 60 fF on vcg, because their switches were sized for 2 % of their branch (8 um fingers), and nothing in the post-amplifier offset the vcg pole. The switches are now 3.2 um fingers (5 % of their branch), and a 0.5 pF MIM capacitor across the degeneration resistor puts a zero near the vcg pole. With the drawn-level wire loads the crossing reads 1174 MHz on the schematic, and the extracted core gives 1178 MHz there.

## The tails ran out of room at the top codes

At the same crossing the tails kept 0.117 V at code 13 and 0.043 V at code 15, which a part reading 56.5 to 57.5 dBOhm at code 8 would be given. The load drop grows with the code by up to 1.47 times its code-8 value. The gain was moved from the CG load into the post-amplifier: every load resistor is 0.85 times its old value (fixed leg 1.16 kOhm) and the post-amplifier load rose from 333 to 382 Ohm (gain 1.6), so code 8 still reads 59.9 dBOhm at tt. The tails now keep 0.138 V at code 15 at that crossing.

## A narrower tail-reference finger starved the tails

At ff_cold, vref sits high and the pair finger XMTP of the tail reference left saturation (V_DS 0.078 V against V_dsat 0.093 V). Giving it more V_GS by making it a quarter finger lowered its source by 0.1 V, so the tail copy XMTX sat 0.1 V below the real tails. At the slow crossing at code 12 the copy fell into triode (V_DS 0.069 V), the loop raised vtail, and the tails ran at 1.4 mA instead of 0.8 mA. An lvt tail copy was tried next and made it worse, because the drain of XMTP is the gate of the copy, which fell by 0.1 V. XMTP is again one exact pair finger, and a 30 kOhm level shift fed by a 10 uA sink now lifts its drain 0.3 V above the tail gate, with a 1 pF bypass across the shift so the loop keeps one dominant pole (a 2 uA step into the node settles without overshoot). XMTP keeps 0.14 V at ff_cold at code 8, and the tails carry 0.80 mA.

## The input impedance grew fast and hot at low supply

At ff, 125 C, 1.62 V with high resistors |Zin| reached 164 Ohm. The operating point showed gm r_o of only 9 for the CG device at its 0.55 V of V_DS, so the load term g_ds R_D (0.79) almost doubled 1/(gm + gmb). The CG device and its gate-stack copy went from 0.15 um to 0.25 um (5.5 um fingers, 88 um in all), which raises gm/g_ds at that V_DS from 14 to about 40 in the gm/ID tables, and |Zin| is 114 Ohm there on the extracted core.

## Splitting the reference capacitor leaves a high-frequency residue

With 47 fF of the reference capacitance moved to vss, vref follows vdd by 0.985, as vcg does between dark and 50 uA, and the differential output moves by -42 dB per volt of supply at 1 MHz at tt instead of -35 dB. At 100 MHz and 1 GHz the figure stays at about -21 dB and -2 dB, because vcg lags vdd through its own pole (3.6 degrees at 100 MHz) and no ratio of capacitors follows a phase. The zero across the degeneration raises the 1 GHz figure against the first cut (-5.6 dB). A 10 mV vdd step during the eye costs less than 0.1 mV of opening at tt.

## Full-height metal on the CG columns coupled in to vcg

The first frontend layout ran metal1 the full height of every source and drain column of the CG rows, which put 13 fF between in and vcg. The script now ends the source metal below the middle of the row and the drain metal above it.

## Single load resistors could not be interleaved

Each load was one res_high_po instance, which cannot be placed in common centroid, and splitting a drawn resistor without changing the schematic changes its value, because the head resistance does not scale with length. The fixed legs of the input and replica loads and the two post-amplifier loads are now two equal units each in the schematic (m = 2), drawn ABBA with a dummy at each end of the row.

## The wide-swing reference sat near the edge at ff hot

At ff, 125 C, 1.62 V with high resistors, XMR1 at the bottom of the wide-swing reference kept only 22 mV past V_dsat, because the resistor that feeds the cascode diode is high there and the diode's V_GS low. A 3 um diode lifted vcn so far that the cascode XMR2 kept only 29 mV at ss, 125 C, 1.98 V with low resistors, because both devices share the V_GS of XMR1. The diode XMCN is now 2.5 um long instead of 2 um, and every bias device keeps at least 0.059 V past V_dsat at the sign-off corners and the crossings.

## A model with one real pole and one pair missed by 0.54 dB at ss_cold

The first model shaped the transimpedance with a real vcg pole and one pole pair, fitted from 1 MHz to 1.5 times the transistors' -3 dB frequency. It met the model row at tt (0.16 dB), but missed by 0.54 dB at ss_cold and read 0.37 dB at ss_hot, where the response peaks by 0.4 to 0.7 dB. The degeneration capacitor puts a zero near the vcg pole, and a third-order fit cannot follow it. The model now carries that zero and two pole pairs, fitted to twice the -3 dB frequency, and its largest error is 0.04 dB at tt and 0.12 dB at ss_cold.

## The first noise fit found no white noise

The white part and the rise were fitted together in one least-squares matrix whose columns were 1 and f^2 in hertz, about 18 decades apart. The solver dropped the small column and returned a white density of 1e-59 A^2/Hz. Frequencies are now scaled to gigahertz and the columns normalised before the solve.

## The first length slip stopped the layout script

The planted slip in the CG input device was first written in XMCGI alone. The layout script refuses a matched pair whose lengths differ, so the faulty copy never reached simulation, and a build that stops is no catch. The slip is now in both CG devices, as a copied line would carry it, and the drawn input stage grows to 111.5 um wide with it.

## The length slip gave no figure where the trim refused the part

With the slip, code 8 read 55.5 dBOhm at ff_cold, below the trim window, and the trim refused the part. The zin bench stopped there without a figure, so sign-off could not judge the row and did not count the fault as caught. A refused part leaves the tester at code 8, so every bench now measures it there and the trim bench's own row reports the refusal. With the slip, |Zin| reads 238 Ohm at tt, up to 303 Ohm at ss_hot and 196 Ohm at ff_cold, so the zin row fails at ten of its twelve runs and catches the fault.

## The model bench stopped on the slipped circuit

On the copy with the CG length slip, the linear fit that starts the transimpedance fit put one pole in the right half plane, and the bench stopped with an error instead of fitting the slower response. A fit that fails on an unusual but real circuit hides what the model would show. An unstable pole of the linear fit is now reflected into the left half plane before the refinement, as vector fitting does. The slipped circuit then fits within 0.054 dB at tt, with rin 238 Ohm against 92.5 Ohm and a -3 dB frequency of 789 MHz against 2045 MHz. On the nominal circuit the linear fit has no unstable pole at any corner, so its figures do not change.

## A pfet_01v8 sense pair has no room at 0.51 V

The offset loop's sense pair sees the output common mode, 0.51 V at ss_cold. A pfet_01v8 of 14 um length has a threshold of 1.05 V at tt and 1.15 V at ss_cold in this kit (an op sweep of V_th against length), so its source would need 1.7 V at ss_cold, above the supply. The first cut put its tail into triode even at tt (0.07 V across it). The pair, its tail and the injection mirror are pfet_01v8_lvt (0.45 V at tt, 0.67 V at ss_cold). The lvt's matching constant is nearly twice the pfet_01v8's, so the pair grew to 704 um2 a side for 0.58 mV sigma.

## The simple load mirror left a loop gain of 40

With a plain nfet mirror of 15 um length under the sense pair, the mirror's output conductance at 0.1 uA (2.5 nS a finger) set the integrator node's resistance, the amplifier's gain was 127, and the loop gain 41, so 1.3 to 2.5 mV remained at tt. A wide-swing cascode on the mirror leaves the pair's own output conductance at the node, and the pair's length went to 20 um. The loop gain is now about 165 at tt and the residual under 0.7 mV at every corner.

## The mirror's pole peaked the high-pass

At 0.2 uA of tail the low corner was 8 kHz, under the 10 kHz floor. Raising the tail to 0.6 uA moved it to 20 kHz but the transimpedance then peaked 1.1 dB near 100 kHz. A loop-gain run showed 37 degrees of lag at 100 kHz past the integrator's 90: half from the reference filter's 320 kHz pole, half from the big load mirror's pole and the sense resistors. A 62 kOhm resistor in series with the 8 pF integrator puts a zero on the reference filter's pole, the sense resistors went from 95 to 47 kOhm and the mirror from 300 to 150 um2 a side. Peaking was then 0.3 to 0.66 dB over the corners (schematic scratch runs, measured against the response at 10 MHz).

## The injection ran out of range at the slow corners

With a pfet_01v8 mirror above the V-to-I device, the mirror's 1.15 V threshold at ss_cold left the V-to-I device in triode, and the loop stopped correcting above 25 uA (27 mV left at 50 uA). With the mirror in lvt the hot corners still failed (4 to 6.5 mV at 50 uA), because the integrator node climbed to within 0.15 V of the pair's tail and the pair's drain conductance rose eightfold. The V-to-I device was widened and its degeneration cut from 12 to 9 kOhm, which lowers the integrator node, and the pair's n-well was moved from its source to vdd, which raises its threshold by body effect and its tail by about 0.1 V. The loop then covered -40 to +90 uA at every corner, but the +90 uA end read 1.84 mV at ff_rhigh_hot_lv in the loop bench, close to the 2 mV row. A further cut to 7.5 kOhm, with the sense tail lowered from 0.41 to 0.35 uA to keep the corner, leaves 1.14 mV there (schematic scratch run).

## The sense current shifted the gain in the DC-coupled mode

In the DC-coupled mode the integrator node is held on the injection reference through a switch. The first switch had about 15 kOhm, and the sense amplifier's output current, which follows the output, moved the injection by 0.4 uA between the trim's two readings, so the transimpedance at code 8 read 0.11 dB low. Turning the sense amplifier off in that mode left its cascode bias floating, and the trim's operating point at ss stopped on a singular matrix. The amplifier now stays on, a wide switch holds the node (0.01 dB), and the pair's gates are joined in that mode, so the open-loop amplifier stays linear. A 20 um long cascode-bias diode still gave a singular matrix during gmin stepping at ss, which its 8 um length does not.

## The swapped-sense fault first crashed the bench

With the sense inputs swapped the transimpedance has no low corner, and the loop bench's ngspice measure of the corner failed before the residual was printed, so the fault would have counted as a crash. The bench now runs the transient first and reads the corner in Python from the AC curve (piarxtia/loop.py), and a missing corner leaves only that row without a figure. The fault then reads 74 to 250 mV at tt.

## The stacked pfet units broke the mirrors apart in LVS

The pfet mirrors of the bias block are drawn as units of four fingers on one diffusion, a mirror finger, two cascode fingers and a mirror finger, so every unit starts and ends on vdd. The first layout left the node between the mirror and its cascode inside each unit. The schematic joins all fingers of a mirror at one such node (np1, npt, npf, npd), so netgen found 114 pfets where the schematic has 10 after merging. Every unit's middle node now rises to a track and a spine of its own, which joins the fingers as the schematic does.

## Folded resistor heads off the grid

The first fold of the 1 MOhm vg filter cut it into 26 segments of 38.545 um. Half of that length is not a multiple of the 5 nm grid, so each segment's head and contact were rounded apart by one grid step, and Magic reported 25 heads shorter than licon.1c and li.5 allow. The segments of the bias block's folded resistors now come in steps of 10 nm, and the last segment takes up the rest.

## XMTP's dummies had no room for their gate contacts

At 0.15 um length, single-finger gate contacts on a 0.48 um pitch leave 0.15 um between their poly pads, against 0.21 um for poly.2. The tail reference's pair finger XMTP is drawn without dummies, and its source and drain step out in met2 before they rise, so that its gate rises alone.

## The schematic's sense reference ran 17 % low

XMND1 is meant to sink an eighth of XMR1's 20 uA into ibt. In the schematic it is one 2 um finger against XMR1's single 16 um device, and the narrow finger needs more V_GS in this kit, so it carried 2.08 uA at tt (op bench, schematic bias). Drawn, every mirror on ibias is made of the same 2 um fingers, and XMND1 carries 2.40 to 2.52 uA over the six corners (tools/currents.py, extracted bias). The loop's sense tail grows with it, and its low corner moves from 12.6 to 35.4 kHz to 14.5 to 41.4 kHz at ss_hot and ff_cold (dcoc bench, extracted bias), inside the 10 to 50 kHz row. XMTS, now drawn in the same fingers, carries 10.39 uA at tt against 10.31 uA as one 8 um device, so the post-amplifier's tails carry 0.3 to 0.6 % less than on the schematic (bias_tail bench at the four locked corners).

## The folded reference resistor missed its head rule by 5 nm

Split in two on the 5 nm grid, XRREF's 99.364 um came out as segments of 49.68 and 49.685 um. The odd length puts the body's half-length off the grid, so its two ends rounded in opposite directions, and the lower head's contact region reached 2.155 um past the body against the 2.16 um of licon.1c in Magic's rules. layout/reffilter.py now rounds each segment to 0.01 um, so the resistor is drawn 99.36 um long, 0.004 % short, which LVS accepts.

## The reference filter's corner was under 300 kHz at the slow corners

The filter was sized at 100 kOhm and 5 pF for 320 kHz at tt. The row on the drawn filter asks for at least 300 kHz at every corner, six times the loop's 50 kHz budget. The high resistor corner at 125 C raises XRREF by about 20 % and the high capacitor corner adds about 8 %, so the schematic reads 237 kHz at ss_hot and 259 kHz at ss_cold (`signoff sim signoff/reffilter.toml corner --schematic`). The drawn filter adds the second segment's head (about 1 kOhm) and 212 fF that Magic extracts between vref and vdd, the met4-over-met3 overlap across the 5 pF capacitor's area, on top of the capacitor's own model. It reads 294 kHz at tt, 226 kHz at ss_hot, 247 kHz at ss_cold and 385 kHz at ff_cold in `signoff run signoff/reffilter.toml`. The loop's own corner stays at least 10.9 times below the filter's at every corner, and the loop's figures at tt hold with the drawn filter (corner 18.7 kHz, peaking 0.39 dB in `signoff sim signoff/piarxtia.toml dcoc --corner tt`), but the row takes the budget. XRREF is now 68 kOhm, which puts the drawn filter at 430 kHz at tt, 331 kHz at ss_hot, 361 kHz at ss_cold and 562 kHz at ff_cold (`signoff run signoff/reffilter.toml`). The repaired loop's zero, 90 kOhm on the 9.8 pF integrator near 180 kHz, sits under the filter's pole and does not need to follow it.

## The injection's transconductance collapsed at the low end of its range

With a 50 uA fixed sink and a five-times mirror, the V-to-I device XMNV carried 2 uA at -40 uA of net injection, in weak inversion, where its 1/gm of about 25 kOhm when hot swamped the 7.5 kOhm degeneration. The loop's corner there fell to 5.8 kHz at ss_hot and 6.3 kHz at ff_rhigh_hot_lv, under the 10 kHz floor, while the rows read it only at 0 and 50 uA (scratch AC runs at -40 uA of input current). The sink is now ten copies of the 10 uA reference and the mirror multiplies by ten, so XMNV runs from 6 to 19 uA over the whole range, in moderate inversion, with 10 kOhm of degeneration. At each corner the corner now changes by about 1.35 times from -40 to +90 uA, where it changed by 2.7 times. A steering pair with a fixed tail was weighed by hand and not built. Because the range is asymmetric, its tail must carry 13 uA of swing plus the low end of each side, so with the held point at the pair's balance its sink grows to 150 uA and the loop would draw about 0.24 mA at 50 uA, over its 0.2 mA budget, while the starved side's 1/gm still sets the low end.

## The cascode bias left the load mirror or XMC2 without room

The load mirror's cascodes took their gate from a long, narrow diode (XMB), which set their sources a fixed multiple of kT/q above ground, 0.13 V at ff_cold and 0.23 V when hot. At ff_cold the mirror then kept 0.079 V past V_dsat, and when hot XMC2 kept 0.046 V at -40 uA, where y is lowest. A resistor in series with the injection reference, with the cascode gates at its top, moved with the resistor corner and left XMC1 0.074 V at ff_rhigh_hot_lv (scratch runs). The cascodes are now lvt, 8 um wide, with their gates on the injection reference idc. Since y's lowest level is a copy of that reference at a lower current, the room under y follows it over the process, supply and resistor corners, and the mirror, both cascodes and XMC2 keep at least 0.13 V at every corner and current. XMB and its source XMPC were removed.

## Cutting the sense tail did not cure the peaking

With the larger injection transconductance the corner reached 55 kHz at ff_cold and the high-pass peaked 0.74 dB at ss_rlow_hot_lv. Cutting the sense tail from 0.42 to 0.29 uA brought the corner back into its window, but the peaking stayed at 0.69 dB, because the load mirror's pole, set by its current and its 600 um2 of gate, moved down with the tail. The integrator grew to 9.8 pF, inside the 10 pF budget, which lowers the corner alone, and the peaking fell to 0.55 dB.

## The ten-times mirror doubled the held injection's error

In the DC-coupled mode the injection is held on ten copies of the reference, and XMNV, XMPI and XMNS see drain voltages 0.3 to 0.8 V away from their references'. With the earlier 4 um pfet mirror, the ten-times copies took the held output offset from -2.5 to -4.0 mV at tt and from -4.3 to -6.7 mV at ff_cold. The pfet mirror is now 6 um long at 12 um, which also brings XMNV's drain nearer its reference's, and the held offset is -2.6 mV at tt and -5.0 mV at ff_cold. An 8 um mirror of the same area halved it again, but its V_SG left XMNV in triode at +90 uA when hot (scratch runs).

## Power-up started the integrator from zero

The integrator's capacitor starts at 0 V, below XMNV's threshold, so at power-up the loop began with no injection, and only the output's small error drove y up to its level. The review measured 76.7 us at ss_hot in the dark and 135.8 us with -40 uA. With the new injection alone it still took 72 us in the dark and 85 us at -40 uA at ss_hot (scratch runs). A start-up hold now ties y to the injection reference through XMHR until one finger of the sense bias has charged 1 pF to an inverter's threshold, 4.9 to 6.6 us after the supply starts, so the loop begins at its held value and is left only the part's own offset and the light to integrate.

## The residual over mismatch came close to its 3 mV row

With the repaired loop but the old sense pair and load mirror, the ten mismatch samples at tt gave a residual of 0.37 mV mean and 0.89 mV sigma at 50 uA, so mean plus 3 sigma read 3.04 mV against the 3 mV row. The sizes that set the mismatch had not changed. Stepping each device's threshold in the receiver mode gives 0.72 mV sigma for the old and the repaired loop alike, from the sense pair (0.53 mV) and the load mirror (0.50 mV), and inserting one unconnected device ahead of the pair moved a sample's residual from -0.64 to +0.38 mV, so the samples had only been drawn onto the devices in another order. Ten samples estimate sigma within about 25 %, which left the row about one time in seven to fail by chance. The pair now has twelve fingers a side (1056 um2) and the mirror 20 um long fingers (200 um2 a side), which gives 0.59 mV sigma by the same steps. Their larger gates lowered the sense network's and the mirror's poles and raised the peaking to 0.73 dB at ss_rlow_hot_lv, so the integrator's zero moved down to about 180 kHz (90 kOhm) and the sense tail from 2/14 to 2/15 of the bias current at ibt to keep the corner, and the peaking is under 0.6 dB again.


## The current table's op runs stopped at the first missed row

tools/runs.py accepts an exit status of 1 from `signoff sim` when every row was judged and one missed, which the op bench does at ss_hot and ss_cold, where the row on the tails at codes 13 to 15 is printed but held only at the low-resistor corners. It found the row lines with a pattern that needed a space after the status word. With leaves still on their schematics signoff printed "met on the schematic:", which has one, and with every leaf drawn it prints "met:". tools/currents.py then stopped at ss_hot with "op at ss_hot failed". The pattern now takes both forms, as tools/crossings.py already did.

## The loop's reach sweep took minutes a corner

The first deck for the loop's own row swept the photocurrent from -150 to +250 uA in 1 uA steps with the loop closed. Under signoff's ngspice set-up every point of that sweep started with gmin stepping, and a corner took 5 to 7 minutes, where the same deck run by hand without that set-up took under 5 s. The deck also read the low end's measure after the second sweep, when its vector belonged to the first sweep's plot, so the figure was not printed. Each end is now found on a coarse sweep (10 and 20 uA steps) and read on a 1 uA sweep about it, and the low end is printed and carried to the margin before the second sweep starts. A corner takes about 1.5 minutes, and the high end at ss_hot reads 125.44 uA against 125.41 uA from a single sweep in 5 uA steps.

## The drawn bias block refused the length slip

With the bias block drawn, its script checks that XMG, the gate stack's copy of the CG device, is still one finger of frontend's XMCGI. The planted length slip changed the two CG devices of frontend and not that copy, so in CI the fault's build stopped with "XMG is drawn as one finger of frontend's XMCGI, which it no longer is", which counts as no catch. A copied line would carry the slip into the copy too, so the planted slip now changes all three devices. The copy then tracks the long device, and the zin row still fails: 227.6 and 231.8 Ohm at tt at 0 and 50 uA against 200 Ohm, where the nominal part reads 92.5 and 95.7 Ohm (`signoff sim signoff/piarxtia.toml zin --corner tt` on the patched copy).

## The sign-off run took 110 minutes once every leaf was drawn

With bias and dcoc drawn, CI ran for 6616 s: 3276 s in the chain's spec check and 3150 s in its faults check, against 30 minutes. Three causes, read from the run folders and from timed runs at tt. The trim bench logged every device's share of the offset by stepping each of about 1,000 extracted devices in its own operating point, 17 minutes a corner on one core, at all six corners and again in the trim_bits fault's run of tz_trimmed at one core. Every ngspice run spent about 8 s expanding the extracted chain's netlist (5.7 s of subcircuit and parameter expansion and 2.2 s of parsing in ngspice's own accounting), and each bench made four to six such runs for its trim search before its own deck, the op bench eight more. The eye, cid and supply decks stepped at 10 ps. The contributor log now runs only where PIARXTIA_CONTRIBUTORS=1 asks for it (tools/mismatch.py), the trim search and the op bench's operating points share one ngspice process each, in which every reading alters the fixture's sources, the loop's levels come from its own deck, the eye decks step at 40 ps (0.002 mV from a 5 ps run at ff_cold), the swapped-sense fault is judged by dcoc_range, which runs once a corner, and the leaf configurations run beside the chain's. At tt the trim bench fell from 1132 s to 36 s, and the figures of the trim, zin, op, dcoc and eye benches came out the same to the digits printed, but for the eye's best sampling phase, 359 ps where it read 375 ps, on a flat top.

