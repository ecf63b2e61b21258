# ------------------------------------------------------------------
# sar10_comp.py    layout of the six-pair StrongARM comparator
# ------------------------------------------------------------------
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tallysar.cells import sar10_comp as cell
from tallysar.errors import ParameterError
from tallysar.layout import primitives as pr
from tallysar.layout.primitives import Canvas
from tallysar.layout.tech import nm

SUPPLIES = ("vdd", "vss")

# ------------------------------------------------------------------
# Spacings (nm)
# ------------------------------------------------------------------
ISLAND_GAP  = 400                 # diffusion to diffusion in a row
COLUMN_GAP  = 400                 # logic columns
ROW_GAP     = 400                 # outermost shapes of neighbouring rows
RING_GAP    = 400                 # ring to the outermost drawn shape
WELL_GAP    = 600                 # p-tap ring to n-well
TRACK_GAP   = 200                 # ends of two met2 tracks sharing a line
SD_TRACK0   = pr.STRIP_TOP - pr.VIA_END
GATE_TRACK0 = pr.HEAD_LICON + pr.LICON // 2

# ------------------------------------------------------------------
# Input array map
# ------------------------------------------------------------------
ROWS, SLOTS = 8, 16
GROUP_ORDER = ["sig", "rip4", "rip3", "rip2", "rip1", "rip0"]

# Lower-left quadrant, rows from the bottom, one (group, side) per
# pair of slots sharing a drain. Side P drains to dp, side N to dn.
QUADRANT = [
    [("sig", "P"), ("rip4", "N"), ("sig", "P"), ("rip3", "N")],
    [("rip4", "P"), ("sig", "N"), ("rip2", "P"), ("sig", "N")],
    [("sig", "N"), ("rip3", "P"), ("sig", "N"), ("rip4", "P")],
    [("rip4", "N"), ("sig", "P"), ("sig", "N"), ("rip1", "P")],
]
# The odd signal unit of each side and the single rip0 units take the
# four slots around the centre; slot 7 of row 3 keeps rip1's drain.
CENTRE = {(3, 7): ("sig", "P"), (3, 8): ("sig", "N"), (4, 7): ("rip0", "N"), (4, 8): ("rip0", "P")}
EXPECTED = {"sig": 33, "rip0": 1, "rip1": 2, "rip2": 4, "rip3": 8, "rip4": 16}


def _swap(side: str) -> str:
    return "N" if side == "P" else "P"


