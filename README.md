# kasdual-txfilter

kasdual-txfilter is a dual-mode, fully differential active-RC Butterworth low-pass filter for the I/Q transmit path of a WCDMA/GSM transceiver on IHP SG13G2. It sits between the transmit DAC and the PGA. In WCDMA mode it is a fifth-order filter with a 3.5 MHz cutoff. In GSM mode the middle biquad powers down and the filter is third order with a 405 kHz cutoff. A 4-bit capacitor trim, common to every integrating capacitor, holds the cutoff against process spread. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor, and the supply is 3.0 to 3.6 V.

```
             MODE TRIM[3:0] PD                      IREF (10 uA in)
                    |                                   |
                 [ctrl] ---- switch and trim drives   [bias] --- 10 uA to each op-amp
                                                            (middle one off in GSM)
INP/INN --+--> [real_pole] --> [biquad_low_q] --> [biquad_high_q] --> OUTP/OUTN
          |     first order       Q 0.618            Q 1.618 (1.0 in GSM)
          |          |                                  ^
          |          +------ GSM input of the high-Q ---+
          +--> [vcm_sense] --> VCM, the CMFB reference of the three op-amps
```

Each section is a network cell (resistor banks, T-gate mode switches and trim arrays) and one op-amp. The op-amp is a two-stage amplifier with a PMOS input pair, Miller compensation with a nulling resistor, and a resistive CMFB sense that drives the second-stage loads. Its compensation and currents are derived by `model/compensation.py`, which follows the power-minimising method of R. Tang, Y.-B. Kim and B. McDaniel, "A Power Optimization Method to Design Butterworth Filter on SiGe Process", Section III.B. The script reads the kit's device parameters from ngspice, places the dominant pole, the left-half-plane zero and a non-dominant pair of Q 0.5, minimises power against Cc under a noise floor on gm1 and a load-current floor on the second stage, and sweeps the result over the passive corners, temperature, trim codes and section feedback factors.

## Results

The datasheet (`doc/datasheet.md`) is the user guide: pins, operation, the trim table and the untrimmed spread, noise, offset and power of each block, every loop's margins, the derivation against the drawn op-amp, and the real-number model against transistors. The figures below are from the CI run of `signoff run` on `signoff/txfilter.toml` and `signoff/opamp.toml` on 2026-12-23. Every whole-filter bench simulates the drawn op-amp's extracted netlist (Magic, capacitance only) in all three op-amps, and the rest of the filter (networks, switches, trim arrays, bias, control) on its schematic with estimated wire loads. The specification's extracted rows are the phase margins and the op-amp DC gain. The other rows are transistor rows of the whole filter with the extracted op-amp inside. Note that signoff's tables label every figure of the models configuration "on the schematic", although each bench's cell netlist (cells.spice in its run folder) holds the op-amp "extracted by Magic".

