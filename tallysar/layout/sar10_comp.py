# ------------------------------------------------------------------
# sar10_comp.py    mirrored layout of the six-pair StrongARM comparator
# ------------------------------------------------------------------
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tallysar.cells import sar10_comp as cell
from tallysar.errors import ParameterError
from tallysar.layout import placer
from tallysar.layout import primitives as pr
from tallysar.layout.primitives import Canvas
from tallysar.layout import tech
from tallysar.layout.router import Nets, Router
from tallysar.layout.tech import nm

NETS = Nets(cell.mirror, frozenset(cell.AXIS), frozenset(cell.P_HALF),
            frozenset(cell.PORTS + cell.PROBED), apart=frozenset(("lp", "ln")))
SUPPLIES = NETS.supplies

# ------------------------------------------------------------------
# Spacings (nm)
# ------------------------------------------------------------------
ISLAND_GAP  = 400                 # diffusion to diffusion in a row
COLUMN_GAP  = 400                 # logic columns
ROW_GAP     = 400                 # outermost shapes of neighbouring rows
RING_GAP    = 400                 # ring to the outermost drawn shape
RING_CLEAR  = 400                 # ring to the crossing window
LINK_CLEAR  = 1000                # outermost link to the window edge
TAP_MARGIN  = 1000                # inside the kit's latch-up reach
SD_TRACK0   = pr.STRIP_TOP - pr.VIA_END
GATE_TRACK0 = pr.HEAD_LICON + pr.LICON // 2

# ------------------------------------------------------------------
# Input array
# ------------------------------------------------------------------
# The placer fills the P half (drains on dp, left of the axis), slots
# from the outer edge to the axis, and the N half is its mirror image.
# Array gate nets take their tracks and trunk columns in this order.
GROUP_ORDER = ["sig"] + [f"rip{i}" for i in reversed(range(cell.PAIRS))]


def array_gates(devices) -> dict[str, str]:
    """Gate net of each group's units in the P half."""
    gates = {placer.DUMMY: "vss"}
    for device in devices:
        if device.source == "tail" and device.drain == "dp":
            gates.setdefault(device.group, device.gate)
    return gates


def centroids(params: dict) -> dict[str, tuple[float, float]]:
    """Centroid of each gate net's units in (slot pitches, rows) from the array centre."""
    array = cell.input_array(params)
    gates = array_gates(cell.devices(params))
    found = {}
    for group, (x, y) in placer.centroids(array.rows).items():
        if group == placer.DUMMY:
            continue
        x -= array.slots / 2
        found[gates[group]] = (x, y)
        found[cell.mirror(gates[group])] = (-x, y)
    return found


# ------------------------------------------------------------------
# Islands and rows
# ------------------------------------------------------------------
@dataclass
class Island:
    kind: str
    w: float
    l: float
    gates: list[str]
    sds: list[str]
    x0: int = 0

    @property
    def size(self) -> int:
        return pr.mos_size(pr.um_to_nm(self.w, "w"), pr.um_to_nm(self.l, "l"), len(self.gates))[0]

    def terminals(self):
        width, length = pr.um_to_nm(self.w, "w"), pr.um_to_nm(self.l, "l")
        return pr.mos_columns(width, length, len(self.gates), self.x0)

    def image(self) -> "Island":
        """The island drawn mirrored about the axis, with mirrored nets."""
        return Island(self.kind, self.w, self.l, [cell.mirror(n) for n in reversed(self.gates)],
                      [cell.mirror(n) for n in reversed(self.sds)], -(self.x0 + self.size))

    def fingers(self):
        """(kind, w, l, gate, {drain, source}) of each finger."""
        return [(self.kind, self.w, self.l, gate, frozenset(self.sds[k:k + 2]))
                for k, gate in enumerate(self.gates)]


