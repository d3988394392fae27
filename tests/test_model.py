import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pelif import MeasurementError, bandpass_peak, read_table
from pelif import fit, model
from pelif.bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
OMEGA = 2.0 * math.pi * 2.0e6
COPIES = {"zc": 1, "bp": 1, "zf": -1}


def table(name):
    return read_table(CASES / name)


def known_fit():
    return fit.fit_conveyor(table("model_conveyor_base.dat"), table("model_conveyor_extra.dat"), "zc", COPIES)


# Conveyor fit

def test_conveyor_fit_recovers_the_known_conveyor():
    conveyor = known_fit()
    shunt = 1.0 / (1.0 / (1j * OMEGA * 13e-6) + 1.0 / 2000.0)

    assert conveyor.alpha.magnitude == pytest.approx(0.991, rel=1e-6)
    assert conveyor.alpha.phase_deg == pytest.approx(-0.2, abs=1e-4)
    assert conveyor.zx.real == pytest.approx(14.0 + shunt.real, rel=1e-5)
    assert conveyor.zx.imag == pytest.approx(shunt.imag, rel=1e-5)
    assert conveyor.rx == pytest.approx(14.0, rel=1e-4)
    assert conveyor.lx * 1e6 == pytest.approx(13.0, rel=1e-4)
    assert conveyor.rox == pytest.approx(2000.0, rel=1e-3)
    assert conveyor.cx * 1e15 == pytest.approx(30.0, rel=1e-3)
    assert conveyor.gx * 1e9 == pytest.approx(20.0, rel=1e-2)
    assert conveyor.copies["zc"].magnitude == pytest.approx(0.995, rel=1e-6)
    assert conveyor.copies["zc"].phase_deg == pytest.approx(-2.8, abs=1e-4)
    assert conveyor.copies["bp"].magnitude == pytest.approx(1.02, rel=1e-6)
    assert conveyor.copies["bp"].phase_deg == pytest.approx(-1.5, abs=1e-4)
    assert conveyor.copies["zf"].magnitude == pytest.approx(0.97, rel=1e-6)
    assert conveyor.copies["zf"].phase_deg == pytest.approx(-3.3, abs=1e-4)
    assert abs(conveyor.y_return) == pytest.approx(0.998, rel=1e-5)
    assert math.degrees(np.angle(conveyor.y_return)) == pytest.approx(-0.7, abs=1e-3)
    assert conveyor.y_capacitance * 1e15 == pytest.approx(19.0, rel=1e-3)
    assert conveyor.y_conductance * 1e9 == pytest.approx(-30.0, rel=1e-3)


def test_output_impedance_that_is_not_inductive_fails():
    with pytest.raises(MeasurementError, match="no resistor in series"):
        fit.split_output_impedance(14.0 + 0.1j, 28.0 - 160j)


def test_y_feed_of_a_doccii():
    kc, tau = -1.4e-9, 9e-9
    s = 1j * OMEGA
    derivative, pole = fit.feed_terms(kc * s / (1 + s * tau))

    assert derivative * 1e9 == pytest.approx(-1.4)
    assert pole * 1e9 == pytest.approx(9.0)
    with pytest.raises(MeasurementError, match="no derivative"):
        fit.feed_terms(kc * s * (1 + s * tau))
    with pytest.raises(MeasurementError, match="zero"):
        fit.feed_terms(0.0)


def test_lag_and_lead_at_2_mhz():
    lag = fit.gain(2.0 * np.exp(-1j * math.radians(3.0)))
    lead = fit.gain(-np.exp(1j * math.radians(2.0)), sign=-1)

    assert lag.tau * OMEGA == pytest.approx(math.tan(math.radians(3.0)))
    assert lag.dc == pytest.approx(2.0 / math.cos(math.radians(3.0)))
    assert abs(lag.dc / (1 + 1j * OMEGA * lag.tau)) == pytest.approx(2.0)
    assert lead.tau * OMEGA == pytest.approx(-math.tan(math.radians(2.0)))
    assert lead.dc * abs(1 - 1j * OMEGA * lead.tau) == pytest.approx(1.0)


