# Design notes

Each entry is a failure met while the first transistor-level filter was brought up, with its cause and the fix that is now in the circuit or bench. Figures are schematic figures from `signoff sim signoff/txfilter.toml BENCH --corner CORNER`, unless the entry names another run. A scratch run is a whole-filter run of the same netlist and fixture (benches/fixture.py) with a one-off measurement that is not committed.

## Operating point fails with every trim bit off

The whole-filter operating point at code 0000 fell back to ngspice's transient operating point, and in GSM mode that failed too ("timestep too small"). With a bit switched off, the plate between the bit's capacitors and its open switch has no DC path, and the eight arrays gave 32 such nodes. Codes 1000 and 1111 converged.

Fix: every bit has a minimum tgate (XH in cap_trim) that shorts its plate to A while the bit is off. The idle capacitor then carries no charge, and the plate is defined. Both modes now converge in Newton's method at every code.

## Idle low-Q section floats in GSM

In GSM mode the middle op-amp is off and the series switch of the low-Q section's input resistor is open, so its network, the op-amp outputs and the high-Q section's open WCDMA input formed an island with no DC path. The operating point failed in the same way as above.

Fix: the op-amp pulls its outputs to VSS in power-down (XMN3, XMN4). For the same reason the tail is pulled to VSS in power-down (XMN5), after the startup bench's power-down operating point converged only through the transient fallback.

## Common-mode phase margin 48 degrees

The op-amp first sized by model/compensation.py gave 48.4 degrees of common-mode phase margin in the loop bench (GSM, code 0000, tt). The pole at CMFBO, set by the CMFB diode's gm against the gates of the 152 um by 1 um loads M11 and M12, sat near 30 MHz, just above the 13 MHz common-mode crossing.

Fix: the loads are now 76 um by 0.5 um, a quarter of the gate area at the same current density, and the CMFB diode is 4 um by 0.5 um at 20 uA. The common-mode margin is 79.9 degrees at tt (loop bench). A CMFB tail of 80 uA had given 61.7 degrees first, but its power was needed for the noise floor below.

## Cutoff at code 1000 set by the op-amps

With the first-cut op-amp the WCDMA cutoff at code 1000 was 3.23 MHz at tt, 7.7% low. With the derived op-amp it was 3.59 MHz. The nominal capacitors are therefore set from the transistor-level AC response, not from the ideal section values. They were then placed 2% high, so that the fast corner picks code 1110 and keeps one code of range. After the section-by-section tuning below, code 1000 gives 3.455 MHz at tt, and the corners pick 1000 (tt), 0011 (ss_cold) and 1110 (ff_hot).

## Passband peaking of 1.1 dB

The response plot of the trim bench at tt showed 1.1 dB of peaking near 2.5 MHz, where a Butterworth filter is flat. The capacitors had been scaled by one common factor, but the op-amps' bandwidth moves each section differently: measured one section at a time at code 0111 in a scratch AC run, the first-order pole sat at 3.67 MHz, the low-Q pair at 3.43 MHz with Q 0.665, and the high-Q pair at 3.20 MHz with Q 1.75.

Fix: each section's capacitors are pre-distorted on their own, with C1 and C2 moved apart to bring each Q back and scaled together to bring each pole pair to the same frequency, and the GSM segments were re-derived for the new ratios (407 kHz and Q 0.99 in GSM). A small grid over the two Q trims, in scratch AC runs, then minimised the deviation from an ideal fifth-order response (0.04 dB below the cutoff). The trim bench now prints the passband flatness, which is a row of the project's own: 0.083 dB at worst up to 1.92 MHz in WCDMA and 0.017 dB up to 140 kHz in GSM. The same change lowered the noise peaking of the high-Q section, and the dynamic range at ff_hot rose to 71.14 dB.

## GSM cutoff inherits the WCDMA correction

After the capacitors had been reduced for the op-amps' bandwidth error, the GSM cutoff was 431 kHz at tt, because the GSM mode has almost no such error. The GSM segments were scaled up by 6.4% so that GSM is centred near 405 kHz at the code that WCDMA picks.

## Dynamic range at ff_hot

The first complete filter gave 69.53 dB of dynamic range at ff_hot (trim bench, code 1111), against 70 dB, and 70.37 dB at tt. The trim bench's per-device noise showed the X-to-virtual-ground resistors of both biquads and the third op-amp's input pair and loads on top. Three changes were made, each measured:

| Attempt | Change | Result |
|---|---|---|
| 1 | X-to-virtual-ground resistor at 0.7 of the unit resistor in the high-Q section and 0.5 in the low-Q section, capacitors re-derived for the same pole and Q | 70.63 dB at tt (was 70.37) |
| 2 | gm1 floor of the derivation raised from 1.9 to 2.25 mS (tail 300 uA), paid for by the CMFB change above | 135.1 uV, 69.94 dB at ff_hot (scratch noise run at code 1111) |
| 3 | High-Q section at 1.3 kOhm instead of 1.5 kOhm | 70.35 dB at ff_hot, 71.22 dB at tt, 72.38 dB at ss_cold (CI run) |

Attempt 3 raises the low-Q op-amp's peak load current to about 342 uA against its 380 uA second stage (1.11 times, below the planned 1.2). The thd bench shows the effect is small: -60.6 dBc at tt and -59.6 dBc at ff_hot.

Longer first-stage loads (M3 and M4 at 2 um, four times the area) cut their flicker noise but gained only 0.1 dB in a scratch noise run and moved the second-stage current, because M13 and M14 stayed at 1 um. They were not kept.

## Shared-library ngspice ignores the start-up file

The trim bench runs ngspice as a shared library, so that one circuit load serves the search and the measurement. Under signoff every device model was unknown ("Unknown model type psp103va"), because the library does not read the start-up file in SPICE_USERINIT_DIR, which loads the kit's OSDI models. benches/ngshared.py now runs that file's lines itself.

## Open-loop bench at ss_cold

The opamp bench first fed the outputs back to the inputs through 1 MH inductors. At ss_cold the operating point fell back to the transient method, which cannot move the inductor currents, and left the inputs at 0 V with the pair off (7.8 dB of "gain"). The feedback now goes through 1 GOhm, which converges in Newton's method at every corner and loads the outputs by less than 1 nA.

## Derivation's loop model against the loop bench

The derivation first modelled each section's loop with the plan's section values in WCDMA mode, and its margins ran 6 to 12 degrees above the loop bench. It also left out the next section's input, which loads every op-amp's output, the junction capacitance of multi-finger devices, the input pair's gate-to-bulk capacitance and the drain-from-gate transcapacitance. Its open-loop unity-gain frequency was 11% below ngspice's at tt.

The loop model (`model/loop_model.py`) now works on the filter as built. At each corner (tt, ss_cold and ff_hot) the script takes the cards of the txfilter subcircuit, removes the active op-amps, brings their pins out to DC sources at 1.4 V, and lets ngspice measure the half-circuit admittance matrix at those pins, one differential drive per pin pair. The matrix therefore holds every resistor, trim array and T-gate switch at its operating point, the wire loads, the DAC's 500 Ohm and the 2 pF plus 20 kOhm PGA load, in both modes and at codes 0000 and 1111. In GSM the idle low-Q op-amp stays in the deck, powered down. Each active op-amp is then stamped as a device-level half circuit (M1, M3, M13, M11, RCM, Rc, Cc and the CMFB sense) from device tables measured at the corner with 10 um fingers, and rppd and cap_cmim values measured at the corner. The second-stage current follows from M3 as a mirror at each device's own drain voltage. Every loop is cut at its op-amp's outputs with the Tian probe of the loop bench, with the other op-amps live, and the margin is read with the bench's own code.

Run `python3 model/bench_compare.py --bench FOLDER` with the output folder of `signoff sim signoff/txfilter.toml loop --corner tt,ss_cold,ff_hot --samples 0` to print the model beside the bench, loop by loop. The script fails if any margin is more than 3 degrees from the bench. On the op-amp of the next section the largest difference was 0.68 degrees (gsm_0000 op1 at ss_cold), and the crossovers agree within 3%.

The table below is the model beside the loop bench with the drawn op-amp's extracted netlist in all three op-amps, from the CI run of `signoff run signoff/txfilter.toml` on 2026-12-23 before the trim arrays were split (the CI run of the split arrays agreed within 1.22 degrees, and the CI run of the drawn arrays within 1.86 degrees, see the datasheet) (`python3 model/bench_compare.py --bench build/signoff/txfilter`). The model takes no layout parasitics, and every margin is still within 1.25 degrees of the bench (0.68 degrees against the schematic).

| Corner | Loop | Model margin, deg | Bench margin, deg | Error, deg | Model crossover, MHz | Bench crossover, MHz |
|---|---|---|---|---|---|---|
| tt | gsm_0000 op1 | 83.57 | 84.52 | -0.95 | 106.56 | 108.24 |
| tt | gsm_0000 op3 | 75.33 | 75.03 | +0.30 | 80.35 | 81.70 |
| tt | gsm_1111 op1 | 74.31 | 74.68 | -0.37 | 88.61 | 88.44 |
| tt | gsm_1111 op3 | 71.30 | 71.17 | +0.13 | 76.94 | 77.07 |
| tt | wcdma_0000 op1 | 83.93 | 84.42 | -0.49 | 73.81 | 73.31 |
| tt | wcdma_0000 op2 | 106.10 | 107.11 | -1.01 | 64.22 | 63.02 |
| tt | wcdma_0000 op3 | 103.48 | 104.02 | -0.54 | 41.10 | 40.46 |
| tt | wcdma_1111 op1 | 75.94 | 76.22 | -0.28 | 69.13 | 68.25 |
| tt | wcdma_1111 op2 | 99.61 | 100.54 | -0.93 | 63.85 | 62.34 |
| tt | wcdma_1111 op3 | 91.82 | 92.29 | -0.47 | 46.75 | 45.87 |
| ss_cold | gsm_0000 op1 | 85.03 | 85.23 | -0.20 | 153.23 | 154.87 |
| ss_cold | gsm_0000 op3 | 80.72 | 79.94 | +0.78 | 102.93 | 103.74 |
| ss_cold | gsm_1111 op1 | 79.29 | 79.33 | -0.04 | 115.80 | 114.46 |
| ss_cold | gsm_1111 op3 | 77.13 | 76.65 | +0.48 | 96.65 | 95.90 |
| ss_cold | wcdma_0000 op1 | 89.15 | 89.38 | -0.23 | 97.16 | 95.51 |
| ss_cold | wcdma_0000 op2 | 112.81 | 113.97 | -1.16 | 91.64 | 88.10 |
| ss_cold | wcdma_0000 op3 | 103.33 | 103.57 | -0.24 | 52.67 | 51.49 |
| ss_cold | wcdma_1111 op1 | 81.55 | 81.57 | -0.02 | 86.90 | 84.91 |
| ss_cold | wcdma_1111 op2 | 106.23 | 107.23 | -1.00 | 88.38 | 84.76 |
| ss_cold | wcdma_1111 op3 | 94.01 | 94.22 | -0.21 | 57.99 | 56.41 |
| ff_hot | gsm_0000 op1 | 75.33 | 76.58 | -1.25 | 88.24 | 89.70 |
| ff_hot | gsm_0000 op3 | 67.82 | 67.71 | +0.11 | 69.79 | 71.25 |
| ff_hot | gsm_1111 op1 | 66.12 | 66.74 | -0.62 | 76.13 | 76.28 |
| ff_hot | gsm_1111 op3 | 63.80 | 63.88 | -0.08 | 67.26 | 67.67 |
| ff_hot | wcdma_0000 op1 | 77.29 | 77.97 | -0.68 | 63.09 | 62.97 |
| ff_hot | wcdma_0000 op2 | 101.00 | 102.07 | -1.07 | 52.48 | 51.91 |
| ff_hot | wcdma_0000 op3 | 106.94 | 107.70 | -0.76 | 32.62 | 32.17 |
| ff_hot | wcdma_1111 op1 | 69.48 | 70.00 | -0.52 | 60.13 | 59.66 |
| ff_hot | wcdma_1111 op2 | 94.01 | 95.05 | -1.04 | 53.11 | 52.23 |
| ff_hot | wcdma_1111 op3 | 91.37 | 92.06 | -0.69 | 39.71 | 39.11 |

