# piarxtia

piarxtia is a photodiode transimpedance front end for the optical-link receiver of an industrial and automotive controller chip, in SKY130. It turns the current of one photodiode into a differential voltage with a trimmed transimpedance of 60 dBOhm and more than 700 MHz of bandwidth, from 1.62 to 1.98 V and -40 to 125 C. A common-gate input stage keeps the photodiode's capacitance from setting the bandwidth, a matched replica stage behind an RC filter makes the reference, a degenerated lvt post-amplifier takes the difference, and two source followers drive the next stage. A 4-bit trim of both loads sets the gain in steps of about 0.4 dB.

This is the first cut: every block is transistors on the schematic, with estimated wire loads. Nothing is drawn yet, and the Verilog-A model is not built.

```
 in o--> [ frontend: CG input   + 667 Ohm sink + trimmed load ] -- vcg ------------------> [ postamp ] --> [ buffer ] --o outp
         [           CG replica + 667 Ohm sink + trimmed load ] -- vrep --> [ reffilter ] -- vref --^                    --o outn
 ibias o--> [ bias ] --> vg (1 MOhm, 4 pF), vtail, vsf
 trim3..trim0 o--> pfet switches of both loads (static)
```

## Results

Figures from `signoff run signoff/piarxtia.toml` (the test command below), on the schematic with estimated wire loads, at the trimmed code unless the row says otherwise. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), with the matching resistor and capacitor corners. None of these figures is extracted, and none comes from a model.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Eye at typical, 1 Gb/s PRBS7, 20 uA pp | at least 12 mV | 19.50 mV | tt, 50 uA | met, schematic |
| Eye at every corner | at least 12 mV | 18.96 mV | ss_hot, 50 uA | met, schematic |
| Eye, 10 mismatch samples | at least 12 mV | 19.34 mV | tt, 50 uA | met, schematic |
| Transimpedance after trim at 27 C | 58.5 to 61.5 dBOhm | 59.66 to 60.50 dBOhm | ss_hot, ff_cold | met, schematic |
| Transimpedance at code 8 (reported) | none | 58.52 to 61.58 dBOhm | ff_cold, ss_cold | schematic |
| Output offset over mismatch, 3 sigma (reported) | none | 58 mV | tt | schematic |
| -3 dB bandwidth | at least 700 MHz | 947 MHz | ff_cold | met on the schematic, extracted core pending |
| Peaking | at most 1.5 dB | 0 dB | all | met on the schematic, extracted core pending |
| Largest \|Zin\| to 500 MHz | at most 200 Ohm | 127 Ohm | ss_hot, 50 uA | met on the schematic, extracted core pending |
| Input-referred noise to 1 GHz (.noise estimate) | at most 0.6 uA | 0.44 uA | ss_hot | met, schematic |
| Power | at most 16 mW | 7.34 mW | tt | met, schematic |
| Model agreement | at most 0.5 dB | none | | pending, no model yet |
| Noise at typical (stretch) | at most 0.4 uA | 0.37 uA | tt | met, schematic |
| Bandwidth at typical (stretch) | at least 1000 MHz | 1073 MHz | tt | met on the schematic, extracted core pending |
| Tails and follower sinks from saturation (own row) | at least 0.1 V | 0.22 V | ss_hot | met, schematic |
| vdd - v(ibias) (own row) | at least 0.3 V | 0.88 V | ss_cold | met, schematic |
| Eye with a 10 mV vdd step (own row) | at least 12 mV | 18.90 mV | tt | met, schematic |

The verdict of that run is SIGNOFF OPEN: the model row fails because the model does not exist yet, and it is listed in `signoff/pending` with the other parts that are not built. doc/datasheet.md gives the figures at each corner, and doc/design_review.rst the review's findings and the runs that cover them.

## Set-up and use

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with pip, GNU make and `signoff`. `signoff` is the project's sign-off command. It is a tool that the project needs and does not contain, in the way it needs ngspice. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit at typical, which trims it and prints its eye, transimpedance, bandwidth, input impedance, noise and power:

```
make typical
```

Pass the tests, which are the unit tests of the trim procedure and the eye measurement, then `signoff run` on every configuration in `signoff/`, then the pending list:

```
make test
```

Both install the Python packages that they use. `.ci/run` calls `make test` after it has installed what it needs. A single bench at a single corner runs with `signoff sim signoff/piarxtia.toml BENCH --corner tt`, and `make corners BENCH=bw` runs one bench at all four corners.

## Contents

| Path | What it holds |
|---|---|
| ip/ | One SPICE subcircuit a leaf (bias, frontend, reffilter, postamp, buffer) and the top level, piarxtia.spice |
| benches/ | The bench fixture, the power deck and run.py, which trims the part and then runs the trim, eye, bw, zin, noise, op and supply benches |
| piarxtia/ | The production trim procedure (trim.py) and the eye measurement with its PRBS7 source (eye.py) |
| tests/ | Unit tests of both, with their inputs in tests/cases/ |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tools/ | The gm/ID table generator, the sizing sheet and the datasheet plots |
| doc/ | The datasheet, the design review table, the design failures, the sizing sheet and the generated gm/ID tables |

## Open items

`signoff/pending` lists what is not built: the Verilog-A model and its bench, the layout of frontend and postamp (so bandwidth and input impedance are not yet judged on the extracted core), and the three planted faults.
