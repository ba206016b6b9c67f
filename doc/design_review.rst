Design review
=============

The plan of the filter was reviewed before any circuit was designed, by reviewers who worked concrete cases through it by hand. Each finding below was fixed in the plan and is now covered by a bench, a test or a run. A second reading of the plan later added case 10, and a review of the first transistor-level filter added cases 11 to 17. The figures of cases 1 to 10 are schematic figures from the CI run of the first transistor-level filter, before the op-amp was revised and drawn. The figures of cases 11 to 17 are from the CI run of ``signoff run`` on both configurations on 2026-12-23 with the drawn op-amp's extracted netlist in every op-amp, unless the entry names another run. A review of the drawn op-amp and the real-number model added cases 18 to 23, whose figures are from the CI run of the symmetric trim arrays, also on 2026-12-23 and with the extracted op-amp, unless the entry names another run. A reading of the plan for the drawn trim arrays added cases 24 to 27, whose figures are from the CI run of the drawn arrays on 2026-12-24, unless the entry names another run. A review of the plan for power by mode added cases 28 to 30, whose figures are from the CI run of the GSM operating point on 2026-12-24, unless the entry names another run. A review of the drawn arrays and of power by section and by mode added cases 34 to 39, whose figures are from the CI run of the drawn networks on 2026-12-24, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 24 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and what it showed
   * - 1
     - serious
     - Noise. With every resistor taken at unity noise gain the plan promised 73 dB, but in an equal-resistor MFB biquad the X-to-virtual-ground resistor and the op-amp reach the output with a gain near 9 in the Q 1.618 section. At 6 kOhm and 10 nV/rtHz the output noise is 225 uV, 65.5 dB.
     - Section impedances of 2.7, 2.7 and 1.5 kOhm and a 4 nV/rtHz op-amp. The circuit then needed more (see the design notes): lower X-to-virtual-ground resistors, the high-Q section at 1.3 kOhm, and gm1 at 2.25 mS.
     - trim bench, dr_db with each block's share: 71.95 dB at tt, 73.14 dB at ss_cold, 71.09 dB at ff_hot. At ff_hot the high-Q network carries 31% of the noise power and its op-amp 33%. ``tests/test_measure.py`` integrates an RC's noise to (kT/C)^0.5 within 2%.
   * - 2
     - serious
     - Power. With the lower impedances the peak load currents are 222, 311 and 215 uA, and a second stage at twice the peak gives 13.8 mW against 12 mW.
     - Second stage at 380 uA a side, one op-amp design for all sections.
     - thd bench: 11.78 mW at tt, and THD of -60.67, -61.35 and -59.70 dBc at tt, ss_cold and ff_hot. The low-Q op-amp's peak load is now about 342 uA (1.11 times), and THD holds.
   * - 3
     - serious
     - GSM cutoff. With no switch in the WCDMA input resistor of the high-Q section, both input paths conduct in GSM, Q falls to 0.7 and the cutoff to about 320 kHz.
     - Each input path has its own series T-gate at node X, and the low-Q section's input resistor is opened in GSM.
     - trim bench: gsm_fc_khz 404.1, 408.3 and 407.5 kHz, and the GSM gain at 40 kHz -0.15, -0.13 and -0.18 dB.
   * - 4
     - serious
     - Phase margin at ff_hot. Rc and Cc fall with the passive corner while gm falls less, so the nulling zero moves up and a design with 60 degrees at tt reaches about 53 degrees.
     - Compensation designed over Rc Cc at bcs and wcs, 85 C, both extreme codes and each section's feedback factor.
     - loop bench at codes 0000 and 1111: worst differential margin 73.0, 78.6 and 65.4 degrees at tt, ss_cold and ff_hot. ``make crossings`` at ss MOS, bcs passives, 3.0 V and 85 C: 64.0 degrees.
   * - 5
     - minor
     - In GSM the idle op-amp's loop never crosses 0 dB, its measure fails and voids the run.
     - Three loops in WCDMA, two in GSM. The idle op-amp sits on its own supply source in the loop bench.
     - loop bench prints all ten loops' margins at every corner with no failed measure, and the idle op-amp's supply current.
   * - 6
     - minor
     - The op-amps' bandwidth error lowers the WCDMA cutoff by 3 to 7%, and GSM inherits the correction and lands high.
     - Each section's capacitors set from its own transistor-level response, GSM segments re-derived to centre GSM at the WCDMA code.
     - trim bench: 3.466 MHz at code 1000 at tt, and the chosen codes 1000, 0011 and 1110 at tt, ss_cold and ff_hot, the same for every mismatch sample. No corner picks 0000 or 1111.
   * - 7
     - minor
     - Measured with the filter's load, the DC gain is near 60 dB, so the 78 dB stretch row can't be met that way.
     - DC gain is measured with 2 pF and the op-amp's own sense, and the loaded gain is printed apart.
     - opamp bench at ss_cold: 71.08 dB unloaded, 54.6 dB loaded. The stretch row is missed and gates nothing.
   * - 8
     - minor
     - The reference derivation assumes a capacitive load and a large gm2 R2. Here gm2 R2 is about 5, so its approximate Cc misses the unity-gain target.
     - The script evaluates the reference's equation (13) exactly with the real load and treats both floors as constraints.
     - ``model/bench_compare.py`` on the ``make plots`` run (extracted op-amp, 2 pF and its own CMFB sense), at tt, ss_cold and ff_hot: the stage currents, DC gain, dominant pole and the pair's Q agree within 10%, and the unity-gain frequency within 7.5%. The pair lies 13 to 17% lower in the drawn op-amp (248 against 284 MHz at tt), the nulling zero at ff_hot 19% lower, and op-amp A's margin 7 to 11 degrees lower (74.8 against 84.1 degrees at tt). The schematic op-amp's margins lie within 2.2 degrees of the drawn op-amp's, so the design notes place the difference in equation (13)'s two-node model, and account for the tt margin from the roots that the opamp_roots bench fits. In the filter loops the script models the networks as built and agrees with the loop bench within 1.25 degrees (case 17).
   * - 9
     - minor
     - Node X swings 45% of the output in GSM in the high-Q section, so its GSM input switch carries the whole signal.
     - That switch is 80 um, 46 Ohm at ss_cold at the top of the swing, 0.85% of its 5.4 kOhm resistor. The WCDMA switches are sized to stay below 1% of their resistors at ss_cold.
     - thd_gsm bench, 1.2 Vppd at 100 kHz in GSM, a row of the project's own: -76.95, -76.10 and -76.73 dBc at tt, ss_cold and ff_hot.
   * - 10
     - serious
     - Start-up rows pass with dead op-amps. With the DAC at its common mode the differential output is 0 V whether or not the op-amps run, and the resistors hold the outputs near 1.4 V, so settle_us and both common-mode rows would pass.
     - The startup bench holds a static 100 mV differential input and requires the output within 10 mV of +100 mV (the 0 dB value, sign included) after PD falls and after each MODE change. An output that never settles is reported as the whole window.
     - startup bench: 0.628, 0.561 and 0.565 us after PD falls, and both mode changes below 0.6 us, which are now rows of the project's own. The planted fault ``tests/faults/opamp_power_down_swapped.patch`` keeps the op-amps off, and the bench then reports 20 us and an output common mode near 0 V.
   * - 11
     - serious
     - Start-up settling was measured against the ideal 0 dB value (100 mV), so corner gain and offset read as an output that never settles. At ff_hot, 4 of 10 mismatch samples settled at 87.2 to 89.4 mV and were reported as 20 us.
     - The differential output settles to the window's own final value (the mean over its last microsecond, which must itself stay within 10 mV). That final value is judged apart against 100 +- 40 mV, which corner gain and offset can't reach but a dead op-amp (0 V) or a swapped sign can, and a row of the project's own (settled_output) holds it at every corner and sample.
     - ``signoff sim signoff/txfilter.toml startup --corner ff_hot --samples 10`` on the schematic: settle_us 0.431 to 0.436 us in every sample. CI: settle_us 0.434 to 0.573 us over every corner and sample, settled output 86.5 to 103.2 mV. The power-down fault (op-amps held off) still reads 20 us and fails the startup row. ``tests/test_startup.py`` checks a 93 mV output, a dead and a reversed output, a ramp and a common mode out of band.
   * - 12
     - serious
     - Power at tt was 11.78 mW against 12 mW, and over 10 tt mismatch samples it spanned 11.57 to 12.06 mW.
     - The revised op-amp sets its second stage at the 375 uA that the mirror really gives, where the old ratio gave 389 uA. A row of the project's own (power_every_sample) holds every tt sample.
     - thd bench at tt: 11.337 mW nominal, 11.14 to 11.61 mW over 10 samples (sigma 0.13 mW).
   * - 13
     - minor
     - Output offset under mismatch, about 4.7 mV of sigma in the 100 mV step, a carrier-leakage term for a transmit path.
     - The trim bench prints the output offset with the DAC at its common mode (output_offset_mv, gsm_output_offset_mv). The first-stage loads were widened from 34.1 to 42.9 um in the revision. Longer loads, which would cut the offset further, would move the second-stage mirror and the non-dominant pole and were not tried.
     - trim bench, WCDMA: -7.36 to +5.22 mV over the 30 samples of the three corners, sigma 3.1 to 3.4 mV at each corner. GSM: sigma 2.3 to 2.5 mV.
   * - 14
     - minor
     - The crossings omitted fast and hot at low supply (ff MOS, bcs passives, 85 C, 3.0 V).
     - ff_hot_low is the fifth crossing of ``make crossings``, and all five were run with the extracted op-amp.
     - ``make crossings``: every applicable row met at every crossing (see the corner crossings). At ff_hot_low THD -58.20 dBc, DR 71.14 dB, differential margin 63.70 degrees. The tightest margin is 62.51 degrees at ss_hot.
   * - 15
     - minor
     - THD and the output common mode depend on matching, but only the cutoff row had mismatch samples.
     - THD and both common-mode rows carry 10 samples at every corner.
     - CI: THD -57.90 dBc at worst (ff_hot sample 2), output common mode 1.3797 to 1.4124 V.
   * - 16
     - serious
     - Once the op-amp's layout is used, a patch to its schematic reaches no whole-filter bench, so the nulling-resistor fault could not be caught there.
     - The fault moved into the layout script (``tests/faults/miller_caps_bypass_nulling_resistors.patch`` wires the Miller capacitors straight to the first-stage outputs), in the op-amp's own configuration with ``build = "make layout"``.
     - faults check of ``signoff/opamp.toml``: caught by LVS. The extraction then no longer matches the schematic, so signoff writes no netlist to simulate.
   * - 17
     - serious
     - Sizing the op-amp from a corrected loop model after drawing it would have forced a redraw, and the old model gave Cc 2.36 to 2.42 pF against the 2.97 pF in the circuit.
     - The derivation's loop model was brought to the networks as built (admittances measured by ngspice at each corner, both modes, both extreme codes) before the op-amp was frozen, and the op-amp was re-derived and then drawn.
     - ``python3 model/bench_compare.py --bench`` on the CI loop bench output: every one of the 30 loop margins within 1.25 degrees of the extracted bench (0.68 degrees against the schematic). Worst differential margin 63.88 degrees, common mode 69.00 degrees, both at ff_hot.
   * - 18
     - serious
     - THD depends on the trim code, and the thd bench ran code 1000 alone. At ff_hot the filter trims to 1110, where THD was -53.8 dBc (-53.2 dBc at 1111, -54.1 dBc at tt at 1111), all second harmonic. Every trim switch of each biquad's C1 hung on XB and every bottom plate and hold switch on XA, so the output common-mode ripple at twice the tone came back as a differential second harmonic that grew with the code.
     - Each C1 is two half arrays wired anti-parallel, so both X nodes carry the same switches, plates and hold switches. The network reader checks that both halves of every section carry the same devices on each pair of nets. The thd and thd_gsm benches run codes 0000 and 1111 and print the worse. The capacitors were re-centred (every unit 0.54% larger), because ff_hot then picked the last code, and a row of the project's own (trim_spare_code) keeps a spare code at each end.
     - thd bench with 10 samples: -81.29, -80.48 and -81.74 dBc nominal at tt, ss_cold and ff_hot, -75.98 dBc at worst (ff_hot sample 1, code 1111), HD2 -134 to -136 dBc nominal and -76.8 dBc at worst in a sample. ``make thd-codes`` at tt and ff_hot shows THD growing with the code, so the two extreme codes bound the rest (design notes). Codes picked: 1000, 0011 (0010 in samples 6 to 8) and 1110. ``tests/test_model.py`` shows that one C1 array fails the reader's mirror check.
   * - 19
     - serious
     - The dynamic range was 1.2 Vppd at the DAC's open-circuit voltage against the output noise, but the passband gain was -0.35 dB (tt) to -0.58 dB (ff_hot), so the output carried less.
     - The trim bench takes the output swing as 1.2 Vppd times the gain at 400 kHz at the corner and the picked code. The first section's input resistor is 2.09 kOhm, which centres the passband gain on 0 dB at tt.
     - trim bench: gain at 10 kHz +0.002, +0.191 and -0.244 dB at tt, ss_cold and ff_hot, dynamic range at the output 72.15, 73.45 and 71.19 dB (71.10 dB at worst in a sample). Output-referred, the previous CI run gave about 71.72, 73.10 and 70.63 dB (its 72.07, 73.27 and 71.21 dB plus its passband gain at 400 kHz of -0.35, -0.17 and -0.58 dB).
   * - 20
     - moderate
     - In power-down the op-amps pull their outputs to VSS while the WCDMA switches stayed closed, so the DAC drove 238 and 221 uA into the filter at tt (31 and 28 uA in GSM through the first section's segments), and the supply current in power-down did not show it.
     - The mode drives are gated by PD, each GSM input segment of the first section has its own switch at the virtual ground, and the input common-mode sense is opened in power-down with VCM held at VSS. The startup bench prints the input pin current in power-down in both modes, held below 0.1 uA by a row of the project's own.
     - startup bench with 10 samples: at most 1.37 nA (ff_hot sample 2), and 0.006 nA at tt. The settling after PD falls rose to 1.04, 1.26 and 0.85 us, because VCM now charges from VSS.
   * - 21
     - minor
     - Under the 1.2 Vppd tone the output common mode fell 13 to 20 mV below its static value. After the gain centring, 3 of 30 samples fell below 1.35 V (1.3479 V at ss_cold sample 1).
     - The CMFB pair is 80 um instead of 20 um, which raises the common-mode loop gain against the second stage's square-law current and halves the dip (30 to 19 mV at tt on the schematic). The thd bench prints the lowest and highest common mode over its measured periods, held to 1.35 to 1.45 V by two rows of the project's own. The drawn op-amp takes the new finger count and still signs off.
     - thd bench with 10 samples: 1.3735 to 1.4036 V over every corner and sample. Common-mode margin 65.40, 67.58 and 63.63 degrees (loop bench), against 69.90, 70.98 and 69.00 before. ``signoff run signoff/opamp.toml``: zero DRC errors and an LVS match.
   * - 22
     - minor
     - No run covered the skewed MOS corners.
     - sf (85 C, 3.0 V, bcs) and fs (-40 C, 3.6 V, wcs) join ``make crossings``.
     - ``make crossings`` at all seven crossings, recorded in the corner crossings: differential margin 62.47 degrees at sf and 62.51 at ss_hot, common-mode margin 62.98 degrees at ss_bcs, THD -73.88 dBc at fs (code 1111), every applicable row met. The op-amp fit names no pair at ss_hot and sf, so the opamp_roots and model benches fail there, which the record lists.
   * - 23
     - minor
     - CI took 20 min 12 s, and the startup bench was about 40% of the spec check's CPU time. The next work adds extracted arrays to every bench.
     - The startup bench's windows are 12 us, longer than the 10 us limit and the 1 us over which the final value is taken, and the bench starts enabled and runs on KLU. The thd benches settle for four periods (two in GSM). ``tests/test_startup.py`` feeds a dead output at the new timing and expects more than 10 us. The power-down fault still fails the startup row.
     - CI run on a clean clone: 15 min 42 s (102 CPU-minutes), against 20 min 12 s before. The startup bench takes 26 s a run on average (33 runs), against about 150 s at ss_cold before. The power-down fault reads 12 us at every corner. The design notes record the runs on the way (CI time with the symmetric arrays).
   * - 24
     - serious
     - Magic's cap_cmim generator stops at 30 um a side and clamps a larger request with only a line on stderr. The high-Q half C1 unit of 1.3745 pF is 30.2 um a side, so it would be drawn about 1.5% small in capacitance and still pass LVS within its 1%.
     - Every generated square is at most 30 um. The high-Q half C1 unit is two squares, each its own schematic instance, and every side is on the generator's 10 nm grid. ``layout/cap_trim.tcl`` reads back the w and l of each generated capacitor and stops when they differ from the request.
     - ``make layout``: a 35 um unit tried on the script stops it with "has w = 30.0, asked for 35". ``signoff run signoff/cap_trim.toml``: LVS matches on all five cells, the high-Q half C1 with 112 squares of 21.41 um.
   * - 25
     - serious
     - A layout slip that LVS catches leaves no extracted netlist to simulate, so a layout fault can only be caught by the match, and a unit-count slip made in the layout and the schematic alike passes LVS and every whole-filter row.
     - Two layout faults in the arrays' own configuration: one unit of bit 0 wired to bit 1's track in the script alone, which LVS catches, and bit 1 with three units in the script and every schematic, which the step row catches. The step row compares each code's capacitance with the code times the array's mean step, not with the schematic.
     - faults check of ``signoff/cap_trim.toml``: the first caught by lvs:cap_trim_high_q_c2 (one cap_cmim group short on A), the second by the step row at 0.95 to 0.99 LSB against 0.25. Without the faults the row reads 0.11 to 0.13 LSB at worst over the arrays and corners.
   * - 26
     - serious
     - The model's network reader, the command benches' cell lists and the trim-order fault found the arrays by the name cap_trim. With new cells every bit would read 0 pF, every model cutoff would be equal and model_cutoff_falls would read 0, and the fault would patch a file that no bench uses.
     - The reader takes each MOS device inside a cell named cap_trim_* as a trim switch, and fails when a bit adds no capacitance. The trim, model and thd_codes benches list the five cells. The fault reverses the trim drives where the networks instantiate their arrays.
     - ``tests/test_model.py`` reads 21 fixed units and bits of 1, 2, 4 and 8 units in each cell and each section, and the faults check of ``signoff/txfilter.toml`` catches the reversed drives by model_cutoff_falls, which reads -58.87 to -58.75% against at least 1%. Each bench's cells.spice holds the arrays "extracted by the project" from Magic's netlist.
   * - 27
     - serious
     - Magic extracts every switch finger by finger, about 1,340 MOS fingers in the ten arrays, where the schematic has one device a switch. That grows CI's CPU time, and with it the trim bench's operating point at code 1000 failed on KLU at tt.
     - The whole-filter benches simulate Magic's netlist of each array with each switch's parallel fingers merged into one device (``layout/merge_fingers.py``, ``extracted`` in ``signoff/txfilter.toml``), which matches the schematic and keeps all of Magic's capacitance. CI's CPU time is compared before and after on the same machine.
     - ``.ci/run`` on a clean clone on the same machine: 20 min 22 s and 120.9 CPU-minutes (user plus system) with the drawn arrays, against 18 min 12 s and 111.2 CPU-minutes for the commit before them, 1.09 times. The whole filter's spec check took 825 s against 880 s, and the arrays' own configuration (DRC, LVS, step bench and both faults) 2.6 min. The trim bench at tt took 91 s with the merged arrays against 101 s with the schematic arrays, and failed at code 1000 after 142 s with Magic's fingers. The CI run of the final commit, with the startup bench at code 1111, took 18 min 52 s and 114.0 CPU-minutes, 1.03 times the before.
   * - 28
     - moderate
     - In power-down the op-amps' 2 um output pull-downs held the filter's outputs at 43 to 53 mV, so a PGA input held at 1.4 V through 20 kOhm sent 68 uA into each output pin. The input pins were clean.
     - The pull-downs have their own port, CLAMP. The last op-amp's are never driven, so its outputs go high-impedance in power-down. The power-down pin-current row covers inputs and outputs in both modes, from operating points with the bench's PGA model at 1.4 V.
     - dc_points bench at every corner, codes 0000 and 1111: the largest pin current, inputs and outputs, is 0.006 nA at tt, 0.001 nA at ss_cold and 2.84 nA at ff_hot (code 0000), against 100 nA. The input pins alone read 0.017 to 1.35 nA over every corner and sample (startup bench). ``tests/test_dc_points.py`` reads an output clamped at 50 mV as 67.5 uA.
   * - 29
     - serious
     - A Miller segment switched only on the first-stage side, with its far plate on the output, would hang about 3 pF from each output to AC ground in WCDMA and cost 12 to 20 degrees at the crossover.
     - A segment switched on both plates, with its plates held near their operating voltages, was drawn and signed off first. The derivation, given the GSM nulling resistance as a variable, then met every GSM margin with no segment, so the op-amp has none. WCDMA sees only the switched branch of its nulling resistance, whose switch is on.
     - loop bench in WCDMA against the CI run before the GSM point: every WCDMA loop within 0.84 degrees at every corner (worst differential 69.77 against 69.47 degrees at ff_hot). With the segment drawn (four units a side, 1.3 kOhm in GSM), ``signoff run signoff/opamp.toml`` gave GSM margins above 81 degrees; without it the GSM loops read 77.48 degrees at worst. The design notes record the segment's holds on NBIAS, which turned every WCDMA common-mode loop into a resonance near 1 MHz.
   * - 30
     - serious
     - The output pull-downs shared PD, so they went from all three op-amps or none. In GSM the middle op-amp's outputs and network have no other DC path, and in power-down the first op-amp's outputs and section float once every mode switch is open. The startup bench started enabled because an operating point in power-down failed.
     - CLAMP is driven by the first op-amp's power-down and by the middle op-amp's (GSM or power-down), and tied low on the last. A bench of its own takes operating points in GSM and in power-down in both modes, without shunts or a first guess, and a row fails on any that ngspice reaches only by its transient fallback.
     - dc_points bench at every corner: no fallback in any of its 18 operating points (GSM and power-down in both modes, codes 0000 and 1111), nor in the 90 of the 10 mismatch samples a corner that an earlier CI run of the same circuits took. ``tests/test_dc_points.py`` counts a fallback in a log. The startup bench keeps its shunts, so that the planted power-down fault, which leaves the op-amps' tails without a DC path, still runs to its 12 us and is caught.
   * - 31
     - minor
     - The fit of the op-amp's open-loop response named no pair at the ss_hot crossing, where the nulling zero lay 4.4% below the lower real pole of the pair and the fit refused every near-cancelling pole-zero pair, so the opamp_roots and model benches failed at one of the seven crossings.
     - The fit keeps a doublet only where the data place both roots within 10% (three standard errors from the fit's sensitivity and residual), and the post script names only the nulling zero with a real pole of the pair, taking w0 and Q from both real poles as at every other corner. A doublet anywhere else still fails.
     - ``tests/test_rational_fit.py`` and ``tests/test_opamp_post.py``: synthetic doublets on either real pole of the pair are named to 0.1%, and doublets of 2% under noise, at the dominant or far pole, or beside a complex pair fail. On the previous crossings run's tables ss_hot now gives a pair at 214.6 MHz with Q 0.448 and the doublet named, and the nine other corners and crossings the same figures as before. ``make crossings`` on the per-op-amp bias: the pair is named and the model runs at all seven crossings; no doublet lies within 5% there now.
   * - 32
     - minor
     - CI's wall time depends on the machine, so a budget in minutes can't be compared across changes.
     - CI's CPU time, user plus system, is recorded beside the wall time in the README and the closing notes, and each change is compared with the commit before it on the same machine, one run at a time.
     - ``time bash .ci/run`` on clean clones with an empty HOME on one machine, one run at a time: 19 min 58 s and 114.5 CPU-minutes for the commit before the per-op-amp bias, 19 min 8 s and 116.2 CPU-minutes with it (1.015 times). A second pair later the same day, the final commit and then the commit before: 138.7 against 139.1 CPU-minutes (0.998 times), the machine itself a fifth slower than in the morning.
   * - 33
     - serious
     - With the load floor as it was, the middle op-amp's second stage needs 1.2 times its 385 uA peak load at ff_hot, 12.3 uA of bias, and the scratch trial at 8 uA had only nominal THD behind it.
     - The derivation (section (e)) gives each op-amp its own bias from its own loops, unity gain, peak load and share of the noise, and prints the floor that binds each. The load floor is lowered to 0.7 for the first two op-amps only, and a row of the project's own holds THD at -65 dBc or below on the thd bench with 10 mismatch samples at every corner. The dynamic range may fall by at most 0.2 dB, and the last op-amp takes the current that buys it back. A row of the project's own holds the WCDMA power at 11.0 mW in every tt sample.
     - CI run of commit 915321b: biases 7.25, 7.25 and 10.5 uA; WCDMA power 9.77 mW at tt (9.58 to 9.92 mW over the samples, from 11.39 mW); THD -73.27 to -69.64 dBc over every corner and sample; dynamic range 72.11, 73.42 and 71.08 dB (from 72.21, 73.49 and 71.21); worst loop 68.14 degrees, and 67.59 degrees at the sf crossing. Scratch runs of the middle op-amp at 7.25, 8.75 and 10.25 uA at ff_hot gave -72.05, -76.75 and -79.78 dBc.
   * - 34
     - serious
     - A row on the Q of the drawn networks can't catch the high-Q GSM R3 segment drawn one unit short in both views: with eight units the GSM Q moves 4.9% and the flatness 0.03 dB, inside any band taken from the 0.2 dB flatness, and the wiring on node X is 0.02% of the high-Q C1, so a Q row would not measure the layout either.
     - The networks' own configuration holds the extracted ratios of like devices that set each section's pole and Q (Rf/Rin, R1/R2, R3/R2 and C1/C2 of each biquad, Cf against each C2, in both modes) within 2% of fixed values, and every element's P half within 2% of its N half, from a bench of the networks alone.
     - ``signoff run signoff/networks.toml``: every ratio within 0.51% of its value at every corner (Cf against the high-Q C2 at ff_hot the farthest), P against N within 0.00001%. The planted fault, the GSM R3 segment seven units long in the script and the schematic, matches in LVS and reads 3.350 against 3.8047 (-11.9%) at every corner, so the row fails. ``tests/test_network_ratios.py`` reads networks of ideal parts with known ratios to 0.02%, and fails on a network that is not extracted or has no node X.
   * - 35
     - serious
     - Extracted arrays and networks bring about 2,200 MOS fingers where the schematic has 192 instances in the networks, plus about 700 MIM units and their wiring, so CI's CPU time could grow 2 to 4 times.
     - Every whole-filter bench simulates Magic's netlist of each network with each switch's parallel fingers merged into one device (``extracted`` in the whole filter's configuration), which matches the schematic and keeps all of Magic's capacitance.
     - ``make extract``: 400, 386 and 1,418 MOS fingers in the three networks become 44, 68 and 80 devices. CI's CPU time as in case 39. The merged netlists match the schematics, and the whole-filter benches ran at every corner and sample in the CI run of commit bd502bc.
   * - 36
     - serious
     - The first two op-amps' second stages ran at 0.7 times their peak load, justified by THD at 400 kHz alone. At ff_hot at code 1110 THD of the 1.2 Vppd tone was -72.3 dBc at 400 kHz but -61.0 dBc at 1 MHz, where the third harmonic stays in the band.
     - The thd bench runs a 1 MHz tone at codes 0000 and 1111 beside the 400 kHz one, and a row of the project's own holds it at -65 dBc at every corner and sample. THD across the band peaks at 1.2 MHz, so the derivation's second-stage floors come from both tones: 0.92 times the peak load for the middle op-amp (9.5 uA) and 1.4 times for the last (10.5 uA), which the derivation prints as binding. The first op-amp keeps 7.25 uA, where its loaded unity gain binds.
     - CI run of commit bd502bc: THD at 1 MHz -69.58, -69.75 and -67.23 dBc nominal at tt, ss_cold and ff_hot, and -66.46 dBc in the worst sample (ff_hot, sample 8); THD at 400 kHz -72.68 dBc at worst; WCDMA power 10.47 mW at tt, 10.33 to 10.77 mW over the samples, under the 11.0 mW row. ``make thd-band`` at the trimmed codes: THD peaks at 1.2 MHz, -67.67, -68.44 and -66.35 dBc at tt, ss_cold and ff_hot, nominal, and the thd bench with its second tone at 1.2 MHz gave -65.45 dBc in the worst of 10 samples at ff_hot. Two tones at 1.5 and 1.8 MHz give -89.07 dBc at worst in the band. ``tests/test_thd_post.py`` reads both tones.
   * - 37
     - serious
     - A networks row held to a band from the passband flatness can't catch the planted GSM R3 slip (the GSM flatness moves from 0.007 to 0.014 dB and the GSM cutoff about 7.5%, inside 345 to 465 kHz), and an Rf Cf product moves +19.8% at ss_cold and -18% at ff_hot, so a tight band on it fails by construction.
     - Only ratios of like devices, each within 2% of a fixed value in the configuration. The 2% is a ratio error that moves a section's pole or Q by at most 1%, inside the 4.6% of the cutoff's window that quantisation, temperature and supply and op-amp drift leave, while like devices drawn from one unit match within a few tenths of a percent.
     - as case 34: the extracted ratios lie within 0.51% of their values, and the planted slip moves its ratio by 11.9%.
   * - 38
     - serious
     - Once a parent is drawn and listed, a deck that instantiates its block apart falls back to the schematic, because a listed parent's body is not read, and kind models says nothing of which view a bench ran.
     - The op-amp keeps its layout key beside the networks'. No bench instantiates an array apart from its network, so the arrays' keys leave the whole filter's configuration, and the networks' match reads the arrays' schematics as the networks' own files. Each whole-filter bench reads its own cell netlist and fails unless the op-amp and the three networks carry signoff's extraction header there (the op-amp alone in the opamp bench): the command benches through the fixture, the decks through a step before their post scripts.
     - CI run: every bench of the whole filter passed the check at every corner and sample. ``tests/test_extracted_cells.py`` fails a schematic cell, a schematic copy ahead of the extraction, a missing cell and a missing netlist.
   * - 39
     - serious
     - The 1 MHz rows at two codes on 33 corner samples add about 30 to 40 CPU-minutes at the thd bench's length, against CI's 107 to 150 CPU-minutes and an aim of 30 minutes.
     - The 1 MHz runs settle for three periods and measure four at 100 points a period, which reads within 0.16 dB of 20 periods at 400 points. The networks' ratio bench takes one pair of operating points a mode and one AC run a half, on KLU. CI's CPU time is compared with the commit before on the same machine.
     - ``time bash .ci/run`` on clean clones, empty HOME: 178.1 CPU-minutes and 33 min 39 s with the drawn networks and the 1 MHz rows (commit bd502bc, alone on the machine), against 144.9 CPU-minutes for the commit before (b81c8d2, run beside other simulations): 1.23 times. The wall time is over the 30 minutes aimed at, and the before was not run again alone; both stand in ``signoff/pending``.
   * - 40
     - minor
     - Settling named no band; MODE, TRIM and PD no levels.
     - Settling stated to 10 mV for a 100 mV static input; control inputs from VSS to VDD.
     - startup_post.py's 10 mV band, tested in ``tests/test_startup.py``; CI run of bd502bc.
