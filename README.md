# piarxtia

piarxtia is a photodiode transimpedance front end for the optical-link receiver of an industrial and automotive controller chip, in SKY130. It turns the current of one photodiode into a differential voltage with a trimmed transimpedance of 60 dBOhm and more than 700 MHz of bandwidth, from 1.62 to 1.98 V and -40 to 125 C. A common-gate input stage keeps the photodiode's capacitance from setting the bandwidth, a matched replica stage behind an RC filter makes the reference, a degenerated lvt post-amplifier takes the difference, and two source followers drive the next stage. A 4-bit trim of both loads sets the gain in steps of about 0.4 dB.

The input stage with its trim (frontend) and the post-amplifier (postamp) are drawn by a gdstk script and pass DRC, LVS and extraction in signoff. The bias block, the reference filter and the buffer are schematics with estimated wire loads. A Verilog-A model of the whole front end, compiled with OpenVAF, takes its parameters from transistor runs at each corner and carries the long PRBS eyes and the bit-error estimate.

```
 in o--> [ frontend: CG input   + 667 Ohm sink + trimmed load ] -- vcg ------------------> [ postamp ] --> [ buffer ] --o outp
         [           CG replica + 667 Ohm sink + trimmed load ] -- vrep --> [ reffilter ] -- vref --^                    --o outn
 ibias o--> [ bias ] --> vg (1 MOhm, 4 pF), vtail, vsf
 trim3..trim0 o--> pfet switches of both loads (static)
```

## Results

Figures from `signoff run signoff/piarxtia.toml`, the run that `make test` makes, at the trimmed code unless the row says otherwise. frontend and postamp are simulated from their extracted netlists (capacitance only), and bias, reffilter and buffer from their schematics with estimated wire loads. signoff's own table calls such a mixed netlist "schematic", because not every leaf is drawn. The model row compares the Verilog-A model with these transistors.

The corners are the locked ones, tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the matching resistor and capacitor corners, and two crossings that the locked set does not pair: ss_rlow_hot_lv (ss devices with low resistors and capacitors, 1.62 V, 125 C) and ff_rhigh_hot_lv (ff devices with high resistors and capacitors, 1.62 V, 125 C).

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Eye at typical, 1 Gb/s PRBS7, 20 uA pp | at least 12 mV | 19.53 mV | tt, 50 uA | extracted | met |
| Eye at every corner | at least 12 mV | 18.71 mV | ss_rlow_hot_lv, 50 uA | extracted | met |
| Eye, 10 mismatch samples | at least 12 mV | 19.43 mV | tt, 50 uA | extracted | met |
| Transimpedance after trim at 27 C | 58.5 to 61.5 dBOhm | 59.67 to 60.26 dBOhm | ss_rlow_hot_lv, ff_cold | extracted | met |
| Transimpedance at code 8 (reported) | none | 57.61 to 61.47 dBOhm | ss_rlow_hot_lv, ss_cold | extracted | reported |
| Output offset over mismatch, 3 sigma (reported) | none | 31.6 mV (about 31 uA at the input) | tt | extracted | reported |
| -3 dB bandwidth | at least 700 MHz | 1178 MHz | ss_rlow_hot_lv | extracted | met |
| Peaking | at most 1.5 dB | 0.67 dB | ss_cold | extracted | met |
| Largest \|Zin\| to 500 MHz | at most 200 Ohm | 117 Ohm | ss_hot, 50 uA | extracted | met |
| Input-referred noise to 1 GHz (.noise estimate) | at most 0.6 uA | 0.447 uA | ss_rlow_hot_lv | extracted | met |
| Power | at most 16 mW | 7.31 mW | tt | extracted | met |
| Model against transistors, 1 MHz to -3 dB | at most 0.5 dB | 0.041 dB | tt | model and extracted | met |
| Noise at typical (stretch) | at most 0.4 uA | 0.368 uA | tt | extracted | met |
| Bandwidth at typical (stretch) | at least 1000 MHz | 2048 MHz | tt | extracted | met |
| Trim accepts the part (own row) | accepted | accepted | every corner | extracted | met |
| Tails and follower sinks from saturation (own row) | at least 0.1 V | 0.196 V | ss_rlow_hot_lv | extracted | met |
| The same at codes 13 to 15 (own row) | at least 0.1 V | 0.136 V | ss_rlow_hot_lv | extracted | met |
| Bias devices from saturation (own row) | at least 0.03 V | 0.059 V | ff_rhigh_hot_lv | extracted | met |
| vdd - v(ibias) (own row) | at least 0.3 V | 0.88 V | ss_cold | extracted | met |
| Eye with a 10 mV vdd step (own row) | at least 12 mV | 19.51 mV | tt | extracted | met |

