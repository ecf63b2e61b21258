# ------------------------------------------------------------------
# sar10_cu_array.py    layout of the half-unit test array
# ------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from tallysar.cells import sar10_cu_array as cell
from tallysar.layout import primitives as pr
from tallysar.layout.primitives import Canvas
from tallysar.layout.unit_cap import draw_unit
from tallysar.sizing.unit_cap import Geometry

# ------------------------------------------------------------------
# Spacings (nm)
# ------------------------------------------------------------------
SHIELD_MARGIN = 500      # shields past the outermost dummy
RING_CLEAR    = 600      # lower shield to the tap ring
CONTACT_INSET = 300      # lower shield contacts inside its edge
CONTACT_PITCH = 2000     # between lower shield contacts along an edge
TIE_PITCH     = 4000     # between upper shield ties along the ring


def draw(g: Geometry) -> db.Layout:
    canvas = Canvas(cell.CELL)
    px, py = g.pitch
    count = cell.SIDE + 2 * cell.RING

    # units and their labels
    for row in range(count):
        for column in range(count):
            inside = all(cell.RING <= v < cell.RING + cell.SIDE for v in (row, column))
            terminals = draw_unit(canvas, g, column * px, row * py, dummy=not inside)
            if inside:
                k = (row - cell.RING) * cell.SIDE + (column - cell.RING)
                for net, pin in ((f"top{k}", terminals.top_pin), (f"bot{k}", terminals.bottom_pin)):
                    canvas.label(g.exit_layer, net, pin.center().x, pin.center().y, pin)

    # shields
    x2 = count * px - g.gap
    y2 = count * py - g.gap
    low = db.Box(-SHIELD_MARGIN, -SHIELD_MARGIN, x2 + SHIELD_MARGIN, y2 + SHIELD_MARGIN)
    canvas.box(g.shield_below, low.left, low.bottom, low.right, low.top)

    # tap ring on vss around the lower shield
    ring = low.enlarged(RING_CLEAR + pr.TAP_WIDTH, RING_CLEAR + pr.TAP_WIDTH)
    pr.guard_ring(canvas, "ptap", ring.left, ring.bottom, ring.right, ring.top)
    half = pr.TAP_WIDTH // 2

    # lower shield to the ring through poly contacts and li
    for y in range(low.bottom + CONTACT_PITCH // 2, low.top - CONTACT_INSET, CONTACT_PITCH):
        for x, edge in ((low.left + CONTACT_INSET, ring.left + half), (low.right - CONTACT_INSET, ring.right - half)):
            pr.poly_contact(canvas, x, y)
            canvas.box("li", min(x, edge), y - pr.LICON // 2, max(x, edge), y + pr.LICON // 2)

    # upper shield over the ring, tied down to its met1
    canvas.box(g.shield_above, ring.left, ring.bottom, ring.right, ring.top)
    for y in range(ring.bottom + TIE_PITCH // 2, ring.top - TIE_PITCH // 4, TIE_PITCH):
        for x in (ring.left + half, ring.right - half):
            pr.via_stack(canvas, x, y, "met1", g.shield_above)

    canvas.label("met1", "vss", ring.center().x, ring.bottom + half,
                 db.Box(ring.center().x - 1000, ring.bottom, ring.center().x + 1000, ring.bottom + pr.TAP_WIDTH))
    pr.merge_layers(canvas)
    return canvas.layout


def write_gds(g: Geometry, path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    draw(g).write(str(path))
