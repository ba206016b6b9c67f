# kasdual-txfilter datasheet

kasdual-txfilter is a fully differential active-RC Butterworth low-pass filter for the I/Q transmit path of a WCDMA/GSM transceiver on IHP SG13G2. You place it between the transmit DAC and the PGA. In WCDMA mode it is a fifth-order filter with a 3.5 MHz cutoff, and in GSM mode a third-order filter with a 405 kHz cutoff. A 4-bit capacitor trim, common to every integrating capacitor, holds the cutoff against process spread. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor, and the supply is 3.0 to 3.6 V.

## Block diagram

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

The first-order section is followed by two multiple-feedback biquads. In GSM mode the low-Q biquad powers down, and MODE switches the resistor banks so that the high-Q biquad takes its input from the first section with a Q of 1. Each op-amp is a two-stage fully differential amplifier with a PMOS input pair, Miller compensation with a nulling resistor, and a resistive CMFB sense that drives the second-stage loads. In WCDMA mode each op-amp runs its own bias, 7.25 uA for the first two and 10.5 uA for the last, so the filter draws about 9.8 mW. In GSM mode the first and last op-amps run from a 2.75 uA bias, with a nulling resistance of 2.0 kOhm instead of 820 Ohm, so the filter draws about 2 mW.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | DAC output, 1.4 V common mode, 0.6 Vpp a side |
| OUTP, OUTN | output | to the PGA, 2 pF plus its input a side, high-impedance in power-down |
| IREF | input | 10 uA reference current, into the pin |
| MODE | input | low for WCDMA, high for GSM |
| TRIM3 to TRIM0 | input | capacitor trim, binary, 1111 selects the largest capacitance and the lowest cutoff |
| PD | input | high powers the whole filter down and opens every path from INP and INN |

MODE, TRIM3 to TRIM0 and PD are CMOS inputs on the filter's own supply: drive them from VSS to VDD. Each drives an inverter on VDD, so a high from lower-voltage logic, such as 1.2 V, is not a valid high, and such logic needs a level shifter.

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

After PD falls the output settles within 1.3 us: for a static 100 mV differential input it is then within 10 mV of its final value, and its common mode within 50 mV of 1.4 V. MODE selects the filter order and cutoff, and the output settles to the same band within 0.7 us of a change (startup bench at code 1111, CI run of commit bd502bc). Settling to within 1 mV takes longer, most of all after a change to GSM, where the output decays with the GSM filter's own, slower time constants. With PD high every path from INP and INN is open (both sets of mode switches, the first section's GSM input switches and the input common-mode sense), OUTP and OUTN go high-impedance, so that the PGA input keeps its level, and VCM is held at VSS. Every signal pin then draws only leakage, below 3 nA at 85 C. Inside, the first op-amp's outputs, and the middle op-amp's whenever it is off, are pulled to VSS, so no node floats. The filter holds no state, so you can change MODE and TRIM at any time.

You trim the cutoff once for each part, at 27 C and 3.3 V in WCDMA mode. Step TRIM through its 16 codes, measure the -3 dB frequency at each, and keep the code whose cutoff lies nearest 3.5 MHz. Then hold that code over supply, temperature and both modes. Each step of TRIM moves the cutoff by 2.5 to 4.5%, and GSM mode needs no trim of its own, because its resistor segments are sized for 405 kHz at the code that WCDMA picks.

## Characteristics

The figures are from the CI run of `signoff run signoff/txfilter.toml` with the drawn networks on 2026-12-24 (`.ci/run` on a clean clone of commit bd502bc), which simulates the whole filter on transistors with the drawn op-amp's extracted netlist (Magic, capacitance only) in all three op-amps and the drawn networks' extracted netlists, arrays included (Magic's, capacitance only, each switch's fingers merged), and the rest on its schematic with estimated wire loads between the blocks. A row marked extracted is a figure of the op-amp's own loops or open-loop response, a model row is the real-number model's, and every other row is the whole filter's on transistors with the extracted op-amp and networks inside. The corners are tt (3.3 V, 27 C), ss_cold (ss MOS, wcs passives, 3.0 V, -40 C) and ff_hot (ff MOS, bcs passives, 3.6 V, 85 C). Where a row has mismatch samples, the nominal figure is followed by the range over 10 samples. The later tables (trim, spread, offset, noise, power of each block, loops, op-amp and model) are from the CI run of commit 915321b, with the networks on their schematics and the middle op-amp at 7.25 uA, and were not printed again for the drawn networks; the distortion across the band and the networks' tables name their own runs, and the design notes compare the drawn networks with the schematic ones at the final bias. The plots but the THD against tone are from the `make plots` run of commit 915321b.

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

The startup and dc_points benches run at code 1111, where the settling after a mode change is the slowest of all codes, and the thd, thd_gsm and loop benches at codes 0000 and 1111. The dc_points bench takes the operating points in GSM and in power-down in both modes, at codes 0000 and 1111, with no shunts and no first guess, at each corner without mismatch samples, which move neither a node's DC path nor the leakage of the off op-amp that sets the output pins' current. The limits are the specification's, except the passband flatness, the common mode under the tone, the GSM THD, the GSM dynamic range, both GSM power rows, the settling after a mode change, the pin current in power-down, the operating points, the loaded unity-gain frequency, the pair's Q, the WCDMA power of 11.0 mW in every tt sample and THD of -65 dBc, which are the project's own rows. The op-amp rows are taken at each op-amp's own WCDMA bias (opamp bench: op-amp A and its loaded twin B at op-amp 1's, A2 and A3 at op-amps 2 and 3's). The GSM attenuation at 3.2 MHz is the specification's stretch row on the model, and the transistor figure beside it is at the code that the transistor search picks.

## Trim

The trim bench searches the 16 codes at 27 C and 3.3 V at each corner and in each mismatch sample, then measures at the corner's own supply and temperature with that code held. The model bench runs the same search on the real-number model.

**Trim codes (27 C, 3.3 V)**

