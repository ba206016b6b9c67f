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

The figures below are from one run of the crossings on 2026-12-24 (`make crossings`, that is `signoff sim benches/crossings.toml opamp opamp_roots loop thd thd_gsm startup dc_points trim model --corner ss_hot,ff_cold,ss_bcs,ff_wcs,ff_hot_low,sf,fs --samples 0`), on the filter with the GSM operating point, in which the first and last op-amps run from 2.75 uA with a 2.0 kOhm nulling resistance in GSM. The drawn op-amp's and the drawn trim arrays' extracted netlists are in every bench, and the rest of the filter is on its schematic. Every block worked at every crossing, and every row whose limit applies there was met, except the op-amp fit at ss_hot below. `signoff sim` also judges the rows that apply only at tt (the cutoff at code 1000 and the power) and the stretch DC gain row at these corners, so `make crossings` ends with an error on those misses. They are shown for information. The rows with mismatch samples (THD, the common mode under the tone, the GSM power and the power-down pin current among them) are not judged by `signoff sim` without samples, and their nominal figures are given here. The dc_points bench ran at code 1111 alone in this run; it now takes code 0000 too, which at ff_hot reads 2.84 nA against 1.76 nA at code 1111 (CI run).

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Trim code chosen |  | 1101 | 0010 | 1101 | 0010 | 1110 | 1110 | 0010 |
| WCDMA cutoff after trim, MHz | 3.15 to 3.85 | 3.486 | 3.501 | 3.549 | 3.455 | 3.409 | 3.405 | 3.494 |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 31.64 | 31.26 | 30.77 | 31.95 | 32.58 | 32.63 | 31.17 |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 | 0.111 | 0.070 | 0.007 | 0.005 | 0.076 | 0.087 | 0.108 |
| GSM cutoff after trim, kHz | 345 to 465 | 406.1 | 404.5 | 410.9 | 400.2 | 395.6 | 395.7 | 404.4 |
| GSM passband flatness to 140 kHz, dB | at most 0.2 | 0.013 | 0.005 | 0.009 | 0.005 | 0.014 | 0.014 | 0.008 |
| Dynamic range at the output, dB | at least 70 | 71.07 | 73.61 | 72.24 | 72.22 | 71.15 | 71.10 | 73.63 |
| GSM dynamic range at the output, dB | at least 75 | 76.96 | 78.67 | 77.95 | 77.41 | 77.04 | 76.99 | 78.66 |
| THD at 400 kHz, code 0000, dBc |  | -83.16 | -81.90 | -80.72 | -83.96 | -83.88 | -84.40 | -81.62 |
| THD at 400 kHz, code 1111, dBc | at most -55 (worse code) | -83.79 | -80.88 | -79.64 | -82.48 | -83.34 | -84.32 | -75.16 |
| Lowest output common mode under the tone, V | 1.35 to 1.45 | 1.3738 | 1.3798 | 1.3742 | 1.3817 | 1.3754 | 1.3740 | 1.3814 |
| Highest output common mode under the tone, V | 1.35 to 1.45 | 1.3979 | 1.3946 | 1.3966 | 1.3975 | 1.3987 | 1.3979 | 1.3959 |
| Passband gain at 400 kHz, dB | -1 to 1 | -0.311 | +0.222 | -0.243 | +0.205 | -0.266 | -0.289 | +0.229 |
| Power, WCDMA, mW | at most 12 at tt | 10.38 | 10.28 | 11.46 | 11.34 | 10.45 | 10.39 | 12.40 |
| Power, GSM, static input, mW | at most 2.5 at tt | 1.85 | 1.88 | 2.05 | 2.06 | 1.86 | 1.85 | 2.27 |
| Differential phase margin, deg | at least 55 | 69.83 | 80.29 | 71.30 | 80.27 | 69.63 | 69.18 | 82.66 |
| Common-mode phase margin, deg | at least 55 | 70.54 | 69.85 | 68.21 | 71.58 | 69.32 | 70.47 | 70.32 |
| Output common mode, WCDMA, V | 1.35 to 1.45 | 1.397 | 1.394 | 1.396 | 1.397 | 1.398 | 1.397 | 1.395 |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.398 | 1.396 | 1.397 | 1.398 | 1.398 | 1.398 | 1.397 |
| Settled output for a 100 mV input, WCDMA, mV | 60 to 140 | 96.4 | 102.6 | 97.2 | 102.4 | 97.0 | 96.7 | 102.7 |
| Settling after PD falls, us | at most 10 | 0.872 | 1.242 | 0.865 | 1.229 | 0.863 | 0.870 | 1.227 |
| Settling after MODE goes to GSM, us | at most 10 | 0.009 | 0.008 | 0.008 | 0.009 | 0.009 | 0.008 | 0.009 |
| Settling after MODE returns to WCDMA, us | at most 10 | 0.511 | 0.669 | 0.493 | 0.686 | 0.503 | 0.503 | 0.668 |
| Signal pin current in power-down, inputs and outputs, code 1111, nA | at most 100 | 1.147 | 0.006 | 0.001 | 0.106 | 1.430 | 1.413 | 0.001 |
| Operating points reached only by the transient fallback | none | none | none | none | none | none | none | none |
| Op-amp loaded unity-gain frequency, MHz | at least 60 | 91.9 | 203.0 | 111.5 | 143.1 | 98.1 | 95.0 | 192.2 |
| Op-amp DC gain, dB | at least 78 (stretch) | 67.44 | 71.43 | 68.72 | 70.38 | 67.62 | 67.57 | 71.47 |
| GSM THD at 100 kHz, worse code, dBc | at most -55 | -79.00 | -88.38 | -81.48 | -87.45 | -80.38 | -80.06 | -84.91 |
| Cutoff at code 1000, MHz | 3.15 to 3.85 at tt | 4.110 | 2.792 | 4.110 | 2.792 | 4.124 | 4.120 | 2.788 |

