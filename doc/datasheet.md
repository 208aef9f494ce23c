# piarxtia datasheet

piarxtia converts the current of one photodiode into a differential voltage of 60 dBOhm (1000 Ohm) after trim, with more than 700 MHz of bandwidth, in SKY130 from 1.62 to 1.98 V and -40 to 125 C. Unless a table says otherwise, the figures come from `signoff run signoff/piarxtia.toml`, the run that `make test` makes. In that run the input stage (frontend) and the post-amplifier (postamp) are simulated from their extracted layouts (capacitance only), and the bias block, the reference filter and the buffer from their schematics with estimated wire loads. No figure comes from a model, because the model is not built yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | Photodiode anode. Photocurrent flows into the pin, dark to 50 uA average. 0.42 V at tt, 0.37 to 0.49 V over the corners and crossings |
| outp, outn | output | Differential output, 100 fF a side. outp rises with photocurrent. Common mode 0.77 V at tt, 0.51 V at ss_cold |
| ibias | input | 20 uA into the pin from a pfet source on vdd. The pin sits at 0.69 V at tt and 0.74 V at ss_cold |
| trim3..trim0 | input | Static trim code, vdd or vss. A 1 opens a switch and raises the gain. Default code 8 (1000) |
| vdd, vss | supply | 1.62 to 1.98 V, 4.1 mA at tt |

## Operation

The photocurrent enters the source of a common-gate nfet_01v8 (88 um, 0.25 um, 0.6 mA) and leaves its drain, vcg, across a trimmed res_high_po load of 790 Ohm at code 8. A 667 Ohm res_high_po under the source sets the stage current together with the gate voltage vg. vg comes from one finger of the CG device standing on four units of the same resistor in series, fed with 1/16 of the stage current, so the stage current is 16 times the copy's and v(in) follows the resistor corner. About 87 % of the photocurrent reaches the CG device and the rest flows into the sink resistor. The input impedance is 93 Ohm at tt. The CG device is 0.25 um long so that its output resistance stays well above the load when it is hot and has little V_DS, which keeps the load's share of the input impedance small.

A replica of the stage, with its source left to its own resistor, makes the same DC level at vrep. A 100 kOhm res_high_po filters it into vref (320 kHz), with 5 pF of MIM capacitance to vdd and 47 fF to vss, so the replica's noise does not reach the output and vref follows vdd above the corner by 0.985, as vcg does.

The post-amplifier is an nfet_01v8_lvt pair (64 um, 0.8 mA a side) with 230 Ohm of res_high_po between the sources, a 0.5 pF MIM capacitor across that resistor, a single long tail a side, and 382 Ohm loads. Its gain is about 1.6 at DC. The capacitor adds a zero near the pole at vcg, which sets the bandwidth. Two lvt source followers at 0.5 mA drive the outputs. The bias block copies the 20 uA at ibias into every current of the chain. The tail reference is one loop, a pair finger on a tail finger held by the reference current, whose drain is lifted 0.3 V above the tail gate by a 30 kOhm level shift with a 1 pF bypass. A 2 uA step into that loop settles without overshoot. Every line that the bias block feeds into the signal path has an RC filter.

The sizes and their reasons are beside each device in `ip/`. The sizing sheet (doc/sizing.md, made by `make sizing` from the gm/ID tables in doc/gmid) gives each main device's operating point from the tables.

## Trim

Each load is a fixed leg of 1.16 kOhm (two units of 2.32 kOhm) in parallel with four binary-weighted branches (17.4, 8.7, 4.35 and 2.18 kOhm), each with a pfet_01v8 switch at vdd whose on resistance is 5 % of its branch. A 1 on a trim pin opens its branch. The load conductance follows G(c) = Gmax (1 - c/30), so the load doubles from code 0 to code 15. The step is 0.29 dB at code 0, 0.40 dB near code 8 and 0.56 dB at code 15, and the range is -2.7 dB to +3.3 dB about code 8. Both loads take the same pins, so the replica keeps tracking the input stage.

The production trim (piarxtia/trim.py) runs at 27 C and 1.8 V:

