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
| PD | input | high powers the whole filter down |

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

With PD low the filter settles within 0.6 us. MODE selects the filter order and cutoff, and the output settles within 0.5 us of a change. The filter holds no state, so you can change MODE and TRIM at any time.

You trim the cutoff once for each part, at 27 C and 3.3 V in WCDMA mode. Step TRIM through its 16 codes, measure the -3 dB frequency at each, and keep the code whose cutoff lies nearest 3.5 MHz. Then hold that code over supply, temperature and both modes. Each step of TRIM moves the cutoff by 2.7 to 4.5%, and GSM mode needs no trim of its own, because its resistor segments are sized for 405 kHz at the code that WCDMA picks.

## Characteristics

The figures are from the CI run of `signoff run signoff/txfilter.toml` on 2026-12-23 (CI_RUN), which simulates the whole filter on transistors with the drawn op-amp's extracted netlist (Magic, capacitance only) in all three op-amps, and the rest on its schematic with estimated wire loads. A source marked extracted is a figure of the op-amp's own loops or open-loop response, transistors is the whole filter with the extracted op-amp inside, and model is the real-number model. The corners are tt (3.3 V, 27 C), ss_cold (ss MOS, wcs passives, 3.0 V, -40 C) and ff_hot (ff MOS, bcs passives, 3.6 V, 85 C). Where a row has mismatch samples, the nominal figure is followed by the range over 10 samples.

CHARACTERISTICS

## Trim

The trim bench searches the 16 codes at 27 C and 3.3 V at each corner and in each mismatch sample, then measures at the corner's own supply and temperature with that code held. The model bench runs the same search on the real-number model.

TRIM_TABLES

The model's cutoffs at 27 C and 3.3 V lie 0.5 to 1.3% below the transistors' (`make plots`), so at tt and ss_cold the model picks the code one step below the transistors' choice. The model's agreement at its own code is given in the real-number model section below.

![Cutoff against TRIM](cutoff_code.png)

## Frequency response

![Response in both modes](response_modes.png)

The black marks are the attenuation mask of Table III of "A Power Optimization Method to Design Butterworth Filter on SiGe Process". The responses are from the trim bench with the code that each corner picks (`make plots`).

## Noise, offset and power

NOISE_OFFSET_POWER

![Output noise density](noise_density.png)

The noise is from ngspice's .noise analysis of the whole filter. The shares are each block's part of the output noise power over 10 kHz to 3.84 MHz. The output offset is taken with the DAC at its common mode, over the 10 mismatch samples of the trim bench. The power is the quiescent power of each block on its own supply (bench power, DAC at its common mode). With the 1.2 Vppd tone of the thd bench the whole filter draws CI_THD_POWER.

## Stability

Every op-amp is measured in its own filter feedback with Tian's probe at its outputs, in both modes at codes 0000 and 1111, with 2 pF and the PGA input at the filter output (bench loop, extracted op-amp).

LOOPS

![Worst loop gain](loop_gain.png)

## Op-amp

The op-amp's compensation follows the power-minimising method of "A Power Optimization Method to Design Butterworth Filter on SiGe Process", Section III.B, in `model/compensation.py`. The dominant pole, the left-half-plane zero and a non-dominant pair of Q 0.5 are placed first, Cc is set at the minimum of power against Cc under a noise floor on gm1 and a load-current floor on the second stage, and Rc and both stage currents follow from it. The table gives the derivation's equation (13) at each corner's devices and passives beside ngspice's figures of the drawn op-amp (opamp bench, op-amp A with 2 pF and its own CMFB sense). The poles and zeros are named from a rational fit of three zeros and four poles to the bench's open-loop response from 1 Hz to 10 GHz. The stage currents are the schematic's, because the extracted netlist renumbers its devices and holds the same DC circuit.

DERIVATION

DERIVATION_NOTE

The loop model of the derivation holds every filter network as built and agrees with the loop bench's differential margin within LOOP_AGREEMENT on all 30 loops at the three corners (`make compensation` with `--bench`).

The op-amp is drawn in Magic by `layout/opamp.tcl`, 27,480 um2, with a common-centroid input pair of ten two-finger units a side in an interdigitated ABBA pattern.

![Op-amp layout](opamp_layout.png)

## Real-number model

`model/txfilter_model.sv` is a SystemVerilog real-number model of the whole filter with the IP's MODE, TRIM[3:0] and PD. Each op-amp is its DC gain, dominant pole and non-dominant pair, and each section is its network as built, reduced to conductances between its nodes by `model/network.py` from the circuits and the sheet resistance, capacitance density and switch resistance that ngspice gives at the corner. The trim arrays keep their bit weights as wired. The model advances by fourth-order Runge-Kutta steps of 50 ps. `make model` builds it with Verilator, and the model bench fits the op-amp and measures the passives at each corner, runs the 16-code sweep in both modes, and runs the transistor filter at the model's code.

MODEL

## Verification

`make test` runs the project's tests and `signoff run` on both configurations. The tests cover the measurement code, the rational fit, the model against a nodal solution of its own network, the network reader, the startup settling, the derivation and the op-amp sizes. Three planted faults are caught: the op-amps' power-down drives swapped (startup bench), the Miller capacitors drawn around their nulling resistors (LVS of the drawn op-amp), and the trim bits wired in reverse order in the capacitor arrays (the model's cutoff no longer falls with every code). The corner crossings that CI does not run are recorded in `doc/crossings.md`.
