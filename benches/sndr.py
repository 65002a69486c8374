# ==========================================================================
# sndr.py - model SNDR at -3 dBFS with block parameters
# ==========================================================================
"""SNDR bench: the model with the parameters of this corner's block decks."""

import os
import resource
import sys
from pathlib import Path

# signoff starts commands in the project root with benches/ first on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plasd2 import blocks
from plasd2.decimator import WORD_RATE_HZ, DecimatorError, decimate, write_words
from plasd2.model import Run, coherent_frequency, ideal_parameters, integrator_peaks, run, tone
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters = blocks.loop_parameters(folder)
    except blocks.BlockError as error:
        sys.exit(f"sndr: {error}")
    blocks.save_parameters(parameters, folder / "parameters.json")

    # The model is causal and draws its noise in order, so the tail leaves the
    # first SETTLE + SAMPLES bits as they were without it.
    frequency = coherent_frequency(TONE_HZ, SAMPLES)
    extended = tone(LEVEL_DBFS, frequency, SETTLE + SAMPLES + TAIL)
    inputs = extended[:SETTLE + SAMPLES]
    stream = run(parameters, extended, seed=SEED)
    modelled = Run(*(values[:SETTLE + SAMPLES] for values in stream))
    ideal = run(ideal_parameters(), inputs, seed=SEED)
    bits = modelled.bits[SETTLE:]
    write_bits(folder / "bits.txt", bits)

    # words of the whole stream, mode 0 and cal_done high from bit 0
    try:
        words = decimate(stream.bits)[:WORDS]
    except DecimatorError as error:
        sys.exit(f"sndr: {error}")
    if len(words) < WORDS or words[-1].index - words[0].index != WORDS - 1:
        sys.exit(f"sndr: {len(words)} consecutive words where {WORDS} were needed")
    write_words(folder / "words.txt", words)
    values = [float(word.value) for word in words]

    # full-scale DC inputs, where the 1.25 V reference keeps the loop out of overload
    full_scale = {}
    for name, xin in (("neg", -1.0), ("pos", 1.0)):
        record = run(parameters, [xin] * DC_CYCLES, seed=SEED)
        full_scale[name] = (record.bits.mean(), integrator_peaks(record))

    peaks = integrator_peaks(modelled)
    int1, int2 = parameters.int1, parameters.int2
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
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
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
