# ------------------------------------------------------------------
# primitives.py    transistors, contacts, taps and rings on klayout.db
# ------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from tallysar.errors import ParameterError
from tallysar.layout import tech
from tallysar.layout.tech import nm

GRID = nm("grid")


# ------------------------------------------------------------------
# Derived dimensions (nm)
# ------------------------------------------------------------------
LICON      = nm("licon_size")
LICON_GAP  = nm("licon_space")
MCON       = nm("mcon_size")
MCON_GAP   = nm("mcon_space")
VIA        = nm("via_size")
VIA_GAP    = nm("via_space")
VIA2       = nm("via2_size")
VIA3       = nm("via3_size")

# diffusion column of a source or drain
DIFF_END     = nm("licon_gate_space") + LICON + nm("licon_diff_enclosure")
SD_MIN       = LICON + 2 * nm("licon_gate_space")
GATE_PAD     = LICON + 2 * nm("licon_poly_enclosure")
STRIP_M1     = MCON + 2 * nm("m1_mcon_enclosure_end")          # source/drain met1 width
STUB_M1      = VIA + 2 * nm("m1_via_enclosure")                # gate met1 width
TRACK_M2     = VIA2 + 2 * nm("m2_via2_enclosure")              # met2 track width
TRUNK_M3     = VIA2 + 2 * nm("m3_via2_enclosure")              # met3 trunk width
PAD_M4       = VIA3 + 2 * nm("m4_via3_enclosure")              # met4 pad width
VIA_END      = VIA // 2 + nm("m1_via_enclosure_end")           # met1 past a via centre
VIA2_END     = VIA2 // 2 + nm("m2_via2_enclosure_end")         # met2 past a via2 centre
TRUNK_END    = VIA2 // 2 + nm("m3_via2_enclosure")             # met3 past a via2 centre
TRACK_PITCH  = TRACK_M2 + nm("m2_space")
TRUNK_PITCH  = TRUNK_M3 + nm("m3_space")

# gate head, measured up from the top edge of the diffusion
SD_LI_TOP    = nm("li_licon_enclosure_end") - nm("licon_diff_enclosure_end")
HEAD_LICON   = max(nm("polycon_pdiff_space"), SD_LI_TOP + nm("li_space") + nm("li_licon_enclosure_end"))
HEAD_PAD_LOW = HEAD_LICON - nm("licon_poly_enclosure_end")
HEAD_TOP     = HEAD_LICON + LICON + nm("licon_poly_enclosure_end")
HEAD_STUB    = HEAD_LICON - nm("m1_mcon_enclosure_end")
HEAD_NPC     = nm("npc_polycon_enclosure")
STRIP_TOP    = SD_LI_TOP + nm("m1_mcon_enclosure")

# tap strips
TAP_WIDTH    = LICON + 2 * nm("licon_diff_enclosure_end")
TAP_END      = nm("licon_tap_enclosure_end")
IMPLANT      = nm("implant_enclosure")