Every crossing picks a code with a spare code at each end, from 0010 (ff_cold, ff_wcs, fs) to 1110 (ff_hot_low, sf). The tightest figures are the differential phase margin at sf (69.18 degrees, op-amp 1 in WCDMA), the common-mode margin at ss_bcs (68.21 degrees), the dynamic range at ss_hot (71.07 dB) and the GSM dynamic range at ss_hot (76.96 dB). THD is worst at fs at code 1111 (-75.16 dBc), where fast NMOS meets slow PMOS at the high supply and -40 C, and GSM THD at ss_hot (-79.00 dBc). The WCDMA power at fs (12.40 mW) is above the 12 mW that the specification holds at tt alone, and the GSM power is 1.85 to 2.27 mW. Against the previous crossings run, the GSM loops now lie above every WCDMA loop, so the worst differential margin rose from 61.76 to 69.18 degrees and the worst common-mode margin from 62.99 to 68.21 degrees, while the dynamic range moved by at most 0.01 dB.

## Op-amp roots and the real-number model

At ss_hot the fit of op-amp A's open-loop response names no non-dominant pair, so the opamp_roots and model benches fail there: a zero and a pole at 127 and 133 MHz nearly cancel. At sf, where the earlier run's fit did not converge, the pair is now named. The GSM op-amp G is named at every crossing. The miss at ss_hot is a miss of the measurement, and it stays listed here. The model reads the trim arrays from their schematics, so it does not see the drawn arrays' off capacitance, and its cutoff lies up to 2.04% above the transistors' at the crossings with wcs passives. At ss_hot the model's search at 27 C and 3.3 V ran and picked 1110, and the bench stopped at the corner's own fit.

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Op-amp pair, MHz |  | no fit | 245.7 | 244.6 | 232.0 | 229.8 | 217.9 | 244.8 |
| Op-amp pair Q | 0.4 to 0.7 (own row) | no fit | 0.578 | 0.477 | 0.551 | 0.466 | 0.450 | 0.574 |
| Op-amp nulling zero, MHz |  | no fit | 81.6 | 137.7 | 85.1 | 135.1 | 127.9 | 82.6 |
| GSM op-amp pair, MHz |  | 103.2 | 109.5 | 111.7 | 103.7 | 106.5 | 104.4 | 109.0 |
| GSM op-amp pair Q |  | 0.472 | 0.606 | 0.501 | 0.575 | 0.487 | 0.475 | 0.604 |
| GSM op-amp nulling zero, MHz |  | 56.8 | 31.7 | 54.9 | 33.1 | 56.0 | 56.7 | 31.8 |
| Model's code |  | 1110 | 0010 | 1110 | 0010 | 1110 | 1110 | 0010 |
| Model's WCDMA cutoff against transistors, % | -3 to 3 | no fit | +1.84 | +0.04 | +1.89 | -0.03 | +0.09 | +2.04 |
| Model's GSM cutoff against transistors, % |  | no fit | +3.34 | +1.41 | +3.39 | +1.43 | +1.44 | +3.34 |
| GSM attenuation at 3.2 MHz, model, dB | at least 50 (stretch) | no fit | 52.72 | 53.50 | 53.02 | 53.81 | 53.81 | 52.72 |
| Model's smallest fall a code step, % | at least 1 (own row) | no fit | 2.749 | 2.733 | 2.749 | 2.726 | 2.726 | 2.745 |
