# ==========================================================================
# model.py - behavioural model of the modulator loop
# ==========================================================================
"""Cycle-by-cycle model of the modulator with its switched-capacitor integrators.

Every voltage is differential.  In the second-order loop the comparator
decides on int2's state in each clock cycle n, int2 integrates int1's state
of the same cycle, and int1 integrates the input with the trimmed offset and
the sampled noise:

    d[n]     = 1 if v2[n] > comparator_offset_v else 0
    dac[n]   = (2 d[n] - 1) reference_v
    v2[n+1]  = int2.update(v2[n], v1[n], dac[n])
    v1[n+1]  = int1.update(v1[n], x[n] + input_offset_v[code] + noise_v N(0, 1), dac[n])

In the third-order loop (architecture, section 11) the comparator decides
on int3, int2 integrates in phi1 and int3 in phi2 on the same amplifier,
ota2, so int3 takes the int2 state of the same cycle:

    d[n]     = 1 if v3[n] > comparator_offset_v else 0
    v2[n+1]  = int2.update(v2[n], v1[n], dac[n], carried=e3)
    v1[n+1]  = int1.update(v1[n], x[n] + ..., dac[n])
    v3[n+1]  = int3.update(v3[n], v2[n+1], dac[n], carried=e2)

where e3 and e2 are the summing-node voltages of the integrator that ota2
served just before, which its input capacitance carries over.

An integrator of input ratio r, DAC ratio rd and summing-node ratio rp
settles, by charge conservation at its summing node, to the output v' with

    v' + (1 + r + rp) e(v') = v + (1 + rp) e(v) + r u - rd dac

where e(v) is the summing-node voltage that holds the amplifier output at v
(v / A for a constant gain A).  A shared amplifier's input capacitance, of
ratio rm to the integrating capacitor, adds rm e(v') on the left and
rm e_carried on the right.  A fraction settling_error of the step is left at
the end of the phase, and the output stops at the amplifier's clip level
clip_v, the charge beyond it being lost.
"""

import math
from bisect import bisect_right
from dataclasses import dataclass, field, replace
from typing import NamedTuple

import numpy as np

from plasd2.bitstream import FULL_SCALE_V, REFERENCE_V

# --------------------------------------------------------------------------
# Loop constants
# --------------------------------------------------------------------------
CLOCK_HZ      = 256e3
CODES         = 64
MIDSCALE      = 32
NOISE_BLOCK   = 4096      # normal samples drawn at a time


class ModelError(ValueError):
    """Loop parameters that the model can't run with."""


