# ==========================================================================
# test_sndr_budget.py - SNDR budget per impairment on short records
# ==========================================================================
import importlib.util
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from plasd2 import blocks
from plasd2.model import (CODES, coherent_frequency, ideal_parameters, run, tone,
                          with_gain)
from plasd2.spectrum import sndr_db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sndr_budget.py"
# parameters.json of an sndr run at tt, ota1, sampler1 and nramp extracted
CASE = ROOT / "tests" / "cases" / "sndr_budget" / "tt"

SHORT = 8192


def load():
    spec = importlib.util.spec_from_file_location("sndr_budget", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


budget = load()


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 11 and cells[0] not in ("corner", "---"):
            rows[cells[0], cells[1]] = [float(cell) for cell in cells[2:]]
    return rows


# --------------------------------------------------------------------------
# Parameter sets
# --------------------------------------------------------------------------
def marked_parameters():
    """Every impairment of the model at a value of its own."""
    ideal = ideal_parameters()
    int1 = replace(ideal.int1, input_ratio=0.26, dac_ratio=0.24, parasitic_ratio=0.1,
                   output_v=(-1.0, 0.0, 1.0), error_v=(-0.002, 0.0, 0.001), settling_error=0.01)
    int2 = replace(ideal.int2, input_ratio=0.27, dac_ratio=0.11,
                   output_v=(-1.0, 1.0), error_v=(-0.003, 0.003), settling_error=0.02)
    return replace(ideal, int1=int1, int2=int2, noise_v=1e-4, comparator_offset_v=2e-3,
                   input_offset_v=(1e-3,) * CODES)


def test_each_row_takes_exactly_its_impairment():
    model = marked_parameters()
    ideal = ideal_parameters()
    sets = budget.impairment_sets(model)
    assert list(sets) == list(budget.ROWS)

    integrator_fields = {"gain": {"output_v", "error_v", "parasitic_ratio"},
                         "settling": {"settling_error"}, "ratios": {"input_ratio", "dac_ratio"}}
    loop_fields = {"noise": {"noise_v"}, "comparator_offset": {"comparator_offset_v"},
                   "input_offset": {"input_offset_v"}}
    every_integrator_field = set().union(*integrator_fields.values())
    every_loop_field = set().union(*loop_fields.values())

    for row, parameters in sets.items():
        for side in ("int1", "int2"):
            for field in every_integrator_field:
                expected = model if field in integrator_fields.get(row, ()) else ideal
                if row in ("all_but_noise", "model"):
                    expected = model
                assert getattr(getattr(parameters, side), field) == getattr(getattr(expected, side), field), \
                    (row, side, field)
        for field in every_loop_field:
            expected = model if field in loop_fields.get(row, ()) else ideal
            if row == "model" or (row == "all_but_noise" and field != "noise_v"):
                expected = model
            if row == "dither" and field == "noise_v":
                assert parameters.noise_v == budget.DITHER_V
                continue
            assert getattr(parameters, field) == getattr(expected, field), (row, field)


def test_first_record_is_the_bench_record():
    frequency, starts = budget.record_inputs(SHORT, 4)
    assert frequency == pytest.approx(250.0)
    assert starts[0] == (0, budget.SEED)
    shifts = [shift for shift, _ in starts]
    assert shifts == sorted(set(shifts))
    assert shifts[-1] < 256e3 / frequency / 2
    assert [seed for _, seed in starts] == list(range(budget.SEED, budget.SEED + 4))


@pytest.mark.parametrize("values", [(80.0, 90.0), (90.0, 80.0)])
def test_mean_takes_the_mean_error_power(values):
    # 1e-8 and 1e-9 average to 5.5e-9
    assert budget.mean_sndr(values) == pytest.approx(82.596, abs=1e-3)


def test_error_of_the_bench_tone():
    # 0.5006 V rms at 80 dB
    assert budget.error_uv(80.0) == pytest.approx(50.06, abs=0.01)


# --------------------------------------------------------------------------
# Budget of a known impairment
# --------------------------------------------------------------------------
def test_low_gain_shows_in_its_own_row_only():
    ideal = ideal_parameters()
    leaky = replace(ideal, int1=with_gain(ideal.int1, 5.0), int2=with_gain(ideal.int2, 5.0))
    rows = {row["row"]: row for row in budget.budget([("tt", leaky)], SHORT, 2)}

    assert rows["gain"]["record_db"] < rows["ideal"]["record_db"] - 10
    assert rows["all_but_noise"]["record_db"] == rows["gain"]["record_db"]
    for row in ("settling", "ratios", "comparator_offset", "input_offset", "noise"):
        assert rows[row]["record_db"] == rows["ideal"]["record_db"], row


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------
def command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_on_a_saved_corner():
    done = command(str(CASE), "--samples", str(SHORT), "--records", "2", "-j", "1")
    assert done.returncode == 0, done.stderr
    rows = table_rows(done.stdout)
    assert [row for _, row in rows] == list(budget.ROWS)

    ideal = rows["tt", "ideal"]
    assert ideal[1] == 0 and ideal[3] == 0

    # the model row on record 0 is what the sndr bench computes
    parameters = blocks.load_parameters(CASE / "parameters.json")
    frequency = coherent_frequency(250.0, SHORT)
    inputs = tone(-3.0, frequency, budget.SETTLE + SHORT)
    direct = sndr_db(run(parameters, inputs, seed=1).bits[budget.SETTLE:], frequency)
    assert rows["tt", "model"][0] == pytest.approx(direct, abs=0.006)
    assert rows["tt", "noise"][8] == rows["tt", "ideal"][8]
    assert ideal[4] <= ideal[2] <= ideal[5]


def test_missing_parameters_fail(tmp_path):
    done = command(str(tmp_path / "tt"), "--samples", str(SHORT), "--records", "1")
    assert done.returncode != 0
    assert "sndr_budget" in done.stderr


def test_garbled_parameters_fail(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    text = (CASE / "parameters.json").read_text()
    (folder / "parameters.json").write_text(text[:len(text) // 2])
    done = command(str(folder), "--samples", str(SHORT), "--records", "1")
    assert done.returncode != 0
    assert "sndr_budget" in done.stderr
