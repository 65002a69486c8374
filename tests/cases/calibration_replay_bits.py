# ==========================================================================
# calibration_replay_bits.py - bit stream for the calibration replay
# ==========================================================================
"""Writes calibration_replay_bits.txt beside this file.

The file holds one bit a line, 29,376 lines, one for each rising edge of a
whole calibration, the first on the edge on which cal_short rises. The bits
come from a second-order loop in floating point whose input is the offset
left at the trim code that the calibration applies, plus seeded Gaussian
noise, so that the density moves with the applied code. Run it as
``python3 tests/cases/calibration_replay_bits.py``; the output depends only
on the constants below.
"""

import random
from pathlib import Path

SEED = 20260
STEP = 0.68e-3
ZERO_AT = 37.4
NOISE = 4.0e-3
REFERENCE = 1.25

SETTLE = 256
IGNORED = 64
WINDOW = 4096
MIDSCALE = 32
TOP_CODE = 63

OUTPUT = Path(__file__).with_name("calibration_replay_bits.txt")


# --------------------------------------------------------------------------
# Modulator
# --------------------------------------------------------------------------
class Loop:
    def __init__(self, seed):
        self.random = random.Random(seed)
        self.v1 = 0.0
        self.v2 = 0.0
        self.bits = []

    def bit(self, code):
        decision = self.v2 > 0.0
        feedback = REFERENCE if decision else -REFERENCE
        x = STEP * (ZERO_AT - code) + self.random.gauss(0.0, NOISE)
        v1_old = self.v1
        self.v1 += 0.25 * (x - feedback)
        self.v2 += 0.25 * v1_old - 0.125 * feedback
        self.bits.append(int(decision))
        return decision


# --------------------------------------------------------------------------
# Calibration sequence
# --------------------------------------------------------------------------
def weight(index):
    return index + 1 if index < WINDOW // 2 else WINDOW - index


def window(loop, code):
    for _ in range(IGNORED):
        loop.bit(code)
    total = 0
    for index in range(WINDOW):
        total += weight(index) if loop.bit(code) else -weight(index)
    return total


def calibrate(loop):
    for _ in range(SETTLE):
        loop.bit(MIDSCALE)

    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        trial_sum = window(loop, trial)
        if trial_sum > 0:
            code = trial

    neighbour = min(trial + 1, TOP_CODE) if code == trial else trial - 1
    window(loop, neighbour)


def main():
    loop = Loop(SEED)
    calibrate(loop)
    OUTPUT.write_text("".join(f"{bit}\n" for bit in loop.bits))


if __name__ == "__main__":
    main()