@dataclass
class Row:
    kind: str
    left: list[Island]                 # outer edge first
    axis: Island | None = None
    sd_first: list[str] = field(default_factory=list)
    gate_first: list[str] = field(default_factory=list)
    islands: list[Island] = field(default_factory=list)
    top: int = 0
    sd_tracks: dict = field(default_factory=dict)      # piece: track index
    gate_tracks: dict = field(default_factory=dict)
    name: str = ""                                     # tail, array, load, latch, logic or reset


def chain(devices: list) -> list[Island]:
    """Islands of the devices in order, sharing a diffusion where a net allows."""
    islands: list[Island] = []
    for k, device in enumerate(devices):
        ends = [device.source, device.drain]
        last = islands[-1] if islands else None
        if last and last.kind == device.kind and last.w == device.w and last.l == device.l and last.sds[-1] in ends:
            other = ends[1] if ends[0] == last.sds[-1] else ends[0]
            last.sds.append(other)
            last.gates.append(device.gate)
            continue
        following = devices[k + 1] if k + 1 < len(devices) else None
        if following is not None and ends[0] in (following.source, following.drain) \
                and ends[1] not in (following.source, following.drain):
            ends.reverse()
        islands.append(Island(device.kind, device.w, device.l, [device.gate], ends))
    return islands


def _check_axis(island: Island) -> None:
    image = island.image()
    if image.gates != island.gates or image.sds != island.sds or island.size % (2 * pr.GRID):
        raise AssertionError(f"axis island {island.sds} is not its own mirror image")


