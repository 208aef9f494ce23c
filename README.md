# piarxtia

piarxtia is the optical receiver front end of an industrial and automotive controller chip, in SKY130. It turns the current of one photodiode into a differential voltage with a trimmed transimpedance of 60 dBOhm and more than 700 MHz of bandwidth, from 1.62 to 1.98 V and -40 to 125 C. A common-gate input stage keeps the photodiode's capacitance from setting the bandwidth, a matched replica stage behind an RC filter makes the reference, a degenerated lvt post-amplifier takes the difference, and two source followers drive the next stage. A 4-bit trim of both loads sets the gain in steps of about 0.4 dB. An offset-cancellation loop senses the output and steers the replica's current, so that in the receiver mode the output carries the data about zero differential, with the average photocurrent and the mismatch offset removed below about 20 kHz. The pin dcoc_en selects that mode (1) or the DC-coupled mode (0), in which the loop is held and the front end is the one that the specification describes. The production trim reads the part in the DC-coupled mode.

Every leaf, the input stage with its trim (frontend), the post-amplifier (postamp), the bias block (bias), the reference filter (reffilter), the buffer and the offset loop (dcoc), is drawn by a gdstk script of its own on a shared geometry module, passes DRC, LVS and extraction in signoff, and has a sign-off configuration with a row on the block alone. Every row of the front end is judged on the extracted netlists of all six leaves. A Verilog-A model of the whole front end, compiled with OpenVAF, takes its parameters from transistor runs at each corner, holds the loop's high-pass, and carries the long PRBS eyes and the bit-error estimate.

```
 in o--> [ frontend: CG input   + 667 Ohm sink + trimmed load ] -- vcg ------------------------------> [ postamp ] --> [ buffer ] --+--o outp
         [           CG replica + 667 Ohm sink + trimmed load ] -- vrep --> [ reffilter: 68 kOhm, 5 pF ] -- vref --^                +--o outn
                                  ^ srep                                                                                          |
                                  +------ [ dcoc: sense outp - outn, integrate on 9.8 pF, inject -40 to +90 uA into srep ] <-------+
 ibias o--> [ bias ] --> vg (1 MOhm, 4 pF), vtail, vsf, and the loop's 10 uA and 2.5 uA
 trim3..trim0 o--> pfet switches of both loads (static)
 dcoc_en o--> loop closed (1, receiver mode) or held at its matched injection (0, DC-coupled mode)
```

## Results

Figures from `signoff run signoff/piarxtia.toml` in the run of `make test` at 68e62d6, at the trimmed code unless the row says otherwise, simulated from the extracted netlists (capacitance only) of all six leaves. Every bench runs in the receiver mode except the trim bench, which reads the transimpedance at DC in the DC-coupled mode, as the tester does. The model row compares the Verilog-A model with these transistors. The run ended in SIGNOFF PASS, and `make test` took 24 min 2 s on 8 cores.

The corners are the locked ones, tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the matching resistor and capacitor corners, and two crossings that the locked set does not pair: ss_rlow_hot_lv (ss devices with low resistors and capacitors, 1.62 V, 125 C) and ff_rhigh_hot_lv (ff devices with high resistors and capacitors, 1.62 V, 125 C).