def test_inverted_copy_fails():
    with pytest.raises(MeasurementError, match="inverted"):
        fit.fit_conveyor(table("model_conveyor_swapped_base.dat"), table("model_conveyor_swapped_extra.dat"),
                         "zc", COPIES)
    with pytest.raises(MeasurementError, match="inverted"):
        fit.gain(-1.0, sign=1)


def test_runs_that_cannot_be_told_apart_fail():
    base = table("model_conveyor_base.dat")
    with pytest.raises(MeasurementError, match="extra load"):
        fit.fit_conveyor(base, base, "zc", COPIES)


@pytest.mark.parametrize("name, message", [
    ("model_conveyor_wrong_frequency.dat", "not at 2e\\+06 Hz"),
    ("model_conveyor_one_point.dat", "1 points where 2"),
    ("model_conveyor_no_il.dat", "no column 'il'"),
])
def test_garbled_conveyor_run_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        fit.fit_conveyor(table(name), table("model_conveyor_extra.dat"), "zc", COPIES)


def test_missing_run_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        table("model_conveyor_missing.dat")
    with pytest.raises(MeasurementError, match="main copy"):
        fit.fit_conveyor(table("model_conveyor_base.dat"), table("model_conveyor_extra.dat"), "zo", COPIES)


# Clip limits

def test_clip_limits_of_the_known_sweep():
    sweep = table("model_clip.dat")
    limits = fit.fit_limits(sweep["i-sweep"], sweep["ifollow"], sweep["iz"])

    assert limits.low * 1e6 == pytest.approx(20.0, abs=0.3)
    assert limits.high * 1e6 == pytest.approx(24.0, abs=0.3)
    assert limits.slope == pytest.approx(1.0, rel=1e-6)


def test_clip_limits_swapped_sides():
    sweep = table("model_clip.dat")
    mirrored = fit.fit_limits(-sweep["i-sweep"][::-1], -sweep["ifollow"][::-1], -sweep["iz"][::-1])

    assert mirrored.low * 1e6 == pytest.approx(24.0, abs=0.3)
    assert mirrored.high * 1e6 == pytest.approx(20.0, abs=0.3)


def test_sweep_short_of_the_clip_fails():
    sweep = table("model_clip_short.dat")
    with pytest.raises(MeasurementError, match="ends before"):
        fit.fit_limits(sweep["i-sweep"], sweep["ifollow"], sweep["iz"])


def test_garbled_clip_sweep_fails():
    sweep = table("model_clip.dat")
    with pytest.raises(MeasurementError, match="strictly increasing"):
        fit.fit_limits(sweep["i-sweep"][::-1], sweep["ifollow"], sweep["iz"])
    with pytest.raises(MeasurementError, match="differ in length"):
        fit.fit_limits(sweep["i-sweep"], sweep["ifollow"], sweep["iz"][:-1])
    with pytest.raises(MeasurementError, match="cross zero"):
        fit.fit_limits(sweep["i-sweep"], np.abs(sweep["ifollow"]) + 1e-6, sweep["iz"])


# Bank and passives

def test_bank_bits_in_any_order():
    codes = [8, 0, 4, 1, 2]
    values = [1.8e-12, 1.0e-12, 1.4e-12, 1.1e-12, 1.2e-12]
    fixed, bits = fit.fit_bank(codes, values)

    assert fixed * 1e12 == pytest.approx(1.0)
    assert [bit * 1e12 for bit in bits] == pytest.approx([0.1, 0.2, 0.4, 0.8])


def test_bank_with_a_dead_bit_or_a_missing_code_fails():
    with pytest.raises(MeasurementError, match="bit 2 adds no"):
        fit.fit_bank([0, 1, 2, 4, 8], [1.0e-12, 1.1e-12, 1.2e-12, 1.0e-12, 1.8e-12])
    with pytest.raises(MeasurementError, match="missing"):
        fit.fit_bank([0, 1, 2, 4], [1.0e-12, 1.1e-12, 1.2e-12, 1.4e-12])
    with pytest.raises(MeasurementError, match="twice"):
        fit.fit_bank([0, 1, 2, 4, 8, 8], [1.0e-12, 1.1e-12, 1.2e-12, 1.4e-12, 1.8e-12, 1.8e-12])


