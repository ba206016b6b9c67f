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

With PD low the filter settles within 1.3 us. MODE selects the filter order and cutoff, and the output settles within 0.6 us of a change. With PD high every path from INP and INN is open (both sets of mode switches, the first section's GSM input switches and the input common-mode sense), so the pins draw only leakage, below 2 nA at 85 C, and VCM is held at VSS. The filter holds no state, so you can change MODE and TRIM at any time.

You trim the cutoff once for each part, at 27 C and 3.3 V in WCDMA mode. Step TRIM through its 16 codes, measure the -3 dB frequency at each, and keep the code whose cutoff lies nearest 3.5 MHz. Then hold that code over supply, temperature and both modes. Each step of TRIM moves the cutoff by 2.7 to 4.4%, and GSM mode needs no trim of its own, because its resistor segments are sized for 405 kHz at the code that WCDMA picks.

## Characteristics

The figures are from the CI run of `signoff run signoff/txfilter.toml` on 2026-12-23 (`.ci/run` on a clean clone), which simulates the whole filter on transistors with the drawn op-amp's extracted netlist (Magic, capacitance only) in all three op-amps, and the rest on its schematic with estimated wire loads. A source marked extracted is a figure of the op-amp's own loops or open-loop response, transistors is the whole filter with the extracted op-amp inside, and model is the real-number model. The corners are tt (3.3 V, 27 C), ss_cold (ss MOS, wcs passives, 3.0 V, -40 C) and ff_hot (ff MOS, bcs passives, 3.6 V, 85 C). Where a row has mismatch samples, the nominal figure is followed by the range over 10 samples. The later tables are from the same CI run, printed by `benches/datasheet_tables.py`, except the power of each block, which is from the `make plots` run of the same circuits, and the derivation's table, which `model/bench_compare.py` printed from the CI run. The plots are from the `make plots` run.

| Figure | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| WCDMA cutoff after trim, MHz | 3.15 to 3.85 | 3.448; 3.437 to 3.452 | 3.479; 3.470 to 3.616 | 3.483; 3.471 to 3.488 | transistors, trim |
| WCDMA cutoff at code 1000, no trim, MHz | 3.15 to 3.85 at tt | 3.454 | 2.859 | 4.246 | transistors, trim |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 | 0.013 | 0.066 | 0.108 | transistors, trim |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 32.05 | 31.54 | 31.77 | transistors, trim |
| WCDMA attenuation at 5.4, 10, 13.5 and 20 MHz, dB | | 19.68, 45.99, 58.39, 73.84 | 19.12, 45.61, 58.23, 74.22 | 19.46, 45.57, 57.73, 72.61 | transistors, trim |
| GSM cutoff after trim, kHz | 345 to 465 | 402.4 | 406.2 | 406.2 | transistors, trim |
| GSM passband flatness to 140 kHz, dB | at most 0.2 | 0.007 | 0.003 | 0.018 | transistors, trim |
| GSM attenuation at 3.2 MHz, dB | at least 50 | 52.84 | 52.41 | 53.48 | model, model |
| GSM attenuation at 3.2 MHz, dB | | 54.00 | 53.71 | 53.80 | transistors, trim |
| Passband gain at 400 kHz, dB | -1 to 1 | +0.007 | +0.192 | -0.240 | transistors, thd |
| THD, 1.2 Vppd at 400 kHz, WCDMA, worse of codes 0000 and 1111, dBc | at most -55 | -81.29; -80.98 to -77.15 | -80.48; -80.81 to -77.69 | -81.74; -81.21 to -75.98 | transistors, thd |
| Output common mode under the 400 kHz tone, V | 1.35 to 1.45 | 1.3742 to 1.4005 | 1.3741 to 1.3973 | 1.3735 to 1.4036 | transistors, thd |
| THD, 1.2 Vppd at 100 kHz, GSM, worse of codes 0000 and 1111, dBc | at most -55 | -106.02 | -95.83 | -106.43 | transistors, thd_gsm |
| Output noise, 10 kHz to 3.84 MHz, uV rms | | 104.7 | 92.1 | 113.8 | transistors, trim |
| Dynamic range at the output, dB | at least 70 | 72.15; 72.07 to 72.21 | 73.45; 73.36 to 73.62 | 71.19; 71.10 to 71.25 | transistors, trim |
| Supply power, WCDMA, 1.2 Vppd at 400 kHz, mW | at most 12 at tt | 11.41; 11.32 to 11.70 | 10.20 | 12.65 | transistors, thd |
| Output common mode, WCDMA, V | 1.35 to 1.45 | 1.397; 1.394 to 1.400 | 1.393; 1.390 to 1.397 | 1.400; 1.397 to 1.403 | transistors, startup |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.397; 1.394 to 1.401 | 1.394; 1.391 to 1.398 | 1.400; 1.397 to 1.404 | transistors, startup |
| Settling after PD falls, us | at most 10 | 1.041 | 1.260 | 0.851 | transistors, startup |
| Settling after MODE returns to WCDMA, us | at most 10 | 0.477 | 0.549 | 0.409 | transistors, startup |
| Input pin current in power-down, both modes, nA | at most 100 | 0.006; 0.006 to 0.007 | below 0.001 | 1.20; 1.14 to 1.37 | transistors, startup |
| Op-amp differential margin in its filter, worst of ten loops, deg | at least 55 | 71.18 | 76.65 | 63.88 | extracted, loop |
| Op-amp common-mode margin in its filter, worst of ten loops, deg | at least 55 | 65.40 | 67.58 | 63.63 | extracted, loop |
| Op-amp DC gain, 2 pF and own sense, dB | at least 78 at ss_cold (stretch, missed) | 69.64 | 71.25 | 67.84 | extracted, opamp |
| Op-amp unity-gain frequency with 2.7 kOhm and 2 pF, MHz | at least 60 | 121.0 | 179.5 | 98.2 | extracted, opamp |
| Op-amp non-dominant pair, MHz and Q | Q 0.4 to 0.7 | 247.9, 0.521 | 247.5, 0.567 | 239.5, 0.469 | extracted, opamp_roots |
| Model's WCDMA cutoff against transistors, % | -3 to 3 | -1.15 | -0.96 | -0.98 | model, model |

The limits are the specification's, except the passband flatness, the common mode under the tone, the GSM THD, the settling after a mode change, the input pin current in power-down, the loaded unity-gain frequency and the pair's Q, which are the project's own rows. The GSM attenuation at 3.2 MHz is the specification's stretch row on the model, and the transistor figure beside it is at the code that the transistor search picks.

## Trim

The trim bench searches the 16 codes at 27 C and 3.3 V at each corner and in each mismatch sample, then measures at the corner's own supply and temperature with that code held. The model bench runs the same search on the real-number model.

**Trim codes (27 C, 3.3 V)**

| Corner | Transistors, nominal | Model | Transistors, samples 1 to 10 |
|---|---|---|---|
| tt | 1000 | 0111 | 1000 1000 1000 1000 1000 1000 1000 1000 1000 1000 |
| ss_cold | 0011 | 0010 | 0011 0011 0011 0011 0011 0010 0010 0010 0011 0011 |
| ff_hot | 1110 | 1110 | 1110 1110 1110 1110 1110 1110 1110 1110 1110 1110 |

**Cutoff at every code (MHz, 27 C, 3.3 V)**

| TRIM | tt transistors | tt model | ss_cold transistors | ss_cold model | ff_hot transistors | ff_hot model |
|---|---|---|---|---|---|---|
| 0000 | 4.718 | 4.673 | 3.910 | 3.879 | 5.800 | 5.739 |
| 0001 | 4.512 | 4.468 | 3.739 | 3.708 | 5.548 | 5.488 |
| 0010 | 4.324 | 4.280 | 3.582 | 3.552 | 5.315 | 5.258 |
| 0011 | 4.151 | 4.107 | 3.438 | 3.408 | 5.101 | 5.046 |
| 0100 | 3.992 | 3.947 | 3.307 | 3.275 | 4.904 | 4.850 |
| 0101 | 3.841 | 3.800 | 3.182 | 3.152 | 4.722 | 4.669 |
| 0110 | 3.700 | 3.662 | 3.065 | 3.038 | 4.555 | 4.501 |
| 0111 | 3.571 | 3.535 | 2.958 | 2.932 | 4.397 | 4.345 |
| 1000 | 3.454 | 3.415 | 2.859 | 2.833 | 4.246 | 4.198 |
| 1001 | 3.341 | 3.304 | 2.767 | 2.740 | 4.108 | 4.062 |
| 1010 | 3.233 | 3.199 | 2.677 | 2.653 | 3.983 | 3.933 |
| 1011 | 3.135 | 3.101 | 2.595 | 2.572 | 3.858 | 3.813 |
| 1100 | 3.043 | 3.009 | 2.520 | 2.495 | 3.742 | 3.700 |
| 1101 | 2.952 | 2.922 | 2.444 | 2.423 | 3.639 | 3.593 |
| 1110 | 2.871 | 2.840 | 2.376 | 2.354 | 3.532 | 3.492 |
| 1111 | 2.792 | 2.762 | 2.311 | 2.290 | 3.437 | 3.397 |

**Untrimmed spread, code 1000 (MHz, 27 C, 3.3 V)**

| Corner | Nominal | Samples | Sigma | Samples 1 to 10 |
|---|---|---|---|---|
| tt | 3.454 | 3.442 to 3.458 | 5.6 kHz | 3.444 3.458 3.454 3.452 3.451 3.442 3.443 3.443 3.449 3.450 |
| ss_cold | 2.859 | 2.849 to 2.862 | 4.4 kHz | 2.851 2.862 2.860 2.857 2.857 2.849 2.850 2.850 2.856 2.856 |
| ff_hot | 4.246 | 4.234 to 4.252 | 6.1 kHz | 4.237 4.252 4.247 4.245 4.244 4.234 4.235 4.234 4.242 4.242 |

Every mismatch sample picks the nominal code at tt and ff_hot. At ss_cold, samples 6 to 8 pick 0010, one code below the nominal 0011, because the nominal sits close to the middle between the two codes (3.438 and 3.582 MHz). Every corner and sample keeps at least one spare code at each end of the range. Untrimmed, the cutoff at code 1000 spreads from 2.849 MHz (ss_cold) to 4.252 MHz (ff_hot), 19% below and 21% above 3.5 MHz. Mismatch alone moves it by 4 to 6 kHz (one sigma), far less than one code step.

The model's cutoffs at 27 C and 3.3 V lie 0.7 to 1.2% below the transistors', so at tt and ss_cold the model picks the code one step below the transistors' choice. The model's agreement at its own code is given in the real-number model section below.

![Cutoff against TRIM](cutoff_code.png)

## Frequency response

![Response in both modes](response_modes.png)

The black marks are the attenuation mask of Table III of "A Power Optimization Method to Design Butterworth Filter on SiGe Process". The responses are from the trim bench with the code that each corner picks (`make plots`).

## Distortion and dynamic range

The distortion grows with the capacitance that the trim switches in, so the thd bench runs the two extreme codes, 0000 and 1111, which bound every code that a part can trim to, and the THD row holds the worse of the two. Each biquad's differential capacitor is two half arrays wired anti-parallel, so both of its nodes carry the same switches and bottom plates, and the common-mode ripple at twice the tone does not turn into a differential second harmonic. In the nominal circuit HD2 lies near -135 dBc and the third harmonic sets THD. Under mismatch HD2 rises to -90 to -77 dBc.

**Distortion at the extreme codes, 1.2 Vppd at 400 kHz, WCDMA (dBc)**

| Corner | THD, code 0000 | THD, code 1111 | HD2, worse code | HD3, worse code | Output common mode under the tone (V) |
|---|---|---|---|---|---|
| tt | -82.86; -82.47 to -77.15 | -81.29; -80.98 to -77.15 | -134.70; -90.24 to -78.46 | -82.12; -83.30 to -81.69 | 1.3742 to 1.4005 |
| ss_cold | -81.09; -81.02 to -77.69 | -80.48; -80.81 to -77.97 | -131.82; -90.38 to -80.18 | -81.17; -82.30 to -80.69 | 1.3741 to 1.3973 |
| ff_hot | -83.57; -83.41 to -76.04 | -81.74; -81.21 to -75.98 | -135.99; -91.00 to -76.83 | -82.59; -83.63 to -82.25 | 1.3735 to 1.4036 |

Each cell gives the nominal figure and then the range over 10 mismatch samples. The worst THD of any corner, code and sample is -75.98 dBc, at code 1111 at ff_hot in sample 1. The common mode is the lowest and highest instantaneous output common mode over the four measured periods, over both codes, the nominal circuit and every sample.

The sweep of all 16 codes at tt and ff_hot (`make thd-codes`, no mismatch samples) shows THD, HD2 and HD3 growing with the code, worst at 1111 (-81.29 dBc at tt and -81.74 dBc at ff_hot), with the inner codes 0.16 to 0.22 dB better.

![THD against TRIM](thd_code.png)

The dynamic range is taken at the output. The output swing is 1.2 Vppd times the passband gain at 400 kHz at the corner and the code that it picks, against the output noise from 10 kHz to 3.84 MHz from .noise.

**Dynamic range, WCDMA after trim**

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 400 kHz (dB) | +0.003 | +0.188 | -0.239 |
| output swing (Vppd) | 1.2004 | 1.2263 | 1.1674 |
| output noise, 10 kHz to 3.84 MHz (uV rms) | 104.7 | 92.1 | 113.8 |
| 1.2 Vppd at the DAC against the output noise (dB) | 72.15 | 73.26 | 71.43 |
| output swing against the output noise (dB) | 72.15 | 73.45 | 71.19 |

## Noise, offset and power

**Output noise, WCDMA mode after trim**

| Share of the output noise power (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| first-order section, resistors and switches | 4.8 | 5.3 | 4.3 |
| low-Q biquad network | 18.4 | 20.0 | 17.1 |
| high-Q biquad network | 36.6 | 39.2 | 33.9 |
| op-amp 1 | 3.9 | 3.6 | 4.2 |
| op-amp 2 | 9.3 | 8.2 | 10.3 |
| op-amp 3 | 27.0 | 23.6 | 30.2 |
| output noise, 10 kHz to 3.84 MHz (uV rms) | 104.7 | 92.1 | 113.8 |
| dynamic range at the output (dB) | 72.15 | 73.45 | 71.19 |

**Output offset, DAC at its common mode (mV)**

| Corner | Mode | Mean | Sigma | Range |
|---|---|---|---|---|
| tt | WCDMA | -0.24 | 2.87 | -5.47 to +3.60 |
| tt | GSM | -0.14 | 2.14 | -4.18 to +3.42 |
| ss_cold | WCDMA | -0.26 | 2.78 | -5.34 to +3.53 |
| ss_cold | GSM | -0.19 | 2.06 | -4.10 to +3.23 |
| ff_hot | WCDMA | -0.21 | 2.95 | -5.58 to +3.62 |
| ff_hot | GSM | -0.06 | 2.22 | -4.25 to +3.58 |

**Supply power of each block (mW), DAC at its common mode**

| Block | tt WCDMA | tt GSM | ss_cold WCDMA | ss_cold GSM | ff_hot WCDMA | ff_hot GSM |
|---|---|---|---|---|---|---|
| op-amp 1 | 3.576 | 3.579 | 3.211 | 3.217 | 3.944 | 3.944 |
| op-amp 2 | 3.579 | 0.000 | 3.217 | 0.000 | 3.944 | 0.000 |
| op-amp 3 | 3.579 | 3.579 | 3.216 | 3.216 | 3.944 | 3.944 |
| bias, with the 10 uA reference | 0.033 | 0.033 | 0.030 | 0.030 | 0.036 | 0.036 |
| whole filter | 10.767 | 7.191 | 9.674 | 6.462 | 11.868 | 7.924 |

![Output noise density](noise_density.png)

The noise is from ngspice's .noise analysis of the whole filter. The shares are each block's part of the output noise power over 10 kHz to 3.84 MHz. The output offset is taken with the DAC at its common mode, over the 10 mismatch samples of the trim bench. The power is the quiescent power of each block on its own supply (bench power, DAC at its common mode). With the 1.2 Vppd tone of the thd bench the whole filter draws 11.41 mW at tt (11.32 to 11.70 mW over the samples), 10.20 mW at ss_cold and 12.65 mW at ff_hot (thd bench, CI run), more than in the quiescent figures because the op-amps drive the tone into the filter's resistors. The per-block figures are from the `make plots` run of the same circuits.

## Stability

Every op-amp is measured in its own filter feedback with Tian's probe at its outputs, in both modes at codes 0000 and 1111, with 2 pF and the PGA input at the filter output (bench loop, extracted op-amp).

**Loop margins (deg) and crossovers (MHz), extracted op-amp, 2 pF**

| Loop | tt differential | tt common mode | ss_cold differential | ss_cold common mode | ff_hot differential | ff_hot common mode |
|---|---|---|---|---|---|---|
| gsm 0000 op-amp 1 | 82.0 at 99.7 | 66.2 at 16.1 | 84.5 at 137.2 | 68.2 at 15.7 | 74.0 at 84.0 | 64.5 at 16.7 |
| gsm 0000 op-amp 3 | 75.0 at 81.8 | 65.4 at 15.7 | 79.9 at 104.0 | 67.6 at 15.3 | 67.7 at 71.4 | 63.6 at 16.2 |
| gsm 1111 op-amp 1 | 72.9 at 84.2 | 65.7 at 15.8 | 78.1 at 107.0 | 67.8 at 15.4 | 65.1 at 73.1 | 64.2 at 16.3 |
| gsm 1111 op-amp 3 | 71.2 at 77.2 | 66.2 at 15.6 | 76.7 at 96.0 | 68.1 at 15.2 | 63.9 at 67.8 | 64.5 at 16.0 |
| wcdma 0000 op-amp 1 | 84.5 at 72.2 | 72.4 at 15.6 | 89.7 at 93.7 | 73.7 at 15.2 | 78.1 at 62.1 | 71.4 at 16.0 |
| wcdma 0000 op-amp 2 | 107.1 at 63.1 | 76.8 at 15.4 | 114.0 at 88.3 | 77.5 at 15.1 | 102.1 at 52.0 | 76.3 at 15.8 |
| wcdma 0000 op-amp 3 | 103.9 at 40.6 | 69.5 at 14.9 | 103.5 at 51.6 | 70.6 at 14.6 | 107.5 at 32.3 | 68.7 at 15.3 |
| wcdma 1111 op-amp 1 | 76.3 at 67.5 | 72.3 at 15.2 | 81.7 at 83.8 | 73.3 at 14.9 | 70.1 at 59.1 | 71.4 at 15.6 |
| wcdma 1111 op-amp 2 | 100.6 at 62.4 | 78.0 at 15.0 | 107.2 at 84.9 | 78.2 at 14.8 | 95.1 at 52.3 | 78.3 at 15.3 |
| wcdma 1111 op-amp 3 | 92.2 at 45.9 | 70.5 at 14.3 | 94.2 at 56.5 | 71.3 at 14.0 | 92.0 at 39.2 | 70.2 at 14.6 |

Each cell gives the margin at the loop's crossover. The worst differential loop is op-amp 3 in GSM at code 1111 at ff_hot, 63.9 degrees, and the worst common-mode loop is op-amp 3 in GSM at code 0000 at ff_hot, 63.6 degrees. The common-mode margins are 4 to 9 degrees below those of the 20 um CMFB pair that the op-amp had before, because the wider pair raises the common-mode loop gain that holds the output common mode under signal.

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
| loop wcdma 0000 op-amp 1, deg at MHz | 84.0 at 72.7 | 84.5 at 72.2 | 89.4 at 95.3 | 89.7 at 93.7 | 77.4 at 62.3 | 78.1 at 62.1 |
| loop wcdma 0000 op-amp 2, deg at MHz | 106.1 at 64.3 | 107.1 at 63.1 | 112.8 at 91.7 | 114.0 at 88.3 | 101.0 at 52.5 | 102.1 at 52.0 |
| loop wcdma 0000 op-amp 3, deg at MHz | 103.3 at 41.2 | 103.9 at 40.6 | 103.2 at 52.8 | 103.5 at 51.6 | 106.7 at 32.8 | 107.5 at 32.3 |
| loop wcdma 1111 op-amp 1, deg at MHz | 76.0 at 68.4 | 76.3 at 67.5 | 81.7 at 85.7 | 81.7 at 83.8 | 69.6 at 59.5 | 70.1 at 59.1 |
| loop wcdma 1111 op-amp 2, deg at MHz | 99.6 at 63.9 | 100.6 at 62.4 | 106.2 at 88.4 | 107.2 at 84.9 | 94.0 at 53.1 | 95.1 at 52.3 |
| loop wcdma 1111 op-amp 3, deg at MHz | 91.8 at 46.8 | 92.2 at 45.9 | 94.0 at 58.1 | 94.2 at 56.5 | 91.3 at 39.8 | 92.0 at 39.2 |
| loop gsm 0000 op-amp 1, deg at MHz | 81.2 at 98.6 | 82.0 at 99.7 | 84.3 at 136.7 | 84.5 at 137.2 | 73.0 at 82.9 | 74.0 at 84.0 |
| loop gsm 0000 op-amp 3, deg at MHz | 75.3 at 80.4 | 75.0 at 81.8 | 80.7 at 103.0 | 79.9 at 104.0 | 67.8 at 69.9 | 67.7 at 71.4 |
| loop gsm 1111 op-amp 1, deg at MHz | 72.6 at 84.5 | 72.9 at 84.2 | 78.1 at 108.5 | 78.1 at 107.0 | 64.6 at 73.1 | 65.1 at 73.1 |
| loop gsm 1111 op-amp 3, deg at MHz | 71.3 at 77.0 | 71.2 at 77.2 | 77.1 at 96.7 | 76.7 at 96.0 | 63.8 at 67.3 | 63.9 at 67.8 |

Cc and Rc are the built values at each corner's passives. The currents, DC gain, dominant pole and the pair's Q agree within 10%. The drawn op-amp's pair lies 13 to 17% lower and its margin 7 to 11 degrees lower than the derivation's, and its nulling zero at ff_hot 19% lower. In the drawn op-amp the right-half-plane zeros lie at 1.4 to 2.1 GHz, against 4.0 and 8.3 GHz in the derivation at tt, and at tt the fitted roots account for the whole 9.3 degrees of margin. The schematic op-amp gives margins within 2.2 degrees of the drawn one, so the difference lies in equation (13)'s two-node small-signal model, not in the layout. The derivation's loop model, which holds each device's whole capacitance matrix, agrees with the loop bench within 1.22 degrees.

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
| WCDMA cutoff (MHz) | 3.5346 | 3.5758 | 3.5943 | 3.6291 | 3.4503 | 3.4846 |
| GSM cutoff (kHz) | 416.49 | 416.70 | 423.67 | 424.20 | 406.32 | 406.59 |
| WCDMA attenuation at 5.4 MHz (dB) | 17.08 | 18.25 | 16.37 | 17.40 | 18.08 | 19.46 |
| WCDMA attenuation at 7.2 MHz (dB) | 29.45 | 30.63 | 28.72 | 29.81 | 30.48 | 31.77 |
| WCDMA attenuation at 10 MHz (dB) | 43.70 | 44.59 | 42.97 | 43.90 | 44.71 | 45.57 |
| WCDMA attenuation at 13.5 MHz (dB) | 56.68 | 57.02 | 55.97 | 56.56 | 57.68 | 57.73 |
| WCDMA attenuation at 20 MHz (dB) | 73.62 | 72.55 | 72.93 | 72.61 | 74.56 | 72.61 |
| GSM attenuation at 3.2 MHz (dB) | 52.84 | 53.09 | 52.41 | 52.60 | 53.48 | 53.80 |

| Corner | WCDMA cutoff error (%) | GSM cutoff error (%) | Smallest fall a code step (%) |
|---|---|---|---|
| tt | -0.99 | +0.004 | 2.73 |
| ss_cold | -0.92 | -0.149 | 2.74 |
| ff_hot | -0.56 | +0.108 | 2.72 |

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

The model runs the full 16-code sweep in both modes at the corner's own supply and temperature, and the cutoff falls by 2.7 to 4.4% with every step at every corner (the smallest step is the last). Against the transistor filter at the same code, the model's WCDMA cutoff is 0.96 to 1.15% low at the three corners and 0.84 to 1.06% low at the five crossings where the op-amp's pair can be named, within the 3% that the specification allows. Its GSM cutoff agrees within 0.13%, and its GSM attenuation at 3.2 MHz within 0.35 dB. In WCDMA mode it gives 0.9 to 1.4 dB less attenuation than the transistors from 5.4 to 10 MHz, and up to 2.0 dB more at 20 MHz.

To run the model yourself, build it with `make model` and run `signoff sim signoff/txfilter.toml model --corner tt`. The bench writes the values that it gives the model (`search_values.txt` and `corner_values.txt`) into its run folder, and you can drive `build/model/Vtxfilter_model +network=FILE +step=5e-11` with one tone a line ("MODE TRIM FREQ_HZ SETTLE_S WINDOW_S") on its standard input. It answers each with the gain and phase of the differential output.

## Verification

`make test` runs the project's tests and `signoff run` on the three configurations: the whole filter, the drawn op-amp and the drawn trim arrays. The tests cover the measurement code (THD and single harmonics among it), the rational fit, the model against a nodal solution of its own network, the network reader with its check that both halves of each section carry the same devices, the startup settling and the power-down pin current, the derivation and the op-amp sizes. Five planted faults are caught: the op-amps' power-down drives swapped (startup bench), the Miller capacitors drawn around their nulling resistors (LVS of the drawn op-amp), the trim drives wired in reverse order where the networks instantiate their arrays (the model's cutoff no longer falls with every code), one unit of bit 0 wired to bit 1's track in the array layout (LVS of the arrays), and bit 1 drawn with three units in the layout and the schematic alike (the arrays' step row). The corner crossings that CI does not run are recorded in the document Corner crossings, beside this datasheet.
