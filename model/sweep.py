"""Trim sweep of the built real-number model"""

import math
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BINARY = os.path.join(ROOT, "build", "model", "Vtxfilter_model")

# Each step is under a tenth of the op-amp's fastest time constant, checked per run.
STEP_S = 50e-12
MAX_STEP_RADIANS = 0.2

# The slowest mode decays by 1e-5 within the settling time: the Q 1.618 pair at
# 3.5 MHz (147 ns) in WCDMA, and the Q 1 pair at 405 kHz (0.79 us) in GSM.
SETTLE_S = {0: 3e-6, 1: 20e-6}
WINDOW_S = {0: 1e-6, 1: 3e-6}

# cutoff search between these frequencies, to 1e-5 of the ratio
BRACKET_HZ = {0: (1e6, 10e6), 1: (100e3, 1.5e6)}
BISECTIONS = 18
MODES = {0: "wcdma", 1: "gsm"}


class ModelError(RuntimeError):
    pass


class Model:
    """The built model, answering one tone at a time."""

    def __init__(self, values_path, step_s=STEP_S, w0=None):
        if not os.access(BINARY, os.X_OK):
            raise ModelError(f"{BINARY} is not built (make model)")
        if w0 is not None and w0 * step_s > MAX_STEP_RADIANS:
            raise ModelError(f"a step of {step_s:g} s is too long for an op-amp pair at "
                             f"{w0 / 2 / math.pi / 1e6:.0f} MHz")
        self.step_s = step_s
        self.process = subprocess.Popen([BINARY, f"+network={values_path}", f"+step={step_s!r}"],
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE, text=True)

    def gain(self, mode, code, freq_hz, settle_s=None, window_s=None):
        """Complex gain at freq_hz (0 for DC) against a unit input."""
        settle_s = SETTLE_S[mode] if settle_s is None else settle_s
        window_s = WINDOW_S[mode] if window_s is None else window_s
        self.process.stdin.write(f"{mode} {code} {freq_hz!r} {settle_s!r} {window_s!r}\n")
        self.process.stdin.flush()
        line = self.process.stdout.readline()
        answer = line.split()
        if len(answer) != 2:
            # Verilator prints $fatal on standard output, so keep what the model printed there too
            self.process.kill()
            printed = line + self.process.stdout.read() + self.process.stderr.read()
            raise ModelError(f"the model stopped: {printed.strip()}")
        magnitude, phase = float(answer[0]), float(answer[1])
        return magnitude * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))

    def gain_db(self, mode, code, freq_hz):
        return 20.0 * math.log10(abs(self.gain(mode, code, freq_hz)))

    def close(self):
        self.process.stdin.close()
        status = self.process.wait()
        if status != 0:
            raise ModelError(f"the model exited with {status}: {self.process.stderr.read().strip()}")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()


def cutoff_hz(model, mode, code):
    """-3 dB frequency against the DC gain, by bisection in log frequency."""
    level = model.gain_db(mode, code, 0.0) - 3.0
    low, high = BRACKET_HZ[mode]
    if model.gain_db(mode, code, low) <= level or model.gain_db(mode, code, high) >= level:
        raise ModelError(f"{MODES[mode]} code {code:04b}: the cutoff is not between {low:g} and {high:g} Hz")
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if model.gain_db(mode, code, middle) > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def attenuation_db(model, mode, code, freq_hz):
    return model.gain_db(mode, code, 0.0) - model.gain_db(mode, code, freq_hz)


def trim_sweep(model, modes=(0, 1)):
    """Cutoff of every code in each mode."""
    return {mode: {code: cutoff_hz(model, mode, code) for code in range(16)} for mode in modes}


def smallest_fall_pct(cutoffs):
    """Smallest fall of the cutoff from one code to the next, in percent; negative where it rises."""
    codes = sorted(cutoffs)
    if codes != list(range(16)):
        raise ModelError("the sweep must hold all 16 codes")
    return min(100.0 * (cutoffs[c] - cutoffs[c + 1]) / cutoffs[c] for c in codes[:-1])
