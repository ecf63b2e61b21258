# ------------------------------------------------------------------
# test_spicemodel.py    SPICE reader and hand capacitance mismatch
# ------------------------------------------------------------------
import math
import os
from pathlib import Path

import pytest

from tallysar.sizing.search import SizingError
from tallysar.sizing.spicemodel import hand_capacitance, read_parameters, read_subcircuit

CASES = Path(__file__).resolve().parent / "cases"

SCOPE_FILES = ("libs.tech/ngspice/r+c/res_typical__cap_typical.spice",
               "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice",
               "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice")
VPP = "sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1"
MIM = "sky130_fd_pr__cap_mim_m3_1"
VPP_RATIOS = (0.1636, 0.4604, 0.3318, 0.0442)


def case(name):
    path = CASES / name
    return path.read_text(), str(path)


def case_subcircuit(name, subcircuit):
    text, source = case(name)
    return read_subcircuit(text, subcircuit, source)


# ------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "kit: PDK_ROOT is not set, so the kit figures cannot be checked"
    return Path(root) / "sky130A"


@pytest.fixture(scope="module")
def scope(kit):
    parameters = {}
    for name in SCOPE_FILES:
        parameters.update(read_parameters((kit / name).read_text(), name))
    return parameters


def kit_model(kit, scope, name):
    path = kit / "libs.ref/sky130_fd_pr/spice" / f"{name}.model.spice"
    text = path.read_text()
    return read_subcircuit(text, name, str(path)), {**scope, **read_parameters(text, str(path))}


def per_root_ff(sigma, nominal):
    return sigma / nominal * 100 * math.sqrt(nominal * 1e15)


def test_kit_parameter_files_read(scope):
    assert float(scope["camimc"]) == pytest.approx(2.00e-15), f"camimc read as {scope['camimc']}"
    assert float(scope["tol_m3"]) == 0, f"tol_m3 read as {scope['tol_m3']}"
    assert float(scope["m3_dw"]) == pytest.approx(-0.025e-6), f"m3_dw read as {scope['m3_dw']}"


def test_vpp_subcircuit_reads(kit, scope):
    subcircuit, _ = kit_model(kit, scope, VPP)
    names = [element[0] for element in subcircuit.elements]
    assert subcircuit.ports == ("c0", "c1", "b"), f"vpp ports {subcircuit.ports}"
    assert subcircuit.parameters["mult"] == "1.0", "vpp: mult before the continuation lines"
    assert subcircuit.parameters["nmcon"] == "42.0", "vpp: last continuation line"
    assert len(names) == 14 and "cli2b" in names, f"vpp elements {names}"


def test_vpp_figures(kit, scope):
    subcircuit, names = kit_model(kit, scope, VPP)
    got = hand_capacitance(subcircuit, names, {"mult": 1})
    device = 10.694e-15 * 0.00731 * math.sqrt(0.350778)
    use = device * math.sqrt(sum(ratio ** 2 for ratio in VPP_RATIOS))
    assert got.nominal_f == pytest.approx(10.694e-15, rel=1e-3), f"vpp nominal {got.nominal_f}"
    assert got.sigma_device_f == pytest.approx(device, rel=1e-3), f"vpp device sigma {got.sigma_device_f}"
    assert got.sigma_use_f == pytest.approx(use, rel=1e-3), f"vpp use sigma {got.sigma_use_f}"
    figure = per_root_ff(got.sigma_device_f, got.nominal_f)
    assert figure == pytest.approx(1.416, rel=1e-3), f"vpp device figure {figure} %·sqrt(fF)"


def test_mim_figures(kit, scope):
    subcircuit, names = kit_model(kit, scope, MIM)
    got = hand_capacitance(subcircuit, names, {"w": 2, "l": 2, "mf": 1})
    side = 2 - 0.025
    nominal = 2.00e-15 * side * side + 0.19e-15 * 2 * (side + side)
    assert got.nominal_f == pytest.approx(nominal, rel=1e-3), f"mim nominal {got.nominal_f}"
    assert got.sigma_device_f == pytest.approx(nominal * 0.028 / side, rel=1e-3), \
        f"mim device sigma {got.sigma_device_f}"
    assert got.sigma_use_f == pytest.approx(got.sigma_device_f, rel=1e-9), "mim: one use only"
    figure = per_root_ff(got.sigma_device_f, got.nominal_f)
    assert figure == pytest.approx(100 * 0.028 / side * math.sqrt(nominal * 1e15), rel=1e-3), \
        f"mim device figure {figure} %·sqrt(fF)"