## Mode switches above 1% at ss_cold

A read-through of the switch sizes against a scratch DC run of the tgate showed that the 240 um switches of the high-Q section are 13.2 Ohm at ss_cold (10.4 Ohm at tt). That is 1.02% of the 1.3 kOhm input and feedback resistors, and 1.45% of the 0.91 kOhm X-to-virtual-ground resistor, against the plan's 1% for a switch that carries signal in WCDMA mode. The input and feedback switches are now 260 um (12 Ohm) and the virtual-ground shorts 360 um (8.8 Ohm). The 140 um switches of the other sections are 23 Ohm at ss_cold, 0.84% of 2.7 kOhm.

## Op-amp revision before layout

With the loop model matching the bench, the derivation was run again and its sizes taken into circuits/opamp.spice. Two attempts were screened with `signoff sim` at the corners that bear on them, with --samples 0. The design target of the derivation is 63 degrees of differential margin, so that the drawn op-amp's wiring can take a few degrees before the 60 degrees that a revision must keep.

| Attempt | Change | Figures | Kept |
|---|---|---|---|
| 1 | Second stage at 375 uA as the mirror really gives it (the derivation now sizes M3 from the tables at each device's drain voltage, where the ratio gave 389 uA), M3/M4 at 42.9 um and M13/M14 at 103.4 um as the widest placement of least power, Rc of 820 Ohm with its heads (6.07 um) | loop bench: 64.02 deg differential and 74.34 deg common mode at worst (ff_hot), thd at tt: 11.469 mW, trim at ff_hot: 71.04 dB, opamp at ss_cold: 71.12 dB | yes |
| 2 | Attempt 1 with the CMFB sense at 100 kOhm and its bypass at 45 fF (the same 4.5 ns), re-derived to M13/M14 at 91.4 um and M3/M4 at 37.8 um | opamp at ss_cold: 74.53 dB, loop bench: 63.47 deg differential and 61.98 deg common mode at worst (ff_hot), thd at tt: 11.429 mW, trim at ff_hot: 71.00 dB | no |

Attempt 2 gained 3.4 dB of DC gain, but the common-mode margin fell by 12 degrees to 62 degrees, which leaves no room for the layout's parasitics above 60 degrees, and the gain is still 3.5 dB short of the stretch row. The present sense and bypass were kept.

Attempt 1 was then run with 10 mismatch samples at tt (`signoff sim signoff/txfilter.toml thd startup --corner tt --samples 10`). The supply power was 11.29 to 11.74 mW (sigma 0.13 mW), against 11.57 to 12.06 mW before. The output for the static 100 mV input (vout_wcdma_mv) spread from 86.96 to 100.57 mV (sigma 4.9 mV), against 87 to 106 mV and 4.7 mV before, so the wider loads narrowed the range but not yet the sigma. THD was -59.23 dBc at worst and the output common mode 1.387 to 1.408 V.

Every bench was also run at tt, ss_cold and ff_hot without samples (`signoff sim signoff/txfilter.toml trim thd thd_gsm startup opamp --corner tt,ss_cold,ff_hot --samples 0`). Every binding row held: the trimmed cutoff was 3.462, 3.499 and 3.486 MHz, code 1000 gave 3.468 MHz at tt, the dynamic range was 71.91, 73.11 and 71.04 dB, THD -60.05, -60.76 and -59.09 dBc, and the output common mode 1.385 to 1.398 V. The op-amp DC gain at ss_cold stays 71.12 dB against the 78 dB stretch row.

## Drawing the op-amp

The op-amp is drawn by layout/opamp.tcl with the kit's Magic generators (`make layout`), and `signoff run signoff/opamp.toml` judges its DRC, LVS and phase margin. Four problems were met on the way to a clean run.

Magic's bent rppd (the generator's snake option) came back from the GDS as a broken device, 0.5 um wide with both ends on one net and a stray 0.55 um resistor beside it. RCM1 and RCM2 (384 um) and the CMFB sense resistors (115 um) are therefore rows of straight units in series, 8 of 48 um and 4 of 28.75 um, and the schematic shows the same units with their inner nodes.

With the generator's default contact coverage the gate bar of a multi-finger device broke the Metal2 spacing to the source and drain strips. The script draws the strips at 90% coverage (viasrc and viadrn 90). The gate pads of single-finger devices broke the Metal2 minimum area, so the script covers both pads with one Metal2 patch.

Magic writes rppd without the EXTBlock layer (111/0) that the kit's decks expect around a poly resistor. layout/add_extblock.py adds one EXTBlock rectangle 0.18 um beyond each unit's poly, in the same make target.

The generator gives a name only to the first instance of a repeated cell, and Magic refuses to place a copy on top of another. The script places each repeat at a spare spot with getcell and then moves it.

The mirrored pairs sit at mirrored positions about the centre line with the same orientation. Their nets (O1N and O1P, OUTP and OUTN) run on channel trunks at different heights, so the two halves' wiring capacitances differ slightly. Against the schematic, the extracted op-amp moved the worst differential margin at tt from 70.46 to 71.17 degrees and the worst common-mode margin from 73.08 to 69.90 degrees (`signoff sim signoff/txfilter.toml loop --corner tt --samples 0`, with and without --schematic). The common-mode loss was not traced to a net. The wiring of CMFBO and the sense node, which runs the length of the channel, is the likely cause. Both margins stay above 60 degrees at every corner, so the asymmetry and the long CMFB wiring were left as they are.

## Noise check trips on the pair's dummies

The first CI run with the extracted op-amp failed the trim bench at tt and in 13 of 30 mismatch samples: "onoise_n.xdut.xop2.x34.nsg13_hv_pmos has a negative or zero noise density". X34 and X77 of the extracted netlist are the input pair's two dummy fingers, with drain, gate, source and bulk all on TAIL, so their noise is rounding error of either sign. The bench's guard against the negative thermal noise of fully-on switches now skips a device whose density stays below 1e-6 of the output's peak density, and prints how many it skipped (217 of 1003 noise sources at tt, the dummies, off switches and idle devices among them). A device that makes noise is still checked for a negative density.

## CI time with the extracted op-amp

The same CI run took 33 min on 8 cores (189 CPU-minutes), against the 30 min that CI aims at. The extracted op-amp has 87 MOS fingers and 315 wiring capacitors, and the capacitors made the default sparse solver's factorisation about five times slower (thd bench at tt: 14.4 s of factor time against 3.1 s on the schematic, 36.7 s in all against 16.6 s). The thd, thd_gsm, loop and opamp decks now use KLU, which gave the same figures to the last printed digit (thd at tt: -59.79 dBc and 11.337 mW both ways, loop at tt: 71.17 and 69.90 degrees both ways) in 18.3 s instead of 36.7 s, and 49 s instead of 142 s for the loop bench. The trim bench runs its 16-code search and AC responses on a KLU copy of the circuit and its noise on a second, sparse copy, because .noise needs the default solver. It checks that the second copy holds the same mismatch draw by its output offset (0.498 mV in both at tt sample 1), and took 72 s instead of 126 s at tt. The startup bench stays on the default solver. With KLU, the planted power-down fault (op-amps held off) made its transient operating point fail at tt ("timestep too small"), and a crash is no catch, while the default solver's converges and reads 20 us. The next CI run took 20 min 35 s (119 CPU-minutes).

## Op-amp DC gain

The DC gain is the product of two stages, each a transconductance into the conductance at its output. In the differential half circuit CMG and SENSE are AC grounds, so RCM and the CMFB sense resistors load the stage outputs beside the devices' own output conductances. The operating point of the opamp bench at ss_cold on the schematic gives the budget below, with RCM and the sense resistors measured at the corner in a scratch run.

| Stage | gm | Output conductance | Total | Gain |
|---|---|---|---|---|
| First | M1 2.497 mS | M1 9.17 uS, M3 11.89 uS, RCM (108.1 kOhm) 9.25 uS | 30.31 uS | 38.32 dB |
| Second | M13 2.856 mS | M13 24.62 uS, M11 9.08 uS, sense (32.5 kOhm) 30.78 uS | 64.47 uS | 32.93 dB |

The product, 71.25 dB, agrees with the bench's 71.24 dB. The extracted op-amp gives the same figure, because its extraction holds capacitance only. The 78 dB of the stretch row needs 6.8 dB more, a factor of 2.2.

The second stage is the weaker one, and the sense resistors take half of its conductance. Attempt 2 above raised them to 100 kOhm and lost 12 degrees of common-mode margin. The next term is M13's own. M13/M14 at L = 2 um and 206.8 um halved it (12.8 uS) but put four times the gate area on O1N and O1P, and the opamp bench's margin at ss_cold fell from 67 to 37 degrees (scratch run). In the first stage, M3/M4 at L = 2 um and 85.8 um gave 72.8 dB, and M1/M2 stay at 0.5 um for the dynamic range. With no NMOS output conductance at all the gain would still be only about 79.7 dB, so no sizing of the present devices reaches the row with margin to spare.

### Attempt 3: cross-coupled first-stage load, not kept

MX3/MX4, a cross-coupled NMOS pair on O1N and O1P, present a negative conductance to the differential signal and a positive one to the common mode. At 2.2 um by 3 um each cancels 19.5 uS of the 30.3 uS at ss_cold. Past full cancellation the first stage turns bistable, so the pair is sized for about two thirds. Narrow short devices were tried first in scratch runs (0.4 um by 1 um), but their gm per width was 1.5 times M3's and their cancellation fell from 56 % at ss_cold to 34 % at ff_hot. At L = 3 um it stays between 55 and 65 % over the three corners. The pair takes 2.7 uA of each load's 150 uA, so M13/M14 run 2 % below the derivation's current. No other size changed.

Every whole-filter figure below is on the schematic with `--samples 0`, against the present op-amp in the same checkout.

