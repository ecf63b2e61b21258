# ------------------------------------------------------------------
# router.py    channel router of mirrored transistor rows
# ------------------------------------------------------------------
from __future__ import annotations

from collections import Counter, defaultdict
from dataclasses import dataclass
from typing import Callable

from tallysar.layout import primitives as pr
from tallysar.layout.tech import nm

TRACK_GAP = 200                   # ends of two met2 tracks sharing a line (nm)


# ------------------------------------------------------------------
# Nets and pieces
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Nets:
    """How the nets of a cell drawn as two mirror images map between its halves."""
    mirror: Callable[[str], str]
    axis: frozenset[str]                       # nets on the axis, their own images
    left: frozenset[str]                       # nets whose own half is the left one
    kept: frozenset[str]                       # routed with a single terminal (ports, probed)
    apart: frozenset[str] = frozenset()        # trunks two pitches from each other
    supplies: tuple[str, ...] = ("vdd", "vss")

    # A piece is the part of a net in one half, or a net of the axis. A
    # net with terminals in both halves has a piece in each, and the two
    # pieces meet in the crossing channel.
    def piece(self, net: str, x: int) -> tuple[str, str]:
        if net in self.axis:
            return net, "A"
        return net, "L" if x < 0 else "R"

    def image(self, key: tuple[str, str]) -> tuple[str, str]:
        net, side = key
        return self.mirror(net), {"L": "R", "R": "L", "A": "A"}[side]

    def own_side(self, net: str) -> str:
        if net in self.axis:
            return "A"
        return "L" if net in self.left else "R"


# ------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------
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
    """Tracks, trunks and crossing links, chosen in the left half and mirrored.

    A row holds islands, each with terminals() giving the x of its source
    and drain columns and of its gates, and the nets sds and gates. The
    row's sd_first and gate_first nets take the first tracks, and the
    router writes the track of each piece to sd_tracks and gate_tracks.
    band is the channel index at which the crossing links lie.
    """

    def __init__(self, rows: list, band: float, nets: Nets):
        self.rows = rows
        self.band = band
        self.nets = nets
        self.terminals = {}                       # (row, part): [(key, x)]
        for index, row in enumerate(rows):
            sds, gates = [], []
            for island in row.islands:
                xs, xg = island.terminals()
                sds += [(nets.piece(n, x), x) for n, x in zip(island.sds, xs)]
                gates += [(nets.piece(n, x), x) for n, x in zip(island.gates, xg)]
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
            if nets.mirror(net) in self.linked:
                continue
            raise AssertionError(f"{net} crosses the axis without its mirror image")

        counts = Counter(key for items in self.terminals.values() for key, _ in items)
        self.routed = {key for key in self.channels
                       if key[0] in nets.supplies or counts[key] > 1 or key[0] in nets.kept
                       or key[0] in self.linked}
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
            mirrored = self.nets.image(key)
            self.trunks.append(Trunk(mirrored, -x, *self.span(mirrored)))

    def place_trunks(self, fixed: dict[str, int]) -> None:
        """Trunks on columns a trunk pitch apart; the left half takes negative columns."""
        own_side = self.nets.own_side
        wanted = [key for key in self.routed if key[0] not in self.nets.supplies and key[1] != "R"
                  and (len(self.channels[key]) > 1 or key[0] in self.nets.kept
                       or key[0] in self.linked)]
        for key in sorted(k for k in wanted if k[0] in fixed and k[1] == own_side(k[0])):
            self.add(key, fixed[key[0]] * pr.TRUNK_PITCH)

        # the linked nets first, so that they take the columns nearest their terminals
        rest = [k for k in wanted if not (k[0] in fixed and k[1] == own_side(k[0]))]
        for key in sorted(rest, key=lambda k: (k[0] not in self.linked, 0 not in self.xs[k], k)):
            low, high = self.span(key)
            start = round(sum(self.xs[key]) / len(self.xs[key]) / pr.TRUNK_PITCH)
            lowest = 0 if key[1] == "A" else -1

            # a free column between the nets kept apart keeps their coupling low
            apart = self.nets.apart if key[0] in self.nets.apart else ()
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
                               [(n, self.nets.own_side(n)) for n in first], self.nets.supplies)
                for key in intervals:
                    if key[1] == "R":
                        tracks[key] = tracks[self.nets.image(key)]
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


def _pack(items: dict, first: list, supplies: tuple[str, ...]) -> dict:
    """Track of each piece; supplies take whole tracks, pieces in first come first."""
    tracks: dict = {}
    ends: list[int] = []
    head = [key for key in first if key in items]
    rest = sorted((k for k in items if k not in head), key=lambda k: (k[0] not in supplies, items[k][0], k))
    for key in head:
        tracks[key] = len(ends)
        ends.append(items[key][1] if key[0] not in supplies else 10**12)
    for key in rest:
        low, high = items[key]
        for k, end in enumerate(ends):
            if key[0] not in supplies and key not in head and low > end + TRACK_GAP:
                ends[k] = high
                tracks[key] = k
                break
        else:
            tracks[key] = len(ends)
            ends.append(high if key[0] not in supplies else 10**12)
    return tracks
