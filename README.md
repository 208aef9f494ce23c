# piarxtia

piarxtia is a photodiode transimpedance front end for the optical-link receiver of an industrial and automotive controller chip, in SKY130. It turns the current of one photodiode into a differential voltage with a trimmed transimpedance of 60 dBOhm and more than 700 MHz of bandwidth, from 1.62 to 1.98 V and -40 to 125 C. A common-gate input stage keeps the photodiode's capacitance from setting the bandwidth, a matched replica stage behind an RC filter makes the reference, a degenerated lvt post-amplifier takes the difference, and two source followers drive the next stage. A 4-bit trim of both loads sets the gain in steps of about 0.4 dB.

The input stage with its trim (frontend) and the post-amplifier (postamp) are drawn by a gdstk script and pass DRC, LVS and extraction in signoff. The bias block, the reference filter and the buffer are still schematics with estimated wire loads. The Verilog-A model is not built yet.

```
 in o--> [ frontend: CG input   + 667 Ohm sink + trimmed load ] -- vcg ------------------> [ postamp ] --> [ buffer ] --o outp
         [           CG replica + 667 Ohm sink + trimmed load ] -- vrep --> [ reffilter ] -- vref --^                    --o outn
 ibias o--> [ bias ] --> vg (1 MOhm, 4 pF), vtail, vsf
 trim3..trim0 o--> pfet switches of both loads (static)
```

## Results

Figures from `signoff run signoff/piarxtia.toml`, the run that `make test` makes, at the trimmed code unless the row says otherwise. frontend and postamp are simulated from their extracted netlists (capacitance only), and bias, reffilter and buffer from their schematics with estimated wire loads. signoff's own table calls such a mixed netlist "schematic", because not every leaf is drawn. No figure here comes from a model.

The corners are the locked ones, tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the matching resistor and capacitor corners, and two crossings that the locked set does not pair: ss_rlow_hot_lv (ss devices with low resistors and capacitors, 1.62 V, 125 C) and ff_rhigh_hot_lv (ff devices with high resistors and capacitors, 1.62 V, 125 C).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Eye at typical, 1 Gb/s PRBS7, 20 uA pp | at least 12 mV | 19.53 mV | tt, 50 uA | met |
| Eye at every corner | at least 12 mV | 18.71 mV | ss_rlow_hot_lv, 50 uA | met |
| Eye, 10 mismatch samples | at least 12 mV | 19.43 mV | tt, 50 uA | met |
| Transimpedance after trim at 27 C | 58.5 to 61.5 dBOhm | 59.67 to 60.26 dBOhm | ss_rlow_hot_lv, ff_cold | met |
| Transimpedance at code 8 (reported) | none | 57.61 to 61.47 dBOhm | ss_rlow_hot_lv, ss_cold | reported |
| Output offset over mismatch, 3 sigma (reported) | none | 31.6 mV (about 31 uA at the input) | tt | reported |
| -3 dB bandwidth | at least 700 MHz | 1178 MHz | ss_rlow_hot_lv | met |
| Peaking | at most 1.5 dB | 0.67 dB | ss_cold | met |
| Largest \|Zin\| to 500 MHz | at most 200 Ohm | 117 Ohm | ss_hot, 50 uA | met |
| Input-referred noise to 1 GHz (.noise estimate) | at most 0.6 uA | 0.447 uA | ss_rlow_hot_lv | met |
| Power | at most 16 mW | 7.31 mW | tt | met |
| Model agreement | at most 0.5 dB | none | | pending, no model yet |
| Noise at typical (stretch) | at most 0.4 uA | 0.368 uA | tt | met |
| Bandwidth at typical (stretch) | at least 1000 MHz | 2048 MHz | tt | met |
| Trim accepts the part (own row) | accepted | accepted | every corner | met |
| Tails and follower sinks from saturation (own row) | at least 0.1 V | 0.196 V | ss_rlow_hot_lv | met |
| The same at codes 13 to 15 (own row) | at least 0.1 V | 0.136 V | ss_rlow_hot_lv | met |
| Bias devices from saturation (own row) | at least 0.03 V | 0.059 V | ff_rhigh_hot_lv | met |
| vdd - v(ibias) (own row) | at least 0.3 V | 0.88 V | ss_cold | met |
| Eye with a 10 mV vdd step (own row) | at least 12 mV | 19.51 mV | tt | met |

