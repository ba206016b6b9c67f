"""Bench measurements."""

import bisect
import math
import os
import sys

import numpy as np


class MeasureError(ValueError):
    """A measurement input is missing, garbled or out of range."""


# Input checks

def _vector(name, values, allow_complex=False):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasureError(f"{name}: not an array ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty 1-D array, got shape {array.shape}")
    if np.iscomplexobj(array):
        if not allow_complex:
            raise MeasureError(f"{name}: complex values are not accepted here")
        array = array.astype(complex)
    else:
        try:
            array = array.astype(float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name}: non-numeric values") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite ({value!r})")
    return number


def _increasing(name, values, minimum_length=2):
    array = _vector(name, values)
    if array.size < minimum_length:
        raise MeasureError(f"{name}: needs at least {minimum_length} points, got {array.size}")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


def _frequency(freq):
    freq = _increasing("frequency", freq)
    if freq[0] <= 0:
        raise MeasureError("frequency: must be positive for a log axis")
    return freq


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise MeasureError(f"{first_name} has {first.size} points but {second_name} has {second.size}")


def _magnitude_db(name, gain):
    magnitude = np.abs(_vector(name, gain, allow_complex=True))
    if np.any(magnitude <= 0):
        raise MeasureError(f"{name}: zero magnitude has no dB value")
    return 20.0 * np.log10(magnitude)


def _inside(freq, at_hz):
    # Allow 1e-9 beyond the data, because log-spaced end points carry rounding error
    slack = 1e-9 * at_hz
    return freq[0] - slack <= at_hz <= freq[-1] + slack


