# ------------------------------------------------------------------
# gmid.py    gm/ID tables swept in ngspice, and their lookup
# ------------------------------------------------------------------
from __future__ import annotations

import io
import itertools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy
import pandas
from scipy import optimize

from tallysar.kit import device_models, require_kit
from tallysar.layout.primitives import DIFF_END
from tallysar.sizing.search import SizingError, finite, greatest, least
from tallysar.spec import checked_value, load_corners
from tallysar.tomlfile import read_toml

# ------------------------------------------------------------------
# Table layout
# ------------------------------------------------------------------
# A pfet's voltages and current are magnitudes (vgs = Vs - Vg, vds =
# Vs - Vd, vsb = Vb - Vs), so both devices read alike. The model's cgg,
# cgd and cbd are intrinsic only, so the columns are the capacitances
# that an AC measurement between the terminals sees:
#   cgg = cgg + cgso + cgdo + cgbo
#   cgd = cgdo - cgd
#   cdb = capbd - cbd
# capbd is that of a drawn single-finger device, whose source and drain
# reach DIFF_END past the gate.
TEXT_COLUMNS    = ("corner", "device")
GRID_COLUMNS    = ("w", "l", "vds", "vsb", "vgs")
MEASURED        = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgd", "cdb")
DERIVED         = ("gm_id", "id_w", "ft")
COLUMNS         = TEXT_COLUMNS + GRID_COLUMNS + MEASURED + DERIVED
NUMERIC         = GRID_COLUMNS + MEASURED + DERIVED

# model quantities saved by the sweep
MODEL_VALUES    = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgd", "cbd",
                   "cgso", "cgdo", "cgbo", "capbd")

# columns interpolated in their logarithm, since they grow exponentially
# with vgs in weak inversion
LOG_COLUMNS     = ("id", "gm", "gds", "gmb")

INDEX           = "gmid.json"
POLARITY        = {"nfet": 1, "pfet": -1}
DIFF_END_UM     = DIFF_END / 1000
GRID_TOLERANCE  = 1e-9
DERIVED_RTOL    = 1e-5
SWEPT_RATIO     = 10.0


@dataclass(frozen=True)
class Device:
    kind:   str
    model:  str

    @property
    def polarity(self) -> int:
        return POLARITY[self.kind]


# ------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------
@dataclass(frozen=True)
class CheckBias:
    l_um:   float
    vgs_v:  float
    vds_v:  float
    vsb_v:  float


@dataclass(frozen=True)
class SweepPlan:
    kit:            str
    devices:        tuple[Device, ...]
    corners:        tuple[dict, ...]
    width_um:       float
    lengths_um:     tuple[float, ...]
    vds_v:          tuple[float, ...]
    vsb_v:          tuple[float, ...]
    vgs_min_v:      float
    vgs_max_v:      float
    vgs_step_v:     float
    vgs_to_supply:  bool
    check_corners:  tuple[str, ...]
    check_bias:     CheckBias
    source:         str = ""

    def vgs_grid(self, corner: dict) -> numpy.ndarray:
        top = max(self.vgs_max_v, corner["vdd"]) if self.vgs_to_supply else self.vgs_max_v
        steps = math.ceil(round((top - self.vgs_min_v) / self.vgs_step_v, 6))
        return numpy.round(self.vgs_min_v + self.vgs_step_v * numpy.arange(steps + 1), 9)

    def curves(self) -> list[tuple[float, float, float]]:
        return list(itertools.product(self.lengths_um, self.vds_v, self.vsb_v))


def _number(table, key, where, low, high):
    if key not in table:
        raise SizingError(f"{where}.{key}: missing")
    return checked_value(f"{where}.{key}", table[key], float, low, high)


def _numbers(table, key, where, low, high):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SizingError(f"{where}.{key}: expected a list of numbers, got {values!r}")
    out = tuple(_number({key: v}, key, where, low, high) for v in values)
    if list(out) != sorted(set(out)):
        raise SizingError(f"{where}.{key}: values must rise and differ, got {values!r}")
    return out


