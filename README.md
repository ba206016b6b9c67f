# kasdual-txfilter

kasdual-txfilter is a dual-mode, fully differential active-RC Butterworth low-pass filter for the I/Q transmit path of a WCDMA/GSM transceiver on IHP SG13G2. It sits between the transmit DAC and the PGA. In WCDMA mode it is a fifth-order filter with a 3.5 MHz cutoff. In GSM mode the middle biquad powers down and the filter is third order with a 405 kHz cutoff. A 4-bit capacitor trim, common to every integrating capacitor, holds the cutoff against process spread. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor, and the supply is 3.0 to 3.6 V.

```
             MODE TRIM[3:0] PD                      IREF (10 uA in)
                    |                                   |
                 [ctrl] ---- switch and trim drives   [bias] --- 7.25, 9.5 and 10.5 uA to the three 
                                                            op-amps in WCDMA, 2.75 uA to the first
                                                            and last in GSM (middle one off)
INP/INN --+--> [real_pole] --> [biquad_low_q] --> [biquad_high_q] --> OUTP/OUTN
          |     first order       Q 0.618            Q 1.618 (1.0 in GSM)
          |          |                                  ^
          |          +------ GSM input of the high-Q ---+
          +--> [vcm_sense] --> VCM, the CMFB reference of the three op-amps
```

Each section is a network cell (resistor banks, T-gate mode switches and trim arrays) and one op-amp. The op-amp is a two-stage amplifier with a PMOS input pair, Miller compensation with a nulling resistor, and a resistive CMFB sense that drives the second-stage loads. Its compensation and currents are derived by `model/compensation.py`, which follows the power-minimising method of R. Tang, Y.-B. Kim and B. McDaniel, "A Power Optimization Method to Design Butterworth Filter on SiGe Process", Section III.B. It reads the kit's device parameters from ngspice (`model/opamp_model.py`), places the dominant pole, the left-half-plane zero and a non-dominant pair of Q 0.5, minimises power against Cc under a noise floor on gm1 and a load-current floor on the second stage (`model/opamp_sizing.py`), and sweeps the result over the passive corners, temperature, trim codes and section feedback factors. `model/wcdma_bias.py` then gives each op-amp its own WCDMA bias from its own loops, unity gain, share of the noise and a second-stage floor that holds THD across the band: 7.25, 9.5 and 10.5 uA, so the filter draws 10.47 mW in WCDMA at tt with the 1.2 Vppd tone, against 11.39 mW with 10 uA in each op-amp (thd bench, CI runs of this point and of the point with 10 uA). In GSM the first and last op-amps run at a GSM operating point of their own, 2.75 uA of bias with the nulling resistance raised from 820 Ohm to 2.0 kOhm, which `model/gsm_operating_point.py` derives for the GSM loops, and the filter draws 2.05 mW in GSM instead of 7.19 mW (power bench, DAC at its common mode, tt, in the `make plots` runs after and before that change).

## Results

The datasheet (`doc/datasheet.md`) is the user guide: pins, operation, the trim table and the untrimmed spread, noise, offset and power of each block, every loop's margins, the derivation against the drawn op-amp, and the real-number model against transistors. The figures below are from the CI run of `signoff run` on `signoff/txfilter.toml`, `signoff/opamp.toml`, `signoff/cap_trim.toml` and `signoff/networks.toml` with the drawn networks on 2026-12-24 (`.ci/run` on a clean clone of commit bd502bc). Every whole-filter bench simulates the drawn op-amp's extracted netlist (Magic, capacitance only) in all three op-amps and the three drawn networks' extracted netlists, arrays included (Magic's, capacitance only, with each switch's parallel fingers merged), and the rest of the filter (bias, control, VCM sense) on its schematic with estimated wire loads between the blocks. The specification's extracted rows are the phase margins and the op-amp DC gain. The other rows are transistor rows of the whole filter with the extracted op-amp and networks inside. Note that signoff's tables label every figure of the models configuration "on the schematic", although each bench checks that its cell netlist (cells.spice in its run folder) holds the op-amp and the networks as extracted.

