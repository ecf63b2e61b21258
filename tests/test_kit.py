# ------------------------------------------------------------------
# test_kit.py    kit names and the loader of device models
# ------------------------------------------------------------------
import re

import pytest

from tallysar.errors import KitError
from tallysar import kit
from tallysar.kit import device_models, require_kit

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def included(lines):
    return [re.search(r'"([^"]+)"', line).group(1).rsplit("/", 1)[-1]
            for line in lines if line.startswith(".include")]


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_loader_takes_the_process_files_of_the_named_devices(process):
    names = included(device_models("sky130", process, [NFET, PFET]))
    models = [n for n in names if n.startswith((NFET + "__", PFET + "__"))]
    assert any(n.startswith(f"{NFET}__{process}.") for n in models), f"nfet {process} model: {models}"
    assert any(n.startswith(f"{PFET}__{process}.") for n in models), f"pfet {process} model: {models}"
    assert f"{NFET}__mismatch.corner.spice" in models and f"{PFET}__mismatch.corner.spice" in models
    others = {"tt", "ss", "ff", "sf", "fs"} - {process}
    assert not any(n.split("__")[1].split(".")[0] in others for n in models), models
    assert "nonfet.spice" in names and "lod.spice" in names, "parameter files of the section"


def test_loader_leaves_out_other_devices():
    lines = device_models("sky130", "tt", [NFET])
    names = included(lines)
    assert not any(n.startswith(PFET + "__tt") for n in names), "no pfet model when only the nfet is named"
    assert not any(".pm3." in n and not n.startswith(NFET + "__") for n in names), names
    assert ".option scale=1.0u" in lines, "the library's scale option"


@pytest.mark.parametrize("process, models, message", [
    ("tt", ["nokit"], r"nokit: no model file in section tt"),
    ("xx", [NFET], r"process: 'xx' is not a corner of sky130"),
])
def test_loader_refuses_an_unknown_name(process, models, message):
    with pytest.raises(KitError, match=message):
        device_models("sky130", process, models)


def test_loader_refuses_a_library_without_the_section(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* library without models\n.lib ss\n.endl ss\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no section tt"):
        device_models("sky130", "tt", [NFET])


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="'nokit' is not supported"):
        require_kit("nokit")


# ------------------------------------------------------------------
# Corner factor of the metal-finger device
# ------------------------------------------------------------------
@pytest.mark.parametrize("cap,res,factor", [("nominal", None, 1.0), ("", "nominal", 1.0), ("typ", "typ", 1.0),
                                            ("low", "low", 0.775), ("high", "high", 1.225),
                                            ("low", "high", 0.775), ("high", "low", 1.225)])
def test_finger_factor_is_read_from_the_kit(cap, res, factor):
    value, path = kit.finger_cap_factor("sky130", cap, res)
    assert value == pytest.approx(factor, abs=1e-9)
    assert path.parent.name == "r+c"


def test_finger_factor_of_a_kit_that_does_not_exist():
    with pytest.raises(KitError, match="'nokit' is not supported"):
        kit.finger_cap_factor("nokit", "high", "high")


def test_finger_factor_of_an_unknown_setting():
    with pytest.raises(KitError, match="cap: 'highest' is not a setting"):
        kit.finger_cap_factor("sky130", "highest", "high")


def test_finger_factor_of_a_garbled_kit_file(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "r+c"
    folder.mkdir(parents=True)
    (folder / "res_high__cap_high__lin.spice").write_text(
        ".param\n+ sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1__cor = 1.2x5\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="is not a number"):
        kit.finger_cap_factor("sky130", "high", "high")


def test_finger_factor_missing_from_the_kit_file(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "r+c"
    folder.mkdir(parents=True)
    (folder / "res_low__cap_low__lin.spice").write_text(".param\n+ other__cor = 1.0\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="given 0 times"):
        kit.finger_cap_factor("sky130", "low", "low")