def test_rppd_referred_to_27_c():
    at_85 = 20e3 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2)
    at_cold = 20e3 * (1 - 170e-6 * 47 + 0.4e-6 * 47 ** 2)

    assert fit.resistor_at_tnom(at_85, 85.0) == pytest.approx(20e3)
    assert fit.resistor_at_tnom(at_cold, -20.0) == pytest.approx(20e3)
    with pytest.raises(MeasurementError):
        fit.resistor_at_tnom(-1.0, 27.0)


# Top level as the model reads it

def test_top_level_as_built():
    top = model.Top()

    assert top.wire["in"] * 1e15 == pytest.approx(20.0)
    assert top.wire["n1c"] * 1e15 == pytest.approx(5.0)
    assert top.lead.startswith("rppd ")


def test_changed_top_level_fails(tmp_path):
    text = (ROOT / "circuit" / "pelif_filter.sp").read_text()
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(text.replace("xc2 in x2 vss", "xc2 x2 in vss"))
    no_lead = tmp_path / "no_lead.sp"
    no_lead.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xrl ")))

    with pytest.raises(BenchError, match="xc2"):
        model.Top(swapped)
    with pytest.raises(BenchError, match="one rppd"):
        model.Top(no_lead)
    with pytest.raises(BenchError, match="cannot read"):
        model.Top(tmp_path / "missing.sp")


# The model's own equations

IDEAL = dict(
    a3=1, a1=1, a2=1, rx3=0.01, rx1=0.01, rx2=0.01, lx3=1e-12, lx1=1e-12, lx2=1e-12, rox3=1e9, rox1=1e9, rox2=1e9,
    il3=1e-3, ih3=1e-3, il1=1e-3, ih1=1e-3, il2=1e-3, ih2=1e-3,
    r1q1=20e3, r2q1=20e3, r1q2=10e3, r2q2=40e3, rlead=1e-3,
    c2a0=3e-12, c2ab0=0.1e-12, c2ab1=0.2e-12, c2ab2=0.4e-12, c2ab3=0.8e-12,
    c2b0=1e-12, c2bb0=0.1e-12 / 3, c2bb1=0.2e-12 / 3, c2bb2=0.4e-12 / 3, c2bb3=0.8e-12 / 3,
)


def model_response(folder, code, qsel, **changes):
    card = folder / "card.sp"
    params = dict(IDEAL, **changes)
    card.write_text(f".model pelif_fit pelif_biquad {' '.join(f'{k}={v:g}' for k, v in params.items())}\n")
    osdi = model.compile_model(folder)
    corner = type("Corner", (), {"name": "test", "folder": folder, "header": ".temp 27\n.param vdd=3.3 vddd=1.2"})
    return model.model_ac(corner, osdi, card, code, qsel, f"ideal_{code}_{qsel}")


def resonator(f, r1, r2, c1, c2):
    """n_in voltage per input current and the HP current, with the bench's 2 MOhm || 0.1 pF on n_in."""
    s = 2j * math.pi * f
    z = 1.0 / (s * (c2 + 0.1e-12) + 1.0 / r2 + 1.0 / 2e6 + 1.0 / (s * r1 * r2 * c1))
    return z, s * c2 * z


def test_model_is_the_ideal_biquad(tmp_path):
    # code 0 gives C1 = C2 = 4 pF, code 15 adds 2 pF to each
    for code, qsel, r1, r2, c in ((0, 0, 20e3, 20e3, 4e-12), (15, 1, 10e3, 40e3, 6e-12)):
        f, lp, bp, hp = model_response(tmp_path, code, qsel)
        z, ideal_hp = resonator(f, r1, r2, c, c)
        assert np.max(np.abs(bp / (z / r2) - 1)) < 2e-3
        assert np.max(np.abs(hp / ideal_hp - 1)) < 2e-3
        assert np.max(np.abs(lp / (z / (2j * math.pi * f * r1 * r2 * c)) - 1)) < 2e-3

    peak = bandpass_peak(f, bp)
    inductor = 10e3 * 40e3 * 6e-12
    assert peak.f0 == pytest.approx(1.0 / (2 * math.pi * math.sqrt(inductor * 6.1e-12)), rel=2e-3)
    assert peak.q == pytest.approx(math.sqrt(6.1e-12 / inductor) / (1 / 40e3 + 1 / 2e6), rel=5e-3)


