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

## Results

The figures below are from one run of `make crossings` on 2026-12-23 (`signoff sim benches/crossings.toml opamp opamp_roots loop thd thd_gsm startup trim model --corner ss_hot,ff_cold,ss_bcs,ff_wcs,ff_hot_low,sf,fs --samples 0`, run as two `signoff sim` calls, the opamp_roots and model benches in the second), on the filter with the split trim arrays and the 80 um CMFB pair, with the drawn op-amp's extracted netlist in every op-amp of the whole filter (capacitance only) and the rest of the filter on its schematic. Every block worked at every crossing, and every row whose limit applies there was met, except the two misses of the op-amp fit below. `signoff sim` also judges the rows that apply only at tt (the cutoff at code 1000 and the power) and the stretch DC gain row at these corners, so `make crossings` ends with an error on those misses. They are shown for information. The rows with mismatch samples (THD, the common mode under the tone and the power-down pin current among them) are not judged by `signoff sim` without samples, and their nominal figures are given here.

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Trim code chosen |  | 1110 | 0011 | 1110 | 0011 | 1110 | 1110 | 0011 |
| WCDMA cutoff after trim, MHz | 3.15 to 3.85 | 3.464 | 3.489 | 3.523 | 3.444 | 3.477 | 3.473 | 3.481 |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 32.00 | 31.44 | 31.13 | 32.12 | 31.89 | 31.93 | 31.33 |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 | 0.146 | 0.079 | 0.035 | 0.016 | 0.135 | 0.145 | 0.125 |
| GSM cutoff after trim, kHz | 345 to 465 | 406.8 | 406.0 | 411.0 | 402.1 | 406.4 | 406.6 | 405.9 |
| GSM passband flatness to 140 kHz, dB | at most 0.2 | 0.019 | 0.003 | 0.014 | 0.004 | 0.022 | 0.021 | 0.008 |
| Dynamic range at the output, dB | at least 70 | 71.00 | 73.57 | 72.17 | 72.19 | 71.13 | 71.08 | 73.60 |
| THD at 400 kHz, code 0000, dBc |  | -83.14 | -81.96 | -80.87 | -84.17 | -83.93 | -84.39 | -81.83 |
| THD at 400 kHz, code 1111, dBc | at most -55 (worse code) | -83.86 | -80.96 | -79.32 | -82.46 | -83.48 | -84.41 | -73.88 |
| Lowest output common mode under the tone, V | 1.35 to 1.45 | 1.3740 | 1.3798 | 1.3743 | 1.3817 | 1.3756 | 1.3741 | 1.3813 |
| Highest output common mode under the tone, V | 1.35 to 1.45 | 1.3979 | 1.3946 | 1.3966 | 1.3975 | 1.3987 | 1.3979 | 1.3959 |
| Passband gain at 400 kHz, dB | -1 to 1 | -0.308 | +0.221 | -0.240 | +0.204 | -0.262 | -0.285 | +0.229 |
| Power, mW | at most 12 at tt | 10.42 | 10.26 | 11.48 | 11.36 | 10.48 | 10.43 | 12.38 |
| Differential phase margin, deg | at least 55 | 62.51 | 76.68 | 64.82 | 76.82 | 63.70 | 62.47 | 77.40 |
| Common-mode phase margin, deg | at least 55 | 64.08 | 66.59 | 62.98 | 68.14 | 63.11 | 64.12 | 67.16 |
| Output common mode, WCDMA, V | 1.35 to 1.45 | 1.397 | 1.394 | 1.396 | 1.397 | 1.398 | 1.397 | 1.395 |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.398 | 1.395 | 1.397 | 1.398 | 1.399 | 1.398 | 1.396 |
| Settled output for a 100 mV input, WCDMA, mV | 60 to 140 | 96.4 | 102.6 | 97.2 | 102.4 | 97.0 | 96.7 | 102.7 |
| Settling after PD falls, us | at most 10 | 0.865 | 1.235 | 0.859 | 1.222 | 0.855 | 0.863 | 1.222 |
| Settling after MODE goes to GSM, us | at most 10 | 0.009 | 0.007 | 0.008 | 0.009 | 0.008 | 0.009 | 0.009 |
| Settling after MODE returns to WCDMA, us | at most 10 | 0.416 | 0.546 | 0.403 | 0.557 | 0.412 | 0.414 | 0.542 |
| Input pin current in power-down, nA | at most 100 | 0.012 | 0.001 | 0.001 | 0.024 | 1.428 | 0.081 | 0.000 |
| Op-amp loaded unity-gain frequency, MHz | at least 60 | 90.8 | 207.0 | 111.0 | 143.5 | 97.5 | 94.1 | 197.4 |
| Op-amp DC gain, dB | at least 78 (stretch) | 67.46 | 71.43 | 68.73 | 70.39 | 67.65 | 67.60 | 71.46 |
| GSM THD at 100 kHz, worse code, dBc | at most -55 | -107.30 | -108.65 | -107.05 | -106.92 | -107.34 | -107.50 | -88.18 |
| Cutoff at code 1000, MHz | 3.15 to 3.85 at tt | 4.233 | 2.867 | 4.233 | 2.867 | 4.246 | 4.243 | 2.862 |

The tightest figures are the differential phase margin at sf (62.47 degrees) and ss_hot (62.51 degrees), the common-mode margin at ss_bcs (62.98 degrees), and the dynamic range at ss_hot (71.00 dB). THD is worst at fs at code 1111 (-73.88 dBc), where fast NMOS meets slow PMOS at the high supply and -40 C, and GSM THD is worst there too (-88.18 dBc). The power at fs (12.38 mW) is above the 12 mW that the specification holds at tt alone.

## Op-amp roots and the real-number model

At ss_hot and sf the fit of the op-amp's open-loop response names no non-dominant pair, so the opamp_roots and model benches fail there. At ss_hot a zero and a pole at 2.41 and 2.44 GHz nearly cancel, as in the earlier runs (see the design notes). At sf the fit did not converge in 40 iterations (worst error 0.032 dB). Both are misses of the measurement, and they stay listed here. Elsewhere every row whose limit applies was met.

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Op-amp pair, MHz | | no fit | 252.2 | 253.6 | 239.0 | 238.5 | no fit | 250.7 |
| Op-amp pair Q | 0.4 to 0.7 (own row) | no fit | 0.585 | 0.480 | 0.557 | 0.468 | no fit | 0.582 |
| Op-amp nulling zero, MHz | | no fit | 83.1 | 145.5 | 87.3 | 143.6 | no fit | 83.5 |
| Model's code | | no fit | 0010 | 1110 | 0010 | 1110 | no fit | 0010 |
| Model's WCDMA cutoff against transistors, % | -3 to 3 | no fit | -1.06 | -0.99 | -1.05 | -0.94 | no fit | -0.84 |
| Model's GSM cutoff against transistors, % | | no fit | -0.125 | -0.037 | -0.085 | -0.060 | no fit | -0.124 |
| GSM attenuation at 3.2 MHz, model, dB | at least 50 (stretch) | no fit | 52.40 | 53.19 | 52.66 | 53.48 | no fit | 52.41 |
| Model's smallest fall a code step, % | at least 1 (own row) | no fit | 2.744 | 2.728 | 2.744 | 2.721 | no fit | 2.742 |
