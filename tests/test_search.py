# ==========================================================================
# test_search.py - trim search on hand-worked and modelled streams
# ==========================================================================
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from plasd2.model import ideal_parameters
from plasd2.search import (TOTAL_CYCLES, CalibrationError, calibrate, calibrate_model,
                           replay, rounded_code, weight)
from plasd2.spectrum import read_bits

CASES = Path(__file__).parent / "cases"
STEP_V = 0.66e-3


def with_zero_crossing(crossing):
    """Offsets off0 - step c that cross zero at code crossing."""
    offsets = tuple(STEP_V * (crossing - code) for code in range(64))
    return replace(ideal_parameters(), input_offset_v=offsets)


# --------------------------------------------------------------------------
# Counts and weights
# --------------------------------------------------------------------------
def test_cycle_count_and_weights():
    assert TOTAL_CYCLES == 256 + 7 * (64 + 4096) == 29376
    assert [weight(i) for i in (0, 1, 2046, 2047, 2048, 2049, 4094, 4095)] == \
        [1, 2, 2047, 2048, 2048, 2047, 2, 1]
    assert sum(weight(i) for i in range(4096)) == 2 * (2048 * 2049 // 2) == 4196352


# --------------------------------------------------------------------------
# Rounding
# --------------------------------------------------------------------------
def test_rounding_keeps_the_smaller_magnitude_in_both_orders():
    assert rounded_code(35, -5, 34, 7) == 35
    assert rounded_code(35, 7, 34, -5) == 34
    assert rounded_code(35, 5, 36, -7) == 35
    assert rounded_code(35, -7, 36, 5) == 36


def test_rounding_takes_the_lower_code_on_a_tie():
    assert rounded_code(35, -2, 34, 2) == 34
    assert rounded_code(35, 2, 36, -2) == 35
    assert rounded_code(35, 3, 34, 3) == 34
    assert rounded_code(63, 0, 63, 0) == 63


# --------------------------------------------------------------------------
# Replay of a fixed stream
# --------------------------------------------------------------------------
def test_replay_of_hand_worked_file():
    record = replay(read_bits(CASES / "search_replay_bits.txt"))

    # With S(ones) = sum of weights of the counted ones, a window sums to
    # 2 S(ones) - 4196352, and each half of the window weighs 2098176.
    #   32: all ones                       +4196352, kept
    #   48: all zeros                      -4196352
    #   40: only index 0                   2 - 4196352
    #   36: first half                     0, not kept
    #   34: first half and index 2048      2 (2098176 + 2048) - 4196352, kept
    #   35: first half but index 0         2 (2098176 - 1) - 4196352
    #   34: first half and index 4095      2 (2098176 + 1) - 4196352
    assert list(record.windows) == [(32, 4196352), (48, -4196352), (40, -4196350), (36, 0),
                                    (34, 4096), (35, -2), (34, 2)]

    # |-2| and |2| tie, so the lower code of 35 and 34 is kept
    assert record.code == 34

    assert len(record.codes) == TOTAL_CYCLES
    assert set(record.codes[:256]) == {32}
    window_codes = record.codes[256:].reshape(7, 4160)
    assert [set(row) for row in window_codes] == [{32}, {48}, {40}, {36}, {34}, {35}, {34}]
    assert record.sums[256 + 4160 - 1] == 4196352
    assert record.sums[256 + 63] == 0


def test_replay_sums_match_a_plain_count():
    bits = np.random.default_rng(7).integers(0, 2, TOTAL_CYCLES)
    record = replay(bits)

    weights = np.minimum(np.arange(1, 4097), np.arange(4096, 0, -1))
    counted = bits[256:].reshape(7, 4160)[:, 64:]
    expected = ((2 * counted - 1) * weights).sum(axis=1)
    assert [window.sum for window in record.windows] == expected.tolist()


def test_replay_refuses_bad_streams():
    with pytest.raises(CalibrationError):
        replay([0] * (TOTAL_CYCLES - 1))
    with pytest.raises(CalibrationError):
        replay([0] * (TOTAL_CYCLES - 1) + [2])
    with pytest.raises(CalibrationError):
        replay([0.5] * TOTAL_CYCLES)
    with pytest.raises(CalibrationError):
        calibrate(lambda code: 0.5)


# --------------------------------------------------------------------------
# Search on the model
# --------------------------------------------------------------------------
@pytest.mark.parametrize("crossing, expected", [(20.1, 20), (20.9, 21), (31.9, 32), (32.1, 32),
                                                (47.1, 47), (47.9, 48)])
def test_search_picks_the_nearer_code(crossing, expected):
    record, residual = calibrate_model(with_zero_crossing(crossing))
    assert record.code == expected
    assert abs(residual) == pytest.approx(0.1 * STEP_V)
    assert record.windows[0].code == 32
    assert len(record.codes) == TOTAL_CYCLES


def test_offsets_beyond_the_range_end_at_the_ends():
    assert calibrate_model(with_zero_crossing(70.0)).record.code == 63
    assert calibrate_model(with_zero_crossing(-5.0)).record.code == 0


def test_code_63_as_neighbour_clamps():
    record = calibrate_model(with_zero_crossing(63.1)).record
    assert record.windows[5].code == 63 and record.windows[5].sum > 0
    assert record.windows[6].code == 63
    assert record.code == 63


def test_code_62_as_neighbour_below_63():
    record = calibrate_model(with_zero_crossing(62.9)).record
    assert record.windows[5].code == 63 and record.windows[5].sum < 0
    assert record.windows[6].code == 62
    assert record.code == 63
