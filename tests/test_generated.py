"""The committed netlists and stimuli are what their generators write now."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


netlists = load(ROOT / "cells" / "write_netlists.py")
stimulus = load(ROOT / "benches" / "stimulus.py")
array_state = load(ROOT / "benches" / "array_state.py")


@pytest.mark.parametrize("path, text", [
    ("cells/bitcell_array.spice", netlists.array),
    ("macro/leoretain.spice", netlists.macro),
    ("benches/retained_logic.spice", netlists.retained_logic),
])
def test_netlist_is_generated(path, text):
    assert (ROOT / path).read_text() == text()


@pytest.mark.parametrize("name", sorted(stimulus.PROGRAMS))
def test_stimulus_is_generated(name):
    expected = stimulus.waveforms(stimulus.PROGRAMS[name]())
    assert (ROOT / "benches" / "stimulus" / f"{name}.inc").read_text() == expected


@pytest.mark.parametrize("name", sorted(stimulus.STATES))
def test_state_is_generated(name):
    assert (ROOT / "benches" / "stimulus" / f"{name}.inc").read_text() == stimulus.STATES[name]()


def test_array_state_is_generated():
    assert (ROOT / "benches" / "array_state.inc").read_text() == array_state.state()


def test_states_name_the_extracted_nodes():
    line = stimulus.cell_ic("xcell_3_7", 1)
    assert line == ".ic v(xm.xarray.xcell_3_7_q)={vdd*1} v(xm.xarray.xcell_3_7_qb)={vdd*(1-1)}"


def test_array_has_every_cell_once():
    text = (ROOT / "cells" / "bitcell_array.spice").read_text()
    cells = [line.split()[0] for line in text.splitlines() if line.startswith(("xcell_", "xrep_"))]
    assert len(cells) == 16 * 16 + 16
    assert len(set(cells)) == len(cells)
    assert " m=" not in text
