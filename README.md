# piarxtia

piarxtia is the optical receiver front end of an industrial and automotive controller chip, in SKY130. It turns the current of one photodiode into a differential voltage with a trimmed transimpedance of 60 dBOhm and more than 700 MHz of bandwidth, from 1.62 to 1.98 V and -40 to 125 C. A common-gate input stage keeps the photodiode's capacitance from setting the bandwidth, a matched replica stage behind an RC filter makes the reference, a degenerated lvt post-amplifier takes the difference, and two source followers drive the next stage. A 4-bit trim of both loads sets the gain in steps of about 0.4 dB. An offset-cancellation loop senses the output and steers the replica's current, so that in the receiver mode the output carries the data about zero differential, with the average photocurrent and the mismatch offset removed below about 20 kHz. The pin dcoc_en selects that mode (1) or the DC-coupled mode (0), in which the loop is held and the front end is the one that the specification describes. The production trim reads the part in the DC-coupled mode.

The input stage with its trim (frontend) and the post-amplifier (postamp) are drawn by a gdstk script and pass DRC, LVS and extraction in signoff. The bias block, the reference filter, the buffer and the offset loop (dcoc) are schematics with estimated wire loads. A Verilog-A model of the whole front end, compiled with OpenVAF, takes its parameters from transistor runs at each corner, holds the loop's high-pass, and carries the long PRBS eyes and the bit-error estimate.

```
 in o--> [ frontend: CG input   + 667 Ohm sink + trimmed load ] -- vcg ------------------> [ postamp ] --> [ buffer ] --+--o outp
         [           CG replica + 667 Ohm sink + trimmed load ] -- vrep --> [ reffilter ] -- vref --^                     +--o outn
                                  ^ srep                                                                                |
                                  +------------- [ dcoc: sense outp - outn, integrate on 8 pF, inject into srep ] <-----+
 ibias o--> [ bias ] --> vg (1 MOhm, 4 pF), vtail, vsf, and the loop's 10 uA and 2.5 uA
 trim3..trim0 o--> pfet switches of both loads (static)
 dcoc_en o--> loop closed (1, receiver mode) or held at its matched injection (0, DC-coupled mode)
```

## Results

Figures from `signoff run signoff/piarxtia.toml`, the run that `make test` makes, at the trimmed code unless the row says otherwise. frontend and postamp are simulated from their extracted netlists (capacitance only), and bias, reffilter, buffer and dcoc from their schematics with estimated wire loads. signoff's own table calls such a mixed netlist "schematic", because not every leaf is drawn. Every bench runs in the receiver mode except the trim bench, which reads the transimpedance at DC in the DC-coupled mode, as the tester does. The model row compares the Verilog-A model with these transistors.

The corners are the locked ones, tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the matching resistor and capacitor corners, and two crossings that the locked set does not pair: ss_rlow_hot_lv (ss devices with low resistors and capacitors, 1.62 V, 125 C) and ff_rhigh_hot_lv (ff devices with high resistors and capacitors, 1.62 V, 125 C).