| Row | Limit | Worst figure | Where | Mode | Source | Status |
|---|---|---|---|---|---|---|
| Eye at typical, 1 Gb/s PRBS7, 20 uA pp | at least 12 mV | 19.44 mV | tt, 50 uA | receiver | extracted | met |
| Eye at every corner | at least 12 mV | 18.54 mV | ss_rlow_hot_lv, 50 uA | receiver | extracted | met |
| Eye, 10 mismatch samples | at least 12 mV | 19.22 mV | tt, 50 uA | receiver | extracted | met |
| Transimpedance after trim at 27 C | 58.5 to 61.5 dBOhm | 59.63 to 60.24 dBOhm | ss_rlow_hot_lv, ff_cold | DC-coupled | extracted | met |
| Transimpedance at code 8 (reported) | none | 57.57 to 61.44 dBOhm | ss_rlow_hot_lv, ss_cold | DC-coupled | extracted | reported |
| Output offset at code 8 in the dark (reported) | none | -3.93 to -1.07 mV | ff_cold, ss_cold | DC-coupled | extracted | reported |
| Output offset over mismatch, 3 sigma (reported) | none | 24.5 mV (about 25 uA at the input) | tt | DC-coupled | extracted | reported |
| -3 dB bandwidth, against the level at 1 MHz | at least 700 MHz | 1087 MHz | ss_rlow_hot_lv, 50 uA | receiver | extracted | met |
| Peaking above the level at 1 MHz | at most 1.5 dB | 0.46 dB | ss_cold, 0 uA | receiver | extracted | met |
| Largest \|Zin\| to 500 MHz | at most 200 Ohm | 117 Ohm | ss_hot, 50 uA | receiver | extracted | met |
| Input-referred noise to 1 GHz (.noise estimate) | at most 0.6 uA | 0.452 uA | ss_rlow_hot_lv | receiver | extracted | met |
| Power | at most 16 mW | 7.61 mW | tt | receiver | extracted | met |
| Model against transistors, 1 MHz to -3 dB | at most 0.5 dB | 0.153 dB | tt | receiver | model and extracted | met |
| Noise at typical (stretch) | at most 0.4 uA | 0.372 uA | tt | receiver | extracted | met |
| -3 dB bandwidth at typical, against the level at 1 MHz (stretch) | at least 1000 MHz | 1923 MHz | tt, 50 uA | receiver | extracted | met |
| Trim accepts the part (own row) | accepted | accepted | every corner | DC-coupled | extracted | met |
| Tails and follower sinks from saturation (own row) | at least 0.1 V | 0.198 V | ss_rlow_hot_lv | receiver | extracted | met |
| The same at codes 13 to 15 (own row) | at least 0.1 V | 0.137 V | ss_rlow_hot_lv | receiver | extracted | met |
| Bias devices from saturation (own row) | at least 0.03 V | 0.054 V | ss_hot | receiver | extracted | met |
| vdd - v(ibias) (own row) | at least 0.3 V | 0.86 V | ss_cold | receiver | extracted | met |
| Offset loop's devices from saturation at -40, 0, 50 and +90 uA (own row) | at least 0.1 V | 0.130 V | ff_cold | receiver | extracted | met |
| Eye with a 10 mV vdd step, tt and ss_hot (own row) | at least 12 mV | 19.32 mV | tt, 50 uA | receiver | extracted | met |
| Eye about zero differential (own row) | at least 12 mV | 17.64 mV | ss_rlow_hot_lv, 50 uA | receiver | extracted | met |
| Eye about zero, 10 mismatch samples (own row) | at least 12 mV | 17.13 mV | tt, 50 uA | receiver | extracted | met |
| Eye about zero with runs of 72 identical digits (own row) | at least 12 mV | 17.50 mV | ss_rlow_hot_lv, 50 uA | receiver | extracted | met |
| Residual output offset at 0, 25 and 50 uA (own row) | at most 2 mV | 0.72 mV | ff_rhigh_hot_lv, 50 uA | receiver | extracted | met |
| Residual output offset over mismatch, 3 sigma (own row) | at most 3 mV | 1.62 mV (mean plus 3 sigma 1.86 mV) | tt, 50 uA | receiver | extracted | met |
| Residual at -40 and +90 uA of input current (own row) | at most 2 mV | 1.23 mV | ff_rhigh_hot_lv, +90 uA | receiver | extracted | met |
| Loop's low corner at -40, 0, 50 and +90 uA (own row) | 10 to 50 kHz | 12.3 to 41.8 kHz | ff_rhigh_hot_lv at -40 uA, ff_cold at +90 uA | receiver | extracted | met |
| Sense network's load on an output at 1 GHz (own row) | at most 5 fF | 2.05 fF | ss_cold | receiver | extracted | met |
| Settling after a 0 to 50 uA step, dcoc_en rising, or power-up at 50, 0, -40 and +90 uA (own row) | at most 100 us | 50.5 us (power-up at +90 uA) | ff_rhigh_hot_lv | receiver | extracted | met |

