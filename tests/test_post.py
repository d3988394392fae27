import math
import shutil
from pathlib import Path

import pytest

from pelif import MeasurementError
from pelif import post

CASES = Path(__file__).resolve().parent / "cases"


def run_post(monkeypatch, folder, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.main(["pelif.post", name])


def thd_folder(tmp_path, q1="thd_q1.dat", q2="thd_q2.dat"):
    for case, name in ((q1, "thd_q1.txt"), (q2, "thd_q2.txt")):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


# THD at both Q settings

def test_thd_prints_both_settings(monkeypatch, tmp_path, capsys):
    assert run_post(monkeypatch, thd_folder(tmp_path), "thd") == 0

    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert names == ["thd_db", "thd_db", "thd_q1_db", "thd_q2_db"]
    assert values[0] == pytest.approx(-40.0, abs=0.2)
    assert values[1] == pytest.approx(20.0 * math.log10(0.005), abs=0.2)
    assert values[2:] == values[:2]


@pytest.mark.parametrize("q1, q2", [
    ("thd_q1.dat", None),
    (None, "thd_q2.dat"),
    ("thd_q1.dat", "thd_truncated.dat"),
    ("thd_q1.dat", "thd_ends_early.dat"),
    ("thd_q1.dat", "blank.dat"),
])
def test_thd_bad_record_fails_and_prints_nothing(monkeypatch, tmp_path, capsys, q1, q2):
    assert run_post(monkeypatch, thd_folder(tmp_path, q1, q2), "thd") == 1

    captured = capsys.readouterr()
    assert captured.out == ""
    assert "post thd failed" in captured.err


# Noise contributors

def test_noise_contributors_of_one_point():
    total, parts = post.noise_contributors(post.read_printout(CASES / "noise_point.dat"))

    assert total == pytest.approx(3.7416574e-12)
    assert [name for name, _ in parts] == ["xf.x2.xmpl", "xf.xrq.xr1_fixed", "rbp"]
    assert [density for _, density in parts] == pytest.approx([3.0e-12, 2.0e-12, 1.0e-12])


def test_noise_contributors_must_add_up():
    with pytest.raises(MeasurementError, match="add up"):
        post.noise_contributors(post.read_printout(CASES / "noise_unbalanced.dat"))


@pytest.mark.parametrize("case, message", [
    ("no_such_file.dat", "no such file"),
    ("thd_truncated.dat", "name = value"),
    ("blank.dat", "empty"),
])
def test_noise_printout_bad_input_raises(case, message):
    with pytest.raises(MeasurementError, match=message):
        post.read_printout(CASES / case)


# Full scale

@pytest.mark.parametrize("thds, largest", [
    ([-55.0, -48.0, -41.0, -34.0], 7.5),
    ([-55.0, -48.0, -40.0, -39.9], 7.5),
    ([-55.0, -38.0, -45.0, -30.0], 2.5),
    ([-50.0, -50.0, -50.0, -50.0], 10.0),
    ([-39.0, -45.0, -45.0, -45.0], None),
    ([-55.0, math.nan, -45.0, -45.0], 2.5),
])
def test_full_scale_is_the_last_amplitude_of_an_unbroken_run(thds, largest):
    assert post.full_scale([2.5, 5.0, 7.5, 10.0], thds, -40.0) == largest