The trim code is chosen at 27 C and 3.3 V for each corner and mismatch sample, then held at the corner's own supply and temperature. The corners are tt (3.3 V, 27 C), ss_cold (ss MOS, wcs passives, 3.0 V, -40 C) and ff_hot (ff MOS, bcs passives, 3.6 V, 85 C). Where a row has mismatch samples, the nominal figure is followed by the range over 10 samples.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| WCDMA cutoff after trim, MHz (bench trim) | 3.15 to 3.85 | 3.449; 3.441 to 3.560 | 3.469; 3.467 to 3.615 | 3.493; 3.408 to 3.491 |
| Trim code chosen, nominal and samples | 0001 to 1110 (own row) | 0111; 0110 to 0111 | 0010; 0001 to 0010 | 1101; 1101 to 1110 |
| WCDMA cutoff at code 1000, MHz | 3.15 to 3.85 (tt) | 3.344 | 2.774 | 4.105 |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 31.76 | 31.42 | 31.34 |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 (own row) | 0.068 | 0.115 | 0.012 |
| GSM cutoff after trim, kHz | 345 to 465 | 397.8 | 400.5 | 402.0 |
| GSM passband flatness to 140 kHz, dB | at most 0.2 (own row) | 0.010 | 0.016 | 0.004 |
| GSM attenuation at 3.2 MHz after trim, dB (transistors, bench trim) |  | 53.50 | 53.46 | 53.04 |
| Passband gain at 10 kHz, dB (bench trim) |  | -0.022 | +0.174 | -0.278 |
| Output swing for the 1.2 Vppd drive at 400 kHz, Vppd |  | 1.197 | 1.224 | 1.162 |
| Output noise, 10 kHz to 3.84 MHz, uV rms |  | 103.4 | 91.1 | 112.0 |
| Dynamic range at the output, 10 kHz to 3.84 MHz, dB | at least 70 | 72.24; 72.19 to 72.36 | 73.53; 73.48 to 73.68 | 71.29; 71.18 to 71.33 |
| GSM output noise, 10 kHz to 400 kHz, uV rms |  | 53.81 | 48.59 | 56.96 |
| GSM dynamic range at the output, 1.2 Vppd at 100 kHz, dB | at least 75 (own row) | 77.70; 77.69 to 77.73 | 78.63; 78.63 to 78.69 | 77.12; 77.10 to 77.14 |
| Output offset, DAC at its common mode, mV (samples) |  | -2.58 to 4.45 | -2.44 to 4.20 | -2.67 to 4.68 |
| THD, 1.2 Vppd at 400 kHz, worse of codes 0000 and 1111, dBc (bench thd) | at most -55, and -65 (own row) | -78.89; -79.43 to -73.97 | -78.18; -78.78 to -74.62 | -79.19; -79.57 to -72.68 |
| THD, 1.2 Vppd at 1 MHz, worse of codes 0000 and 1111, dBc | at most -65 (own row) | -69.58; -70.54 to -68.60 | -69.75; -70.84 to -68.84 | -67.23; -68.32 to -66.46 |
| Output common mode under the 400 kHz tone, lowest to highest, V | 1.35 to 1.45 (own rows) | 1.3748 to 1.4032 | 1.3749 to 1.4001 | 1.3737 to 1.4062 |
| Passband gain at 400 kHz, dB | -1 to 1 | -0.034 | +0.174 | -0.279 |
| Supply power, WCDMA, 1.2 Vppd at 400 kHz, mW | at most 12 (tt), and 11.0 on every tt sample (own row) | 10.47; 10.33 to 10.77 | 9.39 | 11.60 |
| Supply power, GSM, static 100 mV input, mW (bench startup) | at most 2.5 (tt, own row on every tt sample) | 2.05; 1.98 to 2.13 | 1.87 | 2.24 |
| Supply power, GSM, 1.2 Vppd at 100 kHz, mW (bench thd_gsm) | at most 2.5 (tt, own row) | 2.16 | 1.95 | 2.39 |
| Differential phase margin, worst of ten loops, deg (bench loop), extracted | at least 55 | 73.35 | 78.71 | 68.70 |
| Worst GSM loop, differential, deg |  | 82.68 | 86.64 | 76.99 |
| Common-mode phase margin, worst of ten loops, deg, extracted | at least 55 | 69.54 | 70.68 | 68.57 |
| Output common mode, WCDMA, V (bench startup) | 1.35 to 1.45 | 1.397; 1.393 to 1.403 | 1.393; 1.389 to 1.400 | 1.400; 1.396 to 1.406 |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.398; 1.393 to 1.405 | 1.395; 1.391 to 1.403 | 1.400; 1.396 to 1.408 |
| Settled output for a 100 mV static input, mV | 60 to 140 (own row) | 99.8; 97.4 to 104.0 | 102.0; 99.8 to 106.0 | 96.8; 94.4 to 101.3 |
| Settling after PD falls, to within 10 mV for a 100 mV static input, us | at most 10 | 1.035 | 1.251 | 0.847 |
| Settling after MODE returns to WCDMA, to within 10 mV for a 100 mV static input, us, code 1111 | at most 10 (own row) | 0.584 | 0.673 | 0.500 |
| Input pin current in power-down, both modes, nA | at most 100 (own row) | 2.89; 2.84 to 2.95 | 3.21; 3.19 to 3.40 | 3.29; 3.26 to 3.42 |
| Signal pin current in power-down, inputs and outputs, both modes, codes 0000 and 1111, nA (bench dc_points) | at most 100 (own row) | 0.006 | 0.002 | 1.421 |
| Operating points in GSM and power-down that needed ngspice's transient fallback | none (own row) | none | none | none |
| GSM THD, 1.2 Vppd at 100 kHz, worse of codes 0000 and 1111, dBc (bench thd_gsm) | at most -55 (own row) | -84.83 | -86.25 | -81.13 |
| Op-amp 1 unity-gain frequency with the first section's load, MHz (bench opamp) | at least 60 (own row) | 77.3 | 99.3 | 68.6 |
| Op-amp 1 DC gain, 2 pF and own sense, dB, extracted | at least 78 (stretch, ss_cold) | 68.06 | 69.88 | 66.08 |
| Op-amp non-dominant pair, MHz and Q, extracted (bench opamp_roots), op-amps 1, 2 and 3 | Q 0.4 to 0.7 (own rows) | 212.4, 0.465; 236.2, 0.509; 243.3, 0.523 | 218.8, 0.513; 236.7, 0.554; 243.8, 0.570 | 233.1, 0.438; 219.8, 0.452; 237.5, 0.474 |
| Op-amp nulling zero, MHz, extracted, op-amps 1, 2 and 3 |  | 119.3; 110.3; 106.4 | 93.5; 84.7; 81.9 | 204.1; 130.3; 137.3 |
| GSM op-amp G: unity gain, MHz, and pair, MHz and Q, extracted |  | 56.2; 107.8, 0.539 | 92.2; 107.5, 0.589 | 41.6; 106.8, 0.488 |
| Model's WCDMA cutoff against transistors at the model's code, % (bench model) | -3 to 3 | +1.16 | +2.31 | +0.36 |
| Model's code (27 C, 3.3 V) |  | 0111 | 0010 | 1101 |
| Model's GSM cutoff against transistors, % |  | +3.395 | +4.524 | +2.565 |
| GSM attenuation at 3.2 MHz, dB, model (transistors at the same code) | at least 50 (stretch) | 53.18 (53.50) | 52.72 (53.46) | 53.08 (53.04) |
| Model's smallest fall of the cutoff a code step, both modes, % | at least 1 (own row) | 2.74 | 2.74 | 2.72 |