| Figure (bench) | Present tt | ss_cold | ff_hot | Attempt 3 tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| DC gain, dB (opamp) | 69.63 | 71.24 | 67.84 | 77.73 | 80.20 | 74.88 |
| Loaded unity gain, MHz (opamp) | 123.8 | 187.5 | 100.1 | 123.5 | 185.6 | 100.0 |
| Differential margin, deg (loop) | 70.46 | 76.24 | 63.23 | 68.99 | 74.70 | 61.76 |
| Common-mode margin, deg (loop) | 73.08 | 74.48 | 72.04 | 74.51 | 75.92 | 73.26 |
| Power, mW (thd) | 11.337 | 10.134 | 12.572 | 11.227 | 10.033 | 12.455 |
| THD, dBc (thd) | -59.80 | -60.48 | -58.85 | -59.64 | -60.34 | -58.67 |
| Dynamic range, dB (trim) | 72.05 | 73.24 | 71.19 | 71.90 | 73.12 | 70.92 |
| Cutoff after trim, MHz (trim) | 3.461 | 3.499 | 3.486 | 3.493 | 3.528 | 3.424 |
| Trim code (trim) | 8 | 3 | 14 | 8 | 3 | 15 |
| GSM cutoff, kHz (trim) | 404.1 | 408.3 | 407.5 | 404.4 | 408.5 | 396.9 |
| GSM THD, dBc (thd_gsm) | -76.20 | -75.66 | -75.84 | -76.17 | -75.70 | -75.77 |
| Settling after PD, us (startup) | 0.498 | 0.570 | 0.434 | 0.497 | 0.569 | 0.434 |
| Output common mode, V (startup) | 1.393 | 1.388 | 1.398 | 1.396 | 1.391 | 1.402 |

The passband gain rose by 0.13 to 0.19 dB toward 0 dB, and the output noise rose with it by 0.12 to 0.27 dB, which is the loss of dynamic range. At ff_hot the search now picks code 1111, the last code. With 10 mismatch samples, the DC gain was 79.84 to 80.42 dB at ss_cold and 77.42 to 77.94 dB at tt, and the thd bench at tt gave 11.02 to 11.51 mW and -59.29 dBc at worst. The opamp bench at the five crossings of benches/crossings.toml gave 74.44 dB (ss_hot) to 80.44 dB (ff_cold), so the coldest fast corner still keeps the first stage monostable.

The trim bench with 10 samples at ff_hot gave 3.411 to 3.418 MHz and 70.86 to 70.95 dB in seven runs. Samples 2, 4 and 8 failed the operating point of the KLU copy during the code search ("timestep too small", node iref), against sample 2 alone with the present op-amp. In scratch runs of those three decks the default solver converged, with the outputs at 1.394 to 1.401 V and the first-stage outputs within 7 mV of each other. The failure is therefore one of convergence, not a second operating point, but the trim bench must fall back to the default solver before the attempt can pass its mismatch rows.

Attempt 3 was screened on a branch and not kept. It reaches the stretch row on the schematic, but it moves the ff_hot trim to the last code, where a mismatch sample has no code left above it, and it spends the 3 degrees of differential margin that the derivation keeps for the layout (61.76 degrees at ff_hot on the schematic, against 60). Drawing it would also take MX3/MX4 into layout/opamp.tcl, the pair into model/compensation.py, and a fallback to the default solver into the trim bench. The stretch row gates nothing, so the drawn op-amp stays as it is, and the row stands unmet at 71.24 dB (extracted, ss_cold) with its three attempts.

The present op-amp on the schematic also failed the KLU operating point of the trim bench in sample 2 at ff_hot in these runs. CI simulates the extracted op-amp, whose trim runs converge in every sample.

## Poles and zeros of the drawn op-amp

ngspice's pole-zero analysis returned spurious roots on the op-amp, so the opamp_roots bench fits a rational function to op-amp A's open-loop response (benches/rational_fit.py, by Sanathanan-Koerner iteration) and names its roots. A fit of one zero and three poles up to 300 or 500 MHz missed the data by 0.1 to 2.2 dB, and placed the nulling zero up to 4 times too high, or in the right half-plane at ff_hot, because the extracted op-amp has two right-half-plane zeros at 1.4 to 2.1 GHz that turn the phase at the pair by 13 to 18 degrees. Three zeros and four poles over the whole sweep (1 Hz to 10 GHz) match within 0.04 dB and 0.5 degrees at tt, ss_cold and ff_hot, and the extra two zeros and one pole are printed as parasitic. The schematic op-amp, without the wiring, has other roots above 10 GHz, and this order misses its response by 0.26 to 0.59 dB (opamp_roots with --schematic), so the fit is used on the drawn op-amp only.

At the ss_hot crossing (ss MOS, bcs passives, 3.0 V, 85 C) the fit fails, with a zero and a pole at 1.84 and 1.87 GHz that nearly cancel (`signoff sim benches/crossings.toml opamp_roots model --corner ss_hot,ff_cold,ss_bcs,ff_wcs,ff_hot_low --samples 0`). With that check lifted in a trial, the fit found no left-half-plane zero below 1 GHz, so there the nulling zero lands on one of the pair's poles and no pair can be named. The model bench, which takes its op-amp from the same fit, fails there too. The fit runs in a bench of its own (opamp_roots, the same deck as the opamp bench), so that the opamp bench's rows still stand at that crossing.

## Real-number model against transistors