def _interpolate_log(freq, values, at_hz, what):
    at_hz = _scalar(what, at_hz)
    if not _inside(freq, at_hz):
        raise MeasureError(f"{what} {at_hz:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(math.log10(at_hz), np.log10(freq), values))


# ngspice tables

def _field_width(row):
    """Return the column pitch that wrdata used, from one data field."""
    mantissa = row.split()[0].lstrip("+-").split("e")[0].split("E")[0]
    if "." not in mantissa:
        raise MeasureError(f"cannot tell the column width from the data field {row.split()[0]!r}")
    return len(mantissa.split(".")[1]) + 8


def _split_header(line, count, width):
    """Split a wrdata header into exactly count names.

    Names shorter than the column pitch are padded to it, longer ones are
    followed by a single space, and a name may itself hold spaces (an
    expression such as "db(v(out)) - 3"). The split is searched depth
    first, trying the padded reading before the longer ones.
    """
    text = line.rstrip("\r\n")
    words = text.split()
    if len(words) == count:
        return words
    spaces = [index for index, character in enumerate(text) if character == " "] + [len(text)]

    def ends(position):
        short_end = position + width - 1
        if text[position:short_end].strip() and (short_end >= len(text) or text[short_end] == " "):
            yield short_end
        yield from spaces[bisect.bisect_right(spaces, short_end):]

    # Search without recursion, as a header can hold thousands of names
    start = 1 if text.startswith(" ") else 0
    stack = [(start, 0, None, ends(start))]
    visited = set()
    while stack:
        position, found, chain, candidates = stack[-1]
        end = next(candidates, None)
        if end is None:
            stack.pop()
            continue
        link = (text[position:end].rstrip(), chain)
        following = end + 1
        if found + 1 == count:
            if text[following:].strip():
                continue
            names = []
            while link is not None:
                names.append(link[0])
                link = link[1]
            return names[::-1]
        if (following, found + 1) in visited or following >= len(text) or text[following] == " ":
            continue
        visited.add((following, found + 1))
        stack.append((following, found + 1, link, ends(following)))
    raise MeasureError(f"cannot split the header into {count} column names: {text.strip()!r}")


def _merge_columns(names, columns):
    """Fold repeated adjacent names into complex vectors.

    wrdata writes a complex vector as a real and an imaginary column under
    the same name. A run of equal columns is one real vector written more
    than once (a plot without a scale repeats its vector as the scale).
    """
    table = {}
    index = 0
    while index < len(names):
        name = names[index]
        end = index
        while end < len(names) and names[end] == name:
            end += 1
        run = columns[index:end]
        if all(np.array_equal(run[0], column) for column in run):
            vector = run[0]
        elif len(run) % 2 == 0 and all(np.array_equal(run[0], run[k]) and np.array_equal(run[1], run[k + 1])
                                       for k in range(0, len(run), 2)):
            vector = run[0] + 1j * run[1]
        else:
            raise MeasureError(f"column {name!r} is repeated {len(run)} times with different data")
        if name in table:
            if not (table[name].shape == vector.shape and np.array_equal(table[name], vector)):
                raise MeasureError(f"column name {name!r} appears twice with different data")
        else:
            table[name] = vector
        index = end
    return table


def read_table(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of vector name to array. The scale (frequency or time)
    is the first entry, and complex vectors come back as complex arrays.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        numbered = [(number, line) for number, line in enumerate(handle.read().splitlines(), start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    lines = [line for _, line in numbered]

    # Read the data rows
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: non-numeric field in {line.strip()!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise MeasureError(f"{path} line {number}: {len(rows[-1])} fields, expected {len(rows[0])}")
    if not rows:
        raise MeasureError(f"{path}: header without data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds NaN or infinite values")

    # Check that the first line is a header
    try:
        [float(field) for field in lines[0].split()]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: no header line (set wr_vecnames before wrdata)")

    # Name the columns
    names = _split_header(lines[0], data.shape[1], _field_width(lines[1]))
    return _merge_columns(names, [data[:, column] for column in range(data.shape[1])])


# Frequency response

def gain_db_at(freq, gain, at_hz):
    """Return |gain| in dB at at_hz, interpolated in dB against log frequency."""
    freq = _frequency(freq)
    gain_db = _magnitude_db("gain", gain)
    _same_length("frequency", freq, "gain", gain_db)
    return _interpolate_log(freq, gain_db, at_hz, "frequency")


def passband_deviation_db(freq, gain, ref_hz, edge_hz):
    """Return the largest |gain| excursion in dB, either way, from its value at ref_hz up to edge_hz."""
    freq = _frequency(freq)
    gain_db = _magnitude_db("gain", gain)
    _same_length("frequency", freq, "gain", gain_db)
    if not ref_hz < edge_hz:
        raise MeasureError(f"passband: reference {ref_hz:g} Hz must lie below the edge {edge_hz:g} Hz")
    reference = _interpolate_log(freq, gain_db, ref_hz, "frequency")
    edge = _interpolate_log(freq, gain_db, edge_hz, "frequency")
    inside = gain_db[(freq > ref_hz) & (freq < edge_hz)]
    return float(np.max(np.abs(np.concatenate((inside, [edge])) - reference)))


def cutoff_hz(freq, gain, drop_db=3.0, ref_hz=None):
    """Return the first frequency above ref_hz where |gain| is drop_db below its value there.

    ref_hz defaults to the lowest frequency. The crossing is interpolated
    in dB against log frequency.
    """
    freq = _frequency(freq)
    gain_db = _magnitude_db("gain", gain)
    _same_length("frequency", freq, "gain", gain_db)
    drop_db = _scalar("drop_db", drop_db)
    if drop_db <= 0:
        raise MeasureError(f"drop_db must be positive, got {drop_db:g}")

    # Find the reference level
    ref_hz = freq[0] if ref_hz is None else _scalar("ref_hz", ref_hz)
    level = _interpolate_log(freq, gain_db, ref_hz, "reference frequency") - drop_db

    # Find the first sample below the level
    log_freq = np.log10(freq)
    after = np.nonzero(freq > ref_hz)[0]
    below = after[gain_db[after] <= level]
    if below.size == 0:
        raise MeasureError(f"gain never falls {drop_db:g} dB below its value at {ref_hz:g} Hz")
    index = below[0]

    # Interpolate the crossing
    if freq[index - 1] < ref_hz:
        left_log, left_db = math.log10(ref_hz), level + drop_db
    else:
        left_log, left_db = log_freq[index - 1], gain_db[index - 1]
    fraction = (left_db - level) / (left_db - gain_db[index])
    return float(10.0 ** (left_log + fraction * (log_freq[index] - left_log)))


def nearest_code(cutoffs, target):
    """Return the code whose cutoff is nearest target, ties going to the lower code."""
    if not isinstance(cutoffs, dict) or not cutoffs:
        raise MeasureError("cutoffs: expected a non-empty dict of code to cutoff")
    for code in cutoffs:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise MeasureError(f"cutoffs: code {code!r} is not an integer")
    target = _scalar("target", target)

    # Scan upward so that a tie keeps the lower code
    best = None
    for code in sorted(cutoffs):
        distance = abs(_scalar(f"cutoff of code {code}", cutoffs[code]) - target)
        if best is None or distance < best[1]:
            best = (int(code), distance)
    return best[0]


# Noise

def integrate_noise(freq, density, f_low, f_high):
    """Return the rms voltage of a noise density (V/rtHz) over f_low to f_high.

    The density squared is integrated with the trapezoidal rule, and the
    band edges are interpolated log-log.
    """
    freq = _frequency(freq)
    density = _vector("density", density)
    _same_length("frequency", freq, "density", density)
    if np.any(density <= 0):
        raise MeasureError("density: must be positive for log-log interpolation")
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    if not f_low < f_high:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is empty")
    if not (_inside(freq, f_low) and _inside(freq, f_high)):
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is not inside the data ({freq[0]:g} to {freq[-1]:g} Hz)")

    # Add the band edges
    log_freq, log_density = np.log10(freq), np.log10(density)
    edges = np.array([f_low, f_high])
    edge_density = 10.0 ** np.interp(np.log10(edges), log_freq, log_density)
    inside = (freq > f_low) & (freq < f_high)
    band_freq = np.concatenate(([f_low], freq[inside], [f_high]))
    band_density = np.concatenate(([edge_density[0]], density[inside], [edge_density[1]]))

    # Integrate the power
    power = band_density ** 2
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band_freq))))


def dynamic_range_db(vppd, noise_rms):
    """Return 20 log10 of the rms of a full-scale sine of vppd over noise_rms."""
    vppd = _scalar("vppd", vppd)
    noise_rms = _scalar("noise_rms", noise_rms)
    if vppd <= 0 or noise_rms <= 0:
        raise MeasureError(f"vppd ({vppd:g}) and noise_rms ({noise_rms:g}) must be positive")
    return 20.0 * math.log10(vppd / (2.0 * math.sqrt(2.0)) / noise_rms)


# Loop gain

def tian_loop_gain(v_drive, i_probe):
    """Return the return ratio T from the two AC runs of a Tian probe.

    The loop is cut at one node into a driver side (x_drv, where the loop
    returns the signal) and a load side (x_load, which carries it on). The
    probe is copied into the bench as:

        Vprobe x_load x_drv dc 0 ac 1
        Iprobe 0 x_drv dc 0 ac 0
        .control
        set wr_singlescale
        set wr_vecnames
        ac dec 20 1k 1g
        wrdata probe_v.txt v(x_drv)
        alter Vprobe acmag=0
        alter Iprobe acmag=1
        ac dec 20 1k 1g
        wrdata probe_i.txt i(Vprobe)
        .endc

    v_drive is v(x_drv) from the voltage run and i_probe is i(Vprobe) from
    the current run, both complex and on the same frequency grid (read
    both files with read_table). Iprobe must inject into x_drv, the minus
    side of Vprobe, to match

        T = (i_probe - v_drive) / (1 + v_drive - i_probe)

    which is the result of M. Tian et al., "Striving for small-signal
    stability" (IEEE Circuits and Devices Magazine, 2001), written out for
    this probe orientation. It equals the return ratio of a single
    controlled source whose loop passes through the probe. T is the return
    ratio of a negative-feedback loop, so it is positive real at low
    frequency, and the phase margin is 180 deg plus the phase of T.
    """
    v_drive = _vector("v_drive", v_drive, allow_complex=True)
    i_probe = _vector("i_probe", i_probe, allow_complex=True)
    _same_length("v_drive", v_drive, "i_probe", i_probe)
    denominator = 1.0 + v_drive - i_probe
    if np.any(np.abs(denominator) == 0):
        raise MeasureError("probe readings give an infinite loop gain (is the loop open at the probe?)")
    return (i_probe - v_drive) / denominator


def phase_margin(freq, loop_gain):
    """Return (margin_deg, crossover_hz) at the first fall of |T| through 1.

    The phase of T is unwrapped from the lowest frequency, where it must
    lie within +-90 deg (a negative-feedback loop with T as returned by
    tian_loop_gain). The margin is 180 deg plus the phase at crossover,
    and both are interpolated against log frequency. The grid must be
    dense enough that the phase moves less than 180 deg between points.
    """
    freq = _frequency(freq)
    loop_gain = _vector("loop_gain", loop_gain, allow_complex=True)
    _same_length("frequency", freq, "loop_gain", loop_gain)
    if not np.iscomplexobj(loop_gain):
        raise MeasureError("loop_gain: needs the complex loop gain, not its magnitude")
    gain_db = _magnitude_db("loop_gain", loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * round(phase[0] / 360.0)
    if gain_db[0] <= 0:
        raise MeasureError(f"|T| starts below 1 ({gain_db[0]:.2f} dB at {freq[0]:g} Hz)")
    if abs(phase[0]) >= 90.0:
        raise MeasureError(f"T has phase {phase[0]:.1f} deg at {freq[0]:g} Hz, not a negative-feedback loop")

    # Find the crossover
    below = np.nonzero(gain_db < 0)[0]
    if below.size == 0:
        raise MeasureError("|T| never falls through 1 in the data")
    index = below[0]
    log_freq = np.log10(freq)
    fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    crossover_log = log_freq[index - 1] + fraction * (log_freq[index] - log_freq[index - 1])
    crossover_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180.0 + crossover_phase), float(10.0 ** crossover_log)


# Transient

def settling_time(t, v, final, tolerance, t_start):
    """Return the time from t_start until v stays within final +- tolerance to the end."""
    t = _increasing("time", t)
    v = _vector("v", v)
    _same_length("time", t, "v", v)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance)
    t_start = _scalar("t_start", t_start)
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")
    if t_start >= t[-1]:
        raise MeasureError(f"the record ends at {t[-1]:g} s, not after t_start {t_start:g} s")
    if t_start < t[0]:
        raise MeasureError(f"the record starts at {t[0]:g} s, after t_start {t_start:g} s")
    if abs(v[-1] - final) > tolerance:
        raise MeasureError(f"the last sample ({v[-1]:g}) is outside {final:g} +- {tolerance:g}")

    # Clip the record to t_start
    inside = t > t_start
    window_t = np.concatenate(([t_start], t[inside]))
    window_v = np.concatenate(([np.interp(t_start, t, v)], v[inside]))
    error = np.abs(window_v - final)

    # Find the last entry into the band
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    fraction = (error[index] - tolerance) / (error[index] - error[index + 1])
    entry = window_t[index] + fraction * (window_t[index + 1] - window_t[index])
    return float(entry - t_start)


