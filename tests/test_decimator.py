# ==========================================================================
# test_decimator.py - integer model of the decimator
# ==========================================================================
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from plasd2 import decimator
from plasd2.decimator import (AVERAGE, FULL_SCALE_WORD, ORDER, RATIO, TAPS, WORD_MAX,
                              DecimatorError, decimate, filter_words, first_clean_word,
                              read_case, taps, write_case)
from plasd2.model import coherent_frequency, ideal_parameters, run, tone

CASES = Path(__file__).parent / "cases"
DC_TOLERANCE = FULL_SCALE_WORD // 1000

# The FIR rings ahead of a full-scale step by up to 11 % of full scale, and a
# wrapped word would read near -2^19, so -2^17 separates the two.
RINGING = 2 ** 17

# worst sum of the sample and word rounding errors
ROUNDING = 0.5 + 0.5 * float(np.abs(taps()).sum()) / 2 ** 14


def pattern(density_tenths, count):
    """Repeating pattern of period 10 with the given number of ones."""
    return (np.arange(count) % 10 < density_tenths).astype(np.int64)


def step_at(edge):
    return lambda count: (np.arange(count) >= edge).astype(np.int64)


def rounded_quotient(numerator, denominator):
    """Exact quotient rounded half away from zero."""
    value = Fraction(int(numerator), int(denominator))
    magnitude = int(abs(value) + Fraction(1, 2))
    return magnitude if value >= 0 else -magnitude


# --------------------------------------------------------------------------
# Reference chain, one register update per edge
# --------------------------------------------------------------------------
def register_words(bits):
    """Comb and FIR stepped edge by edge with a 64-entry circular sample memory."""
    mask = (1 << 22) - 1
    h = taps().tolist()
    integrators = [0] * ORDER
    snapshots = [0] * ORDER
    memory = [0] * (TAPS + 1)
    written = 0
    words = []
    for n, bit in enumerate(bits):
        if n > 0 and n % RATIO == 0:
            comb = integrators[3]
            for k in range(ORDER):
                comb, snapshots[k] = comb - snapshots[k], comb
            comb &= mask
            comb -= (1 << 22) if comb >= 1 << 21 else 0
            memory[written % (TAPS + 1)] = rounded_quotient(comb, 16)
            written += 1
            if written % 2 == 0:
                newest = written - 1
                total = sum(h[j] * memory[(newest - j) % (TAPS + 1)]
                            for j in range(TAPS) if newest - j >= 0)
                words.append(max(-WORD_MAX, min(WORD_MAX, rounded_quotient(total, 2 ** 14))))

        old = list(integrators)
        integrators[0] = (old[0] + (1 if bit else -1)) & mask
        for k in range(1, ORDER):
            integrators[k] = (old[k] + old[k - 1]) & mask
    return words


def float_words(bits):
    """The same chain in floating point, without rounding or saturation."""
    symbols = 2.0 * np.asarray(bits) - 1
    kernel = np.ones(1)
    for _ in range(ORDER):
        kernel = np.convolve(kernel, np.ones(RATIO))

    # i4 before edge t holds bits up to t - 4, so the comb output delays by ORDER
    comb = np.convolve(symbols, kernel)[:symbols.size]
    count = (symbols.size - 1) // RATIO
    samples = comb[RATIO - ORDER:RATIO * count - ORDER + 1:RATIO] / 16
    return np.convolve(samples, taps() / 2.0 ** 14)[1:samples.size:2]


def test_vectorised_model_equals_the_registers():
    bits = run(ideal_parameters(), tone(-1, 1300, 6000), seed=3).bits
    assert filter_words(bits).tolist() == register_words(bits)
    assert filter_words(np.ones(3000, np.int64)).tolist() == register_words([1] * 3000)


# --------------------------------------------------------------------------
# Coefficients and word widths
# --------------------------------------------------------------------------
def test_taps_are_symmetric_and_sum_to_the_dc_gain():
    h = taps()
    assert h.size == TAPS
    assert h.sum() == 8 * 2 ** 14
    assert np.array_equal(h, h[::-1])


