# kasdual-txfilter datasheet

kasdual-txfilter is a fully differential active-RC Butterworth low-pass filter for the I/Q transmit path of a WCDMA/GSM transceiver on IHP SG13G2. You place it between the transmit DAC and the PGA. In WCDMA mode it is a fifth-order filter with a 3.5 MHz cutoff, and in GSM mode a third-order filter with a 405 kHz cutoff. A 4-bit capacitor trim, common to every integrating capacitor, holds the cutoff against process spread. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor, and the supply is 3.0 to 3.6 V.

## Block diagram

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

The first-order section is followed by two multiple-feedback biquads. In GSM mode the low-Q biquad powers down, and MODE switches the resistor banks so that the high-Q biquad takes its input from the first section with a Q of 1. Each op-amp is a two-stage fully differential amplifier with a PMOS input pair, Miller compensation with a nulling resistor, and a resistive CMFB sense that drives the second-stage loads.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | DAC output, 1.4 V common mode, 0.6 Vpp a side |
| OUTP, OUTN | output | to the PGA, 2 pF plus its input a side |
| IREF | input | 10 uA reference current, into the pin |
| MODE | input | low for WCDMA, high for GSM |
| TRIM3 to TRIM0 | input | capacitor trim, binary, 1111 selects the largest capacitance and the lowest cutoff |
| PD | input | high powers the whole filter down |

The passband gain is 0 dB from the DAC's open-circuit voltage with 500 Ohm of DAC source resistance a side, and both modes are non-inverting. The output common mode follows the DAC's common mode, which is sensed at the input pins.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 3.0 to 3.6 V |
| Temperature | -40 to 85 C |
| Input common mode | 1.4 V |
| Input swing | 0.6 Vpp a side, 1.2 Vppd |
| Load | 2 pF a side and the PGA input (20 kOhm a side in the benches) |
| Reference current | 10 uA |

## Operation

With PD low the filter settles within 0.6 us. MODE selects the filter order and cutoff, and the output settles within 0.5 us of a change. The filter holds no state, so you can change MODE and TRIM at any time.

You trim the cutoff once for each part, at 27 C and 3.3 V in WCDMA mode. Step TRIM through its 16 codes, measure the -3 dB frequency at each, and keep the code whose cutoff lies nearest 3.5 MHz. Then hold that code over supply, temperature and both modes. Each step of TRIM moves the cutoff by 2.7 to 4.5%, and GSM mode needs no trim of its own, because its resistor segments are sized for 405 kHz at the code that WCDMA picks.

## Characteristics

The figures are from the CI run of `signoff run signoff/txfilter.toml` on 2026-12-23 (`.ci/run` on a clean clone), which simulates the whole filter on transistors with the drawn op-amp's extracted netlist (Magic, capacitance only) in all three op-amps, and the rest on its schematic with estimated wire loads. A source marked extracted is a figure of the op-amp's own loops or open-loop response, transistors is the whole filter with the extracted op-amp inside, and model is the real-number model. The corners are tt (3.3 V, 27 C), ss_cold (ss MOS, wcs passives, 3.0 V, -40 C) and ff_hot (ff MOS, bcs passives, 3.6 V, 85 C). Where a row has mismatch samples, the nominal figure is followed by the range over 10 samples. The later tables are from the same CI run, printed by `benches/datasheet_tables.py`, except the power of each block, which is from the `make plots` run of the same circuits, and the derivation's table, which `model/bench_compare.py` printed from the CI run. The plots are from the `make plots` run.

