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

The figures below are from one run of the crossings on 2026-12-24 (`signoff sim benches/crossings.toml opamp opamp_roots loop thd thd_gsm startup trim model --corner ss_hot,ff_cold,ss_bcs,ff_wcs,ff_hot_low,sf,fs --samples 0`, the command of `make crossings`, run on its own after the target's first call stopped on a second extraction started beside it), on the filter with the drawn trim arrays, whose extracted netlists (Magic's, with each switch's fingers merged) and the drawn op-amp's extracted netlist are in every bench, and the rest of the filter on its schematic. Every block worked at every crossing, and every row whose limit applies there was met, except the two misses of the op-amp fit below. `signoff sim` also judges the rows that apply only at tt (the cutoff at code 1000 and the power) and the stretch DC gain row at these corners, so `make crossings` ends with an error on those misses. They are shown for information. The rows with mismatch samples (THD, the common mode under the tone and the power-down pin current among them) are not judged by `signoff sim` without samples, and their nominal figures are given here. The startup bench ran at code 1000 in this run. It now runs at code 1111, which adds about 0.1 us to the settling after MODE returns to WCDMA and leaves its other figures within 2 ns, 0.1 mV or 0.5% (design notes, startup bench at a code that no part picks).

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Trim code chosen |  | 1101 | 0010 | 1101 | 0010 | 1110 | 1110 | 0010 |
| WCDMA cutoff after trim, MHz | 3.15 to 3.85 | 3.487 | 3.501 | 3.549 | 3.455 | 3.409 | 3.405 | 3.493 |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 31.61 | 31.26 | 30.76 | 31.94 | 32.56 | 32.60 | 31.17 |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 | 0.102 | 0.073 | 0.003 | 0.010 | 0.067 | 0.078 | 0.111 |
| GSM cutoff after trim, kHz | 345 to 465 | 409.5 | 406.9 | 413.8 | 403.0 | 398.9 | 399.1 | 406.7 |
| GSM passband flatness to 140 kHz, dB | at most 0.2 | 0.009 | 0.008 | 0.006 | 0.009 | 0.010 | 0.010 | 0.010 |
| Dynamic range at the output, dB | at least 70 | 71.08 | 73.61 | 72.24 | 72.23 | 71.16 | 71.11 | 73.64 |
| THD at 400 kHz, code 0000, dBc |  | -83.31 | -81.94 | -80.82 | -84.07 | -84.09 | -84.59 | -81.68 |
| THD at 400 kHz, code 1111, dBc | at most -55 (worse code) | -83.98 | -80.93 | -79.75 | -82.60 | -83.55 | -84.54 | -75.19 |
| Lowest output common mode under the tone, V | 1.35 to 1.45 | 1.3740 | 1.3798 | 1.3743 | 1.3817 | 1.3756 | 1.3741 | 1.3813 |
| Highest output common mode under the tone, V | 1.35 to 1.45 | 1.3979 | 1.3946 | 1.3966 | 1.3975 | 1.3987 | 1.3979 | 1.3959 |
| Passband gain at 400 kHz, dB | -1 to 1 | -0.311 | +0.222 | -0.243 | +0.205 | -0.266 | -0.288 | +0.229 |
| Power, mW | at most 12 at tt | 10.42 | 10.26 | 11.48 | 11.36 | 10.48 | 10.43 | 12.38 |
| Differential phase margin, deg | at least 55 | 61.76 | 76.05 | 64.02 | 76.15 | 63.00 | 61.76 | 76.70 |
| Common-mode phase margin, deg | at least 55 | 64.15 | 66.53 | 62.99 | 68.03 | 63.06 | 64.09 | 67.10 |
| Output common mode, WCDMA, V | 1.35 to 1.45 | 1.397 | 1.394 | 1.396 | 1.397 | 1.398 | 1.397 | 1.395 |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.398 | 1.395 | 1.397 | 1.398 | 1.399 | 1.398 | 1.396 |
| Settled output for a 100 mV input, WCDMA, mV | 60 to 140 | 96.4 | 102.6 | 97.2 | 102.4 | 97.0 | 96.7 | 102.7 |
| Settling after PD falls, us | at most 10 | 0.873 | 1.242 | 0.867 | 1.229 | 0.863 | 0.870 | 1.229 |
| Settling after MODE goes to GSM, us | at most 10 | 0.009 | 0.007 | 0.008 | 0.009 | 0.008 | 0.009 | 0.009 |
| Settling after MODE returns to WCDMA, us | at most 10 | 0.429 | 0.559 | 0.414 | 0.574 | 0.423 | 0.423 | 0.558 |
| Input pin current in power-down, nA | at most 100 | 0.028 | 0.016 | 0.017 | 0.040 | 1.444 | 0.097 | 0.016 |
| Op-amp loaded unity-gain frequency, MHz | at least 60 | 90.8 | 207.0 | 111.0 | 143.5 | 97.5 | 94.1 | 197.4 |
| Op-amp DC gain, dB | at least 78 (stretch) | 67.46 | 71.43 | 68.73 | 70.39 | 67.65 | 67.60 | 71.46 |
| GSM THD at 100 kHz, worse code, dBc | at most -55 | -107.65 | -109.59 | -108.23 | -108.23 | -107.57 | -107.77 | -90.64 |
| Cutoff at code 1000, MHz | 3.15 to 3.85 at tt | 4.110 | 2.792 | 4.110 | 2.792 | 4.124 | 4.120 | 2.788 |

Every crossing picks a code with a spare code at each end, from 0010 (ff_cold, ff_wcs, fs) to 1110 (ff_hot_low, sf). The tightest figures are the differential phase margin at ss_hot and sf (61.76 degrees), the common-mode margin at ss_bcs (62.99 degrees), and the dynamic range at ss_hot (71.08 dB). THD is worst at fs at code 1111 (-75.19 dBc), where fast NMOS meets slow PMOS at the high supply and -40 C, and GSM THD is worst there too (-90.64 dBc). The power at fs (12.38 mW) is above the 12 mW that the specification holds at tt alone. Against the previous crossings run, with the arrays on their schematics at the earlier units, the differential margins moved by at most 0.8 degrees and the dynamic range by at most 0.08 dB.

## Op-amp roots and the real-number model

At ss_hot and sf the fit of the op-amp's open-loop response names no non-dominant pair, so the opamp_roots and model benches fail there. At ss_hot a zero and a pole at 2.41 and 2.44 GHz nearly cancel, as in the earlier runs (see the design notes). At sf the fit did not converge in 40 iterations (worst error 0.032 dB). Both are misses of the measurement, and they stay listed here. Elsewhere every row whose limit applies was met. The model reads the trim arrays from their schematics, so it does not see the drawn arrays' off capacitance, and its cutoff now lies up to 2.05% above the transistors' at the crossings with wcs passives.

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low | sf | fs |
|---|---|---|---|---|---|---|---|---|
| Op-amp pair, MHz | | no fit | 252.2 | 253.6 | 239.0 | 238.5 | no fit | 250.7 |
| Op-amp pair Q | 0.4 to 0.7 (own row) | no fit | 0.585 | 0.480 | 0.557 | 0.468 | no fit | 0.582 |
| Op-amp nulling zero, MHz | | no fit | 83.1 | 145.5 | 87.3 | 143.6 | no fit | 83.5 |
| Model's code | | no fit | 0010 | 1110 | 0010 | 1110 | no fit | 0010 |
| Model's WCDMA cutoff against transistors, % | -3 to 3 | no fit | +1.84 | +0.03 | +1.89 | -0.04 | no fit | +2.05 |
| Model's GSM cutoff against transistors, % | | no fit | +3.27 | +1.30 | +3.33 | +1.34 | no fit | +3.27 |
| GSM attenuation at 3.2 MHz, model, dB | at least 50 (stretch) | no fit | 52.58 | 53.37 | 52.84 | 53.66 | no fit | 52.58 |
| Model's smallest fall a code step, % | at least 1 (own row) | no fit | 2.748 | 2.733 | 2.748 | 2.726 | no fit | 2.745 |