| Row | Limit | Worst figure | Where | Mode | Source | Status |
|---|---|---|---|---|---|---|
| Eye at typical, 1 Gb/s PRBS7, 20 uA pp | at least 12 mV | 19.45 mV | tt, 50 uA | receiver | extracted | met |
| Eye at every corner | at least 12 mV | 18.56 mV | ss_rlow_hot_lv, 50 uA | receiver | extracted | met |
| Eye, 10 mismatch samples | at least 12 mV | 19.32 mV | tt, 50 uA | receiver | extracted | met |
| Transimpedance after trim at 27 C | 58.5 to 61.5 dBOhm | 59.65 to 60.25 dBOhm | ss_rlow_hot_lv, ff_cold | DC-coupled | extracted | met |
| Transimpedance at code 8 (reported) | none | 57.58 to 61.45 dBOhm | ss_rlow_hot_lv, ss_cold | DC-coupled | extracted | reported |
| Output offset over mismatch, 3 sigma (reported) | none | 35.8 mV (about 36 uA at the input) | tt | DC-coupled | extracted | reported |
| -3 dB bandwidth | at least 700 MHz | 1123 MHz | ss_rlow_hot_lv, 50 uA | receiver | extracted | met |
| Peaking | at most 1.5 dB | 0.57 dB | ss_cold | receiver | extracted | met |
| Largest \|Zin\| to 500 MHz | at most 200 Ohm | 117 Ohm | ss_hot, 50 uA | receiver | extracted | met |
| Input-referred noise to 1 GHz (.noise estimate) | at most 0.6 uA | 0.450 uA | ss_rlow_hot_lv | receiver | extracted | met |
| Power | at most 16 mW | 7.55 mW | tt | receiver | extracted | met |
| Model against transistors, 1 MHz to -3 dB | at most 0.5 dB | 0.096 dB | tt | receiver | model and extracted | met |
| Noise at typical (stretch) | at most 0.4 uA | 0.370 uA | tt | receiver | extracted | met |
| Bandwidth at typical (stretch) | at least 1000 MHz | 1987 MHz | tt | receiver | extracted | met |
| Trim accepts the part (own row) | accepted | accepted | every corner | DC-coupled | extracted | met |
| Tails and follower sinks from saturation (own row) | at least 0.1 V | 0.196 V | ss_rlow_hot_lv | receiver | extracted | met |
| The same at codes 13 to 15 (own row) | at least 0.1 V | 0.136 V | ss_rlow_hot_lv | receiver | extracted | met |
| Bias devices from saturation (own row) | at least 0.03 V | 0.059 V | ff_rhigh_hot_lv | receiver | extracted | met |
| vdd - v(ibias) (own row) | at least 0.3 V | 0.88 V | ss_cold | receiver | extracted | met |
| Eye with a 10 mV vdd step, tt and ss_hot (own row) | at least 12 mV | 19.38 mV | tt, 50 uA | receiver | extracted | met |
| Eye about zero differential (own row) | at least 12 mV | 17.91 mV | ss_rlow_hot_lv, 50 uA | receiver | extracted | met |
| Eye about zero, 10 mismatch samples (own row) | at least 12 mV | 17.51 mV | tt, 0 uA | receiver | extracted | met |
| Eye about zero with runs of 72 identical digits (own row) | at least 12 mV | 17.77 mV | ss_rlow_hot_lv, 50 uA | receiver | extracted | met |
| Residual output offset at 0, 25 and 50 uA (own row) | at most 2 mV | 0.53 mV | ss_hot, 50 uA | receiver | extracted | met |
| Residual output offset over mismatch, 3 sigma (own row) | at most 3 mV | 1.80 mV (mean plus 3 sigma 2.10 mV) | tt, 50 uA | receiver | extracted | met |
| Residual at -40 and +90 uA of input current (own row) | at most 2 mV | 1.14 mV | ff_rhigh_hot_lv, +90 uA | receiver | extracted | met |
| Loop's low corner (own row) | 10 to 50 kHz | 12.6 to 35.4 kHz | ss_hot, ff_cold | receiver | extracted | met |
| Sense network's load on an output at 1 GHz (own row) | at most 5 fF | 2.88 fF | ss_cold | receiver | extracted | met |
| Settling after a 0 to 50 uA step, dcoc_en rising, or power-up (own row) | at most 100 us | 63.9 us (power-up) | ss_hot | receiver | extracted | met |

The verdict of that run is SIGNOFF PASS. The three planted circuit faults are caught: the trim bits wired in reverse order by the transimpedance row, the CG devices' length typed as 2.5 um for 0.25 um by the input-impedance row, and the offset loop's sense inputs swapped (positive feedback) by the loop's offset row. Since the cg_length slip also moves the input resistance that the model fits, it moves a figure of the model.

The drawn blocks have configurations of their own, each with one row on the block alone, and one more on the post-amplifier's layout. Both end in SIGNOFF PASS, with zero errors in Magic's full rules and the kit's KLayout deck and an LVS match in netgen.

| Block | Size | Area | Own rows | Worst figure, extracted | Wiring capacitance |
|---|---|---|---|---|---|
| frontend | 29.8 x 80.6 um | 2404 um2 | DC input impedance at code 8, at most 200 Ohm | 115.6 Ohm at ss_hot, 50 uA | 173 fF |
| postamp | 30.1 x 59.3 um | 1783 um2 | DC gain 1.33 to 1.85; s1 and s2 within 2 fF in the extraction | 1.54 (ff_cold) to 1.74 (ss_cold); 0.71 fF | 221 fF |

The planted layout fault (a replica finger joined to the input) is caught by LVS of frontend. doc/datasheet.md gives the pins and modes, every figure at each corner before and after trim, the loop's figures, the model and its limits, doc/records.md the long eyes and the bit-error estimate, doc/crossings.md the ten crossings and doc/mismatch.md the trim over mismatch (both runs predate the offset loop), doc/design_review.rst the review's findings and the runs that cover them, and doc/failures.md the designs that failed on the way.