| Figure | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| WCDMA cutoff after trim, MHz | 3.15 to 3.85 | 3.462; 3.452 to 3.460 | 3.499; 3.488 to 3.497 | 3.488; 3.478 to 3.485 | transistors, trim |
| WCDMA cutoff at code 1000, no trim, MHz | 3.15 to 3.85 at tt | 3.469 | 2.872 | 4.261 | transistors, trim |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 | 0.015 | 0.062 | 0.102 | transistors, trim |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 31.81 | 31.31 | 31.50 | transistors, trim |
| WCDMA attenuation at 5.4, 10, 13.5 and 20 MHz, dB | | 19.45, 45.74, 58.19, 73.58 | 18.89, 45.39, 58.04, 74.03 | 19.24, 45.25, 57.40, 72.13 | transistors, trim |
| GSM cutoff after trim, kHz | 345 to 465 | 404.2 | 408.4 | 407.7 | transistors, trim |
| GSM passband flatness to 140 kHz, dB | at most 0.2 | 0.007 | 0.003 | 0.018 | transistors, trim |
| GSM attenuation at 3.2 MHz, dB | at least 50 | 52.70 | 52.26 | 53.33 | model, model |
| GSM attenuation at 3.2 MHz, dB | | 53.85 | 53.57 | 53.61 | transistors, trim |
| Passband gain at 400 kHz, dB | | -0.346 | -0.170 | -0.580 | transistors, thd |
| THD, 1.2 Vppd at 400 kHz, WCDMA, dBc | at most -55 | -59.79; -60.42 to -58.76 | -60.47; -61.13 to -59.37 | -58.84; -59.43 to -57.90 | transistors, thd |
| THD, 1.2 Vppd at 100 kHz, GSM, dBc | at most -55 | -76.17 | -75.64 | -75.81 | transistors, thd_gsm |
| Output noise, 10 kHz to 3.84 MHz, uV rms | | 105.7 | 92.1 | 116.8 | transistors, trim |
| Dynamic range, 1.2 Vppd, dB | at least 70 | 72.07 | 73.27 | 71.21 | transistors, trim |
| Supply power, WCDMA, 1.2 Vppd at 400 kHz, mW | at most 12 at tt | 11.34; 11.14 to 11.61 | 10.13 | 12.57 | transistors, thd |
| Output common mode, WCDMA, V | 1.35 to 1.45 | 1.393; 1.385 to 1.406 | 1.388; 1.380 to 1.401 | 1.398; 1.390 to 1.410 | transistors, startup |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.394; 1.386 to 1.408 | 1.389; 1.381 to 1.403 | 1.399; 1.391 to 1.412 | transistors, startup |
| Settling after PD falls, us | at most 10 | 0.498 | 0.570 | 0.435 | transistors, startup |
| Settling after MODE returns to WCDMA, us | at most 10 | 0.358 | 0.421 | 0.301 | transistors, startup |
| Op-amp differential margin in its filter, worst of ten loops, deg | at least 55 | 71.17 | 76.65 | 63.88 | extracted, loop |
| Op-amp common-mode margin in its filter, worst of ten loops, deg | at least 55 | 69.90 | 70.98 | 69.00 | extracted, loop |
| Op-amp DC gain, 2 pF and own sense, dB | at least 78 at ss_cold (stretch, missed) | 69.63 | 71.24 | 67.84 | extracted, opamp |
| Op-amp unity-gain frequency with 2.7 kOhm and 2 pF, MHz | at least 60 | 120.8 | 179.1 | 98.1 | extracted, opamp |
| Op-amp non-dominant pair, MHz and Q | Q 0.4 to 0.7 | 247.7, 0.520 | 247.3, 0.566 | 239.1, 0.469 | extracted, opamp_roots |
| Model's WCDMA cutoff against transistors, % | -3 to 3 | -0.99 | -0.92 | -0.56 | model, model |

The limits are the specification's, except the passband flatness, the settling after a mode change, the GSM THD, the loaded unity-gain frequency and the pair's Q, which are the project's own rows. The GSM attenuation at 3.2 MHz is the specification's stretch row on the model, and the transistor figure beside it is at the code that the transistor search picks.

## Trim

The trim bench searches the 16 codes at 27 C and 3.3 V at each corner and in each mismatch sample, then measures at the corner's own supply and temperature with that code held. The model bench runs the same search on the real-number model.

**Trim codes (27 C, 3.3 V)**

