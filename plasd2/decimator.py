# ==========================================================================
# decimator.py - integer model of the decimator plasd2_dec
# ==========================================================================
"""Bit-exact integer model of the decimator: comb by 32, FIR by 2, averages.

Edge n is the n-th rising edge of clk at which the filter registers take a
bit after reset.  Every sequence passed in holds one value per edge: bits,
cal_done and mode as edge n takes them, and order as the falling edge just
before edge n takes it.
"""

from bisect import bisect_right
from pathlib import Path
from typing import NamedTuple

import numpy as np

from plasd2.bitstream import BitstreamError
from plasd2.spectrum import BITS_HEADER, bit_rows, bits_of_text, read_bits

# --------------------------------------------------------------------------
# Filter constants
# --------------------------------------------------------------------------
CLOCK_HZ         = 256e3
RATIO            = 32
ORDER            = 4
TAPS             = 63
COMB_BITS        = 22
SAMPLE_SHIFT     = 4
FRACTION         = 14
DC_GAIN          = 8            # 18-bit samples (2^16 at full scale) to 2^19 words
WORD_MAX         = 2 ** 19 - 1
FULL_SCALE_WORD  = 419430
WORD_RATE_HZ     = 4000.0
AVERAGE          = 16
SYNC_STAGES      = 2
WORD_EDGES       = 2 * RATIO
FILL_EDGES       = 2048       # oldest bit of word m is edge 64m - 2048
NEWEST_BIT       = 60         # newest bit of word m is edge 64m + 60

PASS_HZ          = 1000.0
STOP_HZ          = 1500.0

COEFFICIENTS = Path(__file__).resolve().parent / "dec_coefficients.txt"
CASE_HEADER   = "plasd2-dec-case"
WORDS_HEADER  = "plasd2-words"

COMB_MASK = (1 << COMB_BITS) - 1


class DecimatorError(ValueError):
    """Input sequences or a case file that the decimator model can't take."""


class Word(NamedTuple):
    index: int
    value: int
    mode: int


class Case(NamedTuple):
    bits: np.ndarray
    cal_done: np.ndarray
    mode: np.ndarray
    order: np.ndarray


# --------------------------------------------------------------------------
# Coefficients
# --------------------------------------------------------------------------
def taps(path=COEFFICIENTS):
    """Integer FIR taps h[0..62] of the coefficient file."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    try:
        values = [int(line) for line in lines if line and not line.startswith("#")]
    except ValueError as error:
        raise DecimatorError(f"{path}: {error}") from None
    values = np.array(values, dtype=np.int64)
    if values.size != TAPS:
        raise DecimatorError(f"{path}: {values.size} taps, not {TAPS}")
    if values.sum() != DC_GAIN << FRACTION:
        raise DecimatorError(f"{path}: taps sum to {values.sum()}, not {DC_GAIN << FRACTION}")
    if np.any(values != values[::-1]):
        raise DecimatorError(f"{path}: taps are not symmetric")
    return values


# --------------------------------------------------------------------------
# Integer arithmetic
# --------------------------------------------------------------------------
def rounded_shift(values, shift):
    """Division by 2^shift rounding half away from zero, as (x + half - [x < 0]) >>> shift."""
    values = np.asarray(values, dtype=np.int64)
    return (values + (1 << (shift - 1)) - (values < 0)) >> shift


def signed(values, bits):
    """Two's-complement reading of values held modulo 2^bits."""
    half = 1 << (bits - 1)
    return ((np.asarray(values, dtype=np.int64) + half) & ((1 << bits) - 1)) - half


def comb_samples(bits):
    """Stored samples v_k of the comb, one per 32 edges, from a 0/1 bit sequence."""
    symbols = 2 * np.asarray(bits, dtype=np.int64) - 1

    # integrators, each taking the previous stage's value before the edge
    state = symbols
    for _ in range(ORDER):
        state = np.concatenate(([0], np.cumsum(state) & COMB_MASK))

    # snapshot i4[32(k+1)] on every edge that exists
    count = (symbols.size - 1) // RATIO
    snapshots = state[RATIO:RATIO * count + 1:RATIO]

    # comb of fourth differences, with s_-1 .. s_-4 = 0
    comb = snapshots
    for _ in range(ORDER):
        comb = (comb - np.concatenate(([0], comb[:-1]))) & COMB_MASK
    return rounded_shift(signed(comb, COMB_BITS), SAMPLE_SHIFT)


