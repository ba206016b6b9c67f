# Corner crossings

CI judges every row at tt, ss_cold and ff_hot. The specification's ranges also allow the crossings below, where slow transistors meet hot or fast passives, fast transistors meet cold or slow passives, fast hot transistors meet the low supply, and one MOS type is slow while the other is fast. You run every bench once at each of them with `make crossings`, which uses `benches/crossings.toml` (the sign-off configuration plus these seven corners) and leaves out the mismatch samples.

| Crossing | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| ss_hot | ss | bcs | 3.0 V | 85 C |
| ff_cold | ff | wcs | 3.0 V | -40 C |
| ss_bcs | ss | bcs | 3.3 V | 27 C |
| ff_wcs | ff | wcs | 3.3 V | 27 C |
| ff_hot_low | ff | bcs | 3.0 V | 85 C |
| sf | sf (slow NMOS, fast PMOS) | bcs | 3.0 V | 85 C |
| fs | fs (fast NMOS, slow PMOS) | wcs | 3.6 V | -40 C |

## Results with the drawn networks

The figures below are from one run of `make crossings` on 2026-12-24 with the drawn networks' extracted netlists and each op-amp at its final WCDMA bias (7.25, 9.5 and 10.5 uA), on commit c03cc77. Every block worked at every crossing, and two rows missed there, which `signoff/pending` lists: THD at 1 MHz at ss_bcs, and the fit of op-amp 2's open-loop response at sf, whose failure also stops the model bench there.

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Trim code | | 1101 | 0010 | 1101 | 0010 | 1101 | 1101 | 0010 |
| WCDMA cutoff after trim, MHz | 3.15 to 3.85 | 3.474 | 3.479 | 3.534 | 3.435 | 3.487 | 3.483 | 3.473 |
| GSM cutoff, kHz | 345 to 465 | 402.4 | 400.4 | 406.7 | 396.1 | 402.2 | 402.3 | 400.2 |
| Dynamic range, dB | at least 70 | 71.08 | 73.65 | 72.25 | 72.26 | 71.23 | 71.18 | 73.66 |
| THD at 400 kHz, worse code, dBc | at most -55, -65 own | -78.25 | -78.72 | -76.98 | -80.30 | -79.48 | -79.60 | -74.73 |
| THD at 1 MHz, worse code, dBc | at most -65 own | -68.23 | -70.13 | **-64.18** | -70.37 | -68.45 | -69.03 | -66.44 |
| WCDMA power, mW | | 9.55 | 9.45 | 10.56 | 10.41 | 9.62 | 9.56 | 11.40 |
| GSM THD, dBc | at most -55 own | -79.02 | -88.42 | -81.47 | -87.48 | -80.44 | -80.09 | -85.15 |
| Settling after PD falls, us | at most 10 | 0.868 | 1.237 | 0.860 | 1.225 | 0.859 | 0.866 | 1.224 |
| Worst differential / common-mode loop, deg | at least 55 | 68.74 / 69.84 | 78.68 / 69.56 | 69.46 / 67.78 | 77.72 / 71.04 | 68.59 / 68.56 | 68.17 / 69.73 | 80.96 / 70.04 |
| Op-amp pair Q, op-amps 1, 2 and 3 | 0.4 to 0.7 own | 0.428, 0.457, 0.459 | 0.528, 0.569, 0.586 | 0.450, 0.469, 0.485 | 0.502, 0.543, 0.559 | 0.439, 0.455, 0.476 | 0.430, **no fit**, 0.463 | 0.524, 0.566, 0.582 |
| Model against transistors, % | -3 to 3 | +0.48 | +2.21 | +0.40 | +2.17 | +0.41 | **not run** | +2.36 |

At ss_bcs (slow MOS with fast passives, 3.3 V, 27 C) the 1 MHz tone reads -64.18 dBc, nominal, at its trimmed code 1101, 0.8 dB above the row that holds -65 dBc at the three corners; the slow NMOS second stages of the middle and last op-amps carry less current into the fast passives' larger loads. At sf the fit of op-amp 2 at 9.5 uA finds a zero and a pole near 4.3 GHz that nearly cancel, which the data place only within 50%, so the fit refuses it; the model bench, which fits the same op-amp, then stops. The earlier results below are from the run before the networks were drawn.

## Results

