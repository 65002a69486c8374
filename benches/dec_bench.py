# ==========================================================================
# dec_bench.py - Icarus runs of plasd2_dec against the integer model
# ==========================================================================
"""Checks plasd2_dec bit for bit against plasd2.decimator on every case.

Run from anywhere; the run folder is SIGNOFF_DIR, or a new temporary folder
when it is unset. Every case file tests/cases/dec_case_*.txt is run through
the integer model and through plasd2_dec_tb, and the reset test follows.
Prints ``failures = N`` and ``unknown_outputs = N`` with the number of
cases and words checked. A missing case, a model error, a failed
compilation, a crashed or stalled simulation or a missing result line exits
non-zero.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from plasd2.decimator import DecimatorError, decimate, read_case  # noqa: E402

RTL = ROOT / "rtl"
SOURCE = RTL / "plasd2_dec.sv"
CASES = ROOT / "tests" / "cases"
CASE_PATTERN = "dec_case_*.txt"
TESTBENCH = ROOT / "benches" / "plasd2_dec_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "plasd2_dec_reset_tb.sv"

# Inputs are held for this many edges after a case, so that the words of
# its last edges come out before the run ends.
HOLD_EDGES = 128
WORD_EDGES = 64


class BenchError(Exception):
    pass


def run(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(name, text, log):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{log} has no single line '{name} = N'")
    return int(found[0])


def compile_testbench(top, source, folder):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-I", str(RTL), "-s", top, "-o", str(image), str(SOURCE),
         str(source)], folder / f"{top}.compile.log", folder)
    return image


# --------------------------------------------------------------------------
# Stimulus and expected outputs
# --------------------------------------------------------------------------
def held(values):
    return list(values) + [int(values[-1])] * HOLD_EDGES


def write_case_files(case_path, folder):
    """Stimulus and expected files of one case, and the words that lie past its edges."""
    try:
        case = read_case(case_path)
        bits, cal_done, mode = held(case.bits), held(case.cal_done), held(case.mode)
        order = held(case.order)
        words = decimate(bits, cal_done, mode, order)
    except (DecimatorError, OSError) as error:
        raise BenchError(f"{case_path.name}: {error}")

    stimulus = folder / f"{case_path.stem}.stimulus"
    rows = [f"{b}{c}{m}{o}" for b, c, m, o in zip(bits, cal_done, mode, order)]
    stimulus.write_text(f"edges {len(rows)}\n" + "\n".join(rows) + "\n")

    expected = folder / f"{case_path.stem}.expected"
    lines = [f"outputs {len(words)}"] + [f"{w.index} {w.value} {w.mode}" for w in words]
    expected.write_text("\n".join(lines) + "\n")

    # Words whose newest sample falls in the held edges may end past the run
    held_words = sum(1 for w in words if WORD_EDGES * w.index + WORD_EDGES >= len(case.bits))
    return stimulus, expected, held_words


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------
def main():
    # iverilog and vvp run inside the folder, so a relative path must not reach them
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="dec_bench_")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = 0
    words = 0
    cases = sorted(CASES.glob(CASE_PATTERN))
    try:
        if not cases:
            raise BenchError(f"no case file {CASE_PATTERN} in {CASES}")

        image = compile_testbench("plasd2_dec_tb", TESTBENCH, folder)
        for case_path in cases:
            stimulus, expected, held_words = write_case_files(case_path, folder)
            log = folder / f"{case_path.stem}.log"
            output = run(["vvp", "-n", str(image), f"+stimulus={stimulus}",
                          f"+expected={expected}"], log, folder)
            for line in output.splitlines():
                if line.startswith("FAIL"):
                    print(f"{case_path.stem}: {line}", file=sys.stderr)
            case_failures = figure("failures", output, log)
            case_words = figure("words", output, log)
            beyond = figure("beyond_record", output, log)
            if beyond > held_words:
                raise BenchError(f"{case_path.name}: {beyond} words end past the run, "
                                 f"only {held_words} may")
            print(f"{case_path.stem}: {case_words} words, {case_failures} failures")
            failures += case_failures
            words += case_words

        image = compile_testbench("plasd2_dec_reset_tb", RESET_TESTBENCH, folder)
        log = folder / "plasd2_dec_reset_tb.log"
        output = run(["vvp", "-n", str(image)], log, folder)
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(f"reset: {line}", file=sys.stderr)
        unknown_outputs = figure("unknown_outputs", output, log)
        failures += figure("reset_value_errors", output, log)
        if figure("words", output, log) == 0 or figure("averages", output, log) == 0:
            raise BenchError(f"the reset test saw no word or no average, see {log}")
    except BenchError as error:
        print(f"dec_bench: {error}", file=sys.stderr)
        return 1

    print(f"cases = {len(cases)}")
    print(f"words = {words}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
