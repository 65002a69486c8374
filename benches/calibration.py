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
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        offsets = blocks.trim_offsets_mv(folder, vdd)
        sampled = blocks.sampled_offset(folder, MIDSCALE)
    except blocks.BlockError as error:
        sys.exit(f"calibration: {error}")
    injection = sampled - offsets[MIDSCALE]
    steps = [offsets[code] - offsets[code + 1] for code in range(CODES - 1)]
    print(f"offset_before_mv = {offsets[MIDSCALE]:.4f}")
    print(f"trim_step_mv = {max(steps):.4f}")
    print(f"trim_range_mv = {offsets[0] - offsets[-1]:.4f}")
    print(f"offset_sampled_mv = {sampled:.4f}")
    print(f"injection_mv = {injection:.4f}")
    sys.stdout.flush()

    # The transistor figures stand on their own: a failed deck of the model
    # is reported and loses residual_mv alone, as in mod_dc's post step.
    try:
        loop = blocks.search_parameters(folder)
    except blocks.BlockError as error:
        print(f"calibration: model: {error}", file=sys.stderr)
        return

    loop = replace(loop, input_offset_v=blocks.input_offsets_v(offsets, sampled))
    result = calibrate_model(loop, seed)
    blocks.save_parameters(loop, folder / "parameters.json")
    write_bits(folder / "calibration_bits.txt", result.record.bits)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"final_code = {result.record.code}")
    print(f"residual_signed_mv = {result.residual_offset_v * 1e3:.4f}")
    print(f"residual_mv = {abs(result.residual_offset_v) * 1e3:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
