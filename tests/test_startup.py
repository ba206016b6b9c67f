"""Tests of the startup bench's settling measurement"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402
import startup_post  # noqa: E402

TAU = 0.1e-6
START = startup_post.PD_FALLS
WHOLE = startup_post.TO_GSM - startup_post.PD_FALLS


def record(final_v, common_v=1.4, tau=TAU):
    """Exponential approach to final_v after PD falls, with the common mode held."""
    time = np.linspace(0.0, 38e-6, 38001)
    elapsed = np.clip(time - START, 0.0, None)
    differential = np.where(time < START, 0.0, final_v * (1.0 - np.exp(-elapsed / tau)))
    common = np.full_like(time, common_v)
    return time, differential, common


def test_settles_to_its_own_final_value():
    print("a 93 mV output that a corner's gain error leaves is settled, not dead")
    settle = startup_post.settling(*record(0.093), START)
    assert settle == pytest.approx(TAU * math.log(0.093 / startup_post.DIFFERENTIAL_BAND_V), rel=0.01)


def test_slower_output_takes_longer():
    print("a slower output settles later, in either order")
    fast = startup_post.settling(*record(0.100, tau=TAU), START)
    slow = startup_post.settling(*record(0.100, tau=3 * TAU), START)
    assert slow == pytest.approx(3 * fast, rel=0.01)
    assert slow > fast


def test_windows_outlast_the_limit():
    print("every window is longer than the 10 us limit and the final span")
    for start, end in startup_post.WINDOW_END.items():
        assert end - start > 10e-6 + startup_post.FINAL_SPAN


def test_dead_output_fails():
    print("a dead op-amp (0 V) and a swapped sign are reported as the whole window")
    dead = startup_post.settling(*record(0.0), START)
    assert dead == pytest.approx(WHOLE)
    assert dead > 10e-6
    assert startup_post.settling(*record(-0.100), START) == pytest.approx(WHOLE)
    assert startup_post.settling(*record(0.100 + 0.045), START) == pytest.approx(WHOLE)


def test_moving_output_fails():
    print("an output still ramping by 30 mV/us at the end of the window is reported as the whole window")
    time, differential, common = record(0.100)
    ramp = np.where(time < START, 0.0, 0.100 + 30e3 * (time - startup_post.TO_GSM))
    assert startup_post.settling(time, ramp, common, START) == pytest.approx(WHOLE)


def test_common_mode_outside_its_band_fails():
    print("a common mode 60 mV off is reported as the whole window")
    assert startup_post.settling(*record(0.100, common_v=1.34), START) == pytest.approx(WHOLE)


def test_short_record_fails():
    print("a record that stops before the window's end fails")
    time, differential, common = record(0.100)
    keep = time < 10e-6
    with pytest.raises(measure.MeasureError):
        startup_post.settling(time[keep], differential[keep], common[keep], START)


def pin_record():
    """Pin currents of 240 and -220 uA in GSM power-down, then 3 and -5 nA in WCDMA."""
    time = np.linspace(0.0, 2e-6, 2001)
    gsm = time <= 1e-6
    plus = np.where(gsm, 240e-6, 3e-9)
    minus = np.where(gsm, -220e-6, -5e-9)
    return time, plus, minus


def test_pin_current_takes_the_larger_pin():
    print("the pin current is the larger magnitude of the two pins, in each window")
    time, plus, minus = pin_record()
    gsm = startup_post.pin_current(time, plus, minus, 0.5e-6, 1e-6)
    wcdma = startup_post.pin_current(time, plus, minus, 1.5e-6, 2e-6)
    print(f"  GSM {gsm * 1e6:.3f} uA, WCDMA {wcdma * 1e9:.3f} nA")
    assert gsm == pytest.approx(240e-6, rel=1e-3)
    assert wcdma == pytest.approx(5e-9, rel=1e-3)


def test_pin_current_without_samples_fails():
    print("a record that stops before the power-down window fails")
    time, plus, minus = pin_record()
    keep = time < 1.2e-6
    with pytest.raises(measure.MeasureError):
        startup_post.pin_current(time[keep], plus[keep], minus[keep], 1.5e-6, 2e-6)

