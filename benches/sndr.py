# ==========================================================================
# sndr.py - model SNDR at -3 dBFS with block parameters
# ==========================================================================
"""SNDR bench: the model with the parameters of this corner's block decks,
in the second-order and the third-order mode."""

import os
import resource
import sys
from pathlib import Path

# signoff starts commands in the project root with benches/ first on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plasd2 import blocks
from plasd2.bitstream import FULL_SCALE_V, ideal_density
from plasd2.decimator import WORD_RATE_HZ, DecimatorError, decimate, write_words
from plasd2.model import (coherent_frequency, ideal_parameters, integrator_peaks, recovery_cycles, run,
                          tone)
from plasd2.spectrum import sndr_db, write_bits

# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------
SAMPLES      = 2 ** 17
SETTLE       = 1024
TONE_HZ      = 250.0
LEVEL_DBFS   = -3.0
SEED         = 1
DC_CYCLES    = 4096
TAIL         = 4096       # clocks beyond the record for the decimator's last words
WORDS        = 2048
SINGLE_HZ    = 2000.0

# Overload of the third-order loop: 1.3 V for OVERLOAD_CYCLES, then 0.5 V for
# RETURN_CYCLES, over which the recovery is read.  A loop that has not
# settled within the first half of them counts as not recovered and prints
# 1,000,000 cycles.
OVERLOAD_V      = 1.3
OVERLOAD_CYCLES = 10000
RETURN_V        = 0.5
RETURN_CYCLES   = 8192


def word_values(bits, order=None):
    """WORDS consecutive words of the decimator on bits, cal_done high and
    mode 0 from bit 0, order as given."""
    try:
        words = decimate(bits, order=order)[:WORDS]
    except DecimatorError as error:
        sys.exit(f"sndr: {error}")
    if len(words) < WORDS or words[-1].index - words[0].index != WORDS - 1:
        sys.exit(f"sndr: {len(words)} consecutive words where {WORDS} were needed")
    return words, [float(word.value) for word in words]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    logs = blocks.DeckLogs(folder)
    try:
        parameters = blocks.mode_parameters(folder, orders=(2,), logs=logs)[2]
    except blocks.BlockError as error:
        sys.exit(f"sndr: {error}")
    blocks.save_parameters(parameters, folder / "parameters.json")

    # The model is causal and draws its noise in order, so the tail leaves the
    # first SETTLE + SAMPLES bits as they were without it.
    frequency = coherent_frequency(TONE_HZ, SAMPLES)
    extended = tone(LEVEL_DBFS, frequency, SETTLE + SAMPLES + TAIL)
    inputs = extended[:SETTLE + SAMPLES]
    stream = run(parameters, extended, seed=SEED)
    modelled = stream.head(SETTLE + SAMPLES)
    ideal = run(ideal_parameters(), inputs, seed=SEED)
    bits = modelled.bits[SETTLE:]
    write_bits(folder / "bits.txt", bits)

    words, values = word_values(stream.bits)
    write_words(folder / "words.txt", words)

    # full-scale DC inputs, where the 1.25 V reference keeps the loop out of overload
    full_scale = {}
    for name, xin in (("neg", -1.0), ("pos", 1.0)):
        record = run(parameters, [xin] * DC_CYCLES, seed=SEED)
        full_scale[name] = (record.bits.mean(), integrator_peaks(record))

    peaks = integrator_peaks(modelled)
    int1, int2 = parameters.int1, parameters.int2
    stream_sndr = sndr_db(bits, frequency)
    word_sndr = sndr_db(values, frequency, clock_hz=WORD_RATE_HZ)
    print(f"sndr_db = {stream_sndr:.3f}")
    print(f"word_sndr_db = {word_sndr:.3f}")
    print(f"word_sndr_loss_db = {stream_sndr - word_sndr:.3f}")
    print(f"word_single_sndr_db = {sndr_db(values, frequency, clock_hz=WORD_RATE_HZ, band_hz=SINGLE_HZ):.3f}")
    print(f"word_first_index = {words[0].index}")
    print(f"ideal_sndr_db = {sndr_db(ideal.bits[SETTLE:], frequency):.3f}")
    print(f"int1_peak_pos_v = {peaks['int1'][0]:.4f}")
    print(f"int1_peak_neg_v = {peaks['int1'][1]:.4f}")
    print(f"int2_peak_pos_v = {peaks['int2'][0]:.4f}")
    print(f"int2_peak_neg_v = {peaks['int2'][1]:.4f}")
    for name, (density, dc_peaks) in full_scale.items():
        print(f"fullscale_{name}_density = {density:.5f}")
        print(f"fullscale_{name}_int1_peak_v = {max(abs(value) for value in dc_peaks['int1']):.4f}")
        print(f"fullscale_{name}_int2_peak_v = {max(abs(value) for value in dc_peaks['int2']):.4f}")
    print(f"int1_ratio = {int1.input_ratio:.6f}")
    print(f"int2_ratio = {int2.input_ratio:.6f}")
    print(f"int2_dac_ratio = {int2.dac_ratio:.6f}")
    print(f"noise_uvrms = {parameters.noise_v / blocks.OSR ** 0.5 * 1e6:.3f}")
    print(f"comparator_offset_mv = {parameters.comparator_offset_v * 1e3:.4f}")
    sys.stdout.flush()

    third_order(folder, logs, frequency, extended)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"model_cpu_s = {own.ru_utime + own.ru_stime:.1f}")


