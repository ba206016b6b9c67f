"""Bench fixture of the whole filter"""

import os

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# blocks above the leaf cells, which signoff does not supply
UPPER = ["vcm_sense", "txfilter"]
# drawn blocks, which every whole-filter bench must simulate extracted
EXTRACTED = ["opamp", "real_pole_net", "biquad_low_q_net", "biquad_high_q_net"]


def netlist(title, header, cells, code=8, mode=0, solver="sparse", tone_hz=None, two_tones=False):
    """The filter between the DAC and the PGA, with MODE, TRIM and PD driven through 1 kOhm.

    The DAC drives a unit AC signal, or with tone_hz a 1.2 Vppd sine at that frequency.
    With two_tones it drives the unit AC signal and two sines a side in series, whose
    frequencies f1 and f2 and peaks a side a1 and a2 are parameters.
    """
    if solver not in ("sparse", "klu"):
        raise ValueError(f"unknown solver {solver}")
    if two_tones and tone_hz is not None:
        raise ValueError("a single tone and two tones at once")
    measure.require_extracted(cells, EXTRACTED)
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    if two_tones:
        dac = [".param f1=400k a1=0.3 f2=1meg a2=0",
               "Vdp dp dp2 dc 1.4 ac 0.5 sin(1.4 {a1} {f1})", "Vdp2 dp2 0 dc 0 sin(0 {a2} {f2})",
               "Vdn dn dn2 dc 1.4 ac -0.5 sin(1.4 {-a1} {f1})", "Vdn2 dn2 0 dc 0 sin(0 {-a2} {f2})"]
    elif tone_hz is None:
        dac = ["Vdp dp 0 dc 1.4 ac 0.5", "Vdn dn 0 dc 1.4 ac -0.5"]
    else:
        dac = [f"Vdp dp 0 dc 1.4 sin(1.4 0.3 {tone_hz:g})", f"Vdn dn 0 dc 1.4 sin(1.4 -0.3 {tone_hz:g})"]
    lines = [title, f".include {header}", f".include {cells}"]
    lines += [f".include {ROOT}/circuits/{name}.spice" for name in UPPER]
    lines += [
        # 1 TOhm from every node to ground, or the default solver's operating point failed on the
        # extracted networks in one tt sample and fell into a transient that never ended
        ".option method=gear reltol=1e-4 rshunt=1e12" + (" klu" if solver == "klu" else ""),
        f".param mode={mode} t3={bits[0]} t2={bits[1]} t1={bits[2]} t0={bits[3]}",
        "Vsup vdd 0 {vdd}",
        "Iref vdd iref 10u",
        *dac,
        "Rdp dp inp 500 noisy=0",
        "Rdn dn inn 500 noisy=0",
        # The PGA input is noiseless, because its noise is the PGA's, as is the DAC's.
        "Vload vload 0 1.4",
        "Rlp outp vload 20k noisy=0",
        "Rln outn vload 20k noisy=0",
        "Clp outp 0 2p",
        "Cln outn 0 2p",
        "Vmode vmode 0 {mode*vdd}",
        "Rmode vmode mode 1k",
        "Vt3 vt3 0 {t3*vdd}",
        "Rt3 vt3 trim3 1k",
        "Vt2 vt2 0 {t2*vdd}",
        "Rt2 vt2 trim2 1k",
        "Vt1 vt1 0 {t1*vdd}",
        "Rt1 vt1 trim1 1k",
        "Vt0 vt0 0 {t0*vdd}",
        "Rt0 vt0 trim0 1k",
        "Vpd vpd 0 0",
        "Rpd vpd pd 1k",
        "XDUT vdd 0 inp inn outp outn iref mode trim3 trim2 trim1 trim0 pd txfilter",
        "Btemp tsense 0 V=temper",
        "Rtemp tsense 0 1k",
        ".end",
    ]
    return lines