# --------------------------------------------------------------------------
# Piecewise-linear tables
# --------------------------------------------------------------------------
def interpolate(xs, ys, x):
    """Linear interpolation in a table, extended beyond its ends with the end slopes."""
    index = min(max(bisect_right(xs, x) - 1, 0), len(xs) - 2)
    x0, x1 = xs[index], xs[index + 1]
    y0, y1 = ys[index], ys[index + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# --------------------------------------------------------------------------
# Integrator
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class Integrator:
    input_ratio: float
    dac_ratio: float
    parasitic_ratio: float = 0.0
    output_v: tuple = (-1.0, 1.0)
    error_v: tuple = (0.0, 0.0)
    settling_error: float = 0.0
    memory_ratio: float = 0.0
    clip_v: float = math.inf
    balance_v: tuple = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        output_v = tuple(float(value) for value in self.output_v)
        error_v = tuple(float(value) for value in self.error_v)
        if len(output_v) < 2 or len(output_v) != len(error_v):
            raise ModelError(f"error table of {len(output_v)} outputs and {len(error_v)} errors")
        if not all(math.isfinite(value) for value in output_v + error_v):
            raise ModelError("error table holds a value that is not finite")
        if any(high <= low for low, high in zip(output_v, output_v[1:])):
            raise ModelError("error table outputs must rise strictly")
        for name in ("input_ratio", "dac_ratio"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} {getattr(self, name)} must be positive")
        if not self.parasitic_ratio >= 0:
            raise ModelError(f"parasitic_ratio {self.parasitic_ratio} must not be negative")
        if not 0 <= self.settling_error < 1:
            raise ModelError(f"settling_error {self.settling_error} must lie in [0, 1)")
        if not (math.isfinite(self.memory_ratio) and self.memory_ratio >= 0):
            raise ModelError(f"memory_ratio {self.memory_ratio} must not be negative")
        if not self.clip_v > 0:
            raise ModelError(f"clip_v {self.clip_v} must be positive")

        # The offset at v = 0 belongs to input_offset_v, so the table must pass through zero
        # to avoid counting it twice.
        if abs(interpolate(output_v, error_v, 0.0)) > 1e-9:
            raise ModelError(f"error table gives {interpolate(output_v, error_v, 0.0):.3g} V at zero output")

        # Left side of the balance, v + (1 + r + rp) e(v), at every table point.  It is
        # piecewise linear on the same points, so its inverse is exact.
        loaded = 1 + self.input_ratio + self.parasitic_ratio
        if self.memory_ratio:
            loaded += self.memory_ratio
        balance_v = tuple(v + loaded * e for v, e in zip(output_v, error_v))
        if any(high <= low for low, high in zip(balance_v, balance_v[1:])):
            raise ModelError("error table falls too steeply: the settled output is not unique")

        object.__setattr__(self, "output_v", output_v)
        object.__setattr__(self, "error_v", error_v)
        object.__setattr__(self, "balance_v", balance_v)

    def error(self, v):
        """Summing-node voltage e(v) that holds the output at v."""
        return interpolate(self.output_v, self.error_v, v)

    def settle(self, v, u, dac, carried=0.0):
        """Fully settled output v' after one cycle from v.

        carried is the summing-node voltage that a shared amplifier's inputs
        bring from the integrator it served before.
        """
        r, rd, rp = self.input_ratio, self.dac_ratio, self.parasitic_ratio
        charge = v + (1 + rp) * self.error(v) + r * u - rd * dac
        if self.memory_ratio:
            charge += self.memory_ratio * carried
        return interpolate(self.balance_v, self.output_v, charge)

    def update(self, v, u, dac, carried=0.0):
        """Output at the end of the cycle, with the unsettled fraction of the step."""
        settled = v + (1 - self.settling_error) * (self.settle(v, u, dac, carried) - v)
        if abs(settled) > self.clip_v:
            return math.copysign(self.clip_v, settled)
        return settled


def with_gain(integrator, gain):
    """The integrator with a constant amplifier gain, e(v) = v / gain."""
    if not gain > 0:
        raise ModelError(f"gain {gain} must be positive")
    return replace(integrator, output_v=(-1.0, 1.0), error_v=(-1.0 / gain, 1.0 / gain))


# --------------------------------------------------------------------------
# Loop parameters
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class LoopParameters:
    int1: Integrator
    int2: Integrator
    reference_v: float = REFERENCE_V
    noise_v: float = 0.0
    comparator_offset_v: float = 0.0
    input_offset_v: tuple = (0.0,) * CODES
    int3: Integrator = None
    order: int = 2

    def __post_init__(self):
        if self.order not in (2, 3):
            raise ModelError(f"order {self.order} is neither 2 nor 3")
        if (self.order == 3) != (self.int3 is not None):
            raise ModelError(f"order {self.order} with{'' if self.int3 else 'out'} int3")
        offsets = tuple(float(value) for value in self.input_offset_v)
        if len(offsets) != CODES:
            raise ModelError(f"input_offset_v holds {len(offsets)} codes, not {CODES}")
        if not all(math.isfinite(value) for value in offsets):
            raise ModelError("input_offset_v holds a value that is not finite")
        if not (math.isfinite(self.reference_v) and self.reference_v > 0):
            raise ModelError(f"reference_v {self.reference_v} must be positive")
        if not (math.isfinite(self.noise_v) and self.noise_v >= 0):
            raise ModelError(f"noise_v {self.noise_v} must not be negative")
        if not math.isfinite(self.comparator_offset_v):
            raise ModelError(f"comparator_offset_v {self.comparator_offset_v} is not finite")
        object.__setattr__(self, "input_offset_v", offsets)


def ideal_parameters(order=2):
    """Nominal ratios and ideal amplifiers.

    Order 2 gives NTF = (1 - z^-1)^2 at a quantizer gain of 16.  Order 3 has
    every ratio at 0.25, int2's DAC on Cs2 and int3's on Cs3.
    """
    if order == 2:
        return LoopParameters(
            int1=Integrator(input_ratio=0.25, dac_ratio=0.25),
            int2=Integrator(input_ratio=0.25, dac_ratio=0.125),
        )
    if order == 3:
        return LoopParameters(
            int1=Integrator(input_ratio=0.25, dac_ratio=0.25),
            int2=Integrator(input_ratio=0.25, dac_ratio=0.25),
            int3=Integrator(input_ratio=0.25, dac_ratio=0.25),
            order=3,
        )
    raise ModelError(f"order {order} is neither 2 nor 3")


# --------------------------------------------------------------------------
# Modulator
# --------------------------------------------------------------------------
class Modulator:
    def __init__(self, parameters, seed=1):
        self.parameters = parameters
        self.v1 = 0.0
        self.v2 = 0.0
        self.v3 = 0.0
        self._rng = np.random.default_rng(seed)
        self._normals = []

    def _normal(self):
        if not self._normals:
            self._normals = self._rng.standard_normal(NOISE_BLOCK).tolist()[::-1]
        return self._normals.pop()

    def step(self, x, code=MIDSCALE):
        """One clock cycle with input x (volts) and trim code; returns the decision."""
        p = self.parameters
        if not 0 <= code < CODES or code != int(code):
            raise ModelError(f"trim code {code} outside 0 to {CODES - 1}")

        if p.order == 3:
            return self._step3(x, code)

        bit = 1 if self.v2 > p.comparator_offset_v else 0
        dac = (2 * bit - 1) * p.reference_v

        u1 = x + p.input_offset_v[int(code)]
        if p.noise_v > 0:
            u1 += p.noise_v * self._normal()

        v2 = p.int2.update(self.v2, self.v1, dac)
        v1 = p.int1.update(self.v1, u1, dac)
        self.v1, self.v2 = v1, v2
        return bit

    def _step3(self, x, code):
        p = self.parameters
        bit = 1 if self.v3 > p.comparator_offset_v else 0
        dac = (2 * bit - 1) * p.reference_v

        u1 = x + p.input_offset_v[int(code)]
        if p.noise_v > 0:
            u1 += p.noise_v * self._normal()

        # phi1: ota2 leaves int3 for int2; phi2: int1, and ota2 back on int3
        int2, int3 = p.int2, p.int3
        carried = int3.error(self.v3) if int2.memory_ratio else 0.0
        v2 = int2.update(self.v2, self.v1, dac, carried)
        v1 = p.int1.update(self.v1, u1, dac)
        carried = int2.error(v2) if int3.memory_ratio else 0.0
        v3 = int3.update(self.v3, v2, dac, carried)
        self.v1, self.v2, self.v3 = v1, v2, v3
        return bit


class Run(NamedTuple):
    bits: np.ndarray
    int1: np.ndarray
    int2: np.ndarray
    int3: np.ndarray = None

    def head(self, count):
        """The first count cycles of the run."""
        return Run(*(None if values is None else values[:count] for values in self))


def run(parameters, inputs, seed=1, code=MIDSCALE):
    """Bits and integrator states after each cycle for a sequence of inputs, from zero state.

    int3 is None in the second-order loop.
    """
    modulator = Modulator(parameters, seed)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ModelError("inputs must be a finite one-dimensional sequence")

    bits, int1, int2, int3 = [], [], [], []
    third = parameters.order == 3
    for x in inputs.tolist():
        bits.append(modulator.step(x, code))
        int1.append(modulator.v1)
        int2.append(modulator.v2)
        if third:
            int3.append(modulator.v3)
    return Run(np.array(bits, dtype=np.int64), np.array(int1), np.array(int2),
               np.array(int3) if third else None)


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------
def tone(amplitude_dbfs, frequency_hz, count, clock_hz=CLOCK_HZ):
    """Sine input in volts per cycle, 0 dBFS being a peak of full scale."""
    amplitude = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * frequency_hz / clock_hz * np.arange(count))


