# Design failures

Each entry is a failure met while the first cut of piarxtia was brought up on the schematic, with its cause and the fix that went into the circuit. Figures are from ngspice on the schematic at the corner named.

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