def read_plan(path: str | Path) -> SweepPlan:
    """The sweep plan, with every key checked and named when wrong."""
    raw = read_toml(path)
    known = {"kit", "corner_files", "sweep", "check"}
    unknown = sorted(set(raw) - known)
    if unknown:
        raise SizingError(f"{path}: {unknown[0]}: unknown key")
    kit = raw.get("kit")
    names = require_kit(kit)

    files = raw.get("corner_files")
    if not isinstance(files, list) or not files or not all(isinstance(f, str) for f in files):
        raise SizingError(f"{path}: corner_files: expected a list of limits files, got {files!r}")
    corners = load_corners(files, kit)

    sweep = raw.get("sweep")
    if not isinstance(sweep, dict):
        raise SizingError(f"{path}: sweep: missing table")
    sweep_keys = {"devices", "corners", "width_um", "lengths_um", "vds_v", "vsb_v", "vgs_min_v",
                  "vgs_max_v", "vgs_step_v", "vgs_to_supply"}
    unknown = sorted(set(sweep) - sweep_keys)
    if unknown:
        raise SizingError(f"{path}: sweep.{unknown[0]}: unknown key")
    kinds = sweep.get("devices")
    if not isinstance(kinds, list) or not kinds or len(set(map(str, kinds))) != len(kinds):
        raise SizingError(f"{path}: sweep.devices: expected a list of nfet and pfet, got {kinds!r}")
    for kind in kinds:
        if kind not in POLARITY:
            raise SizingError(f"{path}: sweep.devices: '{kind}' is not nfet or pfet")
    devices = tuple(Device(kind, names[kind]) for kind in kinds)
    chosen = sweep.get("corners", [c["name"] for c in corners])
    if not isinstance(chosen, list) or not chosen:
        raise SizingError(f"{path}: sweep.corners: expected a list of corner names, got {chosen!r}")
    for name in chosen:
        if name not in [c["name"] for c in corners]:
            raise SizingError(f"{path}: sweep.corners: '{name}' is not a corner of {', '.join(files)}")
    corners = [c for c in corners if c["name"] in chosen]
    to_supply = sweep.get("vgs_to_supply")
    if not isinstance(to_supply, bool):
        raise SizingError(f"{path}: sweep.vgs_to_supply: expected true or false, got {to_supply!r}")

    swept = f"{path}: sweep"
    vgs_min = _number(sweep, "vgs_min_v", swept, -1.0, 3.3)
    vgs_max = _number(sweep, "vgs_max_v", swept, 0.0, 3.3)
    step = _number(sweep, "vgs_step_v", swept, 1e-4, 0.1)
    if vgs_max - vgs_min < 4 * step:
        raise SizingError(f"{swept}.vgs_max_v: the sweep must hold at least five points")

    check = raw.get("check")
    if not isinstance(check, dict):
        raise SizingError(f"{path}: check: missing table")
    unknown = sorted(set(check) - {"corners", "l_um", "vgs_v", "vds_v", "vsb_v"})
    if unknown:
        raise SizingError(f"{path}: check.{unknown[0]}: unknown key")
    check_corners = check.get("corners")
    corner_names = [c["name"] for c in corners]
    if not isinstance(check_corners, list) or not check_corners:
        raise SizingError(f"{path}: check.corners: expected at least one corner, got {check_corners!r}")
    for name in check_corners:
        if name not in corner_names:
            raise SizingError(f"{path}: check.corners: '{name}' is not a swept corner")
    where = f"{path}: check"
    bias = CheckBias(_number(check, "l_um", where, 0.15, 100.0), _number(check, "vgs_v", where, -1.0, 3.3),
                     _number(check, "vds_v", where, 0.0, 3.3), _number(check, "vsb_v", where, 0.0, 3.3))

    plan = SweepPlan(
        kit=kit, devices=devices, corners=tuple(corners),
        width_um=_number(sweep, "width_um", swept, 0.42, 100.0),
        lengths_um=_numbers(sweep, "lengths_um", swept, 0.15, 100.0),
        vds_v=_numbers(sweep, "vds_v", swept, 0.0, 3.3),
        vsb_v=_numbers(sweep, "vsb_v", swept, 0.0, 3.3),
        vgs_min_v=vgs_min, vgs_max_v=vgs_max, vgs_step_v=step, vgs_to_supply=to_supply,
        check_corners=tuple(check_corners), check_bias=bias, source=str(path))
    for label, value, grid in (("l_um", bias.l_um, plan.lengths_um), ("vds_v", bias.vds_v, plan.vds_v),
                               ("vsb_v", bias.vsb_v, plan.vsb_v)):
        if not any(abs(value - g) <= GRID_TOLERANCE for g in grid):
            raise SizingError(f"{path}: check.{label}: {value} is not a swept value")
    on_grid = abs(round((bias.vgs_v - vgs_min) / step) * step + vgs_min - bias.vgs_v) <= GRID_TOLERANCE
    if not on_grid or not vgs_min <= bias.vgs_v <= vgs_max:
        raise SizingError(f"{path}: check.vgs_v: {bias.vgs_v} is not a point of the vgs sweep")
    return plan