def test_accumulator_fits_in_36_bits_with_full_scale_samples():
    assert int(np.abs(taps()).sum()) * 2 ** 16 < 2 ** 35


def test_comb_reaches_exactly_two_to_the_twenty():
    samples = decimator.comb_samples(np.ones(2000, np.int64))
    assert samples[-1] == 2 ** 16
    assert samples.max() == 2 ** 16


# --------------------------------------------------------------------------
# DC words
# --------------------------------------------------------------------------
@pytest.mark.parametrize("tenths, expected", [(9, FULL_SCALE_WORD), (5, 0), (1, -FULL_SCALE_WORD),
                                              (7, 209715)])
def test_dc_pattern_reads_its_density(tenths, expected):
    words = decimate(pattern(tenths, 2 ** 14))
    assert words
    assert all(abs(word.value - expected) <= ROUNDING for word in words)


def test_first_word_with_cal_done_high_from_reset():
    words = decimate(pattern(9, 4000))
    assert words[0].index == first_clean_word(0) == 32
    assert all(word.mode == 0 for word in words)


def test_inverted_stream_gives_negated_words():
    bits = run(ideal_parameters(), tone(-3, 300, 20000), seed=4).bits
    cal_done = step_at(3001)(bits.size)
    mode = step_at(11000)(bits.size)
    words = decimate(bits, cal_done, mode)
    inverted = decimate(1 - bits, cal_done, mode)
    assert len(words) > 20
    assert [(word.index, -word.value, word.mode) for word in words] == inverted


@pytest.mark.parametrize("bit, sign", [(1, 1), (0, -1)])
def test_full_scale_stream_saturates_without_wrapping(bit, sign):
    bits = np.full(2 ** 14, bit, np.int64)
    words = decimate(bits)
    assert words and all(word.value == sign * WORD_MAX for word in words)

    # start-up words included
    every = filter_words(bits) * sign
    assert every.min() > -RINGING
    assert every[first_clean_word(0):].min() == WORD_MAX


def test_overshooting_step_reads_the_largest_word():
    bits = run(ideal_parameters(), np.where(np.arange(12000) < 4000, 0.0, 0.95 * 1.25), seed=5).bits
    values = [word.value for word in decimate(bits)]
    assert max(values) == WORD_MAX
    assert min(values) > -RINGING
    assert float_words(bits).max() > WORD_MAX


# --------------------------------------------------------------------------
# Floating-point chain
# --------------------------------------------------------------------------
def test_model_follows_floating_point_chain_on_a_tone():
    bits = run(ideal_parameters(), tone(-3, 250, 40000), seed=6).bits
    exact = float_words(bits)
    words = filter_words(bits)
    assert words.size == exact.size
    assert np.abs(words - exact).max() <= ROUNDING


# --------------------------------------------------------------------------
# Validity after cal_done
# --------------------------------------------------------------------------
SHORT_EDGES = 64 * 156
CHECK_EDGES = 8000


def short_then_full_scale(rise):
    """Density 0.5 with cal_done low, then density 0.9 from the edge that sees cal_done high."""
    count = rise + CHECK_EDGES
    edges = np.arange(count)
    bits = np.where(edges < rise, edges % 2, edges % 10 < 9).astype(np.int64)
    return bits, step_at(rise)(count)


@pytest.mark.parametrize("offset", range(1, 64))
def test_no_stale_word_after_cal_done_mid_word(offset):
    rise = SHORT_EDGES + offset
    bits, cal_done = short_then_full_scale(rise)
    words = decimate(bits, cal_done)
    assert words
    assert words[0].index == first_clean_word(rise)
    assert all(abs(word.value - FULL_SCALE_WORD) <= DC_TOLERANCE for word in words)


def test_no_stale_word_after_cal_done_on_a_word_edge():
    # plasd2_cal raises cal_done so that it is first seen at edge 29,376 = 64 x 459
    bits, cal_done = short_then_full_scale(29376)
    words = decimate(bits, cal_done)
    assert all(abs(word.value - FULL_SCALE_WORD) <= DC_TOLERANCE for word in words)