| Corner | Transistors, nominal | Model | Transistors, samples 1 to 10 |
|---|---|---|---|
| tt | 1000 | 0111 | 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 |
| ss_cold | 0011 | 0010 | 0011 0011 0011 0011 0011 0011 0011 0011 0011 0011 |
| ff_hot | 1110 | 1110 | 1110 1110 1110 1110 1110 1110 1110 1110 1110 1110 |

**Cutoff at every code (MHz, 27 C, 3.3 V)**

| TRIM | tt transistors | tt model | ss_cold transistors | ss_cold model | ff_hot transistors | ff_hot model |
|---|---|---|---|---|---|---|
| 0000 | 4.745 | 4.700 | 3.933 | 3.901 | 5.830 | 5.772 |
| 0001 | 4.538 | 4.494 | 3.760 | 3.729 | 5.577 | 5.519 |
| 0010 | 4.349 | 4.304 | 3.603 | 3.572 | 5.343 | 5.288 |
| 0011 | 4.176 | 4.130 | 3.458 | 3.427 | 5.127 | 5.074 |
| 0100 | 4.011 | 3.970 | 3.324 | 3.294 | 4.928 | 4.878 |
| 0101 | 3.858 | 3.821 | 3.197 | 3.170 | 4.745 | 4.696 |
| 0110 | 3.717 | 3.683 | 3.080 | 3.055 | 4.577 | 4.526 |
| 0111 | 3.587 | 3.555 | 2.972 | 2.948 | 4.413 | 4.369 |
| 1000 | 3.469 | 3.435 | 2.872 | 2.849 | 4.261 | 4.222 |
| 1001 | 3.352 | 3.323 | 2.778 | 2.756 | 4.122 | 4.084 |
| 1010 | 3.244 | 3.217 | 2.687 | 2.668 | 3.994 | 3.955 |
| 1011 | 3.145 | 3.119 | 2.605 | 2.586 | 3.866 | 3.834 |
| 1100 | 3.050 | 3.026 | 2.528 | 2.509 | 3.750 | 3.720 |
| 1101 | 2.959 | 2.938 | 2.452 | 2.436 | 3.644 | 3.613 |
| 1110 | 2.878 | 2.856 | 2.384 | 2.368 | 3.536 | 3.512 |
| 1111 | 2.796 | 2.778 | 2.317 | 2.303 | 3.439 | 3.416 |

**Untrimmed spread, code 1000 (MHz, 27 C, 3.3 V)**

| Corner | Nominal | Samples | Sigma | Samples 1 to 10 |
|---|---|---|---|---|
| tt | 3.469 | 3.458 to 3.466 | 3.4 kHz | 3.461 3.458 3.466 3.465 3.464 3.458 3.459 3.458 3.463 3.458 |
| ss_cold | 2.872 | 2.864 to 2.871 | 2.7 kHz | 2.866 2.864 2.871 2.869 2.868 2.864 2.865 2.864 2.868 2.865 |
| ff_hot | 4.261 | 4.249 to 4.258 | 3.7 kHz | 4.252 4.249 4.258 4.257 4.256 4.249 4.250 4.249 4.255 4.249 |

Every mismatch sample picks the nominal code at every corner. Untrimmed, the cutoff at code 1000 spreads from 2.864 MHz (ss_cold) to 4.261 MHz (ff_hot), 18% below and 22% above 3.5 MHz. Mismatch alone moves it by 3 to 4 kHz (one sigma), far less than one code step.

The model's cutoffs at 27 C and 3.3 V lie 0.6 to 1.1% below the transistors', so at tt and ss_cold the model picks the code one step below the transistors' choice. The model's agreement at its own code is given in the real-number model section below.

![Cutoff against TRIM](cutoff_code.png)

## Frequency response

![Response in both modes](response_modes.png)

The black marks are the attenuation mask of Table III of "A Power Optimization Method to Design Butterworth Filter on SiGe Process". The responses are from the trim bench with the code that each corner picks (`make plots`).

## Noise, offset and power

**Output noise, WCDMA mode after trim**