def fir_words(samples, coefficients=None):
    """Saturated words word_m = sat(round(sum_j h[j] v[2m+1-j] / 2^14)), one per two samples."""
    h = taps() if coefficients is None else np.asarray(coefficients, dtype=np.int64)
    samples = np.asarray(samples, dtype=np.int64)
    if samples.size < 2:
        return np.zeros(0, dtype=np.int64)
    accumulator = np.convolve(samples, h)[1:samples.size:2]
    return np.clip(rounded_shift(accumulator, FRACTION), -WORD_MAX, WORD_MAX)


def filter_words(bits):
    """Every word m of the FIR, flagged valid or not, for the edges 64m + 64 that exist."""
    return fir_words(comb_samples(bits))


def average(values):
    """Average of 16 words, their sum divided by 16 rounding half away from zero."""
    return int(rounded_shift(int(np.sum(values)), AVERAGE.bit_length() - 1))


# --------------------------------------------------------------------------
# Validity and output order
# --------------------------------------------------------------------------
def first_clean_word(restart):
    """m_first(r): the first word whose samples hold only bits from edge r on."""
    return -(-(restart + FILL_EDGES) // WORD_EDGES)


def sequence(values, name, count=None):
    """A one-dimensional 0/1 sequence as an int64 array, refusing anything else."""
    if isinstance(values, (str, bytes)):
        raise DecimatorError(f"{name} must be a sequence of 0 and 1, not text")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise DecimatorError(f"{name}: {error}") from None
    if array.ndim != 1:
        raise DecimatorError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise DecimatorError(f"{name} is empty")
    if array.dtype != bool and not np.issubdtype(array.dtype, np.integer):
        raise DecimatorError(f"{name} must hold integers 0 and 1, not {array.dtype} values")
    if np.any((array != 0) & (array != 1)):
        bad = int(np.flatnonzero((array != 0) & (array != 1))[0])
        raise DecimatorError(f"{name}[{bad}] is {array[bad]}, not 0 or 1")
    if count is not None and array.size != count:
        raise DecimatorError(f"{name} holds {array.size} edges, bits hold {count}")
    return array.astype(np.int64)


def synchronised(values):
    """A per-edge input as the second synchroniser flop holds it before each edge."""
    return np.concatenate((np.zeros(SYNC_STAGES, np.int64), values[:-SYNC_STAGES]))[:values.size]


def restart_edges(cal_done, mode_in_effect, order_in_effect=None):
    """Sorted edges at which the fill count restarts."""
    orders = [] if order_in_effect is None else change_edges(order_in_effect)
    return sorted({0, *change_edges(cal_done), *change_edges(mode_in_effect), *orders})


def decimate(bits, cal_done=None, mode=None, order=None):
    """Words in output order, as the decimator flags them valid.

    cal_done None means high at every edge, mode and order None mean 0 at
    every edge.  mode and order are the raw inputs.  mode passes two
    rising-edge flops, and order a falling-edge flop and two rising-edge
    flops, which delays both by two edges in this indexing.  An output is
    listed when the edge 64m + 64 that takes its newest sample lies within
    the sequence.
    """
    bits = sequence(bits, "bits")
    count = bits.size
    cal_done = np.ones(count, np.int64) if cal_done is None else sequence(cal_done, "cal_done", count)
    mode = np.zeros(count, np.int64) if mode is None else sequence(mode, "mode", count)
    order = np.zeros(count, np.int64) if order is None else sequence(order, "order", count)

    in_effect = synchronised(mode)
    restarts = restart_edges(cal_done, in_effect, synchronised(order))
    values = filter_words(bits)

    outputs = []
    block, block_restart = [], None
    for m, value in enumerate(values.tolist()):
        edge = WORD_EDGES * m + WORD_EDGES
        restart = restarts[bisect_right(restarts, edge) - 1]
        first = first_clean_word(restart)
        clean = cal_done[edge] == 1 and m >= first

        # 4 kS/s words
        if in_effect[edge] == 0:
            block = []
            if clean:
                outputs.append(Word(m, value, 0))
            continue

        # 250 S/s averages, blocks aligned on the first clean word
        if not clean or restart != block_restart or (m - first) % AVERAGE == 0:
            block = []
        block_restart = restart
        if clean and ((m - first) % AVERAGE == 0 or block):
            block.append(value)
        if len(block) == AVERAGE:
            outputs.append(Word(m, average(block), 1))
            block = []
    return outputs


# --------------------------------------------------------------------------
# Case files
# --------------------------------------------------------------------------
def change_edges(values):
    """Edges at which a 0/1 sequence that starts at 0 changes."""
    values = sequence(values, "events")
    return (np.flatnonzero(np.diff(np.concatenate(([0], values))) != 0)).tolist()


def from_changes(edges, count, name, path):
    """Per-edge 0/1 array of a sequence that starts at 0 and toggles at each edge."""
    try:
        edges = [int(text) for text in edges]
    except ValueError as error:
        raise DecimatorError(f"{path}: {name}: {error}") from None
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise DecimatorError(f"{path}: {name} change edges must rise strictly: {edges}")
    if edges and not (0 <= edges[0] and edges[-1] < count):
        raise DecimatorError(f"{path}: {name} change edges must lie in 0 to {count - 1}")
    values = np.zeros(count, np.int64)
    for edge in edges:
        values[edge:] ^= 1
    return values


def write_case(path, bits, cal_done=None, mode=None, comments=(), order=None):
    """Write a case file: header, comments, edge count, change edges, bit rows."""
    bits = sequence(bits, "bits")
    cal_done = np.ones(bits.size, np.int64) if cal_done is None else sequence(cal_done, "cal_done", bits.size)
    mode = np.zeros(bits.size, np.int64) if mode is None else sequence(mode, "mode", bits.size)
    order = np.zeros(bits.size, np.int64) if order is None else sequence(order, "order", bits.size)
    text = "".join(map(str, bits.tolist()))
    lines = [CASE_HEADER]
    lines += [f"# {comment}" for comment in comments]
    lines += [f"edges {bits.size}"]
    lines += [" ".join([name] + [str(edge) for edge in change_edges(values)])
              for name, values in (("cal_done", cal_done), ("mode", mode), ("order", order))]
    lines += ["bits"]
    lines += bit_rows(text)
    Path(path).write_text("\n".join(lines) + "\n")


def parse_bits(rows, count, path):
    try:
        return bits_of_text("".join(rows), count, path)
    except BitstreamError as error:
        raise DecimatorError(str(error)) from None


def read_case(path):
    """Case of a case file, or of a plain bit file with cal_done high, mode and order 0.

    A case file written before the order line reads as order low throughout.
    """
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except UnicodeDecodeError:
        raise DecimatorError(f"{path}: not a text file") from None
    lines = [line.strip() for line in lines if line.strip() and not line.startswith("#")]
    if not lines:
        raise DecimatorError(f"{path}: empty file")

    # plain bit file of plasd2.spectrum.write_bits
    if lines[0] == BITS_HEADER:
        try:
            bits = read_bits(path)
        except BitstreamError as error:
            raise DecimatorError(str(error)) from None
        zeros = np.zeros(bits.size, np.int64)
        return Case(bits, np.ones(bits.size, np.int64), zeros, zeros.copy())

    if lines[0] != CASE_HEADER:
        raise DecimatorError(f"{path}: no '{CASE_HEADER}' header")

    # the order line is optional
    head = 5 if len(lines) > 4 and lines[4].split()[0] == "order" else 4
    fields = [line.split() for line in lines[1:head + 1]]
    keys = [words[0] for words in fields]
    if keys not in (["edges", "cal_done", "mode", "bits"], ["edges", "cal_done", "mode", "order", "bits"]) \
            or len(fields[-1]) != 1:
        raise DecimatorError(f"{path}: expected lines edges, cal_done, mode, order (or none) and bits "
                             "after the header")
    if len(fields[0]) != 2 or not fields[0][1].isdigit():
        raise DecimatorError(f"{path}: edge count '{' '.join(fields[0][1:])}' is not a number")

    count = int(fields[0][1])
    bits = parse_bits(lines[head + 1:], count, path)
    cal_done = from_changes(fields[1][1:], count, "cal_done", path)
    mode = from_changes(fields[2][1:], count, "mode", path)
    order = from_changes(fields[3][1:], count, "order", path) if head == 5 else np.zeros(count, np.int64)
    return Case(bits, cal_done, mode, order)


# --------------------------------------------------------------------------
# Word files
# --------------------------------------------------------------------------
def write_words(path, words):
    """Header line, word count, then index, value and mode of each word."""
    lines = [WORDS_HEADER, str(len(words))]
    lines += [f"{word.index} {word.value} {word.mode}" for word in words]
    Path(path).write_text("\n".join(lines) + "\n")


def read_words(path):
    """Words of a file written by write_words, refusing anything else."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or lines[0] != WORDS_HEADER or not lines[1].isdigit():
        raise DecimatorError(f"{path}: no '{WORDS_HEADER}' header and word count")
    rows = [line.split() for line in lines[2:] if line.strip()]
    if len(rows) != int(lines[1]):
        raise DecimatorError(f"{path}: {len(rows)} words where {lines[1]} were announced")
    try:
        words = [Word(int(index), int(value), int(mode)) for index, value, mode in rows]
    except ValueError:
        raise DecimatorError(f"{path}: a row is not three integers") from None
    if any(abs(word.value) > WORD_MAX or word.mode not in (0, 1) for word in words):
        raise DecimatorError(f"{path}: a word lies outside +-{WORD_MAX} or mode 0 and 1")
    return words


# --------------------------------------------------------------------------
# Response of the chain
# --------------------------------------------------------------------------
def comb_response(frequency_hz):
    """Magnitude of the comb, 1 at DC."""
    x = np.pi * np.asarray(frequency_hz, dtype=float) / CLOCK_HZ
    safe = np.where(x == 0, 1.0, x)
    ratio = np.where(x == 0, 1.0, np.sin(RATIO * safe) / (RATIO * np.sin(safe)))
    return np.abs(ratio) ** ORDER


def fir_response(frequency_hz, coefficients=None):
    """Magnitude of the FIR at the comb's output rate, 1 at DC."""
    h = taps() if coefficients is None else np.asarray(coefficients)
    rate = CLOCK_HZ / RATIO
    phase = np.exp(-2j * np.pi * np.outer(np.asarray(frequency_hz, dtype=float) / rate, np.arange(h.size)))
    return np.abs(phase @ h) / h.sum()


def chain_response(frequency_hz, coefficients=None):
    """Magnitude of comb and FIR together, 1 at DC."""
    return comb_response(frequency_hz) * fir_response(frequency_hz, coefficients)


def figures(coefficients=None, points=4001):
    """Ripple, stopband, alias rejection and latency of the chain."""
    decibels = lambda f: 20 * np.log10(np.maximum(chain_response(f, coefficients), 1e-30))
    passband = decibels(np.linspace(0, PASS_HZ, points))
    stopband = decibels(np.linspace(STOP_HZ, CLOCK_HZ / RATIO / 2, points))

    # every frequency up to half the clock that folds onto the band at the word rate
    folds = []
    for centre in np.arange(WORD_RATE_HZ, CLOCK_HZ / 2 + 1, WORD_RATE_HZ):
        band = np.linspace(centre - PASS_HZ, min(centre + PASS_HZ, CLOCK_HZ / 2), points)
        folds.append(band[band <= CLOCK_HZ / 2])
    folds = np.concatenate(folds)
    aliases = decibels(folds)
    worst = int(np.argmax(aliases))

    # Latency runs from the centre of a word's response to the edge that takes
    # its newest sample, so the RTL's own output delay L comes on top.
    comb_delay = ORDER * (RATIO - 1) // 2
    fir_delay = (TAPS - 1) // 2 * RATIO
    return {
        "passband_ripple_db": float(passband.max() - passband.min()),
        "stopband_db": float(-stopband.max()),
        "alias_rejection_db": float(-aliases[worst]),
        "alias_worst_hz": float(folds[worst]),
        "group_delay_clocks": comb_delay + fir_delay,
        "latency_clocks": WORD_EDGES + (FILL_EDGES - NEWEST_BIT) // 2,
    }


def main():
    for name, value in figures().items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