| Corner | Transistors, nominal | Model | Transistors, samples 1 to 10 |
|---|---|---|---|
| tt | 0111 | 0111 | 0111 0111 0111 0111 0111 0111 0111 0111 0111 0111 |
| ss_cold | 0010 | 0010 | 0010 0010 0010 0010 0010 0010 0010 0010 0010 0010 |
| ff_hot | 1110 | 1101 | 1110 1101 1101 1110 1110 1110 1110 1101 1101 1101 |

**Cutoff at every code (MHz, 27 C, 3.3 V)**

| TRIM | tt transistors | tt model | ss_cold transistors | ss_cold model | ff_hot transistors | ff_hot model |
|---|---|---|---|---|---|---|
| 0000 | 4.517 | 4.607 | 3.753 | 3.823 | 5.538 | 5.652 |
| 0001 | 4.324 | 4.405 | 3.591 | 3.655 | 5.301 | 5.405 |
| 0010 | 4.146 | 4.220 | 3.443 | 3.501 | 5.082 | 5.179 |
| 0011 | 3.994 | 4.050 | 3.316 | 3.359 | 4.894 | 4.971 |
| 0100 | 3.855 | 3.892 | 3.199 | 3.228 | 4.732 | 4.779 |
| 0101 | 3.711 | 3.746 | 3.079 | 3.107 | 4.561 | 4.600 |
| 0110 | 3.580 | 3.611 | 2.970 | 2.995 | 4.400 | 4.435 |
| 0111 | 3.468 | 3.485 | 2.874 | 2.890 | 4.256 | 4.281 |
| 1000 | 3.354 | 3.368 | 2.781 | 2.793 | 4.122 | 4.137 |
| 1001 | 3.245 | 3.258 | 2.690 | 2.701 | 3.994 | 4.003 |
| 1010 | 3.151 | 3.155 | 2.610 | 2.616 | 3.871 | 3.877 |
| 1011 | 3.060 | 3.058 | 2.536 | 2.536 | 3.763 | 3.758 |
| 1100 | 2.973 | 2.967 | 2.462 | 2.460 | 3.659 | 3.647 |
| 1101 | 2.891 | 2.881 | 2.394 | 2.389 | 3.553 | 3.542 |
| 1110 | 2.811 | 2.800 | 2.328 | 2.322 | 3.464 | 3.442 |
| 1111 | 2.742 | 2.724 | 2.269 | 2.258 | 3.373 | 3.348 |

**Untrimmed spread, code 1000 (MHz, 27 C, 3.3 V)**

| Corner | Nominal | Samples | Sigma | Samples 1 to 10 |
|---|---|---|---|---|
| tt | 3.354 | 3.340 to 3.354 | 3.9 kHz | 3.351 3.346 3.340 3.348 3.354 3.351 3.349 3.347 3.345 3.345 |
| ss_cold | 2.781 | 2.769 to 2.781 | 3.2 kHz | 2.778 2.775 2.769 2.776 2.781 2.779 2.777 2.776 2.774 2.773 |
| ff_hot | 4.122 | 4.102 to 4.120 | 5.3 kHz | 4.117 4.111 4.102 4.115 4.120 4.117 4.114 4.112 4.109 4.109 |

Every mismatch sample picks the nominal code at tt and ss_cold. At ff_hot, samples 2, 3, 8, 9 and 10 pick 1101, one code below the nominal 1110, because 3.5 MHz falls near the middle between the two codes (3.553 and 3.464 MHz). Every corner and sample keeps at least one spare code at each end of the range. Untrimmed, the cutoff at code 1000 spreads from 2.769 MHz (ss_cold) to 4.122 MHz (ff_hot), 21% below and 18% above 3.5 MHz. Mismatch alone moves it by 3.2 to 5.3 kHz (one sigma), far less than one code step. The drawn arrays' switches add their off capacitance to every array, so code 0000 gives 22.0 to 23.3 mean steps instead of 21 and the range is shorter than the schematic's. The units are sized so that the three corners pick 0010, 0111 and 1110.

The model reads the arrays from their schematics and misses that off capacitance, so its cutoffs at 27 C and 3.3 V lie from 0.7% below (code 1111) to 2.1% above (code 0000) the transistors'. It picks the nominal transistors' code at tt and ss_cold, and at ff_hot 1101, the code that half the mismatch samples pick, one below the nominal 1110. The model's agreement at its own code is given in the real-number model section below.

![Cutoff against TRIM](cutoff_code.png)

## Frequency response

![Response in both modes](response_modes.png)

The black marks are the attenuation mask of Table III of "A Power Optimization Method to Design Butterworth Filter on SiGe Process". The responses are from the trim bench with the code that each corner picks (`make plots`).

## Distortion and dynamic range

The distortion grows with the capacitance that the trim switches in, so the thd bench runs the two extreme codes, 0000 and 1111, which bound every code that a part can trim to, and the THD row holds the worse of the two. Each biquad's differential capacitor is two half arrays wired anti-parallel, so both of its nodes carry the same switches and bottom plates, and the common-mode ripple at twice the tone does not turn into a differential second harmonic. In the nominal circuit HD2 lies near -130 dBc and the third harmonic sets THD. Under mismatch HD2 rises to -91 to -73 dBc. HD3 comes mostly from the middle op-amp, whose second stage runs at 0.71 times its peak load current at its 7.25 uA bias, where the CMFB lifts both loads at the tone's peaks (design notes, WCDMA bias by op-amp).

**Distortion at the extreme codes, 1.2 Vppd at 400 kHz, WCDMA (dBc)**