def test_no_word_before_cal_done():
    bits, cal_done = short_then_full_scale(SHORT_EDGES + 20)
    assert all(64 * word.index + 64 > SHORT_EDGES + 20 for word in decimate(bits, cal_done))
    assert decimate(bits, np.zeros(bits.size, np.int64)) == []


def test_loop_model_step_after_short():
    inputs = np.where(np.arange(14000) < 5030, 0.0, 1.0)
    bits = run(ideal_parameters(), inputs, seed=7).bits
    words = decimate(bits, step_at(5030)(inputs.size))
    reference = np.mean([word.value for word in decimate(run(ideal_parameters(), [1.0] * 14000).bits)])
    assert words
    assert all(abs(word.value - reference) <= DC_TOLERANCE for word in words)


# --------------------------------------------------------------------------
# Mode changes and averages
# --------------------------------------------------------------------------
def test_mode_change_restarts_the_fill_count():
    count = 30000
    bits = run(ideal_parameters(), tone(-6, 20, count), seed=8).bits
    up, down = 6000 + 17, 16000 + 45
    mode = (np.arange(count) >= up) & (np.arange(count) < down)
    words = decimate(bits, None, mode.astype(np.int64))

    # the synchroniser delays the change by two edges
    before = [word for word in words if word.mode == 0 and 64 * word.index + 64 < up + 2]
    averaged = [word for word in words if word.mode == 1]
    after = [word for word in words if word.mode == 0 and 64 * word.index + 64 >= up + 2]
    assert before and averaged and after
    assert len(before) + len(averaged) + len(after) == len(words)
    assert averaged[0].index == first_clean_word(up + 2) + AVERAGE - 1
    assert all(later.index - earlier.index == AVERAGE for earlier, later in zip(averaged, averaged[1:]))
    assert 64 * averaged[-1].index + 64 < down + 2
    assert after[0].index == first_clean_word(down + 2)


def test_short_mode_pulse_discards_the_block():
    count = 20000
    bits = pattern(7, count)
    mode = ((np.arange(count) >= 6000) & (np.arange(count) < 9000)).astype(np.int64)
    words = decimate(bits, None, mode)
    assert all(word.mode == 0 for word in words)
    assert words[0].index < 6000 // 64
    assert not [word for word in words if 64 * word.index + 64 >= 6002 and word.index < first_clean_word(9002)]


def test_average_is_the_rounded_mean_of_sixteen_words():
    count = 2 ** 16
    bits = run(ideal_parameters(), tone(-3, 31, count), seed=9).bits
    words = decimate(bits, None, np.ones(count, np.int64))
    every = filter_words(bits)
    assert len(words) > 20
    assert words[0].index == first_clean_word(1) + AVERAGE - 1
    for word in words:
        assert word.mode == 1
        assert word.value == rounded_quotient(every[word.index - AVERAGE + 1:word.index + 1].sum(), AVERAGE)


# --------------------------------------------------------------------------
# Order changes
# --------------------------------------------------------------------------
ORDER_BASE = 64 * 120


def spliced(change, count):
    """Density 0.9 up to the bit of edge change, density 0.1 from edge change + 1 on.

    A change of order listed at edge c reaches the loop at the falling edge
    before edge c, so the bit of edge c + 1 is the first of the new loop.
    """
    edges = np.arange(count)
    return np.where(edges <= change, edges % 10 < 9, edges % 10 < 1).astype(np.int64)


@pytest.mark.parametrize("offset", range(64))
def test_order_change_restarts_the_fill_count(offset):
    change = ORDER_BASE + offset
    count = change + CHECK_EDGES
    bits = spliced(change, count)
    words = decimate(bits, None, None, step_at(change)(count))
    before = [word for word in words if 64 * word.index + 60 <= change]
    after = [word for word in words if 64 * word.index + 60 > change]

    # the restart falls one edge after the new loop's first bit
    assert before and after
    assert after[0].index == first_clean_word(change + 2)
    assert 64 * after[0].index - 2048 >= change + 1
    assert all(later.index == earlier.index + 1 for earlier, later in zip(after, after[1:]))
    assert all(abs(word.value - FULL_SCALE_WORD) <= ROUNDING for word in before)
    assert all(abs(word.value + FULL_SCALE_WORD) <= ROUNDING for word in after)


