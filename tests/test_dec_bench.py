# ==========================================================================
# test_dec_bench.py - dec_bench on a short case and on broken inputs
# ==========================================================================
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from plasd2.decimator import write_case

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


def test_no_case_fails(bench, capsys):
    module, _ = bench
    assert module.main() != 0
    assert "no case file" in capsys.readouterr().err


def test_broken_case_fails(bench, capsys):
    module, cases = bench
    shutil.copy(CASES / "dec_garbled.txt", cases / "dec_case_garbled.txt")
    assert module.main() != 0
    assert "dec_case_garbled.txt" in capsys.readouterr().err