The figures below are from one run of the crossings on 2026-12-24 (`make crossings`, that is `signoff sim benches/crossings.toml opamp opamp_roots loop thd thd_gsm startup dc_points trim model --corner ss_hot,ff_cold,ss_bcs,ff_wcs,ff_hot_low,sf,fs --samples 0`), on the filter with each op-amp at its own WCDMA bias (7.25, 7.25 and 10.5 uA) and the first and last op-amps at 2.75 uA with a 2.0 kOhm nulling resistance in GSM. The drawn op-amp's and the drawn trim arrays' extracted netlists are in every bench, and the rest of the filter is on its schematic. Every block worked at every crossing, and every row whose limit applies there was met. `signoff sim` also judges the rows that apply only at tt (the cutoff at code 1000) and the stretch DC gain row at these corners, so `make crossings` ends with an error on those misses. They are shown for information. The rows with mismatch samples (THD, the common mode under the tone, the GSM power and the power-down pin current among them) are not judged by `signoff sim` without samples, and their nominal figures are given here.

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Trim code chosen |  | 1101 | 0010 | 1101 | 0010 | 1110 | 1110 | 0010 |
| WCDMA cutoff after trim, MHz | 3.15 to 3.85 | 3.486 | 3.494 | 3.547 | 3.449 | 3.409 | 3.405 | 3.486 |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 31.58 | 31.28 | 30.73 | 31.98 | 32.52 | 32.56 | 31.20 |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 | 0.077 | 0.099 | 0.023 | 0.042 | 0.045 | 0.054 | 0.138 |
| GSM cutoff after trim, kHz | 345 to 465 | 406.1 | 404.5 | 410.9 | 400.2 | 395.6 | 395.7 | 404.4 |
| GSM passband flatness to 140 kHz, dB | at most 0.2 | 0.013 | 0.005 | 0.009 | 0.005 | 0.014 | 0.014 | 0.008 |
| Dynamic range at the output, dB | at least 70 | 70.94 | 73.54 | 72.13 | 72.14 | 71.02 | 70.97 | 73.56 |
| GSM dynamic range at the output, dB | at least 75 | 76.96 | 78.67 | 77.95 | 77.41 | 77.04 | 76.99 | 78.66 |
| THD at 400 kHz, code 0000, dBc |  | -72.08 | -74.59 | -71.75 | -75.34 | -72.82 | -72.86 | -74.84 |
| THD at 400 kHz, code 1111, dBc | at most -55 (worse code), -65 (own row) | -71.98 | -73.60 | -71.19 | -74.20 | -72.33 | -72.50 | -70.50 |
| Lowest output common mode under the tone, V | 1.35 to 1.45 | 1.3714 | 1.3791 | 1.3722 | 1.3808 | 1.3732 | 1.3716 | 1.3807 |
| Highest output common mode under the tone, V | 1.35 to 1.45 | 1.3977 | 1.3945 | 1.3964 | 1.3974 | 1.3985 | 1.3977 | 1.3958 |
| Passband gain at 400 kHz, dB | -1 to 1 | -0.384 | +0.187 | -0.303 | +0.161 | -0.336 | -0.360 | +0.194 |
| Power, WCDMA, mW | at most 11.0 at tt (own row) | 8.92 | 8.80 | 9.87 | 9.70 | 8.98 | 8.93 | 10.62 |
| Power, GSM, static input, mW | at most 2.5 at tt | 1.85 | 1.88 | 2.05 | 2.06 | 1.86 | 1.85 | 2.27 |
| Differential phase margin, deg | at least 55 | 68.23 | 77.86 | 68.98 | 76.95 | 67.99 | 67.59 | 80.44 |
| Common-mode phase margin, deg | at least 55 | 70.06 | 69.64 | 67.93 | 71.15 | 68.83 | 69.99 | 70.05 |
| Output common mode, WCDMA, V | 1.35 to 1.45 | 1.397 | 1.394 | 1.396 | 1.397 | 1.398 | 1.397 | 1.395 |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.398 | 1.396 | 1.397 | 1.398 | 1.398 | 1.398 | 1.397 |
| Settled output for a 100 mV input, WCDMA, mV | 60 to 140 | 95.6 | 102.2 | 96.5 | 101.8 | 96.2 | 95.9 | 102.3 |
| Settling after PD falls, us | at most 10 | 0.868 | 1.237 | 0.861 | 1.224 | 0.859 | 0.866 | 1.223 |
| Settling after MODE goes to GSM, us | at most 10 | 0.011 | 0.009 | 0.006 | 0.010 | 0.028 | 0.008 | 0.010 |
| Settling after MODE returns to WCDMA, us | at most 10 | 0.516 | 0.677 | 0.501 | 0.692 | 0.509 | 0.509 | 0.676 |
| Signal pin current in power-down, inputs and outputs, codes 0000 and 1111, nA | at most 100 | 1.147 | 0.007 | 0.002 | 0.190 | 1.430 | 1.429 | 0.002 |
| Operating points reached only by the transient fallback | none | none | none | none | none | none | none | none |
| Op-amp 1 loaded unity-gain frequency, MHz | at least 60 | 65.0 | 110.6 | 77.3 | 80.3 | 68.4 | 66.7 | 105.3 |
| Op-amp 1 DC gain, dB | at least 78 (stretch) | 65.72 | 70.08 | 67.04 | 68.92 | 65.93 | 65.85 | 70.08 |
| GSM THD at 100 kHz, worse code, dBc | at most -55 | -79.00 | -88.38 | -81.48 | -87.45 | -80.38 | -80.06 | -84.91 |
| Cutoff at code 1000, MHz | 3.15 to 3.85 at tt | 4.108 | 2.788 | 4.108 | 2.788 | 4.122 | 4.119 | 2.783 |

