# ==========================================================================
# test_partial.py - figures of a stopped whole-circuit run
# ==========================================================================
import shutil
from pathlib import Path

import pytest

from plasd2 import partial
from plasd2.bitstream import BitstreamError, ideal_density

CASE = Path(__file__).resolve().parent / "cases" / "stopped_run"
CASE_STOP_S = 147.412e-6

END_LOG = "No. of Data Rows : 4500\nTotal analysis time (seconds) = 2950.3\n"


# --------------------------------------------------------------------------
# Bit files
# --------------------------------------------------------------------------
def test_finished_samples_stop_at_the_first_missing():
    supply, count, values = partial.read_finished_samples(CASE / "bits.txt")
    assert supply == pytest.approx(1.08)
    assert count == 8
    assert len(values) == 5


def test_sample_after_a_missing_one_is_refused(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("bs\n1.08\n3\n1.07\nmissing\n0.001\n")
    with pytest.raises(BitstreamError, match="follows a missing"):
        partial.read_finished_samples(path)


def test_run_with_no_finished_cycle_is_refused(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("bs\n1.08\n2\nmissing\nmissing\n")
    with pytest.raises(BitstreamError, match="no counted cycle"):
        partial.read_finished_samples(path)


def test_short_or_garbled_file_is_refused(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("bs\n1.08\n4\n1.07\nmissing\n")
    with pytest.raises(BitstreamError, match="announced"):
        partial.read_finished_samples(path)
    path.write_text("bs\n1.08\n2\n1.07\n0.x1\n")
    with pytest.raises(BitstreamError):
        partial.read_finished_samples(path)


# --------------------------------------------------------------------------
# Deck and log
# --------------------------------------------------------------------------
def test_corner_lines_override_deck_defaults():
    values = partial.deck_parameters(CASE / "run.sp")
    assert values == {"xin": -0.3, "vdd": 3.0, "settle": 32, "counted": 8}


def test_deck_without_a_parameter_is_refused(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text((CASE / "run.sp").read_text().replace(".param settle     = 32\n", ""))
    with pytest.raises(BitstreamError, match="settle"):
        partial.deck_parameters(deck)


def test_stop_time_is_read_from_the_log():
    assert partial.stop_time((CASE / "run.log").read_text()) == pytest.approx(CASE_STOP_S)


def test_run_to_its_end_has_no_stop():
    assert partial.stop_time(END_LOG) is None


def test_log_with_neither_end_nor_stop_is_refused():
    with pytest.raises(BitstreamError, match="neither"):
        partial.stop_time("Circuit: mod_dc\n")


def test_stop_without_a_time_is_refused():
    with pytest.raises(BitstreamError, match="not its time"):
        partial.stop_time("doAnalyses: TRAN:  Timestep too small\n")


# --------------------------------------------------------------------------
# Ideal loop and verdict
# --------------------------------------------------------------------------
@pytest.mark.parametrize("xin", [0.3, -0.3])
def test_ideal_loop_density_near_nominal(xin):
    assert partial.benchpost.ideal_loop_density(xin, 32, 128) == pytest.approx(ideal_density(xin), abs=1 / 128)


@pytest.mark.parametrize("measured, ideal", [([1, 1, 1, 0], 0.5), ([0, 0, 0, 1], 0.5)])
def test_error_counts_both_signs(measured, ideal):
    run = partial.Partial(name="case", xin=0.0, settle=0, counted=4, stop_s=None,
                          bits=measured, ideal=ideal, model=ideal)
    assert run.error == pytest.approx(0.25)
    assert run.delta == pytest.approx(0.25)


def test_unreadable_run_fails_before_the_model(tmp_path, capsys):
    folder = tmp_path / "slow_xin_-0.3"
    shutil.copytree(CASE, folder)
    (folder / "bits.txt").write_text("bs\n1.08\n8\n1.07\nmissing\n0.001\n")
    assert partial.main(["partial", str(folder)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "cannot be judged" in lines[0]
    assert lines[-1] == "slow_partial failed"


def test_file_without_a_supply_is_refused(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("bs\n0\n2\n1.07\nmissing\n")
    with pytest.raises(BitstreamError, match="supply"):
        partial.read_finished_samples(path)


# --------------------------------------------------------------------------
# Stop before the first counted cycle
# --------------------------------------------------------------------------
def test_no_finished_counted_cycle_is_allowed_when_asked(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("bs\n1.08\n2\nmissing\nmissing\n")
    assert partial.read_finished_samples(path, allow_none=True) == (pytest.approx(1.08), 2, [])


def test_missing_settling_file_is_refused(tmp_path):
    with pytest.raises(OSError):
        partial.read_finished_samples(tmp_path / "settle_bits.txt", what="settling")


def _stopped_in_settling(tmp_path, settling):
    folder = tmp_path / "slow_xin_-0.3"
    shutil.copytree(CASE, folder)
    (folder / "bits.txt").write_text("bs\n1.08\n8\n" + "missing\n" * 8)
    (folder / "settle_bits.txt").write_text(settling)
    return folder


def test_stop_in_settling_judges_the_finished_settling_cycles(tmp_path, monkeypatch):
    folder = _stopped_in_settling(tmp_path, "bs\n1.08\n32\n1.07\n0.001\n1.07\n" + "missing\n" * 29)
    spans = []

    def model_density(work, xin, settle, count, order):
        spans.append((settle, count))
        return 2 / 3

    monkeypatch.setattr(partial.benchpost, "model_density", model_density)
    monkeypatch.setattr(partial, "spice_init", lambda folder: CASE / "run.log")
    monkeypatch.setattr(partial, "WORK", tmp_path / "work")
    run = partial.judge(folder)
    assert run.window == "settling"
    assert run.start == 0
    assert run.bits == [1, 0, 1]
    assert spans == [(0, 3)]
    assert run.ideal == pytest.approx(partial.benchpost.ideal_loop_density(-0.3, 0, 3))
    assert "no counted cycle finished" in partial.report(run)
    assert "3 of 32 settling cycles" in partial.report(run)


def test_stop_in_settling_without_a_finished_cycle_is_refused(tmp_path, monkeypatch):
    folder = _stopped_in_settling(tmp_path, "bs\n1.08\n32\n" + "missing\n" * 32)
    monkeypatch.setattr(partial, "WORK", tmp_path / "work")
    with pytest.raises(BitstreamError, match="no settling cycle"):
        partial.judge(folder)
