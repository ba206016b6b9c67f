"""Rational fit of a sampled frequency response, and the named roots of a two-stage op-amp.

The fit is H(s) = K * prod(1 - s/z_i) / prod(1 - s/p_j), found by
Sanathanan-Koerner iteration: the linearised least-squares problem
N(s) - H D(s) = 0 is solved again and again with each row divided by
H D_prev(s), the previous denominator, so that the iteration converges to
a minimum of the relative error N / (H D) - 1. The first weight comes
from real poles spread over the band. s is scaled by the band's geometric
mean frequency, and the columns are scaled to unit norm, which keeps the
monomial basis usable over ten decades at the orders used here.
"""

import math
from dataclasses import dataclass
from typing import NamedTuple, Optional

import numpy as np

# A fit must match every sample within these, or its order or its data are wrong
MAX_ERROR_DB = 0.1
MAX_ERROR_DEG = 1.0
# A root up to 4 times beyond the band's top (or below its bottom) still turns
# the phase at that edge by atan(1/4) = 14 degrees, 14 times MAX_ERROR_DEG, so
# the data place it. One further out is a guess.
BEYOND_BAND = 4.0
# A pole and a zero closer than this (relative) nearly cancel, and the data
# may not place either of them.
DOUBLET = 0.05
# A doublet is kept only where three standard errors of each of its roots lie
# within this. The errors are linearised, with the fit's residual taken as
# independent errors, so they run optimistic: on noisy synthetic doublets that
# passed, 94% of the roots lay within three of them of the truth, none beyond 12%.
DOUBLET_PLACED = 0.10
# A doublet slows the iteration to a linear convergence: op-amp A at ss_hot,
# fitted up to 20 GHz, takes 33 iterations, each moving the poles about half
# as far as the one before. Allow well beyond that.
MAX_ITERATIONS = 100
# Converged when no pole moves by more than this (relative) in one iteration
CONVERGED = 1e-9


class FitError(ValueError):
    """The response can't be fitted, or the fit can't be trusted."""


class Doublet(NamedTuple):
    """A near-cancelling zero and pole in rad/s, and three standard errors of the worse-placed one (relative)."""
    zero: complex
    pole: complex
    spread: float


@dataclass
class Fit:
    """A fitted response. Roots are in rad/s, sorted by magnitude; doublets holds the doublets kept."""
    dc_gain: float
    zeros: np.ndarray
    poles: np.ndarray
    error_db: float
    error_deg: float
    band_hz: tuple
    iterations: int
    doublets: tuple = ()

    def response(self, freq_hz):
        """Return the fitted response at freq_hz."""
        s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
        value = np.full(s.shape, self.dc_gain, dtype=complex)
        for zero in self.zeros:
            value *= 1.0 - s / zero
        for pole in self.poles:
            value /= 1.0 - s / pole
        return value


@dataclass
class OpampRoots:
    """Named roots of a two-stage op-amp, in rad/s.

    dominant and zero are the (negative) roots themselves; pair_w0 is the
    non-dominant pair's natural frequency and pair_q its Q. doublet is the
    nulling zero and the pair's pole where they nearly cancel, else None.
    """
    dominant: float
    pair_w0: float
    pair_q: float
    zero: float
    parasitic_zeros: np.ndarray
    parasitic_poles: np.ndarray
    doublet: Optional[Doublet] = None


# Input checks

def _count(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise FitError(f"{name}: expected an integer of at least {minimum}, got {value!r}")
    return int(value)


def _samples(freq_hz, response, unknowns, f_max_hz):
    try:
        freq = np.asarray(freq_hz)
        data = np.asarray(response)
    except Exception as error:
        raise FitError(f"data: not an array ({error})") from None
    if freq.ndim != 1 or data.ndim != 1:
        raise FitError(f"data: expected 1-D arrays, got shapes {freq.shape} and {data.shape}")
    if freq.size != data.size:
        raise FitError(f"frequency has {freq.size} points but response has {data.size}")
    if np.iscomplexobj(freq) or freq.dtype.kind not in "iuf":
        raise FitError("frequency: expected real numbers")
    if not np.iscomplexobj(data):
        raise FitError("response: expected complex values (a magnitude alone can't be fitted)")
    freq = freq.astype(float)
    data = data.astype(complex)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(data))):
        raise FitError("data: holds NaN or infinite values")
    if np.any(np.diff(freq) <= 0):
        raise FitError("frequency: not strictly increasing")
    if freq.size == 0 or freq[0] <= 0:
        raise FitError("frequency: must be positive")
    if np.any(data == 0):
        raise FitError("response: zero has no relative error")

    # Cut the band
    if f_max_hz is not None:
        try:
            f_max_hz = float(f_max_hz)
        except (TypeError, ValueError):
            raise FitError(f"f_max_hz: not a number ({f_max_hz!r})") from None
        if not math.isfinite(f_max_hz) or f_max_hz > freq[-1] * (1 + 1e-9):
            raise FitError(f"f_max_hz {f_max_hz:g} Hz lies beyond the data ({freq[-1]:g} Hz)")
        inside = freq <= f_max_hz * (1 + 1e-9)
        freq, data = freq[inside], data[inside]

    # Two complex samples a coefficient, so that noise shows in the error
    if freq.size < 2 * unknowns:
        raise FitError(f"data: {freq.size} points in the band, a fit with {unknowns} coefficients needs {2 * unknowns}")
    return freq, data


