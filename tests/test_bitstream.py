# ==========================================================================
# test_bitstream.py - density and bench figures on known streams
# ==========================================================================
import pytest

from plasd2 import benchpost
from plasd2.bitstream import (BitstreamError, decide, density, ideal_density,
                              read_samples, triangular_density, triangular_weights)



def write_samples(path, supply, values, count=None, header="bs"):
    count = len(values) if count is None else count
    lines = [header, f"{supply}", f"{count}"] + [f"{value}" for value in values]
    path.write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------
# Densities
# --------------------------------------------------------------------------
def test_ideal_density_follows_reference():
    assert ideal_density(0.0) == pytest.approx(0.5)
    assert ideal_density(0.3) == pytest.approx(0.62)
    assert ideal_density(-0.3) == pytest.approx(0.38)
    assert ideal_density(1.0) == pytest.approx(0.9)


def test_plain_density_counts_ones():
    assert density([1, 0, 1, 1]) == pytest.approx(0.75)
    assert density([0, 0, 0, 1]) == pytest.approx(0.25)


def test_triangular_weights_rise_and_fall():
    assert triangular_weights(5) == [1, 2, 3, 2, 1]
    assert triangular_weights(4) == [1, 2, 2, 1]


def test_triangular_density_weights_the_middle():
    assert triangular_density([0, 0, 1, 0, 0]) == pytest.approx(3 / 9)
    assert triangular_density([1, 0, 0, 0, 0]) == pytest.approx(1 / 9)
    assert triangular_density([1, 1, 1, 1]) == pytest.approx(1.0)


def test_empty_stream_fails():
    with pytest.raises(BitstreamError):
        density([])
    with pytest.raises(BitstreamError):
        triangular_density([])


# --------------------------------------------------------------------------
# Sampled files
# --------------------------------------------------------------------------
def test_levels_are_decided_against_the_supply():
    assert decide(1.2, [1.19, 0.01, 1.0, 0.2]) == [1, 0, 1, 0]
    with pytest.raises(BitstreamError):
        decide(1.2, [0.6])


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    write_samples(path, 1.2, [1.2, 0.0, 1.2], count=4)
    with pytest.raises(BitstreamError):
        read_samples(path, "bs")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    write_samples(path, 1.2, [1.2, "nan?", 0.0])
    with pytest.raises(BitstreamError):
        read_samples(path, "bs")
    write_samples(path, 1.2, [1.2, 0.0], header="other")
    with pytest.raises(BitstreamError):
        read_samples(path, "bs")


# --------------------------------------------------------------------------
# Bench figures
# --------------------------------------------------------------------------
def run_folder(tmp_path, files, log="Total analysis time (seconds) = 12.5\n"):
    for name, values in files.items():
        write_samples(tmp_path / name, 1.2, values)
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_mod_dc_error_against_ideal(tmp_path):
    # 62 ones in 100 is exactly the ideal density at xin = 0.3
    values = [1.2] * 62 + [0.0] * 38
    folder = run_folder(tmp_path, {"bits.txt": values})
    figures = benchpost.mod_dc(folder, 0.3)
    assert figures["density"] == pytest.approx(0.62)
    assert figures["density_error"] == pytest.approx(0.0, abs=1e-12)
    assert figures["cpu_s"] == pytest.approx(12.5)

    # the same stream against the opposite sign is 0.24 off
    assert benchpost.mod_dc(folder, -0.3)["density_error"] == pytest.approx(0.24)


def test_mod_dc_without_cpu_line_fails(tmp_path):
    folder = run_folder(tmp_path, {"bits.txt": [1.2, 0.0]}, log="no time here\n")
    with pytest.raises(BitstreamError):
        benchpost.mod_dc(folder, 0.0)


def test_cal_polarity_step_has_a_sign(tmp_path):
    ones_low = [1.2 if index % 4 == 0 else 0.0 for index in range(64)]
    ones_high = [1.2 if index % 4 != 0 else 0.0 for index in range(64)]
    folder = run_folder(tmp_path, {"bits_code0.txt": ones_high, "bits_code63.txt": ones_low})
    figures = benchpost.cal_polarity(folder)
    assert figures["trim_step"] > 0.4
    assert figures["short_error"] == pytest.approx(0.25, abs=0.01)

    # swapped windows give a negative step
    folder = run_folder(tmp_path, {"bits_code0.txt": ones_low, "bits_code63.txt": ones_high})
    assert benchpost.cal_polarity(folder)["trim_step"] < -0.4


def test_main_fails_on_missing_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_XIN", "0.3")
    assert benchpost.main(["benchpost", "mod_dc"]) == 1
    assert benchpost.main(["benchpost", "cal_polarity"]) == 1
    assert benchpost.main(["benchpost", "nothing"]) == 2
