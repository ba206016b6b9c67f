"""Tests of the measurement code"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15

# Copied from ngspice wrdata output at the default numdgt
AC_TABLE = (
    " frequency       v(out)          v(out)          vd              vd              v(in)           v(in)          \n"
    " 1.00000000e+01  9.96067682e-01 -6.25847783e-02 -3.93231759e-03 -6.25847783e-02  1.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e+02  7.16956800e-01 -4.50477243e-01 -2.83043200e-01 -4.50477243e-01  1.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e+03  2.47045230e-02 -1.55223096e-01 -9.75295477e-01 -1.55223096e-01  1.00000000e+00  0.00000000e+00 \n"
)
NOISE_TABLE = (
    " frequency       onoise_spectrum inoise_spectrum\n"
    " 1.00000000e+01  4.06335868e-09  4.07137153e-09 \n"
    " 3.16227766e+01  3.99330974e-09  4.07137153e-09 \n"
)
EXPRESSION_TABLE = (
    " frequency       n18_chars_abcdefgh db(v(out)) - 3  mag(v(out))    \n"
    " 1.00000000e+01  9.98031905e-01 -3.01711150e+00  9.98031905e-01 \n"
)


def report(message):
    print(f"\n  {message}", end="")


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def rc_response(freq, resistance, capacitance):
    return 1.0 / (1.0 + 2j * np.pi * freq * resistance * capacitance)


def butterworth2(freq, corner):
    s = 1j * freq / corner
    return 1.0 / (s * s + math.sqrt(2.0) * s + 1.0)


# read_table

def test_read_table_fixture(tmp_path):
    table = measure.read_table(write(tmp_path, "ac.txt", AC_TABLE))
    assert list(table) == ["frequency", "v(out)", "vd", "v(in)"]
    assert np.allclose(table["frequency"], [10.0, 100.0, 1000.0])
    expected = rc_response(table["frequency"], 1e3, 1e-6)
    assert np.allclose(table["v(out)"], expected, rtol=1e-7)
    assert np.allclose(table["vd"], expected - 1.0, rtol=1e-6)
    assert np.all(table["v(in)"] == 1.0)
    report("read_table: complex AC columns rebuilt")

    noise = measure.read_table(write(tmp_path, "noise.txt", NOISE_TABLE))
    assert noise["onoise_spectrum"].dtype.kind == "f"
    assert noise["onoise_spectrum"][1] == pytest.approx(3.99330974e-09)
    report("read_table: real noise columns")

    named = measure.read_table(write(tmp_path, "expr.txt", EXPRESSION_TABLE))
    assert list(named) == ["frequency", "n18_chars_abcdefgh", "db(v(out)) - 3", "mag(v(out))"]
    assert named["db(v(out)) - 3"][0] == pytest.approx(-3.0171115)
    report("read_table: long names and names with spaces")


@pytest.mark.parametrize("label, text", [
    ("empty file", ""),
    ("header only", AC_TABLE.splitlines(True)[0]),
    ("short row", AC_TABLE + " 1.00000000e+04  2.47e-03\n"),
    ("non-numeric field", AC_TABLE.replace("7.16956800e-01", "7.1695680oe-01")),
    ("NaN value", AC_TABLE.replace("7.16956800e-01", "nan           ")),
    ("no header", "".join(AC_TABLE.splitlines(True)[1:])),
    ("three columns under one name", " time            a               a               a              \n"
                                     " 0.00000000e+00  1.00000000e+00  2.00000000e+00  3.00000000e+00 \n"),
    ("name reused with other data", " time            a               b               a              \n"
                                    " 0.00000000e+00  1.00000000e+00  2.00000000e+00  3.00000000e+00 \n"),
    ("header with too few names", " time            a              \n"
                                  " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n"),
])
def test_read_table_rejects(tmp_path, label, text):
    path = write(tmp_path, "bad.txt", text)
    with pytest.raises(MeasureError):
        measure.read_table(path)
    report(f"read_table rejects: {label}")


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))
    report("read_table rejects: missing file")


def test_read_table_repeated_vector(tmp_path):
    text = (" time            a               b               a              \n"
            " 0.00000000e+00  1.00000000e+00  2.00000000e+00  1.00000000e+00 \n")
    table = measure.read_table(write(tmp_path, "repeat.txt", text))
    assert list(table) == ["time", "a", "b"] and table["a"][0] == 1.0
    report("read_table: a vector written twice is kept once")


RC_DECK = """RC measurement check
V1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
Gm x_drv 0 g 0 1m
Ro x_drv 0 100k
Co x_drv 0 1p
Rf x_load g 20k
Cf x_load g 0.2p
Rg g 0 10k
Cg g 0 0.5p
Vprobe x_load x_drv dc 0 ac 1
Iprobe 0 x_drv dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 100meg
wrdata ac.txt v(out) db(v(out)) v(x_drv)
tran 10n 20u 0 10n
wrdata tran.txt v(out)
noise v(out) V1 dec 50 1 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 50 1k 100meg
wrdata probe.txt i(Vprobe)
.endc
.end
"""


def test_read_table_ngspice(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    report("ngspice run done")

    # Check the AC table against the RC response
    ac = measure.read_table(str(tmp_path / "ac.txt"))
    assert np.allclose(ac["v(out)"], rc_response(ac["frequency"], 1e3, 1e-9), rtol=1e-6)
    assert np.allclose(ac["db(v(out))"], 20 * np.log10(np.abs(ac["v(out)"])), atol=1e-5)
    pole = 1.0 / (2 * math.pi * 1e3 * 1e-9)
    assert measure.cutoff_hz(ac["frequency"], ac["v(out)"]) == pytest.approx(pole, rel=5e-3)
    report(f"ngspice AC: cutoff {measure.cutoff_hz(ac['frequency'], ac['v(out)']):.1f} Hz")

    # Check the step response
    tran = measure.read_table(str(tmp_path / "tran.txt"))
    settle = measure.settling_time(tran["time"], tran["v(out)"], 1.0, 0.01, 1.001e-6)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=0.02)
    report(f"ngspice transient: settling {settle * 1e6:.3f} us")

    # Check the noise against kT/C
    noise = measure.read_table(str(tmp_path / "noise.txt"))
    rms = measure.integrate_noise(noise["frequency"], noise["onoise_spectrum"], 1.0, 100 * pole)
    assert rms == pytest.approx(math.sqrt(BOLTZMANN * KELVIN_27C / 1e-9), rel=0.02)
    report(f"ngspice noise: {rms * 1e6:.3f} uV rms")

    # Check the probe fragment against the closed form
    probe = measure.read_table(str(tmp_path / "probe.txt"))
    loop = measure.tian_loop_gain(ac["v(x_drv)"], probe["i(Vprobe)"])
    expected = transconductor_loop(2j * np.pi * ac["frequency"])
    assert np.allclose(loop, expected, rtol=1e-4)
    report("ngspice Tian probe matches the closed form")


# cutoff_hz and gain_db_at

def test_cutoff_one_pole():
    resistance, capacitance = 10e3, 4.5e-12
    pole = 1.0 / (2 * math.pi * resistance * capacitance)
    freq = np.logspace(3, 9, 121)
    gain = rc_response(freq, resistance, capacitance)
    assert measure.cutoff_hz(freq, gain) == pytest.approx(pole, rel=5e-3)
    assert measure.cutoff_hz(freq, np.abs(gain)) == pytest.approx(pole, rel=5e-3)
    report(f"cutoff one pole: {measure.cutoff_hz(freq, gain) / 1e6:.4f} MHz, expected {pole / 1e6:.4f} MHz")


def test_cutoff_butterworth():
    corner = 3.5e6
    freq = np.logspace(4, 9, 251)
    gain = butterworth2(freq, corner)
    assert measure.cutoff_hz(freq, gain, drop_db=10 * math.log10(2)) == pytest.approx(corner, rel=1e-3)
    assert measure.cutoff_hz(freq, gain, drop_db=20.0) == pytest.approx(corner * 99 ** 0.25, rel=1e-3)
    assert measure.gain_db_at(freq, gain, corner) == pytest.approx(-10 * math.log10(2), abs=0.01)
    assert measure.gain_db_at(freq, gain, 10 * corner) == pytest.approx(-10 * math.log10(1e4 + 1), abs=0.01)
    report("cutoff and gain of a second-order Butterworth")


def test_cutoff_reference_frequency():
    freq = np.logspace(2, 8, 301)
    band = (1j * freq / 1e3) / (1 + 1j * freq / 1e3) * rc_response(freq, 1.0, 1.0 / (2 * math.pi * 1e6))
    assert measure.cutoff_hz(freq, band, ref_hz=3e4) == pytest.approx(1e6, rel=5e-3)
    with pytest.raises(MeasureError):
        measure.cutoff_hz(freq[:150], band[:150], ref_hz=3e4)
    report("cutoff from a mid-band reference")


def test_passband_deviation():
    print("passband deviation of a one-pole roll-off and of a peaked response")
    freq = np.logspace(3, 7, 400)
    pole = 1e6
    gain = 1 / (1 + 1j * freq / pole)
    assert measure.passband_deviation_db(freq, gain, 1e3, pole / 2) == pytest.approx(10 * np.log10(1.25), abs=0.01)
    peaked = gain * (1 + 0.2 * np.exp(-np.log(freq / 2e5) ** 2))
    assert measure.passband_deviation_db(freq, peaked, 1e3, 2e5) == pytest.approx(20 * np.log10(1.2 * abs(gain[np.argmin(abs(freq - 2e5))])), abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.passband_deviation_db(freq, gain, 1e6, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.passband_deviation_db(freq, gain, 1e3, 1e8)
    broken = gain.copy()
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.passband_deviation_db(freq, broken, 1e3, 1e5)


def test_cutoff_and_gain_reject():
    freq = np.logspace(3, 6, 31)
    gain = rc_response(freq, 1e3, 1e-9)
    with pytest.raises(MeasureError):
        measure.cutoff_hz(freq[:10], gain[:10])
    with pytest.raises(MeasureError):
        measure.cutoff_hz(freq[::-1], gain)
    with pytest.raises(MeasureError):
        measure.cutoff_hz(freq, np.where(freq > 1e4, np.nan, gain))
    with pytest.raises(MeasureError):
        measure.cutoff_hz(freq, gain[:-1])
    with pytest.raises(MeasureError):
        measure.cutoff_hz([], [])
    with pytest.raises(MeasureError):
        measure.gain_db_at(freq, gain, 2e6)
    with pytest.raises(MeasureError):
        measure.gain_db_at(freq, gain, 500.0)
    report("cutoff and gain reject short, reversed, NaN and out-of-range input")


# nearest_code

def test_nearest_code():
    cutoffs = {0: 3.0e6, 1: 3.4e6, 2: 3.6e6, 3: 4.0e6}
    reverse = dict(reversed(list(cutoffs.items())))
    for table in (cutoffs, reverse):
        assert measure.nearest_code(table, 3.45e6) == 1
        assert measure.nearest_code(table, 3.55e6) == 2
        assert measure.nearest_code(table, 3.5e6) == 1
        assert measure.nearest_code(table, 1e6) == 0
        assert measure.nearest_code(table, 9e6) == 3
    report("nearest_code picks the nearest, ties to the lower code")

    for bad in ({}, {0: 3e6, 1: float("nan")}, {"a": 3e6}, [3e6]):
        with pytest.raises(MeasureError):
            measure.nearest_code(bad, 3.5e6)
    report("nearest_code rejects empty, NaN and non-integer codes")


# integrate_noise and dynamic_range_db

def test_integrate_noise_kt_over_c():
    resistance, capacitance = 10e3, 1e-12
    pole = 1.0 / (2 * math.pi * resistance * capacitance)
    freq = np.logspace(0, math.log10(100 * pole), 200)
    density = np.sqrt(4 * BOLTZMANN * KELVIN_27C * resistance / (1 + (2 * np.pi * freq * resistance * capacitance) ** 2))
    rms = measure.integrate_noise(freq, density, 1.0, 100 * pole)
    expected = math.sqrt(BOLTZMANN * KELVIN_27C / capacitance)
    assert rms == pytest.approx(expected, rel=0.02)
    report(f"integrate_noise RC: {rms * 1e6:.2f} uV rms, kT/C gives {expected * 1e6:.2f} uV")


def test_integrate_noise_band_edges():
    freq = np.logspace(1, 6, 101)
    flat = np.full(freq.size, 1e-9)
    assert measure.integrate_noise(freq, flat, 15.0, 5e5) == pytest.approx(1e-9 * math.sqrt(5e5 - 15.0), rel=1e-9)
    sloped = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * math.sqrt(math.log(2e5 / 20.0))
    assert measure.integrate_noise(freq, sloped, 20.0, 2e5) == pytest.approx(expected, rel=2e-3)
    report("integrate_noise: flat and 1/f densities with edges between samples")

    for low, high in ((5.0, 1e5), (100.0, 2e6), (1e4, 1e3)):
        with pytest.raises(MeasureError):
            measure.integrate_noise(freq, flat, low, high)
    with pytest.raises(MeasureError):
        measure.integrate_noise(freq, -flat, 100.0, 1e5)
    with pytest.raises(MeasureError):
        measure.integrate_noise(freq, np.append(flat[:-1], np.nan), 100.0, 1e5)
    report("integrate_noise rejects bands outside the data and bad densities")


def test_dynamic_range():
    assert measure.dynamic_range_db(1.0, 100e-6) == pytest.approx(20 * math.log10(1 / (2 * math.sqrt(2)) / 100e-6))
    assert measure.dynamic_range_db(1.0, 100e-6) == pytest.approx(70.969, abs=1e-3)
    for vppd, noise in ((1.0, 0.0), (0.0, 1e-6), (float("nan"), 1e-6)):
        with pytest.raises(MeasureError):
            measure.dynamic_range_db(vppd, noise)
    report("dynamic_range_db: 1 Vppd over 100 uV is 70.97 dB")


# tian_loop_gain

GM, RO, CO, RF, CF, RG, CG = 1e-3, 100e3, 1e-12, 20e3, 0.2e-12, 10e3, 0.5e-12


def transconductor_loop(s):
    """Return ratio of an inverting transconductor fed back through an RC network."""
    output = 1 / RO + s * CO + 1 / RF + s * CF
    gate = 1 / RG + s * CG + 1 / RF + s * CF
    feedback = 1 / RF + s * CF
    return GM * feedback / (output * gate - feedback ** 2)


def probe_readings(s, cut):
    """Solve the loop with the probe in place and return (v(x_drv), i(Vprobe)) for both runs."""
    names = ["x_drv", "x_load", "other"]
    node = {name: index for index, name in enumerate(names)}

    def admittance(matrix, first, second, value):
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if row is not None and column is not None:
                matrix[node[row], node[column]] += sign * value

    readings = []
    for vprobe, iprobe in ((1.0, 0.0), (0.0, 1.0)):
        matrix = np.zeros((4, 4), complex)
        source = np.zeros(4, complex)

        # Stamp the network for the chosen cut
        if cut == "output":
            admittance(matrix, "x_drv", None, 1 / RO + s * CO)
            admittance(matrix, "x_load", "other", 1 / RF + s * CF)
            admittance(matrix, "other", None, 1 / RG + s * CG)
            matrix[node["x_drv"], node["other"]] += GM
        else:
            admittance(matrix, "other", None, 1 / RO + s * CO)
            admittance(matrix, "other", "x_drv", 1 / RF + s * CF)
            admittance(matrix, "x_drv", None, 1 / RG + s * CG)
            matrix[node["other"], node["x_load"]] += GM

        # Stamp Vprobe x_load x_drv and Iprobe 0 x_drv
        matrix[3, node["x_load"]], matrix[3, node["x_drv"]] = 1, -1
        matrix[node["x_load"], 3] += 1
        matrix[node["x_drv"], 3] -= 1
        source[3] = vprobe
        source[node["x_drv"]] += iprobe

        solution = np.linalg.solve(matrix, source)
        readings.append((solution[node["x_drv"]], solution[3]))
    return readings


@pytest.mark.parametrize("cut", ["output", "gate"])
def test_tian_against_nodal_solution(cut):
    freq = np.logspace(3, 9, 13)
    v_drive, i_probe = [], []
    for s in 2j * np.pi * freq:
        (voltage_run, _), (_, current_run) = probe_readings(s, cut)
        v_drive.append(voltage_run)
        i_probe.append(current_run)
    loop = measure.tian_loop_gain(v_drive, i_probe)
    expected = transconductor_loop(2j * np.pi * freq)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert loop[0].real == pytest.approx(GM * RO * RG / (RO + RF + RG), rel=1e-4)
    report(f"tian_loop_gain cut at the {cut}: low-frequency T = {loop[0].real:.4f}")


def test_tian_rejects():
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([0.5 + 0j, 0.4 + 0j], [0.1 + 0j])
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([0.5, np.nan], [0.1, 0.1])
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([], [])
    report("tian_loop_gain rejects mismatched and NaN readings")


# phase_margin

def test_phase_margin_one_pole():
    freq = np.logspace(0, 9, 181)
    loop = 1000.0 / (1 + 1j * freq / 1e3)
    margin, crossover = measure.phase_margin(freq, loop)
    assert margin == pytest.approx(90.0, abs=1.0)
    assert crossover == pytest.approx(1e3 * math.sqrt(1000.0 ** 2 - 1), rel=5e-3)
    report(f"phase_margin one pole: {margin:.2f} deg at {crossover / 1e6:.3f} MHz")


def test_phase_margin_two_poles():
    gain, first, second = 1000.0, 1e3, 2e6
    freq = np.logspace(0, 9, 361)
    loop = gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))

    # Solve |T| = 1 for the squared crossover frequency
    a, b = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2
    squared = (-b + math.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a)
    crossover = math.sqrt(squared)
    expected = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))

    margin, found = measure.phase_margin(freq, loop)
    assert found == pytest.approx(crossover, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.3)
    report(f"phase_margin two poles: {margin:.2f} deg, analytic {expected:.2f} deg")


def test_phase_margin_unwraps():
    freq = np.logspace(0, 9, 361)
    loop = 1e5 / (1 + 1j * freq / 10.0) / (1 + 1j * freq / 1e4) ** 3
    margin, crossover = measure.phase_margin(freq, loop)
    expected = 180 - math.degrees(math.atan(crossover / 10.0) + 3 * math.atan(crossover / 1e4))
    assert abs(1e5 / (1 + 1j * crossover / 10.0) / (1 + 1j * crossover / 1e4) ** 3) == pytest.approx(1.0, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin < -100.0
    report(f"phase_margin past -180 deg stays unwrapped: {margin:.1f} deg")


def test_phase_margin_rejects():
    freq = np.logspace(0, 9, 181)
    loop = 1000.0 / (1 + 1j * freq / 1e3)
    cases = [
        ("never crosses", freq[:60], loop[:60]),
        ("starts below 1", freq, loop / 2000.0),
        ("positive feedback", freq, -loop),
        ("magnitude only", freq, np.abs(loop)),
        ("NaN", freq, np.where(freq > 1e5, np.nan, loop)),
    ]
    for label, frequency, values in cases:
        with pytest.raises(MeasureError):
            measure.phase_margin(frequency, values)
        report(f"phase_margin rejects: {label}")


# settling_time

def test_settling_exponential():
    tau = 1e-6
    t = np.linspace(0, 10e-6, 4001)
    v = 1 - np.exp(-t / tau)
    assert measure.settling_time(t, v, 1.0, 0.01, 0.0) == pytest.approx(tau * math.log(100), rel=2e-3)

    delayed = np.where(t < 2e-6, 0.0, 1 - np.exp(-(t - 2e-6) / tau))
    assert measure.settling_time(t, delayed, 1.0, 0.01, 2e-6) == pytest.approx(tau * math.log(100), rel=2e-3)
    assert measure.settling_time(t, -delayed, -1.0, 0.01, 2e-6) == pytest.approx(tau * math.log(100), rel=2e-3)
    report(f"settling_time exponential: tau ln 100 = {tau * math.log(100) * 1e6:.4f} us")


def test_settling_ringing():
    tau, ring = 1e-6, 2e6
    t = np.linspace(0, 12e-6, 24001)

    def error(time):
        return np.exp(-time / tau) * np.cos(2 * np.pi * ring * time)

    v = 1 + error(t)

    # Find the last band edge crossing on a fine grid, then bisect it
    fine = np.linspace(0, 12e-6, 1_200_001)
    outside = np.nonzero(np.abs(error(fine)) > 0.01)[0][-1]
    low, high = fine[outside], fine[outside + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if abs(error(middle)) > 0.01 else (low, middle)
    expected = 0.5 * (low + high)

    settle = measure.settling_time(t, v, 1.0, 0.01, 0.0)
    assert settle == pytest.approx(expected, abs=2e-9)
    assert settle > 4.0e-6
    report(f"settling_time ringing: {settle * 1e6:.4f} us, expected {expected * 1e6:.4f} us")


def test_settling_rejects():
    t = np.linspace(0, 10e-6, 1001)
    v = 1 - np.exp(-t / 1e-6)
    cases = [
        ("last sample outside the band", t, v, 1e-5),
        ("record ends before t_start", t[:100], v[:100], 0.5),
        ("time not increasing", t[::-1], v, 0.01),
        ("NaN", t, np.where(t > 5e-6, np.nan, v), 0.01),
    ]
    for label, time, values, tolerance in cases:
        with pytest.raises(MeasureError):
            measure.settling_time(time, values, 1.0, tolerance, 2e-6)
        report(f"settling_time rejects: {label}")


# thd_dbc and amplitude_at

def uneven_sine(f0, periods, seed=7):
    generator = np.random.default_rng(seed)
    step = 1.0 / (f0 * 400)
    steps = step * generator.uniform(0.3, 1.7, int(periods * 420))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= periods / f0]
    phase = 2 * np.pi * f0 * t
    v = (0.8 * np.sin(phase + 0.3)
         + 0.8e-3 * np.sin(2 * phase + 1.1)
         + 0.8 * 10 ** (-70 / 20) * np.sin(3 * phase - 0.4)
         + 0.05)
    return t, v


def test_thd_uneven_grid():
    f0 = 405e3
    t, v = uneven_sine(f0, 14)
    thd = measure.thd_dbc(t, v, f0, 10)
    assert thd == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.1)
    assert measure.thd_dbc(t, v, f0, 10, harmonics=2) == pytest.approx(-60.0, abs=0.1)
    assert measure.amplitude_at(t, v, f0, 10) == pytest.approx(0.8, rel=1e-3)
    report(f"thd_dbc uneven grid: {thd:.3f} dBc, expected -59.586 dBc")


def test_harmonics_apart():
    f0 = 405e3
    t, v = uneven_sine(f0, 14)
    second = measure.harmonic_dbc(t, v, f0, 10, 2)
    third = measure.harmonic_dbc(t, v, f0, 10, 3)
    assert second == pytest.approx(-60.0, abs=0.1)
    assert third == pytest.approx(-70.0, abs=0.1)
    report(f"harmonic_dbc: HD2 {second:.3f} dBc and HD3 {third:.3f} dBc, expected -60 and -70")

    for bad in (1, 0, True, 2.0):
        with pytest.raises(MeasureError):
            measure.harmonic_dbc(t, v, f0, 10, bad)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(t, v, f0, 20, 2)
    report("harmonic_dbc rejects orders below 2 and short records")


def test_thd_rejects():
    f0 = 405e3
    t, v = uneven_sine(f0, 4)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t, v, f0, 5)
    with pytest.raises(MeasureError):
        measure.amplitude_at(t, v, f0, 5)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t, v, f0, 0)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t, np.where(t > t[-1] / 2, np.nan, v), f0, 2)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t[::-1], v, f0, 2)
    report("thd_dbc rejects short records, zero periods, NaN and reversed time")


# intermodulation_dbc

def two_tones(first, second, lower, upper, f1=1.5e6, f2=1.8e6, stop=12e-6):
    """Tones of peaks first and second at f1 and f2, with products at 2 f1 - f2 and 2 f2 - f1.

    The step is 1 ns, as in the thd_band bench, because the record's linear interpolation
    leaves a floor near -75 dBc at 2.5 ns.
    """
    t = np.arange(0, stop, 1e-9)
    v = (first * np.sin(2 * np.pi * f1 * t) + second * np.sin(2 * np.pi * f2 * t + 0.7)
         + lower * np.sin(2 * np.pi * (2 * f1 - f2) * t - 0.2) + upper * np.sin(2 * np.pi * (2 * f2 - f1) * t + 1.3)
         + 0.02)
    return t, v


def test_intermodulation_products():
    t, v = two_tones(0.3, 0.25, 2.5e-4, 2.5e-5)
    lower, upper = measure.intermodulation_dbc(t, v, 1.5e6, 1.8e6, 2)
    assert lower == pytest.approx(-60.0, abs=0.05)
    assert upper == pytest.approx(-80.0, abs=0.05)
    report(f"intermodulation_dbc: {lower:.3f} and {upper:.3f} dBc, expected -60 and -80")

    # the smaller tone is the reference in either order, and the products follow the tones' order
    t, v = two_tones(0.25, 0.3, 2.5e-4, 2.5e-5)
    assert measure.intermodulation_dbc(t, v, 1.5e6, 1.8e6, 2) == pytest.approx((-60.0, -80.0), abs=0.05)
    assert measure.intermodulation_dbc(t, v, 1.8e6, 1.5e6, 2) == pytest.approx((-80.0, -60.0), abs=0.05)
    report("intermodulation_dbc: the smaller tone in either order, products swapped with the tones")


def test_intermodulation_rejects():
    t, v = two_tones(0.3, 0.25, 2.5e-4, 2.5e-5)
    for label, f1, f2, periods in [("non-integer tone", 1.5e6 + 0.5, 1.8e6, 2), ("equal tones", 1.5e6, 1.5e6, 2),
                                   ("no lower product", 0.5e6, 1.8e6, 2), ("longer than the record", 1.5e6, 1.8e6, 4),
                                   ("zero periods", 1.5e6, 1.8e6, 0), ("negative tone", -1.5e6, 1.8e6, 2)]:
        with pytest.raises(MeasureError):
            measure.intermodulation_dbc(t, v, f1, f2, periods)
        report(f"intermodulation_dbc rejects: {label}")
    with pytest.raises(MeasureError):
        measure.intermodulation_dbc(t, np.where(t > 6e-6, np.nan, v), 1.5e6, 1.8e6, 2)
    with pytest.raises(MeasureError):
        measure.intermodulation_dbc(t, v[:-1], 1.5e6, 1.8e6, 2)
    report("intermodulation_dbc rejects NaN and a record of unequal lengths")


# worst

def test_worst():
    figures = {"tt": 1.5, "ss_cold": -2.0, "ff_hot": 3.0}
    reverse = dict(reversed(list(figures.items())))
    for table in (figures, reverse):
        assert measure.worst(table) == ("ss_cold", -2.0)
        assert measure.worst(table, lowest=False) == ("ff_hot", 3.0)
    report("worst picks the lowest and the highest in both orders")

    for bad in ({}, {"tt": float("nan"), "ss_cold": 1.0}, {"tt": None}):
        with pytest.raises(MeasureError):
            measure.worst(bad)
    report("worst rejects empty and non-finite figures")


def trim_capacitances(unit_counts, unit=300.0, parasitic=0.0):
    """Capacitance at every code of an array with the given units in the fixed part and bits 0 to 3."""
    fixed, *bits = unit_counts
    return {code: parasitic + unit * (fixed + sum(bits[j] for j in range(4) if (code >> j) & 1))
            for code in range(16)}


def test_trim_step_error_binary():
    print("an array of 21 units and binary bits has no step error, with or without a fixed parasitic")
    assert measure.trim_step_error_lsb(trim_capacitances((21, 1, 2, 4, 8))) == pytest.approx(0, abs=1e-12)
    values = trim_capacitances((21, 1, 2, 4, 8), parasitic=250.0)
    assert measure.trim_step_error_lsb(values) == pytest.approx(0, abs=1e-12)
    assert measure.trim_lsb(values) == pytest.approx(300.0)


def test_trim_step_error_one_unit_slip():
    print("bit 1 with three units: the mean step is 16/15 unit, code 0010 reads 2.8125 LSB")
    error = measure.trim_step_error_lsb(trim_capacitances((21, 1, 3, 4, 8)))
    assert error == pytest.approx(3 * 15 / 16 - 2)
    print("bit 3 with seven units: code 0111 reads 7.5 LSB")
    assert measure.trim_step_error_lsb(trim_capacitances((21, 1, 2, 4, 7))) == pytest.approx(7 * 15 / 14 - 7)
    print("bit 0 with two units: code 0001 reads 30/16 LSB")
    assert measure.trim_step_error_lsb(trim_capacitances((21, 2, 2, 4, 8))) == pytest.approx(2 * 15 / 16 - 1)


def test_trim_step_error_off_capacitance():
    print("a switch's off capacitance, in parallel with its idle bit, shortens that bit's step")
    off = {0: 5.0, 1: 10.0, 2: 40.0, 3: 160.0}
    values = {code: 21 * 300.0 + sum(300.0 * (1 << j) if (code >> j) & 1 else off[j] for j in range(4))
              for code in range(16)}
    steps = [300.0 * (1 << j) - off[j] for j in range(4)]
    lsb = sum(steps) / 15
    expected = max(abs(sum(steps[j] for j in range(4) if (code >> j) & 1) / lsb - code) for code in range(16))
    assert measure.trim_step_error_lsb(values) == pytest.approx(expected)
    assert 0.15 < expected < 0.17


def test_trim_step_error_rejects():
    values = trim_capacitances((21, 1, 2, 4, 8))
    del values[7]
    with pytest.raises(MeasureError):
        measure.trim_step_error_lsb(values)
    values = trim_capacitances((21, 1, 2, 4, 8))
    values[3] = float("nan")
    with pytest.raises(MeasureError):
        measure.trim_step_error_lsb(values)
    values = trim_capacitances((21, 1, 2, 4, 8))
    values[15], values[0] = values[0], values[15]
    with pytest.raises(MeasureError):
        measure.trim_step_error_lsb(values)
