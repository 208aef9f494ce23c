# piarxtia datasheet

piarxtia converts the current of one photodiode into a differential voltage of 60 dBOhm (1000 Ohm) after trim, with more than 700 MHz of bandwidth, in SKY130 from 1.62 to 1.98 V and -40 to 125 C. An offset-cancellation loop removes the average photocurrent and the mismatch offset from the output below about 20 kHz, so that a decision at zero differential sees the data. Every figure names its source. "Extracted" means all six leaves, the input stage (frontend), the post-amplifier (postamp), the bias block (bias), the reference filter (reffilter), the buffer and the offset loop (dcoc), simulated together from their extracted layouts (capacitance only). "Model" means the Verilog-A model with the parameters that the model bench fits at that corner. The sign-off figures come from `signoff run signoff/piarxtia.toml` in the run of `make test` at 68e62d6, and the figures before and after trim from `make figures`.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| in | input | 0.42 V at tt, 0.37 to 0.49 V over the corners | Photodiode anode. Photocurrent flows into the pin, dark to 50 uA average. The input impedance is 92.5 Ohm at tt and at most 117 Ohm to 500 MHz at any corner. Connect the photodiode's cathode to vdd |
| outp, outn | output | common mode in the table below, 0.51 to 1.01 V | Differential output for 100 fF a side. outp rises with photocurrent. In the receiver mode the DC difference is under 0.72 mV at 0 to 50 uA average |
| ibias | input | 0.71 V at tt, 0.76 V at ss_cold | 20 uA into the pin from a pfet source on vdd, with at least 0.3 V across it |
| trim3..trim0 | input | static; a 1 within 0.3 V of vdd, a 0 at vss | Trim code, trim3 the MSB. A 1 opens a load branch and raises the gain. Default code 8 (1000) |
| dcoc_en | input | static; a 1 above 0.6 vdd, a 0 below 0.4 vdd | 1 closes the offset loop (receiver mode), 0 holds it (DC-coupled mode). The pin switches at 0.47 vdd at tt |
| vdd, vss | supply | 1.62 to 1.98 V | 4.17 mA at tt in the dark without the bias source, 7.61 mW with a 500 MHz square of 20 uA pp about 50 uA and the bias source |