# Fit

def _solve(s, data, zeros, poles):
    """Sanathanan-Koerner iteration; returns the numerator and denominator coefficients, lowest power first."""
    powers_n = s[:, None] ** np.arange(zeros + 1)
    powers_d = s[:, None] ** np.arange(1, poles + 1)

    # Start from real poles spread evenly over the band in log frequency. A
    # start from D = 1 lets the top of the band outweigh the rest, and on
    # noisy data the iteration then settles far from the best fit.
    start = np.logspace(math.log10(abs(s[0])), math.log10(abs(s[-1])), poles + 2)[1:-1]
    denominator = np.poly(-start)[::-1] / np.prod(start)
    previous = None
    for iteration in range(1, MAX_ITERATIONS + 1):
        weight = 1.0 / np.polyval(denominator[::-1], s)
        matrix = np.hstack((powers_n * (weight / data)[:, None], -powers_d * weight[:, None]))
        matrix = np.vstack((matrix.real, matrix.imag))
        target = np.concatenate((weight.real, weight.imag))
        scale = np.linalg.norm(matrix, axis=0)
        if np.any(scale == 0):
            raise FitError("the fit's equations are degenerate")
        solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
        numerator = solution[:zeros + 1]
        denominator = np.concatenate(([1.0], solution[zeros + 1:]))

        # Converged when the poles stop moving
        roots = np.sort_complex(np.roots(denominator[::-1]))
        if previous is not None and roots.size == previous.size:
            if np.all(np.abs(roots - previous) <= CONVERGED * np.abs(roots)):
                return numerator, denominator, iteration
        previous = roots
    ratio = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s) / data
    raise FitError(f"the fit did not converge in {MAX_ITERATIONS} iterations (last worst error "
                   f"{np.max(np.abs(20.0 * np.log10(np.abs(ratio)))):.3g} dB; noisy data or the wrong order?)")


def fit_rational(freq_hz, response, zeros, poles, f_max_hz=None, keep_doublets=False):
    """Fit K * prod(1 - s/z_i) / prod(1 - s/p_j) to complex response samples.

    zeros and poles are the counts. The band runs from the lowest frequency
    to f_max_hz (default: the highest). Raises FitError on garbled data,
    on a fit worse than MAX_ERROR_DB or MAX_ERROR_DEG anywhere in the band,
    on a pole in the right half-plane, on a root more than BEYOND_BAND
    beyond either edge of the band, and when the iteration does not
    converge. A pole-zero pair closer than DOUBLET fails too, unless
    keep_doublets is set and the data place both roots within
    DOUBLET_PLACED; such a doublet is listed in the fit's doublets.
    """
    zeros = _count("zeros", zeros, 0)
    poles = _count("poles", poles, 1)
    if zeros > poles:
        raise FitError(f"{zeros} zeros and {poles} poles: the response must be proper")
    freq, data = _samples(freq_hz, response, zeros + poles + 1, f_max_hz)

    # Scale s by the band's geometric mean
    w_ref = 2.0 * np.pi * math.sqrt(freq[0] * freq[-1])
    s = 2j * np.pi * freq / w_ref
    numerator, denominator, iterations = _solve(s, data, zeros, poles)
    if numerator[0] == 0:
        raise FitError("the fitted DC gain is zero")
    zero_roots = np.roots(numerator[::-1]) * w_ref
    pole_roots = np.roots(denominator[::-1]) * w_ref
    if zero_roots.size != zeros or pole_roots.size != poles:
        raise FitError(f"the fit lost a root: {zero_roots.size} zeros and {pole_roots.size} poles")

    # Worst errors over the band
    ratio = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s) / data
    error_db = float(np.max(np.abs(20.0 * np.log10(np.abs(ratio)))))
    error_deg = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    fit = Fit(dc_gain=float(numerator[0]), zeros=zero_roots[np.argsort(np.abs(zero_roots))],
              poles=pole_roots[np.argsort(np.abs(pole_roots))], error_db=error_db, error_deg=error_deg,
              band_hz=(float(freq[0]), float(freq[-1])), iterations=iterations)
    fit.doublets = _check(fit, freq, data, keep_doublets)
    return fit


