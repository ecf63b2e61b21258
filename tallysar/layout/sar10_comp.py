# ------------------------------------------------------------------
# sar10_comp.py    mirrored layout of the six-pair StrongARM comparator
# ------------------------------------------------------------------
from __future__ import annotations

from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from tallysar.cells import sar10_comp as cell
from tallysar.errors import ParameterError
from tallysar.layout import primitives as pr
from tallysar.layout.primitives import Canvas
from tallysar.layout import tech
from tallysar.layout.tech import nm

SUPPLIES = ("vdd", "vss")

# ------------------------------------------------------------------
# Spacings (nm)
# ------------------------------------------------------------------
ISLAND_GAP  = 400                 # diffusion to diffusion in a row
COLUMN_GAP  = 400                 # logic columns
ROW_GAP     = 400                 # outermost shapes of neighbouring rows
RING_GAP    = 400                 # ring to the outermost drawn shape
RING_CLEAR  = 400                 # ring to the crossing window
LINK_CLEAR  = 1000                # outermost link to the window edge
TRACK_GAP   = 200                 # ends of two met2 tracks sharing a line
SD_TRACK0   = pr.STRIP_TOP - pr.VIA_END
GATE_TRACK0 = pr.HEAD_LICON + pr.LICON // 2

# ------------------------------------------------------------------
# Input array map
# ------------------------------------------------------------------
# One half of the input array, rows from the bottom and slots from the
# outer edge to the axis. The P half (drains on dp) is drawn left of
# the axis and the N half is its mirror image. Each group is placed
# point-symmetric about the centre of its half, so the centroids of
# both sides of every pair coincide; ripple units sit between signal
# units. Rows 4 to 7 are the half turn of rows 0 to 3, except that the
# single rip0 unit faces an odd signal unit.
ROWS, SLOTS = 8, 8
LOWER = [
    "S4S3S4S3",
    "4S2S4S3S",
    "S3S4S2S4",
    "4S1S0S4S",
]
GROUPS = {"S": "sig", "0": "rip0", "1": "rip1", "2": "rip2", "3": "rip3", "4": "rip4"}
EXPECTED = {"sig": 33, "rip0": 1, "rip1": 2, "rip2": 4, "rip3": 8, "rip4": 16}
GROUP_ORDER = ["sig", "rip4", "rip3", "rip2", "rip1", "rip0"]