def place_row(row: Row) -> None:
    """Place the left islands out from the axis, the axis island on it, and mirror."""
    edge = -(ISLAND_GAP // 2)
    if row.axis is not None:
        _check_axis(row.axis)
        row.axis.x0 = -(row.axis.size // 2)
        edge = row.axis.x0 - ISLAND_GAP
    for island in reversed(row.left):
        island.x0 = edge - island.size
        edge = island.x0 - ISLAND_GAP
    row.islands = row.left + ([row.axis] if row.axis else []) + [i.image() for i in reversed(row.left)]


def share(total: int, limit: int) -> list[int]:
    """Fingers of each of the fewest rows of at most limit that hold total, larger rows first."""
    rows = -(-total // limit)
    return [total // rows + (k < total % rows) for k in range(rows)]


def place_columns(nmos: Row, pmos: Row, columns: list[tuple[list[Island], list[Island]]],
                  axis: tuple[Island, Island]) -> None:
    """Logic columns of the left half, the axis column on the axis, and mirror."""
    for island in axis:
        _check_axis(island)
        island.x0 = -(island.size // 2)
    half = max(island.size for island in axis) // 2
    edge = -half - COLUMN_GAP
    for n_part, p_part in reversed(columns):
        widths = [sum(i.size for i in part) + ISLAND_GAP * (len(part) - 1) for part in (n_part, p_part) if part]
        width = max(widths)
        for part in (n_part, p_part):
            if not part:
                continue
            span = sum(i.size for i in part) + ISLAND_GAP * (len(part) - 1)
            x = edge - width + pr.snap((width - span) / 2)
            for island in part:
                island.x0 = x
                x += island.size + ISLAND_GAP
        edge -= width + COLUMN_GAP
    for row, part, centre in ((nmos, 0, axis[0]), (pmos, 1, axis[1])):
        row.left = [i for column in columns for i in column[part]]
        row.axis = centre
        row.islands = row.left + [centre] + [i.image() for i in reversed(row.left)]


# ------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------
def floor_plan(params: dict) -> tuple[list[Row], list[Row]]:
    """(NMOS rows, PMOS rows), each from the bottom."""
    devices = {device.name: device for device in cell.devices(params)}

    def pick(*names):
        return [devices[name] for name in names]

    fingers = {section: params[section]["fingers"] for section in ("tail", "latch_n", "latch_p", "load")}

    # the reset pfets of each node, as many as the schematic holds
    for node in ("dp", "lp"):
        fingers[f"reset_{node}"] = sum(1 for name in devices if name.startswith(f"rst{node}_"))
    unit_w, unit_l = params["input"]["unit_w"], params["input"]["unit_l"]

    # tail
    tail = Row("nfet", [], chain(pick(*[f"tail_{k}" for k in range(fingers["tail"])]))[0], name="tail")
    place_row(tail)

    # Input array, one diffusion a row with the tail on the axis. The P
    # half takes the units that drain to dp, with their own gate nets,
    # and an off dummy at its outer end on a diffusion of its own to vss.
    gates = array_gates(devices.values())
    array = []
    for groups in cell.input_array(params).rows:
        half_gates = ["vss"] + [gates[group] for group in groups]
        sds = ["vss"] + ["tail" if k % 2 == 0 else "dp" for k in range(len(groups) + 1)]
        if sds[-1] != "tail":
            raise AssertionError("array row must end on the tail at the axis")
        whole = Island("nfet", unit_w, unit_l, half_gates + [cell.mirror(n) for n in reversed(half_gates)],
                       sds + [cell.mirror(n) for n in reversed(sds)][1:])
        present = [gates[group] for group in GROUP_ORDER if group in groups]
        row = Row("nfet", [], whole, sd_first=["tail", "dp"], gate_first=present, name="array")
        place_row(row)
        array.append(row)

    # latch nfets
    latch = Row("nfet", chain(pick(*[f"latnp_{k}" for k in range(fingers["latch_n"])])), name="latch")
    place_row(latch)

    # output logic in columns, the ready gates on the axis
    def inverter(stem):
        return chain(pick(f"{stem}_n")), chain(pick(f"{stem}_p"))

    def nor(stem):
        return chain(pick(f"{stem}_na", f"{stem}_nb")), chain(pick(f"{stem}_pa", f"{stem}_pb"))

    def half_inverter(stem):
        return chain(pick(f"{stem}_n0")), chain(pick(f"{stem}_p0"))

    columns = [inverter("bufp"), nor("norqb"), half_inverter("bufr3"), half_inverter("bufr2"),
               half_inverter("bufr1"), inverter("invlp")]
    norr_n = chain(pick("norr_na", "norr_nb"))[0]
    norr_p = chain(pick("norr_pa0", "norr_pb0", "norr_pb1", "norr_pa1"))[0]
    logic_n, logic_p = Row("nfet", [], name="logic"), Row("pfet", [], name="logic")
    place_columns(logic_n, logic_p, columns, (norr_n, norr_p))

    # reset and latch pfets
    reset = Row("pfet", chain(pick(*[f"rstdp_{k}" for k in range(fingers["reset_dp"])],
                                   *[f"rstlp_{k}" for k in range(fingers["reset_lp"])],
                                   *[f"latpp_{k}" for k in range(fingers["latch_p"])])), name="reset")
    place_row(reset)

    # Drain-node load between the array and the latch, one diffusion of
    # vss a row with every gate on dp. The rows are no wider than the
    # widest other row, so that the load adds height and not width.
    half = max(-island.x0 for row in [tail, *array, latch, logic_n, logic_p, reset] for island in row.islands)
    width, length = pr.um_to_nm(params["load"]["w"], "load.w"), pr.um_to_nm(params["load"]["l"], "load.l")
    limit = 1
    while pr.mos_size(width, length, limit + 1)[0] <= half - ISLAND_GAP // 2:
        limit += 1
    load, first = [], 0
    for count in share(fingers["load"], limit):
        row = Row("nfet", chain(pick(*[f"loadp_{k}" for k in range(first, first + count)])), name="load")
        place_row(row)
        load.append(row)
        first += count

    nmos, pmos = [tail, *array, *load, latch, logic_n], [logic_p, reset]
    drawn = Counter(f for row in nmos + pmos for island in row.islands for f in island.fingers())
    wanted = Counter((d.kind, d.w, d.l, d.gate, frozenset((d.drain, d.source))) for d in devices.values())
    if drawn != wanted:
        raise AssertionError(f"floor plan: drawn devices differ from the schematic "
                             f"(missing {list((wanted - drawn).elements())[:2]}, extra {list((drawn - wanted).elements())[:2]})")
    return nmos, pmos


# ------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------
def _fixed_trunks(array: list[Row], gates: dict[str, str]) -> dict[str, int]:
    """Trunk columns of the array's nets in the P half, and of the tail."""
    edge = min(row.islands[0].x0 for row in array)
    first = -(-(2 * RING_GAP - edge) // pr.TRUNK_PITCH)
    nets = [gates[group] for group in GROUP_ORDER if group in gates]
    # clkc takes the column next to the array, beside the signal gates,
    # whose large main plate takes its edge as a few millivolts of common
    # mode; beside the smallest ripple plate it coupled 5 fF.
    fixed = {"clkc": -first}
    fixed.update({net: -(first + 1 + k) for k, net in enumerate(nets)})
    fixed["tail"] = 0
    fixed["dp"] = round(edge / 2 / pr.TRUNK_PITCH)
    return fixed


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
@dataclass
class Drawn:
    """The layout and the band in which the crossing links lie."""
    layout: db.Layout
    window: tuple[int, int]          # y range, symmetric under a half turn
    links: list[tuple[str, int, int, int]] = field(default_factory=list)


def draw(params: dict) -> Drawn:
    params = cell.check_params(params)
    nmos, pmos = floor_plan(params)
    rows = nmos + pmos
    band = 2 * len(nmos) - 0.5
    router = Router(rows, band, NETS)
    array = [row for row in nmos if row.name == "array"]
    router.place_trunks(_fixed_trunks(array, array_gates(cell.devices(params))))
    router.pack_tracks()

    # vertical placement
    def down(row):
        depth = max(pr.um_to_nm(i.w, "w") for i in row.islands) + nm("poly_endcap")
        if row.sd_tracks:
            depth = max(depth, -SD_TRACK0 + max(row.sd_tracks.values()) * pr.TRACK_PITCH + pr.VIA_END)
        return depth

    def up(row):
        height = max(pr.HEAD_TOP, pr.HEAD_STUB + pr.length_for_area("m1_area", pr.STUB_M1))
        if row.gate_tracks:
            height = max(height, GATE_TRACK0 + max(row.gate_tracks.values()) * pr.TRACK_PITCH + pr.VIA_END)
        return height

    ring = pr.TAP_WIDTH

    # horizontal extent
    xs = [t.x - pr.TRUNK_M3 for t in router.trunks] + [t.x + pr.TRUNK_M3 for t in router.trunks]
    for row in rows:
        for island in row.islands:
            xs += [island.x0 - pr.IMPLANT, island.x0 + island.size + pr.IMPLANT]
    for intervals in router.spans.values():
        for key, (low, high) in intervals.items():
            if key[0] not in SUPPLIES:
                xs += [low, high]
    right = max(max(xs), -min(xs)) + RING_GAP + ring
    left = -right

    # A substrate tap strip goes in below any nmos row whose diffusion
    # would lie beyond the latch-up reach of the taps below it, once the
    # ring's sides are out of reach of the axis.
    reach = nm("latchup_distance") - TAP_MARGIN
    strips = []
    p_bottom = 0
    tapped = p_bottom + ring
    y = tapped + RING_GAP
    for row in nmos:
        if right - ring > reach and y + down(row) - tapped > reach:
            strip = y - ROW_GAP + RING_GAP
            strips.append(strip)
            tapped = strip + ring
            y = tapped + RING_GAP
        row.top = y + down(row)
        y = row.top + up(row) + ROW_GAP
    p_top = y - ROW_GAP + RING_GAP + ring

    pairs = [net for net in router.linked if net in cell.P_HALF]
    half_window = len(pairs) * pr.TRACK_PITCH + LINK_CLEAR
    middle = p_top + RING_CLEAR + half_window
    window = (middle - half_window, middle + half_window)
    n_bottom = window[1] + RING_CLEAR

    y = n_bottom + ring + RING_GAP
    for row in pmos:
        row.top = y + down(row)
        y = row.top + up(row) + ROW_GAP
    n_top = y - ROW_GAP + RING_GAP + ring

    # track heights
    track_y = {}
    for index, row in enumerate(rows):
        for key, k in row.sd_tracks.items():
            track_y[(index, "sd", key)] = row.top + SD_TRACK0 - k * pr.TRACK_PITCH
        for key, k in row.gate_tracks.items():
            track_y[(index, "gate", key)] = row.top + GATE_TRACK0 + k * pr.TRACK_PITCH

    # crossing links, each P-half net below the middle and its image above
    trunk_at = {}
    for trunk in router.trunks:
        trunk_at.setdefault(trunk.key, trunk.x)
    links = []
    for k, net in enumerate(pairs):
        offset = (2 * k + 1) * pr.TRACK_PITCH // 2
        for name, yy in ((net, middle - offset), (cell.mirror(net), middle + offset)):
            links.append((name, trunk_at[(name, "L")], trunk_at[(name, "R")], yy))

    # trunk extents
    for trunk in router.trunks:
        ys = [yy for (i, p, key), yy in track_y.items() if key == trunk.key]
        ys += [yy for name, _, _, yy in links if (name, trunk.key[1]) == trunk.key and trunk.key[1] != "A"]
        trunk.y0 = min(ys) - pr.TRUNK_END
        trunk.y1 = max(max(ys) + pr.TRUNK_END, trunk.y0 + pr.PADS["met3"][1])
        if trunk.key[0] in router.linked:
            trunk.y0, trunk.y1 = min(trunk.y0, window[0]), max(trunk.y1, window[1])
        if trunk.y0 < window[1] and trunk.y1 > window[0] and not (trunk.y0 <= window[0] and trunk.y1 >= window[1]):
            raise AssertionError(f"trunk of {trunk.key[0]} ends inside the crossing window")

    canvas = Canvas(cell.CELL)

    # devices
    for row in rows:
        for island in row.islands:
            pr.mos(canvas, island.kind, island.w, island.l, island.gates, island.sds, island.x0, row.top)

    # rings, strips and well
    pr.guard_ring(canvas, "ptap", left, p_bottom, right, p_top)
    for strip in strips:
        pr.tap_strip(canvas, "ptap", left, strip, right, strip + ring, keep_out=ring + pr.MCON_GAP + pr.TAP_END)
    pr.guard_ring(canvas, "ntap", left, n_bottom, right, n_top)
    well = nm("nwell_ntap_enclosure")
    canvas.box("nwell", left - well, n_bottom - well, right + well, n_top + well)
    ring_x = (left + ring // 2, right - ring // 2)

    # tracks, stubs and vias
    for index, row in enumerate(rows):
        for part in ("sd", "gate"):
            tracks = row.sd_tracks if part == "sd" else row.gate_tracks
            for key in tracks:
                yy = track_y[(index, part, key)]
                low, high = router.spans[(index, part)][key]
                if key[0] in SUPPLIES:
                    low, high = ring_x[0] - pr.VIA_END, ring_x[1] + pr.VIA_END
                    for x in ring_x:
                        _cut(canvas, "via", x, yy)
                canvas.box("met2", low, yy - pr.TRACK_M2 // 2, high, yy + pr.TRACK_M2 // 2)
            for key, x in router.terminals[(index, part)]:
                if key not in tracks:
                    continue
                yy = track_y[(index, part, key)]
                if part == "sd":
                    canvas.box("met1", x - pr.STRIP_M1 // 2, yy - pr.VIA_END, x + pr.STRIP_M1 // 2, row.top + pr.STRIP_TOP)
                else:
                    canvas.box("met1", x - pr.STUB_M1 // 2, min(row.top + pr.HEAD_STUB, yy - pr.VIA_END),
                               x + pr.STUB_M1 // 2, yy + pr.VIA_END)
                _cut(canvas, "via", x, yy)

    # links
    for name, x_left, x_right, yy in links:
        canvas.box("met2", min(x_left, x_right) - pr.VIA2_END, yy - pr.TRACK_M2 // 2,
                   max(x_left, x_right) + pr.VIA2_END, yy + pr.TRACK_M2 // 2)

    # trunks
    for trunk in router.trunks:
        for (i, p, key), yy in track_y.items():
            if key == trunk.key:
                _cut(canvas, "via2", trunk.x, yy)
        for name, x_left, x_right, yy in links:
            if trunk.key in ((name, "L"), (name, "R")) and trunk.x in (x_left, x_right):
                _cut(canvas, "via2", trunk.x, yy)
        canvas.box("met3", trunk.x - pr.TRUNK_M3 // 2, trunk.y0, trunk.x + pr.TRUNK_M3 // 2, trunk.y1)

    # labels
    for net in cell.PORTS + cell.PROBED:
        if net in SUPPLIES:
            top = n_top if net == "vdd" else p_top
            pin = db.Box(-1000, top - ring, 1000, top)
            canvas.label("met1", net, 0, top - ring // 2, pin)
            continue
        own = NETS.own_side(net)
        keys = [(net, own)] + [(net, side) for side in "LRA" if side != own]
        key = next((k for k in keys if any(t.key == k for t in router.trunks)), None)
        chosen = max((t for t in router.trunks if t.key == key), key=lambda t: (t.y1, -abs(t.x), -t.x), default=None)
        if chosen is None:
            raise AssertionError(f"no trunk for {net}")
        pin = db.Box(chosen.x - pr.TRUNK_M3 // 2, chosen.y1 - pr.PADS["met3"][1], chosen.x + pr.TRUNK_M3 // 2, chosen.y1)
        canvas.label("met3", net, chosen.x, chosen.y1 - pr.PADS["met3"][1] // 2,
                     pin if net in cell.PORTS else None)

    pr.merge_layers(canvas)
    return Drawn(canvas.layout, window, links)


# ------------------------------------------------------------------
# Symmetry
# ------------------------------------------------------------------
def asymmetry(drawn: Drawn) -> list[tuple[str, str, int]]:
    """(layer, test, area in nm2) of every drawn layer that breaks the symmetry.

    Outside the crossing window the cell must equal its mirror image about
    the axis, and inside it the cell must equal its half turn about the
    window's centre. Pins and labels are left out, because they carry no
    geometry of their own.
    """
    top = drawn.layout.top_cell()
    if top is None:
        raise ParameterError("layout: no top cell")
    low, high = drawn.window
    if high <= low:
        raise ParameterError(f"layout: crossing window {drawn.window} is empty")
    extent = 10**9
    window = db.Region(db.Box(-extent, low, extent, high))
    outside = db.Region(db.Box(-extent, -extent, extent, extent)) - window
    mirror = db.Trans(db.Trans.M90)
    half_turn = db.Trans(db.Trans.R180, db.Vector(0, low + high))
    found = []
    for index in drawn.layout.layer_indexes():
        info = drawn.layout.get_info(index)
        if info.datatype in (tech.LABEL_DATATYPE, tech.PIN_DATATYPE):
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for test, moved, part in (("mirror", region.transformed(mirror), outside),
                                  ("half turn", region.transformed(half_turn), window)):
            area = ((region ^ moved) & part).area()
            if area:
                found.append((f"{info.layer}/{info.datatype}", test, area))
    return found


def layout(params: dict) -> db.Layout:
    return draw(params).layout


def _cut(canvas: Canvas, name: str, x: int, y: int) -> None:
    half = {"via": pr.VIA, "via2": pr.VIA2}[name] // 2
    canvas.box(name, x - half, y - half, x + half, y + half)


def write_gds(params: dict, path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout(params).write(str(path))