# ------------------------------------------------------------------
# Parameter reader
# ------------------------------------------------------------------
def test_suffixes_continuation_and_comments():
    got = read_parameters(*case("spice_params.spice"))
    numbers = {"plain": 1.5e-6, "big": 2e6, "tiny": 3e-15, "last": -2.5e-8}
    for name, value in numbers.items():
        assert float(got[name]) == pytest.approx(value, rel=1e-12), f"{name} read as {got.get(name)}"
    assert got["ratio"] == "2 * plain" and got["braced"] == "big/2", f"expressions read as {got}"
    assert "hidden" not in got, "a subcircuit .param is not top-level"


def test_unread_assignment_names_its_line():
    with pytest.raises(SizingError, match=r"spice_bad_assignment\.spice:4:"):
        read_parameters(*case("spice_bad_assignment.spice"))


def test_missing_subcircuit_and_ends():
    text, source = case("spice_faults.spice")
    with pytest.raises(SizingError, match="no subcircuit nocap"):
        read_subcircuit(text, "nocap", source)
    with pytest.raises(SizingError, match="no_ends has no .ends"):
        read_subcircuit(text, "no_ends", source)
    with pytest.raises(SizingError, match=r"spice_faults\.spice:18: cannot read value"):
        read_subcircuit(text, "bad_element", source)


# ------------------------------------------------------------------
# Hand capacitance
# ------------------------------------------------------------------
def test_two_uses_draw_apart():
    subcircuit = case_subcircuit("spice_two_uses.spice", "TWO_USES")
    got = hand_capacitance(subcircuit, {})
    assert got.nominal_f == pytest.approx(2e-15), f"two uses nominal {got.nominal_f}"
    assert got.sigma_device_f == pytest.approx(2e-17), f"two uses device sigma {got.sigma_device_f}"
    assert got.sigma_use_f == pytest.approx(got.sigma_device_f / math.sqrt(2)), \
        f"two uses use sigma {got.sigma_use_f}"

    quarter = hand_capacitance(subcircuit, {}, {"mult": 4})
    assert quarter.sigma_device_f == pytest.approx(1e-17), f"mult = 4 device sigma {quarter.sigma_device_f}"
    off = hand_capacitance(subcircuit, {}, switches={"MC_MM_SWITCH": 0})
    assert off.sigma_device_f == 0 and off.sigma_use_f == 0, "switch off leaves a sigma"


def test_third_port_left_out():
    subcircuit = case_subcircuit("spice_third_port.spice", "third_port")
    for terminals in (("c0", "c1"), ("c1", "c0")):
        got = hand_capacitance(subcircuit, {}, terminals=terminals)
        assert got.nominal_f == pytest.approx(4e-15), f"{terminals}: nominal {got.nominal_f}"
        assert got.sigma_device_f == pytest.approx(4e-17), f"{terminals}: device sigma {got.sigma_device_f}"
        assert got.sigma_use_f == pytest.approx(4e-17), f"{terminals}: use sigma {got.sigma_use_f}"
    shield = hand_capacitance(subcircuit, {}, terminals=("c0", "b"))
    assert shield.nominal_f == pytest.approx(7e-15), f"c0 to b nominal {shield.nominal_f}"


@pytest.mark.parametrize("name, message", [
    ("undefined_name", "parameter cnowhere used in element c1 is not defined"),
    ("garbled",        "parameter cbad: '2\\*\\(1f\\+' ends early"),
    ("infinite",       "element c1 = '1f/czero' is not a finite number"),
    ("circular",       "parameter cloop refers to itself"),
])
def test_faults_fail(name, message):
    subcircuit = case_subcircuit("spice_faults.spice", name)
    with pytest.raises(SizingError, match=message):
        hand_capacitance(subcircuit, {})


def test_terminal_faults_fail():
    subcircuit = case_subcircuit("spice_third_port.spice", "third_port")
    with pytest.raises(SizingError, match="no terminal c9"):
        hand_capacitance(subcircuit, {}, terminals=("c0", "c9"))
    with pytest.raises(SizingError, match="joined by resistors"):
        hand_capacitance(subcircuit, {}, terminals=("c0", "n0"))