A trim pin at 1.5 V (0.3 V below vdd) leaves the gain within 0.001 dB of its value at vdd at tt, and at 1.0 V costs 0.44 dB at tt (the model bench's pin sweep, `signoff sim signoff/piarxtia.toml model --corner tt`). The photodiode's cathode belongs on vdd, and the benches put it there, with the photocurrent drawn from vdd. Its 0.1 pF then couples vdd into the input, and the supply figures below include that path.

The output common mode follows the process and the supply, so the next stage must take all of it (op bench at the trimmed code, in the dark):

| Corner | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|
| Output common mode (V), extracted | 0.766 | 0.532 | 0.508 | 1.007 | 0.608 | 0.630 |

## Modes

| Mode | dcoc_en | What the output carries | Used by |
|---|---|---|---|
| Receiver | 1 | The data about zero differential. The average photocurrent and the mismatch offset are removed below the loop's corner of 12.3 to 41.8 kHz | the link, and every bench but the trim |
| DC-coupled | 0 | The data plus the average photocurrent times the transimpedance, plus the mismatch offset, as the front end that the specification describes | the production trim, light monitoring, the transimpedance rows |

The loop's integrator is held on its reference while dcoc_en is low, so the net injection is zero, and a rising dcoc_en starts the loop from that held value. The output then moves smoothly from its DC-coupled level to zero, with no step. A 0 on dcoc_en is needed while the tester forces DC currents, because the closed loop would cancel them, and the trim procedure refuses a reading whose slope is that small.

## Operation

The photocurrent enters the source of a common-gate nfet_01v8 (88 um, 0.25 um, 0.6 mA) and leaves its drain, vcg, across a trimmed res_high_po load of 790 Ohm at code 8. A 667 Ohm res_high_po under the source sets the stage current together with the gate voltage vg. vg comes from one finger of the CG device standing on four units of the same resistor in series, fed with 1/16 of the stage current, so the stage current is 16 times the copy's and v(in) follows the resistor corner. The input stage's 1/gm (the model bench fits 92.5 Ohm at tt) against the 667 Ohm sink sends about 88 % of the photocurrent into the CG device, and the rest into the sink resistor. The input impedance is 93 Ohm at tt. The CG device is 0.25 um long so that its output resistance stays well above the load when it is hot and has little V_DS, which keeps the load's share of the input impedance small.

A replica of the stage, with its source left to its own resistor, makes the same DC level at vrep. A 68 kOhm res_high_po filters it into vref, with 5 pF of MIM capacitance to vdd and 47 fF to vss, so the replica's noise does not reach the output and vref follows vdd above the corner by 0.985, as vcg does. Drawn, the filter's corner is 430 kHz at tt and 331 to 562 kHz over the corners (reffilter's own row), at least six times the loop's 50 kHz budget.

The post-amplifier is an nfet_01v8_lvt pair (64 um, 0.8 mA a side) with 230 Ohm of res_high_po between the sources, a 0.5 pF MIM capacitor across that resistor, a single long tail a side, and 382 Ohm loads. Its gain is about 1.6 at DC. The capacitor adds a zero near the pole at vcg, which sets the bandwidth. Two lvt source followers at 0.5 mA drive the outputs. The bias block copies the 20 uA at ibias into every current of the chain. The tail reference is one loop, a pair finger on a tail finger held by the reference current, whose drain is lifted 0.3 V above the tail gate by a 30 kOhm level shift with a 1 pF bypass. Every line that the bias block feeds into the signal path has an RC filter.

The offset loop (dcoc) senses outp and outn through 47 kOhm of res_high_po a side, which hides the sense pair's gate capacitance, so the loop loads each output by at most 2.1 fF at 1 GHz. The sense pair is pfet_01v8_lvt, twelve fingers a side (1056 um2, n-well on vdd), at about 0.3 uA of tail, because a pfet_01v8 would need 1.7 V at the lowest output common mode. Its load is an nfet mirror of 20 um long fingers with lvt cascodes whose gates sit on the injection reference, so the room under the integrator node y follows its lowest level over the corners. y carries a 9.8 pF MIM integrator in series with 90 kOhm, a zero near 180 kHz under the reference filter's pole. The integrator drives an nfet_01v8_lvt V-to-I device degenerated by 10 kOhm, whose current a pfet_01v8_lvt mirror (6 um long) multiplies by ten into srep, the replica's source. A fixed sink of 100 uA at srep, ten copies of the injection's 10 uA reference, lets the net injection span -40 to +90 uA referred to the input while the V-to-I device carries 6 to 19 uA, in moderate inversion, so the loop's corner changes by about 1.35 times across the range. A current into srep lowers the replica's current as photocurrent lowers the input stage's, so vref follows the average of vcg. The injection's noise sits behind the reference filter's corner, out of the signal band. A sink on in, the other place that the loop could correct, was not built: its noise would reach the input directly (about 57 nA at 80 uA by the architecture's estimate) and it would add capacitance at in, while at srep the measured cost of the whole loop is 0.2 to 0.7 % of input noise. In the DC-coupled mode a switch holds the integrator on the reference's gate, so the injection equals the sink, and the sense pair's gates are joined so that the open-loop amplifier stays linear. At power-up a second switch holds the integrator there until one finger of the sense bias has charged 1 pF to an inverter's threshold, 4.9 to 6.6 us after the supply starts, so the loop starts from its held value. The loop takes 10 uA and 2.5 uA from the bias block, and its injection reaches 150 uA at 50 uA of photocurrent.

The sizes and their reasons are beside each device in `ip/`. The sizing sheet (doc/sizing.md, made by `make sizing` from the gm/ID tables in doc/gmid) gives each main device's operating point from the tables.

## Offset-cancellation loop

The loop is a single integrator around the front end. Its low corner is G_s g_inj TZ / (2 pi C), with G_s the sense pair's transconductance, g_inj the injection's transconductance referred to srep, TZ the transimpedance and C the 9.8 pF integrator. It is lowest when hot, because the pair runs in weak inversion on a fixed current, and highest at ff_cold, and it rises with the net injection, since g_inj does. The figures come from the dcoc bench (benches/dcoc.py) in `signoff run signoff/piarxtia.toml` at 68e62d6: the residual is outp - outn at DC read 108 us after dcoc_en rises from the DC-coupled operating point, the corner and its peaking come from AC runs at -40, 0, 50 and +90 uA of input current, the range check reads the residual at -40 and +90 uA, and the sense network's load is read on its own at the chain's levels.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|
| Residual outp - outn (mV), 0 / 25 / 50 uA | 0.16 / 0.26 / 0.36 | 0.35 / 0.51 / 0.70 | 0.19 / 0.31 / 0.42 | 0.07 / 0.16 / 0.23 | 0.23 / 0.34 / 0.45 | 0.33 / 0.50 / 0.72 |
| Residual at -40 / +90 uA of input current (mV) | -0.02 / 0.52 | 0.10 / 1.12 | -0.01 / 0.61 | -0.08 / 0.36 | 0.04 / 0.64 | 0.07 / 1.23 |
| Output held in the DC-coupled mode, 0 / 50 uA (mV) | -2.6 / 46.7 | -1.2 / 48.4 | -0.9 / 49.5 | -5.0 / 46.4 | -2.1 / 45.9 | -1.8 / 47.6 |
| Low corner (kHz), -40 / 0 / 50 / +90 uA | 18.7 / 22.1 / 24.5 / 25.6 | 12.5 / 14.7 / 16.2 / 16.9 | 20.0 / 23.6 / 25.9 / 26.9 | 29.8 / 35.6 / 39.7 / 41.8 | 16.8 / 20.3 / 22.8 / 24.0 | 12.3 / 14.5 / 15.9 / 16.7 |
| Largest peaking above the level at 1 MHz (dB) | 0.41 | 0.42 | 0.38 | 0.43 | 0.43 | 0.47 |
| Sense network on outp at 1 GHz (fF) | 1.90 | 2.05 | 2.05 | 1.76 | 1.79 | 1.99 |
| Input noise, receiver over DC-coupled mode | 1.0092 | 1.0049 | 1.0087 | 1.0170 | 1.0081 | 1.0051 |
| Loop's devices from saturation, -40 to +90 uA (V) | 0.143 | 0.163 | 0.152 | 0.130 | 0.133 | 0.145 |

In the receiver mode the level at 1 MHz, against which this peaking and the front end's -3 dB bandwidth and peaking are read, still lies on the loop's bump, so against the flat mid-band the peaking is larger and the bandwidth higher than these figures.

Over ten mismatch samples at tt the residual's mean is 0.24 mV and its 3 sigma 1.62 mV at 50 uA, so mean plus 3 sigma reads 1.86 mV (own row dcoc_offset_mismatch, at most 3 mV), and the samples' residual at -40 and +90 uA spans -0.94 to 1.39 mV, which the range row judges on the nominal netlist only. By the kit's matching constants the sense pair's threshold mismatch and the load mirror's make most of it, and the loop gain of about 240 at tt (the held output's step between 0 and 50 uA over the residual's step) leaves little of the front end's own offset. In the receiver mode the input noise to 1 GHz is 0.5 to 1.7 % higher than in the DC-coupled mode (noise bench), because the loop's devices sit behind the reference filter and the sense network's noise reaches the output only below the corner.

The dcoc configuration judges the loop's reach on its own: with the rest of the chain from its schematics and dcoc extracted, it finds the input currents at which the closed loop leaves 2 mV at the output and requires them at least 5 uA past the -40 to +90 uA range. The worst margin is 26.1 uA, at ff_rhigh_hot_lv (`signoff run signoff/dcoc.toml`).

The settle bench (benches/settle.sp) times six events to within 2 mV of the output at the receiver-mode operating point of the same condition: the average photocurrent stepping from 0 to 50 uA, dcoc_en rising at 50 uA, and vdd, ibias, the trim pins and dcoc_en ramping from 0 in 1 us with 50, 0, -40 and +90 uA at the input. Each transient runs 110 us, and its last 10 us must lie within 1 mV of the operating point.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|
| Average steps 0 to 50 uA (us) | 21.4 | 31.9 | 21.8 | 13.4 | 21.1 | 32.5 |
| dcoc_en rises at 50 uA (us) | 20.9 | 31.5 | 21.6 | 12.9 | 20.6 | 32.0 |
| Power-up at 50 uA (us) | 33.7 | 47.4 | 36.7 | 23.5 | 30.4 | 49.2 |
| Power-up in the dark (us) | 31.5 | 43.8 | 35.3 | 22.6 | 26.9 | 46.3 |
| Power-up at -40 uA (us) | 17.3 | 21.3 | 30.2 | 13.4 | 18.7 | 20.1 |
| Power-up at +90 uA (us) | 34.7 | 48.9 | 37.6 | 23.9 | 31.5 | 50.5 |

With the loop closed, the eye about zero differential (twice the smaller of the lowest one and minus the highest zero at the best sampling phase) stays close to the centred eye. Runs of 72 identical ones and zeros inserted into the PRBS7 pattern cost at most 0.14 mV of the opening about zero, because 72 ns is short against the corner's time constant (cid bench).

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|
| Centred eye (mV), 0 / 50 uA | 19.56 / 19.44 | 19.71 / 19.57 | 20.02 / 19.91 | 20.14 / 20.04 | 18.68 / 18.54 | 19.63 / 19.50 |
| Eye about zero (mV), 0 / 50 uA | 19.24 / 18.72 | 19.01 / 18.18 | 19.64 / 19.07 | 19.99 / 19.57 | 18.22 / 17.64 | 18.98 / 18.07 |
| Eye about zero with 72-digit runs (mV), 0 / 50 uA | 19.15 / 18.63 | 18.95 / 18.11 | 19.58 / 19.00 | 19.87 / 19.43 | 18.10 / 17.50 | 18.92 / 18.00 |

## Trim

Each load is a fixed leg of 1.16 kOhm (two units of 2.32 kOhm) in parallel with four binary-weighted branches (17.4, 8.7, 4.35 and 2.18 kOhm), each with a pfet_01v8 switch at vdd whose on resistance is 5 % of its branch. A 1 on a trim pin opens its branch. The load conductance follows G(c) = Gmax (1 - c/30), so the load doubles from code 0 to code 15. The step is 0.29 dB at code 0, 0.40 dB near code 8 and 0.56 dB at code 15, and the range is -2.7 dB to +3.3 dB about code 8. Both loads take the same pins, so the replica keeps tracking the input stage.

The production trim (piarxtia/trim.py) runs on the tester at 27 C and 1.8 V, with the part at its own process and dcoc_en at 0, the DC-coupled mode, for every reading:

1. Set code 8, force 10 uA and then 40 uA into in, and read outp - outn each time. The transimpedance is the slope, so the offset drops out.
2. Predict the code from the nominal load table (the step table below).
3. Set the predicted code and measure again, then measure its neighbour on the side of 60 dBOhm.
4. Keep whichever is closer to 60 dBOhm, and program it on the trim pins.

The procedure refuses the part for a reading that is not a finite number, a slope under a tenth of the window's low end (under 67 Ohm, what the closed loop leaves when dcoc_en was left at 1), a slope that is not positive, a code-8 figure outside 56.5 to 62.8 dBOhm, or a final figure more than half a step plus 0.1 dB from 60 dBOhm. A refused part keeps code 8, and the trim bench reports it so (trim_accepted = 0) with its transimpedance at code 8. Every other bench then measures the part at code 8, as it leaves the tester. The step at each code, read on the transistors at three corners, is in the table under the figures below.

Over 30 mismatch samples (doc/mismatch.md, `make mismatch` at 67406d5, on the extracted chain) the code-8 figure spreads by 0.21 dB at ss_hot and 0.24 dB at ff_cold, one sigma. The trim refused no sample. The sample nearest a window end is 3.3 sigma (0.78 dB) from its low end at ff_cold, and 4.9 sigma (1.01 dB) from its high end at ss_hot. After trim the samples read 59.69 to 60.00 dBOhm at ss_hot and 60.10 to 60.56 dBOhm at ff_cold.

## Figures at each corner

The transimpedance is given at code 8 and after a trim made at 27 C and 1.8 V at the corner's process. The eye, bandwidth, input impedance and noise are given at code 8 and at the trimmed code. The -3 dB bandwidth and the peaking are read against the transimpedance at 1 MHz. The input current is 0 and 50 uA average where two values are given. ss_rlow_hot_lv and ff_rhigh_hot_lv are crossings that the locked corners do not pair (see the README). At tt the trim keeps code 8, so its two columns agree.

<!-- figures: generated by make figures (tools/figures.py), do not edit -->

Made by `make figures` at 67406d5. Each figure comes from `signoff sim signoff/piarxtia.toml BENCH --corner CORNER --samples 0`, once at the code that the production trim picks at 27 C and 1.8 V and once at code 8 (PIARXTIA_CODE=8, which skips the trim). The run folders are in build/figures.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|---|
| Code after trim | extracted | 8 | 4 | 4 | 13 | 13 | 4 |
| Transimpedance at 27 C, 1.8 V, code 8 (dBOhm) | extracted | 59.89 | 61.46 | 61.46 | 57.82 | 57.82 | 61.39 |
| Transimpedance, code 8 (dBOhm) | extracted | 59.89 | 61.33 | 61.44 | 58.16 | 57.57 | 61.29 |
| Transimpedance, trimmed (dBOhm) | extracted | 59.89 | 59.93 | 60.07 | 60.24 | 59.63 | 59.90 |
| Eye opening (mV), code 8, 0 / 50 uA | extracted | 19.56 / 19.44 | 23.13 / 22.97 | 23.42 / 23.28 | 16.00 / 15.91 | 14.96 / 14.85 | 23.02 / 22.88 |
| Eye opening (mV), trimmed, 0 / 50 uA | extracted | 19.56 / 19.44 | 19.71 / 19.57 | 20.02 / 19.91 | 20.14 / 20.04 | 18.68 / 18.54 | 19.63 / 19.50 |
| -3 dB bandwidth (MHz), code 8, 0 / 50 uA | extracted | 1941 / 1923 | 1586 / 1580 | 1940 / 1928 | 2255 / 2230 | 1733 / 1717 | 1626 / 1616 |
| -3 dB bandwidth (MHz), trimmed, 0 / 50 uA | extracted | 1941 / 1923 | 1938 / 1928 | 2368 / 2353 | 1357 / 1333 | 1101 / 1087 | 1994 / 1980 |
| Largest |Zin| to 500 MHz (Ohm), code 8, 0 / 50 uA | extracted | 93 / 96 | 117 / 121 | 91 / 94 | 76 / 79 | 105 / 108 | 115 / 119 |
| Largest |Zin| to 500 MHz (Ohm), trimmed, 0 / 50 uA | extracted | 93 / 96 | 113 / 117 | 88 / 91 | 80 / 82 | 109 / 112 | 111 / 115 |
| Input-referred noise to 1 GHz (uA), code 8 | extracted | 0.372 | 0.400 | 0.301 | 0.357 | 0.498 | 0.392 |
| Input-referred noise to 1 GHz (uA), trimmed | extracted | 0.372 | 0.434 | 0.327 | 0.323 | 0.452 | 0.425 |
| Input-referred noise to 1 GHz (uA), trimmed | model | 0.389 | 0.456 | 0.345 | 0.336 | 0.464 | 0.446 |
| -3 dB bandwidth (MHz), trimmed, 0 uA | model | 1975 | 1921 | 2371 | 1471 | 1150 | 1979 |
| Offset loop's low corner (kHz), trimmed, 0 uA | extracted | 21.3 | 14.4 | 22.6 | 33.3 | 19.5 | 14.2 |
| Model against transistors, 1 MHz to -3 dB (dB) | model | 0.153 | 0.101 | 0.144 | 0.281 | 0.173 | 0.085 |

### Transimpedance at each code

Read as the trim reads it (the slope of outp - outn between 10 and 40 uA) at the corner's own temperature and supply, with the trim deck and the files of the trim run at that corner. The nominal column is the load table from which the trim predicts the code.

| Code | Pins trim3..trim0 | Nominal (dB from code 8) | tt (dBOhm) | step (dB) | ss_hot (dBOhm) | step (dB) | ff_cold (dBOhm) | step (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0000 | -2.69 | 57.32 |  | 58.74 |  | 55.61 |  |
| 1 | 0001 | -2.40 | 57.61 | 0.28 | 59.02 | 0.28 | 55.90 | 0.28 |
| 2 | 0010 | -2.09 | 57.90 | 0.29 | 59.31 | 0.29 | 56.19 | 0.29 |
| 3 | 0011 | -1.78 | 58.20 | 0.30 | 59.62 | 0.30 | 56.49 | 0.30 |
| 4 | 0100 | -1.45 | 58.52 | 0.31 | 59.93 | 0.32 | 56.80 | 0.31 |
| 5 | 0101 | -1.11 | 58.84 | 0.32 | 60.26 | 0.32 | 57.13 | 0.33 |
| 6 | 0110 | -0.76 | 59.18 | 0.34 | 60.60 | 0.34 | 57.46 | 0.34 |
| 7 | 0111 | -0.39 | 59.53 | 0.35 | 60.95 | 0.35 | 57.82 | 0.35 |
| 8 | 1000 | +0.00 | 59.89 | 0.36 | 61.33 | 0.38 | 58.16 | 0.34 |
| 9 | 1001 | +0.40 | 60.27 | 0.38 | 61.71 | 0.38 | 58.54 | 0.38 |
| 10 | 1010 | +0.83 | 60.67 | 0.40 | 62.12 | 0.41 | 58.94 | 0.40 |
| 11 | 1011 | +1.27 | 61.08 | 0.42 | 62.55 | 0.43 | 59.35 | 0.42 |
| 12 | 1100 | +1.74 | 61.52 | 0.43 | 63.02 | 0.47 | 59.78 | 0.43 |
| 13 | 1101 | +2.24 | 61.97 | 0.46 | 63.54 | 0.53 | 60.24 | 0.46 |
| 14 | 1110 | +2.77 | 62.46 | 0.48 | 64.25 | 0.71 | 60.73 | 0.48 |
| 15 | 1111 | +3.33 | 62.97 | 0.51 | 65.61 | 1.35 | 61.24 | 0.51 |

<!-- figures: end -->

At ss_hot the top codes are never picked (code 8 reads 61.4 dBOhm there and the trim picks code 4), and above code 12 the post-amplifier tails leave saturation (-0.04 V at code 15 in the op bench), so the step grows to 1.4 dB at code 15. The row on the tails at codes 13 to 15 holds at the corners where parts reach those codes (ss_rlow_hot_lv and ff_cold).

The sign-off run (`signoff run signoff/piarxtia.toml` at 68e62d6) judges the same benches at the trimmed code. Its worst figures are in the README. Its operating-point rows read as follows at the trimmed code, in the receiver mode, in the dark.

| Figure (extracted, trimmed) | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv | Limit |
|---|---|---|---|---|---|---|---|
| Tails and follower sinks from saturation (V) | 0.47 | 0.26 | 0.30 | 0.63 | 0.20 | 0.36 | at least 0.1 |
| The same at code 8 (V) | 0.47 | 0.19 | 0.23 | 0.74 | 0.30 | 0.29 | reported |
| The same at codes 13 to 15 (V) | | | | 0.57 | 0.14 | | at least 0.1 |
| Bias devices from saturation (V) | 0.074 | 0.054 | 0.058 | 0.067 | 0.083 | 0.056 | at least 0.03 |
| vdd - v(ibias) (V) | 1.09 | 0.94 | 0.86 | 1.26 | 0.94 | 0.97 | at least 0.3 |
| Largest \|V_GS\| (V), a closed trim switch | 1.80 | 1.62 | 1.62 | 1.98 | 1.62 | 1.62 | |
| Offset loop's devices from saturation at -40, 0, 50 and +90 uA (V) | 0.143 | 0.163 | 0.152 | 0.130 | 0.133 | 0.145 | at least 0.1 |

The output offset in the DC-coupled mode in the dark is -2.64 mV at tt and -3.93 to -1.07 mV over the corners on the nominal netlist (trim bench, code 8), most of it the net injection of a few microamps that the loop's mirrors leave when held, because their drains sit at different voltages. Over ten mismatch samples at tt the mean plus and minus 3 sigma spans -25.3 to 23.8 mV at code 8, a 3 sigma of 24.5 mV or about 25 uA at the input, and the centred eye stays at least 19.22 mV in every sample (17.13 mV about zero with the loop closed). With every leaf drawn, each finger draws its own mismatch value; the schematic buffer drew one value for all eight fingers of each follower, which is why this figure read 35.8 mV before. The nominal runs of `make mismatch` log each device's share of this offset from the kit's matching constants: 6.43 uA for one sigma at ss_hot and 8.18 uA at ff_cold, against 6.95 and 8.35 uA over their 30 samples. At ss_hot the fixed legs of the two loads lead (14 % each), then the post-amplifier pair (10 % each), the sink resistors (9 % each) and the followers (6 % each). In the receiver mode the loop removes this offset (the section above). Power at tt is 7.61 mW with a 500 MHz square of 20 uA pp about 50 uA at the input, the bench's 20 uA bias source and the photocurrent drawn from vdd included.

The supply bench runs in the receiver mode with the photodiode's cathode on vdd. At tt the differential output moves by -34.9 / -33.9 dB per volt of supply at 1 MHz, -49.8 / -50.1 dB at 100 MHz and -14.4 / -14.2 dB at 1 GHz (0 / 50 uA, sign-off run), and at ss_hot by -40.1 / -39.0, -40.8 / -40.9 and -10.9 / -10.8 dB. A 10 mV step on vdd during the eye leaves 19.32 mV of opening at tt and 19.53 mV at ss_hot (own row supply_eye).

The ten crossings of the corners (slow devices cold at high supply, fast devices hot at low supply, and each process with the opposite resistor corner, hot and cold at both supply ends) are in doc/crossings.md, made by `make crossings` at bab01f5 on the extracted chain with the op, trim, bw, zin, dcoc and settle benches. Every row held there where the configuration holds it. op_sinks_top, which holds at the low-resistor corners where parts reach the top codes, reads 0.065 V at ff_rhigh_hot_lv, where the trim picks code 4. The tightest of the rest are op_dcoc at 0.126 V (ss_rlow_cold_lv), the loop's corner at 12.29 kHz and its range at 1.24 mV (both ff_rhigh_hot_lv), the peaking at 0.54 dB (ss_cold_hv) and settling at 50.5 us (ff_rhigh_hot_lv). No device that carries current left saturation at any crossing, code or input current, leaving out the switches and the loop's mode and start-up logic, which sit in triode by design.

## Noise

The largest terms at tt in the receiver mode, from the noise bench's summary (`signoff sim signoff/piarxtia.toml noise --corner tt` at 3ba43df, which names the fingers of every drawn leaf by their schematic devices; its total equals the sign-off run's), extracted, 10 kHz to 1 GHz. Each device's share of the output noise is referred to the input by the ratio of the integrated totals, so the terms are estimates, and the fingers of a drawn device are summed under its schematic name. The total is 0.138 uA^2 (0.372 uA), and the offset loop's devices are each under 1.6 % of it.

| Device | Term (uA^2) | Share |
|---|---|---|
| Sink resistor of the input stage | 0.025 | 18 % |
| Fixed leg of the input load | 0.019 | 14 % |
| Post-amplifier tails, both | 0.027 | 20 % |
| CG device | 0.011 | 8 % |
| Degeneration resistor | 0.009 | 7 % |
| Post-amplifier pair, both | 0.013 | 9 % |
| Post-amplifier loads, both | 0.008 | 6 % |
| Follower sinks and followers, all four | 0.012 | 9 % |
| Trim branches that are on | 0.008 | 6 % |

## Layout

Each leaf is drawn by a gdstk script of its own in layout/ (`make layout`, which writes build/gds), on a shared module, layout/geometry.py, that draws MOS rows, res_high_po resistors (straight or folded), MIM capacitors, taps and via arrays sized for their current. Every script reads its sizes from ip/, so a change of size needs only a rerun, and refuses a schematic that it cannot draw as it was meant, such as matched devices whose sizes differ or a copy that is no longer one finger of what it copies.

- frontend: the input and replica CG devices are eight four-finger units in ABBA order, each on its own diffusion so that input and replica take the same number of end fingers, with a shorted dummy row at each end; the sink resistors are ABBA with dummies, and the fixed legs of the two loads are ABBA with the trim branches of input and replica at mirror positions about the same centre. The trim switches share one pfet row in which every bit is common centroid (bit 0 as two half-width fingers a side). A p-tap strip runs under the CG row.
- postamp: the pair, the tails and the two loads are ABBA with dummies at the row ends, and the 0.5 pF capacitor sits above the tails, over no device or lower metal, with s1 and s2 as mirror-image met3 lines either side of it. P-tap strips run on both sides of the tails.
- bias: every mirror on ibias is made of the same 2 um fingers, in rows whose devices share one centroid, with shorted dummies at the row ends; the pfet mirrors are units of a mirror finger, two cascode fingers and a mirror finger, each unit starting and ending on vdd. The gate stack's copy of the CG device and its four series resistors have the geometry of a CG finger and of the sink's units, which the script and tests/test_layout.py check against frontend. Its four capacitors (4 pF on vg and three of 1 pF) cover no device.
- reffilter: the 5 pF capacitor with its bottom plate on vdd, the 68 kOhm resistor folded in two segments beside it, and the 47 fF capacitor to vss.
- buffer: each follower and each sink is a matched pair on two diffusions, ABBA on one and its complement on the other, with a dummy at every diffusion end, and outp and outn are mirror images.
- dcoc: the sense pair in six rows of ABBA and BAAB between dummies, the load mirror in common centroid, the injection's V-to-I device, its reference and the fixed sink in one array of two-finger lvt units with one finger geometry and a common centroid, a dummy unit at each end of a row, the cascodes mirrored between dummies, and the 9.8 pF integrator and the 1 pF start-up capacitor over no device.

Every via array and strap carries at most half of the kit's 90 C current limit at the largest current that the op bench finds over the corners, codes 7 to 15 and, for the loop, input currents of -40 to +90 uA, plus 10 %. Every port is labelled on metal in the top cell.

| Block | Size (um) | Area (um2) | Wiring capacitance (fF) | Farthest nfet from a p-tap (um) | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|---|---|
| frontend | 29.8 x 80.6 | 2404 | 173 (in 21.1, vcg 22.2, vrep 22.3, srep 20.3) | 5.9 | 0, 0 | match |
| postamp | 30.1 x 59.3 | 1783 | 221 (s1 99.3, s2 100.0) | 9.5 | 0, 0 | match |
| bias | 112.7 x 98.0 | 11040 | 1125 | 5.9 | 0, 0 | match |
| reffilter | 59.0 x 57.6 | 3395 | 264 (212 of it the met4-over-met3 overlap from vref to vdd across the 5 pF) | no nfet | 0, 0 | match |
| buffer | 28.4 x 18.8 | 533 | 84 (outp 33.26, outn 33.10) | 5.3 | 0, 0 | match |
| dcoc | 143.0 x 188.8 | 27005 | 2818 (the integrator node 433, outp and outn 0.74 each) | 8.4 | 0, 0 | match |

The six leaves cover 46,161 um2 before they are placed together; no top macro places and routes them yet. The figures are from `signoff run signoff/LEAF.toml` for each leaf in the run of `make test` at 68e62d6, with the per-net capacitances summed from their extracted netlists, and the tap distances from tests/test_layout.py. Each configuration has rows on its block alone, on the extracted netlist at the four locked corners (dcoc at all six):

| Block | Row | Limit | Worst figure |
|---|---|---|---|
| frontend | fe_zin_dc, DC input impedance at code 8 with the chain behind it | at most 200 Ohm | 115.6 Ohm at ss_hot, 50 uA |
| postamp | pa_gain, DC gain | 1.33 to 1.85 | 1.54 at ff_cold to 1.74 at ss_cold |
| postamp | pa_s_match, s1 against s2 in the extraction | at most 2 fF | 0.71 fF |
| bias | bias_tail, the post-amplifier's tail current | 0.72 to 0.88 mA | 0.761 mA at ss_cold |
| reffilter | rf_corner, -3 dB corner of vref/vrep | 300 to 900 kHz | 331 kHz at ss_hot, 562 kHz at ff_cold |
| buffer | bf_gain, follower gain outp/vdp at 1 MHz | at least 0.76 | 0.872 at ss_hot |
| buffer | bf_out_match, outp against outn in the extraction | at most 2 fF | 0.16 fF |
| dcoc | dcoc_reach, how far the loop's reach passes -40 to +90 uA | at least 5 uA | 26.1 uA at ff_rhigh_hot_lv |

tests/test_layout.py reads the GDS files and checks the via arrays and straps against the op currents in tests/cases/layout_currents.txt (made by tools/currents.py), the distance from every nfet to a p-tap, the centroid of every trim bit, of the buffer's pairs and of the loop's sense pair and load mirror, the copies in bias against what they copy, and that no capacitor covers a device. Planted layout faults in frontend (a replica finger joined to the input) and buffer (a follower finger's source joined to the other output) are caught by their LVS.

![frontend layout](plots/frontend_layout.png) ![postamp layout](plots/postamp_layout.png) ![buffer layout](plots/buffer_layout.png)

![reffilter layout](plots/reffilter_layout.png) ![bias layout](plots/bias_layout.png)

![dcoc layout](plots/dcoc_layout.png)

## Model

model/piarxtia.va is a Verilog-A model of the whole front end with the pins of the transistor top level. `make model` compiles it with OpenVAF into build/model/piarxtia.osdi, and model/piarxtia.spice wraps it as the subcircuit piarxtia, so it drops into the bench fixture in place of the transistors. It holds only continuous-time constructs. Its equations are:

| Part | Equation |
|---|---|
| Input | v(in) = vin0 + Zin(s) i_in, with Zin(s) = rin (1 + s/wz_in) / (1 + s/(q_in w0_in) + (s/w0_in)^2) |
| Transimpedance | outp - outn = voff + tz(code) i_in (1 + s/w_deg) / (P(s, f0_vcg, q_vcg) P(s, f0_amp, q_amp)), with P(s, f0, q) = 1 + s/(q 2 pi f0) + (s/(2 pi f0))^2 |
| Trim | tz(code) = tz0 (1 - code_fit/code_span) / (1 - code/code_span), each trim pin read as a smooth step (width switch_width) at vdd - vsg_switch, where its pfet switch turns off |
| Offset loop | with dcoc_en above enable_ratio vdd, outp - outn loses its DC and its content below fc_loop: d(c)/dt = 2 pi fc_loop (v - c), and the output is v - c, where v is the DC-coupled differential output. With dcoc_en low, c is held at zero, so a rising dcoc_en starts from no correction and the output does not step |
| Outputs | outp and outn at vocm plus and minus half the differential voltage (voff is the DC-coupled mode's offset in the dark) |
| Noise | white and flicker current added to i_in (in_white, in_flicker / f^a), a voltage en in series with the input, whose current through the photodiode capacitance makes the rise with frequency, and a voltage eo at the output for the stages after the poles |
| Pins | ibias is a resistor rbias to vss, and vdd draws idd |

i_in is the current into the pin, so the input pole is not a parameter. It forms in the simulation, as on silicon, between the photodiode network and Zin. The lower pole pair holds the vcg pole and the pole of the degenerated post-amplifier, whose zero across the degeneration is w_deg. The upper pair holds the post-amplifier output and the followers. A pair with q below 0.5 is two real poles.

The model bench (`signoff sim signoff/piarxtia.toml model --corner CORNER`, benches/model.py) trims the part, runs the transistors at the trimmed code in the receiver mode (AC from 1 MHz to 20 GHz, a second AC run from 100 Hz to 10 MHz for the loop's corner, .noise, the DC levels in the dark in both modes, a sweep of the trim pins that are 1 from vdd down and a sweep of dcoc_en), fits every parameter from those runs with piarxtia/fit.py, writes the card piarxtia_parameters.spice into its run folder, runs the model in the same fixture, and prints model.tz_error_db, the largest difference in transimpedance from 1 MHz to the transistors' -3 dB frequency. The transimpedance is fitted from 1 MHz to twice that frequency, and the noise to five times it. No parameter is taken from an earlier run. The model row (at most 0.5 dB at tt) reads 0.153 dB in the sign-off run at 68e62d6 (0.096 dB with bias, reffilter, buffer and dcoc from their schematics and the loop before its repair, 0.041 dB before the loop). The largest difference lies at 1 MHz, where the transistors read 59.97 dBOhm and the model 59.82 dBOhm. The bench also prints the loop's corner of the transistors and of the model (21.28 and 21.28 kHz at tt), and the transimpedance of both with the pins that are 1 at 1.0 V and at 1.5 V.

The card fitted at tt, in the run of `make figures` at 67406d5:

| Parameter | Value | Meaning |
|---|---|---|
| tz0 | 980 Ohm | transimpedance at code_fit = 8 |
| code_span | 31.05 | the code at which the trimmed load would vanish (30 nominal) |
| fz_deg | 2.32 GHz | zero across the degeneration |
| f0_vcg, q_vcg | 1.76 GHz, 0.61 | lower pole pair |
| f0_amp, q_amp | 4.69 GHz, 0.89 | upper pole pair |
| rin | 92.3 Ohm | input resistance at DC |
| fz_in, f0_in, q_in | 1.48 GHz, 4.19 GHz, 0.29 | shape of Zin |
| in_white | 11.1 pA/sqrt(Hz) | white input current noise |
| in_flicker, a | 7.2e-15 A^2 at 1 Hz, 1.16 | flicker current noise |
| en_white | 7.1 nV/sqrt(Hz) | input voltage noise |
| eo_white | 2.7 nV/sqrt(Hz) | output stage noise, differential |
| vin0, vocm, voff | 0.421 V, 0.766 V, -2.64 mV | DC levels in the dark, voff in the DC-coupled mode |
| rbias, idd | 35.2 kOhm, 4.17 mA | bias pin and supply |
| fc_loop | 21.3 kHz | the loop's low corner |
| vsg_switch, switch_width | 0.94 V, 75 mV | where a trim pin's switch turns off, and how gradually |
| enable_ratio, enable_width | 0.473, 2.8 mV | where dcoc_en releases the loop, as a share of vdd |

Use the model within these limits. The poles are fitted with the fixture's load on the outputs (100 fF and 20 fF of wire a side), which the ideal output sources do not see, so a different load needs a new fit. A trim pin between vss and vdd is read with one smooth step, which follows the transistors' change from a pin at vdd within 0.05 dB at tt and 0.02 dB at ss_hot with the pin at 1.0 V, but is 0.23 dB off at ff_cold, where the switches turn off gradually. The loop is a first-order high-pass with no residual offset and no range limit. It has no bump, where the transistors' response rises into one between the loop's corner and 1 MHz, so the model reads about 0.15 dB under the transistors at 1 MHz at tt and further under near the bump's peak. Away from the fitted code the gain follows the nominal load table and the poles stay where they were fitted. Below the loop's corner the input-referred noise rises in both, because the transimpedance falls: at 10 kHz the model reads 403 pA/sqrt(Hz) against the transistors' 468, and at 100 kHz 102 against 98. From 1 MHz to 1 GHz the model's input noise lies from 9 % under to 8 % over the transistors', and its integral to 1 GHz reads 0.389 uA against 0.371 uA at tt. The model is linear: it does not limit, and it knows nothing of headroom.

## Long eyes and bit-error estimate

`make eye-long` and `make ber` run the model at tt and at ss_rlow_hot_lv, the corner with the lowest transistor eye, at 0 and 50 uA, each with a card fitted by the model bench on the extracted chain at that condition, in the receiver mode. The photocurrent starts at its average, so the model's loop starts centred. doc/records.md holds every figure with its command and commit (both at 3ba43df, with the documents being edited at the time).

| Condition | Eye without noise, PRBS7 x 79 (mV) | Eye with the model's noise (mV) | Output noise rms, model / transistors (mV) | Q, model / transistors | BER, model / transistors |
|---|---|---|---|---|---|
| tt, 0 uA | 19.52 | 14.37 | 0.816 / 0.740 | 11.8 / 13.1 | 1e-32 / 3e-39 |
| tt, 50 uA | 19.41 | 14.32 | 0.816 / 0.740 | 11.8 / 13.0 | 4e-32 / 1e-38 |
| ss_rlow_hot_lv, 0 uA | 18.61 | 13.37 | 0.836 / 0.738 | 11.0 / 12.5 | 1e-28 / 4e-36 |
| ss_rlow_hot_lv, 50 uA | 18.46 | 12.87 | 0.838 / 0.738 | 10.9 / 12.4 | 6e-28 / 2e-35 |

The estimate is Q = (V_eye / 2) / sigma and BER = 0.5 erfc(Q / sqrt(2)), with V_eye the noiseless opening at the sampling point that the eye measurement picks (threshold at the eye's centre, PRBS15) and sigma the differential output noise integrated from 10 kHz to 20 GHz in .noise. V_eye is the smallest opening over the pattern, so the figure holds for the worst bit. The model's loop leaves no residual offset, and in the transistors it is under 0.72 mV at every corner and 1.86 mV at mean plus 3 sigma of mismatch, so a decision at zero differential would see an opening smaller by at most twice that. The model does not limit. The eye with noise is the smallest opening over 10,033 bits with one seeded noise waveform, so it is one sample of the tails, not a bound. PRBS15 is not in the default run of `make eye-long`, because two PRBS15 runs with noise at tt were still running after about 40 minutes and were stopped. `make ber` runs PRBS15 without noise.

## Plots

| Plot | Made by | What it shows |
|---|---|---|
| plots/transimpedance.png | make plots | transimpedance against frequency from 100 Hz at every corner in the receiver mode, extracted, trimmed, with the model at tt, so the loop's corner shows |
| plots/zin.png | make plots | \|Zin\| against frequency at every corner, extracted, trimmed |
| plots/noise.png | make plots | input-referred noise density at every corner, extracted, trimmed, with the model at tt |
| plots/eye.png | make plots | the 1 Gb/s PRBS7 eye at tt in the dark, extracted |
| plots/LEAF_layout.png for frontend, postamp, bias, reffilter, buffer and dcoc | make layout-plots | the drawn leaves |

The curves come from runs of the model bench at each corner and of the eye bench at tt, made by `signoff sim` in build/plots (`make plots` at 3ba43df).

![Transimpedance](plots/transimpedance.png)

![Input impedance](plots/zin.png)

![Input noise density](plots/noise.png)

![Eye](plots/eye.png)

## Open items

Every row of the specification is built and met on the extracted chain, and so is every row of the offset loop and of the six leaves. The limiting amplifier, which turns the output into the CMOS data pair rxd and rxdb on a supply of its own, is not built yet, so a controller cannot take the data directly, and the design review's findings 27 to 29 and 31 stay open with it. No top macro places and routes the six drawn leaves together yet, so the wiring between them carries no extracted load. In frontend the trim branches of the input and replica loads are mirror pairs about the centre rather than full ABBA groups.
