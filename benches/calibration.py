# ==========================================================================
# calibration.py - trim offsets of one sample and the model's search
# ==========================================================================
"""Calibration bench, run by signoff once per corner and mismatch sample."""

import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

# signoff starts commands in the project root with benches/ first on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plasd2 import blocks
from plasd2.model import CODES, MIDSCALE
from plasd2.search import calibrate_model
from plasd2.spectrum import write_bits


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    try:
        offsets = blocks.trim_offsets_mv(folder, vdd)
        sampled = blocks.sampled_offset(folder, MIDSCALE)
        injection = sampled - offsets[MIDSCALE]
        steps = [offsets[code] - offsets[code + 1] for code in range(CODES - 1)]

        # transistor figures first, so that a model failure loses only residual_mv
        print(f"offset_before_mv = {offsets[MIDSCALE]:.4f}")
        print(f"trim_step_mv = {max(steps):.4f}")
        print(f"trim_range_mv = {offsets[0] - offsets[-1]:.4f}")
        print(f"offset_sampled_mv = {sampled:.4f}")
        print(f"injection_mv = {injection:.4f}")
        sys.stdout.flush()

        # The loop sees the DC offset of each code plus the charge injection
        # of the switches, taken as the same at every code.
        loop = blocks.search_parameters(folder)
        loop = replace(loop, input_offset_v=tuple((offset + injection) * 1e-3 for offset in offsets))
        result = calibrate_model(loop, seed)
    except blocks.BlockError as error:
        sys.exit(f"calibration: {error}")

    blocks.save_parameters(loop, folder / "parameters.json")
    write_bits(folder / "calibration_bits.txt", result.record.bits)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"final_code = {result.record.code}")
    print(f"residual_mv = {result.residual_offset_v * 1e3:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