# ------------------------------------------------------------------
# Sweep decks
# ------------------------------------------------------------------
def diffusion(width_um: float) -> str:
    area = width_um * DIFF_END_UM
    perimeter = 2 * (width_um + DIFF_END_UM)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def model_path(device: Device, instance: str, quantity: str) -> str:
    return f"@m.{instance}.m{device.model}[{quantity}]"


def sweep_deck(plan: SweepPlan, device: Device, corner: dict, output: str) -> str:
    """One run: every length, vds and vsb of one device, sharing the gate sweep."""
    s = device.polarity
    grid = plan.vgs_grid(corner)
    lines = [f"gm/ID sweep of {device.model} at {corner['name']}",
             f"* process {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C",
             *device_models(plan.kit, corner["process"], [device.model]),
             f".temp {corner['temp']:g}",
             "",
             "Vgs g 0 0"]
    saves, vectors = [], []
    for k, (l, vds, vsb) in enumerate(plan.curves()):
        lines += [f"Vd{k} d{k} 0 {s * vds:g}",
                  f"Vb{k} b{k} 0 {-s * vsb:g}",
                  f"X{k} d{k} g 0 b{k} {device.model} w={plan.width_um:g} l={l:g} {diffusion(plan.width_um)}"]
        paths = [model_path(device, f"x{k}", quantity) for quantity in MODEL_VALUES]
        saves.append("save " + " ".join(paths))
        vectors += paths

    # One save line an instance. A save line of some thousands of entries
    # is dropped without an error, and the vectors then hold the device's
    # last operating point instead of the sweep. The saved vectors are
    # written as they are, since a let for each costs time that grows
    # with the square of their number.
    lines += dc_control(saves, f"dc Vgs {s * grid[0]:.6g} {s * grid[-1]:.6g} {s * plan.vgs_step_v:.6g}",
                        output, vectors)
    return "\n".join(lines)


def dc_control(saves: list[str], sweep: str, output: str, vectors: list[str]) -> list[str]:
    """Control block of a one-thread DC sweep that writes VECTORS with their names."""
    return ["",
            ".control",
            "set num_threads=1",
            *saves,
            sweep,
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            f"wrdata {output} " + " ".join(vectors),
            ".endc",
            ".end",
            ""]