1. Force 10 uA and 40 uA into in at code 8 and read outp - outn. The transimpedance is the slope.
2. Predict the code from the nominal load table.
3. Measure at that code, and measure its neighbour on the side of the target.
4. Keep whichever is closer to 60 dBOhm.

The procedure refuses the part for a reading that is not a finite number, a slope that is not positive, a code-8 figure outside 56.5 to 62.8 dBOhm, or a final figure more than half a step plus 0.1 dB from 60 dBOhm. A refused part keeps code 8, and the trim bench reports it so (trim_accepted = 0) with its transimpedance at code 8.

Over 30 mismatch samples (doc/mismatch.md, `make mismatch`) the code-8 figure spreads by about 0.3 dB, one sigma. At the process corners the part that lies nearest the window's ends is about 2 sigma from its low end at ff_cold and 3.6 sigma from its high end at ss_hot.

## Figures at each corner

Transimpedance before trim (code 8) and after a trim made at 27 C and 1.8 V at the corner's process. Eye, bandwidth, input impedance and noise are taken at the trimmed code only. Input current 0 and 50 uA average where two values are given. ss_rlow_hot_lv and ff_rhigh_hot_lv are crossings that the locked corners do not pair (see the README). All figures are from the extracted core with schematic bias, filter and buffer, in the run named above.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_rlow_hot_lv | ff_rhigh_hot_lv | Limit |
|---|---|---|---|---|---|---|---|
| Code picked at 27 C | 8 | 4 | 4 | 13 | 13 | 4 | |
| Transimpedance at code 8, 27 C (dBOhm) | 59.91 | 61.49 | 61.49 | 57.85 | 57.85 | 61.41 | 56.5 to 62.8 to trim |
| Transimpedance at code 8, at the corner (dBOhm) | 59.91 | 61.36 | 61.47 | 58.18 | 57.61 | 61.32 | reported |
| Transimpedance after trim (dBOhm) | 59.91 | 59.96 | 60.10 | 60.26 | 59.67 | 59.92 | 58.5 to 61.5 |
| Eye (mV), 0 / 50 uA | 19.60 / 19.53 | 19.77 / 19.68 | 20.08 / 20.01 | 20.21 / 20.15 | 18.79 / 18.71 | 19.68 / 19.58 | at least 12 |
| -3 dB bandwidth (MHz), 0 / 50 uA | 2048 / 2052 | 2012 / 2016 | 2485 / 2487 | 1516 / 1520 | 1178 / 1186 | 2068 / 2068 | at least 700 |
| Peaking (dB) | 0 | 0.38 | 0.67 | 0 | 0 | 0.32 | at most 1.5 |
| Largest \|Zin\| to 500 MHz (Ohm), 0 / 50 uA | 93 / 96 | 113 / 117 | 88 / 91 | 79 / 82 | 109 / 112 | 111 / 115 | at most 200 |
| Input-referred noise to 1 GHz (uA) | 0.368 | 0.432 | 0.325 | 0.318 | 0.447 | 0.423 | at most 0.6 |
| v(in) (V) | 0.42 | 0.48 | 0.43 | 0.37 | 0.37 | 0.49 | |
| Tails and follower sinks from saturation, trimmed (V) | 0.47 | 0.26 | 0.30 | 0.63 | 0.20 | 0.36 | at least 0.1 |
| The same at code 8 (V) | 0.47 | 0.19 | 0.23 | 0.74 | 0.30 | 0.28 | reported |
| The same at codes 13 to 15 (V) | | | | 0.57 | 0.14 | | at least 0.1 |
| Bias devices from saturation, trimmed (V) | 0.074 | 0.077 | 0.063 | 0.067 | 0.083 | 0.059 | at least 0.03 |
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

## Plots

Made by `make plots` (tools/plots.py) at tt, on the extracted core with the same fixture as the benches.

![Transimpedance](plots/transimpedance.png)

![Eye](plots/eye.png)

![Input noise density](plots/noise.png)

## Not yet done

The Verilog-A model, its comparison with the transistors, the long PRBS eyes and the bit-error estimate are not built, and neither is the planted fault that must move a figure of the model. Each of these stands in `signoff/pending`. The bias block, the reference filter and the buffer are not drawn.
