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
| PD | input | high powers the whole filter down and opens every path from INP and INN |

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

With PD low the filter settles within 1.3 us. MODE selects the filter order and cutoff, and the output settles within 0.7 us of a change. With PD high every path from INP and INN is open (both sets of mode switches, the first section's GSM input switches and the input common-mode sense), so the pins draw only leakage, below 2 nA at 85 C, and VCM is held at VSS. The filter holds no state, so you can change MODE and TRIM at any time.

You trim the cutoff once for each part, at 27 C and 3.3 V in WCDMA mode. Step TRIM through its 16 codes, measure the -3 dB frequency at each, and keep the code whose cutoff lies nearest 3.5 MHz. Then hold that code over supply, temperature and both modes. Each step of TRIM moves the cutoff by 2.5 to 4.5%, and GSM mode needs no trim of its own, because its resistor segments are sized for 405 kHz at the code that WCDMA picks.

## Characteristics

The figures are from the CI run of `signoff run signoff/txfilter.toml` on 2026-12-24 (`.ci/run` on a clean clone), which simulates the whole filter on transistors with the drawn op-amp's extracted netlist (Magic, capacitance only) in all three op-amps and the drawn trim arrays' extracted netlists (Magic's, capacitance only, each switch's fingers merged) in all ten arrays, and the rest on its schematic with estimated wire loads between the blocks. A source marked extracted is a figure of the op-amp's own loops or open-loop response, transistors is the whole filter with the extracted op-amp and arrays inside, and model is the real-number model. The corners are tt (3.3 V, 27 C), ss_cold (ss MOS, wcs passives, 3.0 V, -40 C) and ff_hot (ff MOS, bcs passives, 3.6 V, 85 C). Where a row has mismatch samples, the nominal figure is followed by the range over 10 samples. The later tables are from the same CI run, printed by `benches/datasheet_tables.py`, except the power of each block, which is from the `make plots` run of the same circuits, and the derivation's table, which `model/bench_compare.py` printed from the CI run. The plots are from the `make plots` run.

| Figure | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| WCDMA cutoff after trim, MHz | 3.15 to 3.85 | 3.465; 3.451 to 3.461 | 3.490; 3.475 to 3.485 | 3.414; 3.406 to 3.496 | transistors, trim |
| WCDMA cutoff at code 1000, no trim, MHz | 3.15 to 3.85 at tt | 3.358 | 2.785 | 4.124 | transistors, trim |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 | 0.012 | 0.057 | 0.043 | transistors, trim |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 31.75 | 31.37 | 32.45 | transistors, trim |
| WCDMA attenuation at 5.4, 10, 13.5 and 20 MHz, dB | | 19.38, 45.68, 58.08, 73.52 | 18.95, 45.44, 58.05, 74.02 | 20.15, 46.22, 58.35, 73.17 | transistors, trim |
| GSM cutoff after trim, kHz | 345 to 465 | 404.3 | 407.1 | 398.7 | transistors, trim |
| GSM passband flatness to 140 kHz, dB | at most 0.2 | 0.002 | 0.007 | 0.008 | transistors, trim |
| GSM attenuation at 3.2 MHz, dB | at least 50 | 53.02 | 52.58 | 53.66 | model, model |
| GSM attenuation at 3.2 MHz, dB | | 53.79 | 53.58 | 54.22 | transistors, trim |
| Passband gain at 400 kHz, dB | -1 to 1 | -0.008 | +0.193 | -0.243 | transistors, thd |
| THD, 1.2 Vppd at 400 kHz, WCDMA, worse of codes 0000 and 1111, dBc | at most -55 | -81.49; -80.76 to -75.72 | -80.59; -80.39 to -76.55 | -82.09; -80.82 to -74.58 | transistors, thd |
| Output common mode under the 400 kHz tone, V | 1.35 to 1.45 | 1.3708 to 1.4033 | 1.3707 to 1.4004 | 1.3699 to 1.4061 | transistors, thd |
| THD, 1.2 Vppd at 100 kHz, GSM, worse of codes 0000 and 1111, dBc | at most -55 | -107.30 | -97.63 | -106.91 | transistors, thd_gsm |
| Output noise, 10 kHz to 3.84 MHz, uV rms | | 104.0 | 91.7 | 113.4 | transistors, trim |
| Dynamic range at the output, dB | at least 70 | 72.22; 72.16 to 72.31 | 73.49; 73.44 to 73.58 | 71.22; 71.17 to 71.37 | transistors, trim |
| Supply power, WCDMA, 1.2 Vppd at 400 kHz, mW | at most 12 at tt | 11.41; 11.30 to 11.63 | 10.20 | 12.65 | transistors, thd |
| Output common mode, WCDMA, V | 1.35 to 1.45 | 1.397; 1.391 to 1.403 | 1.393; 1.387 to 1.400 | 1.400; 1.394 to 1.405 | transistors, startup |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.397; 1.391 to 1.405 | 1.394; 1.387 to 1.403 | 1.400; 1.393 to 1.408 | transistors, startup |
| Settling after PD falls, us | at most 10 | 1.039 | 1.255 | 0.850 | transistors, startup |
| Settling after MODE returns to WCDMA, us | at most 10 | 0.584 | 0.672 | 0.499 | transistors, startup |
| Input pin current in power-down, both modes, nA | at most 100 | 0.022; 0.022 to 0.023 | 0.016; 0.016 | 1.21; 1.16 to 1.39 | transistors, startup |
| Op-amp differential margin in its filter, worst of ten loops, deg | at least 55 | 70.44 | 75.96 | 63.16 | extracted, loop |
| Op-amp common-mode margin in its filter, worst of ten loops, deg | at least 55 | 65.39 | 67.52 | 63.57 | extracted, loop |
| Op-amp DC gain, 2 pF and own sense, dB | at least 78 at ss_cold (stretch, missed) | 69.64 | 71.25 | 67.84 | extracted, opamp |
| Op-amp unity-gain frequency with 2.7 kOhm and 2 pF, MHz | at least 60 | 121.0 | 179.5 | 98.2 | extracted, opamp |
| Op-amp non-dominant pair, MHz and Q | Q 0.4 to 0.7 | 247.9, 0.521 | 247.5, 0.567 | 239.5, 0.469 | extracted, opamp_roots |
| Model's WCDMA cutoff against transistors, % | -3 to 3 | +0.94 | +1.97 | -0.08 | model, model |

The startup bench runs at code 1111, where the settling after a mode change is the slowest of all codes, and the thd, thd_gsm and loop benches at codes 0000 and 1111. The limits are the specification's, except the passband flatness, the common mode under the tone, the GSM THD, the settling after a mode change, the input pin current in power-down, the loaded unity-gain frequency and the pair's Q, which are the project's own rows. The GSM attenuation at 3.2 MHz is the specification's stretch row on the model, and the transistor figure beside it is at the code that the transistor search picks.

## Trim

The trim bench searches the 16 codes at 27 C and 3.3 V at each corner and in each mismatch sample, then measures at the corner's own supply and temperature with that code held. The model bench runs the same search on the real-number model.

**Trim codes (27 C, 3.3 V)**

| Corner | Transistors, nominal | Model | Transistors, samples 1 to 10 |
|---|---|---|---|
| tt | 0111 | 0111 | 0111 0111 0111 0111 0111 0111 0111 0111 0111 0111 |
| ss_cold | 0010 | 0010 | 0010 0010 0010 0010 0010 0010 0010 0010 0010 0010 |
| ff_hot | 1110 | 1110 | 1101 1110 1101 1101 1110 1101 1101 1101 1110 1110 |

**Cutoff at every code (MHz, 27 C, 3.3 V)**

| TRIM | tt transistors | tt model | ss_cold transistors | ss_cold model | ff_hot transistors | ff_hot model |
|---|---|---|---|---|---|---|
| 0000 | 4.524 | 4.631 | 3.761 | 3.843 | 5.542 | 5.688 |
| 0001 | 4.330 | 4.427 | 3.599 | 3.674 | 5.304 | 5.439 |
| 0010 | 4.152 | 4.241 | 3.450 | 3.518 | 5.085 | 5.210 |
| 0011 | 3.998 | 4.069 | 3.321 | 3.376 | 4.897 | 5.000 |
| 0100 | 3.860 | 3.910 | 3.204 | 3.244 | 4.735 | 4.806 |
| 0101 | 3.716 | 3.764 | 3.084 | 3.122 | 4.564 | 4.626 |
| 0110 | 3.585 | 3.628 | 2.974 | 3.009 | 4.402 | 4.459 |
| 0111 | 3.472 | 3.501 | 2.880 | 2.903 | 4.258 | 4.304 |
| 1000 | 3.358 | 3.383 | 2.785 | 2.805 | 4.124 | 4.159 |
| 1001 | 3.249 | 3.272 | 2.694 | 2.713 | 3.995 | 4.023 |
| 1010 | 3.155 | 3.168 | 2.614 | 2.627 | 3.873 | 3.896 |
| 1011 | 3.063 | 3.071 | 2.539 | 2.546 | 3.765 | 3.776 |
| 1100 | 2.976 | 2.979 | 2.465 | 2.470 | 3.661 | 3.664 |
| 1101 | 2.893 | 2.893 | 2.397 | 2.398 | 3.554 | 3.558 |
| 1110 | 2.814 | 2.812 | 2.331 | 2.331 | 3.465 | 3.458 |
| 1111 | 2.744 | 2.735 | 2.272 | 2.267 | 3.374 | 3.364 |

**Untrimmed spread, code 1000 (MHz, 27 C, 3.3 V)**

| Corner | Nominal | Samples | Sigma | Samples 1 to 10 |
|---|---|---|---|---|
| tt | 3.358 | 3.345 to 3.353 | 2.8 kHz | 3.348 3.350 3.348 3.346 3.350 3.345 3.346 3.346 3.353 3.352 |
| ss_cold | 2.785 | 2.775 to 2.782 | 2.5 kHz | 2.777 2.778 2.777 2.775 2.779 2.775 2.776 2.775 2.782 2.780 |
| ff_hot | 4.124 | 4.106 to 4.118 | 3.6 kHz | 4.110 4.113 4.111 4.107 4.113 4.106 4.109 4.108 4.118 4.115 |

Every mismatch sample picks the nominal code at tt and ss_cold. At ff_hot, samples 1, 3, 4 and 6 to 8 pick 1101, one code below the nominal 1110, because 3.5 MHz falls near the middle between the two codes (3.554 and 3.465 MHz). Every corner and sample keeps at least one spare code at each end of the range. Untrimmed, the cutoff at code 1000 spreads from 2.775 MHz (ss_cold) to 4.118 MHz (ff_hot), 21% below and 18% above 3.5 MHz. Mismatch alone moves it by 2.5 to 3.6 kHz (one sigma), far less than one code step. The drawn arrays' switches add their off capacitance to every array, so code 0000 gives 22.0 to 23.3 mean steps instead of 21 and the range is shorter than the schematic's. The units are sized so that the three corners pick 0010, 0111 and 1110.

The model reads the arrays from their schematics and misses that off capacitance, so its cutoffs at 27 C and 3.3 V lie from 0.3% below (code 1111) to 2.6% above (code 0000) the transistors'. It picks the transistors' code at every corner. The model's agreement at its own code is given in the real-number model section below.

![Cutoff against TRIM](cutoff_code.png)

## Frequency response

![Response in both modes](response_modes.png)

The black marks are the attenuation mask of Table III of "A Power Optimization Method to Design Butterworth Filter on SiGe Process". The responses are from the trim bench with the code that each corner picks (`make plots`).

## Distortion and dynamic range

The distortion grows with the capacitance that the trim switches in, so the thd bench runs the two extreme codes, 0000 and 1111, which bound every code that a part can trim to, and the THD row holds the worse of the two. Each biquad's differential capacitor is two half arrays wired anti-parallel, so both of its nodes carry the same switches and bottom plates, and the common-mode ripple at twice the tone does not turn into a differential second harmonic. In the nominal circuit HD2 lies near -135 dBc and the third harmonic sets THD. Under mismatch HD2 rises to -90 to -77 dBc.

**Distortion at the extreme codes, 1.2 Vppd at 400 kHz, WCDMA (dBc)**

| Corner | THD, code 0000 | THD, code 1111 | HD2, worse code | HD3, worse code | Output common mode under the tone (V) |
|---|---|---|---|---|---|
| tt | -82.70; -81.81 to -76.03 | -81.49; -80.76 to -75.72 | -134.41; -88.66 to -77.29 | -82.42; -83.30 to -81.51 | 1.3708 to 1.4033 |
| ss_cold | -81.10; -80.71 to -76.77 | -80.59; -80.39 to -76.55 | -131.48; -90.53 to -79.20 | -81.34; -82.04 to -80.52 | 1.3707 to 1.4004 |
| ff_hot | -83.68; -82.40 to -74.79 | -82.09; -80.82 to -74.58 | -135.71; -87.40 to -75.52 | -83.03; -83.87 to -82.15 | 1.3699 to 1.4061 |

Each cell gives the nominal figure and then the range over 10 mismatch samples. The worst THD of any corner, code and sample is -74.58 dBc, at code 1111 at ff_hot in sample 8. The common mode is the lowest and highest instantaneous output common mode over the four measured periods, over both codes, the nominal circuit and every sample.

The sweep of all 16 codes at tt and ff_hot (`make thd-codes`, no mismatch samples, run with the arrays on their schematics at the earlier units) shows THD, HD2 and HD3 growing with the code, worst at 1111 (-81.29 dBc at tt and -81.74 dBc at ff_hot), with the inner codes 0.16 to 0.22 dB better. With the drawn arrays THD at the two extreme codes moved by at most 0.36 dB (design notes, schematic arrays against drawn arrays).

![THD against TRIM](thd_code.png)

The dynamic range is taken at the output. The output swing is 1.2 Vppd times the passband gain at 400 kHz at the corner and the code that it picks, against the output noise from 10 kHz to 3.84 MHz from .noise.

**Dynamic range, WCDMA after trim**

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 400 kHz (dB) | +0.002 | +0.189 | -0.242 |
| output swing (Vppd) | 1.2003 | 1.2264 | 1.1670 |
| output noise, 10 kHz to 3.84 MHz (uV rms) | 104.0 | 91.7 | 113.4 |
| 1.2 Vppd at the DAC against the output noise (dB) | 72.22 | 73.30 | 71.46 |
| output swing against the output noise (dB) | 72.22 | 73.49 | 71.22 |

## Noise, offset and power

**Output noise, WCDMA mode after trim**

| Share of the output noise power (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| first-order section, resistors and switches | 4.9 | 5.4 | 4.3 |
| low-Q biquad network | 18.6 | 20.3 | 16.8 |
| high-Q biquad network | 36.4 | 38.9 | 34.1 |
| op-amp 1 | 3.9 | 3.7 | 4.1 |
| op-amp 2 | 9.3 | 8.3 | 10.3 |
| op-amp 3 | 26.8 | 23.4 | 30.4 |
| output noise, 10 kHz to 3.84 MHz (uV rms) | 104.0 | 91.7 | 113.4 |
| dynamic range at the output (dB) | 72.22 | 73.49 | 71.22 |

**Output offset, DAC at its common mode (mV)**

| Corner | Mode | Mean | Sigma | Range |
|---|---|---|---|---|
| tt | WCDMA | -0.59 | 2.90 | -3.40 to +6.76 |
| tt | GSM | -0.18 | 2.21 | -3.79 to +4.22 |
| ss_cold | WCDMA | -0.59 | 2.79 | -3.34 to +6.41 |
| ss_cold | GSM | -0.18 | 2.14 | -3.65 to +3.99 |
| ff_hot | WCDMA | -0.60 | 2.97 | -3.41 to +7.03 |
| ff_hot | GSM | -0.17 | 2.27 | -3.90 to +4.44 |

**Supply power of each block (mW), DAC at its common mode**

| Block | tt WCDMA | tt GSM | ss_cold WCDMA | ss_cold GSM | ff_hot WCDMA | ff_hot GSM |
|---|---|---|---|---|---|---|
| op-amp 1 | 3.576 | 3.579 | 3.211 | 3.217 | 3.944 | 3.944 |
| op-amp 2 | 3.579 | 0.000 | 3.217 | 0.000 | 3.944 | 0.000 |
| op-amp 3 | 3.579 | 3.579 | 3.216 | 3.216 | 3.944 | 3.944 |
| bias, with the 10 uA reference | 0.033 | 0.033 | 0.030 | 0.030 | 0.036 | 0.036 |
| whole filter | 10.767 | 7.191 | 9.674 | 6.462 | 11.868 | 7.924 |

![Output noise density](noise_density.png)

The noise is from ngspice's .noise analysis of the whole filter. The shares are each block's part of the output noise power over 10 kHz to 3.84 MHz. The output offset is taken with the DAC at its common mode, over the 10 mismatch samples of the trim bench. The power is the quiescent power of each block on its own supply (bench power, DAC at its common mode). With the 1.2 Vppd tone of the thd bench the whole filter draws 11.41 mW at tt (11.30 to 11.63 mW over the samples), 10.20 mW at ss_cold and 12.65 mW at ff_hot (thd bench, CI run), more than in the quiescent figures because the op-amps drive the tone into the filter's resistors. The per-block figures are from the `make plots` run of the same circuits.

## Stability

Every op-amp is measured in its own filter feedback with Tian's probe at its outputs, in both modes at codes 0000 and 1111, with 2 pF and the PGA input at the filter output (bench loop, extracted op-amp and arrays).

**Loop margins (deg) and crossovers (MHz), extracted op-amp, 2 pF**

| Loop | tt differential | tt common mode | ss_cold differential | ss_cold common mode | ff_hot differential | ff_hot common mode |
|---|---|---|---|---|---|---|
| gsm 0000 op-amp 1 | 79.3 at 96.0 | 65.9 at 16.0 | 82.6 at 128.8 | 68.0 at 15.6 | 71.5 at 81.8 | 64.3 at 16.6 |
| gsm 0000 op-amp 3 | 73.7 at 80.1 | 65.4 at 15.6 | 78.8 at 100.8 | 67.5 at 15.3 | 66.4 at 70.2 | 63.6 at 16.1 |
| gsm 1111 op-amp 1 | 72.1 at 84.2 | 65.6 at 15.8 | 77.3 at 106.7 | 67.6 at 15.4 | 64.4 at 73.4 | 64.1 at 16.2 |
| gsm 1111 op-amp 3 | 70.4 at 76.9 | 66.1 at 15.5 | 76.0 at 95.2 | 68.0 at 15.2 | 63.2 at 67.7 | 64.3 at 16.0 |
| wcdma 0000 op-amp 1 | 82.5 at 71.0 | 72.3 at 15.5 | 87.7 at 90.8 | 73.5 at 15.1 | 76.2 at 61.4 | 71.2 at 15.9 |
| wcdma 0000 op-amp 2 | 105.3 at 62.7 | 76.7 at 15.3 | 111.6 at 86.9 | 77.3 at 15.0 | 100.4 at 51.8 | 76.2 at 15.7 |
| wcdma 0000 op-amp 3 | 102.2 at 41.0 | 69.5 at 14.8 | 102.0 at 51.7 | 70.5 at 14.5 | 105.2 at 33.1 | 68.6 at 15.2 |
| wcdma 1111 op-amp 1 | 75.6 at 67.6 | 72.3 at 15.2 | 81.0 at 83.7 | 73.2 at 14.9 | 69.5 at 59.3 | 71.5 at 15.6 |
| wcdma 1111 op-amp 2 | 99.5 at 62.4 | 77.7 at 14.9 | 106.0 at 84.4 | 77.9 at 14.7 | 94.2 at 52.3 | 78.0 at 15.2 |
| wcdma 1111 op-amp 3 | 91.6 at 46.0 | 70.3 at 14.3 | 93.5 at 56.5 | 71.1 at 14.0 | 91.3 at 39.4 | 69.9 at 14.6 |

Each cell gives the margin at the loop's crossover. The worst differential loop is op-amp 3 in GSM at code 1111 at ff_hot, 63.2 degrees, and the worst common-mode loop is op-amp 3 in GSM at code 0000 at ff_hot, 63.6 degrees. The common-mode margins are 4 to 9 degrees below those of the 20 um CMFB pair that the op-amp had before, because the wider pair raises the common-mode loop gain that holds the output common mode under signal.

![Worst loop gain](loop_gain.png)

## Op-amp

The op-amp's compensation follows the power-minimising method of "A Power Optimization Method to Design Butterworth Filter on SiGe Process", Section III.B, in `model/compensation.py`. The dominant pole, the left-half-plane zero and a non-dominant pair of Q 0.5 are placed first, Cc is set at the minimum of power against Cc under a noise floor on gm1 and a load-current floor on the second stage, and Rc and both stage currents follow from it. The table gives the derivation's equation (13) at each corner's devices and passives beside ngspice's figures of the drawn op-amp (opamp and opamp_roots benches, op-amp A with 2 pF and its own CMFB sense), and then the derivation's loop model of every filter loop beside the loop bench (differential margin at its crossover). The poles and zeros are named from a rational fit of three zeros and four poles to the bench's open-loop response from 1 Hz to 10 GHz. The stage currents are the schematic's, because the extracted netlist renumbers its devices and holds the same DC circuit.

**Derivation against the drawn op-amp (`model/bench_compare.py` on the CI run)**

| Figure | tt derivation | tt ngspice | ss_cold derivation | ss_cold ngspice | ff_hot derivation | ff_hot ngspice |
|---|---|---|---|---|---|---|
| Cc (pF) | 2.979 | as built | 3.275 | as built | 2.682 | as built |
| Rc (Ohm) | 819.8 | as built | 892.2 | as built | 747.3 | as built |
| tail current (uA) | 300 | 295.2 | 300 | 293.2 | 300 | 296.9 |
| second stage, a side (uA) | 375 | 365.4 | 374 | 361.1 | 376.1 | 369.3 |
| DC gain (dB) | 69.63 | 69.64 | 71.09 | 71.25 | 67.92 | 67.84 |
| dominant pole (kHz) | 37.52 | 36.55 | 32.77 | 31.3 | 45.39 | 44.83 |
| zero (MHz) | 118.7 | 112.5 | 87.86 | 85.71 | 171.4 | 143.9 |
| pair frequency (MHz) | 284.3 | 247.8 | 282 | 247.5 | 287.4 | 239.5 |
| pair Q | 0.5036 | 0.521 | 0.5498 | 0.567 | 0.4598 | 0.469 |
| unity gain (MHz) | 142.7 | 139.2 | 214.7 | 200.2 | 112.7 | 111.4 |
| phase margin (deg) | 84.1 | 74.87 | 80.82 | 69.36 | 75.23 | 68.09 |
| loop wcdma 0000 op-amp 1, deg at MHz | 84.0 at 72.9 | 82.5 at 71.0 | 89.3 at 95.5 | 87.7 at 90.8 | 77.3 at 62.4 | 76.2 at 61.4 |
| loop wcdma 0000 op-amp 2, deg at MHz | 106.0 at 64.4 | 105.3 at 62.7 | 112.7 at 91.9 | 111.6 at 86.9 | 100.8 at 52.6 | 100.4 at 51.8 |
| loop wcdma 0000 op-amp 3, deg at MHz | 103.2 at 41.3 | 102.2 at 41.0 | 103.2 at 52.9 | 102.0 at 51.7 | 106.6 at 32.9 | 105.2 at 33.1 |
| loop wcdma 1111 op-amp 1, deg at MHz | 75.9 at 68.5 | 75.6 at 67.6 | 81.6 at 85.8 | 81.0 at 83.7 | 69.5 at 59.6 | 69.5 at 59.3 |
| loop wcdma 1111 op-amp 2, deg at MHz | 99.5 at 64.0 | 99.5 at 62.4 | 106.2 at 88.6 | 106.0 at 84.4 | 93.9 at 53.2 | 94.2 at 52.3 |
| loop wcdma 1111 op-amp 3, deg at MHz | 91.7 at 46.9 | 91.6 at 46.0 | 93.9 at 58.1 | 93.5 at 56.5 | 91.2 at 39.8 | 91.3 at 39.4 |
| loop gsm 0000 op-amp 1, deg at MHz | 81.2 at 98.7 | 79.3 at 96.0 | 84.2 at 136.9 | 82.6 at 128.8 | 73.0 at 83.0 | 71.5 at 81.8 |
| loop gsm 0000 op-amp 3, deg at MHz | 75.3 at 80.5 | 73.7 at 80.1 | 80.7 at 103.1 | 78.8 at 100.8 | 67.8 at 69.9 | 66.4 at 70.2 |
| loop gsm 1111 op-amp 1, deg at MHz | 72.6 at 84.5 | 72.1 at 84.2 | 78.1 at 108.6 | 77.3 at 106.7 | 64.5 at 73.2 | 64.4 at 73.4 |
| loop gsm 1111 op-amp 3, deg at MHz | 71.2 at 77.0 | 70.4 at 76.9 | 77.1 at 96.8 | 76.0 at 95.2 | 63.7 at 67.3 | 63.2 at 67.7 |

Cc and Rc are the built values at each corner's passives. The currents, DC gain, dominant pole and the pair's Q agree within 10%. The drawn op-amp's pair lies 13 to 17% lower and its margin 7 to 11 degrees lower than the derivation's, and its nulling zero at ff_hot 19% lower. In the drawn op-amp the right-half-plane zeros lie at 1.4 to 2.1 GHz, against 4.0 and 8.3 GHz in the derivation at tt, and at tt the fitted roots account for the whole 9.3 degrees of margin. The schematic op-amp gives margins within 2.2 degrees of the drawn one, so the difference lies in equation (13)'s two-node small-signal model, not in the layout. The derivation's loop model, which holds each device's whole capacitance matrix and reads the trim arrays from their schematics, agrees with the loop bench within 1.86 degrees.

The op-amp is drawn in Magic by `layout/opamp.tcl`, 27,480 um2, with a common-centroid input pair of ten two-finger units a side in an interdigitated ABBA pattern.

![Op-amp layout](opamp_layout.png)

## Trim arrays

Each integrating capacitor is a drawn array of 36 cap_cmim units, 21 fixed and 8, 4, 2 and 1 for TRIM3 to TRIM0, placed common-centroid on a 6 by 6 grid inside a ring of dummy units tied to VSS. Each bit's units connect to B through one T-gate whose width scales with the bit, and an idle bit's plates are held at A by a minimum T-gate. The five cells below are drawn by `layout/cap_trim.tcl`, and the networks use two of each. The whole-filter figures of this datasheet simulate their extracted netlists.

**Drawn arrays (`signoff run signoff/cap_trim.toml`, extracted, CI run)**

| Cell | Use | Unit | C(0000) at tt, pF | Mean step at tt, fF | C(0000) in mean steps, tt | Step error at tt, ss_cold, ff_hot, LSB | Area, um2 |
|---|---|---|---|---|---|---|---|
| cap_trim_real_pole | first section, Cf | 0.598 pF | 12.951 | 582.1 | 22.25 | 0.075, 0.068, 0.083 | 38,561 |
| cap_trim_low_q_c1 | low-Q C1, half | 0.327 pF | 7.212 | 312.7 | 23.06 | 0.121, 0.109, 0.135 | 29,451 |
| cap_trim_low_q_c2 | low-Q C2 | 0.472 pF | 10.207 | 461.5 | 22.12 | 0.080, 0.073, 0.090 | 31,817 |
| cap_trim_high_q_c1 | high-Q C1, half | 1.382 pF (two squares) | 30.070 | 1330.7 | 22.60 | 0.074, 0.067, 0.082 | 87,807 |
| cap_trim_high_q_c2 | high-Q C2 | 0.293 pF | 6.434 | 283.2 | 22.72 | 0.118, 0.107, 0.131 | 23,050 |

The capacitance is taken from B to A at 1 MHz with both plates at 1.4 V, at every code. The step error is the largest deviation of C(code) - C(0000) from the code times the mean step, (C(1111) - C(0000))/15, and the project's own row holds it at 0.25 LSB. The switches' off capacitance and the wiring add 0.6 to 1.0 unit to C(0000) and shorten each bit's step by the same part, so an array spans 22.0 to 23.3 mean steps at code 0000 where the schematic has 21. The units are sized with that included, so that the codes that the three corners pick keep a spare code at each end. The ten arrays take 0.421 mm2, and with the three op-amps the core drawn so far is 0.504 mm2.

![Trim array layout, cap_trim_real_pole](cap_trim_layout.png)

## Real-number model

`model/txfilter_model.sv` is a SystemVerilog real-number model of the whole filter with the IP's MODE, TRIM[3:0] and PD. Each op-amp is its DC gain, dominant pole and non-dominant pair, and each section is its network as built, reduced to conductances between its nodes by `model/network.py` from the circuits and the sheet resistance, capacitance density and switch resistance that ngspice gives at the corner. The trim arrays keep their bit weights as wired. The model advances by fourth-order Runge-Kutta steps of 50 ps. `make model` builds it with Verilator, and the model bench fits the op-amp and measures the passives at each corner, runs the 16-code sweep in both modes, and runs the transistor filter at the model's code.

**Model against transistors at the model's code, corner supply and temperature**

| Figure | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| code | 0111 | 0111 | 0010 | 0010 | 1110 | 1110 |
| WCDMA cutoff (MHz) | 3.5009 | 3.4682 | 3.5598 | 3.4912 | 3.4173 | 3.4200 |
| GSM cutoff (kHz) | 413.81 | 404.57 | 420.95 | 407.57 | 403.71 | 398.40 |
| WCDMA attenuation at 5.4 MHz (dB) | 17.37 | 19.38 | 16.66 | 18.95 | 18.38 | 20.15 |
| WCDMA attenuation at 7.2 MHz (dB) | 29.75 | 31.75 | 29.02 | 31.37 | 30.77 | 32.45 |
| WCDMA attenuation at 10 MHz (dB) | 43.99 | 45.68 | 43.27 | 45.44 | 45.00 | 46.22 |
| WCDMA attenuation at 13.5 MHz (dB) | 56.98 | 58.08 | 56.26 | 58.05 | 57.97 | 58.35 |
| WCDMA attenuation at 20 MHz (dB) | 73.91 | 73.52 | 73.22 | 74.02 | 74.85 | 73.17 |
| GSM attenuation at 3.2 MHz (dB) | 53.02 | 53.79 | 52.58 | 53.58 | 53.66 | 54.22 |

| Corner | WCDMA cutoff error (%) | GSM cutoff error (%) | Smallest fall a code step (%) |
|---|---|---|---|
| tt | +0.94 | +2.284 | 2.74 |
| ss_cold | +1.97 | +3.282 | 2.75 |
| ff_hot | -0.08 | +1.333 | 2.73 |

**The model's op-amp and passives, from ngspice at the corner**

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain (dB) | 69.64 | 71.25 | 67.84 |
| dominant pole (kHz) | 36.63 | 31.37 | 44.93 |
| pair frequency (MHz) | 247.8 | 247.5 | 239.5 |
| pair Q | 0.521 | 0.567 | 0.469 |
| rppd, 2 um (Ohm/sq) | 258.45 | 281.57 | 235.21 |
| cap_cmim (fF/um2) | 1.5000 | 1.6496 | 1.3503 |
| 10 um tgate at 1.4 V (Ohm) | 250.7 | 319.4 | 227.4 |

The model runs the full 16-code sweep in both modes at the corner's own supply and temperature, and the cutoff falls by 2.7 to 4.6% with every step at every corner (the smallest step is the last). The model reads the trim arrays from their schematics, so it misses the drawn arrays' off capacitance and its cutoff lies high where that capacitance is the largest part of an array, at the low codes. Against the transistor filter at the same code, the model's WCDMA cutoff is +0.94, +1.97 and -0.08% off at tt, ss_cold and ff_hot, and -0.04 to +2.05% at the five crossings where the op-amp's pair can be named, within the 3% that the specification allows. Its GSM cutoff is 1.3 to 3.3% high, and its GSM attenuation at 3.2 MHz within 1.0 dB. In WCDMA mode it gives 1.2 to 2.4 dB less attenuation than the transistors from 5.4 to 10 MHz, and up to 1.7 dB more at 20 MHz.

To run the model yourself, build it with `make model` and run `signoff sim signoff/txfilter.toml model --corner tt`. The bench writes the values that it gives the model (`search_values.txt` and `corner_values.txt`) into its run folder, and you can drive `build/model/Vtxfilter_model +network=FILE +step=5e-11` with one tone a line ("MODE TRIM FREQ_HZ SETTLE_S WINDOW_S") on its standard input. It answers each with the gain and phase of the differential output.

## Verification

`make test` runs the project's tests and `signoff run` on the three configurations: the whole filter, the drawn op-amp and the drawn trim arrays. The tests cover the measurement code (THD and single harmonics among it), the rational fit, the model against a nodal solution of its own network, the network reader with its check that both halves of each section carry the same devices and its reading of every trim cell's bits, the trim arrays' step measurement, the merge of the arrays' switch fingers, the startup settling and the power-down pin current, the derivation and the op-amp sizes. Five planted faults are caught: the op-amps' power-down drives swapped (startup bench), the Miller capacitors drawn around their nulling resistors (LVS of the drawn op-amp), the trim drives wired in reverse order where the networks instantiate their arrays (the model's cutoff no longer falls with every code), one unit of bit 0 wired to bit 1's track in the array layout (LVS of the arrays), and bit 1 drawn with three units in the layout and the schematic alike (the arrays' step row). The corner crossings that CI does not run are recorded in the document Corner crossings, beside this datasheet.
