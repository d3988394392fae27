"""The netlists that circuit/pelif_conveyor.py and circuit/pelif_testpath.py type out
are committed; each must be what its script writes from the sizes it holds now."""

import importlib.util
from pathlib import Path

import pytest

CIRCUIT = Path(__file__).resolve().parents[1] / "circuit"


def load(name):
    spec = importlib.util.spec_from_file_location(name, CIRCUIT / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("script", ["pelif_conveyor", "pelif_testpath"])
def test_committed_netlists_match_their_script(script):
    texts = load(script).texts()
    assert texts, f"{script} writes nothing"
    for path, text in texts.items():
        assert path.is_file(), f"{path} is missing; run python3 circuit/{script}.py"
        assert path.read_text() == text, f"{path} differs from what circuit/{script}.py writes; run it"
