# ==========================================================================
# test_bench_figures.py - recovery and trim figures on known inputs
# ==========================================================================
import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


recovery = load("recovery")
calibration = load("calibration")


def pattern(ones, length, cycles):
    """A first-order stream of density ones/length, ones spread evenly."""
    return [(n + 1) * ones // length - n * ones // length for n in range(cycles)]


# --------------------------------------------------------------------------
# Recovery after the step
# --------------------------------------------------------------------------
def test_stream_at_its_target_recovers_at_once():
    held = 64
    bits = pattern(9, 10, held) + pattern(31, 50, 200)
    assert recovery.recovery(bits, held) == 0


def test_recovery_counts_the_cycles_left_at_the_old_density():
    held = 64
    bits = pattern(9, 10, held) + [1] * 40 + pattern(31, 50, 200)
    assert recovery.recovery(bits, held) == pytest.approx(40, abs=recovery.WINDOW // 4)


def test_stream_that_never_settles_gives_no_recovery():
    held = 64
    bits = pattern(9, 10, held) + [1] * 200
    assert recovery.recovery(bits, held) is None


# --------------------------------------------------------------------------
# Trim offsets from the ngspice log
# --------------------------------------------------------------------------
def offset_log(offsets, skip=None):
    return "\n".join(f"code {code} offset {value:.6f}" for code, value in enumerate(offsets)
                     if code != skip) + "\n"


def test_offsets_are_read_in_code_order():
    offsets = [10.0 - 0.5 * code for code in range(calibration.CODES)]
    text = offset_log(offsets)
    shuffled = "\n".join(reversed(text.strip().split("\n"))) + "\n"
    assert calibration.offsets_of(shuffled) == pytest.approx(offsets)


def test_missing_code_stops_the_bench():
    offsets = [10.0 - 0.5 * code for code in range(calibration.CODES)]
    with pytest.raises(SystemExit):
        calibration.offsets_of(offset_log(offsets, skip=17))


def test_garbled_log_stops_the_bench():
    with pytest.raises(SystemExit):
        calibration.offsets_of("code 0 offset\ncode x offset 1.0\n")
