"""Tests of the rational fit and the op-amp's named roots"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import rational_fit  # noqa: E402
from rational_fit import FitError  # noqa: E402

TWO_PI = 2.0 * math.pi
FREQ = np.logspace(0, 10, 201)
GAIN = 3000.0
DOMINANT = -TWO_PI * 36e3
ZERO = -TWO_PI * 115e6
W0, Q = TWO_PI * 250e6, 0.55
PAIR = -W0 / (2 * Q) + 1j * W0 * math.sqrt(1 - 1 / (4 * Q * Q))
# Two real poles instead of the pair
REAL_PAIR = (-TWO_PI * 180e6, -TWO_PI * 340e6)


def response(poles, zeros=(ZERO,), gain=GAIN, freq=FREQ):
    s = TWO_PI * 1j * freq
    value = np.full(freq.shape, gain, dtype=complex)
    for zero in zeros:
        value *= 1 - s / zero
    for pole in poles:
        value /= 1 - s / pole
    return value


def named(poles, zeros=(ZERO,), **band):
    fit = rational_fit.fit_rational(FREQ, response(poles, zeros), len(zeros), len(poles), **band)
    return fit, rational_fit.opamp_roots(fit)


def values(roots):
    return roots.dominant, roots.pair_w0, roots.pair_q, roots.zero


def test_recovers_three_poles_and_a_zero():
    print("dominant pole, complex pair and LHP zero come back within 1%")
    fit, roots = named([DOMINANT, PAIR, PAIR.conjugate()])
    assert fit.dc_gain == pytest.approx(GAIN, rel=0.01)
    assert np.allclose(fit.poles, [DOMINANT, PAIR.conjugate(), PAIR], rtol=0.01) or \
        np.allclose(fit.poles, [DOMINANT, PAIR, PAIR.conjugate()], rtol=0.01)
    assert fit.zeros[0] == pytest.approx(ZERO, rel=0.01)
    assert roots.dominant == pytest.approx(DOMINANT, rel=0.01)
    assert roots.pair_w0 == pytest.approx(W0, rel=0.01)
    assert roots.pair_q == pytest.approx(Q, rel=0.01)
    assert roots.zero == pytest.approx(ZERO, rel=0.01)
    assert fit.error_db < 0.01 and fit.error_deg < 0.1


def test_real_pair_in_any_order():
    print("two real non-dominant poles give w0 = sqrt(p2 p3) and Q = sqrt(p2 p3) / (p2 + p3), in either order")
    second, third = REAL_PAIR
    w0 = math.sqrt(second * third)
    q = w0 / abs(second + third)
    results = []
    for poles in ([DOMINANT, second, third], [third, DOMINANT, second], [second, third, DOMINANT]):
        fit, roots = named(poles)
        results.append(roots)
        assert roots.dominant == pytest.approx(DOMINANT, rel=0.01)
        assert roots.pair_w0 == pytest.approx(w0, rel=0.01)
        assert roots.pair_q == pytest.approx(q, rel=0.01)
        assert roots.zero == pytest.approx(ZERO, rel=0.01)

        # The naming alone, from the fit's roots in another order
        shuffled = rational_fit.Fit(fit.dc_gain, fit.zeros, fit.poles[::-1], fit.error_db, fit.error_deg,
                                    fit.band_hz, fit.iterations)
        assert values(rational_fit.opamp_roots(shuffled)) == values(roots)
    assert values(results[1]) == pytest.approx(values(results[0]), rel=1e-6)
    assert values(results[2]) == pytest.approx(values(results[0]), rel=1e-6)


def test_complex_pair_listed_either_way():
    print("the pair listed conjugate first names the same roots")
    _, first = named([DOMINANT, PAIR, PAIR.conjugate()])
    _, swapped = named([PAIR.conjugate(), PAIR, DOMINANT])
    assert values(swapped) == pytest.approx(values(first), rel=1e-6)


def test_noisy_data_fails():
    print("5% random complex noise exceeds the fit's tolerance")
    rng = np.random.default_rng(7)
    clean = response([DOMINANT, PAIR, PAIR.conjugate()])
    noise = 0.05 * np.abs(clean) * (rng.standard_normal(FREQ.size) + 1j * rng.standard_normal(FREQ.size)) / math.sqrt(2)
    with pytest.raises(FitError, match="worst error"):
        rational_fit.fit_rational(FREQ, clean + noise, 1, 3)


def test_wrong_order_fails():
    print("two poles can't fit a three-pole response")
    with pytest.raises(FitError, match="wrong order"):
        rational_fit.fit_rational(FREQ, response([DOMINANT, PAIR, PAIR.conjugate()]), 1, 2)


def test_truncated_data_fails():
    print("a band stopping at 40 MHz can't place a 250 MHz pair; one stopping at 100 MHz still can")
    poles = [DOMINANT, PAIR, PAIR.conjugate()]
    with pytest.raises(FitError, match="beyond the band's top"):
        named(poles, f_max_hz=40e6)
    keep = FREQ <= 40e6
    with pytest.raises(FitError, match="beyond the band's top"):
        rational_fit.fit_rational(FREQ[keep], response(poles)[keep], 1, 3)
    _, roots = named(poles, f_max_hz=100e6)
    assert roots.pair_w0 == pytest.approx(W0, rel=0.01)


def test_right_half_plane_pole_fails():
    print("an unstable pole is refused")
    with pytest.raises(FitError, match="left half-plane"):
        named([-DOMINANT, PAIR, PAIR.conjugate()])


def test_no_convergence_fails(monkeypatch):
    print("a fit that needs more than the allowed iterations is refused")
    monkeypatch.setattr(rational_fit, "MAX_ITERATIONS", 1)
    with pytest.raises(FitError, match="converge"):
        named([DOMINANT, PAIR, PAIR.conjugate()])


GOOD = response([DOMINANT, PAIR, PAIR.conjugate()])


@pytest.mark.parametrize("label, freq, data, extra", [
    ("NaN", FREQ, np.where(FREQ == FREQ[50], np.nan, GOOD), {}),
    ("unsorted", FREQ[::-1], GOOD[::-1], {}),
    ("repeated frequency", np.concatenate((FREQ[:1], FREQ[:-1])), GOOD, {}),
    ("wrong length", FREQ[:-1], GOOD, {}),
    ("real-only magnitude", FREQ, np.abs(GOOD), {}),
    ("too short", FREQ[:5], GOOD[:5], {}),
    ("band beyond the data", FREQ, GOOD, {"f_max_hz": 2e10}),
    ("2-D", FREQ[None, :], GOOD[None, :], {}),
])
def test_garbled_data_fails(label, freq, data, extra):
    print(f"garbled data: {label}")
    with pytest.raises(FitError):
        rational_fit.fit_rational(freq, data, 1, 3, **extra)


def test_opamp_roots_counts():
    print("a fit with other counts, a complex dominant pole or a right-half-plane zero is not named")
    fit, _ = named([DOMINANT, PAIR, PAIR.conjugate()])
    with pytest.raises(FitError, match="expected 1 zeros and 4 poles"):
        rational_fit.opamp_roots(fit, parasitic_poles=1)
    two_poles = rational_fit.Fit(GAIN, fit.zeros, fit.poles[:2], 0.0, 0.0, (1.0, 1e10), 1)
    with pytest.raises(FitError, match="expected"):
        rational_fit.opamp_roots(two_poles)
    rhp = rational_fit.Fit(GAIN, -fit.zeros, fit.poles, 0.0, 0.0, (1.0, 1e10), 1)
    with pytest.raises(FitError, match="left half-plane"):
        rational_fit.opamp_roots(rhp)
    complex_low = rational_fit.Fit(GAIN, fit.zeros, np.array([PAIR / 1e4, PAIR.conjugate() / 1e4, DOMINANT]),
                                   0.0, 0.0, (1.0, 1e10), 1)
    with pytest.raises(FitError, match="no dominant pole"):
        rational_fit.opamp_roots(complex_low)


def test_parasitic_roots():
    print("right-half-plane zeros and a far pole above the pair are named parasitic")
    rhp_zeros = (TWO_PI * 1.7e9, TWO_PI * 2.1e9)
    far = -TWO_PI * 26e9
    fit = rational_fit.fit_rational(FREQ, response([DOMINANT, PAIR, PAIR.conjugate(), far], (ZERO,) + rhp_zeros),
                                    3, 4)
    roots = rational_fit.opamp_roots(fit, parasitic_zeros=2, parasitic_poles=1)
    assert roots.pair_w0 == pytest.approx(W0, rel=0.01)
    assert roots.pair_q == pytest.approx(Q, rel=0.01)
    assert roots.zero == pytest.approx(ZERO, rel=0.01)
    assert np.allclose(np.sort(roots.parasitic_zeros.real), rhp_zeros, rtol=0.01)
    assert roots.parasitic_poles[0] == pytest.approx(far, rel=0.01)
