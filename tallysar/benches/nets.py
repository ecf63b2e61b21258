# ------------------------------------------------------------------
# nets.py    port nets of a metal-only cell, standing in for LVS
# ------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from tallysar.benches.unit_cap import logical_lines
from tallysar.cells import sar10_cu_array
from tallysar.errors import TallysarError
from tallysar.layout.connectivity import port_nets

ROOT  = Path(__file__).resolve().parents[2]
CELLS = {sar10_cu_array.CELL: sar10_cu_array.PORTS}


def extracted_nodes(text: str, cell: str) -> tuple[list[str], set[str]]:
    """(ports, nodes that an element touches) of CELL in an extracted netlist."""
    ports, nodes, inside, found = [], set(), False, False
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) >= 2 and words[1] == cell:
            if found:
                raise TallysarError(f"netlist line {number}: {cell} is defined twice")
            ports, inside, found = words[2:], True, True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if len(words) < 3:
                raise TallysarError(f"netlist line {number}: not read: {line.strip()!r}")
            nodes.update(words[1:3])
    if not found or inside:
        raise TallysarError(f"netlist: no complete subcircuit {cell}")
    return ports, nodes


def figures(gds: Path, cell: str, netlist: str | None = None) -> tuple[dict, list[str]]:
    """Counts of the cell's port nets in the layout and its extraction, and a line for every fault."""
    if cell not in CELLS:
        raise TallysarError(f"cell {cell}: not a metal-only cell ({', '.join(CELLS)})")
    ports = CELLS[cell]
    found = port_nets(gds, cell, ports)
    extracted = set(ports)
    faults = []
    if netlist is not None:
        listed, nodes = extracted_nodes(netlist, cell)
        if listed != ports:
            faults.append(f"the extracted {cell} lists other ports than its schematic")
        extracted = set(listed) & nodes
        faults += [f"port {p} touches no extracted element" for p in ports if p not in extracted]
    faults += ([f"ports {a} and {b} are one net" for a, b in found.shorted]
              + [f"port {p} lies on more than one net" for p in found.opened]
              + [f"port {p} has no label" for p in found.missing]
              + [f"label {s} names no port" for s in found.stray]
              + [f"{layer} drawn ({area:.3f} um2), which makes a device" for layer, area in found.devices.items()])
    values = {"ports": len(ports), "ports_matched": len(found.own_nets & extracted),
              "stray_labels": len(found.stray), "device_layers": len(found.devices)}
    return values, faults


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m tallysar.benches.nets",
                                     description="port nets of a metal-only cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", help="layout (default build/gds/CELL.gds)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default SIGNOFF_NETLIST)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    gds = Path(args.gds) if args.gds else ROOT / "build" / "gds" / f"{args.cell}.gds"
    if not args.netlist:
        print("nets: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        text = Path(args.netlist).read_text(errors="replace")
    except OSError as error:
        print(f"nets: {args.netlist}: cannot read ({error.strerror})", file=sys.stderr)
        return 1
    try:
        values, faults = figures(gds, args.cell, text)
    except TallysarError as error:
        print(f"nets: {error}", file=sys.stderr)
        return 1
    for fault in faults[:20]:
        print(f"nets: {fault}", file=sys.stderr)
    print("\n".join(f"{name} = {value}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