The three planted circuit faults are caught in the same run: the trim bits wired in reverse order by the transimpedance row (55.09 dBOhm at ss_rlow_hot_lv), the CG devices' length typed as 2.5 um for 0.25 um, in the input stage and in the bias block's copy of it, by the input-impedance row (292 Ohm at ss_hot), and the offset loop's sense inputs swapped (positive feedback) by the loop's range row (180 to 193 mV at every corner).

Each leaf has a configuration of its own of kind analog, run in the same `make test`, with rows on the block alone at the four locked corners (dcoc at all six). Each ends in SIGNOFF PASS, with zero errors in Magic's full rules and the kit's KLayout deck and an LVS match in netgen. The figures are extracted.

| Block | Size | Area | Own rows | Worst figure | Wiring capacitance |
|---|---|---|---|---|---|
| frontend | 29.8 x 80.6 um | 2404 um2 | DC input impedance at code 8, at most 200 Ohm | 115.6 Ohm at ss_hot, 50 uA | 173 fF |
| postamp | 30.1 x 59.3 um | 1783 um2 | DC gain 1.33 to 1.85; s1 and s2 within 2 fF in the extraction | 1.54 (ff_cold) to 1.74 (ss_cold); 0.71 fF | 221 fF |
| bias | 112.7 x 98.0 um | 11040 um2 | Post-amplifier tail current 0.72 to 0.88 mA | 0.761 mA at ss_cold | 1125 fF |
| reffilter | 59.0 x 57.6 um | 3395 um2 | Corner of vref/vrep 300 to 900 kHz | 331 kHz at ss_hot to 562 kHz at ff_cold | 264 fF |
| buffer | 28.4 x 18.8 um | 533 um2 | Follower gain at least 0.76; outp and outn within 2 fF | 0.872 at ss_hot; 0.16 fF | 84 fF |
| dcoc | 143.0 x 188.8 um | 27005 um2 | Reach past the -40 to +90 uA range, at least 5 uA | 26.1 uA at ff_rhigh_hot_lv | 2818 fF |

The six leaves cover 46,161 um2 before they are placed together. Two planted layout faults, a replica finger joined to the input and a follower finger's source joined to the other output, are caught by LVS of frontend and of buffer. doc/datasheet.md gives the pins and modes, every figure at each corner before and after trim, the loop's figures, the layout, the model and its limits, doc/records.md the long eyes and the bit-error estimate, doc/crossings.md the crossings, doc/mismatch.md the trim over mismatch, doc/design_review.rst the review's findings and the runs that cover them, and doc/failures.md the designs that failed on the way.

![frontend layout](doc/plots/frontend_layout.png) ![postamp layout](doc/plots/postamp_layout.png) ![buffer layout](doc/plots/buffer_layout.png) ![reffilter layout](doc/plots/reffilter_layout.png)

![bias layout](doc/plots/bias_layout.png) ![dcoc layout](doc/plots/dcoc_layout.png)

## Set-up and use

You need ngspice 45, Magic, netgen, KLayout and OpenVAF, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with pip, GNU make and `signoff`. `signoff` is the project's sign-off command. It is a tool that the project needs and does not contain, in the way it needs ngspice. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit at typical, which draws the layout, compiles the model, and runs every bench once at tt without mismatch samples, side by side on the machine's cores (4 min 4 s on 8 cores, in one run of the tree committed as 68e62d6): the trim, the eye and the eye about zero, bandwidth, input impedance, noise in both modes, the operating point, supply rejection, power, the model's agreement, the offset loop, the eye with runs of identical digits, and settling. Each bench's log is in build/typical:

```
make typical
```

Pass the tests, which are the unit tests of the trim procedure, the eye measurement, the loop's corner reading, the model fit, the bench decks and their ngspice sessions, the layout's current and tap checks and the records, then the layout, the model and `signoff run` on every configuration in `signoff/`, with every corner and mismatch sample, then the pending list. The chain's configuration runs on every core, and the six leaves' configurations run beside it one after another on two cores; each run's output is printed when it ends (24 min 2 s on 8 cores at 68e62d6):

