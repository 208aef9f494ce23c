# piarxtia datasheet

piarxtia converts the current of one photodiode into a differential voltage of 60 dBOhm (1000 Ohm) after trim, with more than 700 MHz of bandwidth, in SKY130 from 1.62 to 1.98 V and -40 to 125 C. Every figure names its source. "Extracted" means the input stage (frontend) and the post-amplifier (postamp) simulated from their extracted layouts (capacitance only) with the bias block, the reference filter and the buffer from their schematics with estimated wire loads. signoff's own tables call this mix "schematic", because not every leaf is drawn. "Model" means the Verilog-A model with the parameters that the model bench fits at that corner. The sign-off figures come from `signoff run signoff/piarxtia.toml`, the run that `make test` makes, and the figures before and after trim from `make figures`.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| in | input | 0.42 V at tt, 0.37 to 0.49 V over the corners | Photodiode anode. Photocurrent flows into the pin, dark to 50 uA average. The input impedance is 93 Ohm at tt and at most 120 Ohm to 500 MHz at any corner |
| outp, outn | output | common mode 0.77 V at tt, 0.51 V at ss_cold | Differential output for 100 fF a side. outp rises with photocurrent. The output offset in the dark is 31.6 mV at 3 sigma of mismatch, at code 8 |
| ibias | input | 0.69 V at tt, 0.74 V at ss_cold | 20 uA into the pin from a pfet source on vdd, with at least 0.3 V across it |
| trim3..trim0 | input | vdd or vss, static | Trim code, trim3 the MSB. A 1 opens a load branch and raises the gain. Default code 8 (1000) |
| vdd, vss | supply | 1.62 to 1.98 V | 4.06 mA at tt without the bias source, 7.31 mW with a 500 MHz square of 20 uA pp about 50 uA |

## Operation

The photocurrent enters the source of a common-gate nfet_01v8 (88 um, 0.25 um, 0.6 mA) and leaves its drain, vcg, across a trimmed res_high_po load of 790 Ohm at code 8. A 667 Ohm res_high_po under the source sets the stage current together with the gate voltage vg. vg comes from one finger of the CG device standing on four units of the same resistor in series, fed with 1/16 of the stage current, so the stage current is 16 times the copy's and v(in) follows the resistor corner. About 87 % of the photocurrent reaches the CG device and the rest flows into the sink resistor. The input impedance is 93 Ohm at tt. The CG device is 0.25 um long so that its output resistance stays well above the load when it is hot and has little V_DS, which keeps the load's share of the input impedance small.

A replica of the stage, with its source left to its own resistor, makes the same DC level at vrep. A 100 kOhm res_high_po filters it into vref (320 kHz), with 5 pF of MIM capacitance to vdd and 47 fF to vss, so the replica's noise does not reach the output and vref follows vdd above the corner by 0.985, as vcg does.

The post-amplifier is an nfet_01v8_lvt pair (64 um, 0.8 mA a side) with 230 Ohm of res_high_po between the sources, a 0.5 pF MIM capacitor across that resistor, a single long tail a side, and 382 Ohm loads. Its gain is about 1.6 at DC. The capacitor adds a zero near the pole at vcg, which sets the bandwidth. Two lvt source followers at 0.5 mA drive the outputs. The bias block copies the 20 uA at ibias into every current of the chain. The tail reference is one loop, a pair finger on a tail finger held by the reference current, whose drain is lifted 0.3 V above the tail gate by a 30 kOhm level shift with a 1 pF bypass. A 2 uA step into that loop settles without overshoot. Every line that the bias block feeds into the signal path has an RC filter.

The sizes and their reasons are beside each device in `ip/`. The sizing sheet (doc/sizing.md, made by `make sizing` from the gm/ID tables in doc/gmid) gives each main device's operating point from the tables.

## Trim

Each load is a fixed leg of 1.16 kOhm (two units of 2.32 kOhm) in parallel with four binary-weighted branches (17.4, 8.7, 4.35 and 2.18 kOhm), each with a pfet_01v8 switch at vdd whose on resistance is 5 % of its branch. A 1 on a trim pin opens its branch. The load conductance follows G(c) = Gmax (1 - c/30), so the load doubles from code 0 to code 15. The step is 0.29 dB at code 0, 0.40 dB near code 8 and 0.56 dB at code 15, and the range is -2.7 dB to +3.3 dB about code 8. Both loads take the same pins, so the replica keeps tracking the input stage.

