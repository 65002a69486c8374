# ==========================================================================
# benchpost.py - figures computed after a transistor run
# ==========================================================================
"""Figures that the whole-circuit decks leave to Python.

Run as ``python3 -m plasd2.benchpost BENCH`` from the project root, with
SIGNOFF_DIR pointing at the run folder (and SIGNOFF_XIN for mod_dc).  Every
figure is printed as ``name = value``; a missing or garbled file exits
non-zero so that the run gives no figure.
"""

import os
import re
import sys
from pathlib import Path

from plasd2.bitstream import (BitstreamError, decide, density, ideal_density,
                              read_samples, triangular_density)

CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def cpu_seconds(log_text):
    """Analysis CPU time that ngspice's rusage printed into the run log."""
    found = CPU_LINE.findall(log_text)
    if not found:
        raise BitstreamError("the run log has no analysis time")
    return float(found[-1])


def bits_of(path):
    supply, values = read_samples(path, "bs")
    return decide(supply, values)


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------
def mod_dc(folder, xin):
    bits = bits_of(folder / "bits.txt")
    measured = density(bits)
    return {
        "bits": len(bits),
        "density": measured,
        "density_error": abs(measured - ideal_density(xin)),
        "cpu_s": cpu_seconds((folder / "run.log").read_text(errors="replace")),
    }


def cal_polarity(folder):
    low = triangular_density(bits_of(folder / "bits_code0.txt"))
    high = triangular_density(bits_of(folder / "bits_code63.txt"))
    return {
        "density_code0": low,
        "density_code63": high,
        "short_error": max(abs(low - 0.5), abs(high - 0.5)),
        "trim_step": low - high,
        "cpu_s": cpu_seconds((folder / "run.log").read_text(errors="replace")),
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("mod_dc", "cal_polarity"):
        print("usage: python3 -m plasd2.benchpost mod_dc|cal_polarity", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "mod_dc":
            figures = mod_dc(folder, float(os.environ["SIGNOFF_XIN"]))
        else:
            figures = cal_polarity(folder)
    except (BitstreamError, OSError, KeyError, ValueError) as error:
        print(f"benchpost {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