The verdict of that run is SIGNOFF OPEN: the model row fails because the model does not exist yet, and it is listed in `signoff/pending` with the other parts that are not built. The planted trim-bit fault is caught by the transimpedance row.

The drawn blocks have configurations of their own, each with one row on the block alone. Both end in SIGNOFF PASS, with zero errors in Magic's full rules and the kit's KLayout deck and an LVS match in netgen.

| Block | Size | Area | Own row | Worst figure, extracted | Wiring capacitance |
|---|---|---|---|---|---|
| frontend | 30.5 x 80.6 um | 2459 um2 | DC input impedance at code 8, at most 200 Ohm | 115.6 Ohm at ss_hot, 50 uA | 161 fF |
| postamp | 30.1 x 41.8 um | 1257 um2 | DC gain 1.33 to 1.85 | 1.54 (ff_cold) to 1.74 (ss_cold) | 218 fF |

The planted layout fault (a replica finger joined to the input) is caught by LVS of frontend. doc/datasheet.md gives the figures at each corner, doc/crossings.md the ten crossings, doc/mismatch.md the trim over mismatch, and doc/design_review.rst the review's findings and the runs that cover them.

![frontend layout](doc/plots/frontend_layout.png) ![postamp layout](doc/plots/postamp_layout.png)

## Set-up and use

You need ngspice 45, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with pip, GNU make and `signoff`. `signoff` is the project's sign-off command. It is a tool that the project needs and does not contain, in the way it needs ngspice. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit at typical, which draws the layout, trims the part and prints its eye, transimpedance, bandwidth, input impedance, noise and power:

```
make typical
```

Pass the tests, which are the unit tests of the trim procedure and the eye measurement, then the layout and `signoff run` on every configuration in `signoff/`, then the pending list:

```
make test
```

Both install the Python packages that they use (numpy, pytest, gdstk). `.ci/run` installs the missing Debian packages and calls `make test`. A single bench at a single corner runs with `signoff sim signoff/piarxtia.toml BENCH --corner tt`, and `make corners BENCH=bw` runs one bench at the four locked corners.

Longer runs stay outside CI and write their results into `doc/`:

| Target | What it does |
|---|---|
| make crossings | op, trim, bw and zin at ten crossings of the corners (doc/crossings.md) |
| make mismatch | the trim over 30 mismatch samples at ss_hot and ff_cold (doc/mismatch.md) |
| make layout-plots | the layout pictures in doc/plots (needs `$PYTHON_EXE` with the klayout module) |
| make plots | the datasheet's curves at tt on the extracted core |

## Contents

| Path | What it holds |
|---|---|
| ip/ | One SPICE subcircuit a leaf (bias, frontend, reffilter, postamp, buffer) and the top level, piarxtia.spice |
| layout/ | core.py, the gdstk script that draws frontend and postamp from the sizes in ip/, and plot.py for the pictures |
| benches/ | The bench fixture, the power deck, the block decks of frontend and postamp, and run.py, which trims the part and then runs the trim, eye, bw, zin, noise, op and supply benches |
| piarxtia/ | The production trim procedure (trim.py) and the eye measurement with its PRBS7 source (eye.py) |
| tests/ | Unit tests of both, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations, the locked limits, the pending list, and crossings/, the configuration of the crossings run |
| tools/ | The gm/ID table generator, the sizing sheet, the crossings and mismatch runs and the datasheet plots |
| doc/ | The datasheet, the design review table, the design failures, the crossings and mismatch records, the sizing sheet and the generated gm/ID tables |

## Open items

`signoff/pending` lists what is not built: the Verilog-A model with its bench and the make targets for long eyes and a bit-error estimate, and the planted fault that must move a figure of the model.
