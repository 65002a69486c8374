# ==========================================================================
# test_bench_figures.py - recovery and trim figures on known inputs
# ==========================================================================
import importlib.util
from pathlib import Path

import pytest

from plasd2 import blocks

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


recovery = load("recovery")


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
    offsets = [10.0 - 0.5 * code for code in range(blocks.CODES)]
    text = offset_log(offsets)
    shuffled = "\n".join(reversed(text.strip().split("\n"))) + "\n"
    assert blocks.offsets_of(shuffled) == pytest.approx(offsets)


def test_missing_code_stops_the_bench():
    offsets = [10.0 - 0.5 * code for code in range(blocks.CODES)]
    with pytest.raises(blocks.BlockError):
        blocks.offsets_of(offset_log(offsets, skip=17))


def test_garbled_log_stops_the_bench():
    with pytest.raises(blocks.BlockError):
        blocks.offsets_of("code 0 offset\ncode x offset 1.0\n")


# --------------------------------------------------------------------------
# Amplifier gain tables
# --------------------------------------------------------------------------
def test_constant_gain_gives_a_straight_error_table():
    points = [(-1.0, 1000.0), (-0.5, 1000.0), (0.5, 1000.0), (1.0, 1000.0)]
    outputs, errors = blocks.error_table(points)
    assert outputs == (-1.0, -0.5, 0.5, 1.0)
    assert errors == pytest.approx((-1e-3, -5e-4, 5e-4, 1e-3))


def test_error_table_is_zero_at_zero_output_in_either_order():
    points = [(-0.6, 500.0), (0.0, 1000.0), (0.6, 250.0)]
    for ordered in (points, list(reversed(points))):
        outputs, errors = blocks.error_table(ordered)
        assert errors[1] == pytest.approx(0.0, abs=1e-15)
        # trapezoid of 1/A: a lower gain on the positive side needs more input
        assert errors[2] == pytest.approx(0.6 * (1 / 1000 + 1 / 250) / 2)
        assert errors[0] == pytest.approx(-0.6 * (1 / 1000 + 1 / 500) / 2)


def test_gain_at_rest_takes_the_point_nearest_zero():
    assert blocks.gain_at_rest([(-0.3, 10.0), (0.01, 20.0), (0.3, 30.0)]) == 20.0
    assert blocks.gain_at_rest([(0.3, 30.0), (-0.01, 20.0), (-0.3, 10.0)]) == 20.0


def test_sweep_with_a_repeated_output_is_refused():
    with pytest.raises(blocks.BlockError):
        blocks.error_table([(0.0, 100.0), (0.0, 100.0), (0.5, 100.0)])


def test_garbled_gain_line_is_refused():
    with pytest.raises(blocks.BlockError):
        blocks.gain_points("point 0.1 1e4\npoint 0.2 nan\npoint 0.3 1e4\n", "test")
    with pytest.raises(blocks.BlockError):
        blocks.gain_points("point 0.1 1e4\npoint 0.2\n", "test")


def test_figure_must_be_printed_once():
    assert blocks.figure("input_uvrms = 14.5\n", "input_uvrms", "test") == 14.5
    with pytest.raises(blocks.BlockError):
        blocks.figure("input_uvrms = 14.5\ninput_uvrms = 15\n", "input_uvrms", "test")
    with pytest.raises(blocks.BlockError):
        blocks.figure("noise done\n", "input_uvrms", "test")


def test_parameters_survive_a_round_trip(tmp_path):
    from plasd2.model import Integrator, LoopParameters
    parameters = LoopParameters(
        int1=Integrator(0.25, 0.25, 0.01, (-1.0, 0.0, 1.0), (-2e-5, 0.0, 3e-5), 1e-6),
        int2=Integrator(0.25, 0.125), noise_v=1e-4, comparator_offset_v=-2e-3,
        input_offset_v=tuple(1e-3 - 6.8e-4 * code for code in range(64)))
    blocks.save_parameters(parameters, tmp_path / "parameters.json")
    assert blocks.load_parameters(tmp_path / "parameters.json") == parameters