def snap(value: float) -> int:
    """Round down to the manufacturing grid."""
    return (int(value) // GRID) * GRID


def snap_up(value: float) -> int:
    return -(-int(value) // GRID) * GRID


def even(value: int) -> int:
    """Up to a whole number of double grid steps, so that a centred shape keeps its edges on the grid."""
    return -(-int(value) // (2 * GRID)) * 2 * GRID


def length_for_area(area: str, width: int) -> int:
    """Shortest length on the grid that gives a shape of width the minimum area."""
    return snap_up(-(-round(tech.rule(area) / tech.DBU**2) // width)) + GRID


def um_to_nm(value: float, name: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: expected a number in um, got {value!r}")
    whole = round(value / tech.DBU)
    if abs(whole * tech.DBU - value) > 1e-9 or whole % GRID:
        raise ParameterError(f"{name}: {value} um is off the {GRID * tech.DBU:g} um grid")
    return whole


def at_least(value: int, minimum: int, name: str, what: str) -> None:
    if value < minimum:
        raise ParameterError(f"{name}: {value * tech.DBU:g} um is below the {minimum * tech.DBU:g} um {what}")


# ------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------
class Canvas:
    """One cell of a layout, drawn in nanometres."""

    def __init__(self, name: str, layout: db.Layout | None = None):
        self.layout = layout or db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)

    def index(self, name: str, datatype: int | None = None) -> int:
        number, kind = tech.layer(name)
        return self.layout.layer(number, kind if datatype is None else datatype)

    def box(self, name: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def label(self, metal: str, text: str, x: int, y: int, pin: db.Box | None = None) -> None:
        self.cell.shapes(self.index(metal, tech.LABEL_DATATYPE)).insert(db.Text(text, x, y))
        if pin is not None:
            self.cell.shapes(self.index(metal, tech.PIN_DATATYPE)).insert(pin)

    def region(self, name: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.index(name)))

    def replace(self, name: str, region: db.Region) -> None:
        shapes = self.cell.shapes(self.index(name))
        shapes.clear()
        shapes.insert(region)


def cut_starts(low: int, high: int, size: int, gap: int) -> list[int]:
    """Lower edges of the most cuts that fit in [low, high], centred on the grid."""
    count = (high - low + gap) // (size + gap)
    if count < 1:
        return []
    span = count * size + (count - 1) * gap
    first = low + snap((high - low - span) / 2)
    return [first + k * (size + gap) for k in range(count)]


# ------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------
STACK = ["li", "met1", "met2", "met3", "met4"]
PADS = {
    # pad (width, height) of each layer in a stack
    "li":   (LICON, LICON + 2 * nm("li_licon_enclosure_end")),
    "met1": (STUB_M1, VIA + 2 * nm("m1_via_enclosure_end")),
    "met2": (TRACK_M2, VIA2 + 2 * nm("m2_via2_enclosure_end")),
    "met3": (TRUNK_M3, length_for_area("m3_area", TRUNK_M3)),
    "met4": (PAD_M4, length_for_area("m4_area", PAD_M4)),
}
AREAS = {"li": "li_area", "met1": "m1_area", "met2": "m2_area", "met3": "m3_area", "met4": "m4_area"}
CUTS = {("li", "met1"): ("mcon", MCON), ("met1", "met2"): ("via", VIA), ("met2", "met3"): ("via2", VIA2),
        ("met3", "met4"): ("via3", VIA3)}


def via_stack(canvas: Canvas, x: int, y: int, bottom: str, top: str) -> None:
    """Cuts and pads from bottom to top, centred on (x, y). bottom is li, met1, met2 or met3."""
    if bottom not in STACK[:-1] or top not in STACK or STACK.index(top) <= STACK.index(bottom):
        raise ParameterError(f"via_stack: no stack from {bottom!r} to {top!r}")
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for name in layers:
        width, height = (even(size) for size in PADS[name])
        height = even(max(height, length_for_area(AREAS[name], width)))
        canvas.box(name, x - width // 2, y - height // 2, x + width // 2, y + height // 2)
    for lower, upper in zip(layers, layers[1:]):
        cut, size = CUTS[(lower, upper)]
        canvas.box(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def poly_contact(canvas: Canvas, x: int, y: int) -> None:
    """Poly pad, licon, npc and li centred on (x, y)."""
    half = LICON // 2
    end = nm("licon_poly_enclosure_end")
    side = nm("licon_poly_enclosure")
    canvas.box("poly", x - half - side, y - half - end, x + half + side, y + half + end)
    canvas.box("licon", x - half, y - half, x + half, y + half)
    canvas.box("npc", x - half - HEAD_NPC, y - half - HEAD_NPC, x + half + HEAD_NPC, y + half + HEAD_NPC)
    width, height = PADS["li"]
    canvas.box("li", x - width // 2, y - height // 2, x + width // 2, y + height // 2)


# ------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------
@dataclass
class Mos:
    """A drawn transistor row: terminals as (net, x) and its extent."""
    kind: str
    x0: int
    x1: int
    top: int
    bottom: int
    sources: list[tuple[str, int]] = field(default_factory=list)
    gates: list[tuple[str, int]] = field(default_factory=list)


def mos_columns(w: int, l: int, fingers: int, x0: int = 0) -> tuple[list[int], list[int]]:
    """(source and drain centres, gate centres) of a transistor row."""
    size, pitch = mos_size(w, l, fingers)
    column = pitch - l
    end = nm("licon_diff_enclosure") + LICON // 2
    sds = [x0 + end]
    for k in range(1, fingers):
        sds.append(x0 + DIFF_END + k * l + (k - 1) * column + column // 2)
    sds.append(x0 + size - end)
    gates = [x0 + DIFF_END + k * pitch + snap(l / 2) for k in range(fingers)]
    return sds, gates


def mos_size(w: int, l: int, fingers: int) -> tuple[int, int]:
    """(diffusion length, finger pitch) of a transistor row."""
    column = max(SD_MIN, max(l, GATE_PAD) + nm("poly_space") - l)
    column += column % (2 * GRID)
    return 2 * DIFF_END + fingers * l + (fingers - 1) * column, l + column


def mos(canvas: Canvas, kind: str, w: float, l: float, gates: list[str], sds: list[str],
        x0: int = 0, top: int = 0, well: bool = False) -> Mos:
    """Fingers on one diffusion; gates[k] lies between sds[k] and sds[k + 1].

    The diffusion's left edge is x0 and its top edge is top. Gate heads are
    contacted above the diffusion, each source and drain column down to met1.
    """
    if kind not in ("nfet", "pfet"):
        raise ParameterError(f"kind: expected nfet or pfet, got {kind!r}")
    width = um_to_nm(w, "w")
    length = um_to_nm(l, "l")
    at_least(width, nm("gate_width"), "w", "minimum transistor width")
    at_least(length, nm("poly_width"), "l", "minimum gate length")
    if not gates:
        raise ParameterError("gates: a transistor needs at least one finger")
    if len(sds) != len(gates) + 1:
        raise ParameterError(f"sds: expected {len(gates) + 1} source and drain nets, got {len(sds)}")

    size, pitch = mos_size(width, length, len(gates))
    bottom = top - width
    drawn = Mos(kind, x0, x0 + size, top, bottom)

    # diffusion, implant and well
    canvas.box("diff", x0, bottom, x0 + size, top)
    canvas.box("nsdm" if kind == "nfet" else "psdm", x0 - IMPLANT, bottom - IMPLANT, x0 + size + IMPLANT, top + IMPLANT)
    if well:
        grow = nm("nwell_pdiff_enclosure")
        canvas.box("nwell", x0 - grow, bottom - grow, x0 + size + grow, top + grow)

    # source and drain columns
    centres, heads = mos_columns(width, length, len(gates), x0)
    edge = nm("licon_diff_enclosure_end")
    licons = cut_starts(bottom + edge, top - edge, LICON, LICON_GAP)
    low = licons[0] - nm("li_licon_enclosure_end")
    high = licons[-1] + LICON + nm("li_licon_enclosure_end")
    mcons = cut_starts(low, high, MCON, MCON_GAP)
    for net, x in zip(sds, centres):
        for y in licons:
            canvas.box("licon", x - LICON // 2, y, x + LICON // 2, y + LICON)
        canvas.box("li", x - LICON // 2, low, x + LICON // 2, high)
        for y in mcons:
            canvas.box("mcon", x - MCON // 2, y, x + MCON // 2, y + MCON)
        canvas.box("met1", x - STRIP_M1 // 2, mcons[0] - nm("m1_mcon_enclosure"),
                   x + STRIP_M1 // 2, mcons[-1] + MCON + nm("m1_mcon_enclosure"))
        drawn.sources.append((net, x))

    # gates with their heads
    stub_top = top + HEAD_STUB + length_for_area("m1_area", STUB_M1)
    for k, (net, x) in enumerate(zip(gates, heads)):
        left = x0 + DIFF_END + k * pitch
        canvas.box("poly", left, bottom - nm("poly_endcap"), left + length, top + HEAD_PAD_LOW)
        pad = max(length, GATE_PAD)
        canvas.box("poly", x - pad // 2, top + HEAD_PAD_LOW, x + pad // 2, top + HEAD_TOP)
        canvas.box("licon", x - LICON // 2, top + HEAD_LICON, x + LICON // 2, top + HEAD_LICON + LICON)
        canvas.box("li", x - LICON // 2, top + HEAD_PAD_LOW, x + LICON // 2, top + HEAD_TOP)
        canvas.box("mcon", x - MCON // 2, top + HEAD_LICON, x + MCON // 2, top + HEAD_LICON + MCON)
        canvas.box("met1", x - STUB_M1 // 2, top + HEAD_STUB, x + STUB_M1 // 2, stub_top)
        drawn.gates.append((net, x))
    grow = LICON // 2 + HEAD_NPC
    canvas.box("npc", heads[0] - grow, top + HEAD_LICON - HEAD_NPC, heads[-1] + grow, top + HEAD_LICON + LICON + HEAD_NPC)
    return drawn


# ------------------------------------------------------------------
# Taps and guard rings
# ------------------------------------------------------------------
def tap_strip(canvas: Canvas, kind: str, x1: int, y1: int, x2: int, y2: int,
              keep_out: int = 0) -> None:
    """A contacted tap strip; kind is ptap (to the substrate) or ntap (in an n-well).

    keep_out leaves the contacts that many nm clear of each end of the strip.
    """
    if kind not in ("ptap", "ntap"):
        raise ParameterError(f"kind: expected ptap or ntap, got {kind!r}")
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    across, along = sorted((x2 - x1, y2 - y1))
    at_least(across, TAP_WIDTH, "tap width", "contacted tap width")
    at_least(along, LICON + 2 * TAP_END, "tap length", "contacted tap length")
    horizontal = (x2 - x1) >= (y2 - y1)

    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("psdm" if kind == "ptap" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if horizontal:
        centre, low, high = (y1 + y2) // 2, x1, x2
    else:
        centre, low, high = (x1 + x2) // 2, y1, y2
    licons = cut_starts(low + max(TAP_END, keep_out), high - max(TAP_END, keep_out), LICON, LICON_GAP)
    mcons = cut_starts(low + max(MCON_GAP, keep_out), high - max(MCON_GAP, keep_out), MCON, MCON_GAP)

    def rect(name, a, b, half):
        if horizontal:
            canvas.box(name, a, centre - half, b, centre + half)
        else:
            canvas.box(name, centre - half, a, centre + half, b)

    for start in licons:
        rect("licon", start, start + LICON, LICON // 2)
    for start in mcons:
        rect("mcon", start, start + MCON, MCON // 2)
    rect("li", low, high, LICON // 2)
    rect("met1", low, high, TAP_WIDTH // 2)


def guard_ring(canvas: Canvas, kind: str, x1: int, y1: int, x2: int, y2: int) -> None:
    """A closed tap ring whose outer edge is the box."""
    width = TAP_WIDTH
    at_least(min(x2 - x1, y2 - y1), 2 * width + nm("diff_space"), "ring size", "ring size for two sides")
    clear = width + MCON_GAP + nm("licon_tap_enclosure_end")
    tap_strip(canvas, kind, x1, y1, x2, y1 + width)
    tap_strip(canvas, kind, x1, y2 - width, x2, y2)
    tap_strip(canvas, kind, x1, y1, x1 + width, y2, keep_out=clear)
    tap_strip(canvas, kind, x2 - width, y1, x2, y2, keep_out=clear)


# ------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------
def merge_layers(canvas: Canvas) -> None:
    """Merge drawn shapes, and close implant and npc gaps below their spacing."""
    for name in ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "npc", "nsdm", "psdm"):
        region = canvas.region(name).merged()
        if name in ("nsdm", "psdm"):
            half = nm("implant_space") // 2
            region = region.sized(half).sized(-half).merged()
        if name == "npc":
            half = nm("npc_space") // 2
            region = region.sized(half).sized(-half).merged()
        canvas.replace(name, region)