![frontend layout](doc/plots/frontend_layout.png) ![postamp layout](doc/plots/postamp_layout.png)

## Set-up and use

You need ngspice 45, Magic, netgen, KLayout and OpenVAF, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with pip, GNU make and `signoff`. `signoff` is the project's sign-off command. It is a tool that the project needs and does not contain, in the way it needs ngspice. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit at typical, which draws the layout, compiles the model, and runs every bench once at tt without mismatch samples, side by side on the machine's cores (3 min 5 s on 8 cores, in one run at 282f0fb): the trim, the eye and the eye about zero, bandwidth, input impedance, noise in both modes, the operating point, supply rejection, power, the model's agreement, the offset loop, the eye with runs of identical digits, and settling. Each bench's log is in build/typical:

```
make typical
```

Pass the tests, which are the unit tests of the trim procedure, the eye measurement, the loop's corner reading, the model fit, the bench decks, the layout's current and tap checks and the records, then the layout, the model and `signoff run` on every configuration in `signoff/`, with every corner and mismatch sample, then the pending list:

```
make test
```

Both install the Python packages that they use (numpy, pytest, gdstk). `.ci/run` installs the missing Debian packages and calls `make test`. A single bench at a single corner runs with `signoff sim signoff/piarxtia.toml BENCH --corner tt`, and `make corners BENCH=bw` runs one bench at the four locked corners.

Longer runs stay outside CI and write their results into `doc/`:

| Target | What it does |
|---|---|
| make crossings | op, trim, bw and zin at ten crossings of the corners (doc/crossings.md) |
| python3 tools/currents.py | the op currents at every corner and at codes 7 to 15 that the layout test checks the via arrays and straps against (tests/cases/layout_currents.txt); rerun it when ip/ changes |
| make mismatch | the trim over 30 mismatch samples at ss_hot and ff_cold (doc/mismatch.md) |
| make figures | every figure at every corner before and after trim, and the transimpedance at each code, into doc/datasheet.md |
| make eye-long | long PRBS7 eyes (10,033 bits) through the model with its noise at tt and ss_rlow_hot_lv, PRBS15 on request (doc/records.md) |
| make ber | the bit-error estimate from the eye opening and the integrated noise at the same conditions (doc/records.md) |
| make plots | the datasheet's curves (transimpedance, \|Zin\| and noise at every corner, the eye at tt) in doc/plots |
| make layout-plots | the layout pictures in doc/plots (needs `$PYTHON_EXE` with the klayout module) |

## Contents

| Path | What it holds |
|---|---|
| ip/ | One SPICE subcircuit a leaf (bias, frontend, reffilter, postamp, buffer, dcoc) and the top level, piarxtia.spice |
| layout/ | core.py, the gdstk script that draws frontend and postamp from the sizes in ip/, and plot.py for the pictures |
| benches/ | The bench fixture, one plain deck a bench (trim, eye, bw, zin, noise, op, supply, power, cid, settle, dcoc, and the model bench's transistor and model decks), the generated PRBS7 sources, the block decks of frontend and postamp, run.py, which trims the part and runs a deck at the picked code, dcoc.py, the offset loop's bench, model.py, the model bench, and postamp_caps.py, which reads s1 and s2 from the post-amplifier's extraction |
| model/ | The Verilog-A model (piarxtia.va) and its subcircuit wrapper |
| piarxtia/ | The production trim procedure (trim.py), the eye measurement with its PRBS7 sources (eye.py), the loop's corner reading (loop.py), the model fit (fit.py), and the long-eye noise and bit-error estimate |
| tests/ | Unit tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations, the locked limits, the pending list, and crossings/, the configuration of the crossings run |
| tools/ | The gm/ID table generator, the sizing sheet, the crossings and mismatch runs, the layout currents, the records, the datasheet figures and plots |
| doc/ | The datasheet, the design review table, the design failures, the crossings, mismatch and long-eye records, the sizing sheet and the generated gm/ID tables |

## Open items

Every row of the specification is built and met, and so is every row of the offset loop. `signoff/pending` lists what is not built yet: the limiting amplifier, which ends in the CMOS data outputs rxd and rxdb on their own supply, with its rows and its fault, and the layouts of bias, reffilter, buffer and dcoc, which are simulated from their schematics with estimated wire loads. Findings 27 to 29 and 31 of the design review belong to the limiting amplifier and stay open until it exists. In frontend the trim branches are mirror pairs about the centre rather than full ABBA groups.
