# piarxtia datasheet

piarxtia converts the current of one photodiode into a differential voltage of 60 dBOhm (1000 Ohm) after trim, with more than 700 MHz of bandwidth, in SKY130 from 1.62 to 1.98 V and -40 to 125 C. Every figure here is from ngspice on the schematic with estimated wire loads (first cut). None is extracted and none comes from a model, because neither exists yet. Unless a table says otherwise, the figures come from `signoff run signoff/piarxtia.toml`, the run that `make test` makes.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | Photodiode anode. Photocurrent flows into the pin, dark to 50 uA average. 0.42 V at tt, 0.38 to 0.48 V over the corners |
| outp, outn | output | Differential output, 100 fF a side. outp rises with photocurrent. Common mode about 0.79 V at tt |
| ibias | input | 20 uA into the pin from a pfet source on vdd. The pin sits at 0.69 V at tt and 0.74 V at ss_cold |
| trim3..trim0 | input | Static trim code, vdd or vss. A 1 opens a switch and raises the gain. Default code 8 (1000) |
| vdd, vss | supply | 1.62 to 1.98 V, 4.1 mA at tt |

## Operation

The photocurrent enters the source of a common-gate nfet_01v8 (80 um, 0.15 um, 0.6 mA) and leaves its drain, vcg, across a trimmed res_high_po load of 930 Ohm at code 8. A 667 Ohm res_high_po under the source sets the stage current together with the gate voltage vg. vg comes from one finger of the CG device standing on four units of the same resistor in series, fed with 1/16 of the stage current, so the stage current is 16 times the copy's and v(in) follows the resistor corner. About 87 % of the photocurrent reaches the CG device and the rest flows into the sink resistor. The input impedance is about 113 Ohm at tt.

A replica of the stage, with its source left to its own resistor, makes the same DC level at vrep. A 100 kOhm res_high_po and a 5 pF MIM capacitor to vdd filter it into vref (320 kHz), so the replica's noise does not reach the output and vref follows vdd above the corner as vcg does.

The post-amplifier is an nfet_01v8_lvt pair (64 um, 0.8 mA a side) with 230 Ohm of res_high_po between the sources, a single long tail a side, and 333 Ohm loads. Its gain is about 1.4. Two lvt source followers at 0.5 mA drive the outputs. The bias block copies the 20 uA at ibias into every current of the chain, with no loop, so it has no start-up state to escape and nothing to compensate. Every line that the bias block feeds into the signal path has an RC filter.

The sizes and their reasons are beside each device in `ip/`. The sizing sheet (doc/sizing.md, made by `make sizing` from the gm/ID tables in doc/gmid) gives each main device's operating point from the tables.

## Trim

Each load is a fixed leg of 1.36 kOhm in parallel with four binary-weighted branches (20.5, 10.2, 5.1 and 2.56 kOhm), each with a pfet_01v8 switch at vdd. A 1 on a trim pin opens its branch. The load conductance follows G(c) = Gmax (1 - c/30), so the load doubles from code 0 to code 15. The step is 0.29 dB at code 0, 0.40 dB near code 8 and 0.56 dB at code 15, and the range is -2.7 dB to +3.3 dB about code 8. Both loads take the same pins, so the replica keeps tracking the input stage.

The production trim (piarxtia/trim.py) runs at 27 C and 1.8 V:

1. Force 10 uA and 40 uA into in at code 8 and read outp - outn. The transimpedance is the slope.
2. Predict the code from the nominal load table.
3. Measure at that code, and measure its neighbour on the side of the target.
4. Keep whichever is closer to 60 dBOhm.

The procedure refuses the part for a reading that is not a finite number, a slope that is not positive, a code-8 figure outside 56.5 to 62.8 dBOhm, or a final figure more than half a step plus 0.1 dB from 60 dBOhm.

## Figures at each corner

