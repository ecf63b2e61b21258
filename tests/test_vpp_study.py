# ------------------------------------------------------------------
# test_vpp_study.py    netlist reader and run of the vpp study
# ------------------------------------------------------------------
import re

import pytest

from tallysar.studies import vpp_extraction
from tallysar.studies.vpp_extraction import StudyError, read_netlist

HEADER = "* vpp_study, extracted by Magic\n.subckt vpp_study c0 c1 b\n"
FOOTER = ".ends vpp_study\n"

GOOD = HEADER + """\
Cw0 b_ c0 3.4e-15
Cw1 b_ c1 3.0e-17
Cw2 c0 c1 1.2e-14
Cw3 c1 c0 2.5f
Cw4 c0 b 0.1f
Rfloat0 b_ 0 1e15
""" + FOOTER


def written(tmp_path, text, name="vpp_study.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------
def test_good_netlist_sums_each_pair(tmp_path):
    extracted = read_netlist(written(tmp_path, GOOD))
    sums = extracted.sums
    assert sums["c0_c1"] == pytest.approx(14.5e-15)
    assert sums["c0_substrate"] == pytest.approx(3.4e-15)
    assert sums["c1_substrate"] == pytest.approx(3.0e-17)
    assert sums["c0_b"] == pytest.approx(0.1e-15)
    assert sums["c1_b"] == 0
    assert extracted.substrate == ("b_",)
    assert extracted.capacitors == 5


def test_untied_substrate_with_both_resistors(tmp_path):
    text = HEADER + ("Cw0 c0 c1 10f\nCw1 c0 untied_substrate 2f\n"
                     "Rfloat0 untied_substrate 0 1e15\nRsubstrate untied_substrate 0 1m\n") + FOOTER
    extracted = read_netlist(written(tmp_path, text))
    assert extracted.substrate == ("untied_substrate",)
    assert extracted.sums["c0_substrate"] == pytest.approx(2e-15)


@pytest.mark.parametrize("first, second", [("3.0f", "0.5f"), ("0.5f", "3.0f")])
def test_unequal_shields_stay_on_their_nets(tmp_path, first, second):
    text = HEADER + f"Cw0 c0 c1 10f\nCw1 c0 b_ {first}\nCw2 b_ c1 {second}\nRfloat0 b_ 0 1e15\n" + FOOTER
    sums = read_netlist(written(tmp_path, text)).sums
    assert sums["c0_substrate"] == pytest.approx(float(first[:-1]) * 1e-15)
    assert sums["c1_substrate"] == pytest.approx(float(second[:-1]) * 1e-15)


BAD = {
    "cap_vpp":     (HEADER + "Cw0 c0 c1 10f\nX0 c0 c1 b sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1\n" + FOOTER,
                    "cap_vpp device"),
    "garbled":     (HEADER + "Cw0 c0 c1 1.2x4f\n" + FOOTER, "not a number"),
    "missing_c1":  ("* vpp_study, extracted by Magic\n.subckt vpp_study c0 b\nCw0 c0 b 3f\n" + FOOTER,
                    "expected c0 c1 b"),
    "mosfet":      (HEADER + "Cw0 c0 c1 10f\nM0 c0 c1 b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" + FOOTER,
                    "a device"),
    "kit_cap":     (HEADER + "C0 c0 c1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n" + FOOTER, "with a model"),
    "resistor":    (HEADER + "Cw0 c0 c1 10f\nR0 c0 c1 5\n" + FOOTER, "not read"),
    "ground":      (HEADER + "Cw0 c0 c1 10f\nCw1 c0 0 1f\n" + FOOTER, "not a pair"),
    "continued":   (HEADER + "Cw0 c0 c1\n+ 10f\n" + FOOTER, "not read"),
    "no_c0_c1":    (HEADER + "Cw0 c0 b 3f\n" + FOOTER, "no capacitor between c0 and c1"),
    "no_ends":     (HEADER + "Cw0 c0 c1 10f\n", "has no .ends"),
    "no_subckt":   ("* vpp_study, extracted by Magic\n", "no subcircuit vpp_study"),
    "other_cell":  (HEADER.replace("vpp_study c0", "other c0") + "Cw0 c0 c1 10f\n" + FOOTER, "not read"),
    "twice":       (GOOD + GOOD.split("\n", 1)[1], "defined twice"),
    "tied_port":   (HEADER + "Cw0 c0 c1 10f\nRsubstrate c0 0 1m\n" + FOOTER, "port c0 is tied"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_netlist_fails(tmp_path, case):
    text, message = BAD[case]
    with pytest.raises(StudyError, match=re.escape(message)):
        read_netlist(written(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        read_netlist(tmp_path / "absent.spice")


# ------------------------------------------------------------------
# Kit model and the whole study
# ------------------------------------------------------------------
def test_model_reads_the_kit_file():
    model = vpp_extraction.model_values()
    assert model.ctot_ff == pytest.approx(10.694)
    assert model.shield_ff == pytest.approx(1.840)


def test_study_end_to_end(tmp_path, capsys):
    import klayout.db as db

    assert vpp_extraction.main(["--out", str(tmp_path)]) == 0
    values = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    extracted, model = float(values["c0_c1_ff"]), float(values["model_ff"])
    assert model == pytest.approx(10.694)
    assert float(values["error_pct"]) == pytest.approx(100 * (extracted / model - 1), abs=1e-3)
    assert values["removed_layers"] == "82/64"
    assert values["label_b"].startswith("SUB on 64/59")

    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "vpp_study.gds"))
    assert [cell.name for cell in layout.each_cell()] == ["vpp_study"]
    assert layout.find_layer(82, 64) is None or layout.top_cell().shapes(layout.find_layer(82, 64)).is_empty()