def read_columns(text: str, source: str, names: list[str],
                 rows: int | None = None) -> tuple[numpy.ndarray, dict]:
    """Scale and named columns of a wrdata file with a header of vector names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SizingError(f"{source}: empty output")
    header = lines[0].split()
    for name in names:
        if name not in header:
            raise SizingError(f"{source}:1: no vector {name}")
    try:
        array = numpy.array(" ".join(lines[1:]).split(), dtype=float)
    except ValueError:
        array = None
    if array is None or array.size != (len(lines) - 1) * len(header) or not numpy.isfinite(array).all():
        for number, line in enumerate(lines[1:], 2):
            fields = line.split()
            if len(fields) != len(header):
                raise SizingError(f"{source}:{number}: {len(fields)} fields, expected {len(header)}")
            for name, text in zip(header, fields):
                finite(text, f"{source}:{number}: {name}")
        raise SizingError(f"{source}: unreadable output")
    array = array.reshape(len(lines) - 1, len(header))
    if rows is not None and len(array) != rows:
        raise SizingError(f"{source}: {len(array)} rows, expected {rows}")
    return array[:, 0], {name: array[:, header.index(name)] for name in names}


def derive(columns: dict, width_um: float) -> dict:
    """gm/ID, ID/W (A/um) and fT from the measured columns."""
    out = dict(columns)
    out["gm_id"] = columns["gm"] / columns["id"]
    out["id_w"] = columns["id"] / width_um
    out["ft"] = columns["gm"] / (2 * math.pi * columns["cgg"])
    return out


def sweep_frame(plan: SweepPlan, device: Device, corner: dict, text: str, source: str) -> pandas.DataFrame:
    """The table of one sweep run's output, a row for each curve and vgs."""
    s = device.polarity
    grid = plan.vgs_grid(corner)
    names = [model_path(device, f"x{k}", q) for k in range(len(plan.curves())) for q in MODEL_VALUES]
    scale, data = read_columns(text, source, names, rows=len(grid))
    if numpy.max(numpy.abs(s * scale - grid)) > 1e-6:
        raise SizingError(f"{source}: the gate sweep does not follow the plan's vgs grid")

    parts = []
    for k, (l, vds, vsb) in enumerate(plan.curves()):
        raw = {q: data[model_path(device, f"x{k}", q)] for q in MODEL_VALUES}
        measured = {
            "id":  raw["id"],
            "gm":  raw["gm"],
            "gds": raw["gds"],
            "gmb": raw["gmbs"],
            "vth": numpy.abs(raw["vth"]),
            "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
            "cgd": raw["cgdo"] - raw["cgd"],
            "cdb": raw["capbd"] - raw["cbd"],
        }
        if not numpy.max(measured["id"]) > SWEPT_RATIO * numpy.min(numpy.abs(measured["id"])):
            raise SizingError(f"{source}: id of the curve at l={l:g} vds={vds:g} vsb={vsb:g} does not "
                              f"change along the sweep, so its vectors were not saved")
        columns = {"corner": corner["name"], "device": device.model, "w": plan.width_um,
                   "l": l, "vds": vds, "vsb": vsb, "vgs": grid, **derive(measured, plan.width_um)}
        parts.append(pandas.DataFrame(columns, columns=list(COLUMNS)))
    return pandas.concat(parts, ignore_index=True)


# ------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------
def table_name(device: Device, corner: dict) -> str:
    return f"{device.kind}_{corner['name']}.csv"


def write_table(path: Path, frame: pandas.DataFrame, device: Device, corner: dict, generator: str) -> None:
    # one format string a row, about five times faster than to_csv
    row = ",".join(["%s"] * len(TEXT_COLUMNS) + ["%.9g"] * len(NUMERIC))
    values = frame[list(COLUMNS)].itertuples(index=False, name=None)
    with open(path, "w") as stream:
        stream.write(f"# gm/ID table of {device.model} at {corner['name']} (process {corner['process']}, "
                     f"{corner['vdd']:g} V, {corner['temp']:g} C)\n")
        stream.write(f"# generated by {generator}; never edited by hand\n")
        stream.write("# units V, A, S, F, um, A/um, Hz; pfet voltages and currents as magnitudes\n")
        stream.write(",".join(COLUMNS) + "\n")
        stream.write("\n".join(row % values for values in values) + "\n")