| Corner | THD, code 0000 | THD, code 1111 | HD2, worse code | HD3, worse code | Output common mode under the tone (V) |
|---|---|---|---|---|---|
| tt | -73.79; -73.71 to -70.98 | -72.92; -72.89 to -70.57 | -129.19; -89.54 to -74.46 | -73.04; -73.88 to -72.44 | 1.3701 to 1.4007 |
| ss_cold | -73.79; -73.82 to -71.60 | -73.24; -73.27 to -71.37 | -130.62; -91.20 to -75.94 | -73.36; -74.14 to -72.75 | 1.3702 to 1.3974 |
| ff_hot | -73.11; -72.99 to -70.02 | -72.32; -72.25 to -69.64 | -129.19; -89.54 to -73.21 | -72.42; -73.38 to -71.82 | 1.3687 to 1.4038 |

Each cell gives the nominal figure and then the range over 10 mismatch samples. The worst THD of any corner, code and sample is -69.64 dBc, at code 1111 at ff_hot in sample 10, against -55 dBc and the -65 dBc that a row of the project's own holds while the first two op-amps run below 1.2 times their peak load. The common mode is the lowest and highest instantaneous output common mode over the four measured periods, over both codes, the nominal circuit and every sample.

The sweep of all 16 codes at tt and ff_hot (`make thd-codes`, no mismatch samples, run with the arrays on their schematics at the earlier units and every op-amp at 10 uA, not run again at the per-op-amp bias) shows THD, HD2 and HD3 growing with the code, worst at 1111 (-81.29 dBc at tt and -81.74 dBc at ff_hot), with the inner codes 0.16 to 0.22 dB better. With the drawn arrays THD at the two extreme codes moved by at most 0.36 dB (design notes, schematic arrays against drawn arrays).

![THD against TRIM](thd_code.png)

A tone near 1 MHz puts its third harmonic near 3 MHz, inside the band, where the class-A second stages of the middle and last op-amps set it. The thd bench therefore also runs 1.2 Vppd at 1 MHz at codes 0000 and 1111, and a row of the project's own holds THD there at -65 dBc or below at every corner and sample (Characteristics).

`make thd-band` sweeps the 1.2 Vppd tone from 100 kHz to 1.9 MHz at each corner's trimmed code (0111, 0010 and 1101 at tt, ss_cold and ff_hot), nominal, and runs two tones of 0.6 Vppd each at 1.5 and 1.8 MHz. THD peaks at 1.2 MHz at every corner, about 1 dB above 1 MHz, and the third harmonic sets it. The op-amps' bias holds the 1.2 MHz tone at -65 dBc too: the thd bench with its second tone moved to 1.2 MHz gave -65.45 dBc in the worst of 10 samples at ff_hot (design notes, distortion near 1 MHz). The two tones give third-order intermodulation at 2 f1 - f2 = 1.2 MHz, inside the band, of -92.81, -89.07 and -94.70 dBc of one tone at tt, ss_cold and ff_hot, and at 2 f2 - f1 = 2.1 MHz of -83.29, -83.73 and -81.61 dBc.

![THD against tone frequency](thd_band.png)

**Distortion across the band at the trimmed code, 1.2 Vppd, WCDMA, nominal (dBc, THD / HD2 / HD3, `make thd-band` with the drawn networks)**

| Tone, MHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.1 | -82.81 / -121.9 / -84.10 | -79.73 / -122.7 / -80.29 | -85.81 / -121.0 / -88.74 |
| 0.2 | -82.16 / -115.8 / -83.11 | -79.52 / -116.5 / -80.03 | -84.08 / -114.9 / -85.67 |
| 0.4 | -79.27 / -109.1 / -79.75 | -78.21 / -109.8 / -78.63 | -79.26 / -108.2 / -79.78 |
| 0.6 | -75.46 / -104.7 / -75.66 | -75.75 / -105.4 / -75.96 | -74.64 / -103.8 / -74.81 |
| 0.8 | -71.62 / -101.3 / -71.70 | -72.50 / -102.0 / -72.61 | -70.47 / -100.5 / -70.53 |
| 1.0 | -68.56 / -98.4 / -68.61 | -69.57 / -99.1 / -69.62 | -67.28 / -97.7 / -67.31 |
| 1.2 | -67.67 / -95.9 / -67.71 | -68.44 / -96.6 / -68.48 | -66.35 / -95.2 / -66.38 |
| 1.4 | -68.65 / -93.6 / -68.70 | -69.15 / -94.3 / -69.20 | -67.41 / -93.0 / -67.45 |
| 1.6 | -69.77 / -91.6 / -69.85 | -70.12 / -92.2 / -70.21 | -68.62 / -91.1 / -68.69 |
| 1.9 | -70.61 / -90.0 / -70.72 | -70.92 / -90.4 / -71.03 | -69.56 / -89.6 / -69.65 |

The dynamic range is taken at the output. The output swing is 1.2 Vppd times the passband gain at 400 kHz at the corner and the code that it picks, against the output noise from 10 kHz to 3.84 MHz from .noise.

**Dynamic range, WCDMA after trim**

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 400 kHz (dB) | -0.051 | +0.151 | -0.315 |
| output swing (Vppd) | 1.1930 | 1.2211 | 1.1573 |
| output noise, 10 kHz to 3.84 MHz (uV rms) | 104.6 | 92.1 | 114.3 |
| 1.2 Vppd at the DAC against the output noise (dB) | 72.16 | 73.27 | 71.39 |
| output swing against the output noise (dB) | 72.11 | 73.42 | 71.08 |

## Noise, offset and power

**Output noise, WCDMA mode after trim**