Every crossing picks a code with a spare code at each end, from 0010 (ff_cold, ff_wcs, fs) to 1110 (ff_hot_low, sf). The tightest figures are the differential phase margin at sf (67.59 degrees, op-amp 1 in WCDMA), the common-mode margin at ss_bcs (67.93 degrees), the dynamic range at ss_hot (70.94 dB) and the GSM dynamic range at ss_hot (76.96 dB). THD is worst at fs at code 1111 (-70.50 dBc), where fast NMOS meets slow PMOS at the high supply and -40 C, and GSM THD at ss_hot (-79.00 dBc). The WCDMA power is 8.80 to 10.62 mW and the GSM power 1.85 to 2.27 mW. Against the previous crossings run, with every op-amp at 10 uA in WCDMA, the worst differential margin fell from 69.18 to 67.59 degrees (sf), the worst common-mode margin from 68.21 to 67.93 degrees, the dynamic range by at most 0.13 dB (71.07 to 70.94 dB at ss_hot), THD at fs from -75.16 to -70.50 dBc, and the WCDMA power at fs from 12.40 to 10.62 mW.

## Op-amp roots and the real-number model

The fit of the op-amp's open-loop response names its pair at every crossing, for op-amps A, A2 and A3 at the three op-amps' WCDMA bias and for G at the GSM point, so the opamp_roots and model benches run at all seven. In the previous run, with every op-amp at 10 uA, the nulling zero at ss_hot lay 4.4% below the lower real pole of the pair and the fit refused the doublet. The fit now keeps such a doublet where the data place both roots (design notes, fit of the op-amp at the ss_hot crossing), and it named that doublet on the previous run's tables. In this run the zero lies clear of the pair at every crossing: op-amp 1's zero rose to 208 MHz with its lower bias, and op-amp 3's lies 11% below the pair's lower pole at ss_hot, so no doublet was printed. The model reads the trim arrays from their schematics, so it does not see the drawn arrays' off capacitance, and its cutoff lies up to 1.79% above the transistors' at the crossings with wcs passives.

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Op-amp 1 (A) pair, MHz |  | 224.9 | 223.7 | 246.7 | 210.8 | 232.1 | 227.3 | 222.9 |
| Op-amp 1 (A) pair Q | 0.4 to 0.7 (own row) | 0.428 | 0.528 | 0.450 | 0.502 | 0.439 | 0.430 | 0.524 |
| Op-amp 1 (A) nulling zero, MHz |  | 207.6 | 91.1 | 202.2 | 96.3 | 201.7 | 206.0 | 92.3 |
| Op-amp 2 (A2) pair, MHz, and Q | Q 0.4 to 0.7 (own row) | 225.4, 0.429 | 223.4, 0.527 | 247.0, 0.450 | 210.9, 0.502 | 232.7, 0.440 | 227.8, 0.431 | 222.6, 0.524 |
| Op-amp 3 (A3) pair, MHz, and Q | Q 0.4 to 0.7 (own row) | 224.3, 0.459 | 249.1, 0.586 | 249.8, 0.485 | 235.3, 0.559 | 236.6, 0.476 | 228.7, 0.463 | 248.3, 0.582 |
| Op-amp 3 (A3) nulling zero, MHz |  | 131.6 | 80.4 | 136.5 | 83.7 | 135.8 | 133.4 | 81.4 |
| GSM op-amp pair, MHz |  | 103.2 | 109.5 | 111.7 | 103.7 | 106.5 | 104.4 | 109.0 |
| GSM op-amp pair Q |  | 0.472 | 0.606 | 0.501 | 0.575 | 0.487 | 0.475 | 0.604 |
| GSM op-amp nulling zero, MHz |  | 56.8 | 31.7 | 54.9 | 33.1 | 56.0 | 56.7 | 31.8 |
| Model's code |  | 1101 | 0010 | 1101 | 0010 | 1101 | 1101 | 0010 |
| Model's WCDMA cutoff against transistors, % | -3 to 3 | -0.01 | +1.58 | -0.18 | +1.55 | -0.19 | -0.12 | +1.79 |
| Model's GSM cutoff against transistors, % |  | +1.62 | +3.34 | +1.62 | +3.39 | +1.61 | +1.62 | +3.34 |
| GSM attenuation at 3.2 MHz, model, dB | at least 50 (stretch) | 53.07 | 52.72 | 52.75 | 53.02 | 53.07 | 53.07 | 52.72 |
| Model's smallest fall a code step, % | at least 1 (own row) | 2.714 | 2.740 | 2.726 | 2.740 | 2.717 | 2.718 | 2.738 |