| Share of the output noise power (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| first-order section, resistors and switches | 4.6 | 5.3 | 4.1 |
| low-Q biquad network | 18.0 | 20.1 | 16.1 |
| high-Q biquad network | 35.6 | 39.0 | 31.7 |
| op-amp 1 | 3.8 | 3.5 | 4.1 |
| op-amp 2 | 10.0 | 8.4 | 11.9 |
| op-amp 3 | 27.7 | 23.7 | 31.6 |
| output noise, 10 kHz to 3.84 MHz (uV rms) | 105.7 | 92.1 | 116.8 |
| dynamic range, 1.2 Vppd (dB) | 72.07 | 73.27 | 71.21 |

**Output offset, DAC at its common mode (mV)**

| Corner | Mode | Mean | Sigma | Range |
|---|---|---|---|---|
| tt | WCDMA | +0.27 | 3.46 | -7.14 to +5.12 |
| tt | GSM | +0.42 | 2.53 | -3.35 to +4.36 |
| ss_cold | WCDMA | +0.29 | 3.31 | -6.86 to +4.96 |
| ss_cold | GSM | +0.42 | 2.40 | -3.15 to +4.24 |
| ff_hot | WCDMA | +0.24 | 3.57 | -7.36 to +5.21 |
| ff_hot | GSM | +0.40 | 2.63 | -3.52 to +4.41 |

**Supply power of each block (mW), DAC at its common mode**

| Block | tt WCDMA | tt GSM | ss_cold WCDMA | ss_cold GSM | ff_hot WCDMA | ff_hot GSM |
|---|---|---|---|---|---|---|
| op-amp 1 | 3.571 | 3.577 | 3.205 | 3.214 | 3.941 | 3.942 |
| op-amp 2 | 3.577 | 0.000 | 3.215 | 0.000 | 3.942 | 0.000 |
| op-amp 3 | 3.576 | 3.576 | 3.213 | 3.213 | 3.942 | 3.942 |
| bias, with the 10 uA reference | 0.033 | 0.033 | 0.030 | 0.030 | 0.036 | 0.036 |
| whole filter | 10.758 | 7.187 | 9.662 | 6.457 | 11.861 | 7.921 |

![Output noise density](noise_density.png)

The noise is from ngspice's .noise analysis of the whole filter. The shares are each block's part of the output noise power over 10 kHz to 3.84 MHz. The output offset is taken with the DAC at its common mode, over the 10 mismatch samples of the trim bench. The power is the quiescent power of each block on its own supply (bench power, DAC at its common mode). With the 1.2 Vppd tone of the thd bench the whole filter draws 11.34 mW at tt (11.14 to 11.61 mW over the samples), 10.13 mW at ss_cold and 12.57 mW at ff_hot (thd bench, CI run). The per-block figures are from the `make plots` run of the same circuits.

## Stability

Every op-amp is measured in its own filter feedback with Tian's probe at its outputs, in both modes at codes 0000 and 1111, with 2 pF and the PGA input at the filter output (bench loop, extracted op-amp).

**Loop margins (deg) and crossovers (MHz), extracted op-amp, 2 pF**

| Loop | tt differential | tt common mode | ss_cold differential | ss_cold common mode | ff_hot differential | ff_hot common mode |
|---|---|---|---|---|---|---|
| gsm 0000 op-amp 1 | 84.5 at 108.2 | 69.9 at 13.9 | 85.2 at 154.9 | 71.0 at 13.4 | 76.6 at 89.7 | 69.0 at 14.4 |
| gsm 0000 op-amp 3 | 75.0 at 81.7 | 70.4 at 13.3 | 79.9 at 103.7 | 71.3 at 12.9 | 67.7 at 71.2 | 69.4 at 13.8 |
| gsm 1111 op-amp 1 | 74.7 at 88.4 | 70.8 at 13.5 | 79.3 at 114.5 | 71.5 at 13.1 | 66.7 at 76.3 | 69.9 at 14.0 |
| gsm 1111 op-amp 3 | 71.2 at 77.1 | 71.9 at 13.2 | 76.7 at 95.9 | 72.5 at 12.8 | 63.9 at 67.7 | 71.4 at 13.6 |
| wcdma 0000 op-amp 1 | 84.4 at 73.3 | 79.9 at 13.2 | 89.4 at 95.5 | 79.8 at 12.8 | 78.0 at 63.0 | 80.2 at 13.6 |
| wcdma 0000 op-amp 2 | 107.1 at 63.0 | 85.9 at 13.0 | 114.0 at 88.1 | 85.0 at 12.7 | 102.1 at 51.9 | 87.1 at 13.3 |
| wcdma 0000 op-amp 3 | 104.0 at 40.5 | 77.7 at 12.5 | 103.6 at 51.5 | 77.9 at 12.1 | 107.7 at 32.2 | 78.1 at 12.8 |
| wcdma 1111 op-amp 1 | 76.2 at 68.2 | 80.7 at 12.9 | 81.6 at 84.9 | 80.2 at 12.6 | 70.0 at 59.7 | 81.4 at 13.2 |
| wcdma 1111 op-amp 2 | 100.5 at 62.3 | 88.6 at 12.5 | 107.2 at 84.8 | 87.4 at 12.3 | 95.0 at 52.2 | 90.7 at 12.7 |
| wcdma 1111 op-amp 3 | 92.3 at 45.9 | 80.5 at 11.8 | 94.2 at 56.4 | 80.2 at 11.5 | 92.1 at 39.1 | 81.2 at 12.1 |

Each cell gives the margin at the loop's crossover. The worst differential loop is op-amp 3 in GSM at code 1111 at ff_hot, 63.9 degrees, and the worst common-mode loop is op-amp 1 in GSM at code 0000 at ff_hot, 69.0 degrees.

![Worst loop gain](loop_gain.png)

## Op-amp

The op-amp's compensation follows the power-minimising method of "A Power Optimization Method to Design Butterworth Filter on SiGe Process", Section III.B, in `model/compensation.py`. The dominant pole, the left-half-plane zero and a non-dominant pair of Q 0.5 are placed first, Cc is set at the minimum of power against Cc under a noise floor on gm1 and a load-current floor on the second stage, and Rc and both stage currents follow from it. The table gives the derivation's equation (13) at each corner's devices and passives beside ngspice's figures of the drawn op-amp (opamp and opamp_roots benches, op-amp A with 2 pF and its own CMFB sense), and then the derivation's loop model of every filter loop beside the loop bench (differential margin at its crossover). The poles and zeros are named from a rational fit of three zeros and four poles to the bench's open-loop response from 1 Hz to 10 GHz. The stage currents are the schematic's, because the extracted netlist renumbers its devices and holds the same DC circuit.

**Derivation against the drawn op-amp (`model/bench_compare.py` on the CI run)**

| Figure | tt derivation | tt ngspice | ss_cold derivation | ss_cold ngspice | ff_hot derivation | ff_hot ngspice |
|---|---|---|---|---|---|---|
| Cc (pF) | 2.979 | as built | 3.275 | as built | 2.682 | as built |
| Rc (Ohm) | 819.8 | as built | 892.2 | as built | 747.3 | as built |
| tail current (uA) | 300 | 295.2 | 300 | 293.3 | 300 | 296.9 |
| second stage, a side (uA) | 375 | 365.4 | 374 | 361 | 376.1 | 369.3 |
| DC gain (dB) | 69.63 | 69.63 | 71.09 | 71.24 | 67.92 | 67.84 |
| dominant pole (kHz) | 37.52 | 36.55 | 32.77 | 31.31 | 45.39 | 44.82 |
| zero (MHz) | 118.7 | 112.6 | 87.86 | 85.76 | 171.4 | 143.7 |
| pair frequency (MHz) | 284.3 | 247.7 | 282 | 247.3 | 287.4 | 239.1 |
| pair Q | 0.5036 | 0.52 | 0.5498 | 0.566 | 0.4598 | 0.469 |
| unity gain (MHz) | 142.7 | 138.9 | 214.7 | 199.7 | 112.7 | 111.3 |
| phase margin (deg) | 84.1 | 74.83 | 80.82 | 69.39 | 75.23 | 68.03 |
| loop wcdma 0000 op-amp 1, deg at MHz | 83.9 at 73.8 | 84.4 at 73.3 | 89.2 at 97.2 | 89.4 at 95.5 | 77.3 at 63.1 | 78.0 at 63.0 |
| loop wcdma 0000 op-amp 2, deg at MHz | 106.1 at 64.2 | 107.1 at 63.0 | 112.8 at 91.6 | 114.0 at 88.1 | 101.0 at 52.5 | 102.1 at 51.9 |
| loop wcdma 0000 op-amp 3, deg at MHz | 103.5 at 41.1 | 104.0 at 40.5 | 103.3 at 52.7 | 103.6 at 51.5 | 106.9 at 32.6 | 107.7 at 32.2 |
| loop wcdma 1111 op-amp 1, deg at MHz | 75.9 at 69.1 | 76.2 at 68.2 | 81.5 at 86.9 | 81.6 at 84.9 | 69.5 at 60.1 | 70.0 at 59.7 |
| loop wcdma 1111 op-amp 2, deg at MHz | 99.6 at 63.9 | 100.5 at 62.3 | 106.2 at 88.4 | 107.2 at 84.8 | 94.0 at 53.1 | 95.0 at 52.2 |
| loop wcdma 1111 op-amp 3, deg at MHz | 91.8 at 46.8 | 92.3 at 45.9 | 94.0 at 58.0 | 94.2 at 56.4 | 91.4 at 39.7 | 92.1 at 39.1 |
| loop gsm 0000 op-amp 1, deg at MHz | 83.6 at 106.6 | 84.5 at 108.2 | 85.0 at 153.2 | 85.2 at 154.9 | 75.3 at 88.2 | 76.6 at 89.7 |
| loop gsm 0000 op-amp 3, deg at MHz | 75.3 at 80.3 | 75.0 at 81.7 | 80.7 at 102.9 | 79.9 at 103.7 | 67.8 at 69.8 | 67.7 at 71.2 |
| loop gsm 1111 op-amp 1, deg at MHz | 74.3 at 88.6 | 74.7 at 88.4 | 79.3 at 115.8 | 79.3 at 114.5 | 66.1 at 76.1 | 66.7 at 76.3 |
| loop gsm 1111 op-amp 3, deg at MHz | 71.3 at 76.9 | 71.2 at 77.1 | 77.1 at 96.7 | 76.7 at 95.9 | 63.8 at 67.3 | 63.9 at 67.7 |

Cc and Rc are the built values at each corner's passives. The currents, DC gain, dominant pole and the pair's Q agree within 10%. The drawn op-amp's pair lies 13 to 17% lower and its margin 7 to 11 degrees lower than the derivation's, and its nulling zero at ff_hot 19% lower. In the drawn op-amp the right-half-plane zeros lie at 1.4 to 2.1 GHz, against 4.0 and 8.3 GHz in the derivation at tt, and at tt the fitted roots account for the whole 9.3 degrees of margin. The schematic op-amp gives margins within 2.2 degrees of the drawn one, so the difference lies in equation (13)'s two-node small-signal model, not in the layout. The derivation's loop model, which holds each device's whole capacitance matrix, agrees with the loop bench within 1.25 degrees.

The op-amp is drawn in Magic by `layout/opamp.tcl`, 27,480 um2, with a common-centroid input pair of ten two-finger units a side in an interdigitated ABBA pattern.

![Op-amp layout](opamp_layout.png)

## Real-number model

`model/txfilter_model.sv` is a SystemVerilog real-number model of the whole filter with the IP's MODE, TRIM[3:0] and PD. Each op-amp is its DC gain, dominant pole and non-dominant pair, and each section is its network as built, reduced to conductances between its nodes by `model/network.py` from the circuits and the sheet resistance, capacitance density and switch resistance that ngspice gives at the corner. The trim arrays keep their bit weights as wired. The model advances by fourth-order Runge-Kutta steps of 50 ps. `make model` builds it with Verilator, and the model bench fits the op-amp and measures the passives at each corner, runs the 16-code sweep in both modes, and runs the transistor filter at the model's code.

**Model against transistors at the model's code, corner supply and temperature**

| Figure | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| code | 0111 | 0111 | 0010 | 0010 | 1110 | 1110 |
| WCDMA cutoff (MHz) | 3.5546 | 3.5902 | 3.6146 | 3.6483 | 3.4697 | 3.4892 |
| GSM cutoff (kHz) | 418.76 | 418.75 | 425.99 | 426.63 | 408.53 | 408.09 |
| WCDMA attenuation at 5.4 MHz (dB) | 16.86 | 18.03 | 16.15 | 17.17 | 17.86 | 19.24 |
| WCDMA attenuation at 7.2 MHz (dB) | 29.22 | 30.39 | 28.49 | 29.58 | 30.24 | 31.50 |
| WCDMA attenuation at 10 MHz (dB) | 43.46 | 44.35 | 42.74 | 43.68 | 44.47 | 45.25 |
| WCDMA attenuation at 13.5 MHz (dB) | 56.45 | 56.83 | 55.74 | 56.35 | 57.44 | 57.40 |
| WCDMA attenuation at 20 MHz (dB) | 73.38 | 72.33 | 72.69 | 72.41 | 74.32 | 72.12 |
| GSM attenuation at 3.2 MHz (dB) | 52.70 | 52.94 | 52.26 | 52.46 | 53.33 | 53.61 |

| Corner | WCDMA cutoff error (%) | GSM cutoff error (%) | Smallest fall a code step (%) |
|---|---|---|---|
| tt | -0.99 | +0.004 | 2.73 |
| ss_cold | -0.92 | -0.149 | 2.74 |
| ff_hot | -0.56 | +0.108 | 2.72 |

**The model's op-amp and passives, from ngspice at the corner**

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain (dB) | 69.63 | 71.24 | 67.84 |
| dominant pole (kHz) | 36.64 | 31.38 | 44.92 |
| pair frequency (MHz) | 247.7 | 247.3 | 239.1 |
| pair Q | 0.520 | 0.566 | 0.469 |
| rppd, 2 um (Ohm/sq) | 258.45 | 281.57 | 235.21 |
| cap_cmim (fF/um2) | 1.5000 | 1.6496 | 1.3503 |
| 10 um tgate at 1.4 V (Ohm) | 250.7 | 319.4 | 227.4 |

The model runs the full 16-code sweep in both modes at the corner's own supply and temperature, and the cutoff falls by 2.7 to 4.5% with every step at every corner (the smallest step is the last). Against the transistor filter at the same code, the model's WCDMA cutoff is 0.56 to 0.99% low at the three corners and 0.49 to 1.03% low at the four crossings where the op-amp's pair can be named, within the 3% that the specification allows. Its GSM cutoff agrees within 0.15%, and its GSM attenuation at 3.2 MHz within 0.3 dB. In WCDMA mode it gives 0.8 to 1.4 dB less attenuation than the transistors from 5.4 to 10 MHz, and up to 2.2 dB more at 20 MHz.

To run the model yourself, build it with `make model` and run `signoff sim signoff/txfilter.toml model --corner tt`. The bench writes the values that it gives the model (`search_values.txt` and `corner_values.txt`) into its run folder, and you can drive `build/model/Vtxfilter_model +network=FILE +step=5e-11` with one tone a line ("MODE TRIM FREQ_HZ SETTLE_S WINDOW_S") on its standard input. It answers each with the gain and phase of the differential output.

## Verification

`make test` runs the project's tests and `signoff run` on both configurations. The tests cover the measurement code, the rational fit, the model against a nodal solution of its own network, the network reader, the startup settling, the derivation and the op-amp sizes. Three planted faults are caught: the op-amps' power-down drives swapped (startup bench), the Miller capacitors drawn around their nulling resistors (LVS of the drawn op-amp), and the trim bits wired in reverse order in the capacitor arrays (the model's cutoff no longer falls with every code). The corner crossings that CI does not run are recorded in the document Corner crossings, beside this datasheet.
