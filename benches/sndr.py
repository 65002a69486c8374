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
from plasd2.model import coherent_frequency, ideal_parameters, integrator_peaks, run, tone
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters = blocks.loop_parameters(folder)
    except blocks.BlockError as error:
        sys.exit(f"sndr: {error}")
    blocks.save_parameters(parameters, folder / "parameters.json")

    frequency = coherent_frequency(TONE_HZ, SAMPLES)
    inputs = tone(LEVEL_DBFS, frequency, SETTLE + SAMPLES)
    modelled = run(parameters, inputs, seed=SEED)
    ideal = run(ideal_parameters(), inputs, seed=SEED)
    bits = modelled.bits[SETTLE:]
    write_bits(folder / "bits.txt", bits)

    # full-scale DC inputs, where the 1.25 V reference keeps the loop out of overload
    full_scale = {}
    for name, xin in (("neg", -1.0), ("pos", 1.0)):
        record = run(parameters, [xin] * DC_CYCLES, seed=SEED)
        full_scale[name] = (record.bits.mean(), integrator_peaks(record))

    peaks = integrator_peaks(modelled)
    int1, int2 = parameters.int1, parameters.int2
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sndr_db = {sndr_db(bits, frequency):.3f}")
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