def _fundamental_bins(t, v, f0, periods, harmonics):
    t = _increasing("time", t)
    v = _vector("v", v)
    _same_length("time", t, "v", v)
    f0 = _scalar("f0", f0)
    if f0 <= 0:
        raise MeasureError(f"f0 must be positive, got {f0:g}")
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive integer, got {periods!r}")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise MeasureError(f"harmonics must be an integer of at least 2, got {harmonics!r}")
    # Allow rounding error in a record that holds exactly the periods asked
    t_first = t[-1] - periods / f0
    if t_first < t[0] - 1e-9 * periods / f0:
        raise MeasureError(f"the record ({t[-1] - t[0]:g} s) is shorter than {periods} periods of {f0:g} Hz")

    # Resample the last periods uniformly
    t_first = max(t_first, t[0])
    points_per_period = 64
    while points_per_period < 4 * harmonics:
        points_per_period *= 2
    count = periods * points_per_period
    uniform = np.interp(t_first + np.arange(count) / (points_per_period * f0), t, v)

    # Take the DFT at each harmonic bin
    index = np.arange(count)
    orders = np.arange(1, harmonics + 1)
    kernel = np.exp(-2j * np.pi * np.outer(orders * periods, index) / count)
    return 2.0 * np.abs(kernel @ uniform) / count