def test_notch_and_allpass_sink_the_sums_and_stop_with_aen_low(tmp_path):
    card = tmp_path / "card.sp"
    card.write_text(f".model pelif_fit pelif_biquad {' '.join(f'{k}={v:g}' for k, v in IDEAL.items())}\n")
    osdi = model.compile_model(tmp_path)
    corner = type("Corner", (), {"name": "test", "folder": tmp_path, "header": ".temp 27\n.param vdd=3.3 vddd=1.2"})
    outputs = ("lp", "bp", "hp", "ntch", "ap")

    f, on = model.model_outputs(corner, osdi, card, 0, 0, "aux_on", outputs=outputs, aen=1)
    assert np.max(np.abs(on["ntch"] + on["lp"] + on["hp"])) < 1e-3 * np.max(np.abs(on["lp"]))
    assert np.max(np.abs(on["ap"] + on["lp"] + on["hp"] - on["bp"])) < 1e-3 * np.max(np.abs(on["lp"]))
    # the bench's 2 MOhm on n_in adds damping, which takes a few percent off |ap| near f0
    assert np.abs(on["ap"]) == pytest.approx(np.ones_like(f), rel=4e-2)

    f, off = model.model_outputs(corner, osdi, card, 0, 0, "aux_off", outputs=outputs, aen=0)
    assert np.max(np.abs(off["ntch"])) < 1e-9 and np.max(np.abs(off["ap"])) < 1e-9
    assert np.abs(off["lp"]) == pytest.approx(np.abs(on["lp"]), rel=1e-6)


def test_copy_gain_and_resistor_temperature_move_f0(tmp_path):
    f0 = 1.0 / (2 * math.pi * 20e3 * math.sqrt(4e-12 * 4.1e-12))

    f, lp, bp, hp = model_response(tmp_path, 0, 0, b3c=2.0)
    assert bandpass_peak(f, bp).f0 == pytest.approx(f0 * math.sqrt(2.0), rel=3e-3)

    f, lp, bp, hp = model_response(tmp_path, 0, 0, tnom=-58.0)
    assert bandpass_peak(f, bp).f0 == pytest.approx(f0 / (1 + 170e-6 * 85 + 0.4e-6 * 85 ** 2), rel=2e-3)


def test_missing_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCE", tmp_path / "missing.va")
    with pytest.raises(BenchError, match="openvaf failed"):
        model.compile_model(tmp_path)


def test_large_input_clips_at_the_sense_limit(tmp_path):
    card = tmp_path / "card.sp"
    params = dict(IDEAL, il1=5e-6, ih1=8e-6)
    card.write_text(f".model pelif_fit pelif_biquad {' '.join(f'{k}={v:g}' for k, v in params.items())}\n")
    fitted = SimpleNamespace(name="test", code=0, card=card, work=tmp_path, vdd=3.3, osdi=model.compile_model(tmp_path))
    fitted.corner = lambda temp=None: SimpleNamespace(name="test", folder=tmp_path,
                                                      header=".temp 27\n.param vdd=3.3 vddd=1.2")

    t, lp = model.model_tran(fitted, 0, "dc 0 sin(0 20u 200k)", 30e-6, 20e-6, 10e-9, "clip")

    # the LP copy follows DOCCII1's clipped sense current, low side -5 uA and high side +8 uA
    assert lp.max() * 1e6 == pytest.approx(8.0, abs=0.3)
    assert lp.min() * 1e6 == pytest.approx(-5.0, abs=0.3)