The op-amp DC gain misses its stretch row, which gates nothing, and stands in `signoff/pending` with its three attempts. Rows marked as own rows are the project's, added in `signoff/txfilter.toml` beside the specification's. The THD row holds the worse of codes 0000 and 1111, which bound every code, and `make thd-codes` sweeps all 16 codes at tt and ff_hot (worst -81.74 dBc at 1111 at ff_hot, nominal, in its run with the arrays on their schematics and every op-amp at 10 uA, not run again since). Each biquad's differential capacitor is two half arrays wired anti-parallel, so both of its nodes carry the same switches and bottom plates. The dynamic range is taken at the output, from the swing that the 1.2 Vppd drive gives at the corner and code. The model picks its code at 27 C and 3.3 V as the trim bench does, and picks the nominal transistors' code at every corner. It reads the trim arrays and networks from their schematics and misses the drawn arrays' off capacitance and the networks' wiring, so its cutoff lies up to 2.31% above the transistors'. It takes each op-amp fitted at its own WCDMA bias, and in GSM the op-amp fitted at the GSM operating point. The crossings that CI does not run (slow and hot, fast and cold, fast and hot at low supply, transistors against passives, and the skewed sf and fs corners) are recorded in `doc/crossings.md`, run with the extracted op-amp and networks at the final bias. THD at 1 MHz misses its -65 dBc at ss_bcs (-64.18 dBc, nominal), and the fit of op-amp 2 fails at sf, so the model does not run there; both stand in `signoff/pending`. The op-amp fit names the pair at six of the seven crossings. Where the nulling zero falls within 5% of a real pole of the pair, as it did at ss_hot with every op-amp at 10 uA, the fit keeps that doublet if the data place both roots and says so. The op-amp's compensation derivation models every filter loop as built, with the trim arrays on their schematics, and agrees with the loop bench of the extracted op-amp and arrays within 1.67 degrees on the 18 WCDMA loops, each at its op-amp's own bias, and 2.31 degrees on the 12 GSM loops (`python3 model/bench_compare.py --bench` on the CI run, see the datasheet).