The trim code is chosen at 27 C and 3.3 V for each corner and mismatch sample, then held at the corner's own supply and temperature. The corners are tt (3.3 V, 27 C), ss_cold (ss MOS, wcs passives, 3.0 V, -40 C) and ff_hot (ff MOS, bcs passives, 3.6 V, 85 C). Where a row has mismatch samples, the nominal figure is followed by the range over 10 samples.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| WCDMA cutoff after trim, MHz (bench trim) | 3.15 to 3.85 | 3.462; 3.452 to 3.460 | 3.499; 3.488 to 3.497 | 3.488; 3.478 to 3.485 |
| Trim code chosen (nominal and every sample) | | 1000 | 0011 | 1110 |
| WCDMA cutoff at code 1000, MHz | 3.15 to 3.85 (tt) | 3.469 | 2.872 | 4.261 |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 31.81 | 31.31 | 31.50 |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 (own row) | 0.015 | 0.062 | 0.102 |
| GSM cutoff after trim, kHz | 345 to 465 | 404.2 | 408.4 | 407.7 |
| GSM passband flatness to 140 kHz, dB | at most 0.2 (own row) | 0.007 | 0.003 | 0.018 |
| GSM attenuation at 3.2 MHz after trim, dB (transistors, bench trim) | | 53.85 | 53.57 | 53.61 |
| Dynamic range, 10 kHz to 3.84 MHz, dB | at least 70 | 72.07 | 73.27 | 71.21 |
| Output noise, 10 kHz to 3.84 MHz, uV rms | | 105.7 | 92.1 | 116.8 |
| Output offset, DAC at its common mode, mV | | -7.14 to 5.12 (sigma 3.3) | -6.86 to 4.96 (sigma 3.1) | -7.36 to 5.22 (sigma 3.4) |
| THD, 1.2 Vppd at 400 kHz, dBc (bench thd) | at most -55 | -59.79; -60.42 to -58.76 | -60.47; -61.13 to -59.37 | -58.84; -59.43 to -57.90 |
| Passband gain at 400 kHz, dB | -1 to 1 | -0.346 | -0.170 | -0.580 |
| Supply power, WCDMA, mW | at most 12 (tt, own row on every tt sample) | 11.34; 11.14 to 11.61 | 10.13 | 12.57 |
| Differential phase margin, worst of ten loops, deg (bench loop), extracted | at least 55 | 71.17 | 76.65 | 63.88 |
| Common-mode phase margin, worst of ten loops, deg, extracted | at least 55 | 69.90 | 70.98 | 69.00 |
| Output common mode, WCDMA, V (bench startup) | 1.35 to 1.45 | 1.393; 1.385 to 1.406 | 1.388; 1.380 to 1.401 | 1.398; 1.390 to 1.410 |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.394; 1.386 to 1.408 | 1.389; 1.381 to 1.403 | 1.399; 1.391 to 1.412 |
| Settled output for a 100 mV static input, mV | 60 to 140 (own row) | 96.1; 89.4 to 101.3 | 98.1; 91.7 to 103.2 | 93.5; 86.5 to 98.8 |
| Settling after PD falls, us | at most 10 | 0.498 | 0.570 | 0.435 |
| Settling after MODE returns to WCDMA, us | at most 10 (own row) | 0.358 | 0.421 | 0.301 |
| GSM THD, 1.2 Vppd at 100 kHz, dBc (bench thd_gsm) | at most -55 (own row) | -76.17 | -75.64 | -75.81 |
| Op-amp unity-gain frequency with the first section's load, MHz (bench opamp) | at least 60 (own row) | 120.8 | 179.1 | 98.1 |
| Op-amp DC gain, 2 pF and own sense, dB, extracted | at least 78 (stretch, ss_cold) | 69.63 | 71.24 | 67.84 |
| Op-amp non-dominant pair, MHz and Q, extracted (bench opamp_roots) | Q 0.4 to 0.7 (own row) | 247.7, 0.520 | 247.3, 0.566 | 239.1, 0.469 |
| Op-amp nulling zero, MHz, extracted | | 112.6 | 85.8 | 143.7 |
| Model's WCDMA cutoff against transistors at the model's code, % (bench model) | -3 to 3 | -0.99 | -0.92 | -0.56 |
| Model's code (27 C, 3.3 V) | | 0111 | 0010 | 1110 |
| Model's GSM cutoff against transistors, % | | +0.004 | -0.149 | +0.108 |
| GSM attenuation at 3.2 MHz, dB, model (transistors at the same code) | at least 50 (stretch) | 52.70 (52.94) | 52.26 (52.46) | 53.33 (53.61) |
| Model's smallest fall of the cutoff a code step, both modes, % | at least 1 (own row) | 2.735 | 2.741 | 2.724 |

The op-amp DC gain misses its stretch row, which gates nothing, and stands in `signoff/pending` with its three attempts. Rows marked as own rows are the project's, added in `signoff/txfilter.toml` beside the specification's. The model picks its code at 27 C and 3.3 V as the trim bench does, and at tt and ss_cold its cutoffs lie about 1% low, so it picks the code one step below the transistors'. The crossings that CI does not run (slow and hot, fast and cold, fast and hot at low supply, and transistors against passives) are recorded in `doc/crossings.md`, run with the extracted op-amp. At the slow and hot crossing the fit of the op-amp's response finds no non-dominant pair, so the opamp_roots and model benches fail there, and the crossings record lists it. The op-amp's compensation derivation models every filter loop as built, and agrees with the extracted loop bench within 1.25 degrees on all 30 loops (see the design notes).

![Response in both modes after trim](doc/response_modes.png)

## Op-amp layout