# At 62 and 63 edges past a multiple of 64 a restart one edge late or early
# moves the first word.
@pytest.mark.parametrize("offset, neighbour", [(62, 3), (63, 1)])
def test_order_falling_restarts_as_rising_does(offset, neighbour):
    change = ORDER_BASE + offset
    count = change + CHECK_EDGES
    order = 1 - step_at(change)(count)
    words = decimate(spliced(change, count), None, None, order)
    after = [word for word in words if 64 * word.index + 60 > change]
    assert after[0].index == first_clean_word(change + 2)
    assert first_clean_word(change + 2) != first_clean_word(change + neighbour)


# An order change at edge b restarts at b + 2, a mode change at a at a + 2
# and a cal_done change at a itself. Each pair restarts at the later one,
# whichever comes first.
@pytest.mark.parametrize("other, other_edge, order_edge, restart", [
    ("mode", 6000, 6100, 6102),
    ("mode", 6100, 6000, 6102),
    ("cal_done", 6000, 6100, 6102),
    ("cal_done", 6100, 6000, 6100),
])
def test_order_and_another_change_take_the_later_restart(other, other_edge, order_edge, restart):
    count = 14000
    bits = pattern(9, count)
    order = step_at(order_edge)(count)
    if other == "mode":
        # mode high from reset and low from other_edge, so words follow
        words = decimate(bits, None, 1 - step_at(other_edge)(count), order)
    else:
        words = decimate(bits, step_at(other_edge)(count), None, order)
    after = [word for word in words if 64 * word.index + 64 > min(other_edge, order_edge)]
    assert first_clean_word(restart) != first_clean_word(min(other_edge, order_edge) + 2)
    assert after[0].index == first_clean_word(restart)
    assert all(word.mode == 0 for word in after)


def test_order_change_in_the_averaging_mode_starts_a_new_block():
    count = 30000
    change = 12000 + 37
    bits = pattern(7, count)
    words = decimate(bits, None, np.ones(count, np.int64), step_at(change)(count))
    after = [word for word in words if 64 * word.index + 64 > change]
    assert after and all(word.mode == 1 for word in words)
    assert after[0].index == first_clean_word(change + 2) + AVERAGE - 1
    assert all(later.index - earlier.index == AVERAGE for earlier, later in zip(after, after[1:]))


@pytest.mark.parametrize("volts", [0.5, -0.3])
def test_third_order_loop_reads_its_dc_input(volts):
    count = 12000
    bits = run(ideal_parameters(3), np.full(count, volts), seed=10).bits
    words = decimate(bits, None, None, np.ones(count, np.int64))
    assert len(words) > 100
    assert words[0].index == first_clean_word(2)
    assert all(abs(word.value - volts * FULL_SCALE_WORD) <= DC_TOLERANCE for word in words)


def test_rounding_is_half_away_from_zero():
    values = np.array([-24, -8, -7, 7, 8, 24])
    assert decimator.rounded_shift(values, 4).tolist() == [-2, -1, 0, 0, 1, 2]
    assert decimator.average([-8] + [0] * 15) == -1
    assert decimator.average([8] + [0] * 15) == 1


# --------------------------------------------------------------------------
# Input checks and case files
# --------------------------------------------------------------------------
@pytest.mark.parametrize("bits, cal_done, mode, message", [
    ([0, 1, 2], None, None, "bits\\[2\\] is 2"),
    ([0.0, 1.0], None, None, "integers"),
    ("0101", None, None, "text"),
    ([], None, None, "empty"),
    ([[0, 1]], None, None, "one-dimensional"),
    ([0, 1, 1], [1, 1], None, "cal_done holds 2 edges"),
    ([0, 1, 1], None, [0, 0, 0, 1], "mode holds 4 edges"),
    ([0, 1, 1], None, [0, -1, 0], "mode\\[1\\] is -1"),
])
def test_bad_sequences_are_refused(bits, cal_done, mode, message):
    with pytest.raises(DecimatorError, match=message):
        decimate(bits, cal_done, mode)


