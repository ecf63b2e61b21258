# ------------------------------------------------------------------
# connectivity.py    nets of the labelled ports of a drawn cell
# ------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from tallysar.errors import TallysarError
from tallysar.layout import tech

# Conductors from the substrate tap up, and the cuts that join them
CONDUCTORS = ("tap", "poly", "li", "met1", "met2", "met3", "met4")
JOINS = (("tap", "licon", "li"), ("poly", "licon", "li"), ("li", "mcon", "met1"),
         ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"))

# Layers that would make a device of a metal-only cell
DEVICE_LAYERS = ("diff", "nwell", "vpp")


class ConnectivityError(TallysarError):
    """A layout whose labelled ports do not form one net each."""


@dataclass(frozen=True)
class PortNets:
    ports:    tuple[str, ...]
    nets:     dict             # port: net ids of its labels
    shorted:  list             # (port, port) pairs on one net
    opened:   list             # ports whose labels lie on more than one net
    missing:  list             # ports without a label
    stray:    list             # labels that name no port
    devices:  dict             # device layer: drawn area in um2

    @property
    def own_nets(self) -> set[str]:
        """Ports whose labels lie on one net that holds no other port."""
        bad = {p for pair in self.shorted for p in pair} | set(self.opened) | set(self.missing)
        return {port for port in self.ports if port not in bad}

    @property
    def matched(self) -> int:
        return len(self.own_nets)


def port_nets(gds: str | Path, cell: str, ports: list[str]) -> PortNets:
    """The net of every port label of CELL, found by klayout's net extraction."""
    path = Path(gds)
    if not path.is_file():
        raise ConnectivityError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ConnectivityError(f"{path}: cannot read ({error})") from None
    if not layout.has_cell(cell):
        raise ConnectivityError(f"{path}: no cell {cell}")
    top = layout.cell(cell)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = dict.fromkeys(CONDUCTORS + tuple(cut for _, cut, _ in JOINS))
    regions = {name: l2n.make_layer(layout.layer(*tech.layer(name)), name) for name in names}
    for name in CONDUCTORS:
        l2n.connect(regions[name])
    for lower, cut, upper in JOINS:
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.extract_netlist()

    labels = []
    for name in CONDUCTORS:
        if name not in tech.MAP_NAMES:
            continue
        index = layout.find_layer(*tech.label_layer(name))
        if index is None:
            continue
        for shape in top.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                labels.append((name, text.string, db.Point(text.x, text.y)))

    nets: dict[str, set] = {}
    stray = []
    for name, string, point in labels:
        if string not in ports:
            stray.append(string)
            continue
        net = l2n.probe_net(regions[name], point)
        nets.setdefault(string, set()).add(None if net is None else net.cluster_id)

    owners: dict = {}
    for port, ids in nets.items():
        for net in ids:
            owners.setdefault(net, []).append(port)
    shorted = sorted({tuple(sorted(group[:2])) for net, group in owners.items() if net is not None and len(group) > 1})
    opened = sorted(port for port, ids in nets.items() if len(ids) > 1 or None in ids)
    missing = [port for port in ports if port not in nets]

    devices = {}
    for name in DEVICE_LAYERS:
        index = layout.find_layer(*tech.layer(name))
        if index is not None:
            area = db.Region(top.begin_shapes_rec(index)).area() * tech.DBU**2
            if area:
                devices[name] = area
    return PortNets(tuple(ports), {p: sorted(map(str, ids)) for p, ids in nets.items()}, shorted, opened,
                    missing, sorted(set(stray)), devices)