Transimpedance before trim (code 8) and after a trim made at 27 C and 1.8 V at the corner's process. Eye, bandwidth, input impedance and noise are taken at the trimmed code only. Input current 0 and 50 uA average where two values are given.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Code picked at 27 C | 8 | 3 | 3 | 13 | |
| Transimpedance at code 8, 27 C (dBOhm) | 59.92 | 61.59 | 61.59 | 57.96 | 56.5 to 62.8 to trim |
| Transimpedance at code 8, at the corner (dBOhm) | 59.92 | 61.41 | 61.58 | 58.52 | reported |
| Transimpedance after trim (dBOhm) | 59.92 | 59.66 | 59.89 | 60.50 | 58.5 to 61.5 |
| Eye (mV), 0 / 50 uA | 19.56 / 19.50 | 19.07 / 18.96 | 19.59 / 19.53 | 20.72 / 20.75 | at least 12 |
| -3 dB bandwidth (MHz), 0 / 50 uA | 1073 / 1075 | 1159 / 1164 | 1292 / 1296 | 947 / 948 | at least 700 |
| Peaking (dB) | 0 | 0 | 0 | 0 | at most 1.5 |
| Largest \|Zin\| to 500 MHz (Ohm), 0 / 50 uA | 113 / 115 | 122 / 127 | 100 / 103 | 95 / 96 | at most 200 |
| Input-referred noise to 1 GHz (uA) | 0.37 | 0.44 | 0.33 | 0.31 | at most 0.6 |
| v(in) (V) | 0.42 | 0.48 | 0.43 | 0.38 | |
| Tails and follower sinks from saturation, trimmed (V) | 0.39 | 0.22 | 0.25 | 0.53 | at least 0.1 |
| The same at code 8 (V) | 0.39 | 0.11 | 0.16 | 0.66 | reported |
| vdd - v(ibias) (V) | 1.11 | 0.95 | 0.88 | 1.27 | at least 0.3 |
| Largest \|V_GS\| (V), a closed trim switch | 1.80 | 1.62 | 1.62 | 1.97 | |

The output offset in the dark is zero on the nominal schematic. Over ten mismatch samples at tt it is 3 sigma = 58 mV at code 8. The transimpedance at code 8 spreads by 0.29 dB (one sigma) over the same samples, in `signoff sim signoff/piarxtia.toml trim --corner tt`. The eye stays at least 19.3 mV in every sample at tt. Power at tt is 7.34 mW with a 500 MHz square of 20 uA pp about 50 uA at the input, the bench's 20 uA bias source included.

A 10 mV step on vdd during the eye leaves 18.90 mV of opening at tt, against 19.56 mV without it. The differential output moves by about -23 dB per volt of supply at 1 MHz and by -5.6 dB at 1 GHz (the supply bench's largest figure), because vcg follows vdd by a factor of 0.92 while vref follows it fully.

## Noise

The largest terms at tt, from the noise bench's summary (`signoff sim signoff/piarxtia.toml noise --corner tt`). Each device's share of the output noise is referred to the input by the ratio of the integrated totals, so the terms are estimates. The total is 0.134 uA^2 (0.37 uA).

| Device | Term (uA^2) | Share |
|---|---|---|
| Sink resistor of the input stage | 0.025 | 19 % |
| Fixed leg of the input load | 0.016 | 12 % |
| Post-amplifier tails, both | 0.029 | 21 % |
| Degeneration resistor | 0.010 | 7 % |
| CG device | 0.009 | 7 % |
| Post-amplifier pair, both | 0.010 | 8 % |
| Post-amplifier loads, both | 0.009 | 7 % |
| Follower sinks and followers, all four | 0.016 | 12 % |
| Trim branches that are on | 0.006 | 5 % |

## Plots

Made by `make plots` (tools/plots.py) at tt, on the schematic, with the same fixture as the benches.

![Transimpedance](plots/transimpedance.png)

![Eye](plots/eye.png)

![Input noise density](plots/noise.png)

## Not yet done

The layout of frontend and postamp is not drawn, so bandwidth and input impedance are not judged on the extracted core, and the wire loads in `ip/` are estimates. The Verilog-A model, its comparison with the transistors, the long PRBS eyes and the bit-error estimate are not built. The three planted faults are not written. Each of these stands in `signoff/pending`.
