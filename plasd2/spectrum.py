# ==========================================================================
# spectrum.py - spectrum, SNDR and bit-stream files
# ==========================================================================
"""In-band SNDR and plotted spectrum of a bit stream or sampled sequence."""

from pathlib import Path

import numpy as np

from plasd2.bitstream import BitstreamError

# --------------------------------------------------------------------------
# Measurement constants
# --------------------------------------------------------------------------
CLOCK_HZ      = 256e3
BAND_HZ       = 1e3
MIN_SAMPLES   = 1024
LOBE_BINS     = 4         # main-lobe half-width of the window
BITS_HEADER   = "plasd2-bits"
BITS_PER_LINE = 64

# A 4-term Blackman-Harris window is used because its -92 dB sidelobes keep the
# leakage of a tone and of the shaped noise beyond the band under an 85 dB floor.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class SpectrumError(ValueError):
    """A record or tone that gives no meaningful spectrum."""


# --------------------------------------------------------------------------
# Window and power spectrum
# --------------------------------------------------------------------------
def window(count):
    """Periodic 4-term Blackman-Harris window, so a coherent tone fills exactly 7 bins."""
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def prepared(samples):
    """Samples as floats, with a stream of 0/1 bits mapped to -1/+1."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1:
        raise SpectrumError(f"samples must be one-dimensional, not of shape {values.shape}")
    if values.size < MIN_SAMPLES:
        raise SpectrumError(f"{values.size} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("samples hold a value that is not finite")
    if np.all((values == 0) | (values == 1)):
        values = 2 * values - 1
    return values


def power_spectrum(values):
    """Squared magnitude of the windowed FFT, bins 0 to count / 2."""
    return np.abs(np.fft.rfft(values * window(values.size))) ** 2


# --------------------------------------------------------------------------
# SNDR
# --------------------------------------------------------------------------
def sndr_db(samples, tone_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Signal to noise and distortion ratio in dB over the band.

    The signal is the tone's nearest bin and LOBE_BINS either side.  Noise and
    distortion are every other bin from LOBE_BINS (bins 0 to LOBE_BINS - 1 hold
    DC) up to band_hz.
    """
    values = prepared(samples)
    count = values.size
    spacing = clock_hz / count
    if not 0 < band_hz <= clock_hz / 2:
        raise SpectrumError(f"band {band_hz} Hz outside DC to Nyquist at {clock_hz} Hz")

    if not 0 < tone_hz <= band_hz:
        raise SpectrumError(f"tone at {tone_hz} Hz is outside the band up to {band_hz} Hz")

    band_last = int(np.floor(band_hz / spacing + 1e-9))
    tone_bin = int(round(tone_hz / spacing))
    signal_first, signal_last = tone_bin - LOBE_BINS, tone_bin + LOBE_BINS
    if signal_first < LOBE_BINS or signal_last > band_last:
        raise SpectrumError(
            f"tone at {tone_hz} Hz leaves no room for its {2 * LOBE_BINS + 1} bins "
            f"between DC and {band_hz} Hz in {count} samples")

    power = power_spectrum(values)
    signal = power[signal_first:signal_last + 1].sum()
    noise = power[LOBE_BINS:signal_first].sum() + power[signal_last + 1:band_last + 1].sum()
    if not noise > 0:
        raise SpectrumError("no noise or distortion in the band")
    return float(10 * np.log10(signal / noise))


# --------------------------------------------------------------------------
# Spectrum for plots
# --------------------------------------------------------------------------
def spectrum_dbfs(samples, clock_hz=CLOCK_HZ, full_scale=1.0):
    """Frequencies and levels per bin in dBFS, 0 dBFS being a sine of peak full_scale.

    A coherent sine reads its level in its peak bin, and DC reads its value.
    """
    values = prepared(samples)
    count = values.size
    coherent_gain = window(count).sum()

    magnitude = np.sqrt(power_spectrum(values))
    reference = np.full(magnitude.size, full_scale * coherent_gain / 2)
    reference[0] = full_scale * coherent_gain
    if count % 2 == 0:
        reference[-1] = full_scale * coherent_gain

    levels = 20 * np.log10(np.maximum(magnitude / reference, np.finfo(float).tiny))
    frequencies = np.arange(magnitude.size) * clock_hz / count
    return frequencies, levels


# --------------------------------------------------------------------------
# Bit-stream files
# --------------------------------------------------------------------------
def write_bits(path, bits):
    """Header line, bit count, then the bits as rows of 0 and 1."""
    bits = [int(bit) for bit in bits]
    if not bits or set(bits) - {0, 1}:
        raise BitstreamError(f"{path}: bits must be 0 or 1, and at least one")
    text = "".join(str(bit) for bit in bits)
    Path(path).write_text("\n".join([BITS_HEADER, str(len(text))] + bit_rows(text)) + "\n")


def bit_rows(text):
    """A string of 0 and 1 cut into rows of BITS_PER_LINE."""
    return [text[start:start + BITS_PER_LINE] for start in range(0, len(text), BITS_PER_LINE)]


def bits_of_text(text, count, path):
    """Bits of the joined rows of a file, which must hold count of them."""
    if set(text) - {"0", "1"}:
        raise BitstreamError(f"{path}: a row holds characters other than 0 and 1")
    if count == 0 or len(text) != count:
        raise BitstreamError(f"{path}: {len(text)} bits where {count} were announced")
    return np.frombuffer(text.encode("ascii"), dtype=np.uint8).astype(np.int64) - ord("0")


def read_bits(path):
    """Bits of a file written by write_bits, refusing anything else."""
    try:
        words = Path(path).read_text(encoding="ascii").split()
    except UnicodeDecodeError:
        raise BitstreamError(f"{path}: not a text file") from None
    if len(words) < 2 or words[0] != BITS_HEADER:
        raise BitstreamError(f"{path}: no '{BITS_HEADER}' header")
    if not words[1].isdigit():
        raise BitstreamError(f"{path}: bit count '{words[1]}' is not a number")

    return bits_of_text("".join(words[2:]), int(words[1]), path)