def thd_dbc(t, v, f0, periods, harmonics=9):
    """Return the THD in dBc of the last periods whole periods of f0.

    Harmonics 2 to harmonics are summed in power. The record is resampled
    by linear interpolation, which sets a floor of about -85 dBc with a
    time step of 1/100 period and -95 dBc with 1/200 period.
    """
    amplitudes = _fundamental_bins(t, v, f0, periods, harmonics)
    if amplitudes[0] == 0:
        raise MeasureError(f"no signal at {f0:g} Hz")
    distortion = np.sum(amplitudes[1:] ** 2)
    if distortion == 0:
        raise MeasureError("no harmonic content at all, THD has no dB value")
    return float(10.0 * math.log10(distortion / amplitudes[0] ** 2))


def harmonic_dbc(t, v, f0, periods, order):
    """Return one harmonic of f0 in dBc over the last periods whole periods (order 2 for HD2)."""
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 2:
        raise MeasureError(f"order must be an integer of at least 2, got {order!r}")
    amplitudes = _fundamental_bins(t, v, f0, periods, order)
    if amplitudes[0] == 0:
        raise MeasureError(f"no signal at {f0:g} Hz")
    if amplitudes[-1] == 0:
        raise MeasureError(f"no content at harmonic {order}, which has no dB value")
    return float(20.0 * math.log10(amplitudes[-1] / amplitudes[0]))


