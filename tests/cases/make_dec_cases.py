#!/usr/bin/env python3
# ==========================================================================
# make_dec_cases.py - decimator cases from the loop model
# ==========================================================================
"""Writes the decimator's case files of this folder.

Run ``python3 tests/cases/make_dec_cases.py`` from the project root.  Every
bit stream comes from the loop model with ideal_parameters() of its order
and seed 1.  A case file holds the header plasd2-dec-case, comment lines,
the edge count, the edges at which cal_done, mode and order change (all
start at 0), and the bits in rows of 64.  A change listed at edge 0 means
high from reset.  cal_done and mode are listed at the rising edge that
takes them, order at the rising edge after the falling edge that takes it.

dec_case_tone.txt
    A -3 dBFS tone at 250 Hz (the nearest bin of 2^16 edges), mode 0, with
    cal_done seen high first at edge 3,109, between the edges that
    take words 47 and 48 (3,072 and 3,136).
dec_case_overrange.txt
    cal_done high from reset and mode 0.  The loop at +1.4 V, above the
    1.25 V reference, for 12,000 edges, then 8,000 ones, 8,000 zeros and
    the loop at -1.4 V for 12,000 edges.
dec_case_step.txt
    cal_done high from reset and mode 0.  Steps of 8,000 edges each: 0 V,
    0.95 of the reference (+1.1875 V), 0 V, -1.1875 V and 0 V.  The words
    overshoot every step from 0 V and saturate at +-524,287.
dec_case_short.txt
    The loop at 0 V (the shorted input) until cal_done is seen high at edge
    29,376, then +1 V.  Mode 0.  plasd2_cal's cal_done is first seen there,
    on the edge that takes the newest sample of word 458.
dec_case_mode.txt
    A -6 dBFS tone at 20 Hz with cal_done high from reset.  mode rises at
    edge 14,017 and falls at edge 40,045, neither a multiple of 64.
dec_case_average.txt
    A -3 dBFS tone at 31 Hz with cal_done high and mode 1 from reset.
dec_case_third.txt
    The third-order loop from reset, a -3 dBFS tone at 250 Hz (the nearest
    bin of 2^16 edges), mode 0, order high from reset and cal_done seen
    high first at edge 5,077.
dec_case_order.txt
    A -6 dBFS tone at 20 Hz with cal_done high from reset, through one
    model run that switches loops whenever order changes.  A change of order
    listed at edge c reaches the loop at the falling edge before edge c, so
    the first decision of the new loop is the bit of edge c + 1, and the
    model runs the new loop from that cycle on.  order rises at 9,022 in
    mode 0, falls at 20,095 after mode rises at 20,011, rises at 31,102 in
    mode 1, falls at 43,019 before mode falls at 43,090, and rises at 54,079
    in mode 0.  Edges 62 and 63 past a multiple of 64 are the ones where a
    restart one edge late or early changes the first valid word.

dec_truncated.txt, dec_garbled.txt, dec_bad_events.txt and
dec_bad_order.txt are broken on purpose: rows missing, a stray character in
a row, mode changes that do not rise, and an order change that is not a
number.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from plasd2.bitstream import REFERENCE_V
from plasd2.decimator import CASE_HEADER, write_case
from plasd2.model import Modulator, coherent_frequency, ideal_parameters, run, tone
from plasd2.spectrum import bit_rows

# --------------------------------------------------------------------------
# Case plan
# --------------------------------------------------------------------------
EDGES       = 2 ** 16
SEED        = 1
SEGMENT     = 8000
OVER_V      = 1.4
STEP_V      = 0.95 * REFERENCE_V
TONE_CAL    = 3109
SHORT_CAL   = 29376
MODE_UP     = 14017
MODE_DOWN   = 40045
THIRD_CAL   = 5077
ORDER_MODE  = [20011, 43090]
ORDER_EDGES = [9022, 20095, 31102, 43019, 54079]
WRITER      = "Written by tests/cases/make_dec_cases.py from the loop model, ideal_parameters(), seed 1."


def loop_bits(inputs, order=2):
    return run(ideal_parameters(order), np.asarray(inputs, dtype=float), seed=SEED).bits


def switching_bits(inputs, order):
    """One run of the loop model that changes loops at each change of order.

    The integrators keep their states across a change, and int3 holds its
    own while the second-order loop runs, as Ci3 does when sampler3 is
    isolated.  The bit of edge c + 1 is the first of the new loop.
    """
    loops = {0: ideal_parameters(2), 1: ideal_parameters(3)}
    modulator = Modulator(loops[0], seed=SEED)
    bits = []
    for edge, x in enumerate(np.asarray(inputs, dtype=float).tolist()):
        modulator.parameters = loops[int(order[edge - 1]) if edge else 0]
        bits.append(modulator.step(x))
    return np.array(bits, dtype=np.int64)


def level(edge, count):
    return (np.arange(count) >= edge).astype(np.int64)


def toggles(edges, count):
    values = np.zeros(count, np.int64)
    for edge in edges:
        values[edge:] ^= 1
    return values


def write(name, description, bits, cal_done, mode, order=None, writer=WRITER):
    write_case(HERE / name, bits, cal_done, mode, [writer, description], order)


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------
def tone_case():
    frequency = coherent_frequency(250.0, EDGES)
    bits = loop_bits(tone(-3.0, frequency, EDGES))
    write("dec_case_tone.txt", f"-3 dBFS tone at {frequency:.4f} Hz, cal_done at edge {TONE_CAL}, mode 0.",
          bits, level(TONE_CAL, EDGES), level(EDGES, EDGES))


def overrange_case():
    bits = np.concatenate([
        loop_bits(np.full(12000, OVER_V)),
        np.ones(SEGMENT, np.int64),
        np.zeros(SEGMENT, np.int64),
        loop_bits(np.full(12000, -OVER_V)),
    ])
    write("dec_case_overrange.txt", f"Loop at +{OVER_V} V, 8000 ones, 8000 zeros, loop at -{OVER_V} V.",
          bits, level(0, bits.size), level(bits.size, bits.size))


def step_case():
    inputs = np.repeat([0.0, STEP_V, 0.0, -STEP_V, 0.0], SEGMENT)
    bits = loop_bits(inputs)
    write("dec_case_step.txt", f"Steps of {SEGMENT} edges: 0, +{STEP_V} V, 0, -{STEP_V} V, 0.",
          bits, level(0, bits.size), level(bits.size, bits.size))


def short_case():
    inputs = np.where(np.arange(EDGES) < SHORT_CAL, 0.0, 1.0)
    bits = loop_bits(inputs)
    write("dec_case_short.txt", f"0 V until cal_done at edge {SHORT_CAL}, then +1 V, mode 0.",
          bits, level(SHORT_CAL, EDGES), level(EDGES, EDGES))


def mode_case():
    bits = loop_bits(tone(-6.0, coherent_frequency(20.0, EDGES), EDGES))
    mode = level(MODE_UP, EDGES) - level(MODE_DOWN, EDGES)
    write("dec_case_mode.txt", f"-6 dBFS tone at 20 Hz, mode 1 from edge {MODE_UP} to {MODE_DOWN}.",
          bits, level(0, EDGES), mode)


def average_case():
    bits = loop_bits(tone(-3.0, coherent_frequency(31.0, EDGES), EDGES))
    write("dec_case_average.txt", "-3 dBFS tone at 31 Hz, cal_done and mode 1 from reset.",
          bits, level(0, EDGES), level(0, EDGES))


def third_case():
    frequency = coherent_frequency(250.0, EDGES)
    bits = loop_bits(tone(-3.0, frequency, EDGES), order=3)
    write("dec_case_third.txt",
          f"Third-order loop, -3 dBFS tone at {frequency:.4f} Hz, cal_done at edge {THIRD_CAL}, "
          "mode 0, order high from reset.",
          bits, level(THIRD_CAL, EDGES), level(EDGES, EDGES), level(0, EDGES),
          WRITER.replace("ideal_parameters()", "ideal_parameters(3)"))


def order_case():
    order = toggles(ORDER_EDGES, EDGES)
    bits = switching_bits(tone(-6.0, coherent_frequency(20.0, EDGES), EDGES), order)
    changes = ", ".join(str(edge) for edge in ORDER_EDGES)
    write("dec_case_order.txt",
          f"-6 dBFS tone at 20 Hz, order changes at edges {changes}, "
          f"mode 1 from edge {ORDER_MODE[0]} to {ORDER_MODE[1]}.",
          bits, level(0, EDGES), toggles(ORDER_MODE, EDGES), order,
          WRITER.replace("ideal_parameters()", "ideal_parameters() and ideal_parameters(3)"))


# --------------------------------------------------------------------------
# Broken files
# --------------------------------------------------------------------------
def broken_files():
    text = "".join(str(bit) for bit in (np.arange(8192) % 10 < 9).astype(int).tolist())
    rows = bit_rows(text)
    head = [CASE_HEADER, "# " + WRITER.replace("from the loop model, ideal_parameters(), seed 1",
                                                "and broken on purpose"),
            "edges 8192", "cal_done 0", "mode", "order", "bits"]

    # two rows lost
    (HERE / "dec_truncated.txt").write_text("\n".join(head + rows[:-2]) + "\n")

    # one row with a stray character
    garbled = list(rows)
    garbled[5] = garbled[5][:40] + "2" + garbled[5][41:]
    (HERE / "dec_garbled.txt").write_text("\n".join(head + garbled) + "\n")

    # mode changes listed out of order
    events = [line if line != "mode" else "mode 4000 2000" for line in head]
    (HERE / "dec_bad_events.txt").write_text("\n".join(events + rows) + "\n")

    # an order change that is not a number
    events = [line if line != "order" else "order 3000 4O00" for line in head]
    (HERE / "dec_bad_order.txt").write_text("\n".join(events + rows) + "\n")


def main():
    tone_case()
    overrange_case()
    step_case()
    short_case()
    mode_case()
    average_case()
    third_case()
    order_case()
    broken_files()


if __name__ == "__main__":
    main()
