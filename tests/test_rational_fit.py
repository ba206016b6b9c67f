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


# A real pair whose lower pole lies 4.5% above the nulling zero, with
# right-half-plane zeros and a far pole like op-amp A's at ss_hot
DOUBLET_ZERO = -TWO_PI * 127e6
LOWER, UPPER = -TWO_PI * 133e6, -TWO_PI * 346e6
RHP_ZEROS = (TWO_PI * 1.36e9, TWO_PI * 2.03e9)
FAR = -TWO_PI * 29e9


def noisy(data, noise, seed):
    rng = np.random.default_rng(seed)
    return data * (1 + noise * (rng.standard_normal(data.size) + 1j * rng.standard_normal(data.size)))


@pytest.mark.parametrize("label, zero, pole", [
    ("lower", DOUBLET_ZERO, LOWER),
    ("upper", -TWO_PI * 340e6, UPPER),
])
def test_doublet_on_the_pair_is_named(label, zero, pole):
    print(f"nulling zero next to the pair's {label} real pole: both kept, w0 = sqrt(p2 p3), Q and the zero within 0.1%")
    data = response([DOMINANT, LOWER, UPPER, FAR], (zero,) + RHP_ZEROS)
    fit = rational_fit.fit_rational(FREQ, data, 3, 4, keep_doublets=True)
    roots = rational_fit.opamp_roots(fit, parasitic_zeros=2, parasitic_poles=1)
    w0 = math.sqrt(LOWER * UPPER)
    print(f"  w0 {roots.pair_w0 / TWO_PI / 1e6:.3f} MHz, Q {roots.pair_q:.4f}, zero {roots.zero / TWO_PI / 1e6:.3f} MHz, "
          f"spread {roots.doublet.spread:.2g}")
    assert roots.dominant == pytest.approx(DOMINANT, rel=1e-3)
    assert roots.pair_w0 == pytest.approx(w0, rel=1e-3)
    assert roots.pair_q == pytest.approx(w0 / abs(LOWER + UPPER), rel=1e-3)
    assert roots.zero == pytest.approx(zero, rel=1e-3)
    assert roots.doublet.zero == pytest.approx(zero, rel=1e-3)
    assert roots.doublet.pole == pytest.approx(pole, rel=1e-3)
    assert 0 <= roots.doublet.spread < 1e-3
    assert np.allclose(np.sort(roots.parasitic_zeros.real), RHP_ZEROS, rtol=1e-3)
    assert roots.parasitic_poles[0] == pytest.approx(FAR, rel=1e-3)

    # Refused unless asked for
    with pytest.raises(FitError, match="nearly cancel: the data can't place them"):
        rational_fit.fit_rational(FREQ, data, 3, 4)


def test_no_doublet_is_none():
    print("a zero 10% clear of the pair's poles gives no doublet")
    data = response([DOMINANT, LOWER, UPPER, FAR], (-TWO_PI * 120e6,) + RHP_ZEROS)
    fit = rational_fit.fit_rational(FREQ, data, 3, 4, keep_doublets=True)
    assert fit.doublets == ()
    assert rational_fit.opamp_roots(fit, parasitic_zeros=2, parasitic_poles=1).doublet is None


def test_noisy_doublet_stays_within_its_spread():
    print("a 4.5% doublet under 0.1% noise is kept, and lies within its stated spread of the true roots")
    for seed in range(3):
        data = noisy(response([DOMINANT, LOWER, UPPER, FAR], (DOUBLET_ZERO,) + RHP_ZEROS), 1e-3, seed)
        fit = rational_fit.fit_rational(FREQ, data, 3, 4, keep_doublets=True)
        roots = rational_fit.opamp_roots(fit, parasitic_zeros=2, parasitic_poles=1)
        moved = max(abs(roots.doublet.zero / DOUBLET_ZERO - 1), abs(roots.doublet.pole / LOWER - 1))
        print(f"  seed {seed}: doublet moved {moved:.1%}, spread {roots.doublet.spread:.1%}")
        assert 0 < moved <= roots.doublet.spread <= rational_fit.DOUBLET_PLACED


@pytest.mark.parametrize("label, poles, zeros, noise, seed", [
    ("2% apart under 0.1% noise", [DOMINANT, -TWO_PI * 129.5e6, UPPER, FAR], (DOUBLET_ZERO,) + RHP_ZEROS, 1e-3, 0),
    ("2% apart under 0.1% noise, another draw", [DOMINANT, -TWO_PI * 129.5e6, UPPER, FAR],
     (DOUBLET_ZERO,) + RHP_ZEROS, 1e-3, 1),
    ("a zero exactly on a pole", [DOMINANT, LOWER, UPPER, FAR], (LOWER,) + RHP_ZEROS, 0.0, 0),
])
def test_doublet_the_data_cannot_place_fails(label, poles, zeros, noise, seed):
    print(f"a doublet {label}: the data can't place it")
    data = noisy(response(poles, zeros), noise, seed)
    with pytest.raises(FitError, match=r"nearly cancel, and the data place them only within .* more than 10%"):
        rational_fit.fit_rational(FREQ, data, 3, 4, keep_doublets=True)


@pytest.mark.parametrize("label, poles, zeros", [
    ("the dominant pole", [DOMINANT, PAIR, PAIR.conjugate(), FAR], (DOMINANT * 1.03,) + RHP_ZEROS),
    ("the far pole", [DOMINANT, LOWER, UPPER, FAR], (ZERO, RHP_ZEROS[0], FAR * 0.97)),
])
def test_doublet_away_from_the_pair_fails(label, poles, zeros):
    print(f"a doublet at {label} is placed by the fit but no op-amp root names it")
    fit = rational_fit.fit_rational(FREQ, response(poles, zeros), 3, 4, keep_doublets=True)
    assert len(fit.doublets) == 1
    with pytest.raises(FitError, match="not the nulling zero and a pole of a real pair"):
        rational_fit.opamp_roots(fit, parasitic_zeros=2, parasitic_poles=1)


def test_doublet_on_a_complex_pair_fails():
    print("a kept doublet beside a complex pair is not named")
    fit, _ = named([DOMINANT, PAIR, PAIR.conjugate()])
    beside = rational_fit.Fit(fit.dc_gain, fit.zeros, fit.poles, fit.error_db, fit.error_deg, fit.band_hz,
                              fit.iterations, (rational_fit.Doublet(fit.zeros[0], fit.poles[1], 0.01),))
    with pytest.raises(FitError, match="not the nulling zero and a pole of a real pair"):
        rational_fit.opamp_roots(beside)