| Share of the output noise power (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| first-order section, resistors and switches | 4.7 | 5.3 | 4.1 |
| low-Q biquad network | 18.1 | 19.9 | 16.3 |
| high-Q biquad network | 35.9 | 38.5 | 33.5 |
| op-amp 1 | 4.6 | 4.2 | 4.8 |
| op-amp 2 | 11.0 | 9.7 | 12.2 |
| op-amp 3 | 25.7 | 22.5 | 29.0 |
| output noise, 10 kHz to 3.84 MHz (uV rms) | 104.6 | 92.1 | 114.3 |
| dynamic range at the output (dB) | 72.11 | 73.42 | 71.08 |

**Output offset, DAC at its common mode (mV)**

| Corner | Mode | Mean | Sigma | Range |
|---|---|---|---|---|
| tt | WCDMA | -0.03 | 2.11 | -3.51 to +3.71 |
| tt | GSM | +0.44 | 1.78 | -2.52 to +2.91 |
| ss_cold | WCDMA | -0.07 | 2.07 | -3.47 to +3.58 |
| ss_cold | GSM | +0.41 | 1.63 | -2.16 to +2.75 |
| ff_hot | WCDMA | +0.04 | 2.11 | -3.44 to +3.82 |
| ff_hot | GSM | +0.48 | 1.90 | -2.85 to +3.07 |

**Supply power of each block (mW), DAC at its common mode**

| Block | tt WCDMA | tt GSM | ss_cold WCDMA | ss_cold GSM | ff_hot WCDMA | ff_hot GSM |
|---|---|---|---|---|---|---|
| op-amp 1 | 2.597 | 1.006 | 2.351 | 0.917 | 2.850 | 1.100 |
| op-amp 2 | 2.604 | 0.000 | 2.345 | 0.000 | 2.866 | 0.000 |
| op-amp 3 | 3.747 | 1.006 | 3.381 | 0.916 | 4.118 | 1.100 |
| bias, with the 10 uA reference | 0.033 | 0.033 | 0.030 | 0.030 | 0.036 | 0.036 |
| whole filter | 8.980 | 2.045 | 8.107 | 1.863 | 9.869 | 2.236 |

![Output noise density](noise_density.png)

The noise is from ngspice's .noise analysis of the whole filter. The shares are each block's part of the output noise power over 10 kHz to 3.84 MHz. The output offset is taken with the DAC at its common mode, over the 10 mismatch samples of the trim bench. The power is the quiescent power of each block on its own supply (bench power, DAC at its common mode). With the 1.2 Vppd tone of the thd bench the whole filter draws 9.77 mW at tt (9.58 to 9.92 mW over the samples), 8.75 mW at ss_cold and 10.84 mW at ff_hot (thd bench, CI run), more than in the quiescent figures because the op-amps drive the tone into the filter's resistors. With every op-amp at 10 uA it drew 11.39, 10.21 and 12.61 mW (CI run of the GSM operating point). In GSM it draws 2.05 mW at tt with a static input (1.99 to 2.09 mW over the samples), 1.87 mW at ss_cold and 2.24 mW at ff_hot (startup bench, CI run), and 2.16, 1.95 and 2.39 mW with the 1.2 Vppd tone at 100 kHz (thd_gsm bench, CI run). The per-block figures are from the `make plots` run of the same circuits. Before each op-amp had its own WCDMA bias, each drew 3.57 to 3.58 mW in WCDMA at tt and the whole filter 10.75 mW (`make plots` run of the GSM operating point).

**Operating point of each op-amp**

| Op-amp | WCDMA | GSM | Power-down |
|---|---|---|---|
| op-amp 1 | 7.25 uA bias, Rc 820 Ohm, 2.60 mW | 2.75 uA bias, Rc 2.0 kOhm, 1.01 mW | off, outputs pulled to VSS |
| op-amp 2 | 9.5 uA bias, Rc 820 Ohm, 3.48 mW (derivation; the power bench was not run again at this bias) | off, outputs pulled to VSS | off, outputs pulled to VSS |
| op-amp 3 | 10.5 uA bias, Rc 820 Ohm, 3.75 mW | 2.75 uA bias, Rc 2.0 kOhm, 1.01 mW | off, outputs high-impedance |

The tail mirrors 30 times the bias and each second stage carries about 37.5 times it (217.5 and 274 uA a side at 7.25 uA, 315 and 393 uA at 10.5 uA, 82.5 and 106.5 uA at 2.75 uA, from the derivation). The power is that of the table above at tt. The op-amp section gives each bias and the floor that sets it.

**Dynamic range, GSM after trim**

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 100 kHz (dB) | -0.235 | -0.184 | -0.318 |
| output swing (Vppd) | 1.1679 | 1.1749 | 1.1569 |
| output noise, 10 kHz to 400 kHz (uV rms) | 54.05 | 48.83 | 57.33 |
| output swing against the output noise (dB) | 77.66 | 78.60 | 77.07 |

The GSM figures are from the same trim bench, at the code that WCDMA picks, with .noise in GSM mode (CI run). The GSM resistors alone would give about 78 dB, and the op-amps at their GSM bias add the rest.

## Stability

Every op-amp is measured in its own filter feedback with Tian's probe at its outputs, in both modes at codes 0000 and 1111, with 2 pF and the PGA input at the filter output (bench loop, extracted op-amp and arrays).

**Loop margins (deg) and crossovers (MHz), extracted op-amp, 2 pF**

| Loop | tt differential | tt common mode | ss_cold differential | ss_cold common mode | ff_hot differential | ff_hot common mode |
|---|---|---|---|---|---|---|
| gsm 0000 op-amp 1 | 91.3 at 34.6 | 84.3 at 9.8 | 92.2 at 54.5 | 86.2 at 10.4 | 84.2 at 27.6 | 83.1 at 9.6 |
| gsm 0000 op-amp 3 | 87.0 at 29.1 | 83.5 at 9.3 | 90.3 at 41.5 | 84.9 at 9.8 | 81.3 at 24.0 | 82.3 at 9.0 |
| gsm 1111 op-amp 1 | 84.1 at 31.3 | 84.6 at 9.4 | 87.1 at 45.1 | 85.7 at 9.9 | 77.5 at 25.6 | 83.9 at 9.1 |
| gsm 1111 op-amp 3 | 83.5 at 28.2 | 85.3 at 9.0 | 87.2 at 39.3 | 86.2 at 9.5 | 77.7 at 23.4 | 85.0 at 8.6 |
| wcdma 0000 op-amp 1 | 79.3 at 50.0 | 76.4 at 13.5 | 84.7 at 60.1 | 76.8 at 13.4 | 74.6 at 44.3 | 76.2 at 13.7 |
| wcdma 0000 op-amp 2 | 102.2 at 40.7 | 81.1 at 13.3 | 106.5 at 51.1 | 81.0 at 13.2 | 100.4 at 34.0 | 81.7 at 13.4 |
| wcdma 0000 op-amp 3 | 102.0 at 43.0 | 69.7 at 15.0 | 102.0 at 55.0 | 70.7 at 14.7 | 104.7 at 34.7 | 68.8 at 15.4 |
| wcdma 1111 op-amp 1 | 72.7 at 48.6 | 76.5 at 13.2 | 78.0 at 57.5 | 76.7 at 13.1 | 68.1 at 43.4 | 76.7 at 13.4 |
| wcdma 1111 op-amp 2 | 96.2 at 41.4 | 82.4 at 12.9 | 101.0 at 51.0 | 81.8 at 12.8 | 93.6 at 35.4 | 83.7 at 13.0 |
| wcdma 1111 op-amp 3 | 91.8 at 48.1 | 70.5 at 14.5 | 93.7 at 59.9 | 71.2 at 14.2 | 91.3 at 40.8 | 70.0 at 14.8 |

Each cell gives the margin at the loop's crossover. The worst differential loop is op-amp 1 in WCDMA at code 1111 at ff_hot, 68.1 degrees, and the worst common-mode loop is op-amp 3 in WCDMA at code 0000 at ff_hot, 68.8 degrees. Each op-amp runs its own WCDMA bias, so the first two op-amps' WCDMA loops cross over at 34 to 60 MHz instead of 51 to 91 MHz at 10 uA, and their margins fell by 0.5 to 5.2 degrees, the last op-amp's by at most 1.2 degrees (69.8 degrees for the worst before, CI run of the GSM operating point). In GSM the op-amps run at their own operating point, and their loops cross over at 23 to 55 MHz with at least 77.5 degrees differential and 82.3 degrees common mode. The common-mode margins are 4 to 9 degrees below those of the 20 um CMFB pair that the op-amp had before, because the wider pair raises the common-mode loop gain that holds the output common mode under signal.

![Worst loop gain](loop_gain.png)

## Op-amp

The op-amp's compensation follows the power-minimising method of "A Power Optimization Method to Design Butterworth Filter on SiGe Process", Section III.B, in `model/compensation.py`. The dominant pole, the left-half-plane zero and a non-dominant pair of Q 0.5 are placed first, Cc is set at the minimum of power against Cc under a noise floor on gm1 and a load-current floor on the second stage, and Rc and both stage currents follow from it. The table gives the derivation's equation (13) at each corner's devices and passives beside ngspice's figures of the drawn op-amp at op-amp 1's WCDMA bias of 7.25 uA (opamp and opamp_roots benches, op-amp A with 2 pF and its own CMFB sense), and then the derivation's loop model of every filter loop beside the loop bench (differential margin at its crossover). The poles and zeros are named from a rational fit of three zeros and four poles to the bench's open-loop response from 1 Hz to 10 GHz. The stage currents are the schematic's, because the extracted netlist renumbers its devices and holds the same DC circuit.

**Derivation against the drawn op-amp (`model/bench_compare.py` on the CI run)**

| Figure | tt derivation | tt ngspice | ss_cold derivation | ss_cold ngspice | ff_hot derivation | ff_hot ngspice |
|---|---|---|---|---|---|---|
| Cc (pF) | 2.979 | as built | 3.275 | as built | 2.682 | as built |
| Rc (Ohm) | 819.1 | as built | 889.4 | as built | 748.9 | as built |
| tail current (uA) | 217.5 | 213.5 | 217.5 | 214 | 217.5 | 213.5 |
| second stage, a side (uA) | 273.8 | 265.9 | 273.1 | 265 | 274.7 | 267.3 |
| DC gain (dB) | 68.1 | 68.06 | 69.75 | 69.88 | 66.25 | 66.08 |
| dominant pole (kHz) | 35.39 | 34.54 | 30.61 | 29.4 | 43.18 | 42.7 |
| zero (MHz) | 142.9 | 119.3 | 101.3 | 93.53 | 221.6 | 204.1 |
| pair frequency (MHz) | 261.1 | 212.4 | 258.7 | 218.8 | 264.1 | 233.1 |
| pair Q | 0.4602 | 0.465 | 0.5022 | 0.513 | 0.4204 | 0.438 |
| unity gain (MHz) | 92.02 | 89.77 | 120.6 | 117.2 | 81.16 | 78.89 |
| phase margin (deg) | 79.05 | 72.11 | 87.36 | 77.83 | 68.36 | 62.65 |
| loop wcdma 0000 op-amp 1, deg at MHz | 80.5 at 51.5 | 79.3 at 50.0 | 86.3 at 62.1 | 84.7 at 60.1 | 75.5 at 45.6 | 74.6 at 44.3 |
| loop wcdma 0000 op-amp 2, deg at MHz | 102.7 at 42.1 | 102.2 at 40.7 | 107.4 at 53.4 | 106.5 at 51.1 | 100.7 at 34.9 | 100.4 at 34.0 |
| loop wcdma 0000 op-amp 3, deg at MHz | 103.0 at 43.6 | 102.0 at 43.0 | 103.2 at 56.2 | 102.0 at 55.0 | 105.8 at 34.8 | 104.7 at 34.7 |
| loop wcdma 1111 op-amp 1, deg at MHz | 72.9 at 49.6 | 72.7 at 48.6 | 78.5 at 58.7 | 78.0 at 57.5 | 68.1 at 44.2 | 68.1 at 43.4 |
| loop wcdma 1111 op-amp 2, deg at MHz | 96.1 at 42.8 | 96.2 at 41.4 | 101.3 at 53.2 | 101.0 at 51.0 | 93.2 at 36.4 | 93.6 at 35.4 |
| loop wcdma 1111 op-amp 3, deg at MHz | 91.8 at 49.2 | 91.8 at 48.1 | 94.1 at 61.6 | 93.7 at 59.9 | 91.1 at 41.7 | 91.3 at 40.8 |
| loop gsm 0000 op-amp 1, deg at MHz | 93.3 at 35.6 | 91.3 at 34.6 | 94.5 at 56.9 | 92.2 at 54.5 | 85.7 at 28.3 | 84.2 at 27.6 |
| loop gsm 0000 op-amp 3, deg at MHz | 88.5 at 29.4 | 87.0 at 29.1 | 92.3 at 41.7 | 90.3 at 41.5 | 82.5 at 24.2 | 81.3 at 24.0 |
| loop gsm 1111 op-amp 1, deg at MHz | 84.6 at 31.6 | 84.1 at 31.3 | 88.2 at 45.2 | 87.1 at 45.1 | 77.7 at 25.9 | 77.5 at 25.6 |
| loop gsm 1111 op-amp 3, deg at MHz | 84.3 at 28.4 | 83.5 at 28.2 | 88.5 at 39.3 | 87.2 at 39.3 | 78.2 at 23.6 | 77.7 at 23.4 |

Cc and Rc are the built values at each corner's passives, Rc being XRC in parallel with XRW and its switch. The currents, DC gain, dominant pole, unity gain and the pair's Q agree within 10%. The drawn op-amp's pair lies 12 to 19% lower and its margin 6 to 10 degrees lower than the derivation's, and its nulling zero at tt 17% lower. In the drawn op-amp at 7.25 uA the right-half-plane zeros lie at 0.97 to 1.9 GHz, against 4.0 and 8.3 GHz in the derivation at 10 uA at tt (section (c)). Earlier runs of the schematic op-amp gave margins within 2.2 degrees of the drawn one, so the difference lies in equation (13)'s two-node small-signal model, not in the layout. The derivation's loop model, which holds each device's whole capacitance matrix and reads the trim arrays from their schematics, agrees with the loop bench within 1.67 degrees on the 18 WCDMA loops, each at its op-amp's own bias, and within 2.31 degrees on the 12 GSM loops, which it takes at the GSM operating point.

**WCDMA bias of each op-amp**

Section (e) of the derivation, in `model/wcdma_bias.py`, keeps the drawn op-amp's sizes and the GSM point, and searches each op-amp's WCDMA bias in 0.25 uA steps, with the other two at 10 uA, for the least bias under floors of its own at the three corners and codes 0000 and 1111: its loops at least 63 degrees, its open-loop unity gain with 2.7 kOhm and 2 pF at least 80 MHz at tt and 60 MHz at every corner, and its second stage at a margin times its peak load for 1.2 Vppd from 10 kHz to 1.92 MHz. The margin is 1.2 for the last op-amp and 0.7 for the first two, where the thd bench with mismatch samples holds THD at -65 dBc or below. The dynamic range of all three together may fall by at most 0.2 dB at any corner, from the trim bench's op-amp noise shares scaled by the derivation's noise of each op-amp and the fall of the gain at 400 kHz, and while it falls further the last op-amp, whose noise share is the largest, gets the next step.

| Op-amp | Bias, uA | Binding floor | Second stage against its peak load (worst corner) | Power at tt, mW, derivation | Power at tt, mW, bench power |
|---|---|---|---|---|---|
| 1 | 7.25 | loaded unity gain (80.9 MHz at tt) | 1.08 x 255 uA | 2.67 | 2.60 |
| 2 | 9.5 | second stage against 0.92 x its peak load, from THD at 1 MHz and 1.2 MHz | 0.93 x 385 uA | 3.48 | not run at this bias |
| 3 | 10.5 | second stage against 1.4 x its peak load, from THD at 1 MHz | 1.42 x 278 uA | 3.84 | 3.75 |

At the present bias the derivation gives a fall of the dynamic range of 0.046, 0.041 and 0.046 dB at tt, ss_cold and ff_hot (`make compensation`). At the earlier point of 7.25, 7.25 and 10.5 uA it gave 0.159, 0.133 and 0.179 dB, and the trim bench 0.10, 0.07 and 0.13 dB (72.11, 73.42 and 71.08 dB against 72.21, 73.49 and 71.21 dB at 10 uA each, CI runs of this point and of the GSM operating point). The derivation's figures are from `python3 model/compensation.py`, section (e), and the bench power from the `make plots` run.

**GSM operating point**

In GSM the first and last op-amps run from their GSM bias legs alone, and XMW opens the switched branch of the nulling resistance, so Rc rises from 820 Ohm to 2.0 kOhm. Section (d) of the derivation, in `model/gsm_operating_point.py`, keeps the drawn op-amp's sizes and searches the bias in 0.25 uA steps and the GSM Rc, which places the zero at a ratio of the GSM unity-gain frequency (1 is the WCDMA rule), for the least power under three floors: every GSM loop at least 63 degrees, gm1 for 75 dB of GSM dynamic range, and each second stage at 1.2 times its GSM peak load. The second stage binds, and a switched Miller segment would buy no bias, since the margin is met with Cc alone.

| IBIAS, uA | Second stage at tt, uA | Worst peak load x 1.2, uA | Worst GSM margin, deg | GSM power at tt, mW |
|---|---|---|---|---|
| 2.50 | 97.1 | 106.4 | 78.88 | 1.91 |
| 2.75 (chosen) | 106.5 | 106.4 | 77.71 | 2.09 |

At 2.75 uA the derivation gives gm1 0.842 mS, gm2 1.235 mS, a zero at 45 MHz in the left half-plane, and op-amp noise of 16.4 uV against the 49.5 uV that 75 dB allows (`python3 model/bench_compare.py` on the CI run, section (d)). The bench gives 2.05 mW at tt (startup bench) and the loop margins above. Op-amp G of the opamp bench, A's twin at the GSM point with 2 pF and its own sense, reads (CI run):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain (dB) | 61.67 | 64.21 | 59.06 |
| dominant pole (kHz) | 33.53 | 27.51 | 43.06 |
| unity gain (MHz) | 56.2 | 92.2 | 41.6 |
| phase margin (deg) | 84.2 | 72.0 | 78.4 |
| nulling zero (MHz) | 42.2 | 32.4 | 55.9 |
| pair (MHz), Q | 107.8, 0.539 | 107.5, 0.589 | 106.8, 0.488 |

G's poles and zeros are named from a fit of three zeros and four poles over the bench's whole sweep, 1 Hz to 20 GHz, because its far pole lies at 32 to 37 GHz.

The op-amp is drawn in Magic by `layout/opamp.tcl`, 28,258 um2, with a common-centroid input pair of ten two-finger units a side in an interdigitated ABBA pattern.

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

The capacitance is taken from B to A at 1 MHz with both plates at 1.4 V, at every code. The step error is the largest deviation of C(code) - C(0000) from the code times the mean step, (C(1111) - C(0000))/15, and the project's own row holds it at 0.25 LSB. The switches' off capacitance and the wiring add 0.6 to 1.0 unit to C(0000) and shorten each bit's step by the same part, so an array spans 22.0 to 23.3 mean steps at code 0000 where the schematic has 21. The units are sized with that included, so that the codes that the three corners pick keep a spare code at each end.

![Trim array layout, cap_trim_real_pole](cap_trim_layout.png)

## Networks

Each section's network is a drawn cell that holds its resistor banks, its T-gate mode switches and its arrays. Every resistor is a row of straight 2 um rppd units in series with a dummy unit at each end, and each cell is mirrored about its vertical axis, so that the P and N halves see the same wiring. The whole-filter figures of this datasheet simulate the networks' extracted netlists, arrays included. The three networks take 0.569 mm2, and with the three op-amps the core drawn so far is 0.654 mm2.

**Ratios of like devices that set each section's pole and Q, code 1000 (`signoff run signoff/networks.toml`, CI run)**

Each ratio is the mean of the P and N halves, measured on the network alone. The first column is the ratio with the networks on their schematics and the drawn arrays, as the sections were tuned, and each row holds the extracted ratio within 2% of it. The P and N halves of every resistor and capacitor agree within 0.00001% at every corner.

| Ratio | Schematic networks, tt | Extracted, tt | Extracted, ss_cold | Extracted, ff_hot | Worst deviation |
|---|---|---|---|---|---|
| First section Rf / Rin, WCDMA | 1.2876 | 1.2876 | 1.2870 | 1.2874 | 0.05% |
| First section Rf / Rin, GSM | 1.0251 | 1.0251 | 1.0246 | 1.0251 | 0.05% |
| Low-Q R3 / R2 | 1.9999 | 1.9999 | 2.0005 | 1.9989 | 0.05% |
| Low-Q R1 / R2 | 2.0136 | 2.0136 | 2.0178 | 2.0122 | 0.21% |
| Low-Q C1 / C2 | 1.3984 | 1.3980 | 1.3968 | 1.3994 | 0.11% |
| High-Q R3 / R2, WCDMA | 0.69982 | 0.69982 | 0.69917 | 0.70026 | 0.09% |
| High-Q R3 / R2, GSM | 3.8047 | 3.8047 | 3.8051 | 3.8041 | 0.01% |
| High-Q R1 / R2, WCDMA | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 0.00% |
| High-Q R1 / R2, GSM | 1.0060 | 1.0060 | 1.0077 | 1.0056 | 0.17% |
| High-Q C1 / C2 | 9.3502 | 9.3201 | 9.3314 | 9.3063 | 0.47% |
| Cf / low-Q C2 | 1.2662 | 1.2642 | 1.2645 | 1.2638 | 0.19% |
| Cf / high-Q C2 | 2.0211 | 2.0141 | 2.0168 | 2.0108 | 0.51% |

R1 is each biquad's input resistor, and C1 both half arrays between the X nodes. In the low-Q section R3 runs from the output to node X and R2 from node X to the virtual ground, and in the high-Q section the other way round, as in the schematics. The resistor ratios include their mode switches, whose share moves a few tenths of a percent with the corner.

| Cell | Size, um | Area, um2 |
|---|---|---|
| real_pole_net | 401.92 x 263.36 | 105,850 |
| biquad_low_q_net | 684.90 x 243.52 | 166,787 |
| biquad_high_q_net | 1061.32 x 279.28 | 296,405 |

The kit recommends at most 174,800 um2 of MIM on a chip. The three networks hold 246,099 um2, about 44% of it in the arrays' dummy rings, so the networks' configuration ends open on that recommended rule.

![Network layouts](networks_layout.png)

## Real-number model

`model/txfilter_model.sv` is a SystemVerilog real-number model of the whole filter with the IP's MODE, TRIM[3:0] and PD. Each op-amp is its DC gain, dominant pole and non-dominant pair at its own operating point, fitted in WCDMA to op-amps A, A2 and A3 of the opamp bench at the three op-amps' own bias and in GSM to their twin G at the GSM bias and Rc, and each section is its network as built, reduced to conductances between its nodes by `model/network.py` from the circuits and the sheet resistance, capacitance density and switch resistance that ngspice gives at the corner. The trim arrays keep their bit weights as wired. The model advances by fourth-order Runge-Kutta steps of 50 ps. `make model` builds it with Verilator, and the model bench fits the op-amp at its four operating points and measures the passives at each corner, runs the 16-code sweep in both modes, and runs the transistor filter at the model's code.

**Model against transistors at the model's code, corner supply and temperature**

| Figure | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| code | 0111 | 0111 | 0010 | 0010 | 1101 | 1101 |
| WCDMA cutoff (MHz) | 3.4853 | 3.4645 | 3.5447 | 3.4854 | 3.4978 | 3.5061 |
| GSM cutoff (kHz) | 411.08 | 401.59 | 418.50 | 404.94 | 412.54 | 406.03 |
| WCDMA attenuation at 5.4 MHz (dB) | 17.45 | 19.39 | 16.73 | 18.97 | 17.32 | 19.06 |
| WCDMA attenuation at 7.2 MHz (dB) | 29.87 | 31.75 | 29.13 | 31.40 | 29.73 | 31.34 |
| WCDMA attenuation at 10 MHz (dB) | 44.12 | 45.57 | 43.39 | 45.39 | 43.99 | 44.98 |
| WCDMA attenuation at 13.5 MHz (dB) | 57.10 | 57.73 | 56.39 | 57.83 | 56.96 | 56.85 |
| WCDMA attenuation at 20 MHz (dB) | 73.97 | 72.62 | 73.31 | 73.37 | 73.84 | 71.07 |
| GSM attenuation at 3.2 MHz (dB) | 53.17 | 53.42 | 52.73 | 53.38 | 53.07 | 52.96 |

| Corner | WCDMA cutoff error (%) | GSM cutoff error (%) | Smallest fall a code step (%) |
|---|---|---|---|
| tt | +0.60 | +2.365 | 2.73 |
| ss_cold | +1.70 | +3.348 | 2.74 |
| ff_hot | -0.24 | +1.603 | 2.72 |

**The model's op-amp and passives, from ngspice at the corner**

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| op-amp 1 DC gain, WCDMA (dB) | 68.06 | 69.88 | 66.08 |
| op-amp 1 dominant pole, WCDMA (kHz) | 34.62 | 29.47 | 42.80 |
| op-amp 1 pair frequency, WCDMA (MHz) | 212.5 | 218.8 | 233.1 |
| op-amp 1 pair Q, WCDMA | 0.465 | 0.513 | 0.438 |
| op-amp 2 DC gain, WCDMA (dB) | 68.07 | 69.86 | 66.11 |
| op-amp 2 dominant pole, WCDMA (kHz) | 34.63 | 29.44 | 42.83 |
| op-amp 2 pair frequency, WCDMA (MHz) | 212.7 | 218.4 | 233.7 |
| op-amp 2 pair Q, WCDMA | 0.465 | 0.512 | 0.439 |
| op-amp 3 DC gain, WCDMA (dB) | 69.84 | 71.44 | 68.05 |
| op-amp 3 dominant pole, WCDMA (kHz) | 36.94 | 31.71 | 45.22 |
| op-amp 3 pair frequency, WCDMA (MHz) | 243.4 | 243.8 | 237.5 |
| op-amp 3 pair Q, WCDMA | 0.523 | 0.570 | 0.474 |
| op-amps 1 and 3 DC gain, GSM (dB) | 61.67 | 64.21 | 59.06 |
| op-amps 1 and 3 dominant pole, GSM (kHz) | 33.60 | 27.56 | 43.16 |
| op-amps 1 and 3 pair frequency, GSM (MHz) | 107.8 | 107.5 | 106.8 |
| op-amps 1 and 3 pair Q, GSM | 0.539 | 0.589 | 0.488 |
| rppd, 2 um (Ohm/sq) | 258.45 | 281.57 | 235.21 |
| cap_cmim (fF/um2) | 1.5000 | 1.6496 | 1.3503 |
| 10 um tgate at 1.4 V (Ohm) | 250.7 | 319.4 | 227.4 |

The model runs the full 16-code sweep in both modes at the corner's own supply and temperature, and the cutoff falls by 2.7 to 4.6% with every step at every corner (the smallest step is the last). The model reads the trim arrays from their schematics, so it misses the drawn arrays' off capacitance and its cutoff lies high where that capacitance is the largest part of an array, at the low codes. Against the transistor filter at the same code, the model's WCDMA cutoff is +0.60, +1.70 and -0.24% off at tt, ss_cold and ff_hot, and -0.19 to +1.79% at the seven crossings, within the 3% that the specification allows. Its GSM cutoff is 1.6 to 3.3% high, and its GSM attenuation at 3.2 MHz within 0.7 dB. In WCDMA mode it gives 1.0 to 2.3 dB less attenuation than the transistors from 5.4 to 10 MHz, and up to 2.8 dB more at 20 MHz.

To run the model yourself, build it with `make model` and run `signoff sim signoff/txfilter.toml model --corner tt`. The bench writes the values that it gives the model (`search_values.txt` and `corner_values.txt`) into its run folder, and you can drive `build/model/Vtxfilter_model +network=FILE +step=5e-11` with one tone a line ("MODE TRIM FREQ_HZ SETTLE_S WINDOW_S") on its standard input. It answers each with the gain and phase of the differential output.

## Verification

`make test` runs the project's tests and `signoff run` on the four configurations: the whole filter, the drawn op-amp, the drawn trim arrays and the drawn networks. Every whole-filter bench checks that its cell netlist holds the op-amp and the three networks as extracted, and fails otherwise. The tests cover the measurement code (THD and single harmonics among it), the rational fit, the model against a nodal solution of its own network, the network reader with its check that both halves of each section carry the same devices and its reading of every trim cell's bits, the trim arrays' step measurement, the networks' ratio bench on networks of ideal parts, the merge of the switch fingers, the check of a bench's extracted cells, the startup settling and the power-down pin current, the operating points' fallback count and pin currents, the fit of every op-amp operating point with the doublet of the nulling zero and the pair, the model's choice of op-amp values by op-amp and mode, the derivation with its GSM operating point and each op-amp's WCDMA bias, and the op-amp and bias sizes. Six planted faults are caught: the op-amps' power-down drives swapped (startup bench), the Miller capacitors drawn around their nulling resistors (LVS of the drawn op-amp), the trim drives handed to the networks in reverse order at the top level (the model's cutoff no longer falls with every code), one unit of bit 0 wired to bit 1's track in the array layout (LVS of the arrays), bit 1 drawn with three units in the layout and the schematic alike (the arrays' step row), and the high-Q section's GSM R3 segment drawn one unit short in the layout and the schematic alike (the networks' R3/R2 row). The corner crossings that CI does not run are recorded in the document Corner crossings, beside this datasheet.