The production trim (piarxtia/trim.py) runs on the tester at 27 C and 1.8 V, with the part at its own process:

1. Set code 8, force 10 uA and then 40 uA into in, and read outp - outn each time. The transimpedance is the slope, so the offset drops out.
2. Predict the code from the nominal load table (the step table below).
3. Set the predicted code and measure again, then measure its neighbour on the side of 60 dBOhm.
4. Keep whichever is closer to 60 dBOhm, and program it on the trim pins.

The procedure refuses the part for a reading that is not a finite number, a slope that is not positive, a code-8 figure outside 56.5 to 62.8 dBOhm, or a final figure more than half a step plus 0.1 dB from 60 dBOhm. A refused part keeps code 8, and the trim bench reports it so (trim_accepted = 0) with its transimpedance at code 8. Every other bench then measures the part at code 8, as it leaves the tester. The step at each code, read on the transistors at three corners, is in the table under the figures below.

Over 30 mismatch samples (doc/mismatch.md, `make mismatch`) the code-8 figure spreads by about 0.3 dB, one sigma. At the process corners the part that lies nearest the window's ends is about 2 sigma from its low end at ff_cold and 3.6 sigma from its high end at ss_hot.

## Figures at each corner

The transimpedance is given at code 8 and after a trim made at 27 C and 1.8 V at the corner's process. The eye, bandwidth, input impedance and noise are given at code 8 and at the trimmed code. The input current is 0 and 50 uA average where two values are given. ss_rlow_hot_lv and ff_rhigh_hot_lv are crossings that the locked corners do not pair (see the README). At tt the trim keeps code 8, so its two columns agree.

<!-- figures: generated by make figures (tools/figures.py), do not edit -->

Made by `make figures` at 98cc225. Each figure comes from `signoff sim signoff/piarxtia.toml BENCH --corner CORNER --samples 0`, once at the code that the production trim picks at 27 C and 1.8 V and once at code 8 (PIARXTIA_CODE=8, which skips the trim). The run folders are in build/figures.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv |
|---|---|---|---|---|---|---|---|
| Code after trim | extracted | 8 | 4 | 4 | 13 | 13 | 4 |
| Transimpedance at 27 C, 1.8 V, code 8 (dBOhm) | extracted | 59.91 | 61.49 | 61.49 | 57.85 | 57.85 | 61.41 |
| Transimpedance, code 8 (dBOhm) | extracted | 59.91 | 61.36 | 61.47 | 58.18 | 57.61 | 61.31 |
| Transimpedance, trimmed (dBOhm) | extracted | 59.91 | 59.96 | 60.10 | 60.26 | 59.67 | 59.92 |
| Eye opening (mV), code 8, 0 / 50 uA | extracted | 19.60 / 19.53 | 23.21 / 23.11 | 23.48 / 23.41 | 16.02 / 15.97 | 15.01 / 14.93 | 23.08 / 22.99 |
| Eye opening (mV), trimmed, 0 / 50 uA | extracted | 19.60 / 19.53 | 19.77 / 19.68 | 20.08 / 20.01 | 20.21 / 20.15 | 18.79 / 18.71 | 19.68 / 19.58 |
| -3 dB bandwidth (MHz), code 8, 0 / 50 uA | extracted | 2048 / 2052 | 1651 / 1660 | 2051 / 2057 | 2418 / 2420 | 1822 / 1828 | 1690 / 1695 |
| -3 dB bandwidth (MHz), trimmed, 0 / 50 uA | extracted | 2048 / 2052 | 2012 / 2016 | 2485 / 2487 | 1516 / 1520 | 1178 / 1186 | 2068 / 2068 |
| Largest |Zin| to 500 MHz (Ohm), code 8, 0 / 50 uA | extracted | 93 / 96 | 117 / 120 | 90 / 93 | 76 / 79 | 105 / 108 | 115 / 118 |
| Largest |Zin| to 500 MHz (Ohm), trimmed, 0 / 50 uA | extracted | 93 / 96 | 113 / 117 | 88 / 91 | 79 / 82 | 109 / 112 | 111 / 115 |
| Input-referred noise to 1 GHz (uA), code 8 | extracted | 0.368 | 0.397 | 0.298 | 0.353 | 0.495 | 0.390 |
| Input-referred noise to 1 GHz (uA), trimmed | extracted | 0.368 | 0.432 | 0.324 | 0.318 | 0.447 | 0.423 |
| Input-referred noise to 1 GHz (uA), trimmed | model | 0.388 | 0.455 | 0.345 | 0.334 | 0.462 | 0.445 |
| -3 dB bandwidth (MHz), trimmed, 0 uA | model | 2032 | 1970 | 2444 | 1515 | 1176 | 2029 |
| Model against transistors, 1 MHz to -3 dB (dB) | model | 0.041 | 0.148 | 0.122 | 0.016 | 0.015 | 0.121 |

