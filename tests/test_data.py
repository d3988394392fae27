from pathlib import Path

import numpy as np
import pytest

from pelif import MeasurementError, read_table

CASES = Path(__file__).resolve().parent / "cases"


def test_known_table_reads_in_file_order():
    table = read_table(CASES / "biquad_q1.dat")

    assert list(table) == ["frequency", "lp_re", "lp_im", "bp_re", "bp_im", "hp_re", "hp_im"]
    assert all(values.shape == (131,) for values in table.values())
    assert table["frequency"][0] == 1.0e5
    assert table["frequency"][-1] == 3.98107171e+07
    assert table["lp_re"][0] == 9.99993734e-01
    assert table["lp_im"][0] == -5.01249992e-02
    assert table["hp_im"][0] == 1.25312498e-04


def test_complex_vector_pairs_come_back_complex():
    table = read_table(CASES / "biquad_q2_complex.dat")

    assert list(table) == ["frequency", "i(vlp)", "i(vbp)", "i(vhp)"]
    assert np.iscomplexobj(table["i(vbp)"])
    assert not np.iscomplexobj(table["frequency"])
    assert table["i(vlp)"][0] == pytest.approx(1.00187695 - 0.0251096980j, abs=1e-12)

    # real part first, imaginary second
    s = 1j * table["frequency"] / 2.0e6
    assert np.allclose(table["i(vbp)"], (s / 2.0) / (s * s + s / 2.0 + 1.0), atol=1e-8)


def test_required_columns_present():
    table = read_table(CASES / "biquad_q1.dat", required=("frequency", "bp_re", "bp_im"))
    assert "bp_im" in table


def test_missing_column_raises():
    with pytest.raises(MeasurementError, match="hp_re"):
        read_table(CASES / "missing_column.dat", required=("frequency", "bp_re", "hp_re"))


def test_missing_file_raises():
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(CASES / "not_written.dat")


@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty"),
    ("blank.dat", "empty"),
    ("header_only.dat", "without data"),
    ("no_header.dat", "header"),
    ("short_row.dat", "line 4: 2 fields"),
    ("truncated.dat", "line 6: 2 fields"),
    ("bad_field.dat", "line 5: .* not a number"),
    ("nan_value.dat", "line 3: .* not finite"),
    ("inf_value.dat", "line 5: .* not finite"),
    ("overflow.dat", "overflows"),
    ("duplicate_names.dat", "bp_re"),
    ("triple_name.dat", "'bp'"),
])
def test_garbled_table_raises(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(CASES / name)


def test_directory_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "raw.dat"
    path.write_bytes(b"frequency v\n\xff\xfe 1.0\n")
    with pytest.raises(MeasurementError):
        read_table(path)


def test_python_only_number_form_raises(tmp_path):
    path = tmp_path / "underscore.dat"
    path.write_text(" time v(out)\n 0.0 1.0\n 1.0e-9 1_0\n")
    with pytest.raises(MeasurementError, match="line 3: '1_0' is not a number"):
        read_table(path)
