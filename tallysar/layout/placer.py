# ------------------------------------------------------------------
# placer.py    common-centroid placement of unit device groups
# ------------------------------------------------------------------
from __future__ import annotations

import functools
import itertools
import math
from collections import Counter, defaultdict
from dataclasses import dataclass

from tallysar.errors import ParameterError

DUMMY = "dummy"

# Cost of one spare slot in the choice of grid, against the log of the
# grid's aspect ratio; 2 makes 10 % spare slots weigh as a 1.22 aspect.
SPARE_WEIGHT = 2.0

# Pairings of the odd leftovers tried before the fewest runs are taken
PAIRINGS_TRIED = 12


# ------------------------------------------------------------------
# Result
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Placement:
    """Group of every finger slot, rows from the bottom, slots from the left.

    Each group is point-symmetric about the grid's centre, apart from one
    leftover unit of each group with an odd count, which faces another
    group's leftover under the half turn. Spare slots hold DUMMY.
    """
    rows: tuple[tuple[str, ...], ...]
    fingers: int

    @property
    def slots(self) -> int:
        return len(self.rows[0])

    def centroids(self) -> dict[str, tuple[float, float]]:
        return centroids(self.rows)


def centroids(rows) -> dict[str, tuple[float, float]]:
    """Centroid of each group in (slot pitches, rows) from the grid's centre."""
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    middle_x, middle_y = (len(rows[0]) - 1) / 2, (len(rows) - 1) / 2
    for r, row in enumerate(rows):
        for s, group in enumerate(row):
            entry = sums[group]
            entry[0] += s - middle_x
            entry[1] += r - middle_y
            entry[2] += 1
    return {group: (x / n, y / n) for group, (x, y, n) in sums.items()}


# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------
def grid(units: int, fingers: int = 1, aspect: float = 1.0) -> tuple[int, int]:
    """(rows, units a row) of the grid that holds the units.

    Rows are even in number and every row holds an even number of finger
    slots. aspect is the height of a row over the width of a finger slot;
    the grid nearest a square with the fewest spare slots is taken.
    """
    best = None
    for rows in range(2, max(units, 2) + 2, 2):
        per_row = -(-units // rows)
        if per_row * fingers % 2:
            per_row += 1
        spare = rows * per_row - units
        shape = abs(math.log(rows * aspect / (per_row * fingers)))
        key = (shape + SPARE_WEIGHT * spare / units, spare, rows)
        if best is None or key < best[0]:
            best = (key, rows, per_row)
    return best[1], best[2]


# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
def place(counts: dict[str, int], fingers: int = 1, aspect: float = 1.0,
          lead: str | None = None) -> Placement:
    """Place count units of each group, each unit fingers adjacent slots.

    The units of every group are spread evenly over the grid, and those
    of lead are spaced first, so that the other groups fall between them.
    The result does not depend on the order of counts.
    """
    counts = _checked(counts)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ParameterError(f"fingers: expected a whole number of at least 1, got {fingers!r}")
    if lead is not None and lead not in counts:
        raise ParameterError(f"lead: {lead!r} is not one of the groups")
    return _place(tuple(counts.items()), fingers, float(aspect), lead)


@functools.lru_cache(maxsize=32)
def _place(items: tuple, fingers: int, aspect: float, lead: str | None) -> Placement:
    counts = dict(items)
    units = sum(counts.values())
    rows, per_row = grid(units, fingers, aspect)
    groups = dict(counts)
    if rows * per_row > units:
        groups[DUMMY] = rows * per_row - units
    order = sorted(groups, key=lambda g: (g != lead, g == DUMMY, -groups[g], g))
    allowed = {g: -(-groups[g] // groups[lead]) if lead else groups[g] for g in groups}

    # An orbit is a slot of the lower half with its half-turn image. The
    # leftovers take the orbits nearest the centre, central rows first.
    lower = rows // 2
    middle_x = (per_row - 1) / 2
    nearest = sorted(((r, u) for r in range(lower) for u in range(per_row)),
                     key=lambda p: (max(abs(p[1] - middle_x), lower - 0.5 - p[0]),
                                    lower - 1 - p[0], abs(p[1] - middle_x), p[1]))
    odd = sorted((g for g in groups if groups[g] % 2), key=lambda g: (groups[g], order.index(g)))
    reserved = nearest[:len(odd) // 2]

    # Full orbits along the lower half, row by row in alternate directions:
    # the lead's orbits first and evenly, off the leftovers' orbits, and
    # the other groups evenly over the orbits between them.
    path = [(r, u if r % 2 == 0 else per_row - 1 - u) for r in range(lower) for u in range(per_row)]
    leads = set()
    if lead is not None:
        orbits = groups[lead] // 2
        leads = {path[int((j + 0.5) * len(path) / orbits)] for j in range(orbits)}
        for spot in set(reserved) & leads:
            index = path.index(spot)
            free = min((p for p in path if p not in leads and p not in reserved),
                       key=lambda p: (abs(path.index(p) - index), path.index(p)))
            leads = (leads - {spot}) | {free}
    rest = [p for p in path if p not in leads and p not in reserved]
    items = []
    for rank, group in enumerate(order):
        orbits = groups[group] // 2 if group != lead else 0
        items += [((j + 0.5) * len(rest) / orbits, rank, group) for j in range(orbits)]
    items.sort()
    spread = {p: lead for p in leads}
    spread.update({p: group for p, (_, _, group) in zip(rest, items)})

    # The leftovers are paired in rising count first, and other pairings
    # are tried only while a group keeps a run between two lead units.
    best = None
    for attempt, pairs in enumerate(_pairings(odd)):
        if attempt == PAIRINGS_TRIED:
            break
        pairs.sort(key=lambda pair: (min(groups[g] for g in pair), [order.index(g) for g in pair]))
        if not _centred(pairs, reserved, groups, lower, middle_x):
            continue
        half, images = dict(spread), {}
        for (r, u), (first, second) in zip(reserved, pairs):
            if first == lead:
                first, second = second, first
            half[(r, u)] = first
            images[(rows - 1 - r, per_row - 1 - u)] = second
        trial = _fill(half, images, rows, per_row)
        excess = _untangle(trial, allowed, lead)
        if best is None or excess < best[0]:
            best = (excess, trial)
        if excess == 0:
            break
    if best is None:
        small = [g for g in odd if groups[g] == 1]
        raise ParameterError(f"counts: {len(small)} groups of one unit ({', '.join(small)}) "
                             f"cannot all lie within one pitch of the centre")

    slots = tuple(tuple(group for group in row for _ in range(fingers)) for row in best[1])
    placed = Counter(group for row in slots for group in row)
    wanted = Counter({g: n * fingers for g, n in groups.items()})
    if placed != wanted:
        raise AssertionError(f"placement: slot counts {dict(placed)} differ from {dict(wanted)}")
    return Placement(slots, fingers)


def _pairings(items: list):
    """Every way to pair the items, the neighbours in the list first."""
    if not items:
        yield []
        return
    first, rest = items[0], items[1:]
    for k, partner in enumerate(rest):
        for others in _pairings(rest[:k] + rest[k + 1:]):
            yield [(first, partner)] + others


def _centred(pairs: list, reserved: list, groups: dict, lower: int, middle_x: float) -> bool:
    """Every group's leftover moves its centroid by at most a unit pitch and a row."""
    for (r, u), pair in zip(reserved, pairs):
        dx, dy = abs(u - middle_x), lower - 0.5 - r
        if any(g != DUMMY and max(dx, dy) > groups[g] for g in pair):
            return False
    return True


def _fill(half: dict, images: dict, rows: int, per_row: int) -> list[list[str]]:
    """The whole grid from its lower half and the leftovers' images."""
    out = [[""] * per_row for _ in range(rows)]
    for (r, u), group in half.items():
        out[r][u] = group
        image = (rows - 1 - r, per_row - 1 - u)
        out[image[0]][image[1]] = images.get(image, group)
    return out


def runs(row, lead: str | None) -> Counter:
    """Longest run of each group's units in a row between two lead units."""
    longest, seen = Counter(), Counter()
    for group in row:
        if group == lead:
            seen = Counter()
            continue
        seen[group] += 1
        longest[group] = max(longest[group], seen[group])
    return longest


def _excess(row, allowed: dict, lead: str | None) -> int:
    """Units in runs longer than their group allows, dummies aside."""
    if lead is None:
        return 0
    found, seen = 0, Counter()
    for group in row:
        if group == lead:
            seen = Counter()
        elif group != DUMMY:
            seen[group] += 1
            found += seen[group] > allowed[group]
    return found


def _untangle(grid_rows: list[list[str]], allowed: dict, lead: str | None) -> int:
    """Swap orbits near each other in the lower half while the runs shrink.

    A swap moves an orbit with its image, and keeps each leftover pair at
    its distance from the centre. Returns the units still in runs longer
    than their group allows.
    """
    rows, per_row = len(grid_rows), len(grid_rows[0])
    lower, middle_x = rows // 2, (per_row - 1) / 2

    def image(p):
        return rows - 1 - p[0], per_row - 1 - p[1]

    def group(p):
        return grid_rows[p[0]][p[1]]

    def distance(p):
        return abs(p[1] - middle_x), lower - 0.5 - p[0]

    # Neighbours that are not lead units, and more so of one group, weigh
    # far less than a run, and lead the search across moves that leave
    # the runs alone.
    def cost(r):
        row = grid_rows[r]
        return 4 * per_row * _excess(row, allowed, lead) + sum(
            (a == b) + 2 * (lead is not None and a != lead and b != lead) for a, b in zip(row, row[1:]))

    def exchange(p, q):
        pairs = [(p, q)] if q == image(p) else [(p, q), (image(p), image(q))]
        for a, b in pairs:
            grid_rows[a[0]][a[1]], grid_rows[b[0]][b[1]] = grid_rows[b[0]][b[1]], grid_rows[a[0]][a[1]]

    path = [(r, u if r % 2 == 0 else per_row - 1 - u) for r in range(lower) for u in range(per_row)]
    moves = [(path[i], path[j]) for i in range(len(path)) for j in range(i + 1, len(path))
             if j < i + 4 or path[i][0] == path[j][0]]
    moves += [(p, image(p)) for p in path]
    costs = [cost(r) for r in range(rows)]
    improved = True
    while improved:
        improved = False
        for p, q in moves:
            if group(p) == group(q):
                continue
            paired = group(p) != group(image(p)) or group(q) != group(image(q))
            if q != image(p) and paired and distance(p) != distance(q):
                continue
            touched = {p[0], q[0], image(p)[0], image(q)[0]}
            exchange(p, q)
            after = {r: cost(r) for r in touched}
            if sum(after.values()) < sum(costs[r] for r in touched):
                for r, value in after.items():
                    costs[r] = value
                improved = True
            else:
                exchange(p, q)
    return sum(_excess(row, allowed, lead) for row in grid_rows)


def _checked(counts) -> dict[str, int]:
    if not isinstance(counts, dict) or not counts:
        raise ParameterError("counts: expected a table of group names and unit counts")
    for name, count in counts.items():
        if not isinstance(name, str) or not name or name == DUMMY:
            raise ParameterError(f"counts: {name!r} is not a group name")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ParameterError(f"{name}: expected a whole number of at least 1, got {count!r}")
    return {name: counts[name] for name in sorted(counts)}
