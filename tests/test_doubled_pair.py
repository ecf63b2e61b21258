# ------------------------------------------------------------------
# test_doubled_pair.py    a doubled ripple pair and its planted fault
# ------------------------------------------------------------------
import importlib.util
import re
import shutil
import subprocess
import sys
from collections import Counter
from fractions import Fraction

import pytest

from conftest import ROOT
from tallysar.cells import sar10_comp

CELL_SOURCE   = ROOT / "tallysar" / "cells" / "sar10_comp.py"
LAYOUT_SOURCE = ROOT / "tallysar" / "layout" / "sar10_comp.py"
PATCH         = ROOT / "tests" / "faults" / "doubled_ripple_pair.patch"
RIPPLE_LOOP   = "        for k in range(count):\n"


def load(path, name, monkeypatch):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, name, module)
    spec.loader.exec_module(module)
    return module


def gains(devs) -> list[Fraction]:
    """Gain of each ripple pair relative to the signal pair.

    With every input unit alike and biased alike, a pair's gain is its
    unit count a side over that of the signal pair.
    """
    units = [d for d in devs if d.source == "tail"]
    assert len({(d.kind, d.w, d.l, d.body) for d in units}) == 1
    gates = Counter(d.gate for d in units)
    assert gates["dacp"] == gates["dacn"]
    for i in range(sar10_comp.PAIRS):
        assert gates[f"can_p{i}"] == gates[f"can_n{i}"], f"pair {i}"
    return [Fraction(gates[f"can_p{i}"], gates["dacp"]) for i in range(sar10_comp.PAIRS)]


# ------------------------------------------------------------------
# The change applied to each pair in turn
# ------------------------------------------------------------------
@pytest.mark.parametrize("pair", range(sar10_comp.PAIRS))
def test_repeated_units_double_only_their_pair(pair, comp_params, tmp_path, monkeypatch):
    text = CELL_SOURCE.read_text()
    before = sar10_comp.devices(comp_params)
    assert text.count(RIPPLE_LOOP) == 1

    # copy with the pair's units repeated
    doubled = tmp_path / f"sar10_comp_doubled_{pair}.py"
    doubled.write_text(text.replace(RIPPLE_LOOP, f"        for k in range(2 * count if i == {pair} else count):\n"))
    changed = load(doubled, f"sar10_comp_doubled_{pair}", monkeypatch)
    devs = changed.devices(comp_params)

    # gains against the committed generator
    old, new = gains(before), gains(devs)
    signal = comp_params["input"]["signal"]
    assert old == [Fraction(n, signal) for n in comp_params["input"]["ripple"]]
    for i in range(sar10_comp.PAIRS):
        assert new[i] == (2 * old[i] if i == pair else old[i]), f"pair {i}"

    # separate instances, no multiplier; the array's dummies follow its grid
    units = [d for d in devs if d.group != "dummy"]
    assert len({d.name for d in devs}) == len(devs)
    assert len(units) == len([d for d in before if d.group != "dummy"]) + 2 * comp_params["input"]["ripple"][pair]
    assert not re.search(r"\bm\s*=", changed.schematic(comp_params), re.IGNORECASE)

    # committed generator untouched
    assert CELL_SOURCE.read_text() == text
    assert sar10_comp.devices(comp_params) == before


# ------------------------------------------------------------------
# The planted fault
# ------------------------------------------------------------------
@pytest.fixture
def patched(tmp_path, monkeypatch):
    """Both generators with the fault patch applied, the layout drawing the patched cell.

    The patch changes the cell alone, and the layout places the units it holds.
    """
    tool = shutil.which("patch")
    assert tool, "patch is not installed"
    for source in (CELL_SOURCE, LAYOUT_SOURCE):
        target = tmp_path / source.relative_to(ROOT)
        target.parent.mkdir(parents=True)
        shutil.copy(source, target)
    result = subprocess.run([tool, "-p1", "--batch", "--forward", "-i", str(PATCH)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    cell = load(tmp_path / "tallysar" / "cells" / "sar10_comp.py", "sar10_comp_fault", monkeypatch)
    layout = load(tmp_path / "tallysar" / "layout" / "sar10_comp.py", "sar10_comp_fault_layout", monkeypatch)
    layout.cell = cell
    return cell, layout


def test_patch_doubles_pair_0(patched, comp_params):
    cell, _ = patched
    gates = Counter(d.gate for d in cell.devices(comp_params) if d.source == "tail")
    fingers = comp_params["input"]["unit_fingers"]
    assert gates["dacp"] == gates["dacn"] == comp_params["input"]["signal"] * fingers
    for i, count in enumerate(comp_params["input"]["ripple"]):
        doubled = 2 * count if i == 0 else count
        assert gates[f"can_p{i}"] == gates[f"can_n{i}"] == doubled * fingers, f"pair {i}"
    assert gains(cell.devices(comp_params))[0] == 2 * gains(sar10_comp.devices(comp_params))[0]


def test_patched_layout_draws_the_extra_units_symmetrically(patched, comp_params):
    cell, layout = patched
    nmos, pmos = layout.floor_plan(comp_params)
    drawn = Counter(gate for row in nmos + pmos for island in row.islands for gate in island.gates)
    doubled = 2 * comp_params["input"]["ripple"][0] * comp_params["input"]["unit_fingers"]
    assert drawn["can_p0"] == drawn["can_n0"] == doubled
    assert layout.asymmetry(layout.draw(comp_params)) == []


def test_patch_says_it_is_deliberate():
    text = PATCH.read_text()
    head = text[:text.index("--- a/")]
    assert "deliberate" in head.lower()