def _hz(root):
    return f"{abs(root) / (2.0 * np.pi):.4g} Hz"


def _root_errors(fit, freq, data):
    """Standard errors of ln|root| of the fit's zeros, then its poles, with its residual taken as independent errors.

    The parameters are ln K, ln r of each real root, and ln|r| and the angle
    of each complex pair. A singular sensitivity gives infinite errors.
    """
    s = 2j * np.pi * freq
    columns = [np.ones(s.shape, dtype=complex)]
    column_of = []
    for sign, roots in ((1.0, fit.zeros), (-1.0, fit.poles)):
        first = len(column_of)
        for root in roots:
            term = sign * (s / root) / (1.0 - s / root)
            if _is_real(root):
                column_of.append(len(columns))
                columns.append(term)
            elif root.imag > 0:
                partner = sign * (s / np.conj(root)) / (1.0 - s / np.conj(root))
                column_of.append(len(columns))
                columns += [term + partner, 1j * (term - partner)]
            else:
                column_of.append(None)

        # The lower root of a complex pair shares the upper one's columns
        for index, root in enumerate(roots):
            if column_of[first + index] is None:
                column_of[first + index] = column_of[first + int(np.argmin(np.abs(roots - np.conj(root))))]
                if column_of[first + index] is None:
                    raise FitError(f"the complex root at {_hz(root)} has no conjugate")

    matrix = np.array(columns).T
    matrix = np.vstack((matrix.real, matrix.imag))
    residual = np.log(fit.response(freq) / data)
    sigma = math.sqrt(float(np.sum(np.abs(residual) ** 2)) / (matrix.shape[0] - matrix.shape[1]))
    _, singular, right = np.linalg.svd(matrix, full_matrices=False)
    if not singular[-1] > 1e-14 * singular[0]:
        return np.full(len(column_of), np.inf)
    variance = np.sum((right / singular[:, None]) ** 2, axis=0)
    return sigma * np.sqrt(variance)[column_of]


def _check(fit, freq, data, keep_doublets=False):
    """Raise FitError unless the fit matches its data and the data place every root; return the doublets kept."""
    if fit.error_db > MAX_ERROR_DB or fit.error_deg > MAX_ERROR_DEG:
        raise FitError(f"worst error {fit.error_db:.3g} dB and {fit.error_deg:.3g} deg, more than "
                       f"{MAX_ERROR_DB} dB or {MAX_ERROR_DEG} deg (noisy data or the wrong order)")
    for pole in fit.poles:
        if pole.real >= 0:
            raise FitError(f"pole at {_hz(pole)} ({pole.real:.4g}{pole.imag:+.4g}j rad/s) "
                           "is not in the left half-plane")

    # Every root within BEYOND_BAND of the band
    low, high = (2.0 * np.pi * edge for edge in fit.band_hz)
    for kind, roots in (("zero", fit.zeros), ("pole", fit.poles)):
        for root in roots:
            if abs(root) > BEYOND_BAND * high:
                raise FitError(f"{kind} at {_hz(root)} lies more than {BEYOND_BAND:g} times beyond the band's top "
                               f"({fit.band_hz[1]:.4g} Hz): the data can't place it")
            if abs(root) < low / BEYOND_BAND:
                raise FitError(f"{kind} at {_hz(root)} lies more than {BEYOND_BAND:g} times below the band's bottom "
                               f"({fit.band_hz[0]:.4g} Hz): the data can't place it")

    # Cancelling doublets only where the data place them
    kept = []
    errors = None
    for zero_index, zero in enumerate(fit.zeros):
        for pole_index, pole in enumerate(fit.poles):
            if not abs(zero - pole) < DOUBLET * abs(pole):
                continue
            if not keep_doublets:
                raise FitError(f"zero at {_hz(zero)} and pole at {_hz(pole)} nearly cancel: the data can't place them")
            if errors is None:
                errors = _root_errors(fit, freq, data)
            spread = 3.0 * max(errors[zero_index], errors[fit.zeros.size + pole_index])
            if not spread <= DOUBLET_PLACED:
                raise FitError(f"zero at {_hz(zero)} and pole at {_hz(pole)} nearly cancel, and the data place them "
                               f"only within {spread:.1%} (three standard errors), more than {DOUBLET_PLACED:.0%}")
            kept.append(Doublet(complex(zero), complex(pole), float(spread)))
    return tuple(kept)