In WCDMA each op-amp runs its own bias from the bias block's mirror legs (section (e) of the derivation). The first op-amp runs at 7.25 uA, where the derivation's floor on its loaded unity gain, 80 MHz at tt, binds (77.3 MHz on the opamp bench, against the 60 MHz of the row). The middle and last op-amps' class-A second stages set THD across the band: a tone near 1 MHz keeps its third harmonic in the band, and THD peaks at 1.2 MHz. Their floors are therefore 0.92 and 1.4 times their peak loads, from the thd bench at 1 MHz and at 1.2 MHz with 10 mismatch samples at ff_hot, which give 9.5 and 10.5 uA. A row of the project's own holds THD at 1 MHz at -65 dBc or below at every corner and sample (worst -66.46 dBc), and `make thd-band` sweeps the band at each corner's trimmed code (design notes, distortion near 1 MHz). The 400 kHz row keeps its -65 dBc (worst -72.68 dBc), and the power row of the project's own holds 11.0 mW in every tt sample (worst 10.77 mW).

In GSM the first and last op-amps run from 2.75 uA bias legs of the bias block, and the nulling resistance of each rises from 820 Ohm to 2.0 kOhm as a switch opens its parallel branch. The derivation finds the second stage's floor of 1.2 times its GSM peak load binding at that bias, and the GSM loops' margin met with the Miller capacitor alone, so the op-amp carries no switched Miller segment. The filter then draws 2.05 mW in GSM at tt with a static input and 2.16 mW with the 1.2 Vppd tone (startup and thd_gsm benches, CI run), against 7.19 mW when every op-amp ran its WCDMA bias in GSM (power bench, `make plots` run before this change). In power-down the last op-amp's outputs go high-impedance, so the PGA input keeps its level, and the first and middle op-amps' outputs are pulled to VSS on a port of their own, so no node of the filter floats and every operating point converges without shunts (bench dc_points).

![Response in both modes after trim](doc/response_modes.png)

## Op-amp layout

The op-amp is drawn in Magic by `layout/opamp.tcl` with the kit's device generators, and `make layout` writes `build/layout/opamp.gds`. It is 194.4 by 145.2 um, 28,258 um2 (CI run, `opamp.area_um2`), with zero DRC errors in the kit's KLayout deck and an LVS match in `signoff run signoff/opamp.toml`.

The input pair is one 42-finger device of 27.15 um fingers, wired as ten two-finger units a side in an interdigitated ABBA pattern with a dummy finger at each end, so it is common-centroid along the row. The tail and the bias mirror sit beside it. The first-stage loads, the second-stage devices, the Miller capacitors (four 22.25 um cap_cmim units a side) with their nulling resistors, the first-stage common-mode resistors and the CMFB sense resistors and capacitors are placed as pairs at mirrored positions about the centre line. The switched branch of each nulling resistor and its switch sit at the ends of the NMOS row. Long rppd resistors are rows of straight units in series, and the schematic shows every drawn unit as its own instance. Nets run on horizontal Metal3 trunks in a channel between the PMOS and NMOS rows, reached from the devices by vertical Metal4 drops, and every port is labelled on its trunk in the top cell.