```
make test
```

Both install the Python packages that they use (numpy, pytest, gdstk). `.ci/run` installs the missing Debian packages and calls `make test`. A single bench at a single corner runs with `signoff sim signoff/piarxtia.toml BENCH --corner tt`, and `make corners BENCH=bw` runs one bench at the four locked corners.

Longer runs stay outside CI and write their results into `doc/`:

| Target | What it does |
|---|---|
| make crossings | op, trim, bw, zin, dcoc and settle at ten crossings of the corners, the two of the sign-off run among them (doc/crossings.md) |
| python3 tools/currents.py | the op currents at every corner and at codes 7 to 15 that the layout test checks the via arrays and straps against (tests/cases/layout_currents.txt); rerun it when ip/ changes |
| make mismatch | the trim over 30 mismatch samples at ss_hot and ff_cold, with the log of each device's share of the offset (doc/mismatch.md) |
| make figures | every figure at every corner before and after trim, and the transimpedance at each code, into doc/datasheet.md |
| make eye-long | long PRBS7 eyes (10,033 bits) through the model with its noise at tt and ss_rlow_hot_lv, PRBS15 on request (doc/records.md) |
| make ber | the bit-error estimate from the eye opening and the integrated noise at the same conditions (doc/records.md) |
| make plots | the datasheet's curves (transimpedance, \|Zin\| and noise at every corner, the eye at tt) in doc/plots |
| make layout-plots | the layout pictures in doc/plots (needs `$PYTHON_EXE` with the klayout module) |

## Contents

| Path | What it holds |
|---|---|
| ip/ | One SPICE subcircuit a leaf (bias, frontend, reffilter, postamp, buffer, dcoc) and the top level, piarxtia.spice |
| layout/ | One gdstk script a leaf (frontend.py, postamp.py, bias.py, reffilter.py, buffer.py, dcoc.py), each drawing its leaf from the sizes in ip/, geometry.py, the shared module of device rows, resistors, capacitors, taps and via arrays sized for their current, and plot.py for the pictures |
| benches/ | The bench fixture, one plain deck a bench (trim, eye, bw, zin, noise, op, supply, power, cid, settle, dcoc, and the model bench's transistor and model decks), the generated PRBS7 sources, the leaves' own decks (frontend_zin, postamp_gain, bias_tail, reffilter_corner, buffer_gain, dcoc_reach, dcoc_load), run.py, which trims the part in one ngspice process and runs a deck at the picked code, dcoc.py, the offset loop's bench, model.py, the model bench, and postamp_caps.py and buffer_caps.py, which read the matched nets from the extractions |
| model/ | The Verilog-A model (piarxtia.va) and its subcircuit wrapper |
| piarxtia/ | The production trim procedure (trim.py), the eye measurement with its PRBS7 sources (eye.py), the loop's corner reading (loop.py), the model fit (fit.py), and the long-eye noise and bit-error estimate |
| tests/ | Unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations, the locked limits, the pending list, and crossings/, the configuration of the crossings run |
| tools/ | The gm/ID table generator, the sizing sheet, the crossings and mismatch runs, the layout currents, the records, the datasheet figures and plots |
| doc/ | The datasheet, the design review table, the design failures, the crossings, mismatch and long-eye records, the sizing sheet and the generated gm/ID tables |

## Open items

Every row of the specification is built and met on the extracted chain, and so is every row of the offset loop and of the six leaves. `signoff/pending` lists what is not built yet: the limiting amplifier, which ends in the CMOS data outputs rxd and rxdb on their own supply, with its rows, its layout and its fault, and findings 27 to 29 and 31 of the design review, which belong to it, stay open until it exists. There is no top macro yet: the six leaves are drawn and signed off one by one and simulated together from their extracted netlists, but not placed and routed together, so the wiring between them carries no extracted load. In frontend the trim branches are mirror pairs about the centre rather than full ABBA groups. doc/mismatch.md was made by its target at 67406d5 and doc/crossings.md at bab01f5, on the circuits that this table judges.
