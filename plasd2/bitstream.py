# ==========================================================================
# bitstream.py - ones density of a sampled bit stream
# ==========================================================================
"""Ones density of the modulator's bit stream, plain and triangular-weighted."""

from pathlib import Path

# --------------------------------------------------------------------------
# Loop constants
# --------------------------------------------------------------------------
FULL_SCALE_V = 1.0        # differential input full scale
REFERENCE_V  = 1.25       # differential DAC reference


class BitstreamError(ValueError):
    """A sampled bit file that can't be read as the bench wrote it."""


def ideal_density(xin):
    """Ones density of an ideal loop for a DC input of xin times full scale."""
    return 0.5 + 0.5 * xin * FULL_SCALE_V / REFERENCE_V


def sample_words(path, header):
    """Supply, announced count and sample words of the file the bench wrote.

    The file holds the header, the logic supply in volts, the number of
    samples and then one sample a line.  Anything else is an error, so a
    truncated or garbled run never gives a figure.
    """
    words = Path(path).read_text().split()
    if len(words) < 3 or words[0] != header:
        raise BitstreamError(f"{path}: no '{header}' header")
    try:
        supply = float(words[1])
        count = int(words[2])
    except ValueError as error:
        raise BitstreamError(f"{path}: {error}") from None
    samples = words[3:]
    if count <= 0 or len(samples) != count:
        raise BitstreamError(f"{path}: {len(samples)} samples where {count} were announced")
    if supply <= 0:
        raise BitstreamError(f"{path}: supply {supply} V")
    return supply, count, samples


def read_samples(path, header):
    """Sampled voltages of the file the bench wrote, every one a number."""
    supply, _, samples = sample_words(path, header)
    try:
        values = [float(text) for text in samples]
    except ValueError as error:
        raise BitstreamError(f"{path}: {error}") from None
    return supply, values


def decide(supply, values, margin=0.2):
    """Logic levels of sampled voltages, refusing any sample near mid-supply."""
    bits = []
    for value in values:
        if value > (1 - margin) * supply:
            bits.append(1)
        elif value < margin * supply:
            bits.append(0)
        else:
            raise BitstreamError(f"sample {value:.3f} V is no logic level at {supply:.3f} V")
    return bits


def density(bits):
    """Plain ones density."""
    if not bits:
        raise BitstreamError("no bits")
    return sum(bits) / len(bits)


def triangular_weights(count):
    """Weights 1, 2, ... up to the middle and back down to 1."""
    return [min(index + 1, count - index) for index in range(count)]


def triangular_density(bits):
    """Ones density weighted by a triangular window over the record."""
    if not bits:
        raise BitstreamError("no bits")
    weights = triangular_weights(len(bits))
    return sum(weight * bit for weight, bit in zip(weights, bits)) / sum(weights)