![Op-amp layout](doc/opamp_layout.png)

## Trim array layout

Each integrating capacitor's trim array is one of five drawn cells, one for each unit size and switch width that the networks use: `cap_trim_real_pole` (the first section's feedback capacitors), `cap_trim_low_q_c1` and `cap_trim_high_q_c1` (the half arrays of each biquad's differential C1), and `cap_trim_low_q_c2` and `cap_trim_high_q_c2`. The networks instantiate them, two of each. `layout/cap_trim.tcl` draws all five with the kit's generators, and `make layout` writes them beside the op-amp. The script stops when the cap_cmim generator clamps a unit at its 30 um limit, so the high-Q half C1's unit is drawn as two squares.

The 36 units of an array (21 fixed, then 8, 4, 2 and 1 for the bits) sit on a 6 by 6 grid, common-centroid, with a ring of dummy units tied to VSS around it. Bit 0 sits next to the centre, bit 1 on the two diagonal places beside it, and bits 2 and 3 symmetrically about the centre. The bottom plates (Metal5) are joined as A, the driven side. Each column carries one TopMetal2 track per net used in it, with a TopVia2 on every top plate of that net, and the tracks run down to one TopMetal1 trunk for B and for each bit. The switches sit in one row along the bottom edge. Every port is labelled in the top cell. The two half arrays of each biquad's C1 are two instances of one cell, so XA and XB see the same extracted wiring, and the networks place them as mirror images.

| Cell | Unit | Switch a unit (NMOS) | Area, um2 |
|---|---|---|---|
| cap_trim_real_pole | 19.92 um square, 0.598 pF | 20 um | 38,561 |
| cap_trim_low_q_c1 | 14.72 um square, 0.327 pF | 20 um | 29,451 |
| cap_trim_low_q_c2 | 17.69 um square, 0.472 pF | 10 um | 31,817 |
| cap_trim_high_q_c1 | two 21.41 um squares, 1.382 pF | 80 um | 87,807 |
| cap_trim_high_q_c2 | 13.93 um square, 0.293 pF | 10 um | 23,050 |

`signoff/cap_trim.toml` signs off the five cells on their own: zero DRC errors, an LVS match, and one row of the project's own, the largest step error of any array at any code against its mean step, from the extracted arrays at the three corners.

![Trim array layout, cap_trim_real_pole](doc/cap_trim_layout.png)

## Network layout

Each section's network is a drawn cell of fixed size that holds its resistor banks, its T-gate mode switches and its two or four trim arrays as subcells. `layout/networks.tcl` draws the three cells, one Magic run a cell, after the arrays' script in `make layout`. Each cell is mirrored about its vertical axis, with the P half on the left and the N half on the right, so that a common-mode ripple does not turn into a differential error. The arrays sit in the top row, the resistors and switches in the bottom row, and the nets run on Metal3 trunks between them. Every resistor is a row of straight 2 um rppd units in series with a dummy unit at each end, the GSM segments of up to 157 um among them, and the schematics show every unit and every switch device as its own instance. Each T-gate sits at the end of its resistor that barely moves (the virtual ground or node X), and the two half arrays of each biquad's C1 are mirror images. Every port is labelled on metal, and each biquad's XA and XB carry labels too.

| Cell | Size, um | Area, um2 |
|---|---|---|
| real_pole_net | 401.92 x 263.36 | 105,850 |
| biquad_low_q_net | 684.90 x 243.52 | 166,787 |
| biquad_high_q_net | 1061.32 x 279.28 | 296,405 |

The three networks take 569,042 um2 and the three op-amps 84,774 um2, so the core drawn so far is 0.654 mm2 (areas from `signoff run` of `signoff/networks.toml` and `signoff/opamp.toml`). `signoff/networks.toml` signs off the three cells on their own: zero DRC errors but for one recommended rule, an LVS match, and rows of the project's own on the ratios of like devices that set each section's pole and Q, from the extracted networks at the three corners. The kit recommends at most 174,800 um2 of MIM on a chip, and the three networks hold 246,099 um2, about 44% of it in the arrays' dummy rings, so that rule stands open in `signoff/pending` and the configuration ends SIGNOFF OPEN. Every whole-filter bench simulates Magic's netlist of each network with each switch's parallel fingers merged into one device (`make extract`, `layout/merge_fingers.py`), and checks that its cells are the extracted ones.

![Network layouts: real_pole_net (bottom), biquad_low_q_net and biquad_high_q_net (top)](doc/networks_layout.png)

## Real-number model

`model/txfilter_model.sv` models the whole filter in SystemVerilog with real numbers, built by Verilator (`make model`). Each op-amp is its DC gain, dominant pole and non-dominant pair, fitted to the drawn op-amp's open-loop response at the corner at its own operating point (its own bias in WCDMA, the shared GSM point in GSM), and each section is its network as built, read from `circuits/` by `model/network.py` with the rppd, cap_cmim and switch values that ngspice gives at the corner. The model bench runs its 16-code sweep in both modes and the WCDMA attenuation from 5.4 to 20 MHz, and compares it with the transistor filter at the same code.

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
make test    # the project's tests, the layouts and the arrays' extraction, then signoff run on every configuration and the pending list
```

`.ci/run` installs what it needs and calls `make test`. The whole run took 33 min 39 s and 178.1 CPU-minutes (user plus system) on 8 cores in the CI run of the figures above, alone on the machine, against 144.9 CPU-minutes for the commit before the drawn networks in a run beside other simulations on the same machine. That is over the 30 minutes aimed at, and stands in `signoff/pending`. CPU time moves with the machine's state too, so only runs made one after the other are compared. `make layout` draws the op-amp, the trim arrays and the networks, `make extract` extracts the networks with their arrays and merges each switch's fingers for the whole-filter benches, `make layout-plot` redraws the pictures, `make model` builds the real-number model, `make compensation` prints the op-amp derivation (`python3 model/bench_compare.py --bench FOLDER`, with an output folder of the loop, opamp and opamp_roots benches, prints it beside them loop by loop and root by root), `make gsm-thd` runs the GSM distortion bench at ss_cold, `make thd-codes` runs the distortion at all 16 codes at tt and ff_hot and redraws its plot, `make thd-band` sweeps a 1.2 Vppd tone from 100 kHz to 1.9 MHz and runs two tones at each corner's trimmed code and draws doc/thd_band.png, `make plots` runs the benches behind the datasheet's plots and per-block power at the three corners and redraws the plots, and `make crossings` runs every bench at the corner crossings. `python3 benches/datasheet_tables.py build/signoff/txfilter build/plots` prints the datasheet's tables from a CI run and a `make plots` run.

## Contents

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a file: opamp, tgate, the five trim arrays (cap_trim_*), bias, vcm_sense, ctrl, the three section networks and txfilter |
| benches | ngspice decks (loop, thd, thd_gsm, startup, dc_points, opamp, power, and cap_step for the drawn arrays), the trim, thd_codes, thd_band and model command benches, the networks' ratio bench, the check that a bench simulates its drawn cells extracted, the measurement and rational-fit code they share, and the datasheet's plot and table scripts |
| layout | the Magic scripts of the op-amp, the trim arrays and the networks, the EXTBlock step, the finger merge of the networks' extracted netlists and the layout pictures' script |
| model | the real-number model (SystemVerilog, its Verilator tone driver, the network reader and the sweep), and the compensation derivation with its loop model and its comparison with the benches |
| tests | tests of the measurement code, the rational fit, the real-number model and its network reader, the startup settling, the operating points' post script, the derivation with its GSM operating point, each op-amp's WCDMA bias and the op-amp and bias sizes it gives, the fit of a doublet of the nulling zero and the pair, the loop bench's copy of the top-level wiring, the trim step measurement, the finger merge, the networks' ratio bench, the check of a bench's extracted cells, the THD post script at both tones and the two-tone intermodulation, and the planted faults (the op-amps' power-down drives swapped, the Miller capacitors drawn around their nulling resistors, the trim drives handed to the networks in reverse order, one array unit on another bit's track, a bit drawn a unit long in both views, and the high-Q GSM R3 segment drawn a unit short in both views) |
| signoff | the sign-off configurations (the whole filter, the drawn op-amp alone and the drawn trim arrays alone), the copies of the locked limits, and the pending list |
| doc | the datasheet, the design review, the design notes, the corner crossings and the plots |