### Transimpedance at each code

Read as the trim reads it (the slope of outp - outn between 10 and 40 uA) at the corner's own temperature and supply, with the trim deck and the files of the trim run at that corner. The nominal column is the load table from which the trim predicts the code.

| Code | Pins trim3..trim0 | Nominal (dB from code 8) | tt (dBOhm) | step (dB) | ss_hot (dBOhm) | step (dB) | ff_cold (dBOhm) | step (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0000 | -2.69 | 57.35 |  | 58.77 |  | 55.63 |  |
| 1 | 0001 | -2.40 | 57.63 | 0.28 | 59.05 | 0.28 | 55.92 | 0.28 |
| 2 | 0010 | -2.09 | 57.93 | 0.29 | 59.35 | 0.29 | 56.21 | 0.29 |
| 3 | 0011 | -1.78 | 58.23 | 0.30 | 59.65 | 0.30 | 56.51 | 0.30 |
| 4 | 0100 | -1.45 | 58.54 | 0.31 | 59.96 | 0.32 | 56.82 | 0.31 |
| 5 | 0101 | -1.11 | 58.87 | 0.33 | 60.29 | 0.32 | 57.15 | 0.33 |
| 6 | 0110 | -0.76 | 59.20 | 0.34 | 60.63 | 0.34 | 57.49 | 0.34 |
| 7 | 0111 | -0.39 | 59.55 | 0.35 | 60.98 | 0.35 | 57.84 | 0.35 |
| 8 | 1000 | +0.00 | 59.91 | 0.36 | 61.36 | 0.38 | 58.18 | 0.34 |
| 9 | 1001 | +0.40 | 60.29 | 0.38 | 61.74 | 0.38 | 58.56 | 0.38 |
| 10 | 1010 | +0.83 | 60.69 | 0.40 | 62.15 | 0.41 | 58.96 | 0.40 |
| 11 | 1011 | +1.27 | 61.11 | 0.42 | 62.58 | 0.43 | 59.37 | 0.42 |
| 12 | 1100 | +1.74 | 61.54 | 0.43 | 63.05 | 0.47 | 59.80 | 0.43 |
| 13 | 1101 | +2.24 | 62.00 | 0.46 | 63.58 | 0.53 | 60.26 | 0.46 |
| 14 | 1110 | +2.77 | 62.48 | 0.48 | 64.31 | 0.73 | 60.75 | 0.48 |
| 15 | 1111 | +3.33 | 63.00 | 0.51 | 65.74 | 1.43 | 61.26 | 0.51 |

<!-- figures: end -->

At ss_hot the top codes are never picked (code 8 reads 61.4 dBOhm there and the trim picks code 4), and above code 12 the post-amplifier tails leave saturation (-0.04 V at code 15 in the op bench), so the step grows to 1.4 dB at code 15. The row on the tails at codes 13 to 15 holds at the corners where parts reach those codes (ss_rlow_hot_lv and ff_cold).

The sign-off run (`signoff run signoff/piarxtia.toml`) judges the same benches at the trimmed code. Its worst figures are in the README. Its operating-point rows read as follows at the trimmed code.

| Figure (extracted, trimmed) | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv | Limit |
|---|---|---|---|---|---|---|---|
| Tails and follower sinks from saturation (V) | 0.47 | 0.26 | 0.30 | 0.63 | 0.20 | 0.36 | at least 0.1 |
| The same at code 8 (V) | 0.47 | 0.19 | 0.23 | 0.74 | 0.30 | 0.28 | reported |
| The same at codes 13 to 15 (V) | | | | 0.57 | 0.14 | | at least 0.1 |
| Bias devices from saturation (V) | 0.074 | 0.077 | 0.063 | 0.067 | 0.083 | 0.059 | at least 0.03 |
| vdd - v(ibias) (V) | 1.11 | 0.95 | 0.88 | 1.27 | 0.95 | 0.98 | at least 0.3 |
| Largest \|V_GS\| (V), a closed trim switch | 1.79 | 1.61 | 1.61 | 1.97 | 1.61 | 1.61 | |

The output offset in the dark is zero on the nominal netlist. Over ten mismatch samples at tt it is 3 sigma = 31.6 mV at code 8, about 31 uA at the input, and the eye stays at least 19.4 mV in every sample. The trim bench logs each device's share of the offset from the kit's matching constants: 10.3 uA for one sigma at tt, led by the two followers (28 % each), then the fixed legs of the loads, the post-amplifier pair and the sink resistors. Note that in ngspice the kit draws one mismatch value for an instance and does not scale it by m, so a schematic device written with m fingers varies as much as one finger. The followers are such a device in the schematic buffer, and their share is overstated. With a draw for each finger the log gives 7.2 uA. The drawn cells have an instance for each finger and are not affected. Power at tt is 7.31 mW with a 500 MHz square of 20 uA pp about 50 uA at the input, the bench's 20 uA bias source included.

A 10 mV step on vdd during the eye leaves 19.51 mV of opening at tt. The differential output moves by -42 dB per volt of supply at 1 MHz, -24 dB at 100 MHz and -4 dB at 1 GHz at tt (the supply bench). Above 100 MHz the figure is set by the phase lag of vcg behind vdd, which a ratio of capacitors at vref cannot follow.

The ten crossings of the corners (slow devices cold at high supply, fast devices hot at low supply, and each process with the opposite resistor corner, hot and cold at both supply ends) are in doc/crossings.md, made by `make crossings`. Every row holds there where the configuration holds it, and no device that carries current leaves saturation. The worst crossing figures are 1178 MHz of bandwidth, 0.77 dB of peaking, 115 Ohm of \|Zin\| and 0.136 V for the tails at code 15 at ss_rlow_hot_lv. The tails keep only 0.064 V at code 15 at ff_rhigh_hot_lv, which the row on codes 13 to 15 does not cover: the trim picks code 4 there, and a part would have to read 4 dB low at code 8, about 14 sigma of mismatch, to be given code 15.

## Noise

The largest terms at tt, from the noise bench's summary (`signoff sim signoff/piarxtia.toml noise --corner tt`, extracted core). Each device's share of the output noise is referred to the input by the ratio of the integrated totals, so the terms are estimates, and the fingers of a drawn device are summed under its schematic name. The total is 0.136 uA^2 (0.368 uA).

| Device | Term (uA^2) | Share |
|---|---|---|
| Sink resistor of the input stage | 0.025 | 18 % |
| Fixed leg of the input load | 0.019 | 14 % |
| Post-amplifier tails, both | 0.028 | 20 % |
| CG device | 0.011 | 8 % |
| Degeneration resistor | 0.009 | 7 % |
| Post-amplifier pair, both | 0.012 | 9 % |
| Post-amplifier loads, both | 0.008 | 6 % |
| Follower sinks and followers, all four | 0.013 | 9 % |
| Trim branches that are on | 0.007 | 5 % |

## Layout

frontend and postamp are drawn by layout/core.py (`make layout`, which writes build/gds). The script reads every size from ip/, so a change of size needs only a rerun. In frontend the input and replica CG devices are two-finger units in ABBA order with a shorted dummy row at each end, the sink resistors are ABBA with dummies, and the fixed legs of the two loads are ABBA with the trim branches of input and replica at mirror positions about the same centre. The trim switches share one pfet row with their drains in common centroid. In postamp the pair, the tails and the two loads are ABBA with dummies at the row ends, and the 0.5 pF capacitor sits over the tail row. Substrate taps and n-well ties are beside the devices, and every port is labelled on metal in the top cell.

| Block | Size (um) | Area (um2) | Wiring capacitance (fF) | DRC (Magic, KLayout) | LVS |
|---|---|---|---|---|---|
| frontend | 30.5 x 80.6 | 2459 | 161 (in 22, vcg 22, vrep 22) | 0, 0 | match |
| postamp | 30.1 x 41.8 | 1257 | 218 (s1 97, s2 103, vdn 22, vdp 22) | 0, 0 | match |

The figures are from `signoff run signoff/frontend.toml` and `signoff run signoff/postamp.toml`, with the per-net capacitances summed from their extracted netlists. Each configuration has one row on its block alone, on the extracted netlist at the four locked corners: the DC input impedance of frontend at code 8 (at most 200 Ohm, worst 115.6 Ohm at ss_hot) and the DC gain of postamp (1.33 to 1.85, from 1.54 at ff_cold to 1.74 at ss_cold).

![frontend layout](plots/frontend_layout.png)

![postamp layout](plots/postamp_layout.png)

## Model

model/piarxtia.va is a Verilog-A model of the whole front end with the pins of the transistor top level. `make model` compiles it with OpenVAF into build/model/piarxtia.osdi, and model/piarxtia.spice wraps it as the subcircuit piarxtia, so it drops into the bench fixture in place of the transistors. It holds only continuous-time constructs. Its equations are:

| Part | Equation |
|---|---|
| Input | v(in) = vin0 + Zin(s) i_in, with Zin(s) = rin (1 + s/wz_in) / (1 + s/(q_in w0_in) + (s/w0_in)^2) |
| Transimpedance | outp - outn = voff + tz(code) i_in (1 + s/w_deg) / (P(s, f0_vcg, q_vcg) P(s, f0_amp, q_amp)), with P(s, f0, q) = 1 + s/(q 2 pi f0) + (s/(2 pi f0))^2 |
| Trim | tz(code) = tz0 (1 - code_fit/30) / (1 - code/30), the code read from the trim pins at half the supply |
| Outputs | outp and outn at vocm plus and minus half the differential voltage |
| Noise | white and flicker current added to i_in (in_white, in_flicker / f^a), a voltage en in series with the input, whose current through the photodiode capacitance makes the rise with frequency, and a voltage eo at the output for the stages after the poles |
| Pins | ibias is a resistor rbias to vss, and vdd draws idd |

i_in is the current into the pin, so the input pole is not a parameter. It forms in the simulation, as on silicon, between the photodiode network and Zin. The lower pole pair holds the vcg pole and the pole of the degenerated post-amplifier, whose zero across the degeneration is w_deg. The upper pair holds the post-amplifier output and the followers. A pair with q below 0.5 is two real poles.

The model bench (`signoff sim signoff/piarxtia.toml model --corner CORNER`, benches/model.py) trims the part, runs the transistors at the trimmed code (AC from 1 MHz to 20 GHz, .noise, and the DC levels in the dark), fits every parameter from those runs with piarxtia/fit.py, writes the card piarxtia_parameters.spice into its run folder, runs the model in the same fixture, and prints model.tz_error_db, the largest difference in transimpedance from 1 MHz to the transistors' -3 dB frequency. The transimpedance is fitted from 1 MHz to twice that frequency, and the noise to five times it. No parameter is taken from an earlier run. The model row (at most 0.5 dB at tt) reads 0.041 dB, and the error stays below 0.15 dB at every corner (the table above).

The card fitted at tt, in the run of `make figures`:

| Parameter | Value | Meaning |
|---|---|---|
| tz0 | 982 Ohm | transimpedance at code_fit = 8 |
| fz_deg | 2.63 GHz | zero across the degeneration |
| f0_vcg, q_vcg | 1.84 GHz, 0.62 | lower pole pair |
| f0_amp, q_amp | 4.99 GHz, 0.93 | upper pole pair |
| rin | 92.5 Ohm | input resistance at DC |
| fz_in, f0_in, q_in | 1.48 GHz, 4.15 GHz, 0.29 | shape of Zin |
| in_white | 11.1 pA/sqrt(Hz) | white input current noise |
| in_flicker, a | 3.1e-16 A^2 at 1 Hz, 0.95 | flicker current noise |
| en_white | 7.3 nV/sqrt(Hz) | input voltage noise |
| eo_white | 2.6 nV/sqrt(Hz) | output stage noise, differential |
| vin0, vocm, voff | 0.421 V, 0.765 V, 0 V | DC levels in the dark |
| rbias, idd | 34.5 kOhm, 4.06 mA | bias pin and supply |

Use the model within these limits. The poles are fitted with the fixture's load on the outputs (100 fF and 20 fF of wire a side), which the ideal output sources do not see, so a different load needs a new fit. Away from the fitted code the gain follows the nominal load table and the poles stay where they were fitted. Below 1 MHz the flicker fit reads 225 pA/sqrt(Hz) at 10 kHz against the transistors' 161, and 76 against 91 at 100 kHz, because the transistors' low-frequency noise has the shape of the reference filter's corner rather than 1/f. From 1 MHz to 1 GHz the model's input noise is 0 to 10 % above the transistors', so its integral to 1 GHz reads 0.388 uA against 0.368 uA at tt. The model is linear: it does not limit, and it knows nothing of headroom.

## Long eyes and bit-error estimate

`make eye-long` and `make ber` run the model at tt and at ss_rlow_hot_lv, the corner with the lowest transistor eye, at 0 and 50 uA, each with a card fitted by the model bench at that condition. doc/records.md holds every figure with its command and commit, and states how the noise waveform is made.

| Condition | Eye without noise, PRBS7 x 79 (mV) | Eye with the model's noise (mV) | Output noise rms, model / transistors (mV) | Q, model / transistors | BER, model / transistors |
|---|---|---|---|---|---|
| tt, 0 uA | 19.64 | 14.23 | 0.841 / 0.768 | 11.7 / 12.8 | 9e-32 / 9e-38 |
| tt, 50 uA | 19.57 | 14.26 | 0.842 / 0.768 | 11.6 / 12.8 | 2e-31 / 2e-37 |
| ss_rlow_hot_lv, 0 uA | 18.79 | 13.27 | 0.862 / 0.762 | 10.9 / 12.3 | 6e-28 / 3e-35 |
| ss_rlow_hot_lv, 50 uA | 18.71 | 12.86 | 0.863 / 0.763 | 10.8 / 12.3 | 1e-27 / 8e-35 |

The estimate is Q = (V_eye / 2) / sigma and BER = 0.5 erfc(Q / sqrt(2)), with V_eye the noiseless opening at the sampling point that the eye measurement picks (threshold at the eye's centre) and sigma the differential output noise integrated from 10 kHz to 20 GHz in .noise. V_eye is the smallest opening over the pattern, so the figure holds for the worst bit. It leaves out the output offset (31.6 mV at 3 sigma of mismatch), which the offset-cancellation loop planned after piarxtia must remove, and the model does not limit. The eye with noise is the smallest opening over 10,033 bits with one seeded noise waveform, so it is one sample of the tails, not a bound. PRBS15 is not in the default run of `make eye-long`, because two PRBS15 runs with noise at tt were still running after about 40 minutes and were stopped. `make ber` runs PRBS15 without noise, which gives the same openings as PRBS7.

## Plots

| Plot | Made by | What it shows |
|---|---|---|
| plots/transimpedance.png | make plots | transimpedance against frequency at every corner, extracted, trimmed, with the model at tt |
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

Every row of the specification is built and met, and `signoff/pending` is empty. The bias block, the reference filter and the buffer are not drawn, so their figures carry estimated wire loads. In frontend the trim branches of the input and replica loads are mirror pairs about the centre rather than full ABBA groups.
