# piarxtia datasheet

piarxtia converts the current of one photodiode into a differential voltage of 60 dBOhm (1000 Ohm) after trim, with more than 700 MHz of bandwidth, in SKY130 from 1.62 to 1.98 V and -40 to 125 C. An offset-cancellation loop removes the average photocurrent and the mismatch offset from the output below about 20 kHz, so that a decision at zero differential sees the data. Every figure names its source. "Extracted" means the input stage (frontend) and the post-amplifier (postamp) simulated from their extracted layouts (capacitance only) with the bias block, the reference filter, the buffer and the offset loop (dcoc) from their schematics with estimated wire loads. signoff's own tables call this mix "schematic", because not every leaf is drawn. "Model" means the Verilog-A model with the parameters that the model bench fits at that corner. The sign-off figures come from `signoff run signoff/piarxtia.toml`, the run that `make test` makes, and the figures before and after trim from `make figures`.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| in | input | 0.42 V at tt, 0.37 to 0.49 V over the corners | Photodiode anode. Photocurrent flows into the pin, dark to 50 uA average. The input impedance is 93 Ohm at tt and at most 117 Ohm to 500 MHz at any corner. Connect the photodiode's cathode to vdd |
| outp, outn | output | common mode in the table below, 0.51 to 1.01 V | Differential output for 100 fF a side. outp rises with photocurrent. In the receiver mode the DC difference is under 0.7 mV at 0 to 50 uA average |
| ibias | input | 0.69 V at tt, 0.74 V at ss_cold | 20 uA into the pin from a pfet source on vdd, with at least 0.3 V across it |
| trim3..trim0 | input | static; a 1 within 0.3 V of vdd, a 0 at vss | Trim code, trim3 the MSB. A 1 opens a load branch and raises the gain. Default code 8 (1000) |
| dcoc_en | input | static; a 1 above 0.6 vdd, a 0 below 0.4 vdd | 1 closes the offset loop (receiver mode), 0 holds it (DC-coupled mode). The pin switches at 0.48 vdd at tt |
| vdd, vss | supply | 1.62 to 1.98 V | 4.13 mA at tt in the dark without the bias source, 7.55 mW with a 500 MHz square of 20 uA pp about 50 uA and the bias source |

