# Corner crossings

CI judges every row at tt, ss_cold and ff_hot. The specification's ranges also allow the crossings below, where slow transistors meet hot or fast passives, fast transistors meet cold or slow passives, and fast hot transistors meet the low supply. You run every bench once at each of them with `make crossings`, which uses `benches/crossings.toml` (the sign-off configuration plus these five corners) and leaves out the mismatch samples.

| Crossing | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| ss_hot | ss | bcs | 3.0 V | 85 C |
| ff_cold | ff | wcs | 3.0 V | -40 C |
| ss_bcs | ss | bcs | 3.3 V | 27 C |
| ff_wcs | ff | wcs | 3.3 V | 27 C |
| ff_hot_low | ff | bcs | 3.0 V | 85 C |

## Results

The figures below are from `make crossings` on 2026-12-23, with the drawn op-amp's extracted netlist in every op-amp of the whole filter (capacitance only) and the rest of the filter on its schematic. Every block worked at every crossing, and every row whose limit applies there was met. `signoff sim` also judges the rows that apply only at tt (the cutoff at code 1000) and the stretch DC gain row at these corners, so `make crossings` ends with an error on those two misses. They are shown for information.

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low |
|---|---|---|---|---|---|---|
| Trim code chosen |  | 1110 | 0011 | 1110 | 0011 | 1110 |
| WCDMA cutoff after trim, MHz | 3.15 to 3.85 | 3.469 | 3.509 | 3.531 | 3.463 | 3.481 |
| WCDMA attenuation at 7.2 MHz, dB | at least 22 | 31.73 | 31.20 | 30.87 | 31.89 | 31.62 |
| WCDMA passband flatness to 1.92 MHz, dB | at most 0.3 | 0.140 | 0.074 | 0.030 | 0.010 | 0.127 |
| GSM cutoff after trim, kHz | 345 to 465 | 408.3 | 408.1 | 412.7 | 404.2 | 407.8 |
| GSM passband flatness to 140 kHz, dB | at most 0.2 | 0.019 | 0.003 | 0.014 | 0.004 | 0.021 |
| Dynamic range, dB | at least 70 | 71.09 | 73.35 | 72.22 | 71.98 | 71.14 |
| THD at 400 kHz, dBc | at most -55 | -58.56 | -59.99 | -60.03 | -59.86 | -58.20 |
| Passband gain at 400 kHz, dB | -1 to 1 | -0.646 | -0.141 | -0.578 | -0.159 | -0.602 |
| Power, mW | at most 12 at tt | 10.35 | 10.20 | 11.40 | 11.29 | 10.42 |
| Differential phase margin, deg | at least 55 | 62.51 | 76.69 | 64.81 | 76.82 | 63.70 |
| Common-mode phase margin, deg | at least 55 | 70.25 | 69.69 | 68.64 | 71.33 | 68.87 |
| Output common mode, WCDMA, V | 1.35 to 1.45 | 1.394 | 1.389 | 1.392 | 1.394 | 1.395 |
| Output common mode, GSM, V | 1.35 to 1.45 | 1.395 | 1.391 | 1.393 | 1.395 | 1.397 |
| Settled output for a 100 mV input, WCDMA, mV | 60 to 140 | 92.7 | 98.5 | 93.5 | 98.2 | 93.2 |
| Settling after PD falls, us | at most 10 | 0.440 | 0.576 | 0.428 | 0.578 | 0.442 |
| Settling after MODE goes to GSM, us | at most 10 | 0.006 | 0.005 | 0.006 | 0.006 | 0.005 |
| Settling after MODE returns to WCDMA, us | at most 10 | 0.304 | 0.415 | 0.380 | 0.427 | 0.299 |
| Op-amp loaded unity-gain frequency, MHz | at least 60 | 90.8 | 206.5 | 110.9 | 143.1 | 97.4 |
| Op-amp DC gain, dB | at least 78 (stretch) | 67.46 | 71.42 | 68.72 | 70.39 | 67.65 |
| GSM THD at 100 kHz, dBc | at most -55 | -75.35 | -76.98 | -75.85 | -76.62 | -75.32 |
| Cutoff at code 1000, MHz | 3.15 to 3.85 at tt | 4.249 | 2.880 | 4.249 | 2.880 | 4.261 |

The tightest figures are the differential phase margin at ss_hot (62.5 degrees), the crossing that the design review named for the phase margin, and THD at ff_hot_low (-58.2 dBc), where the low supply meets the fast, hot op-amps.

## Op-amp roots and the real-number model

The opamp_roots and model benches, added with the real-number model, were run at the same crossings (`signoff sim benches/crossings.toml opamp_roots model --corner ss_hot,ff_cold,ss_bcs,ff_wcs,ff_hot_low --samples 0`). At ss_hot both fail, because the fit of the op-amp's open-loop response finds no non-dominant pair there (the nulling zero lands on one of the pair's poles, see the design notes). That is a miss of the measurement, and it stays listed here. Elsewhere every row whose limit applies was met.

| Figure | Limit | ss_hot | ff_cold | ss_bcs | ff_wcs | ff_hot_low |
|---|---|---|---|---|---|---|
| Op-amp pair, MHz | | no fit | 252.0 | 253.3 | 238.9 | 238.1 |
| Op-amp pair Q | 0.4 to 0.7 (own row) | no fit | 0.585 | 0.480 | 0.557 | 0.467 |
| Op-amp nulling zero, MHz | | no fit | 83.1 | 145.5 | 87.3 | 143.3 |
| Model's code |  | no fit | 0011 | 1110 | 0011 | 1110 |
| Model's WCDMA cutoff against transistors, % | -3 to 3 | no fit | -1.03 | -0.64 | -0.96 | -0.49 |
| Model's GSM cutoff against transistors, % | | no fit | -0.12 | +0.12 | -0.09 | +0.14 |
| GSM attenuation at 3.2 MHz, model, dB | at least 50 (stretch) | no fit | 53.37 | 53.04 | 53.62 | 53.33 |
| Model's smallest fall a code step, % | at least 1 (own row) | no fit | 2.744 | 2.729 | 2.744 | 2.722 |
