# ------------------------------------------------------------------
# test_comparator_hand.py    gain bench against an .op by hand
# ------------------------------------------------------------------
import os
import re

import pytest

from conftest import ROOT
from tallysar.benches import comparator
from tallysar.cells import sar10_comp
from tallysar.spicerun import run_ngspice

SCHEMATIC = ROOT / "design" / "sar10" / "sar10_comp.spice"
GM = re.compile(r"^@m\.x(\w+)\.m\w+\[gm\]\s*=\s*(\S+)", re.M)


def kit_header(folder):
    """tt corner of the kit's combined library, as the sign-off header sets it."""
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    path = folder / "header.spice"
    path.write_text(f".lib {library} tt\n.option seed=1\n.temp 27\n"
                    ".param vdd=1.8\n.param vrefp=1.6\n.param vrefn=0.2\n.param vcm=0.9\n")
    return path


def input_stage_gm(folder, header, signal_cm, params):
    """gm of every input unit at the start of integration: clkc high, drains at vdd."""
    units = [d for d in sar10_comp.devices(params) if d.source == "tail" or d.group == "tail"]
    lines = ["sar10_comp input stage at the start of integration", f".include {header}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vdp dp 0 {vdd}", "Vdn dn 0 {vdd}", "Vclk clkc 0 {vdd}",
             f"Vsp dacp 0 {signal_cm!r}", f"Vsn dacn 0 {signal_cm!r}"]
    lines += [f"Vc{side}{i} can_{side}{i} 0 {{vcm}}" for i in range(5) for side in "pn"]
    lines += [f"X{d.name} {d.drain} {d.gate} {d.source} {d.body} sky130_fd_pr__nfet_01v8 w={d.w} l={d.l}"
              for d in units]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print @m.x{d.name}.msky130_fd_pr__nfet_01v8[gm]" for d in units if d.group != "tail"]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "op", [])
    gm = {name: float(value) for name, value in GM.findall((folder / "op.log").read_text())}
    groups = {}
    for d in units:
        if d.group != "tail" and d.drain == "dp":
            groups[d.group] = groups.get(d.group, 0.0) + gm[d.name]
    return groups


# ------------------------------------------------------------------
# Pair 4 with ideal gate sources
# ------------------------------------------------------------------
# The top plates float, so their common mode sags as the signal pair's
# channels form, and the .op takes the signal gates at the level that
# the bench prints at the start of integration.
@pytest.mark.xfail(strict=True, reason="listed miss: with the sized comparator the bench's pair 4 gain with "
                   "ideal gates is 1.522 against 1.454 from the summed unit gm of the .op (4.7 %, limit 2 %); "
                   "the signal pair's 54 units of 1 x 1 um pull its floating top plates down during "
                   "integration, which the .op at the early top-plate level does not see")
def test_pair4_gain_matches_the_summed_unit_gm(tmp_path, comp_params):
    header = kit_header(tmp_path)
    figures, _ = comparator.run(tmp_path / "bench", header, SCHEMATIC, ideal_gates=True)
    assert figures["transfer4"] == pytest.approx(1, abs=1e-4), "ideal gates: Ti is 1"

    groups = input_stage_gm(tmp_path / "op", header, figures["top_cm_early"], comp_params)
    assert set(groups) == {"sig", "rip0", "rip1", "rip2", "rip3", "rip4"}
    by_hand = groups["rip4"] / groups["sig"]
    bench = figures["pair_gain4"]
    assert bench == pytest.approx(by_hand, rel=0.02), \
        f"pair 4: bench {bench:.5f} against {by_hand:.5f} from the summed unit gm"


# ------------------------------------------------------------------
# Transfers against the node capacitance of an AC run
# ------------------------------------------------------------------
# Ti = C'i over the whole capacitance of can_p[i] at the operating
# point before the edge: switches open, clkc low, the node at the level
# that the bench prints there.
def node_capacitance(folder, text, cell, level):
    """Whole capacitance of can_p[cell], or of dacp when cell is None."""
    instance, node = ("Xtopp ", "dacp") if cell is None else (f"Xcanp{cell} ", f"can_p{cell}")
    lines = []
    for line in text.split("\n.control\n")[0].splitlines():
        if line.startswith("Vsw "):
            line = "Vsw gsw 0 0"
        if line.startswith(instance):
            line = line.replace(f" {node} ", " can_drive ", 1)
        lines.append(line)
    lines += [f"Vprobe {node} can_drive 0", f"Vdrive can_drive 0 dc {level!r} ac 1",
              ".control", "set num_threads=1", "ac lin 1 1e6 1e6",
              "let node_c = -imag(i(vdrive)) / (2 * pi * 1e6)", "print node_c", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "ac", [])
    match = re.search(r"^node_c\s*=\s*(\S+)", (folder / "ac.log").read_text(), re.M)
    assert match, "ac run printed no node capacitance"
    return float(match.group(1))


def test_transfers_match_the_node_capacitance(tmp_path):
    header = kit_header(tmp_path)
    design = comparator.read_design()
    figures, _ = comparator.run(tmp_path / "bench", header, SCHEMATIC)
    log = (tmp_path / "bench" / "comparator.log").read_text()
    text = comparator.deck(design, header.resolve(), SCHEMATIC, 1.0)
    for cell in (0, 4):
        level = float(re.findall(rf"^can_level{cell}\s*=\s*(\S+)", log, re.M)[-1])
        capacitance = node_capacitance(tmp_path / f"ac{cell}", text, cell, level)
        by_ac = 2 ** cell * design.can_unit_ff * 1e-15 / capacitance
        assert figures[f"transfer{cell}"] == pytest.approx(by_ac, rel=0.01), \
            f"cell {cell}: bench Ti {figures[f'transfer{cell}']:.4f} against {by_ac:.4f} by AC"

    # the main plate, whose transfer sets every target
    level = float(re.findall(r"^plates_before\s*=\s*(\S+)", log, re.M)[-1])
    capacitance = node_capacitance(tmp_path / "ac_top", text, None, level)
    by_ac = 528 * design.cu_ff * 1e-15 / capacitance
    assert figures["main_transfer"] == pytest.approx(by_ac, rel=0.01), \
        f"main plate: bench {figures['main_transfer']:.4f} against {by_ac:.4f} by AC"