def intermodulation_dbc(t, v, f1, f2, periods):
    """Return the third-order products at 2 f1 - f2 and at 2 f2 - f1, each in dBc of the smaller tone.

    The tones must be whole hertz. periods counts whole periods of their
    greatest common divisor, over which the tones and every product repeat.
    """
    f1, f2 = _scalar("f1", f1), _scalar("f2", f2)
    if min(f1, f2) <= 0 or f1 == f2:
        raise MeasureError(f"two positive, unequal tones are needed, got {f1:g} and {f2:g} Hz")
    if f1 != round(f1) or f2 != round(f2):
        raise MeasureError(f"the tones must be whole hertz, got {f1:g} and {f2:g} Hz")
    if 2 * min(f1, f2) <= max(f1, f2):
        raise MeasureError(f"2 f1 - f2 of {f1:g} and {f2:g} Hz is not a positive frequency")
    base = math.gcd(int(f1), int(f2))
    orders = [round(frequency / base) for frequency in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)]
    amplitudes = _fundamental_bins(t, v, base, periods, max(orders))
    first, second, lower, upper = (amplitudes[order - 1] for order in orders)
    tone = min(first, second)
    if tone == 0:
        raise MeasureError(f"no signal at {f1:g} or {f2:g} Hz")
    if lower == 0 or upper == 0:
        raise MeasureError("no third-order product, which has no dB value")
    return float(20.0 * math.log10(lower / tone)), float(20.0 * math.log10(upper / tone))


def amplitude_at(t, v, f0, periods):
    """Return the peak amplitude of the fundamental over the last periods whole periods of f0."""
    return float(_fundamental_bins(t, v, f0, periods, 2)[0])


# Trim arrays

def trim_lsb(capacitance):
    """The array's mean step, (C(15) - C(0)) / 15, after checking every code's value."""
    if not isinstance(capacitance, dict) or sorted(capacitance) != list(range(16)):
        raise MeasureError("capacitance: expected a value for every code 0 to 15")
    values = {code: _scalar(f"capacitance at code {code}", value) for code, value in capacitance.items()}
    lsb = (values[15] - values[0]) / 15
    if values[0] <= 0 or lsb <= 0:
        raise MeasureError("the capacitance must be positive and grow from code 0 to code 15")
    return lsb


def trim_step_error_lsb(capacitance):
    """Largest |(C(code) - C(0)) / LSB - code| over every code, the LSB being the mean step.

    A bit drawn a unit long or short moves the mean step and its own steps apart, so it
    shows even where the schematic carries the same slip.
    """
    lsb = trim_lsb(capacitance)
    return max(abs((capacitance[code] - capacitance[0]) / lsb - code) for code in range(16))


# Summaries

def worst(figures, lowest=True):
    """Return (name, value) of the lowest figure, or of the highest with lowest=False."""
    if not isinstance(figures, dict) or not figures:
        raise MeasureError("figures: expected a non-empty dict of name to value")
    values = {name: _scalar(f"figure {name}", value) for name, value in figures.items()}
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]


def require_extracted(path, cells):
    """Fail unless ngspice takes each cell from its extraction: its first definition in the
    bench's cells carries signoff's extraction header."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise MeasureError(f"no cells netlist: {error}")
    for cell in cells:
        heads = [k for k, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
        if not heads:
            raise MeasureError(f"{cell} is not in the bench's cells")
        above = heads[0] - 1
        comments = []
        while above >= 0 and lines[above].startswith("*"):
            comments.append(lines[above].lower())
            above -= 1
        if not any(line.startswith(f"* {cell.lower()}, extracted by") for line in comments):
            raise MeasureError(f"{cell} is not extracted in the bench's cells")


def run_bench(main, bench, *errors):
    """Run a bench script's main, and exit non-zero with one line when a measurement, or one of errors, fails."""
    try:
        main()
    except (MeasureError, KeyError, *errors) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
