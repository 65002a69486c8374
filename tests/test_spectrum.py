# ==========================================================================
# test_spectrum.py - SNDR, spectrum and bit files on known records
# ==========================================================================
from pathlib import Path

import numpy as np
import pytest

from plasd2.bitstream import BitstreamError
from plasd2.model import ideal_parameters, run, tone
from plasd2.spectrum import (SpectrumError, read_bits, sndr_db, spectrum_dbfs,
                             write_bits)

CASES = Path(__file__).parent / "cases"
CLOCK_HZ = 256e3


def noisy_tone(count, frequency, amplitude, sigma, seed):
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * frequency / CLOCK_HZ * np.arange(count) + 0.3
    return amplitude * np.sin(phase) + sigma * rng.standard_normal(count)


def set_sndr_db(amplitude, sigma, band_hz):
    # white noise of variance sigma^2 spreads evenly from DC to half the clock
    return 10 * np.log10((amplitude**2 / 2) / (sigma**2 * 2 * band_hz / CLOCK_HZ))


# --------------------------------------------------------------------------
# SNDR of synthetic tones
# --------------------------------------------------------------------------
@pytest.mark.parametrize("frequency, sigma", [(250.0, 2e-2), (333.3, 2e-2), (710.0, 2e-3)])
def test_sndr_of_tone_in_white_noise(frequency, sigma):
    samples = noisy_tone(2**18, frequency, 0.5, sigma, seed=11)
    expected = set_sndr_db(0.5, sigma, 1e3)
    assert sndr_db(samples, frequency) == pytest.approx(expected, abs=0.5)


def test_sndr_over_a_wide_band():
    samples = noisy_tone(2**16, 5123.7, 0.7, 1e-2, seed=12)
    expected = set_sndr_db(0.7, 1e-2, 32e3)
    assert sndr_db(samples, 5123.7, band_hz=32e3) == pytest.approx(expected, abs=0.5)


def test_harmonic_counts_as_distortion():
    count = 2**18
    phase = 2 * np.pi * 250 / CLOCK_HZ * np.arange(count)
    samples = 0.5 * np.sin(phase) + 0.005 * np.sin(3 * phase)
    assert sndr_db(samples, 250) == pytest.approx(40.0, abs=0.01)


# --------------------------------------------------------------------------
# SNDR of the bit stream
# --------------------------------------------------------------------------
def test_swapped_bits_give_the_same_sndr():
    bits = run(ideal_parameters(), tone(-3, 250, 2**16)).bits
    measured = sndr_db(bits, 250)
    assert sndr_db(1 - bits, 250) == pytest.approx(measured, abs=1e-9)
    assert sndr_db(2 * bits - 1, 250) == pytest.approx(measured, abs=1e-9)
    assert 80 < measured < 90


def test_refused_records():
    samples = noisy_tone(2**14, 250, 0.5, 1e-3, seed=1)
    with pytest.raises(SpectrumError):
        sndr_db(samples, 1500)
    with pytest.raises(SpectrumError):
        sndr_db(samples, 16)
    with pytest.raises(SpectrumError):
        sndr_db(samples[:1000], 250)
    with pytest.raises(SpectrumError):
        sndr_db(np.where(np.arange(samples.size) == 7, np.nan, samples), 250)
    with pytest.raises(SpectrumError):
        sndr_db(samples, 250, band_hz=200e3)
    with pytest.raises(SpectrumError):
        sndr_db(samples, float("nan"))


# --------------------------------------------------------------------------
# Spectrum levels
# --------------------------------------------------------------------------
def test_full_scale_sine_reads_zero_dbfs():
    frequencies, levels = spectrum_dbfs(np.sin(2 * np.pi * 250 / CLOCK_HZ * np.arange(2**16)))
    assert frequencies[np.argmax(levels)] == 250.0
    assert levels.max() == pytest.approx(0.0, abs=1e-9)


def test_stream_of_known_density_reads_its_levels():
    # three ones in four average 0.5 on the -1/+1 scale
    bits = np.tile([1, 1, 0, 1], 2048)
    assert bits.mean() == 0.75
    frequencies, levels = spectrum_dbfs(bits)
    assert frequencies[0] == 0.0
    assert levels[0] == pytest.approx(20 * np.log10(0.5), abs=1e-9)

    # 1, 1, -1, 1 repeated is 0.5 + cos(pi n / 2) - 0.5 cos(pi n)
    assert levels[2048] == pytest.approx(0.0, abs=1e-9)
    assert levels[4096] == pytest.approx(20 * np.log10(0.5), abs=1e-9)


# --------------------------------------------------------------------------
# Bit files
# --------------------------------------------------------------------------
def test_bits_round_trip(tmp_path):
    bits = np.random.default_rng(3).integers(0, 2, 1000)
    write_bits(tmp_path / "bits.txt", bits)
    assert np.array_equal(read_bits(tmp_path / "bits.txt"), bits)


def test_truncated_file_fails():
    with pytest.raises(BitstreamError, match="bits_truncated.txt"):
        read_bits(CASES / "bits_truncated.txt")


def test_garbled_file_fails():
    with pytest.raises(BitstreamError, match="bits_garbled.txt"):
        read_bits(CASES / "bits_garbled.txt")


def test_foreign_files_fail(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("bs\n3\n101\n")
    with pytest.raises(BitstreamError):
        read_bits(path)
    path.write_text("plasd2-bits\nthree\n101\n")
    with pytest.raises(BitstreamError):
        read_bits(path)
    path.write_bytes(b"plasd2-bits\n2\n1\xff\n")
    with pytest.raises(BitstreamError):
        read_bits(path)
    with pytest.raises(BitstreamError):
        write_bits(path, [0, 1, 2])
