# ==========================================================================
# recovery.py - cycles for the loop to recover after a step
# ==========================================================================
"""Post step of mod_recover, run from the project root with SIGNOFF_DIR set."""

import os
import sys
from pathlib import Path

from plasd2.bitstream import BitstreamError, decide, ideal_density, read_samples

WINDOW = 32
TOLERANCE = 2 / WINDOW
X_HIGH = 1.0
X_LOW = 0.3


def recovery(bits, held):
    """First cycle after the step from which every window density stays within tolerance."""
    after = bits[held:]
    target = ideal_density(X_LOW)
    errors = [abs(sum(after[n:n + WINDOW]) / WINDOW - target) for n in range(len(after) - WINDOW + 1)]
    for start in range(len(errors)):
        if all(error <= TOLERANCE for error in errors[start:]):
            return start
    return None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        held = int((folder / "step.txt").read_text().split()[0])
        bits = decide(*read_samples(folder / "bits.txt", "bs"))
    except (BitstreamError, OSError, ValueError, IndexError) as error:
        sys.exit(f"recovery: {error}")
    if not 0 < held < len(bits) - 2 * WINDOW:
        sys.exit(f"recovery: step at bit {held} of {len(bits)}")

    cycles = recovery(bits, held)
    if cycles is None:
        sys.exit(f"recovery: the loop did not recover within {len(bits) - held} cycles")
    print(f"density_high = {sum(bits[:held]) / held:.6g}")
    print(f"density_low = {sum(bits[-2 * WINDOW:]) / (2 * WINDOW):.6g}")
    print(f"recover_cycles = {cycles}")


if __name__ == "__main__":
    main()
