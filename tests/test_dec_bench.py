# ==========================================================================
# test_dec_bench.py - dec_bench on a short case and on broken inputs
# ==========================================================================
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from plasd2.decimator import decimate, write_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """dec_bench loaded as a module, its run folder and case folder under tmp_path."""
    spec = importlib.util.spec_from_file_location("dec_bench", ROOT / "benches" / "dec_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cases = tmp_path / "cases"
    cases.mkdir()
    monkeypatch.setattr(module, "CASES", cases)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    return module, cases


def test_short_case_passes(bench, capsys):
    module, cases = bench
    rng = np.random.default_rng(1)
    edges = 6000
    bits = (rng.random(edges) < 0.7).astype(int)
    mode = np.zeros(edges, int)
    mode[3001:] = 1
    write_case(cases / "dec_case_short_random.txt", bits, mode=mode)
    assert module.main() == 0
    printed = capsys.readouterr().out
    assert "cases = 1" in printed
    assert "words = 0\n" not in printed
    assert "failures = 0" in printed
    assert "unknown_outputs = 0" in printed


def test_order_change_case_passes(bench, capsys):
    module, cases = bench
    rng = np.random.default_rng(2)
    edges = 9000
    bits = (rng.random(edges) < 0.3).astype(int)
    order = np.zeros(edges, int)
    order[2942:6079] = 1
    write_case(cases / "dec_case_order_random.txt", bits, order=order)
    assert module.main() == 0
    printed = capsys.readouterr().out
    assert "words = 0\n" not in printed
    assert "failures = 0" in printed


def test_ignored_order_is_caught(bench, monkeypatch, capsys):
    module, cases = bench
    edges = 9000
    bits = (np.arange(edges) % 10 < 3).astype(int)
    order = np.zeros(edges, int)
    order[2942:] = 1
    write_case(cases / "dec_case_order_pattern.txt", bits, order=order)
    monkeypatch.setattr(module, "decimate", lambda bits, cal_done, mode, order: decimate(bits, cal_done, mode))
    assert module.main() == 0
    printed = capsys.readouterr().out
    assert "failures = 0" not in printed


def test_no_case_fails(bench, capsys):
    module, _ = bench
    assert module.main() != 0
    assert "no case file" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["dec_garbled.txt", "dec_bad_order.txt"])
def test_broken_case_fails(bench, capsys, name):
    module, cases = bench
    shutil.copy(CASES / name, cases / name.replace("dec_", "dec_case_"))
    assert module.main() != 0
    assert name.replace("dec_", "dec_case_") in capsys.readouterr().err