# --------------------------------------------------------------------------
# Third-order mode
# --------------------------------------------------------------------------
def third_order(folder, logs, frequency, extended):
    """The same record in the third-order mode, its words and its overload case."""
    try:
        parameters = blocks.mode_parameters(folder, orders=(3,), logs=logs)[3]
    except blocks.BlockError as error:
        sys.exit(f"sndr: third-order mode: {error}")
    blocks.save_parameters(parameters, folder / "parameters_order3.json")

    stream = run(parameters, extended, seed=SEED)
    modelled = stream.head(SETTLE + SAMPLES)
    ideal = run(ideal_parameters(order=3), extended[:SETTLE + SAMPLES], seed=SEED)
    bits = modelled.bits[SETTLE:]
    write_bits(folder / "bits_order3.txt", bits)

    # order high from bit 0, so the decimator restarts its fill two edges later
    words, values = word_values(stream.bits, order=[1] * len(stream.bits))
    write_words(folder / "words_order3.txt", words)

    overload = [OVERLOAD_V] * OVERLOAD_CYCLES + [RETURN_V] * RETURN_CYCLES
    returned = run(parameters, overload, seed=SEED).bits[OVERLOAD_CYCLES:]
    recovery = recovery_cycles(returned, ideal_density(RETURN_V / FULL_SCALE_V))

    peaks = integrator_peaks(modelled)
    stream_sndr = sndr_db(bits, frequency)
    word_sndr = sndr_db(values, frequency, clock_hz=WORD_RATE_HZ)
    print(f"sndr_order3_db = {stream_sndr:.3f}")
    print(f"word_sndr_order3_db = {word_sndr:.3f}")
    print(f"word_sndr_loss_order3_db = {stream_sndr - word_sndr:.3f}")
    print(f"word_single_sndr_order3_db = "
          f"{sndr_db(values, frequency, clock_hz=WORD_RATE_HZ, band_hz=SINGLE_HZ):.3f}")
    print(f"word_first_index_order3 = {words[0].index}")
    print(f"ideal_sndr_order3_db = {sndr_db(ideal.bits[SETTLE:], frequency):.3f}")
    for name in ("int1", "int2", "int3"):
        print(f"{name}_peak_pos_order3_v = {peaks[name][0]:.4f}")
        print(f"{name}_peak_neg_order3_v = {peaks[name][1]:.4f}")
    print(f"recovery_cycles_order3 = {recovery}")
    for name in ("int1", "int2", "int3"):
        integrator = getattr(parameters, name)
        print(f"{name}_ratio_order3 = {integrator.input_ratio:.6f}")
        print(f"{name}_clip_order3_v = {integrator.clip_v:.4f}")
    print(f"int2_memory_ratio = {parameters.int2.memory_ratio:.6f}")
    print(f"int3_memory_ratio = {parameters.int3.memory_ratio:.6f}")


if __name__ == "__main__":
    main()