The op-amp is drawn in Magic by `layout/opamp.tcl` with the kit's device generators, and `make layout` writes `build/layout/opamp.gds`. It is 27,480 um2 (CI run, `opamp.area_um2`), with zero DRC errors in the kit's KLayout deck and an LVS match in `signoff run signoff/opamp.toml`.

The input pair is one 42-finger device of 27.15 um fingers, wired as ten two-finger units a side in an interdigitated ABBA pattern with a dummy finger at each end, so it is common-centroid along the row. The tail and the bias mirror sit beside it. The first-stage loads, the second-stage devices, the Miller capacitors (four 22.25 um cap_cmim units a side) with their nulling resistors, the first-stage common-mode resistors and the CMFB sense resistors and capacitors are placed as pairs at mirrored positions about the centre line. Long rppd resistors are rows of straight units in series, and the schematic shows every drawn unit as its own instance. Nets run on horizontal Metal3 trunks in a channel between the PMOS and NMOS rows, reached from the devices by vertical Metal4 drops, and every port is labelled on its trunk in the top cell.

![Op-amp layout](doc/opamp_layout.png)

## Real-number model

`model/txfilter_model.sv` models the whole filter in SystemVerilog with real numbers, built by Verilator (`make model`). Each op-amp is its DC gain, dominant pole and non-dominant pair, fitted to the drawn op-amp's open-loop response at the corner, and each section is its network as built, read from `circuits/` by `model/network.py` with the rppd, cap_cmim and switch values that ngspice gives at the corner. The model bench runs its 16-code sweep in both modes and the WCDMA attenuation from 5.4 to 20 MHz, and compares it with the transistor filter at the same code.

## Pins

The pins, with their use, are in the datasheet.

## Tools

You need these on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows of the specification stand in `signoff/pending`, it ends with SIGNOFF OPEN.
- ngspice 45 with its shared library (`libngspice.so.0`), which the trim bench loads.
- Magic 8.3 and Netgen, which signoff runs for extraction and LVS, and KLayout with its Python module (`$PYTHON_EXE`, or klayout from PyPI), which adds EXTBlock to the GDS and draws the layout picture.
- The IHP SG13G2 kit under `$PDK_ROOT`.
- Verilator 5 and a C++ compiler, which build the real-number model.
- Python 3 with numpy, pytest for the tests, and matplotlib for `make plots`.

## Use

Two commands do all the set-up.

```
make sim     # whole filter at typical: the 16-code search, WCDMA and GSM cutoffs, noise
make test    # the project's tests, the op-amp layout, then signoff run on every configuration and the pending list
```

`.ci/run` installs what it needs and calls `make test`. The whole run takes about 21 minutes on 8 cores. `make layout` draws the op-amp, `make layout-plot` redraws its picture, `make model` builds the real-number model, `make compensation` prints the op-amp derivation (`python3 model/bench_compare.py --bench FOLDER`, with an output folder of the loop, opamp and opamp_roots benches, prints it beside them loop by loop and root by root), `make gsm-thd` runs the GSM distortion bench at ss_cold, `make plots` runs the benches behind the datasheet's plots and per-block power at the three corners and redraws the plots, and `make crossings` runs every bench at the corner crossings. `python3 benches/datasheet_tables.py build/signoff/txfilter` prints the datasheet's tables from a CI run.

## Contents

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a file: opamp, tgate, cap_trim, bias, vcm_sense, ctrl, the three section networks and txfilter |
| benches | ngspice decks (loop, thd, thd_gsm, startup, opamp, power), the trim and model command benches, the measurement and rational-fit code they share, and the datasheet's plot and table scripts |
| layout | the op-amp's Magic script, the EXTBlock step and the layout picture's script |
| model | the real-number model (SystemVerilog, its Verilator tone driver, the network reader and the sweep), and the compensation derivation with its loop model and its comparison with the benches |
| tests | tests of the measurement code, the rational fit, the real-number model and its network reader, the startup settling, the derivation and the op-amp sizes it gives, the loop bench's copy of the top-level wiring, and the planted faults (the op-amps' power-down drives swapped, the Miller capacitors drawn around their nulling resistors, and the trim bits wired in reverse order) |
| signoff | the sign-off configurations (the whole filter, and the drawn op-amp alone), the copies of the locked limits, and the pending list |
| doc | the datasheet, the design review, the design notes, the corner crossings and the plots |
