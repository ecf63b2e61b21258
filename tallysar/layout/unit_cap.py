# ------------------------------------------------------------------
# unit_cap.py    metal-finger half unit drawn on klayout.db
# ------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from tallysar.layout import primitives as pr
from tallysar.layout import tech
from tallysar.layout.primitives import Canvas
from tallysar.sizing.unit_cap import CUTS, ORDER, Geometry, end_enclosure


# drawn cut between two layers
CUT_LAYERS = {("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}


@dataclass(frozen=True)
class Terminals:
    """Where a drawn unit's plates can be labelled or joined, in nm."""
    top_pin:    db.Box          # stub beyond the frame, on the exit layer
    bottom_pin: db.Box          # left end of the bottom bus, on the exit layer


def _cut_row(canvas: Canvas, lower: str, upper: str, x1: int, x2: int, y_centre: int) -> None:
    """Cuts between two layers along a bus from x1 to x2."""
    size_rule, low_rule, high_rule = CUTS[(lower, upper)]
    size = tech.nm(size_rule)
    end = max(end_enclosure(low_rule), end_enclosure(high_rule))
    gap = tech.nm(size_rule.replace("_size", "_space"))
    name = CUT_LAYERS[(lower, upper)]
    for x in pr.cut_starts(x1 + end, x2 - end, size, gap):
        canvas.box(name, x, y_centre - size // 2, x + size, y_centre + size // 2)


def _tie_up(canvas: Canvas, g: Geometry, x: int, y: int) -> None:
    """Cuts and pads from the exit layer up to the upper shield, centred on (x, y)."""
    layers = ORDER[ORDER.index(g.exit_layer):ORDER.index(g.shield_above) + 1]
    for lower, upper in zip(layers, layers[1:]):
        size_rule, _, high_rule = CUTS[(lower, upper)]
        size = tech.nm(size_rule)
        name = CUT_LAYERS[(lower, upper)]
        canvas.box(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        if upper != g.shield_above:
            across = pr.even(size + 2 * tech.nm(high_rule))
            along = pr.even(pr.length_for_area(pr.AREAS[upper], across))
            canvas.box(upper, x - along // 2, y - across // 2, x + along // 2, y + across // 2)


def draw_unit(canvas: Canvas, g: Geometry, x0: int, y0: int, dummy: bool = False) -> Terminals:
    """One half unit with its lower left corner at (x0, y0).

    A dummy has its top plate joined to its bottom plate through the
    frame strip and tied up to the upper shield, so that it looks the same
    from outside as a live unit.
    """
    w, s, bus = g.width, g.space, g.bus
    pitch = w + s
    x_size, y_size = g.x_size, g.y_size
    top_bus_low = bus + 2 * s + g.length
    strip_low = top_bus_low + bus + s
    centre = x_size // 2

    def box(layer, x1, y1, x2, y2):
        canvas.box(layer, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    for layer in g.stack:
        # bottom plate: bus, outer fingers, inner fingers
        box(layer, 0, 0, x_size, bus)
        box(layer, 0, 0, w, y_size)
        box(layer, x_size - w, 0, x_size, y_size)
        for k in range(2, g.combs - 1, 2):
            box(layer, k * pitch, bus, k * pitch + w, bus + s + g.length)

        # top plate: fingers and bus
        for k in range(1, g.combs, 2):
            box(layer, k * pitch, bus + s, k * pitch + w, top_bus_low)
        box(layer, pitch, top_bus_low, x_size - pitch, top_bus_low + bus)

        # frame strip, split for the stub on the exit layer of a live unit
        if layer == g.exit_layer and not dummy:
            box(layer, 0, strip_low, centre - w // 2 - s, y_size)
            box(layer, centre + w // 2 + s, strip_low, x_size, y_size)
        else:
            box(layer, 0, strip_low, x_size, y_size)
    box(g.exit_layer, centre - w // 2, top_bus_low + bus, centre + w // 2, y_size + g.exit)

    # cuts between the stack's layers in both buses
    for lower, upper in zip(g.stack, g.stack[1:]):
        _cut_row(canvas, lower, upper, x0, x0 + x_size, y0 + bus // 2)
        _cut_row(canvas, lower, upper, x0 + pitch, x0 + x_size - pitch, y0 + top_bus_low + bus // 2)

    if dummy:
        _tie_up(canvas, g, x0 + centre, y0 + bus // 2)

    return Terminals(db.Box(x0 + centre - w // 2, y0 + y_size, x0 + centre + w // 2, y0 + y_size + g.exit),
                     db.Box(x0, y0, x0 + w, y0 + bus))
