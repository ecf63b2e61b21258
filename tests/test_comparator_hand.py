# ------------------------------------------------------------------
# test_comparator_hand.py    gain bench against an .op by hand
# ------------------------------------------------------------------
import os
import re

import pytest

from conftest import COMP_PARAMS, ROOT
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


def input_stage_gm(folder, header, signal_cm):
    """gm of every input unit at the start of integration: clkc high, drains at vdd."""
    params = sar10_comp.load_params(COMP_PARAMS)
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
def test_pair4_gain_matches_the_summed_unit_gm(tmp_path):
    header = kit_header(tmp_path)
    lines, _ = comparator.run(tmp_path / "bench", header, SCHEMATIC, ideal_gates=True)
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["transfer4"]) == pytest.approx(1, abs=1e-4), "ideal gates: Ti is 1"

    groups = input_stage_gm(tmp_path / "op", header, float(figures["top_cm_early"]))
    assert set(groups) == {"sig", "rip0", "rip1", "rip2", "rip3", "rip4"}
    by_hand = groups["rip4"] / groups["sig"]
    bench = float(figures["pair_gain4"])
    assert bench == pytest.approx(by_hand, rel=0.02), \
        f"pair 4: bench {bench:.5f} against {by_hand:.5f} from the summed unit gm"