# Op-amp roots

def _is_real(root):
    return abs(root.imag) <= 1e-9 * abs(root)


def opamp_roots(fit, parasitic_zeros=0, parasitic_poles=0):
    """Name the roots of a two-stage Miller op-amp's fit.

    The fit must hold 1 + parasitic_zeros zeros and 3 + parasitic_poles
    poles. The lowest pole is the dominant one and must be real. The next
    two are the non-dominant pair: a complex pair gives w0 = |p| and
    Q = w0 / (2 |Re p|), two real poles give w0 = sqrt(p2 p3) and
    Q = sqrt(p2 p3) / |p2 + p3|. The lowest zero is the nulling resistor's
    and must be real and in the left half-plane. The other roots are
    parasitic, and must all lie above the pair's w0. The only doublet of the
    fit that is named is the nulling zero with one real pole of the pair.
    """
    zeros = np.asarray(fit.zeros, dtype=complex)
    poles = np.asarray(fit.poles, dtype=complex)
    if zeros.size != 1 + parasitic_zeros or poles.size != 3 + parasitic_poles:
        raise FitError(f"expected {1 + parasitic_zeros} zeros and {3 + parasitic_poles} poles, "
                       f"the fit has {zeros.size} and {poles.size}")
    zeros = zeros[np.argsort(np.abs(zeros))]
    poles = poles[np.argsort(np.abs(poles))]

    # Dominant pole
    dominant = poles[0]
    if not _is_real(dominant) or dominant.real >= 0:
        raise FitError(f"the lowest pole ({dominant:.4g} rad/s) is not real and negative: no dominant pole")

    # Non-dominant pair
    second, third = poles[1], poles[2]
    if second.real >= 0 or third.real >= 0:
        raise FitError(f"the second and third poles ({second:.4g}, {third:.4g} rad/s) "
                       "are not both in the left half-plane")
    if _is_real(second) and _is_real(third):
        w0 = math.sqrt(second.real * third.real)
        q = w0 / abs(second.real + third.real)
    elif not _is_real(second) and abs(third - np.conj(second)) <= 1e-9 * abs(second):
        w0 = abs(second)
        q = w0 / (2.0 * abs(second.real))
    else:
        raise FitError(f"the second and third poles ({second:.4g}, {third:.4g} rad/s) are neither real "
                       "nor a conjugate pair")

    # Left-half-plane zero
    zero = zeros[0]
    if not _is_real(zero) or zero.real >= 0:
        raise FitError(f"the lowest zero ({zero:.4g} rad/s) is not real and in the left half-plane")

    # Doublet of the nulling zero and one real pole of the pair
    # The nulling zero landing on a real pole of the pair is the pole-zero
    # cancellation that a nulling resistor is often sized for, so both roots
    # stay named as fitted: w0 and Q from both real poles, and the zero as the
    # nulling zero, as at the corners where the two lie further apart. The
    # model keeps the pair and leaves the zero out at every corner; dropping
    # the cancelled pole here would leave one non-dominant pole, which its
    # pair can't stand for, and w0 would jump between neighbouring corners.
    doublet = None
    for each in fit.doublets:
        on_pair = _is_real(second) and _is_real(third) and each.pole in (second, third)
        if each.zero != zero or not on_pair or doublet is not None:
            raise FitError(f"zero at {_hz(each.zero)} and pole at {_hz(each.pole)} nearly cancel, and are not "
                           "the nulling zero and a pole of a real pair")
        doublet = each

    # The rest must lie above the pair
    extra_zeros, extra_poles = zeros[1:], poles[3:]
    for kind, roots in (("zero", extra_zeros), ("pole", extra_poles)):
        for root in roots:
            if abs(root) <= w0:
                raise FitError(f"parasitic {kind} at {_hz(root)} lies below the pair ({w0 / (2.0 * np.pi):.4g} Hz)")
    return OpampRoots(dominant=float(dominant.real), pair_w0=float(w0), pair_q=float(q), zero=float(zero.real),
                      parasitic_zeros=extra_zeros, parasitic_poles=extra_poles, doublet=doublet)
