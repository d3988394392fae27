import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pelif import MeasurementError
from pelif import bench, post
from pelif.response import ideal_biquad
from pelif.trim import TrimChoice

CASES = Path(__file__).resolve().parent / "cases"


def run_post(monkeypatch, folder, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.main(["pelif.post", name])


def printed(text):
    figures = [re.fullmatch(r"([a-z0-9_]+) = (\S+)", line) for line in text.splitlines()]
    return {match.group(1): float(match.group(2)) for match in figures if match}


# Deviation after each aen edge

def toggle_waves(t, glitch=1e-6, held=30e-9, tau=0.5e-6, before=0.0):
    reference = 10e-6 * np.sin(2 * np.pi * 200e3 * t)
    deviation = np.where(t >= 30e-6, held + glitch * np.exp(-(t - 30e-6) / tau), before)
    return reference + deviation, reference


def test_toggle_steps_of_a_known_glitch():
    t = np.linspace(25e-6, 60e-6, 7001)
    x, reference = toggle_waves(t)
    t_ref = np.linspace(25e-6, 60e-6, 3501)

    (peak, settle, held), = post.toggle_steps(t, x, t_ref, np.interp(t_ref, t, reference),
                                              (30e-6,), 100e-9, 5e-6)

    assert peak == pytest.approx(1.03e-6, rel=1e-3)
    assert settle == pytest.approx(0.5e-6 * math.log(10), abs=10e-9)
    assert held == pytest.approx(30e-9, abs=1e-9)


def test_toggle_steps_within_the_band_settle_at_once():
    t = np.linspace(25e-6, 60e-6, 7001)
    x, reference = toggle_waves(t, glitch=50e-9, held=0.0)

    (peak, settle, _), = post.toggle_steps(t, x, t, reference, (30e-6,), 100e-9, 5e-6)

    assert peak == pytest.approx(50e-9, rel=1e-3)
    assert settle == 0.0


@pytest.mark.parametrize("change, message", [
    (dict(before=20e-9), "differ by"),
    (dict(tau=20e-6, glitch=5e-6), "has not settled"),
    (dict(edges=(24e-6,)), "no record before"),
    (dict(edges=(58e-6,)), "no record before the first or after the last"),
    (dict(reference_stop=50e-6), "does not span"),
    (dict(reversed_time=True), "not strictly increasing"),
])
def test_toggle_steps_refuse_bad_records(change, message):
    t = np.linspace(25e-6, 60e-6, 7001)
    x, reference = toggle_waves(t, glitch=change.get("glitch", 1e-6), tau=change.get("tau", 0.5e-6),
                                before=change.get("before", 0.0))
    t_ref = t[t <= change.get("reference_stop", 60e-6)]
    reference = reference[:t_ref.size]
    if change.get("reversed_time"):
        t = t[::-1]

    with pytest.raises(MeasurementError, match=message):
        post.toggle_steps(t, x, t_ref, reference, change.get("edges", (30e-6,)), 100e-9, 5e-6)


def toggle_folder(tmp_path, on="toggle_on.dat", ref="toggle_ref.dat", trim="toggle_trim.dat"):
    for case, name in ((on, "aen_toggle.txt"), (ref, "aen_toggle_ref.txt"), (trim, "aen_toggle_trim.txt")):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_aen_toggle_post_prints_each_edge(monkeypatch, tmp_path, capsys):
    assert run_post(monkeypatch, toggle_folder(tmp_path), "aen_toggle") == 0

    figures = printed(capsys.readouterr().out)
    assert figures["trim_code"] == 7
    assert figures["glitch_lp_up_na"] == pytest.approx(1030, abs=5)
    assert figures["glitch_lp_down_na"] == pytest.approx(2000, abs=5)
    assert figures["glitch_bp_up_na"] == pytest.approx(400, abs=5)
    assert figures["glitch_hp_up_na"] < 5
    assert figures["settle_lp_up_us"] == pytest.approx(0.5 * math.log(10), abs=0.06)
    assert figures["settle_lp_down_us"] == pytest.approx(0.5 * math.log(20), abs=0.06)
    assert figures["settle_bp_up_us"] == pytest.approx(0.5 * math.log(4), abs=0.06)
    assert figures["settle_hp_down_us"] == 0.0
    assert figures["glitch_na"] == figures["glitch_lp_down_na"]
    assert figures["settle_us"] == figures["settle_lp_down_us"]


def test_aen_toggle_post_refuses_a_failed_trim(monkeypatch, tmp_path, capsys):
    folder = toggle_folder(tmp_path, trim=None)
    (folder / "aen_toggle_trim.txt").write_text("trim_code = -1\ntrim_f0_hz = 2e6\n")

    assert run_post(monkeypatch, folder, "aen_toggle") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "chose no code" in captured.err


@pytest.mark.parametrize("on, ref, trim", [
    ("toggle_on.dat", None, "toggle_trim.dat"),
    ("toggle_on.dat", "toggle_ref.dat", None),
    ("toggle_on.dat", "thd_truncated.dat", "toggle_trim.dat"),
    ("thd_outputs_10ua.dat", "toggle_ref.dat", "toggle_trim.dat"),
    ("toggle_on.dat", "toggle_ref.dat", "blank.dat"),
])
def test_aen_toggle_post_bad_record_fails_and_prints_nothing(monkeypatch, tmp_path, capsys, on, ref, trim):
    assert run_post(monkeypatch, toggle_folder(tmp_path, on, ref, trim), "aen_toggle") == 1

    captured = capsys.readouterr()
    assert captured.out == ""
    assert "post aen_toggle failed" in captured.err


# THD at ntch and ap against input

def thd_outputs_folder(tmp_path, skip=None):
    for amplitude in post.OUTPUTS_AMPLITUDES_UA:
        if amplitude != skip:
            shutil.copy(CASES / f"thd_outputs_{amplitude}ua.dat", tmp_path / f"thd_outputs_{amplitude}ua.txt")
    return tmp_path


def test_thd_outputs_prints_every_amplitude(monkeypatch, tmp_path, capsys):
    assert run_post(monkeypatch, thd_outputs_folder(tmp_path), "thd_outputs") == 0

    figures = printed(capsys.readouterr().out)
    for amplitude in post.OUTPUTS_AMPLITUDES_UA:
        a = float(amplitude)
        tag = amplitude.replace(".", "p")
        assert figures[f"thd_ntch_{tag}ua_db"] == pytest.approx(20 * math.log10(0.0009 * a), abs=0.05)
        assert figures[f"thd_ap_{tag}ua_db"] == pytest.approx(20 * math.log10(0.0004 * a), abs=0.05)
    assert figures["full_scale_ntch_ua"] == 10
    assert figures["full_scale_ap_ua"] == 20


def test_thd_outputs_says_when_no_amplitude_meets_the_limit(monkeypatch, tmp_path, capsys):
    folder = thd_outputs_folder(tmp_path)
    t = np.linspace(20e-6, 60e-6, 4001)
    w = 2 * np.pi * 200e3 * t
    wave = -2.5e-6 * (np.sin(w) + 0.05 * np.sin(2 * w))
    lines = [" time            ntch            ap             "]
    lines += [f" {a: .8e}  {b: .8e}  {c: .8e} " for a, b, c in zip(t, wave, wave)]
    (folder / "thd_outputs_2.5ua.txt").write_text("\n".join(lines) + "\n")

    assert run_post(monkeypatch, folder, "thd_outputs") == 0
    out = capsys.readouterr().out
    assert "ntch THD is above -40 dB already at 2.5 uA" in out
    assert "full_scale_ntch_ua" not in out


def test_thd_outputs_refuses_a_growing_swing(monkeypatch, tmp_path, capsys):
    folder = thd_outputs_folder(tmp_path)
    t = np.linspace(20e-6, 60e-6, 4001)
    wave = -5e-6 * (1 + 2e4 * (t - 20e-6)) * np.sin(2 * np.pi * 200e3 * t)
    lines = [" time            ntch            ap             "]
    lines += [f" {a: .8e}  {b: .8e}  {c: .8e} " for a, b, c in zip(t, wave, wave)]
    (folder / "thd_outputs_5ua.txt").write_text("\n".join(lines) + "\n")

    assert run_post(monkeypatch, folder, "thd_outputs") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not settled" in captured.err


@pytest.mark.parametrize("skip", ["2.5", "20"])
def test_thd_outputs_missing_amplitude_fails_and_prints_nothing(monkeypatch, tmp_path, capsys, skip):
    assert run_post(monkeypatch, thd_outputs_folder(tmp_path, skip=skip), "thd_outputs") == 1

    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


# Balance of LP and HP, and of the copies

F0 = 2.0e6
SKEW = {"lp": 1.01 * np.exp(1j * math.radians(0.5)), "ntch": 1.002 * np.exp(-1j * math.radians(0.3)),
        "ap": 0.995 * np.exp(-1j * math.radians(1.0))}


def fake_outputs(corner, code, qsel, name, aen=0, outputs=("lp", "bp", "hp"), ap_open=False,
                 sweep="dec 100 1e5 2e7"):
    f = 10.0 ** (5.0 + np.arange(231) / 100.0)
    lp, bp, hp = ideal_biquad(f, F0, 1.0 + qsel)
    lp = SKEW["lp"] * lp
    out = {"lp": lp, "bp": bp, "hp": hp, "ntch": -SKEW["ntch"] * (lp + hp), "ap": -SKEW["ap"] * (lp + hp - bp)}
    return f, {key: out[key] for key in outputs}


def run_balance(monkeypatch, outputs):
    monkeypatch.setattr(bench, "trim_search", lambda corner: TrimChoice(7, F0, False))
    monkeypatch.setattr(bench, "ac_outputs", outputs)
    monkeypatch.setattr(bench, "Corner", lambda: None)
    return bench.main(["pelif.bench", "balance"])


def test_balance_of_known_skews(monkeypatch, capsys):
    assert run_balance(monkeypatch, fake_outputs) == 0

    figures = printed(capsys.readouterr().out)
    assert set(figures) >= {"code", "f0_hz", "f0_q2_hz", "ntch_error_q2_pct", "ap_phase_q2_deg"}
    for tag in ("", "_q2"):
        assert figures[f"f0{tag}_hz"] == pytest.approx(F0, rel=1e-3)
        assert figures[f"lp_hp_gain{tag}_pct"] == pytest.approx(1.0, abs=0.01)
        assert figures[f"lp_hp_phase{tag}_deg"] == pytest.approx(0.5, abs=0.01)
        assert figures[f"ntch_gain{tag}_pct"] == pytest.approx(0.2, abs=0.01)
        assert figures[f"ntch_phase{tag}_deg"] == pytest.approx(-0.3, abs=0.01)
        assert figures[f"ap_gain{tag}_pct"] == pytest.approx(-0.5, abs=0.01)
        assert figures[f"ap_phase{tag}_deg"] == pytest.approx(-1.0, abs=0.01)
        # |ntch + lp + hp| / |lp| = |1 - 1/skew_lp| |1 - skew_ntch|
        expected = 100 * abs(1 - 1 / SKEW["lp"]) * abs(1 - SKEW["ntch"])
        assert figures[f"ntch_error{tag}_pct"] == pytest.approx(expected, rel=0.02)


def test_balance_table_prints_no_stray_figures(monkeypatch, capsys):
    assert run_balance(monkeypatch, fake_outputs) == 0

    lines = capsys.readouterr().out.splitlines()
    table = lines[lines.index(next(line for line in lines if line.startswith("Balance at"))):]
    assert all(" = " not in line for line in table)
    assert any("met" in line for line in table)


def test_balance_fails_on_a_dead_output(monkeypatch, capsys):
    def dead_ntch(*args, **kwargs):
        f, out = fake_outputs(*args, **kwargs)
        if "ntch" in out:
            out["ntch"] = np.zeros_like(out["ntch"])
        return f, out

    assert run_balance(monkeypatch, dead_ntch) == 1
    captured = capsys.readouterr()
    assert "bench balance failed" in captured.err
    assert "code = " not in captured.out
