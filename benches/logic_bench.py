# ==========================================================================
# logic_bench.py - Icarus runs of the plasd2_cal testbenches
# ==========================================================================
"""Runs the self-checking testbench and the reset test of plasd2_cal.

Run from anywhere; the run folder is SIGNOFF_DIR, or a new temporary folder
when it is unset. Prints ``failures = N`` and ``unknown_outputs = N``. A
failed compilation, a crashed or stalled simulation or a missing result
line exits non-zero.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "plasd2_cal.sv"
TIMEOUT_S = 600

# Testbench, its figure
RUNS = [
    ("plasd2_cal_tb", ROOT / "benches" / "plasd2_cal_tb.sv", "failures"),
    ("plasd2_cal_reset_tb", ROOT / "benches" / "plasd2_cal_reset_tb.sv", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def run(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} did not finish in {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(name, text, log):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{log} has no single line '{name} = N'")
    return int(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for top, source, name in RUNS:
            image = folder / f"{top}.vvp"
            run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL), str(source)],
                folder / f"{top}.compile.log", folder)
            log = folder / f"{top}.log"
            output = run(["vvp", "-n", str(image)], log, folder)
            for line in output.splitlines():
                if line.startswith("FAIL"):
                    print(line, file=sys.stderr)
            figures.append((name, figure(name, output, log)))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