A trim pin at 1.5 V (0.3 V below vdd) leaves the gain within 0.001 dB of its value at vdd at tt, and at 1.0 V costs 0.44 dB at tt (the model bench's pin sweep, `signoff sim signoff/piarxtia.toml model --corner tt`). The photodiode's cathode belongs on vdd, and the benches put it there, with the photocurrent drawn from vdd. Its 0.1 pF then couples vdd into the input, and the supply figures below include that path.

The output common mode follows the process and the supply, so the next stage must take all of it (op bench at the trimmed code, in the dark):

| Corner | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|
| Output common mode (V), extracted | 0.765 | 0.530 | 0.506 | 1.007 | 0.606 | 0.630 |

## Modes

| Mode | dcoc_en | What the output carries | Used by |
|---|---|---|---|
| Receiver | 1 | The data about zero differential. The average photocurrent and the mismatch offset are removed below the loop's corner of 12.6 to 35.4 kHz | the link, and every bench but the trim |
| DC-coupled | 0 | The data plus the average photocurrent times the transimpedance, plus the mismatch offset, as the front end that the specification describes | the production trim, light monitoring, the transimpedance rows |

The loop's integrator is held on its reference while dcoc_en is low, so the net injection is zero, and a rising dcoc_en starts the loop from that held value. The output then moves smoothly from its DC-coupled level to zero, with no step. A 0 on dcoc_en is needed while the tester forces DC currents, because the closed loop would cancel them, and the trim procedure refuses a reading whose slope is that small.

## Operation

The photocurrent enters the source of a common-gate nfet_01v8 (88 um, 0.25 um, 0.6 mA) and leaves its drain, vcg, across a trimmed res_high_po load of 790 Ohm at code 8. A 667 Ohm res_high_po under the source sets the stage current together with the gate voltage vg. vg comes from one finger of the CG device standing on four units of the same resistor in series, fed with 1/16 of the stage current, so the stage current is 16 times the copy's and v(in) follows the resistor corner. The input stage's 1/gm (the model bench fits 92.5 Ohm at tt) against the 667 Ohm sink sends about 88 % of the photocurrent into the CG device, and the rest into the sink resistor. The input impedance is 93 Ohm at tt. The CG device is 0.25 um long so that its output resistance stays well above the load when it is hot and has little V_DS, which keeps the load's share of the input impedance small.

A replica of the stage, with its source left to its own resistor, makes the same DC level at vrep. A 100 kOhm res_high_po filters it into vref (320 kHz), with 5 pF of MIM capacitance to vdd and 47 fF to vss, so the replica's noise does not reach the output and vref follows vdd above the corner by 0.985, as vcg does.

The post-amplifier is an nfet_01v8_lvt pair (64 um, 0.8 mA a side) with 230 Ohm of res_high_po between the sources, a 0.5 pF MIM capacitor across that resistor, a single long tail a side, and 382 Ohm loads. Its gain is about 1.6 at DC. The capacitor adds a zero near the pole at vcg, which sets the bandwidth. Two lvt source followers at 0.5 mA drive the outputs. The bias block copies the 20 uA at ibias into every current of the chain. The tail reference is one loop, a pair finger on a tail finger held by the reference current, whose drain is lifted 0.3 V above the tail gate by a 30 kOhm level shift with a 1 pF bypass. Every line that the bias block feeds into the signal path has an RC filter.

The offset loop (dcoc) senses outp and outn through 47 kOhm of res_high_po a side, which hides the sense pair's gate capacitance, so the loop loads each output by at most 2.9 fF at 1 GHz. The sense pair is pfet_01v8_lvt (704 um2 a side, n-well on vdd) at 0.35 uA of tail, because a pfet_01v8 would need 1.7 V at the lowest output common mode. Its load is a wide-swing cascoded nfet mirror, and its output node carries an 8 pF MIM integrator in series with 62 kOhm, whose zero sits on the reference filter's pole. The integrator drives an nfet_01v8_lvt V-to-I device degenerated by 7.5 kOhm, whose current a pfet_01v8_lvt mirror multiplies by five into srep, the replica's source. A fixed sink of 50 uA at srep, five copies of the injection's 10 uA reference, lets the net injection span -40 to +90 uA referred to the input. A current into srep lowers the replica's current as photocurrent lowers the input stage's, so vref follows the average of vcg. The injection's noise sits behind the reference filter's 320 kHz corner, out of the signal band. A sink on in, the other place that the loop could correct, was not built: its noise would reach the input directly (about 57 nA at 80 uA by the architecture's estimate) and it would add capacitance at in, while at srep the measured cost of the whole loop is 0.2 to 0.7 % of input noise. In the DC-coupled mode a switch holds the integrator on the reference's gate, so the injection equals the sink, and the sense pair's gates are joined so that the open-loop amplifier stays linear. The loop takes 10 uA and 2.5 uA from the bias block, and its injection reaches 100 uA at 50 uA of photocurrent.

The sizes and their reasons are beside each device in `ip/`. The sizing sheet (doc/sizing.md, made by `make sizing` from the gm/ID tables in doc/gmid) gives each main device's operating point from the tables.

## Offset-cancellation loop

The loop is a single integrator around the front end. Its low corner is G_s g_inj TZ / (2 pi C), with G_s the sense pair's transconductance, g_inj the injection's transconductance referred to srep, TZ the transimpedance and C the 8 pF integrator. It is lowest when hot, because the pair runs in weak inversion on a fixed current, and highest at ff_cold. The figures come from the dcoc bench (benches/dcoc.py) in `signoff run signoff/piarxtia.toml`: the residual is outp - outn at DC read 198 us after dcoc_en rises from the DC-coupled operating point, the corner and its peaking come from an AC run, and the range check reads the residual with -40 and +90 uA of input current.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|
| Residual outp - outn (mV), 0 / 25 / 50 uA | 0.00 / 0.14 / 0.28 | 0.10 / 0.30 / 0.53 | 0.03 / 0.19 / 0.34 | -0.06 / 0.06 / 0.17 | 0.03 / 0.18 / 0.33 | 0.07 / 0.28 / 0.52 |
| Residual at -40 / +90 uA of input current (mV) | -0.31 / 0.48 | -0.30 / 1.04 | -0.32 / 0.59 | -0.31 / 0.33 | -0.30 / 0.57 | -0.33 / 1.14 |
| Output held in the DC-coupled mode, 0 / 50 uA (mV) | -2.5 / 46.9 | -1.5 / 48.2 | -1.2 / 49.3 | -4.3 / 47.1 | -2.1 / 45.9 | -2.0 / 47.4 |
| Low corner (kHz), 0 / 50 uA | 18.7 / 22.2 | 12.6 / 15.0 | 18.2 / 21.2 | 29.6 / 35.4 | 17.6 / 21.6 | 13.1 / 15.5 |
| Peaking above the corner (dB), 0 / 50 uA | 0.37 / 0.40 | 0.34 / 0.37 | 0.30 / 0.31 | 0.45 / 0.47 | 0.45 / 0.49 | 0.36 / 0.39 |
| Sense network on outp at 1 GHz (fF) | 2.72 | 2.88 | 2.88 | 2.57 | 2.61 | 2.82 |
| Input noise, receiver over DC-coupled mode | 1.0036 | 1.0018 | 1.0026 | 1.0074 | 1.0036 | 1.0020 |
| Tail and injection devices from saturation (V) | 0.220 | 0.293 | 0.175 | 0.163 | 0.221 | 0.315 |

Over ten mismatch samples at tt the residual's mean plus and minus 3 sigma spans -1.77 to 1.82 mV at 0 uA and -1.51 to 2.10 mV at 50 uA, a 3 sigma of 1.80 mV (own row dcoc_offset_mismatch, at most 3 mV about the mean). By the kit's matching constants the sense pair's threshold mismatch gives 0.58 mV sigma and the load mirror's 0.39 mV, which make most of it, and the loop gain of about 180 at tt (the held output's step between 0 and 50 uA over the residual's step) leaves little of the front end's own offset. In the receiver mode the input noise to 1 GHz is 0.2 to 0.7 % higher than in the DC-coupled mode (noise bench), because the loop's devices sit behind the reference filter and the sense network's noise reaches the output only below the corner. Each of the loop's devices is under 1.6 % of the total noise at tt.

The settle bench (benches/settle.sp) times three events to within 2 mV of the final output: the average photocurrent stepping from 0 to 50 uA, dcoc_en rising at 50 uA, and vdd, ibias, the trim pins and dcoc_en ramping from 0 in 1 us with 50 uA of photocurrent. Power-up takes longest, because the 1 MOhm and 4 pF on vg settle before the loop can finish.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|
| Average steps 0 to 50 uA (us) | 21.8 | 32.7 | 23.5 | 13.5 | 21.8 | 31.4 |
| dcoc_en rises at 50 uA (us) | 21.4 | 32.3 | 23.2 | 13.1 | 21.4 | 30.9 |
| vdd and ibias ramp from 0 in 1 us (us) | 47.7 | 63.9 | 55.5 | 33.8 | 44.7 | 60.5 |

With the loop closed, the eye about zero differential (twice the smaller of the lowest one and minus the highest zero at the best sampling phase) stays close to the centred eye. Runs of 72 identical ones and zeros inserted into the PRBS7 pattern cost at most 0.19 mV of the opening about zero, because 72 ns is short against the corner's time constant (cid bench).

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|
| Centred eye (mV), 0 / 50 uA | 19.56 / 19.45 | 19.73 / 19.59 | 20.04 / 19.93 | 20.14 / 20.04 | 18.70 / 18.56 | 19.64 / 19.50 |
| Eye about zero (mV), 0 / 50 uA | 19.55 / 18.89 | 19.52 / 18.54 | 19.98 / 19.24 | 20.04 / 19.69 | 18.63 / 17.91 | 19.50 / 18.47 |
| Eye about zero with 72-digit runs (mV), 0 / 50 uA | 19.47 / 18.80 | 19.46 / 18.47 | 19.93 / 19.18 | 19.86 / 19.57 | 18.52 / 17.77 | 19.44 / 18.40 |

## Trim

Each load is a fixed leg of 1.16 kOhm (two units of 2.32 kOhm) in parallel with four binary-weighted branches (17.4, 8.7, 4.35 and 2.18 kOhm), each with a pfet_01v8 switch at vdd whose on resistance is 5 % of its branch. A 1 on a trim pin opens its branch. The load conductance follows G(c) = Gmax (1 - c/30), so the load doubles from code 0 to code 15. The step is 0.29 dB at code 0, 0.40 dB near code 8 and 0.56 dB at code 15, and the range is -2.7 dB to +3.3 dB about code 8. Both loads take the same pins, so the replica keeps tracking the input stage.

The production trim (piarxtia/trim.py) runs on the tester at 27 C and 1.8 V, with the part at its own process and dcoc_en at 0, the DC-coupled mode, for every reading:

1. Set code 8, force 10 uA and then 40 uA into in, and read outp - outn each time. The transimpedance is the slope, so the offset drops out.
2. Predict the code from the nominal load table (the step table below).
3. Set the predicted code and measure again, then measure its neighbour on the side of 60 dBOhm.
4. Keep whichever is closer to 60 dBOhm, and program it on the trim pins.

The procedure refuses the part for a reading that is not a finite number, a slope under a tenth of the window's low end (under 67 Ohm, what the closed loop leaves when dcoc_en was left at 1), a slope that is not positive, a code-8 figure outside 56.5 to 62.8 dBOhm, or a final figure more than half a step plus 0.1 dB from 60 dBOhm. A refused part keeps code 8, and the trim bench reports it so (trim_accepted = 0) with its transimpedance at code 8. Every other bench then measures the part at code 8, as it leaves the tester. The step at each code, read on the transistors at three corners, is in the table under the figures below.

Over 30 mismatch samples (doc/mismatch.md, `make mismatch`, last run at 2381e84, before the loop and the layout repairs) the code-8 figure spreads by about 0.3 dB, one sigma. At the process corners the part that lies nearest the window's ends is about 2 sigma from its low end at ff_cold and 3.6 sigma from its high end at ss_hot.

## Figures at each corner

The transimpedance is given at code 8 and after a trim made at 27 C and 1.8 V at the corner's process. The eye, bandwidth, input impedance and noise are given at code 8 and at the trimmed code. The input current is 0 and 50 uA average where two values are given. ss_rlow_hot_lv and ff_rhigh_hot_lv are crossings that the locked corners do not pair (see the README). At tt the trim keeps code 8, so its two columns agree.

<!-- figures: generated by make figures (tools/figures.py), do not edit -->

Made by `make figures` at ace45a4. Each figure comes from `signoff sim signoff/piarxtia.toml BENCH --corner CORNER --samples 0`, once at the code that the production trim picks at 27 C and 1.8 V and once at code 8 (PIARXTIA_CODE=8, which skips the trim). The run folders are in build/figures.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|---|
| Code after trim | extracted | 8 | 4 | 4 | 13 | 13 | 4 |
| Transimpedance at 27 C, 1.8 V, code 8 (dBOhm) | extracted | 59.89 | 61.47 | 61.47 | 57.83 | 57.83 | 61.40 |
| Transimpedance, code 8 (dBOhm) | extracted | 59.89 | 61.34 | 61.45 | 58.16 | 57.58 | 61.30 |
| Transimpedance, trimmed (dBOhm) | extracted | 59.89 | 59.94 | 60.08 | 60.25 | 59.65 | 59.90 |
| Eye opening (mV), code 8, 0 / 50 uA | extracted | 19.56 / 19.45 | 23.15 / 22.99 | 23.44 / 23.30 | 15.99 / 15.91 | 14.97 / 14.86 | 23.03 / 22.88 |
| Eye opening (mV), trimmed, 0 / 50 uA | extracted | 19.56 / 19.45 | 19.73 / 19.59 | 20.04 / 19.93 | 20.14 / 20.04 | 18.70 / 18.56 | 19.64 / 19.50 |
| -3 dB bandwidth (MHz), code 8, 0 / 50 uA | extracted | 2002 / 1987 | 1622 / 1617 | 2005 / 1996 | 2347 / 2325 | 1784 / 1770 | 1661 / 1653 |
| -3 dB bandwidth (MHz), trimmed, 0 / 50 uA | extracted | 2002 / 1987 | 1986 / 1976 | 2443 / 2430 | 1428 / 1409 | 1134 / 1123 | 2042 / 2029 |
| Largest |Zin| to 500 MHz (Ohm), code 8, 0 / 50 uA | extracted | 92 / 96 | 117 / 120 | 90 / 94 | 76 / 79 | 105 / 108 | 115 / 119 |
| Largest |Zin| to 500 MHz (Ohm), trimmed, 0 / 50 uA | extracted | 92 / 96 | 113 / 117 | 88 / 91 | 80 / 82 | 109 / 112 | 111 / 115 |
| Input-referred noise to 1 GHz (uA), code 8 | extracted | 0.370 | 0.398 | 0.300 | 0.355 | 0.497 | 0.391 |
| Input-referred noise to 1 GHz (uA), trimmed | extracted | 0.370 | 0.432 | 0.325 | 0.321 | 0.450 | 0.424 |
| Input-referred noise to 1 GHz (uA), trimmed | model | 0.387 | 0.454 | 0.344 | 0.334 | 0.461 | 0.445 |
| -3 dB bandwidth (MHz), trimmed, 0 uA | model | 2022 | 1966 | 2429 | 1497 | 1165 | 2021 |
| Offset loop's low corner (kHz), trimmed, 0 uA | extracted | 18.2 | 12.4 | 17.7 | 28.4 | 17.1 | 12.8 |
| Model against transistors, 1 MHz to -3 dB (dB) | model | 0.096 | 0.096 | 0.113 | 0.170 | 0.116 | 0.118 |

### Transimpedance at each code

Read as the trim reads it (the slope of outp - outn between 10 and 40 uA) at the corner's own temperature and supply, with the trim deck and the files of the trim run at that corner. The nominal column is the load table from which the trim predicts the code.

| Code | Pins trim3..trim0 | Nominal (dB from code 8) | tt (dBOhm) | step (dB) | ss_hot (dBOhm) | step (dB) | ff_cold (dBOhm) | step (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0000 | -2.69 | 57.33 |  | 58.75 |  | 55.62 |  |
| 1 | 0001 | -2.40 | 57.61 | 0.28 | 59.03 | 0.28 | 55.90 | 0.28 |
| 2 | 0010 | -2.09 | 57.91 | 0.29 | 59.33 | 0.29 | 56.19 | 0.29 |
| 3 | 0011 | -1.78 | 58.21 | 0.30 | 59.63 | 0.30 | 56.50 | 0.30 |
| 4 | 0100 | -1.45 | 58.52 | 0.31 | 59.94 | 0.32 | 56.81 | 0.31 |
| 5 | 0101 | -1.11 | 58.85 | 0.32 | 60.27 | 0.32 | 57.13 | 0.33 |
| 6 | 0110 | -0.76 | 59.19 | 0.34 | 60.61 | 0.34 | 57.47 | 0.34 |
| 7 | 0111 | -0.39 | 59.54 | 0.35 | 60.96 | 0.35 | 57.82 | 0.35 |
| 8 | 1000 | +0.00 | 59.89 | 0.36 | 61.34 | 0.38 | 58.16 | 0.34 |
| 9 | 1001 | +0.40 | 60.27 | 0.38 | 61.72 | 0.38 | 58.54 | 0.38 |
| 10 | 1010 | +0.83 | 60.67 | 0.40 | 62.13 | 0.41 | 58.94 | 0.40 |
| 11 | 1011 | +1.27 | 61.09 | 0.42 | 62.56 | 0.43 | 59.36 | 0.42 |
| 12 | 1100 | +1.74 | 61.52 | 0.44 | 63.03 | 0.47 | 59.79 | 0.43 |
| 13 | 1101 | +2.24 | 61.98 | 0.46 | 63.56 | 0.53 | 60.25 | 0.46 |
| 14 | 1110 | +2.77 | 62.47 | 0.48 | 64.29 | 0.72 | 60.73 | 0.48 |
| 15 | 1111 | +3.33 | 62.98 | 0.51 | 65.68 | 1.40 | 61.24 | 0.51 |

<!-- figures: end -->

At ss_hot the top codes are never picked (code 8 reads 61.4 dBOhm there and the trim picks code 4), and above code 12 the post-amplifier tails leave saturation (-0.04 V at code 15 in the op bench), so the step grows to 1.4 dB at code 15. The row on the tails at codes 13 to 15 holds at the corners where parts reach those codes (ss_rlow_hot_lv and ff_cold).

The sign-off run (`signoff run signoff/piarxtia.toml`) judges the same benches at the trimmed code. Its worst figures are in the README. Its operating-point rows read as follows at the trimmed code, in the receiver mode, in the dark.

| Figure (extracted, trimmed) | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv | Limit |
|---|---|---|---|---|---|---|---|
| Tails and follower sinks from saturation (V) | 0.47 | 0.26 | 0.30 | 0.63 | 0.20 | 0.36 | at least 0.1 |
| The same at code 8 (V) | 0.47 | 0.19 | 0.23 | 0.74 | 0.30 | 0.28 | reported |
| The same at codes 13 to 15 (V) | | | | 0.57 | 0.14 | | at least 0.1 |
| Bias devices from saturation (V) | 0.074 | 0.077 | 0.063 | 0.067 | 0.083 | 0.059 | at least 0.03 |
| vdd - v(ibias) (V) | 1.11 | 0.95 | 0.88 | 1.27 | 0.95 | 0.98 | at least 0.3 |
| Largest \|V_GS\| (V), a closed trim switch | 1.80 | 1.62 | 1.62 | 1.98 | 1.62 | 1.62 | |
| Offset loop's tail and injection from saturation (V) | 0.220 | 0.293 | 0.175 | 0.163 | 0.221 | 0.315 | reported |

The output offset in the DC-coupled mode in the dark is -2.52 mV at tt and -3.41 to -1.41 mV over the corners on the nominal netlist (trim bench, code 8), most of it the net injection of about 2.3 uA that the loop's mirrors leave when held, because their drains sit at different voltages. Over ten mismatch samples at tt the mean plus and minus 3 sigma spans -34.2 to 37.5 mV at code 8, a 3 sigma of 35.8 mV or about 36 uA at the input, and the centred eye stays at least 19.32 mV in every sample (17.51 mV about zero with the loop closed). The trim bench logs each device's share of the offset from the kit's matching constants: 10.4 uA for one sigma at tt, led by the two followers (28 % each), then the fixed legs of the loads, the post-amplifier pair and the sink resistors. The loop's devices are not among the ten largest. Note that in ngspice the kit draws one mismatch value for an instance and does not scale it by m, so a schematic device written with m fingers varies as much as one finger. The followers are such a device in the schematic buffer, and their share is overstated. With a draw for each finger the log gives 7.2 uA. The drawn cells have an instance for each finger and are not affected. In the receiver mode the loop removes this offset (the section above). Power at tt is 7.55 mW with a 500 MHz square of 20 uA pp about 50 uA at the input, the bench's 20 uA bias source and the photocurrent drawn from vdd included (7.31 mW before the loop, with the photocurrent from ground).

The supply bench runs in the receiver mode with the photodiode's cathode on vdd. At tt the differential output moves by -39.7 / -39.2 dB per volt of supply at 1 MHz, -47.0 / -47.3 dB at 100 MHz and -13.8 / -13.7 dB at 1 GHz (0 / 50 uA, sign-off run), and at ss_hot by -44.7 / -44.4, -41.7 / -41.8 and -10.4 / -10.3 dB. A 10 mV step on vdd during the eye leaves 19.38 mV of opening at tt and 19.59 mV at ss_hot (own row supply_eye). Before the loop, with the cathode on ideal ground, the figures at tt were -42.0 / -43.9, -24.1 / -24.5 and -4.0 / -4.4 dB. The two changes were not run apart, so their shares of the difference are not known.

The ten crossings of the corners (slow devices cold at high supply, fast devices hot at low supply, and each process with the opposite resistor corner, hot and cold at both supply ends) are in doc/crossings.md, made by `make crossings` and last committed in 2381e84, before the offset loop and the layout repairs. It was not rerun for the loop. At that commit every row held there where the configuration holds it, and no device that carries current left saturation. The crossings ss_rlow_hot_lv and ff_rhigh_hot_lv are corners of the sign-off run, so every row above is judged there on the present design.

## Noise

The largest terms at tt in the receiver mode, from the noise bench's summary in `signoff run signoff/piarxtia.toml` (extracted core, 10 kHz to 1 GHz). Each device's share of the output noise is referred to the input by the ratio of the integrated totals, so the terms are estimates, and the fingers of a drawn device are summed under its schematic name. The total is 0.137 uA^2 (0.370 uA), and the offset loop's devices are each under 1.6 % of it.

| Device | Term (uA^2) | Share |
|---|---|---|
| Sink resistor of the input stage | 0.025 | 18 % |
| Fixed leg of the input load | 0.019 | 14 % |
| Post-amplifier tails, both | 0.027 | 20 % |
| CG device | 0.011 | 8 % |
| Degeneration resistor | 0.009 | 7 % |
| Post-amplifier pair, both | 0.012 | 9 % |
| Post-amplifier loads, both | 0.008 | 6 % |
| Follower sinks and followers, all four | 0.013 | 9 % |
| Trim branches that are on | 0.007 | 5 % |

## Layout

frontend and postamp are drawn by layout/core.py (`make layout`, which writes build/gds). The script reads every size from ip/, so a change of size needs only a rerun. In frontend the input and replica CG devices are eight four-finger units in ABBA order, each on its own diffusion so that input and replica take the same number of end fingers, with a shorted dummy row at each end, the sink resistors are ABBA with dummies, and the fixed legs of the two loads are ABBA with the trim branches of input and replica at mirror positions about the same centre. The trim switches share one pfet row in which every bit is common centroid (bit 0 as two half-width fingers a side). In postamp the pair, the tails and the two loads are ABBA with dummies at the row ends, and the 0.5 pF capacitor sits above the tails, over no device or lower metal, with s1 and s2 as mirror-image met3 lines either side of it. A p-tap strip runs under the CG row and on both sides of the tails, so every nfet lies within 10 um of a tap. Every via array and strap carries at most half of the kit's 90 C current limit at the largest current that the op bench finds over the corners and codes 7 to 15, plus 10 %. Every port is labelled on metal in the top cell.

| Block | Size (um) | Area (um2) | Wiring capacitance (fF) | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|---|
| frontend | 29.8 x 80.6 | 2404 | 173 (in 21.1, vcg 22.2, vrep 22.3, srep 20.3) | 0, 0 | match |
| postamp | 30.1 x 59.3 | 1783 | 221 (s1 99.3, s2 100.0) | 0, 0 | match |

The figures are from `signoff run signoff/frontend.toml` and `signoff run signoff/postamp.toml`, with the per-net capacitances summed from their extracted netlists. Each configuration has one row on its block alone, on the extracted netlist at the four locked corners: the DC input impedance of frontend at code 8 (at most 200 Ohm, worst 115.6 Ohm at ss_hot) and the DC gain of postamp (1.33 to 1.85, from 1.54 at ff_cold to 1.74 at ss_cold). postamp has a second row, pa_s_match: s1 and s2 carry 0.71 fF of difference in the extraction, against at most 2 fF. tests/test_layout.py reads the GDS and checks the via arrays and straps against the op currents in tests/cases/layout_currents.txt (made by tools/currents.py), the distance from every nfet to a p-tap (5.9 um at most in frontend, 9.5 um in postamp), the centroid of every trim bit, and the capacitor's place.

![frontend layout](plots/frontend_layout.png)

![postamp layout](plots/postamp_layout.png)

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

The model bench (`signoff sim signoff/piarxtia.toml model --corner CORNER`, benches/model.py) trims the part, runs the transistors at the trimmed code in the receiver mode (AC from 1 MHz to 20 GHz, a second AC run from 100 Hz to 10 MHz for the loop's corner, .noise, the DC levels in the dark in both modes, a sweep of the trim pins that are 1 from vdd down and a sweep of dcoc_en), fits every parameter from those runs with piarxtia/fit.py, writes the card piarxtia_parameters.spice into its run folder, runs the model in the same fixture, and prints model.tz_error_db, the largest difference in transimpedance from 1 MHz to the transistors' -3 dB frequency. The transimpedance is fitted from 1 MHz to twice that frequency, and the noise to five times it. No parameter is taken from an earlier run. The model row (at most 0.5 dB at tt) reads 0.096 dB. Before the loop it read 0.041 dB. Most of the difference is the loop's rise of about 0.1 dB at 1 MHz, which a first-order high-pass does not carry. The bench also prints the loop's corner of the transistors and of the model (18.22 and 18.22 kHz at tt), and the transimpedance of both with the pins that are 1 at 1.0 V and at 1.5 V.

The card fitted at tt, in the run of `make figures`:

| Parameter | Value | Meaning |
|---|---|---|
| tz0 | 981 Ohm | transimpedance at code_fit = 8 |
| code_span | 31.18 | the code at which the trimmed load would vanish (30 nominal) |
| fz_deg | 2.71 GHz | zero across the degeneration |
| f0_vcg, q_vcg | 1.85 GHz, 0.62 | lower pole pair |
| f0_amp, q_amp | 5.00 GHz, 0.92 | upper pole pair |
| rin | 92.5 Ohm | input resistance at DC |
| fz_in, f0_in, q_in | 1.48 GHz, 4.18 GHz, 0.29 | shape of Zin |
| in_white | 11.2 pA/sqrt(Hz) | white input current noise |
| in_flicker, a | 4.4e-15 A^2 at 1 Hz, 1.14 | flicker current noise |
| en_white | 7.3 nV/sqrt(Hz) | input voltage noise |
| eo_white | 2.6 nV/sqrt(Hz) | output stage noise, differential |
| vin0, vocm, voff | 0.421 V, 0.765 V, -2.52 mV | DC levels in the dark, voff in the DC-coupled mode |
| rbias, idd | 34.5 kOhm, 4.13 mA | bias pin and supply |
| fc_loop | 18.2 kHz | the loop's low corner |
| vsg_switch, switch_width | 0.94 V, 75 mV | where a trim pin's switch turns off, and how gradually |
| enable_ratio, enable_width | 0.477, 2.9 mV | where dcoc_en releases the loop, as a share of vdd |

Use the model within these limits. The poles are fitted with the fixture's load on the outputs (100 fF and 20 fF of wire a side), which the ideal output sources do not see, so a different load needs a new fit. A trim pin between vss and vdd is read with one smooth step, which follows the transistors within 0.06 dB at tt and ss_hot with the pin at 1.0 V but is 0.23 dB off at ff_cold, where the switches turn off gradually between 0.98 and 1.25 V. The loop is a first-order high-pass with no residual offset, no range limit and no peaking. Away from the fitted code the gain follows the nominal load table and the poles stay where they were fitted. Below 1 MHz the flicker fit reads 225 pA/sqrt(Hz) at 10 kHz against the transistors' 161, and 76 against 91 at 100 kHz, because the transistors' low-frequency noise has the shape of the reference filter's corner rather than 1/f. From 1 MHz to 1 GHz the model's input noise is 0 to 10 % above the transistors', so its integral to 1 GHz reads 0.388 uA against 0.368 uA at tt. The model is linear: it does not limit, and it knows nothing of headroom.

## Long eyes and bit-error estimate

`make eye-long` and `make ber` run the model at tt and at ss_rlow_hot_lv, the corner with the lowest transistor eye, at 0 and 50 uA, each with a card fitted by the model bench at that condition, in the receiver mode. The photocurrent starts at its average, so the model's loop starts centred. doc/records.md holds every figure with its command and commit (ace45a4, with the documents being edited at the time).

| Condition | Eye without noise, PRBS7 x 79 (mV) | Eye with the model's noise (mV) | Output noise rms, model / transistors (mV) | Q, model / transistors | BER, model / transistors |
|---|---|---|---|---|---|
| tt, 0 uA | 19.54 | 14.26 | 0.834 / 0.761 | 11.6 / 12.7 | 2e-31 / 2e-37 |
| tt, 50 uA | 19.42 | 14.12 | 0.841 / 0.761 | 11.4 / 12.6 | 2e-30 / 8e-37 |
| ss_rlow_hot_lv, 0 uA | 18.63 | 13.28 | 0.852 / 0.756 | 10.8 / 12.2 | 1e-27 / 1e-34 |
| ss_rlow_hot_lv, 50 uA | 18.48 | 12.77 | 0.861 / 0.756 | 10.6 / 12.1 | 1e-26 / 5e-34 |

The estimate is Q = (V_eye / 2) / sigma and BER = 0.5 erfc(Q / sqrt(2)), with V_eye the noiseless opening at the sampling point that the eye measurement picks (threshold at the eye's centre, PRBS15) and sigma the differential output noise integrated from 10 kHz to 20 GHz in .noise. V_eye is the smallest opening over the pattern, so the figure holds for the worst bit. The model's loop leaves no residual offset, and in the transistors it is under 0.7 mV at every corner and 2.1 mV at 3 sigma of mismatch, so a decision at zero differential would see an opening smaller by at most twice that. The model does not limit. The eye with noise is the smallest opening over 10,033 bits with one seeded noise waveform, so it is one sample of the tails, not a bound. PRBS15 is not in the default run of `make eye-long`, because two PRBS15 runs with noise at tt were still running after about 40 minutes and were stopped. `make ber` runs PRBS15 without noise.

## Plots

| Plot | Made by | What it shows |
|---|---|---|
| plots/transimpedance.png | make plots | transimpedance against frequency from 100 Hz at every corner in the receiver mode, extracted, trimmed, with the model at tt, so the loop's corner shows |
| plots/zin.png | make plots | \|Zin\| against frequency at every corner, extracted, trimmed |
| plots/noise.png | make plots | input-referred noise density at every corner, extracted, trimmed, with the model at tt |
| plots/eye.png | make plots | the 1 Gb/s PRBS7 eye at tt in the dark, extracted |
| plots/frontend_layout.png, plots/postamp_layout.png | make layout-plots | the drawn cells |

The curves come from runs of the model bench at each corner and of the eye bench at tt, made by `signoff sim` in build/plots.

![Transimpedance](plots/transimpedance.png)

![Input impedance](plots/zin.png)

![Input noise density](plots/noise.png)

![Eye](plots/eye.png)

## Open items

Every row of the specification is built and met, and so is every row of the offset loop. The limiting amplifier, which turns the output into the CMOS data pair rxd and rxdb on a supply of its own, is not built yet, so a controller cannot take the data directly, and the design review's findings 27 to 29 and 31 stay open with it. The bias block, the reference filter, the buffer and the offset loop are not drawn, so their figures carry estimated wire loads. In frontend the trim branches of the input and replica loads are mirror pairs about the centre rather than full ABBA groups. doc/crossings.md and doc/mismatch.md are the records of their runs at 2381e84, before the offset loop.