def half_map() -> list[list[str]]:
    """Group of every slot of the P half, rows from the bottom."""
    grid = [[GROUPS[c] for c in row] for row in LOWER] + [[""] * SLOTS for _ in range(ROWS // 2)]
    for r in range(ROWS // 2):
        for s in range(SLOTS):
            group = grid[r][s]
            grid[ROWS - 1 - r][SLOTS - 1 - s] = "sig" if group == "rip0" else group
    counts = Counter(group for row in grid for group in row)
    if dict(counts) != EXPECTED:
        raise AssertionError(f"array map: unit counts {dict(counts)}")
    return grid


def gate_net(group: str, side: str) -> str:
    """Gate net of a unit; side P drains to dp, side N to dn."""
    if group == "sig":
        return "dacp" if side == "P" else "dacn"
    return f"can_{'n' if side == 'P' else 'p'}{group[3:]}"


def check_counts(params: dict) -> None:
    """The array map is drawn for one set of unit counts."""
    signal, ripple = params["input"]["signal"], params["input"]["ripple"]
    if signal != EXPECTED["sig"]:
        raise ParameterError(f"input.signal: the common-centroid map holds {EXPECTED['sig']} units per side, got {signal}")
    wanted = [EXPECTED[f"rip{i}"] for i in range(cell.PAIRS)]
    if list(ripple) != wanted:
        raise ParameterError(f"input.ripple: the common-centroid map holds {wanted} units per side, got {ripple}")


def centroids(params: dict) -> dict[str, tuple[float, float]]:
    """Centroid of each gate net's units in (slot pitches, rows) from the array centre."""
    check_counts(params)
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    for r, row in enumerate(half_map()):
        for s, group in enumerate(row):
            x = s - SLOTS + 0.5
            for net, xx in ((gate_net(group, "P"), x), (gate_net(group, "N"), -x)):
                entry = sums[net]
                entry[0] += xx
                entry[1] += r - (ROWS - 1) / 2
                entry[2] += 1
    return {net: (x / n, y / n) for net, (x, y, n) in sums.items()}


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
    check_counts(params)

    def pick(*names):
        return [devices[name] for name in names]

    fingers = {section: params[section]["fingers"] for section in ("tail", "latch_n", "latch_p", "reset")}
    unit_w, unit_l = params["input"]["unit_w"], params["input"]["unit_l"]

    # tail
    tail = Row("nfet", [], chain(pick(*[f"tail_{k}" for k in range(fingers["tail"])]))[0])
    place_row(tail)

    # input array, one diffusion a row with the tail in the middle; the
    # P half takes the units that drain to dp, with their own gate nets
    units = defaultdict(list)
    for device in devices.values():
        if device.group in EXPECTED and device.drain == "dp" and device.source == "tail":
            units[device.group].append(device.gate)
    for group, count in EXPECTED.items():
        if len(units[group]) != count:
            raise ParameterError(f"input: {len(units[group])} units of {group} drain to dp, the map holds {count}")
    taken = Counter()
    array = []
    for groups in half_map():
        gates = []
        for group in groups:
            gates.append(units[group][taken[group]])
            taken[group] += 1
        sds = ["tail" if k % 2 == 0 else "dp" for k in range(SLOTS + 1)]
        left = Island("nfet", unit_w, unit_l, gates, sds)
        if sds[-1] != "tail":
            raise AssertionError("array row must end on the tail at the axis")
        whole = Island("nfet", unit_w, unit_l, gates + [cell.mirror(n) for n in reversed(gates)],
                       sds + [cell.mirror(n) for n in reversed(sds)][1:])
        present = [units[group][0] for group in GROUP_ORDER if group in groups]
        row = Row("nfet", [], whole, sd_first=["tail", "dp"], gate_first=present)
        place_row(row)
        array.append(row)

    # latch nfets
    latch = Row("nfet", chain(pick(*[f"latnp_{k}" for k in range(fingers["latch_n"])])))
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
    logic_n, logic_p = Row("nfet", []), Row("pfet", [])
    place_columns(logic_n, logic_p, columns, (norr_n, norr_p))

    # reset and latch pfets
    reset = Row("pfet", chain(pick(*[f"rstdp_{k}" for k in range(fingers["reset"])],
                                   *[f"rstlp_{k}" for k in range(fingers["reset"])],
                                   *[f"latpp_{k}" for k in range(fingers["latch_p"])])))
    place_row(reset)

    nmos, pmos = [tail, *array, latch, logic_n], [logic_p, reset]
    drawn = Counter(f for row in nmos + pmos for island in row.islands for f in island.fingers())
    wanted = Counter((d.kind, d.w, d.l, d.gate, frozenset((d.drain, d.source))) for d in devices.values())
    if drawn != wanted:
        raise AssertionError(f"floor plan: drawn devices differ from the schematic "
                             f"(missing {list((wanted - drawn).elements())[:2]}, extra {list((drawn - wanted).elements())[:2]})")
    return nmos, pmos


# ------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------
# A piece is the part of a net in one half, or a net of the axis. The
# cross-coupled nets (lp and ln, sp and sn, q and qb) have a piece in
# each half, and the two pieces meet in the crossing channel.
def piece(net: str, x: int) -> tuple[str, str]:
    if net in cell.AXIS:
        return net, "A"
    return net, "L" if x < 0 else "R"


def image(key: tuple[str, str]) -> tuple[str, str]:
    net, side = key
    return cell.mirror(net), {"L": "R", "R": "L", "A": "A"}[side]


def own_side(net: str) -> str:
    if net in cell.AXIS:
        return "A"
    return "L" if net in cell.P_HALF else "R"


@dataclass
class Trunk:
    key: tuple[str, str]
    x: int
    low: float             # channel indices
    high: float
    y0: int = 0
    y1: int = 0


def _channel(index, part):
    return 2 * index + (0 if part == "sd" else 1)


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------
class Router:
    """Tracks, trunks and crossing links, chosen in the left half and mirrored."""

    def __init__(self, rows: list[Row], band: float):
        self.rows = rows
        self.band = band
        self.terminals = {}                       # (row, part): [(key, x)]
        for index, row in enumerate(rows):
            sds, gates = [], []
            for island in row.islands:
                xs, xg = island.terminals()
                sds += [(piece(n, x), x) for n, x in zip(island.sds, xs)]
                gates += [(piece(n, x), x) for n, x in zip(island.gates, xg)]
            self.terminals[(index, "sd")] = sds
            self.terminals[(index, "gate")] = gates

        self.channels = defaultdict(set)
        self.xs = defaultdict(list)
        for (index, part), items in self.terminals.items():
            for key, x in items:
                self.channels[key].add(_channel(index, part))
                self.xs[key].append(x)
        sides = defaultdict(set)
        for net, side in self.channels:
            sides[net].add(side)
        self.linked = sorted(net for net in sides if {"L", "R"} <= sides[net])
        for net in self.linked:
            if cell.mirror(net) in self.linked:
                continue
            raise AssertionError(f"{net} crosses the axis without its mirror image")

        counts = Counter(key for items in self.terminals.values() for key, _ in items)
        self.routed = {key for key in self.channels
                       if key[0] in SUPPLIES or counts[key] > 1 or key[0] in cell.PORTS
                       or key[0] in cell.PROBED or key[0] in self.linked}
        self.trunks: list[Trunk] = []

    # trunks
    def span(self, key):
        low, high = min(self.channels[key]), max(self.channels[key])
        if key[0] in self.linked:
            low, high = min(low, self.band), max(high, self.band)
        return low, high

    def free(self, x, low, high, apart=()):
        """No trunk within a pitch, and none of the nets in apart within two."""
        return all(abs(x - t.x) >= pr.TRUNK_PITCH * (2 if t.key[0] in apart else 1)
                   or high + 1 < t.low or t.high + 1 < low for t in self.trunks)

    def add(self, key, x):
        low, high = self.span(key)
        if not self.free(x, low, high):
            raise AssertionError(f"trunk of {key[0]} collides")
        self.trunks.append(Trunk(key, x, low, high))
        if x != 0:
            mirrored = image(key)
            self.trunks.append(Trunk(mirrored, -x, *self.span(mirrored)))

    def place_trunks(self, fixed: dict[str, int]) -> None:
        """Trunks on columns a trunk pitch apart; the P half takes negative columns."""
        wanted = [key for key in self.routed if key[0] not in SUPPLIES and key[1] != "R"
                  and (len(self.channels[key]) > 1 or key[0] in cell.PORTS or key[0] in cell.PROBED
                       or key[0] in self.linked)]
        for key in sorted(k for k in wanted if k[0] in fixed and k[1] == own_side(k[0])):
            self.add(key, fixed[key[0]] * pr.TRUNK_PITCH)

        # the cross-coupled nets first, so that they take the columns nearest their terminals
        rest = [k for k in wanted if not (k[0] in fixed and k[1] == own_side(k[0]))]
        for key in sorted(rest, key=lambda k: (k[0] not in self.linked, 0 not in self.xs[k], k)):
            low, high = self.span(key)
            start = round(sum(self.xs[key]) / len(self.xs[key]) / pr.TRUNK_PITCH)
            lowest = 0 if key[1] == "A" else -1

            # a free column between the latch nodes keeps their coupling low
            apart = ("lp", "ln") if key[0] in ("lp", "ln") else ()
            for column in _columns(min(start, lowest)):
                x = column * pr.TRUNK_PITCH
                if column <= lowest and self.free(x, low, high, apart) and self.free(-x, low, high, apart):
                    self.add(key, x)
                    break
            else:
                raise AssertionError(f"no room for a trunk of {key[0]}")

    # tracks
    def pack_tracks(self) -> None:
        """Track of every piece in each channel; the right half takes the mirror image."""
        self.spans = {}
        trunk_x = defaultdict(list)
        for trunk in self.trunks:
            trunk_x[trunk.key].append(trunk.x)
        for index, row in enumerate(self.rows):
            for part in ("sd", "gate"):
                nets = defaultdict(list)
                for key, x in self.terminals[(index, part)]:
                    if key in self.routed:
                        nets[key].append(x)
                intervals = {}
                for key, points in nets.items():
                    ends = [x - pr.VIA_END for x in points] + [x + pr.VIA_END for x in points]
                    ends += [x - pr.VIA2_END for x in trunk_x[key]] + [x + pr.VIA2_END for x in trunk_x[key]]
                    intervals[key] = (min(ends), max(ends))
                first = row.sd_first if part == "sd" else row.gate_first
                tracks = _pack({k: v for k, v in intervals.items() if k[1] != "R"},
                               [(n, own_side(n)) for n in first])
                for key in intervals:
                    if key[1] == "R":
                        tracks[key] = tracks[image(key)]
                if part == "sd":
                    row.sd_tracks = tracks
                else:
                    row.gate_tracks = tracks
                self.spans[(index, part)] = intervals
                for key, (low, high) in intervals.items():
                    if key[1] == "L" and -2 * high < nm("m2_space"):
                        raise AssertionError(f"track of {key[0]} reaches the axis")


def _columns(start: int):
    yield start
    for k in range(1, 200):
        yield start - k
        yield start + k


def _pack(items: dict, first: list) -> dict:
    """Track of each piece; supplies take whole tracks, pieces in first come first."""
    tracks: dict = {}
    ends: list[int] = []
    head = [key for key in first if key in items]
    rest = sorted((k for k in items if k not in head), key=lambda k: (k[0] not in SUPPLIES, items[k][0], k))
    for key in head:
        tracks[key] = len(ends)
        ends.append(items[key][1] if key[0] not in SUPPLIES else 10**12)
    for key in rest:
        low, high = items[key]
        for k, end in enumerate(ends):
            if key[0] not in SUPPLIES and key not in head and low > end + TRACK_GAP:
                ends[k] = high
                tracks[key] = k
                break
        else:
            tracks[key] = len(ends)
            ends.append(high if key[0] not in SUPPLIES else 10**12)
    return tracks


def _fixed_trunks(rows: list[Row]) -> dict[str, int]:
    """Trunk columns of the array's nets in the P half, and of the tail."""
    array = rows[1:1 + ROWS]
    edge = min(row.islands[0].x0 for row in array)
    first = -(-(2 * RING_GAP - edge) // pr.TRUNK_PITCH)
    fixed = {gate_net(group, "P"): -(first + k) for k, group in enumerate(GROUP_ORDER)}
    fixed["clkc"] = -(first + len(GROUP_ORDER))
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
    router = Router(rows, band)
    router.place_trunks(_fixed_trunks(rows))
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
    p_bottom = 0
    y = p_bottom + ring + RING_GAP
    for row in nmos:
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
        keys = [(net, own_side(net))] + [(net, side) for side in "LRA" if side != own_side(net)]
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