def coherent_frequency(frequency_hz, count, clock_hz=CLOCK_HZ):
    """Frequency of the FFT bin nearest to frequency_hz in a record of count samples."""
    spacing = clock_hz / count
    bin_index = round(frequency_hz / spacing)
    if not 0 < bin_index < count // 2:
        raise ModelError(f"{frequency_hz} Hz has no bin between DC and Nyquist in {count} samples")
    return bin_index * spacing


# --------------------------------------------------------------------------
# Integrator swing
# --------------------------------------------------------------------------
def side_peaks(values):
    """Highest and lowest value of v / 2, the swing of each output from common mode."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite integrator states")
    return float(values.max()) / 2, float(values.min()) / 2


def integrator_peaks(record):
    """Highest and lowest single-ended swing of each integrator over a run."""
    peaks = {"int1": side_peaks(record.int1), "int2": side_peaks(record.int2)}
    if record.int3 is not None:
        peaks["int3"] = side_peaks(record.int3)
    return peaks


# --------------------------------------------------------------------------
# Recovery after overload
# --------------------------------------------------------------------------
RECOVERY_WINDOW = 128
RECOVERY_BAND   = 0.03
NO_RECOVERY     = 10 ** 6


def recovery_cycles(bits, target, window=RECOVERY_WINDOW, band=RECOVERY_BAND, least=None):
    """Cycles until the density of every later window stays within band of target.

    Every window that starts at or after the returned cycle holds.  A stream
    that holds for fewer than least cycles of window starts at its end (half
    the record unless given) has not recovered and gives NO_RECOVERY.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < window or not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"recovery needs a 0/1 stream of at least {window} bits")
    least = bits.size // 2 if least is None else least
    sums = np.convolve(bits, np.ones(window), mode="valid")
    outside = np.flatnonzero(np.abs(sums / window - target) > band)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if sums.size - first < least:
        return NO_RECOVERY
    return first