The model bench fits the op-amp and measures the passives at 27 C and 3.3 V, runs the model's 16-code search there, and then runs the model and the transistor filter at that code at the corner's own supply and temperature. At the three corners of CI and the four crossings where the op-amp's pair can be named, the model's WCDMA cutoff lies 0.49 to 1.03% below the transistors', within the 3% of the specification, and its GSM cutoff within 0.15%. At tt, code 0111, halving the step to 25 ps moved both modes' cutoffs by less than 3e-6 of their value, and doubling the settling time and the window moved the gains at 3.5 and 7.2 MHz (WCDMA) and at 400 kHz and 3.2 MHz (GSM) by less than 3e-6 (scratch run of the built model on the make plots run's values). The model measures each cutoff against its DC gain, and the transistor benches against the gain at 10 kHz. In the same scratch run the model's gain at 10 kHz lay 1.2e-5 dB (WCDMA) and 1.7e-4 dB (GSM) below its DC gain, far below what moves a cutoff.

The WCDMA bias was followed at tt, code 0111, with a frequency-domain solution of the model's own network (tests/test_model.py solves it to check the model). The transistor filter gives 3.5902 MHz and 30.39 dB at 7.2 MHz. The same network with ideal op-amps gives 3.5996 MHz and 26.71 dB, and with the model's op-amps 3.5553 MHz and 29.22 dB. The transistor op-amps therefore lower the cutoff by 0.26%, while the model's lower it by 1.23%. The nulling zero, which the model leaves out because its op-amp is the DC gain, the dominant pole and the pair, does not explain the difference: with every root of the fit in the op-amp the cutoff falls further, to 3.5349 MHz. The model drives each network from an ideal source with op-amp A's response, taken with 2 pF and no resistive load, while each op-amp in the filter drives its network from a Miller stage with a finite output impedance. The difference was not traced further.

The model's search picks the code one step below the transistors' at tt and ss_cold (0111 and 0010 against 1000 and 0011), because its cutoffs at 27 C and 3.3 V lie about 1% low as well.

## Derivation against the drawn op-amp

`python3 model/bench_compare.py --bench FOLDER` on a run of the loop, opamp and opamp_roots benches prints the derivation's equation (13) at each corner beside the drawn op-amp's figures (the table is in the datasheet). The currents, the DC gain, the dominant pole and the pair's Q agree within 10% at every corner, and the unity-gain frequency within 7.5%. Three figures differ by more: the pair's frequency and the phase margin at every corner, and the nulling zero at ff_hot.

- The pair lies at 282 to 287 MHz in the derivation and at 239 to 248 MHz in the drawn op-amp, 13 to 17% lower.
- The phase margin of op-amp A is 84.1, 80.8 and 75.2 degrees in the derivation against 74.8, 69.4 and 68.0 degrees drawn. At tt the fitted roots account for the 9.3 degrees: the lower pair takes 5.4 degrees more at the 139 MHz unity-gain frequency, and the drawn op-amp's right-half-plane zeros at 1.7 and 2.1 GHz take 5.4 degrees more than the derivation's at 4.0 and 8.3 GHz, while the lower nulling zero gives back 1.6 degrees.
- The wiring is not the cause. The op-amp's schematic gives 74.0, 67.2 and 67.4 degrees and 143.3, 209.7 and 114.0 MHz (`signoff sim signoff/txfilter.toml opamp --corner tt,ss_cold,ff_hot --schematic`), within 2.2 degrees of the drawn op-amp. The difference lies between equation (13), whose model of the reference's Fig. 3 holds two nodes with Cgs, Cgd and Cdb, and the transistors. The loop model of the same script stamps each device's whole capacitance matrix, the first-stage common-mode resistors and the CMFB sense, and agrees with the loop bench within 1.25 degrees. Equation (13) was not extended.
- The nulling zero at ff_hot is 171 MHz in the derivation and 144 MHz drawn (19%). At ff_hot the drawn pair is two real poles, at 166 and 344 MHz, with the zero between them. Narrower fit bands (1 Hz to 2 or 3 GHz) moved this zero by up to 4%, so the fit does not explain the 19%, which belongs with the difference in the model above.

The margins that the specification holds are those of each op-amp in its filter feedback, where the loop model and the loop bench agree within 1.25 degrees, and the drawn op-amp keeps 63.88 degrees at worst. The derivation was not re-sized for these differences, because the op-amp was frozen and drawn from it.

## DC path from the input pins in power-down

With PD high the op-amps hold their outputs at VSS, but the mode switches stayed closed, so the DAC drove current through the first section into those outputs. The startup bench on the circuit before this fix (`signoff sim signoff/txfilter.toml startup --corner tt --samples 0`) gave 238.2 uA at INP and 221.0 uA at INN in WCDMA, and 31.4 and 28.3 uA in GSM. There were three paths. In WCDMA the input resistors reached the virtual ground through the closed shorts and the feedback resistors led on to the grounded output. In GSM the 20.34 kOhm input segments ran straight to the virtual ground, so the same path remained through the segments. The two 100 kOhm sense resistors joined INP and INN at VCM in both modes.

Fix: the control block gates the mode drives with PD, so WC = NOR(MODE, PD) and GS = MODE AND NOT PD, and both sets of mode switches are open in power-down. PD2 is unchanged. Each GSM input segment of the first section now ends in its own switch at the virtual ground, closed by GS. At 60 um it is 53 Ohm at ss_cold, 0.24% of the 22.5 kOhm GSM input path. The feedback segments need no switch, since nothing reaches them once the input switches are open. The sense opens each resistor with a 2 um switch at its VCM end, where the voltage barely moves, and a 2 um NMOS holds VCM at VSS. Every node keeps a DC path, and the power-down operating point converges without the transient fallback at the three corners. The sense now holds two tgates, so it is no longer listed among the leaf cells of signoff/txfilter.toml, and each deck includes it as a level above them. It gained three ports, wired at the top level as below.

| Port | Connection at the top level |
|---|---|
| VDD | VDD |
| PD | PDO |
| PDB | PDOB |

The startup bench now starts with the filter enabled in GSM, raises PD at 0.5 us, moves MODE to WCDMA at 2 us with PD still high, and releases PD at 4 us. It prints the larger of the two pins' mean currents over the last 0.5 us of each power-down mode (pd_input_gsm_ua, pd_input_wcdma_ua and the worse of them, pd_input_ua), and a row of the project's own holds pd_input_ua below 0.1 uA. MODE changes at 16 and 28 us, so each settling window is 12 us long, which is more than the 10 us limit and the 1 us over which the final value is taken. The bench's settled values are taken over the last 2 us of each window.

The run starts with PD low because of the planted power-down fault. There the op-amps are enabled but unbiased in power-down, and their outputs see only open switches and gates, so an operating point taken in power-down failed ("timestep too small"), and a crash is no catch. A first cut tied every node to ground through 10 TOhm (rshunt), which converged with the 20 um CMFB pair but failed again once the pair was widened (see Output common mode under signal), and which could also hide a floating node of the circuit itself. The operating point with the filter enabled converges without the transient fallback (after ngspice's dynamic gmin stepping) at the three corners, with the fault too, and the fault then reads 12 us at tt, ss_cold and ff_hot and fails the startup row (`signoff sim signoff/txfilter.toml startup --corner tt,ss_cold,ff_hot --samples 0` on a patched copy). The power-down operating point of the circuit without the fault, which the first cut of the bench took at t = 0, converged at the three corners without rshunt.

The startup bench at each corner (`signoff sim signoff/txfilter.toml startup --corner CORNER --samples 0`) gave the figures below, on the filter before the capacitors were re-centred and the CMFB pair widened, and with the first cut of the bench, which took its operating point in power-down. The README gives the figures of the present filter.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Pin current in power-down, GSM, uA | 0.000008 | 0.000002 | 0.001201 |
| Pin current in power-down, WCDMA, uA | 0.000008 | 0.000002 | 0.001201 |
| Supply current in power-down, uA | 10.004 | 10.000 | 10.214 |
| Settling after PD falls, us | 1.007 | 1.245 | 0.807 |
| Settling after MODE goes to GSM, us | 0.006 | 0.005 | 0.006 |
| Settling after MODE returns to WCDMA, us | 0.358 | 0.421 | 0.301 |
| Output common mode, WCDMA, V | 1.3930 | 1.3876 | 1.3978 |
| Output common mode, GSM, V | 1.3942 | 1.3890 | 1.3988 |
| Settled output, WCDMA, mV | 96.09 | 98.15 | 93.47 |

The settling after PD falls has doubled, from 0.499 us at tt and 0.570 us at ss_cold before the fix, because VCM now starts from VSS and charges through the sense's 50 kOhm into 5 pF. The supply current includes the 10 uA reference that the bench forces.

The trim bench at tt (`signoff sim signoff/txfilter.toml trim --corner tt --samples 0`) gave a GSM cutoff of 404.219 kHz against 404.209 kHz before, and a GSM gain at 40 kHz of -0.161 dB against -0.146 dB, which is the GSM switch's 0.2% of the input path. The WCDMA cutoff after trim was 3.4622 MHz against 3.4621 MHz, and the dynamic range stayed at 72.07 dB. In the loop bench at tt the worst margins are 71.17 degrees differential (unchanged) and 69.83 degrees common mode (69.90 before). The first op-amp in GSM lost 2.6 degrees of differential margin (81.92 degrees at code 0000), from the GSM switch's capacitance at its virtual ground, and at ff_hot the worst margins are 63.88 and 68.82 degrees (63.88 and 69.00 before).

## Second harmonic that grows with the trim code

The thd bench ran code 1000 alone, where every part met the THD row, but parts trim to other codes. On scratch copies of the filter with the extracted op-amp and only the thd bench's TRIM sources changed (`signoff sim signoff/txfilter.toml thd --samples 0`), THD at ff_hot was -84.5, -76.2, -60.0, -58.8, -53.8 and -53.2 dBc at codes 0000, 0001, 0111, 1000, 1110 and 1111, and -54.1 dBc at tt at code 1111, against the specification's -55 dBc. ff_hot trims to 1110. The distortion was all second harmonic (HD2 -58.9 dBc and HD3 -84.5 dBc at code 1000 at ff_hot), and mismatch samples moved it by about 1 dB.

The cause was the differential capacitor C1 of both biquads, one array between XA and XB. Every trim switch of that array hung on XB, and every bottom plate and hold switch on XA. The output common mode ripples at twice the tone, and the unequal parasitics of the X nodes turned that ripple into a differential second harmonic, which grew with the capacitance switched in.

Fix: each C1 is two half arrays wired anti-parallel (cu1/2 and wsw/2 each, XA and XB swapped in the second), so both X nodes carry the same switches, plates and hold switches. Each bit keeps its switch RC. The feedback arrays (Cf and C2) are one array a half, from each output to its own virtual ground with the switches on the virtual-ground side, so they were already mirror images. The network reader of the real-number model (model/network.py) now checks that each pair of nets of a section (the inputs, the outputs, the virtual grounds and the X nodes) carries the same devices with the same sizes on the same pins, and tests/test_model.py shows that the single C1 array fails that check.

The thd and thd_gsm benches now run codes 0000 and 1111, which bound every code, and print the worse of the two. After the split, `signoff sim signoff/txfilter.toml thd --corner tt,ff_hot --samples 0` gave -83.9 and -81.3 dBc at tt (codes 0000 and 1111) and -84.6 and -81.6 dBc at ff_hot, with HD2 near -110 dBc. What remains is third harmonic.

## Capacitors re-centred after the split

With the split arrays, the trim bench at ff_hot picked code 1111, the last code (3.5516 MHz at 1110 and 3.4576 MHz at 1111, `signoff sim signoff/txfilter.toml trim --corner ff_hot --samples 0`), while tt still picked 1000 at 3.4746 MHz. The kit's spread is not centred on the code range in capacitance: at 27 C and 3.3 V, ss_cold needs about 23.8 units and ff_hot about 35.4 of the 21 to 36 units that the codes give, when code 1000 (29 units) is centred at tt. Between its neighbours, code 1000 stays the nearest code at tt for a cutoff from 3.442 to 3.470 MHz, and ff_hot keeps 1110 for a tt cutoff at code 1000 below 3.470 MHz, so the window for the unit is 0.8% wide.

Fix: every unit rose by 0.54% (real_pole_net cu 0.5915 pF, biquad_low_q_net 0.6529 and 0.4667 pF, biquad_high_q_net 2.749 and 0.2922 pF), which puts code 1000 at 3.4534 MHz at tt, near the middle of that window. The trim bench at the three corners then picked 1000, 0011 and 1110 with the cutoff after trim at 3.448, 3.479 and 3.483 MHz (`signoff sim signoff/txfilter.toml trim --corner tt,ss_cold,ff_hot --samples 0`). A row of the project's own (trim_spare_code) holds the code between 0001 and 1110 in every corner and sample.

## Passband gain and the dynamic range at the output

The dynamic range was taken as 1.2 Vppd at the DAC's open-circuit voltage against the output noise, but the passband gain was -0.35 dB at tt, -0.16 dB at ss_cold and -0.59 dB at ff_hot (trim bench, gain at 10 kHz, after the split), so the output carried less than 1.2 Vppd. The loss is mostly the DAC's fixed 500 Ohm against the first section's rppd, which the passive corner moves, and the low-Q section's input switch, which is in series with R1 but not with R3.

Fix: the first section's input resistor is 2.09 kOhm (15.93 um) instead of 2.2 kOhm. The trim bench gave +0.002, +0.191 and -0.245 dB at 10 kHz at tt, ss_cold and ff_hot (`signoff sim signoff/txfilter.toml trim --corner tt,ss_cold,ff_hot --samples 0`). The trim bench now takes the output swing as 1.2 Vppd times the gain at 400 kHz at the corner and the picked code, and prints dr_db from it, beside dr_input_db from the DAC's 1.2 Vppd. At ff_hot, for example, the output swing is 1.167 Vppd, and the two figures are 71.19 and 71.43 dB.

## Output common mode under signal

Under the 1.2 Vppd tone the output common mode falls below its static value, and the rows of the specification see only the static value. After the split and the gain centring, the thd bench with 10 samples (`signoff sim signoff/txfilter.toml thd --corner tt,ss_cold,ff_hot --samples 10`) gave a lowest output common mode of 1.3479 V at ss_cold sample 1, and 3 of the 30 samples fell below 1.35 V (1.3479, 1.3490 and 1.3495 V at ss_cold, ff_hot and tt, all sample 1). At tt, nominal, the common mode sat at 1.3938 V static and swung between 1.3640 and 1.3933 V under the tone, a dip of 30 mV that follows the square of the signal. The low-Q section's output dipped 45 mV.

The cause is the class-A second stage. The two sides' NMOS currents add to twice the quiescent current plus a term in the square of the signal current, and only the CMFB loop can answer it. With diode loads on the CMFB amplifier, that loop's gain is the mirror ratio times the CMFB pair's gm/ID times the load current over the output's common-mode conductance, about 4 at DC.

Fix: the CMFB pair M15/M16 is 80 um (8 fingers of 10 um) instead of 20 um, at the same 40 uA tail, which raises its gm/ID and the loop gain about 1.6 times and also halves the pair's offset (four times the area). On the schematic at tt (`--schematic`) the dip fell from 30 to 19 mV, the static common mode rose from 1.3938 to 1.3970 V, and THD moved from -83.3 to -82.5 dBc at code 0000. The worst common-mode margin in the loop bench fell from 73.1 to 67.6 degrees at tt and from 72.1 to 65.6 degrees at ff_hot on the schematic, and to 63.63 degrees at ff_hot with the extracted op-amp (`signoff sim signoff/txfilter.toml opamp opamp_roots loop --corner tt,ss_cold,ff_hot --samples 0`). The layout script takes the new finger count, and the drawn op-amp keeps its area (27,480 um2) with zero DRC errors and an LVS match (`signoff run signoff/opamp.toml --only drawn`). The thd bench with 10 samples then gave 1.3708 to 1.3888 V for the lowest common mode and 1.3872 to 1.4101 V for the highest, and THD -76.4 dBc at worst (ff_hot sample 1). Two rows of the project's own hold both to 1.35 to 1.45 V at every corner and sample.

## Distortion at every code

`make thd-codes` runs the thd_codes bench, one 1.2 Vppd 400 kHz transient for each of the 16 codes in WCDMA mode at the corner's own supply and temperature, at tt and ff_hot with no mismatch samples, and draws doc/thd_code.png. The run after the split arrays and the wider CMFB pair gave the figures below (dBc, THD / HD2 / HD3).

| TRIM | tt | ff_hot |
|---|---|---|
| 0000 | -82.86 / -137.9 / -83.99 | -83.57 / -138.8 / -85.16 |
| 0001 | -82.79 / -137.7 / -83.95 | -83.63 / -138.7 / -85.05 |
| 0010 | -82.66 / -137.4 / -83.90 | -83.53 / -138.6 / -84.92 |
| 0011 | -82.74 / -137.3 / -83.84 | -83.29 / -138.4 / -84.80 |
| 0100 | -82.53 / -137.1 / -83.77 | -83.35 / -138.3 / -84.64 |
| 0101 | -82.62 / -137.1 / -83.68 | -83.10 / -138.2 / -84.50 |
| 0110 | -82.40 / -136.8 / -83.58 | -83.11 / -137.9 / -84.34 |
| 0111 | -82.46 / -136.7 / -83.48 | -82.90 / -137.8 / -84.18 |
| 1000 | -82.22 / -136.4 / -83.34 | -82.83 / -137.5 / -83.98 |
| 1001 | -82.24 / -136.2 / -83.21 | -82.65 / -137.4 / -83.81 |
| 1010 | -82.05 / -135.9 / -83.06 | -82.53 / -137.2 / -83.62 |
| 1011 | -81.88 / -135.7 / -82.90 | -82.38 / -136.9 / -83.43 |
| 1100 | -81.81 / -135.4 / -82.71 | -82.16 / -136.7 / -83.22 |
| 1101 | -81.69 / -135.1 / -82.53 | -82.02 / -136.4 / -83.02 |
| 1110 | -81.51 / -134.8 / -82.33 | -81.90 / -136.2 / -82.80 |
| 1111 | -81.29 / -134.7 / -82.12 | -81.74 / -136.0 / -82.59 |

HD3 and HD2 both grow with every code step, and THD is worst at 1111 at both corners. The inner codes stay 0.22 dB (tt) and 0.16 dB (ff_hot) better than the worse extreme code. THD steps back by up to 0.1 dB between some neighbouring codes, which is the resampling floor of the THD measurement (about -95 dBc with 200 points a period) adding to the ninth-order sum, while HD3 alone never steps back. The run holds no mismatch samples. Under mismatch, HD2 rises to -90 to -77 dBc (thd bench with 10 samples) and was not swept over the codes, so the bound of the two extreme codes is shown for the nominal circuit only.

## CI time with the symmetric arrays

The first CI run with the symmetric arrays took 33 min 9 s (209 CPU-minutes), with other simulations running beside it on the same 8 cores. The startup bench took 107 s a run on average and 244 s at worst (33 runs), the thd bench 73 s a run with its two codes, and the trim bench 135 s a run. The startup bench ran on the default solver with 20 ns steps, because KLU's operating point in power-down had failed with the op-amps held off. Once the bench started with the filter enabled, KLU converged with and without the power-down fault, and 50 ns steps gave the same figures to the last printed digit at ss_cold (1.250 against 1.251 us after PD falls, every other figure equal) in 37 s instead of 208 s. The thd bench settles for four periods instead of eight (-81.0918 dBc at ss_cold code 0000 both ways), and the thd_gsm bench for two instead of four (-95.83 dBc at ss_cold both ways).

The next CI run, with those benches, took 18 min 16 s (122 CPU-minutes, spec check 880 s) and failed its faults check. With the power-down fault applied, KLU's transient stopped at tt as PD fell ("timestep too small", node iref at 4.0015 us), so the startup row gave no value there and the fault was not caught. The default solver carried the fault through at every corner, but took 146 s at ss_cold against 27 s. PD now has 20 ns edges (still through 1 kOhm), and with them KLU runs the fault to 12 us at tt, ss_cold and ff_hot in 26 to 31 s (`signoff sim signoff/txfilter.toml startup --corner tt,ss_cold,ff_hot --samples 0` on a patched copy). Without the fault the slower edge adds 8 to 9 ns to the settling after PD falls (1.041, 1.260 and 0.851 us against 1.033, 1.251 and 0.843 us), and every other figure of the bench is unchanged.

That run took 20 min 31 s (139 CPU-minutes, spec check 1004 s), and the trim bench was then 57% of the spec check's CPU time (136 s a run on average over 33 runs). Timed at tt on its own, its 16-code search took 75 of its 102 s, 4.6 s a code, of which an operating point for each code, run only to print and check the supply and temperature, took about a third. The search now checks them at the first and last code, which set them as every other code does. The search fell to 48 s and the whole run to 76 s, with every printed cutoff, the code and the dynamic range unchanged (`signoff sim signoff/txfilter.toml trim --corner tt --samples 0`, before and after).

The CI run with the shorter search took 15 min 42 s (102 CPU-minutes, spec check 733 s, faults 46 s) on a clean clone with nothing else running, and its figures are those of the README and the datasheet.

## Drawing the trim arrays

The trim arrays are drawn by layout/cap_trim.tcl, one run of Magic for the five cells (`make layout`, about 5 s), and `signoff run signoff/cap_trim.toml` judges their DRC, LVS and step error. The first cut drew every cell with zero DRC errors and an LVS match (`signoff run signoff/cap_trim.toml --only drawn`). Three things were met on the way.

The cap_cmim generator rounds each side to 10 nm, so a unit asked for at 13.905 um came back 13.91 um, and the script's read-back of the generated cell's parameters still saw the request. The schematics and the script now give every side on the 10 nm grid, so the two views agree exactly. A request above 30 um is clamped by the generator with only a line on stderr, and the script stops on it (tried with a 35 um unit, which exits with "has w = 30.0, asked for 35").

The smallest unit (high-Q C2, 13.9 um) is too narrow for the TopVia2 landings of a column with four tracks under the generator's TopMetal1 plate, so the script widens that plate to 14.0 um. TopMetal1 then reaches a few tens of nm past the MIM, which the kit's rules allow.

LVS did not drop the dummy units with both plates on VSS, and matched them one for one with the layout's. The schematics therefore show the ring too (28 dummies in a 6 by 6 cell, 40 single squares in the high-Q half C1 cell, whose units are two squares wide). The extraction is capacitance only, so the resistance of the switches' Metal3 straps, up to about 100 um long on the high-Q half C1's 128-finger PMOS, is not in the netlist.

## Off capacitance of the trim switches

The step row was first written against a unit of C(0000)/21. The first extracted run (`signoff sim signoff/cap_trim.toml cap_step --corner tt,ss_cold,ff_hot`) read 0.76 to 1.49 LSB, far above the 0.25 LSB limit. In units of the drawn MIM square, C(0000) was 21.65 to 22.03 units and bits 2 and 3 added 3.84 to 3.91 and 7.70 to 7.87 units. Magic's netlist of the high-Q half C1 holds 470, 257, 111 and 57 fF from B to the plates of bits 3 to 0, in proportion to each bit's switch. It is the coupling between the interleaved drain and source strips and their Metal3 straps. An open bit's plate is held at A by its hold switch, so this capacitance adds to C(0000) and is lost from the bit's step when the bit closes. The wiring adds 60 to 150 fF from A to B as well.

The array then behaves as one of 22.0 to 23.3 mean steps at code 0000 instead of 21, with binary steps about 3% short, and the unit of C(0000)/21 counts that as a step error that grows with the code. The row now takes the LSB as the mean step, (C(1111) - C(0000))/15, which a bit drawn one unit long or short still moves by 0.44 LSB or more, and reads 0.07 to 0.13 LSB. Each array prints C(0000) in mean steps beside it. The shorter range of the trim is what the re-centring below answers.

## Operating point at code 1000 with Magic's fingers

With Magic's netlist of the arrays, every switch finger by finger (1,340 MOS fingers in the ten arrays), the trim bench stopped at tt at code 1000 ("Transient op failed, timestep too small", 142 s into the run). Alone, the operating point at code 0111 converged in 16 s, and at code 1000 it failed on KLU, converged on the default solver in 43 s, and converged on KLU with gmin at 1e-10 in 15 s. With each switch's parallel fingers merged into one device (`make extract`, 16 devices a cell), KLU converged at every code and the trim bench ran at tt in 91 s, against 101 s with schematic arrays. The merged netlist matches the schematic, which shows each switch as one device with its fingers, and keeps every capacitor of Magic's netlist, so the whole-filter benches simulate it (`extracted` in signoff/txfilter.toml).

## Capacitors re-centred on the drawn arrays

With the landed units and the drawn arrays, code 1000 fell from 3.4535 to 3.3825 MHz at tt (`signoff sim signoff/txfilter.toml trim --corner tt --samples 0`), since the arrays grew by 1.6 to 2.6% at code 1000 (cap_step bench, B to A, with the bottom plates' capacitance at the X nodes). Every unit was first scaled to restore 3.4478 MHz at code 1000. The whole sign-off run then picked 1111 at ff_hot, nominal and in 5 of 10 samples, and 0111 in every tt sample, where the nominal kept 1000 by 7 kHz.

The switches' off capacitance shortens the code range: at 27 C and 3.3 V, 3.5 MHz now falls at code 2.27 at ss_cold, 7.52 at tt and 14.63 at ff_hot (interpolated in 1/fc). That is a span of 12.4 codes, and a part keeps a spare code at each end only while its point lies between codes 0.5 and 14.5. Every unit is now 2.8% larger than in that first step (19.92, 14.72, 17.69, 21.41 and 13.93 um squares), which puts 3.5 MHz at codes 1.65, 6.75 and 13.60. The codes picked are 0010, 0111 and 1110 nominally, and 0010, 0111 and 1101 to 1110 in the samples, so tt now trims to 0111.

## Power-down fault with the drawn arrays

With the drawn arrays, the planted power-down fault was no longer caught: with the op-amps held off, KLU's operating point at tt failed ("Transient op failed, timestep too small", trouble with node iref), and a run with no value does not count as a fail. On the fault's own deck, the default solver and KLU with rshunt at 1e12 converged, and KLU with gmin at 1e-10 did not. The startup bench now sets rshunt to 1e12, 1 TOhm from every node to ground. The fault is caught again (12 us at every corner, CI run), and the shunts add about 16 pA to the input pin current in power-down, 1.4 pA for every node on the pin's side of the open switches (0.022 nA at tt against 0.006 nA before). When the startup bench moved to code 1111, the CI run lost the fault again at tt, the same way. The bench now also sets the first guess of the operating point at 1.4 V on the section outputs, the virtual grounds and VCM (.nodeset). With it the fault reads 12 us at tt, ss_cold and ff_hot, and without the fault every printed figure equals that of the run without the nodeset (`signoff sim signoff/txfilter.toml startup --corner tt,ss_cold,ff_hot --samples 0`, with and without the fault's patch).

## Schematic arrays against drawn arrays

The table compares the filter with the arrays' schematics and with their extracted netlists, at the present units, with no mismatch samples. The schematic figures are from `signoff sim signoff/txfilter.toml trim thd --corner tt,ss_cold,ff_hot --samples 0` on a copy whose configuration leaves out the arrays' layout keys, and the drawn figures from `signoff run signoff/txfilter.toml` on the same circuits. Both simulate the extracted op-amp. Cutoffs are in MHz at 27 C and 3.3 V, the search's conditions.

| TRIM | tt schematic | tt drawn | ss_cold schematic | ss_cold drawn | ff_hot schematic | ff_hot drawn |
|---|---|---|---|---|---|---|
| 0000 | 4.680 | 4.524 | 3.879 | 3.761 | 5.759 | 5.542 |
| 0001 | 4.476 | 4.330 | 3.709 | 3.599 | 5.509 | 5.304 |
| 0010 | 4.288 | 4.152 | 3.552 | 3.450 | 5.277 | 5.085 |
| 0011 | 4.116 | 3.998 | 3.409 | 3.321 | 5.064 | 4.897 |
| 0100 | 3.958 | 3.860 | 3.277 | 3.204 | 4.866 | 4.735 |
| 0101 | 3.812 | 3.716 | 3.156 | 3.084 | 4.684 | 4.564 |
| 0110 | 3.671 | 3.585 | 3.041 | 2.974 | 4.516 | 4.402 |
| 0111 | 3.542 | 3.472 | 2.933 | 2.880 | 4.363 | 4.258 |
| 1000 | 3.423 | 3.358 | 2.833 | 2.785 | 4.214 | 4.124 |
| 1001 | 3.315 | 3.249 | 2.743 | 2.694 | 4.075 | 3.995 |
| 1010 | 3.207 | 3.155 | 2.655 | 2.614 | 3.948 | 3.873 |
| 1011 | 3.107 | 3.063 | 2.572 | 2.539 | 3.828 | 3.765 |
| 1100 | 3.018 | 2.976 | 2.497 | 2.465 | 3.711 | 3.661 |
| 1101 | 2.928 | 2.893 | 2.424 | 2.397 | 3.606 | 3.554 |
| 1110 | 2.845 | 2.814 | 2.354 | 2.331 | 3.505 | 3.465 |
| 1111 | 2.769 | 2.744 | 2.292 | 2.272 | 3.407 | 3.374 |

| Figure | tt schematic | tt drawn | ss_cold schematic | ss_cold drawn | ff_hot schematic | ff_hot drawn |
|---|---|---|---|---|---|---|
| Code picked | 0111 | 0111 | 0010 | 0010 | 1110 | 1110 |
| WCDMA cutoff after trim, MHz | 3.546 | 3.465 | 3.597 | 3.490 | 3.454 | 3.414 |
| GSM cutoff after trim, kHz | 413.9 | 404.3 | 421.7 | 407.1 | 403.7 | 398.7 |
| THD at code 0000, dBc | -82.86 | -82.70 | -81.12 | -81.10 | -83.60 | -83.68 |
| THD at code 1111, dBc | -81.28 | -81.49 | -80.47 | -80.59 | -81.73 | -82.09 |
| Dynamic range at the output, dB | 72.24 | 72.22 | 73.57 | 73.49 | 71.19 | 71.22 |
| WCDMA passband flatness, dB | 0.019 | 0.012 | 0.088 | 0.057 | 0.060 | 0.043 |

The drawn arrays lower the cutoff by 3.0 to 3.8% at code 0000 and by 0.9 to 1.0% at code 1111, because the switches' off capacitance and the wiring are a larger part of a small array. Every corner picks the same code both ways. The cutoff after trim falls 1 to 3%, and the GSM cutoff with it, all well inside their rows. THD at both extreme codes moves by at most 0.36 dB and the dynamic range by at most 0.08 dB.

## Model agreement with the drawn arrays

The real-number model reads the networks and the arrays from their schematics, so it does not see the switches' off capacitance and the wiring of the drawn arrays. Its WCDMA cutoff against the transistors at its own code moved from -1.15, -0.96 and -0.98% (previous CI run, schematic arrays) to +0.94, +1.97 and -0.08% at tt, ss_cold and ff_hot (CI run of the drawn arrays), inside the specification's 3%. The model now picks the same code as the transistors at every corner. Reading the arrays' capacitance from the extracted netlists would take the rest out, and is left for the drawn networks, whose extracted netlists the model will need in the same way.

## CI time with the drawn arrays

`.ci/run` on a clean clone of the commit before the drawn arrays took 18 min 12 s, 108.9 CPU-minutes of user time and 2.3 of system time (`time bash .ci/run`, empty HOME, CI=true). With the drawn arrays, on the same machine, it took 20 min 22 s, 118.4 and 2.5 CPU-minutes, 1.09 times the CPU time. The CI run of the final commit, after the read-through moved the startup bench to code 1111, took 18 min 52 s, 111.1 and 2.9 CPU-minutes, 1.03 times. The whole filter's spec check took 825 s against 880 s, and the trim bench at tt alone took 91 s with the merged arrays against 101 s with the schematic arrays (`signoff sim signoff/txfilter.toml trim --corner tt --samples 0`). The growth is the arrays' own configuration (2.6 min of wall time for DRC, LVS, the step bench at three corners and the two faults, each fault drawing the layout again) and the extraction and finger merge of `make extract`, which take seconds.

## Startup bench at a code that no part picks

The startup bench ran at code 1000, the code that typical parts picked before the arrays were drawn. After the re-centring the three corners pick 0010, 0111 and 1101 to 1110, so its rows were judged at a code that no part uses. On a scratch copy the bench was run at codes 0000, 0111 and 1111 (`signoff sim signoff/txfilter.toml startup --corner tt,ss_cold,ff_hot --samples 0`, once for each code with the deck's TRIM sources changed). Only the settling after MODE returns to WCDMA moves with the code, and it grows with the capacitance: 0.382, 0.477 and 0.584 us at tt, 0.437, 0.549 and 0.672 us at ss_cold, and 0.331, 0.410 and 0.499 us at ff_hot. The settling after PD falls moved by at most 2 ns, the output common mode and the settled output not at all in the printed digits, and the input pin current in power-down by at most 0.4%. The bench now runs at code 1111, which bounds every code that a part picks.


## GSM operating point

In GSM the first and last op-amps run from their GSM bias legs alone, 2.75 uA each, and their nulling resistance rises from 820 Ohm to 2.0 kOhm as XMW opens the parallel branch XRW. The middle op-amp is off, as before. The derivation (`python3 model/compensation.py`, section (d)) searches the bias in 0.25 uA steps of the 10 uA reference, a switched Miller segment of 0 to 8 units of 22.25 um, and the GSM nulling resistance placed with its zero at a ratio of the GSM unity-gain frequency, for the least power that meets three floors: every GSM loop at least 63 degrees at every corner and both extreme codes, gm1 for a GSM dynamic range of 75 dB, and each second stage at 1.2 times its GSM peak load. The second stage binds. At 2.5 uA it carries 97 uA a side against 1.2 times the 88.6 uA that op-amp 3 delivers at code 1111 at ff_hot, and at 2.75 uA it carries 107 uA. The margin needs no segment once Rc is raised (77.7 degrees at worst in the derivation), and the op-amps' noise, 16.4 uV against the 49.5 uV that 75 dB allows, is far from binding. In the CI run of this point the filter draws 2.05 mW in GSM at tt (1.99 to 2.09 mW over the samples, startup bench) against 7.19 mW before, the GSM dynamic range is 77.07 dB at worst (ff_hot), GSM THD -81.08 dBc at worst, the worst GSM loop 77.48 degrees (op-amp 1, code 1111, ff_hot), and the GSM passband gain at 100 kHz -0.19 to -0.32 dB.

## A switched Miller segment, drawn and dropped

The first cut gave the GSM point a second Cc of four 22.25 um units a side, switched in on both plates after a shared Rc, with its plates held near their operating voltages while off. It was drawn and signed off (`signoff run signoff/opamp.toml`, SIGNOFF PASS, the cell 295.4 by 149.2 um against 194.4 by 141.2 um before). Three things were met on the way.

The far plates followed their outputs through 75 kOhm holds, and the near plates were first held on NBIAS, the CMFB tail's gate. The outputs' common mode then reached the CMFB tail through the segment, and every WCDMA common-mode loop showed a resonance near 1 MHz, which the loop bench read as margins of 414 to 425 degrees (`signoff sim` of the loop bench at tt on the schematic, and on the drawn op-amp). A hold diode of the near plates' own removed it, and the common-mode margins came back to within 0.3 degrees of the filter's before the segment (71.48 against 71.27 degrees for op-amp 3 in WCDMA at code 0000 at tt, schematic).

With the segment sharing the 820 Ohm Rc, 1/gm2 at a quarter of the bias rose above Rc at ff_hot, and the nulling zero crossed into the right half-plane near 120 MHz. The loops kept their margin (65.6 degrees for op-amp G at ff_hot in the opamp bench, schematic), but the fit of the GSM op-amp's response then found a pole-zero doublet that no pair names, so the model could not take a GSM op-amp. Rc is now a parallel pair whose switched branch opens in GSM. With 1.3 kOhm in GSM and the segment in, the GSM margins of the drawn op-amp were above 81 degrees at every corner (`signoff run signoff/opamp.toml`).

The derivation, given the GSM Rc as a variable, then placed the zero at the GSM unity-gain frequency with 2.0 kOhm and found the margin met with no segment at all. The segment, its four switches, its holds and the hold diode were removed, so WCDMA sees no off segment at all. The drawn op-amp is back to its width, 194.4 by 145.2 um, 4 um taller than before the GSM operating point for the trunks of the parallel branches, RCW and CLAMP (28,258 um2, `signoff run signoff/opamp.toml`). The GSM margins without the segment are given in the datasheet.

## Fit of the GSM op-amp

The opamp bench runs op-amp G, the twin of op-amp A at the GSM operating point. Its extracted response has the nulling zero at 32 to 56 MHz, the pair near 108 MHz with Q 0.49 to 0.59, two right-half-plane zeros at 0.8 to 1.3 GHz and a far pole at 32 to 37 GHz (CI run). Fitted at A's order up to 10 GHz, the far pole lies beyond four times the band's top at tt and ff_hot and the fit is refused. The bench now sweeps to 20 GHz, A is still fitted up to 10 GHz, and G over the whole sweep, which names its roots at all three corners within 0.07 dB and 0.5 degrees, and at all seven crossings. A fit with 4 zeros and 5 poles names a pole-zero doublet near 0.6 to 0.9 GHz that the data can't place (the CI run's tables, fitted again at both orders and both tops).

## Output clamps and operating points in power-down

The 2 um output pull-downs of every op-amp shared PD, so in power-down the last op-amp held the filter's outputs at 43 to 53 mV and the bench's PGA model at 1.4 V sent 68 uA into each output pin. The pull-downs now have their own port, CLAMP. The first op-amp's are driven by its power-down, since its section's nodes have no other DC path once every mode switch opens, and the middle op-amp's whenever it is off, in GSM and in power-down. The last op-amp's are never driven, so its outputs go high-impedance in power-down and the PGA input keeps its level.

With every node given a DC path, operating points in GSM and in power-down in both modes, at codes 0000 and 1111, converge without the 1 TOhm shunts and the first guess that the startup bench needed, and without ngspice's transient fallback, at every corner. They were first taken in the startup bench, before its transient. Under the planted power-down fault, which swaps each op-amp's PD and PDB, the op-amps' tails have no DC path, and at ss_cold the operating point then failed outright ("Transient op failed, timestep too small", `signoff sim` of the startup bench on a patched copy with the op-amp on its schematic), so the run was void and the fault would not have been caught. With the shunts back, the same run reads 12 us. The operating points now have a bench of their own, dc_points, with no shunts and no first guess, and the startup bench keeps both for its transient. ngspice falls back to a transient when Newton, gmin and source stepping fail, and marks that only with a note in the log, so `benches/dc_points_post.py` counts those notes, and a row of the project's own fails on any. The pin currents in power-down are taken from the same operating points for the inputs and the outputs, and read 0.001 to 2.8 nA over the corners and both codes (CI run). The startup bench still holds the input pins in every mismatch sample, as before.

## CI time with the GSM operating point

`.ci/run` on a clean clone of the commit before the GSM operating point took 22 min 6 s, 129.1 CPU-minutes of user time and 2.5 of system time (`time bash .ci/run`, empty HOME, CI=true, nothing else running). The first green run of the GSM operating point, on the same machine, took 25 min 54 s, 156.6 and 3.0 CPU-minutes, 1.21 times the CPU time. Its whole filter's spec check took 1086 s against 902 s. The operating-point bench ran in every mismatch sample (30 runs of 11 s), the trim bench grew from 108 to 126 s a run with its GSM noise, and the startup and thd benches by 9 and 6 s a run (means over each bench's runs, from its run folders' file times).

The operating-point rows now run at the three corners alone, since mismatch moves neither a node's DC path nor the output leakage of an op-amp that is off, and the input pins keep their sampled row on the startup bench. The trim bench takes the GSM response on its KLU copy before it loads the copy for noise. The figures are unchanged (every other row of the spec table equal to the last digit). The CI run of that commit took 23 min 38 s, 139.3 and 3.1 CPU-minutes, 1.08 times the before.

Two CI runs started side by side on one clone each, to share the machine's state fairly, were both killed: the trim bench takes about 2 GB a run, and sixteen at once exceeded the machine's 23 GB, so the kernel ended some runs and both spec checks failed on "exited with -9". The runs above were made one after the other.

## WCDMA bias by op-amp

Each op-amp now runs its own WCDMA bias: 7.25 uA for the first and middle op-amps and 10.5 uA for the last, against 10 uA each before. The drawn op-amp is unchanged, and the bias block gives each output its own mirror legs. Section (e) of the derivation (`python3 model/compensation.py`) searches each op-amp's bias in 0.25 uA steps with the other two at 10 uA, under three floors of its own at tt, ss_cold and ff_hot and codes 0000 and 1111: every loop of that op-amp at least 63 degrees, its open-loop unity gain with the first section's load at least 80 MHz at tt and 60 MHz at every corner, and its second stage against a margin times its peak load. The dynamic range is then taken with all three at once, and while it falls by more than 0.2 dB at any corner the last op-amp, whose share of the output noise is the largest, gets the next step.

| Op-amp | WCDMA bias, uA | Binding floor | Second stage against its peak load (ff_hot) | Worst loop, deg (derivation) |
|---|---|---|---|---|
| 1 (real pole) | 7.25 | loaded unity gain, 80.9 MHz at tt | 1.08 x 255 uA | 68.08 |
| 2 (low-Q biquad) | 7.25 | loaded unity gain, and the lowered load floor of 0.7 | 0.71 x 385 uA | 93.23 |
| 3 (high-Q biquad) | 10.5 | dynamic range of all three together | 1.42 x 278 uA | 91.07 |

The peak load is the current that each op-amp delivers, a side, for 1.2 Vppd at the output anywhere from 10 kHz to 1.92 MHz, and it is largest at low frequency, where the next section's input resistor and the op-amp's own feedback resistor both hang on the output. The middle op-amp's is 350 uA at tt and 385 uA at ff_hot, so a floor of 1.2 times would need 12.3 uA, more than the 10 uA that it had, at which it already ran at 0.98 times its peak at ff_hot with THD at -78 dBc. The floor is conservative because the CMFB raises both second-stage loads when one side nears cut-off, at twice the tone's frequency, so the class-A stage does not clip at its quiescent current. The derivation therefore lowers the floor to 0.7 for the first two op-amps and keeps 1.2 for the last, which drives the PGA. That is held by the thd bench with 10 mismatch samples at every corner (`signoff sim signoff/txfilter.toml thd --corner tt,ss_cold,ff_hot --samples 10` on the final biases): -73.27 to -69.64 dBc, the worst at ff_hot in sample 10, against -65 dBc, and a row of the project's own (thd_reduced_load_floor) now holds -65 dBc in CI.

Scratch runs on copies of the filter with the extracted op-amp, nominal, with the biases of the first, middle and last op-amp:

| Biases, uA | THD at ff_hot, dBc | Power at ff_hot, mW | Power at tt, mW | Dynamic range tt / ss_cold / ff_hot, dB |
|---|---|---|---|---|
| 10, 10, 10 (before) | -81.88 | 12.61 | 11.39 | 72.21 / 73.49 / 71.21 |
| 7.25, 7.25, 9.75 | -72.05 | 10.56 | 9.52 | 72.05 / 73.37 / 71.00 |
| 7.25, 8.75, 9.75 | -76.75 | 11.06 | | |
| 7.25, 10.25, 9.75 | -79.78 | 11.59 | | |
| 7.25, 7.25, 10.5 (chosen) | -72.32 | 10.84 | 9.77 | 72.11 / 73.42 / 71.08 |

The first trial, 9.75 uA for the last op-amp, lost 0.21 dB of dynamic range at ff_hot, over the 0.2 dB allowed, although the derivation had counted 0.19 dB from noise alone. The passband gain fell too, by 0.08 dB at ff_hot, since the first two op-amps' loop gain fell with their bias. The derivation now adds the fall of the gain at 400 kHz, the transimpedance from the first virtual ground to the output, which gives -0.056, -0.040 and -0.077 dB at tt, ss_cold and ff_hot against -0.056, -0.041 and -0.079 dB on the trim bench. With it the last op-amp rises to 10.5 uA. The derivation's noise part runs above the bench's (0.19 against 0.13 dB at ff_hot for the first trial), so the pick is conservative.

The middle op-amp at 8.75 uA would have kept THD 5 dB further from -65 dBc for 0.5 mW more. It was not taken, since THD at 7.25 uA keeps 4.6 dB to that bar over every sample and corner, and the specification's limit is 10 dB further.

## Fit of the op-amp at the ss_hot crossing

At the ss_hot crossing the nulling zero of op-amp A lies at 127.2 MHz, 4.4% below the lower of its pair's two real poles at 133.0 MHz, and the fit refused every pole-zero pair closer than 5%, so the opamp_roots and model benches failed there. The fit now keeps such a doublet where the data place both roots: it estimates each root's standard error from the fit's sensitivity to it and its residual, and keeps the doublet only if three standard errors of each root lie within 10% (7.1% at ss_hot). `benches/opamp_post.py` names only the nulling zero with a real pole of the pair, prints the doublet, and takes w0 and Q from both real poles as at every other corner, so the model still gets a pair and w0 does not jump between neighbouring corners (sf has the same two roots 6.5% apart). A doublet anywhere else still fails. The nine other corners and crossings fitted to the same figures as before. On noisy synthetic doublets that passed, 94% of the roots lay within three standard errors of the truth and none further than 12%, so the estimate runs optimistic, which the 10% bound allows for.

## CI time with the per-op-amp bias

`.ci/run` on a clean clone of the commit before the per-op-amp bias took 19 min 58 s, 111.8 CPU-minutes of user time and 2.7 of system time (`time bash .ci/run`, empty HOME, CI=true, nothing else running). With each op-amp at its own bias it took 19 min 8 s, 113.3 and 2.9 CPU-minutes, 1.015 times the CPU time, on the same machine (clean clone of commit 915321b). The opamp bench simulates two more op-amps and the model bench fits four op-amps instead of two, and the derivation's new section takes a few seconds of the 46 s that the sizes test spends in the derivation. The whole filter's spec check took 798 s against 790 s. Later the same day commit f244ccc ( the same circuits with four more unit tests and the documents) took 22 min 50 s and 135.1 and 3.7 CPU-minutes, and the commit before, run again right after it, 23 min 23 s and 135.5 and 3.6 CPU-minutes: 0.998 times. Both spec checks took about 950 s, against 790 to 800 s in the morning pair, so the machine itself had slowed by about a fifth. An earlier run of the commit before, made at another time, took 129.3 CPU-minutes. Only runs made one after the other are compared.

## Distortion near 1 MHz

The thd bench's 400 kHz tone leaves its third harmonic at 1.2 MHz, inside the band but far below the cutoff. A tone near 1 MHz puts its third harmonic near 3 MHz, where the high-Q section still passes it, and there the class-A second stages limit. With op-amp biases of 7.25, 7.25 and 10.5 uA, THD at ff_hot, nominal, was -61.10 dBc at 1 MHz (code 1111) against -72.32 dBc at 400 kHz, all of it third harmonic. Raising the first op-amp's bias does not help, and raising the middle one's does.

The thd bench therefore runs a second tone of the same 1.2 Vppd at 1 MHz, at codes 0000 and 1111, after the 400 kHz runs, and prints thd_1m_dbc (the worse code), each code's THD, HD2 and HD3 at 1 MHz and hd3_1m_dbc. A row of the project's own (thd_1mhz) holds thd_1m_dbc at -65 dBc or below at tt, ss_cold and ff_hot in every one of 10 mismatch samples. The 1 MHz runs settle for three periods and measure four, at 100 points a period. One run at ff_hot, nominal, with both transients in the deck gave -62.35 and -61.11 dBc at codes 0000 and 1111, against -62.51 and -61.09 dBc with 20 periods to settle and 400 points a period.

The middle op-amp's bias was first raised in 0.25 uA steps, with the networks on their schematics and the other two op-amps at 7.25 and 10.5 uA. The first three lines are nominal runs (`signoff sim signoff/txfilter.toml thd --corner tt,ss_cold,ff_hot --samples 0` on scratch copies), and the others hold 10 mismatch samples (`--samples 10`). Each THD figure gives the worse code, and the sample for the runs with samples.

| Biases, uA | Networks | THD at 1 MHz, tt, dBc | ss_cold, dBc | ff_hot, dBc | THD at 1.2 MHz, ff_hot, dBc | Power at tt, worst, mW |
|---|---|---|---|---|---|---|
| 7.25, 7.25, 10.5 (nominal) | schematic | -63.31 (0000) | -64.28 (0000) | -61.10 (1111) | | 9.770 |
| 7.25, 9.25, 10.5 (nominal) | schematic | -68.89 (0000) | -69.17 (0000) | -66.48 (1111) | | 10.393 |
| 7.25, 10, 10.5 (nominal) | schematic | -69.74 (1111) | -70.42 (0000) | -67.71 (1111) | | 10.635 |
| 7.25, 9.0, 10.5 | schematic | -67.23 (1111, sample 8) | -67.91 (0000, sample 9) | -65.00 (1111, sample 8) | | 10.482 (sample 4) |
| 7.25, 9.25, 10.5 | schematic | -67.56 (1111, sample 8) | -68.38 (0000, sample 9) | -65.46 (1111, sample 8) | -64.81 (0000, sample 9) | 10.564 (sample 4) |
| 7.25, 9.5, 10.5 | schematic | | | | -65.36 (0000, sample 9) | |
| 7.25, 9.5, 9.5 | drawn | -67.12 | -67.83 | -64.97 (sample 8) | -64.39 (sample 8) | 10.421 |
| 7.25, 9.5, 10.5 | drawn | | | -66.46 (sample 8) | -65.45 (sample 8) | |

`make thd-band` (THD against the tone at each corner's trimmed code) showed that THD across the band peaks at 1.2 MHz rather than at 1 MHz, by 0.5 to 1 dB. The 1.2 MHz figures come from the thd bench with its second tone moved to 1.2 MHz on scratch copies, at ff_hot with 10 samples. So the row at 1 MHz alone does not bound the band, and each op-amp's bias is set so that the 1.2 MHz tone holds -65 dBc too. The middle op-amp needs 9.5 uA for that, 0.25 uA more than the 1 MHz row alone.

With the middle op-amp at 9.5 uA its lower noise let the derivation's dynamic-range floor bring the last op-amp down to 9.5 uA. The drawn networks and the last op-amp at 9.5 uA then read -64.97 dBc at 1 MHz in the worst ff_hot sample, so the last op-amp's second stage matters at the band's top as well: at 10.5 uA the same sample reads -66.46 dBc at 1 MHz and -65.45 dBc at 1.2 MHz. The derivation's second-stage floors now come from these runs (section (e), `model/wcdma_bias.py`): 0.92 times the peak load for the middle op-amp and 1.4 times for the last, which gives 9.5 and 10.5 uA. The first op-amp keeps 0.7, because its loaded unity gain binds at 7.25 uA, and raising it left THD at 1 MHz unchanged (-61.8 dBc at 10 uA in the nominal ff_hot run with the middle op-amp at 7.25 uA).

## Drawing the networks

The three section networks are drawn by layout/networks.tcl, one Magic run a cell (`make layout`, about 14 s for the three), with the drawn arrays read from their GDS and placed as subcells. Each cell is mirrored about its vertical axis, the P half on the left and the N half on the right. The arrays sit in the top row, the resistor rows and T-gates in the bottom row, and the nets run on Metal3 trunks in the channel between them. Every resistor is a row of straight 2 um rppd units in series with a dummy unit at each end, shorted and tied to VSS so that LVS drops it, and each T-gate sits at the end of its resistor that barely moves. The two half arrays of each biquad's C1 are mirror images. Each of them reaches both X nodes, so the XA and XB trunks run the full width one pitch apart, the one place where the halves differ.

The schematics now show every drawn unit and every switch device as its own instance. A row of n units carries n - 1 extra pairs of rppd heads (rzspec/w, 17.5 Ohm an end at 2 um), so each unit is shortened to hold the row's total. The first section's GSM segments are eight units of 19.41 um, the high-Q GSM R3 eight of 18.73 um, and its GSM input and R2 segments two of 20.63 and 15.60 um. The totals moved by -0.015% to +0.034% at tt (ngspice against the single bars). Every other resistor is one unit at its former length.

Two things were met on the way. A second `gds write` in one run of Magic left pSD out of the rppd cells that the first one had written, which broke LVS, so the script draws the cell that NETWORK names and `make layout` runs it once a cell. The model's network reader took each mode switch as one tgate instance and refused the two bare devices, so it now pairs each switch NMOS with the PMOS beside it (same nets, complement drive, twice the width) and reads the pair as one switch of the NMOS width; a PMOS of the wrong width or drive, or one without its NMOS, fails (tests/test_model.py).

| Cell | Size, um | Area, um2 | MOS fingers extracted, merged | rppd units with dummies | MIM squares |
|---|---|---|---|---|---|
| real_pole_net | 401.92 x 263.36 | 105,850 | 400, 44 | 52 | 128 |
| biquad_low_q_net | 684.90 x 243.52 | 166,787 | 386, 68 | 18 | 256 |
| biquad_high_q_net | 1061.32 x 279.28 | 296,405 | 1418, 80 | 54 | 352 |

The areas are from `signoff run signoff/networks.toml`, and the counts from Magic's netlists before and after layout/merge_fingers.py (`make extract`).

## MIM area of the filter

The kit's recommended rule MIM.gR allows 174,800 um2 of MIM on a chip. signoff's DRC lays the three networks side by side and flags the sum, 246,099 um2, on every MIM of the three cells. Each network alone passes (`signoff run` with one cell listed), and with the three op-amps the filter holds 258,580 um2. The arrays' dummy rings are 28 of every 64 squares, so the active MIM is about 138,000 um2. The rule is a recommendation for the chip, and the filter alone is over it, so the item stands in signoff/pending and the networks' configuration ends OPEN on it. The choice between smaller dummy rings (shared between neighbouring arrays, or only on the long sides) and a waiver by the chip that places the filter belongs with the assembled core.

## Passive ratios of the drawn networks

Neither a Q measured with the op-amp around a network nor the passband flatness sees the network's layout: the wiring on node X is 0.02% of the high-Q C1, and a GSM R3 segment one unit short in both views moves R3/R2 by about 12% but the GSM flatness by only 0.007 dB. The networks' own bench (benches/network_ratios.py) therefore measures the ratios of like devices that set each section's pole and Q on the extracted networks alone, with every signal port and each biquad's XA and XB on a source at 1.4 V. XA and XB are added to the extracted subcircuit's ports in the run's copy of the netlist. A resistor is the change of the DC current at one end when the other end steps by 0.1 V, every other node held, and a capacitor is the imaginary part of the AC current at 1 MHz. No resistor joins the two nodes of a capacitor except Rf across Cf, which adds to the real part only. All three networks and both halves are measured at once, because they share no DC path: one pair of operating points gives every resistor of a mode, and one AC run every capacitor of a half. The bench first ran one pair of operating points an element, which took 2 minutes a corner on the extracted netlists. It now takes about 9 s on KLU.

Each row holds a ratio within 2% of its value with the networks on their schematics and the drawn arrays, as the sections were tuned, at code 1000. Each ratio is the mean of the P and N halves, and a row of its own holds every element's P half within 2% of its N half. The planted fault draws the high-Q GSM R3 segment seven units long in the script and the schematic alike: LVS matches, and hq_r3_r2_gsm reads 3.350 at every corner against 3.8047 (-11.9%), so the row fails (`signoff run signoff/networks.toml`).

## Schematic networks against drawn networks

The table compares the filter with the networks on their schematics (drawn arrays inside, as before the networks were drawn) and with their extracted netlists, at the final bias (7.25, 9.5 and 10.5 uA), with no mismatch samples. The schematic figures are from `signoff sim signoff/txfilter.toml trim thd loop --corner tt,ss_cold,ff_hot --samples 0` on a copy whose configuration leaves out the networks' layout keys and lists the arrays with theirs. The drawn figures are from the CI run of the same circuits.

| Figure | tt schematic | tt drawn | ss_cold schematic | ss_cold drawn | ff_hot schematic | ff_hot drawn |
|---|---|---|---|---|---|---|
| Code picked at 27 C and 3.3 V | 0111 | 0111 | 0010 | 0010 | 1110 | 1101 |
| WCDMA cutoff after trim, MHz | 3.465 | 3.449 | 3.489 | 3.469 | 3.416 | 3.493 |
| WCDMA cutoff at code 1000, MHz | 3.358 | 3.344 | 2.784 | 2.774 | 4.126 | 4.105 |
| WCDMA passband flatness, dB | 0.041 | 0.068 | 0.086 | 0.115 | 0.020 | 0.012 |
| GSM cutoff, kHz | 401.6 | 397.8 | 404.8 | 400.5 | 395.2 | 402.0 |
| THD at 400 kHz, code 0000 / 1111, dBc | -79.37 / -78.68 | -79.37 / -78.89 | -78.33 / -78.24 | -78.18 / -78.28 | -79.75 / -78.85 | -79.78 / -79.19 |
| THD at 1 MHz, code 0000 / 1111, dBc | -69.64 / -68.39 | -69.58 / -69.58 | -69.74 / -71.22 | -69.75 / -72.54 | -69.35 / -66.30 | -69.17 / -67.23 |
| Dynamic range, dB | 72.19 | 72.24 | 73.48 | 73.53 | 71.18 | 71.29 |
| Worst differential / common-mode loop, deg | 73.26 / 69.74 | 73.35 / 69.54 | 78.61 / 70.85 | 78.71 / 70.68 | 68.67 / 68.80 | 68.70 / 68.57 |

The networks' wiring adds 0.2 to 0.6% to the capacitance at code 1000, so the cutoff at that code falls by 0.4 to 0.5% and ff_hot picks one code lower. Every code still keeps a spare code at each end (ss_cold samples pick 0001 or 0010, ff_hot samples 1101 or 1110, CI run), so the units were not re-centred. The passive ratios of each network in both views are in the datasheet (Networks); the largest difference is 0.51%, Cf against the high-Q C2 at ff_hot.

## CI time with the drawn networks

`.ci/run` on a clean clone of the commit before the drawn networks (b81c8d2) took 38 min 3 s, 141.6 CPU-minutes of user time and 3.3 of system time, 144.9 in all (`time bash .ci/run`, empty HOME, CI=true). Other simulations ran beside it on the same machine for most of that run, so its wall time is not comparable and its CPU time reads somewhat high. The first run with the drawn networks and the 1 MHz rows (commit 2fbe0c2) failed: the trim bench's noise copy, on the default solver, found no operating point in one tt sample ("singular matrix" on nodes of the extracted resistor rows, then gmin and source stepping failed), and its transient fallback had not finished after 30 minutes. Every fixture netlist now carries rshunt=1e12, with which the same sample's operating point converged by Newton in 2.2 s, and the search steps the TRIM sources in place instead of resetting the circuit for each code, which took the trim bench from 123 s to 98 s with every printed figure unchanged (same sample, run by hand). The next run (commit bd502bc), alone on the machine, was green in 33 min 39 s, 173.8 CPU-minutes of user time and 4.3 of system time, 178.1 in all: 1.23 times the run before. The wall time is over the 30 minutes that CI aims at on 8 cores. The 1 MHz runs add about 48 s to each of the thd bench's 33 runs, the networks' configuration about 5 minutes of wall time, and the extracted networks about 14% to each trim run (scratch profile of one tt sample, 123 s against 108 s with the networks on their schematics). The commit before was not run again alone, so the ratio rests on a before figure taken beside other work, and the pair is in signoff/pending.