@pytest.mark.parametrize("order, message", [
    ([0, 2, 0], "order\\[1\\] is 2"),
    ([0, 1], "order holds 2 edges"),
    ([0.0, 1.0, 1.0], "order must hold integers"),
    ("011", "order must be a sequence"),
])
def test_bad_order_sequences_are_refused(order, message):
    with pytest.raises(DecimatorError, match=message):
        decimate([0, 1, 1], None, None, order)


@pytest.mark.parametrize("name, message", [
    ("bits_truncated.txt", "bits where 256 were announced"),
    ("bits_garbled.txt", "characters other than 0 and 1"),
    ("dec_truncated.txt", "bits where 8192 were announced"),
    ("dec_garbled.txt", "characters other than 0 and 1"),
    ("dec_bad_events.txt", "must rise strictly"),
    ("dec_bad_order.txt", "order: invalid literal"),
])
def test_broken_case_files_are_refused(name, message):
    with pytest.raises(DecimatorError, match=message):
        read_case(CASES / name)


def test_case_file_round_trip(tmp_path):
    bits = pattern(3, 1000)
    cal_done = step_at(130)(1000)
    mode = ((np.arange(1000) >= 400) & (np.arange(1000) < 700)).astype(np.int64)
    write_case(tmp_path / "case.txt", bits, cal_done, mode, ["round trip"])
    case = read_case(tmp_path / "case.txt")
    assert np.array_equal(case.bits, bits)
    assert np.array_equal(case.cal_done, cal_done)
    assert np.array_equal(case.mode, mode)
    assert "cal_done 130\nmode 400 700\n" in (tmp_path / "case.txt").read_text()


def test_case_file_round_trip_with_order(tmp_path):
    bits = pattern(3, 1000)
    order = ((np.arange(1000) >= 250) & (np.arange(1000) < 700)).astype(np.int64)
    write_case(tmp_path / "case.txt", bits, None, None, ["round trip"], order)
    case = read_case(tmp_path / "case.txt")
    assert np.array_equal(case.order, order)
    assert case.mode.tolist() == [0] * 1000
    assert "mode\norder 250 700\nbits\n" in (tmp_path / "case.txt").read_text()


def test_case_file_without_order_reads_as_order_low(tmp_path):
    text = (CASES / "dec_case_mode.txt").read_text()
    assert "\norder\n" in text
    (tmp_path / "old.txt").write_text(text.replace("\norder\n", "\n"))
    old, new = read_case(tmp_path / "old.txt"), read_case(CASES / "dec_case_mode.txt")
    assert old.order.tolist() == [0] * old.bits.size
    assert all(np.array_equal(a, b) for a, b in zip(old, new))


@pytest.mark.parametrize("line, message", [
    ("order 300 x", "order: invalid literal"),
    ("order 700 300", "order change edges must rise strictly"),
    ("order 9000", "order change edges must lie in"),
    ("ordre 300", "expected lines edges, cal_done, mode, order"),
])
def test_garbled_order_line_is_refused(tmp_path, line, message):
    write_case(tmp_path / "case.txt", pattern(3, 1000), order=step_at(300)(1000))
    text = (tmp_path / "case.txt").read_text().replace("order 300", line)
    (tmp_path / "case.txt").write_text(text)
    with pytest.raises(DecimatorError, match=message):
        read_case(tmp_path / "case.txt")


def test_plain_bit_file_reads_with_cal_done_high(tmp_path):
    from plasd2.spectrum import write_bits
    write_bits(tmp_path / "bits.txt", pattern(9, 640))
    case = read_case(tmp_path / "bits.txt")
    assert case.cal_done.tolist() == [1] * 640
    assert case.mode.tolist() == [0] * 640
    assert case.order.tolist() == [0] * 640


