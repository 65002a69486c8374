# ==========================================================================
# search.py - start-up trim search of the input offset
# ==========================================================================
"""Successive approximation of the trim code on the shorted input's bit stream.

The search is integer arithmetic only, with the cycle counts, weights, order
and tie rule of the calibration controller.  A higher code moves the input
offset negative, so a window of strictly positive sum keeps its trial bit.
"""

from typing import NamedTuple

import numpy as np

from plasd2.model import MIDSCALE, Modulator

# --------------------------------------------------------------------------
# Search constants
# --------------------------------------------------------------------------
CODE_BITS        = 6
TOP_CODE         = (1 << CODE_BITS) - 1
SETTLE_CYCLES    = 256
IGNORED_CYCLES   = 64
COUNTED_CYCLES   = 4096
HALF_CYCLES      = COUNTED_CYCLES // 2
WINDOW_CYCLES    = IGNORED_CYCLES + COUNTED_CYCLES
WINDOWS          = CODE_BITS + 1
TOTAL_CYCLES     = SETTLE_CYCLES + WINDOWS * WINDOW_CYCLES
SUM_BITS         = 24
SUM_MIN          = -(1 << (SUM_BITS - 1))
SUM_MAX          = (1 << (SUM_BITS - 1)) - 1


class CalibrationError(ValueError):
    """A decision or bit sequence that the search can't use."""


class Window(NamedTuple):
    code: int
    sum: int


class Calibration(NamedTuple):
    code: int
    windows: tuple
    codes: np.ndarray
    bits: np.ndarray
    sums: np.ndarray


class ModelCalibration(NamedTuple):
    record: Calibration
    residual_offset_v: float


def weight(index):
    """Triangular weight of counted sample index, 1 up to 2048 and back down to 1."""
    return index + 1 if index < HALF_CYCLES else COUNTED_CYCLES - index


def rounded_code(trial, trial_sum, neighbour, neighbour_sum):
    """Code of the smaller |sum|, the lower code on equal magnitudes."""
    if abs(trial_sum) < abs(neighbour_sum):
        return trial
    if abs(neighbour_sum) < abs(trial_sum):
        return neighbour
    return min(trial, neighbour)


# --------------------------------------------------------------------------
# Search
# --------------------------------------------------------------------------
class _Trace:
    """Runs cycles through decide and keeps code, bit and running sum of each."""

    def __init__(self, decide):
        self.decide = decide
        self.codes = []
        self.bits = []
        self.sums = []

    def cycle(self, code):
        bit = self.decide(code)
        if bit not in (0, 1):
            raise CalibrationError(f"cycle {len(self.bits)} gave {bit!r}, not a bit")
        self.codes.append(code)
        self.bits.append(int(bit))
        self.sums.append(0)
        return bit

    def window(self, code):
        """Sum of one window at code: +w for a one and -w for a zero."""
        for _ in range(IGNORED_CYCLES):
            self.cycle(code)

        total = 0
        for index in range(COUNTED_CYCLES):
            total += weight(index) if self.cycle(code) else -weight(index)
            if not SUM_MIN <= total <= SUM_MAX:
                raise CalibrationError(f"window sum {total} overflows {SUM_BITS} bits")
            self.sums[-1] = total
        return total


def calibrate(decide):
    """Trim search driven by decide(code), which runs one cycle and returns its bit."""
    trace = _Trace(decide)

    # Settling at midscale
    for _ in range(SETTLE_CYCLES):
        trace.cycle(MIDSCALE)

    # Successive approximation
    code = 0
    windows = []
    for bit in range(CODE_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        total = trace.window(trial)
        windows.append(Window(trial, total))
        if total > 0:
            code = trial

    # Rounding against the neighbour of the last trial
    trial, trial_sum = windows[-1]
    neighbour = min(trial + 1, TOP_CODE) if trial_sum > 0 else trial - 1
    neighbour_sum = trace.window(neighbour)
    windows.append(Window(neighbour, neighbour_sum))
    final = rounded_code(trial, trial_sum, neighbour, neighbour_sum)

    return Calibration(
        code=final,
        windows=tuple(windows),
        codes=np.array(trace.codes, dtype=np.int64),
        bits=np.array(trace.bits, dtype=np.int64),
        sums=np.array(trace.sums, dtype=np.int64),
    )


def replay(bits):
    """The search on a fixed sequence of TOTAL_CYCLES bits, whatever the code."""
    bits = list(bits)
    if len(bits) != TOTAL_CYCLES:
        raise CalibrationError(f"{len(bits)} bits where the search takes {TOTAL_CYCLES}")
    stream = iter(bits)
    return calibrate(lambda code: next(stream))


def calibrate_model(parameters, seed=1):
    """The search on the model with its input shorted, and the offset left at the final code."""
    modulator = Modulator(parameters, seed)
    record = calibrate(lambda code: modulator.step(0.0, code))
    return ModelCalibration(record, parameters.input_offset_v[record.code])
