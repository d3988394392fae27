import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_rules(*args):
    result = subprocess.run([sys.executable, str(RULES), *map(str, args)],
                            capture_output=True, text=True, check=False)
    counts = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[1].isdigit():
            counts[words[0]] = int(words[1])
    return result.returncode, counts, result.stdout + result.stderr


# tie distance

def tie_and_nplus(left, right):
    tie = [(ACTIV, -1.0, 0.0, 0.0, 1.0), (PSD, -1.1, -0.1, 0.1, 1.1)]
    return tie + [(ACTIV, left, 0.0, right, 1.0)]


def test_nplus_within_reach_of_a_tie(tmp_path):
    gds = write_gds(tmp_path / "near.gds", tie_and_nplus(18.5, 19.5))
    code, counts, output = run_rules(gds)
    assert code == 0, output
    assert counts["LU.b"] == 0


def test_nplus_past_reach_of_a_tie(tmp_path):
    gds = write_gds(tmp_path / "far.gds", tie_and_nplus(19.5, 20.5))
    code, counts, output = run_rules(gds)
    assert code == 1, output
    assert counts["LU.b"] == 1


def test_nplus_in_a_well_needs_no_tie(tmp_path):
    boxes = tie_and_nplus(40.0, 41.0) + [(NWELL, 39.0, -1.0, 42.0, 2.0)]
    gds = write_gds(tmp_path / "well.gds", boxes)
    code, counts, output = run_rules(gds)
    assert code == 0, output
    assert counts["LU.b"] == 0


# wide-metal spacing

def wide_line_and_neighbour(layer, width, space, run, neighbour=0.2):
    return [(layer, 0.0, 0.0, width, run), (layer, width + space, 0.0, width + space + neighbour, run)]


@pytest.mark.parametrize("layer, rule, width, space, run, failing", [
    (METAL1, "M1.e", 0.5, 0.23, 5.0, False),
    (METAL1, "M1.e", 0.5, 0.21, 5.0, True),
    (METAL1, "M1.e", 0.5, 0.21, 0.9, False),
    (METAL1, "M1.e", 0.3, 0.21, 5.0, False),
    (METAL3, "M3.e", 0.5, 0.25, 5.0, False),
    (METAL3, "M3.e", 0.5, 0.23, 5.0, True),
    (METAL2, "M2.f", 11.0, 0.61, 12.0, False),
    (METAL2, "M2.f", 11.0, 0.59, 12.0, True),
    (TOPMETAL2, "TM2.bR", 6.0, 5.1, 60.0, False),
    (TOPMETAL2, "TM2.bR", 6.0, 4.9, 60.0, True),
])
def test_space_beside_a_wide_line(tmp_path, layer, rule, width, space, run, failing):
    neighbour = 2.0 if layer == TOPMETAL2 else 0.2
    gds = write_gds(tmp_path / "metal.gds", wide_line_and_neighbour(layer, width, space, run, neighbour))
    code, counts, output = run_rules(gds)
    assert counts[rule] == (1 if failing else 0), output
    assert code == (1 if failing else 0), output


# inputs that cannot be read

def test_missing_layout_fails(tmp_path):
    code, _, output = run_rules(tmp_path / "absent.gds")
    assert code == 2
    assert "no such layout" in output


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, _, output = run_rules(gds)
    assert code == 2
    assert "cannot read" in output


def test_missing_layer_fails(tmp_path):
    gds = write_gds(tmp_path / "near.gds", tie_and_nplus(18.5, 19.5))
    layers = tmp_path / "partial.lyp"
    layers.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                      "<source>1/0@1</source></properties></layer-properties>")
    code, _, output = run_rules(gds, "--layers", layers)
    assert code == 2
    assert "pSD" in output