@dataclass
class Curve:
    l:        float
    vds:      float
    vsb:      float
    columns:  dict = field(default_factory=dict)

    @property
    def vgs(self) -> numpy.ndarray:
        return self.columns["vgs"]


@dataclass
class Table:
    path:     str
    corner:   str
    device:   str
    width:    float
    curves:   dict

    def axis(self, position: int) -> list[float]:
        return sorted({key[position] for key in self.curves})


def _first_bad_line(path: Path, lines: list[str], first: int) -> None:
    """Raise for the first data line that is short, long or not a number."""
    for number, line in enumerate(lines[first:], first + 1):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise SizingError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        for name, text in zip(COLUMNS, fields):
            if name in TEXT_COLUMNS:
                if not text.strip():
                    raise SizingError(f"{path}:{number}: column {name} is empty")
                continue
            finite(text, f"{path}:{number}: column {name}")


def _frame(path: Path) -> tuple[pandas.DataFrame, int]:
    """The rows of a table file and the file line of its first row."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    lines = text.splitlines()
    skip = 0
    while skip < len(lines) and lines[skip].startswith("#"):
        skip += 1
    if skip >= len(lines):
        raise SizingError(f"{path}: no header line")
    if tuple(lines[skip].split(",")) != COLUMNS:
        raise SizingError(f"{path}:{skip + 1}: header is not {','.join(COLUMNS)}")
    if len(lines) == skip + 1:
        raise SizingError(f"{path}: no rows")

    types = {**{name: str for name in TEXT_COLUMNS}, **{name: float for name in NUMERIC}}
    try:
        frame = pandas.read_csv(io.StringIO(text), skiprows=skip, dtype=types)
    except ValueError:
        frame = None
    bad = frame is None or frame.isna().any().any() or not numpy.isfinite(frame[list(NUMERIC)].to_numpy()).all()
    if bad:
        _first_bad_line(path, lines, skip + 1)
        raise SizingError(f"{path}: unreadable table")
    if len(frame) != len(lines) - skip - 1:
        raise SizingError(f"{path}: {len(frame)} rows read of {len(lines) - skip - 1} lines")
    return frame, skip + 2


def read_table(path: str | Path) -> Table:
    """A table file, refused whole if any line is short, garbled or out of order."""
    path = Path(path)
    frame, first = _frame(path)
    for name in TEXT_COLUMNS + ("w",):
        differs = frame[name] != frame[name].iloc[0]
        if differs.any():
            row = int(numpy.argmax(differs.to_numpy()))
            raise SizingError(f"{path}:{first + row}: {name} {frame[name].iloc[row]} differs from "
                              f"{frame[name].iloc[0]} of the first row")

    curves = {}
    for key, group in frame.groupby(["l", "vds", "vsb"], sort=False):
        lines = group.index.to_numpy() + first
        columns = {name: group[name].to_numpy() for name in NUMERIC}
        steps = numpy.diff(columns["vgs"])
        if len(group) < 2 or numpy.any(steps <= 0):
            bad = lines[int(numpy.argmax(steps <= 0)) + 1] if len(group) > 1 else lines[0]
            raise SizingError(f"{path}:{bad}: vgs does not rise along the curve at l={key[0]:g} "
                              f"vds={key[1]:g} vsb={key[2]:g}")
        if numpy.any(numpy.diff(group.index.to_numpy()) != 1):
            raise SizingError(f"{path}:{lines[0]}: the curve at l={key[0]:g} vds={key[1]:g} vsb={key[2]:g} "
                              f"is split over the file")
        positive = numpy.all([columns[name] > 0 for name in LOG_COLUMNS], axis=0)
        if not positive.all():
            raise SizingError(f"{path}:{lines[int(numpy.argmax(~positive))]}: "
                              f"{', '.join(LOG_COLUMNS)} must be positive")
        again = derive({m: columns[m] for m in MEASURED}, float(columns["w"][0]))
        for name in DERIVED:
            agrees = numpy.isclose(columns[name], again[name], rtol=DERIVED_RTOL, atol=0)
            if not agrees.all():
                raise SizingError(f"{path}:{lines[int(numpy.argmax(~agrees))]}: column {name} does not "
                                  f"follow from the measured columns")
        curves[tuple(float(k) for k in key)] = Curve(*key, columns=columns)

    table = Table(str(path), frame["corner"].iloc[0], frame["device"].iloc[0], float(frame["w"].iloc[0]), curves)
    grids = [table.axis(k) for k in range(3)]
    for key in itertools.product(*grids):
        if key not in curves:
            raise SizingError(f"{path}: no curve at l={key[0]:g} vds={key[1]:g} vsb={key[2]:g}")
    first_grid = next(iter(curves.values())).vgs
    for key, curve in curves.items():
        if len(curve.vgs) != len(first_grid) or numpy.any(numpy.abs(curve.vgs - first_grid) > GRID_TOLERANCE):
            raise SizingError(f"{path}: the curve at l={key[0]:g} vds={key[1]:g} vsb={key[2]:g} "
                              f"has another vgs grid")
    return table


# ------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------
def _bracket(grid: list[float], value: float, name: str, where: str) -> list[tuple[float, float]]:
    """(grid value, weight) pairs that interpolate VALUE, never beyond the grid."""
    for g in grid:
        if abs(value - g) <= GRID_TOLERANCE:
            return [(g, 1.0)]
    if not grid[0] < value < grid[-1]:
        raise SizingError(f"{where}: {name} = {value:g} is outside the swept {grid[0]:g} to {grid[-1]:g}")
    upper = next(k for k, g in enumerate(grid) if g > value)
    low, high = grid[upper - 1], grid[upper]
    t = (value - low) / (high - low)
    return [(low, 1 - t), (high, t)]


def _blend(parts: list[tuple[dict, float]], name: str):
    if name in LOG_COLUMNS:
        return math.exp(sum(w * math.log(p[name]) for p, w in parts))
    return sum(w * p[name] for p, w in parts)


def _on_curve(curve: Curve, vgs: float, where: str) -> dict:
    grid = curve.vgs
    pairs = _bracket(list(grid), vgs, "vgs", where)
    parts = [({m: float(curve.columns[m][int(numpy.searchsorted(grid, g))]) for m in MEASURED}, w)
             for g, w in pairs]
    return {m: _blend(parts, m) for m in MEASURED}


class Tables:
    """Tables of one sweep, keyed by device kind and corner."""

    def __init__(self, tables: dict):
        self.tables = dict(tables)

    @property
    def corners(self) -> list[str]:
        return list(dict.fromkeys(corner for _, corner in self.tables))

    def table(self, kind: str, corner: str) -> Table:
        if (kind, corner) not in self.tables:
            raise SizingError(f"gm/ID: no table of {kind} at corner {corner}")
        return self.tables[(kind, corner)]

    def at_vgs(self, kind: str, corner: str, l: float, vds: float, vsb: float, vgs: float) -> dict:
        """Every column at one bias, linear in vgs, vds and vsb (id and gm in their logarithm)."""
        table = self.table(kind, corner)
        where = f"gm/ID {kind} {corner}"
        length = next((g for g in table.axis(0) if abs(g - l) <= GRID_TOLERANCE), None)
        if length is None:
            raise SizingError(f"{where}: l = {l:g} is not a swept length "
                              f"({', '.join(f'{g:g}' for g in table.axis(0))}); the kit is binned in L")
        parts = []
        for (d, wd), (b, wb) in itertools.product(_bracket(table.axis(1), vds, "vds", where),
                                                  _bracket(table.axis(2), vsb, "vsb", where)):
            parts.append((_on_curve(table.curves[(length, d, b)], vgs, where), wd * wb))
        row = {m: _blend(parts, m) for m in MEASURED}
        row = {k: float(v) for k, v in derive(row, table.width).items()}
        row.update(corner=corner, device=table.device, w=table.width, l=l, vds=vds, vsb=vsb, vgs=vgs)
        return row

    def at_gm_id(self, kind: str, corner: str, l: float, vds: float, vsb: float, gm_id: float) -> dict:
        """The row whose gm/ID is GM_ID, above the gm/ID peak (moderate and strong inversion)."""
        table = self.table(kind, corner)
        where = f"gm/ID {kind} {corner}"
        grid = [float(g) for g in next(iter(table.curves.values())).vgs]
        values = [self.at_vgs(kind, corner, l, vds, vsb, g)["gm_id"] for g in grid]
        peak = greatest(range(len(grid)), key=lambda k: values[k], what="gm/ID peak")
        if gm_id > values[peak]:
            raise SizingError(f"{where}: gm/ID = {gm_id:g} /V is above the greatest {values[peak]:.4g} /V "
                              f"at this bias")
        if gm_id < values[-1]:
            raise SizingError(f"{where}: gm/ID = {gm_id:g} /V is below the least {values[-1]:.4g} /V "
                              f"at vgs = {grid[-1]:g} V")
        k = next(k for k in range(peak, len(grid)) if values[k] <= gm_id)
        if values[k] == gm_id:
            return self.at_vgs(kind, corner, l, vds, vsb, grid[k])
        vgs = optimize.brentq(lambda v: self.at_vgs(kind, corner, l, vds, vsb, v)["gm_id"] - gm_id,
                              grid[k - 1], grid[k], xtol=1e-9)
        return self.at_vgs(kind, corner, l, vds, vsb, vgs)

    def lookup(self, kind: str, corner: str, l: float, vds: float, vsb: float,
               vgs: float | None = None, gm_id: float | None = None) -> dict:
        if (vgs is None) == (gm_id is None):
            raise SizingError("gm/ID lookup: give exactly one of vgs and gm_id")
        if vgs is not None:
            return self.at_vgs(kind, corner, l, vds, vsb, vgs)
        return self.at_gm_id(kind, corner, l, vds, vsb, gm_id)

    def worst_corner(self, kind: str, quantity: str, sense: str, corners: list[str] | None = None,
                     **bias) -> dict:
        """The row of the corner with the least or greatest QUANTITY at one bias."""
        if quantity not in MEASURED + DERIVED:
            raise SizingError(f"gm/ID: no column {quantity}")
        pick = {"least": least, "greatest": greatest}.get(sense)
        if pick is None:
            raise SizingError(f"gm/ID: sense must be least or greatest, got {sense!r}")
        rows = [self.lookup(kind, corner, **bias) for corner in (corners or self.corners)]
        return pick(rows, key=lambda row: row[quantity], what=f"{sense} {quantity}")


def load_tables(folder: str | Path) -> Tables:
    """Every table of one sweep, read through its index."""
    folder = Path(folder)
    index_path = folder / INDEX
    try:
        index = json.loads(index_path.read_text())
    except OSError as error:
        raise SizingError(f"{index_path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{index_path}: not valid JSON ({error})") from None
    entries = index.get("tables") if isinstance(index, dict) else None
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{index_path}: no tables listed")
    tables = {}
    for entry in entries:
        try:
            kind, corner, name = entry["kind"], entry["corner"], entry["file"]
        except (TypeError, KeyError) as error:
            raise SizingError(f"{index_path}: a table entry lacks {error}") from None
        table = read_table(folder / name)
        if table.corner != corner:
            raise SizingError(f"{folder / name}: holds corner {table.corner}, the index says {corner}")
        tables[(kind, corner)] = table
    return Tables(tables)