@pytest.mark.parametrize("path", sorted(CASES.glob("dec_case_*.txt")), ids=lambda path: path.name)
def test_generated_cases_read_and_decimate(path):
    case = read_case(path)
    words = decimate(case.bits, case.cal_done, case.mode, case.order)
    assert 2 ** 15 <= case.bits.size <= 2 ** 16
    assert words
    assert all(abs(word.value) <= WORD_MAX for word in words)


def test_generated_cases_are_present():
    assert len(sorted(CASES.glob("dec_case_*.txt"))) == 8


def test_short_case_gives_only_dc_words_after_cal_done():
    case = read_case(CASES / "dec_case_short.txt")
    words = decimate(case.bits, case.cal_done, case.mode)
    reference = np.mean([word.value for word in decimate(run(ideal_parameters(), [1.0] * 20000).bits)])
    assert words[0].index == first_clean_word(int(np.argmax(case.cal_done)))
    assert all(abs(word.value - reference) <= DC_TOLERANCE for word in words)


def test_order_case_flags_no_word_that_mixes_the_loops():
    case = read_case(CASES / "dec_case_order.txt")
    words = decimate(case.bits, case.cal_done, case.mode, case.order)
    changes = decimator.change_edges(case.order)
    assert len(changes) == 5
    assert {change % 64 for change in changes} >= {62, 63}

    # the bit of edge c + 1 is the new loop's first
    for word in words:
        oldest, newest = 64 * word.index - 2048 - (AVERAGE - 1) * 64 * word.mode, 64 * word.index + 60
        assert not any(oldest < change + 1 <= newest for change in changes)

    # words or averages between every pair of changes, in both loops
    for start, end in zip(changes, changes[1:] + [case.bits.size]):
        assert [word for word in words if start < 64 * word.index < end]


def test_third_case_runs_the_third_order_loop():
    case = read_case(CASES / "dec_case_third.txt")
    words = decimate(case.bits, case.cal_done, case.mode, case.order)
    assert case.order.tolist() == [1] * case.bits.size
    assert words[0].index == first_clean_word(int(np.argmax(case.cal_done)))
    assert all(word.mode == 0 for word in words)

    # A -3 dBFS tone of 0.708 of full scale. Single words of the second-order
    # loop reach 80 dB, those of the third-order loop without noise 94 dB.
    frequency = coherent_frequency(250.0, case.bits.size)
    edges = np.array([64 * word.index + 60 for word in words])
    values = np.array([word.value for word in words], dtype=float)
    phase = 2 * np.pi * frequency / 256e3 * edges
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitude = np.hypot(fit[0], fit[1])
    residual = values - basis @ fit
    assert amplitude / FULL_SCALE_WORD == pytest.approx(10 ** (-3 / 20), abs=0.002)
    assert 20 * np.log10(amplitude / np.sqrt(2) / residual.std()) > 88


def test_step_case_saturates_with_the_sign_of_the_step():
    case = read_case(CASES / "dec_case_step.txt")
    words = decimate(case.bits, case.cal_done, case.mode)
    positive = [word.value for word in words if 8000 < 64 * word.index < 16000]
    negative = [word.value for word in words if 24000 < 64 * word.index < 32000]
    assert max(positive) == WORD_MAX and min(positive) > -RINGING
    assert min(negative) == -WORD_MAX and max(negative) < RINGING


# --------------------------------------------------------------------------
# Word files and response figures
# --------------------------------------------------------------------------
def test_word_file_round_trip(tmp_path):
    words = decimate(pattern(7, 6000), None, step_at(3000)(6000))
    decimator.write_words(tmp_path / "words.txt", words)
    assert decimator.read_words(tmp_path / "words.txt") == words


def test_truncated_word_file_is_refused(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("plasd2-words\n3\n33 10 0\n34 11 0\n")
    with pytest.raises(DecimatorError, match="2 words where 3"):
        decimator.read_words(path)


def test_chain_figures_from_the_coefficients():
    chain = decimator.figures()
    assert chain["passband_ripple_db"] < 0.1
    assert chain["stopband_db"] > 60
    assert chain["alias_worst_hz"] == pytest.approx(7000, abs=1)
    assert chain["latency_clocks"] == 1058
