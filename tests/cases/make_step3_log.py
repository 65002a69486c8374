#!/usr/bin/env python3
# ==========================================================================
# make_step3_log.py - stand-in log of the third-order step deck
# ==========================================================================
"""Writes int2_step3.log, the lines that the third-order step deck prints.

Run ``python3 tests/cases/make_step3_log.py`` from the project root.  The
steps are those of the nominal ratio 0.25 (Cs2/Ci2 and Cs3/Ci3) with the
decision high and then low, int2 sampling int1 held at +0.6 V and int3
sampling int2 at +0.3 V, each shrunk by the closed loop's gain error at an
amplifier gain of 10,000.  Settling is 1,200 ns of a 1,700 ns phase for
int2 and 900 ns of 1,900 ns for int3.
"""

from pathlib import Path

HERE      = Path(__file__).resolve().parent
RATIO     = 0.25
REFERENCE = 1.25
GAIN      = 1e4
STEPS     = {"int2": (0.6, 1200.0, 1700.0), "int3": (0.3, 900.0, 1900.0)}


def main():
    lines = ["Circuit: int2_step3: int2 and int3 on the shared ota2", ""]
    for name, (sampled, settle_ns, phase_ns) in STEPS.items():
        shrink = 1 + (1 + RATIO) / GAIN
        high = (RATIO * sampled - RATIO * REFERENCE) / shrink
        low = (RATIO * sampled + RATIO * REFERENCE) / shrink
        lines.append(f"{name} steps {high:.9g} {low:.9g}")
        lines.append(f"{name} settle {settle_ns:g} phase {phase_ns:g}")
    lines.append("Total analysis time (seconds) = 41.2")
    (HERE / "int2_step3.log").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