def array_map() -> list[list[tuple[str, str]]]:
    """(group, side) of every slot, rows from the bottom."""
    grid = [[None] * SLOTS for _ in range(ROWS)]
    for r in range(ROWS // 2):
        for s in range(SLOTS // 2):
            group, side = QUADRANT[r][s // 2]
            if (r, s) == (3, 7):
                group = "sig"
            grid[r][s] = (group, side)
            grid[r][SLOTS - 1 - s] = (group, _swap(side))
            grid[ROWS - 1 - r][SLOTS - 1 - s] = (group, side)
            grid[ROWS - 1 - r][s] = (group, _swap(side))
    for (r, s), value in CENTRE.items():
        grid[r][s] = value
    return grid


def gate_net(group: str, side: str) -> str:
    if group == "sig":
        return "dacp" if side == "P" else "dacn"
    return f"can_{'n' if side == 'P' else 'p'}{group[3:]}"


def _device_name(group: str, side: str) -> str:
    if group == "sig":
        return "sigp" if side == "P" else "sign"
    return f"{group}{'n' if side == 'P' else 'p'}"


def array_devices() -> list[list[str]]:
    """Device names of the array map, rows from the bottom."""
    grid = array_map()
    counts = defaultdict(int)
    for row in grid:
        for group, side in row:
            counts[(group, side)] += 1
    for (group, side), count in sorted(counts.items()):
        if count != EXPECTED[group]:
            raise AssertionError(f"array map: {group} side {side} has {count} units")
    taken = defaultdict(int)
    names = []
    for row in grid:
        line = []
        for group, side in row:
            stem = _device_name(group, side)
            line.append(f"{stem}_{taken[stem]}")
            taken[stem] += 1
        names.append(line)
    return names


def check_counts(params: dict) -> None:
    """The array map is drawn for one set of unit counts."""
    signal, ripple = params["input"]["signal"], params["input"]["ripple"]
    if signal != EXPECTED["sig"]:
        raise ParameterError(f"input.signal: the common-centroid map holds {EXPECTED['sig']} units per side, got {signal}")
    wanted = [EXPECTED[f"rip{i}"] for i in range(cell.PAIRS)]
    if list(ripple) != wanted:
        raise ParameterError(f"input.ripple: the common-centroid map holds {wanted} units per side, got {ripple}")


def centroids(params: dict) -> dict[str, tuple[float, float]]:
    """Offset in um of each gate net's unit centroid from the array centre."""
    size, pitch = pr.mos_size(pr.um_to_nm(params["input"]["unit_w"], "input.unit_w"),
                              pr.um_to_nm(params["input"]["unit_l"], "input.unit_l"), SLOTS)
    grid = array_map()
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    for r, row in enumerate(grid):
        for s, (group, side) in enumerate(row):
            entry = sums[gate_net(group, side)]
            entry[0] += (s - (SLOTS - 1) / 2) * pitch * 1e-3
            entry[1] += r - (ROWS - 1) / 2
            entry[2] += 1
    return {net: (x / n, y / n) for net, (x, y, n) in sums.items()}


# ------------------------------------------------------------------
# Rows of transistors
# ------------------------------------------------------------------
@dataclass
class Island:
    kind: str
    w: float
    l: float
    gates: list[str]
    sds: list[str]
    names: list[str]
    x0: int = 0

    @property
    def size(self) -> int:
        return pr.mos_size(pr.um_to_nm(self.w, "w"), pr.um_to_nm(self.l, "l"), len(self.gates))[0]

    def terminals(self):
        width, length = pr.um_to_nm(self.w, "w"), pr.um_to_nm(self.l, "l")
        return pr.mos_columns(width, length, len(self.gates), self.x0)


@dataclass
class Row:
    kind: str
    islands: list[Island]
    sd_order: list[str] | None = None
    gate_order: list[str] | None = None
    top: int = 0
    sd_tracks: dict = field(default_factory=dict)      # net: track index
    gate_tracks: dict = field(default_factory=dict)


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
            last.names.append(device.name)
            continue
        following = devices[k + 1] if k + 1 < len(devices) else None
        if following is not None and ends[0] in (following.source, following.drain) \
                and ends[1] not in (following.source, following.drain):
            ends.reverse()
        islands.append(Island(device.kind, device.w, device.l, [device.gate], ends, [device.name]))
    return islands


def place(islands: list[Island], centre: int = 0) -> None:
    total = sum(island.size for island in islands) + ISLAND_GAP * (len(islands) - 1)
    x = centre - pr.snap(total / 2)
    for island in islands:
        island.x0 = x
        x += island.size + ISLAND_GAP


def place_columns(columns: list[tuple[list[Island], list[Island]]]) -> None:
    """Place NMOS and PMOS islands of each logic column above one another."""
    widths = []
    for nmos, pmos in columns:
        sizes = [sum(i.size for i in part) + ISLAND_GAP * (len(part) - 1) for part in (nmos, pmos) if part]
        widths.append(max(sizes))
    x = -pr.snap((sum(widths) + COLUMN_GAP * (len(widths) - 1)) / 2)
    for (nmos, pmos), width in zip(columns, widths):
        for part in (nmos, pmos):
            if part:
                place(part, x + pr.snap(width / 2))
        x += width + COLUMN_GAP


# ------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------
def floor_plan(params: dict) -> tuple[list[Row], list[Row]]:
    """(NMOS rows, PMOS rows), each from the bottom."""
    devices = {device.name: device for device in cell.devices(params)}
    check_counts(params)
    used: list[str] = []

    def pick(*names):
        used.extend(names)
        return [devices[name] for name in names]

    fingers = {section: params[section]["fingers"] for section in ("tail", "latch_n", "latch_p", "reset")}

    # tail
    tail = Row("nfet", chain(pick(*[f"tail_{k}" for k in range(fingers["tail"])])))
    place(tail.islands)

    # input array
    array = []
    for r, names in enumerate(array_devices()):
        groups = {group for group, _ in array_map()[r]}
        order = []
        for group in GROUP_ORDER:
            if group in groups:
                pair = [gate_net(group, "P"), gate_net(group, "N")]
                order += pair if r % 2 == 0 else pair[::-1]
        sd_order = ["dp", "tail", "dn"] if r % 2 == 0 else ["dn", "tail", "dp"]
        row = Row("nfet", chain(pick(*names)), sd_order=sd_order, gate_order=order)
        place(row.islands)
        array.append(row)

    # latch nfets
    latch_p = [f"latnp_{k}" for k in range(fingers["latch_n"])]
    latch_n = [f"latnn_{k}" for k in reversed(range(fingers["latch_n"]))]
    latch = Row("nfet", chain(pick(*latch_p)) + chain(pick(*latch_n)))
    place(latch.islands)

    # output logic in columns, the lp half mirrored on the ln half
    def inverter(stem):
        return pick(f"{stem}_n"), pick(f"{stem}_p")

    def nor(stem):
        return pick(f"{stem}_na", f"{stem}_nb"), pick(f"{stem}_pa", f"{stem}_pb")

    parts = [inverter("bufp"), nor("norqb"), inverter("invlp"),
             nor("norr"), inverter("bufr1"), inverter("bufr2"), inverter("bufr3"),
             inverter("invln"), nor("norq"), inverter("bufn")]
    columns = [(chain(n), chain(p)) for n, p in parts]
    place_columns(columns)
    logic_n = Row("nfet", [i for n, _ in columns for i in n])
    logic_p = Row("pfet", [i for _, p in columns for i in p])

    # reset and latch pfets
    left = [f"rstdp_{k}" for k in range(fingers["reset"])] + [f"rstlp_{k}" for k in range(fingers["reset"])] \
        + [f"latpp_{k}" for k in range(fingers["latch_p"])]
    right = [f"latpn_{k}" for k in reversed(range(fingers["latch_p"]))] \
        + [f"rstln_{k}" for k in range(fingers["reset"])] + [f"rstdn_{k}" for k in range(fingers["reset"])]
    reset = Row("pfet", chain(pick(*left)) + chain(pick(*right)))
    place(reset.islands)

    missing = sorted(set(devices) - set(used))
    twice = sorted({name for name in used if used.count(name) > 1})
    if missing or twice:
        raise AssertionError(f"floor plan: missing {missing[:3]}, placed twice {twice[:3]}")
    return [tail, *array, latch, logic_n], [logic_p, reset]


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------
@dataclass
class Trunk:
    net: str
    x: int
    low: int           # channel indices
    high: int
    y0: int = 0
    y1: int = 0


def _terminals(rows):
    """{(row index, 'sd' or 'gate'): [(net, x)]}"""
    found = {}
    for index, row in enumerate(rows):
        sds, gates = [], []
        for island in row.islands:
            xs, xg = island.terminals()
            sds += list(zip(island.sds, xs))
            gates += list(zip(island.gates, xg))
        found[(index, "sd")] = sds
        found[(index, "gate")] = gates
    return found


def _channel(index, part):
    return 2 * index + (0 if part == "sd" else 1)


def _fixed_trunks(rows: list[Row]) -> dict[str, list[int]]:
    """Trunk columns of the array's nets, mirrored about the centre."""
    array = [island for row in rows for island in row.islands if island.names[0].startswith(("sig", "rip"))]
    edge = min(island.x0 for island in array)
    fixed = {}
    sides = ["sig", "rip4", "rip3", "rip2", "rip1", "rip0"]
    for k, group in enumerate(sides):
        x = edge - 2 * RING_GAP - k * pr.TRUNK_PITCH
        fixed[gate_net(group, "P")] = [x]
        fixed[gate_net(group, "N")] = [-x]
    outer = edge - 2 * RING_GAP - len(sides) * pr.TRUNK_PITCH
    fixed["clkc"] = [outer, -outer]
    _, pitch = pr.mos_size(pr.um_to_nm(array[0].w, "w"), pr.um_to_nm(array[0].l, "l"), 1)
    fixed["tail"] = [0]
    fixed["dp"] = [-4 * pitch]
    fixed["dn"] = [4 * pitch]
    return fixed


MIRROR = {"lp": "ln", "sp": "sn", "qb": "q", "outp": "outn"}


def _trunks(rows, terminals, routed) -> list[Trunk]:
    channels = defaultdict(set)
    xs = defaultdict(list)
    for (index, part), items in terminals.items():
        for net, x in items:
            if net in routed:
                channels[net].add(_channel(index, part))
                xs[net].append(x)
    wanted = [net for net in channels if net not in SUPPLIES
              and (len(channels[net]) > 1 or net in cell.PORTS or net in cell.PROBED)]
    fixed = _fixed_trunks(rows)
    placed: list[Trunk] = []

    def free(x, low, high):
        return all(abs(x - t.x) >= pr.TRUNK_PITCH or high + 1 < t.low or t.high + 1 < low for t in placed)

    def span(net):
        return min(channels[net]), max(channels[net])

    for net in sorted(wanted, key=lambda n: (n not in fixed, n)):
        if net in fixed:
            for x in fixed[net]:
                if not free(x, *span(net)):
                    raise AssertionError(f"trunk of {net} collides")
                placed.append(Trunk(net, x, *span(net)))
    pairs = [(a, b) for a, b in MIRROR.items() if a in wanted and b in wanted]
    singles = sorted(n for n in wanted if n not in fixed and n not in {x for pair in pairs for x in pair})
    for a, b in pairs:
        low = min(span(a)[0], span(b)[0])
        high = max(span(a)[1], span(b)[1])
        start = pr.snap(sum(xs[a]) / len(xs[a]))
        for step in _steps():
            x = start + step
            if abs(2 * x) >= pr.TRUNK_PITCH and free(x, low, high) and free(-x, low, high):
                placed.append(Trunk(a, x, *span(a)))
                placed.append(Trunk(b, -x, *span(b)))
                break
    for net in singles:
        start = pr.snap(sum(xs[net]) / len(xs[net]))
        for step in _steps():
            if free(start + step, *span(net)):
                placed.append(Trunk(net, start + step, *span(net)))
                break
    return placed


def _steps():
    yield 0
    for k in range(1, 200):
        yield k * pr.TRUNK_PITCH
        yield -k * pr.TRUNK_PITCH


def _pack(items: dict[str, tuple[int, int]], order: list[str] | None) -> dict[str, int]:
    """Track of each net; supplies and an explicit order take whole tracks."""
    if order is not None:
        extra = sorted(set(items) - set(order))
        return {net: k for k, net in enumerate([n for n in order if n in items] + extra)}
    tracks: dict[str, int] = {}
    ends: list[int] = []
    for net in sorted(items, key=lambda n: (n not in SUPPLIES, items[n][0], n)):
        low, high = items[net]
        for k, end in enumerate(ends):
            if net not in SUPPLIES and low > end + TRACK_GAP:
                ends[k] = high
                tracks[net] = k
                break
        else:
            tracks[net] = len(ends)
            ends.append(high if net not in SUPPLIES else 10**12)
    return tracks


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------
def layout(params: dict) -> db.Layout:
    params = cell.check_params(params)
    nmos, pmos = floor_plan(params)
    rows = nmos + pmos
    terminals = _terminals(rows)

    counts = defaultdict(int)
    for items in terminals.values():
        for net, _ in items:
            counts[net] += 1
    routed = {net for net, count in counts.items() if count > 1 or net in cell.PORTS or net in cell.PROBED}
    trunks = _trunks(rows, terminals, routed)
    trunk_x = defaultdict(list)
    for trunk in trunks:
        trunk_x[trunk.net].append(trunk.x)

    # track intervals and packing
    spans = {}
    for (index, part), items in terminals.items():
        nets = defaultdict(list)
        for net, x in items:
            if net in routed:
                nets[net].append(x)
        intervals = {}
        for net, points in nets.items():
            ends = [x - pr.VIA_END for x in points] + [x + pr.VIA_END for x in points]
            ends += [x - pr.VIA2_END for x in trunk_x[net]] + [x + pr.VIA2_END for x in trunk_x[net]]
            intervals[net] = (min(ends), max(ends))
        row = rows[index]
        order = row.sd_order if part == "sd" else row.gate_order
        tracks = _pack(intervals, order)
        if part == "sd":
            row.sd_tracks = tracks
        else:
            row.gate_tracks = tracks
        spans[(index, part)] = intervals

    # vertical placement
    def down(row):
        depth = max(pr.um_to_nm(i.w, "w") for i in row.islands) + nm("poly_endcap")
        if row.sd_tracks:
            depth = max(depth, -SD_TRACK0 + (max(row.sd_tracks.values())) * pr.TRACK_PITCH + pr.VIA_END)
        return depth

    def up(row):
        height = max(pr.HEAD_TOP, pr.HEAD_STUB + pr.length_for_area("m1_area", pr.STUB_M1))
        if row.gate_tracks:
            height = max(height, GATE_TRACK0 + max(row.gate_tracks.values()) * pr.TRACK_PITCH + pr.VIA_END)
        return height

    ring = pr.TAP_WIDTH
    p_bottom = 0
    y = p_bottom + ring + RING_GAP
    for row in nmos:
        row.top = y + down(row)
        y = row.top + up(row) + ROW_GAP
    p_top = y - ROW_GAP + RING_GAP + ring
    n_bottom = p_top + WELL_GAP + nm("nwell_ntap_enclosure")
    y = n_bottom + ring + RING_GAP
    for row in pmos:
        row.top = y + down(row)
        y = row.top + up(row) + ROW_GAP
    n_top = y - ROW_GAP + RING_GAP + ring

    # horizontal extent
    xs = [t.x - pr.TRUNK_M3 for t in trunks] + [t.x + pr.TRUNK_M3 for t in trunks]
    for row in rows:
        for island in row.islands:
            xs += [island.x0 - pr.IMPLANT, island.x0 + island.size + pr.IMPLANT]
    for intervals in spans.values():
        for net, (low, high) in intervals.items():
            if net not in SUPPLIES:
                xs += [low, high]
    left = min(xs) - RING_GAP - ring
    right = max(xs) + RING_GAP + ring
    left, right = min(left, -right), max(right, -left)

    canvas = Canvas(cell.CELL)

    # devices
    for row in rows:
        for island in row.islands:
            pr.mos(canvas, island.kind, island.w, island.l, island.gates, island.sds, island.x0, row.top)

    # rings and well
    pr.guard_ring(canvas, "ptap", left, p_bottom, right, p_top)
    pr.guard_ring(canvas, "ntap", left, n_bottom, right, n_top)
    well = nm("nwell_ntap_enclosure")
    canvas.box("nwell", left - well, n_bottom - well, right + well, n_top + well)
    ring_x = (left + ring // 2, right - ring // 2)

    # tracks, stubs and vias
    track_y = {}
    for index, row in enumerate(rows):
        for part in ("sd", "gate"):
            tracks = row.sd_tracks if part == "sd" else row.gate_tracks
            for net, k in tracks.items():
                yy = row.top + (SD_TRACK0 - k * pr.TRACK_PITCH if part == "sd" else GATE_TRACK0 + k * pr.TRACK_PITCH)
                track_y[(index, part, net)] = yy
                low, high = spans[(index, part)][net]
                if net in SUPPLIES:
                    low, high = ring_x[0] - pr.VIA_END, ring_x[1] + pr.VIA_END
                    for x in ring_x:
                        _cut(canvas, "via", x, yy)
                canvas.box("met2", low, yy - pr.TRACK_M2 // 2, high, yy + pr.TRACK_M2 // 2)
            for net, x in terminals[(index, part)]:
                if net not in tracks:
                    continue
                yy = track_y[(index, part, net)]
                if part == "sd":
                    canvas.box("met1", x - pr.STRIP_M1 // 2, yy - pr.VIA_END, x + pr.STRIP_M1 // 2, row.top + pr.STRIP_TOP)
                else:
                    canvas.box("met1", x - pr.STUB_M1 // 2, min(row.top + pr.HEAD_STUB, yy - pr.VIA_END),
                               x + pr.STUB_M1 // 2, yy + pr.VIA_END)
                _cut(canvas, "via", x, yy)

    # trunks
    for trunk in trunks:
        ys = [track_y[(i, p, n)] for (i, p, n) in track_y if n == trunk.net]
        for yy in ys:
            _cut(canvas, "via2", trunk.x, yy)
        trunk.y0 = min(ys) - pr.TRUNK_END
        trunk.y1 = max(max(ys) + pr.TRUNK_END, trunk.y0 + pr.PADS["met3"][1])
        canvas.box("met3", trunk.x - pr.TRUNK_M3 // 2, trunk.y0, trunk.x + pr.TRUNK_M3 // 2, trunk.y1)

    # labels
    for net in cell.PORTS + cell.PROBED:
        if net in SUPPLIES:
            top = n_top if net == "vdd" else p_top
            pin = db.Box(-1000, top - ring, 1000, top)
            canvas.label("met1", net, 0, top - ring // 2, pin)
            continue
        chosen = max((t for t in trunks if t.net == net), key=lambda t: (t.y1, -abs(t.x)), default=None)
        if chosen is None:
            raise AssertionError(f"no trunk for {net}")
        pin = db.Box(chosen.x - pr.TRUNK_M3 // 2, chosen.y1 - pr.PADS["met3"][1], chosen.x + pr.TRUNK_M3 // 2, chosen.y1)
        canvas.label("met3", net, chosen.x, chosen.y1 - pr.PADS["met3"][1] // 2,
                     pin if net in cell.PORTS else None)

    pr.merge_layers(canvas)
    return canvas.layout


def _cut(canvas: Canvas, name: str, x: int, y: int) -> None:
    half = {"via": pr.VIA, "via2": pr.VIA2}[name] // 2
    canvas.box(name, x - half, y - half, x + half, y + half)


def write_gds(params: dict, path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout(params).write(str(path))