The verdict of that run is SIGNOFF PASS. Both planted circuit faults are caught: the trim bits wired in reverse order by the transimpedance row, and the CG devices' length typed as 2.5 um for 0.25 um by the input-impedance row (up to 303 Ohm), a slip that raises the input resistance that the model fits from 92.5 to 238 Ohm at tt.

The drawn blocks have configurations of their own, each with one row on the block alone. Both end in SIGNOFF PASS, with zero errors in Magic's full rules and the kit's KLayout deck and an LVS match in netgen.

| Block | Size | Area | Own row | Worst figure, extracted | Wiring capacitance |
|---|---|---|---|---|---|
| frontend | 30.5 x 80.6 um | 2459 um2 | DC input impedance at code 8, at most 200 Ohm | 115.6 Ohm at ss_hot, 50 uA | 161 fF |
| postamp | 30.1 x 41.8 um | 1257 um2 | DC gain 1.33 to 1.85 | 1.54 (ff_cold) to 1.74 (ss_cold) | 218 fF |

The planted layout fault (a replica finger joined to the input) is caught by LVS of frontend. doc/datasheet.md gives every figure at each corner before and after trim, the model and its limits, doc/records.md the long eyes and the bit-error estimate, doc/crossings.md the ten crossings, doc/mismatch.md the trim over mismatch, and doc/design_review.rst the review's findings and the runs that cover them.

![frontend layout](doc/plots/frontend_layout.png) ![postamp layout](doc/plots/postamp_layout.png)

## Set-up and use

You need ngspice 45, Magic, netgen, KLayout and OpenVAF, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with pip, GNU make and `signoff`. `signoff` is the project's sign-off command. It is a tool that the project needs and does not contain, in the way it needs ngspice. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit at typical, which draws the layout, compiles the model, trims the part and prints its eye, transimpedance, bandwidth, input impedance, noise, power and the model's agreement:

```
make typical
```

Pass the tests, which are the unit tests of the trim procedure, the eye measurement, the model fit, the bench decks and the records, then the layout, the model and `signoff run` on every configuration in `signoff/`, then the pending list:

```
make test
```

Both install the Python packages that they use (numpy, pytest, gdstk). `.ci/run` installs the missing Debian packages and calls `make test`. A single bench at a single corner runs with `signoff sim signoff/piarxtia.toml BENCH --corner tt`, and `make corners BENCH=bw` runs one bench at the four locked corners.

Longer runs stay outside CI and write their results into `doc/`:

| Target | What it does |
|---|---|
| make crossings | op, trim, bw and zin at ten crossings of the corners (doc/crossings.md) |
| make mismatch | the trim over 30 mismatch samples at ss_hot and ff_cold (doc/mismatch.md) |
| make figures | every figure at every corner before and after trim, and the transimpedance at each code, into doc/datasheet.md |
| make eye-long | long PRBS7 eyes (10,033 bits) through the model with its noise at tt and ss_rlow_hot_lv, PRBS15 on request (doc/records.md) |
| make ber | the bit-error estimate from the eye opening and the integrated noise at the same conditions (doc/records.md) |
| make plots | the datasheet's curves (transimpedance, \|Zin\| and noise at every corner, the eye at tt) in doc/plots |
| make layout-plots | the layout pictures in doc/plots (needs `$PYTHON_EXE` with the klayout module) |

## Contents

| Path | What it holds |
|---|---|
| ip/ | One SPICE subcircuit a leaf (bias, frontend, reffilter, postamp, buffer) and the top level, piarxtia.spice |
| layout/ | core.py, the gdstk script that draws frontend and postamp from the sizes in ip/, and plot.py for the pictures |
| benches/ | The bench fixture, one plain deck a bench (trim, eye, bw, zin, noise, op, supply, power, and the model bench's transistor and model decks), the generated PRBS7 source, the block decks of frontend and postamp, run.py, which trims the part and runs a deck at the picked code, and model.py, the model bench |
| model/ | The Verilog-A model (piarxtia.va) and its subcircuit wrapper |
| piarxtia/ | The production trim procedure (trim.py), the eye measurement with its PRBS7 source (eye.py), the model fit (fit.py), and the long-eye noise and bit-error estimate |
| tests/ | Unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations, the locked limits, the pending list, and crossings/, the configuration of the crossings run |
| tools/ | The gm/ID table generator, the sizing sheet, the crossings and mismatch runs, the records, the datasheet figures and plots |
| doc/ | The datasheet, the design review table, the design failures, the crossings, mismatch and long-eye records, the sizing sheet and the generated gm/ID tables |

## Open items

`signoff/pending` is empty: every row of the specification is built and met. The bias block, the reference filter and the buffer are not drawn, and in frontend the trim branches are mirror pairs about the centre rather than full ABBA groups.
