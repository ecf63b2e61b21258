# ------------------------------------------------------------------
# gmid_checks.py    cross-checks of the gm/ID tables
# ------------------------------------------------------------------
from __future__ import annotations

import math
from pathlib import Path

import numpy

from tallysar.kit import kit_root, require_kit
from tallysar.sizing.gmid import Curve, SweepPlan, Table, Tables, diffusion, read_columns
from tallysar.sizing.search import SizingError, greatest
from tallysar.spicerun import run_ngspice

BOLTZMANN_Q     = 8.617333262e-5       # k/q in V/K

# ------------------------------------------------------------------
# Limits of the checks
# ------------------------------------------------------------------
CHECK_TOLERANCE = 0.01                 # table against the separate .op
WEAK_TOLERANCE  = 0.15                 # gm/ID against 1/(n·kT/q)
WEAK_WINDOW_V   = (0.20, 0.10)         # below vth: from, to
WEAK_POINTS     = 5
STEP_V          = 0.002                # finite-difference half step
AC_HZ           = 1e6
CHECK_GMIN      = 1e-18
CHECKED         = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdb")

# instance: (gate, drain, body) offsets in units of STEP_V, AC terminal
INSTANCES = {
    "a":  ((0, 0, 0), "g"),
    "b":  ((0, 0, 0), "d"),
    "gp": ((1, 0, 0), None),
    "gn": ((-1, 0, 0), None),
    "dp": ((0, 1, 0), None),
    "dn": ((0, -1, 0), None),
    "bp": ((0, 0, 1), None),
    "bn": ((0, 0, -1), None),
}


# ------------------------------------------------------------------
# Separate .op of one device on the whole kit library
# ------------------------------------------------------------------
def check_deck(plan: SweepPlan, corner: dict, op_file: str, ac_file: str) -> str:
    """Every device of the plan at the check bias, loaded through the kit's .lib.

    The drain current comes from its source's branch current, gm, gds and
    gmb from central differences of it, and the capacitances from AC
    currents, so no model derivative of the sweep is read again.
    """
    names = require_kit(plan.kit)
    library = kit_root(plan.kit) / names["library"]
    if not library.is_file():
        raise SizingError(f"{library}: missing kit library")
    bias = plan.check_bias
    # ngspice puts gmin (1 pS by default) across every junction, which adds
    # 1.1 pA at the pfet's 1.1 V of drain reverse bias, 1.2 % of its gds at
    # sf_cold. The table holds the model's own currents, so gmin is set low.
    lines = [f"gm/ID check at {corner['name']}",
             f".lib {library} {corner['process']}",
             f".temp {corner['temp']:g}",
             f".option gmin={CHECK_GMIN:g}",
             ""]
    currents, gate_ac, drain_ac = [], [], []
    for device in plan.devices:
        s = device.polarity
        for suffix, ((dg, dd, db), ac) in INSTANCES.items():
            name = f"{device.kind}{suffix}"
            vgs = bias.vgs_v + dg * STEP_V
            vds = bias.vds_v + dd * STEP_V
            vsb = bias.vsb_v + db * STEP_V
            lines += [f"Vg{name} g{name} 0 {s * vgs:.6g}" + (" ac 1" if ac == "g" else ""),
                      f"Vd{name} d{name} 0 {s * vds:.6g}" + (" ac 1" if ac == "d" else ""),
                      f"Vb{name} b{name} 0 {-s * vsb:.6g}",
                      f"X{name} d{name} g{name} 0 b{name} {device.model} w={plan.width_um:g} "
                      f"l={bias.l_um:g} {diffusion(plan.width_um)}"]
            currents.append((f"i_{name}", f"i(vd{name})"))
        gate_ac.append((f"cg_{device.kind}", f"imag(i(vg{device.kind}a))"))
        drain_ac += [(f"cgd_{device.kind}", f"imag(i(vg{device.kind}b))"),
                     (f"cdb_{device.kind}", f"imag(i(vb{device.kind}b))")]
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "op",
              *(f"let {name} = {expression}" for name, expression in currents),
              f"wrdata {op_file} " + " ".join(name for name, _ in currents),
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              *(f"let {name} = {expression}" for name, expression in gate_ac + drain_ac),
              f"wrdata {ac_file} " + " ".join(name for name, _ in gate_ac + drain_ac),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def check_values(plan: SweepPlan, op_text: str, ac_text: str, source: str) -> dict:
    """The checked quantities of every device from the two output files."""
    kinds = [device.kind for device in plan.devices]
    _, op = read_columns(op_text, f"{source} op", [f"i_{k}{s}" for k in kinds for s in INSTANCES], rows=1)
    _, ac = read_columns(ac_text, f"{source} ac",
                         [f"{q}_{k}" for k in kinds for q in ("cg", "cgd", "cdb")], rows=1)
    omega = 2 * math.pi * AC_HZ
    values = {}
    for device in plan.devices:
        k, s = device.kind, device.polarity
        current = {suffix: -s * float(op[f"i_{k}{suffix}"][0]) for suffix in INSTANCES}
        values[k] = {
            "id":  current["a"],
            "gm":  (current["gp"] - current["gn"]) / (2 * STEP_V),
            "gds": (current["dp"] - current["dn"]) / (2 * STEP_V),
            "gmb": -(current["bp"] - current["bn"]) / (2 * STEP_V),
            "cgg": -float(ac[f"cg_{k}"][0]) / omega,
            "cgd": float(ac[f"cgd_{k}"][0]) / omega,
            "cdb": float(ac[f"cdb_{k}"][0]) / omega,
        }
    return values


def run_check(plan: SweepPlan, corner: dict, runs: Path) -> dict:
    name = f"check_{corner['name']}"
    run = run_ngspice(check_deck(plan, corner, "op.txt", "ac.txt"), runs / name, name, ["op.txt", "ac.txt"])
    op_path, ac_path = run.outputs
    values = check_values(plan, op_path.read_text(), ac_path.read_text(), str(run.deck))
    return {"corner": corner["name"], "cpu_s": round(run.cpu_s, 3), "values": values}


def compare(table_row: dict, measured: dict, where: str, tolerance: float = CHECK_TOLERANCE) -> dict:
    """Relative error of every checked quantity; any beyond TOLERANCE fails."""
    errors = {}
    for quantity in CHECKED:
        if quantity not in measured or quantity not in table_row:
            raise SizingError(f"{where}: {quantity} missing from the check")
        reference = measured[quantity]
        if not math.isfinite(reference) or reference == 0:
            raise SizingError(f"{where}: {quantity} of the separate .op is {reference!r}")
        errors[quantity] = table_row[quantity] / reference - 1
    worst = greatest(errors, key=lambda q: abs(errors[q]), what="check error")
    if abs(errors[worst]) > tolerance:
        raise SizingError(
            f"{where}: {worst} of the table {table_row[worst]:.6g} against {measured[worst]:.6g} "
            f"of the separate .op, {100 * errors[worst]:+.3f} % (limit {100 * tolerance:g} %)")
    return errors


def compare_checks(plan: SweepPlan, tables: Tables, measured: list[dict]) -> list[dict]:
    bias = plan.check_bias
    out = []
    for check in measured:
        for device in plan.devices:
            where = f"gm/ID check {device.kind} {check['corner']}"
            row = tables.lookup(device.kind, check["corner"], bias.l_um, bias.vds_v, bias.vsb_v, vgs=bias.vgs_v)
            errors = compare(row, check["values"][device.kind], where)
            out.append({"kind": device.kind, "corner": check["corner"],
                        "bias": {"l_um": bias.l_um, "vgs_v": bias.vgs_v, "vds_v": bias.vds_v, "vsb_v": bias.vsb_v},
                        "table": {q: row[q] for q in CHECKED},
                        "op": check["values"][device.kind],
                        "error_pct": {q: 100 * e for q, e in errors.items()},
                        "cpu_s": check["cpu_s"]})
    return out


# ------------------------------------------------------------------
# Weak inversion
# ------------------------------------------------------------------
def weak_inversion(vgs, current, gm, vth: float, temp_c: float, where: str,
                   tolerance: float = WEAK_TOLERANCE) -> dict:
    """gm/ID from 0.20 to 0.10 V below vth against 1/(n·kT/q).

    n comes from the slope of ln(id) over the same window, fitted by
    least squares, so the check compares the model's gm with the slope of
    its own current.
    """
    vgs, current, gm = (numpy.asarray(a, dtype=float) for a in (vgs, current, gm))
    low, high = vth - WEAK_WINDOW_V[0], vth - WEAK_WINDOW_V[1]
    inside = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
    if inside.sum() < WEAK_POINTS:
        raise SizingError(f"{where}: {int(inside.sum())} points from {low:.3f} to {high:.3f} V, "
                          f"at least {WEAK_POINTS} needed")
    if numpy.any(current[inside] <= 0):
        raise SizingError(f"{where}: id is not positive in weak inversion")
    slope = numpy.polyfit(vgs[inside], numpy.log(current[inside]), 1)[0]
    thermal = BOLTZMANN_Q * (temp_c + 273.15)
    n = 1 / (slope * thermal)
    gm_id = float(numpy.mean(gm[inside] / current[inside]))
    expected = 1 / (n * thermal)
    error = gm_id / expected - 1
    if not n >= 1:
        raise SizingError(f"{where}: slope factor n = {n:.3f} is below 1, which no device reaches")
    if abs(error) > tolerance:
        raise SizingError(f"{where}: gm/ID {gm_id:.3f} /V against 1/(n·kT/q) = {expected:.3f} /V "
                          f"(n = {n:.3f}), {100 * error:+.1f} % (limit {100 * tolerance:g} %)")
    return {"n": float(n), "gm_id": gm_id, "expected": float(expected), "error_pct": 100 * float(error),
            "window_v": [float(low), float(high)]}


def weak_inversion_table(table: Table, kind: str, temp_c: float) -> dict:
    """The weak-inversion check on every curve of one table, with its worst curve."""
    results = []
    for key, curve in table.curves.items():
        where = f"gm/ID weak inversion {kind} {table.corner} l={key[0]:g} vds={key[1]:g} vsb={key[2]:g}"
        vth = float(numpy.median(curve.columns["vth"]))
        result = weak_inversion(curve.vgs, curve.columns["id"], curve.columns["gm"], vth, temp_c, where)
        results.append({"l": key[0], "vds": key[1], "vsb": key[2], **result})
    worst = greatest(results, key=lambda r: abs(r["error_pct"]), what="weak inversion error")
    return {"curves": len(results), "worst": worst,
            "n_range": [min(r["n"] for r in results), max(r["n"] for r in results)]}


def weak_inversion_summary(tables: list[dict]) -> dict:
    """The worst curve and the range of n over the tables' checks."""
    worst = greatest(tables, key=lambda t: abs(t["worst"]["error_pct"]), what="weak inversion error")
    return {"curves": sum(t["curves"] for t in tables),
            "worst": dict(worst["worst"], kind=worst["kind"], corner=worst["corner"]),
            "n_range": [min(t["n_range"][0] for t in tables), max(t["n_range"][1] for t in tables)],
            "tables": tables}


# ------------------------------------------------------------------
# First-pass operating point of the comparator unit
# ------------------------------------------------------------------
def at_overdrive(tables: Tables, kind: str, corner: str, l: float, vds: float, vsb: float,
                 overdrive: float) -> dict:
    """The row at vgs = vth + OVERDRIVE, with vth read at that bias."""
    table = tables.table(kind, corner)
    vgs_low = float(next(iter(table.curves.values())).vgs[0])
    vth = tables.lookup(kind, corner, l, vds, vsb, vgs=vgs_low)["vth"]
    return tables.lookup(kind, corner, l, vds, vsb, vgs=vth + overdrive)


def curve_of(tables: Tables, kind: str, corner: str, l: float, vds: float, vsb: float) -> Curve:
    table = tables.table(kind, corner)
    for key, curve in table.curves.items():
        if all(abs(a - b) <= 1e-9 for a, b in zip(key, (l, vds, vsb))):
            return curve
    raise SizingError(f"gm/ID {kind} {corner}: no curve at l={l:g} vds={vds:g} vsb={vsb:g}")


# ------------------------------------------------------------------
# Interpolation against the left-out curves of a dense sweep
# ------------------------------------------------------------------
STUDY_QUANTITIES = ("id", "gm", "gm_id", "ft", "cgg", "gds")


def interpolation_errors(dense: Tables, vds_grid, vsb_grid, vds_band, stride: int = 5,
                         quantities=STUDY_QUANTITIES) -> dict:
    """95th percentile and largest relative error of the lookup on a sub-grid.

    Each table of DENSE is cut down to VDS_GRID and VSB_GRID, and every
    curve left out with its vds inside VDS_BAND is looked up at every
    STRIDE-th vgs from 0.1 V below its threshold to 1.7 V.
    """
    errors = {q: [] for q in quantities}
    for (kind, corner), table in dense.tables.items():
        for grid, position, name in ((vds_grid, 1, "vds"), (vsb_grid, 2, "vsb")):
            missing = [g for g in grid if not any(abs(g - a) <= 1e-9 for a in table.axis(position))]
            if missing:
                raise SizingError(f"gm/ID study: {name} {missing[0]:g} is not a curve of {kind} {corner}")
        kept = {key: curve for key, curve in table.curves.items()
                if any(abs(key[1] - g) <= 1e-9 for g in vds_grid) and any(abs(key[2] - g) <= 1e-9 for g in vsb_grid)}
        small = Tables({(kind, corner): Table(table.path, table.corner, table.device, table.width, kept)})
        for key, curve in table.curves.items():
            if key in kept or not vds_band[0] <= key[1] <= vds_band[1]:
                continue
            if not (vds_grid[0] <= key[1] <= vds_grid[-1] and vsb_grid[0] <= key[2] <= vsb_grid[-1]):
                continue
            vth = float(numpy.median(curve.columns["vth"]))
            for j in range(0, len(curve.vgs), stride):
                vgs = float(curve.vgs[j])
                if vth - 0.1 <= vgs <= 1.7:
                    row = small.lookup(kind, corner, *key, vgs=vgs)
                    for q in quantities:
                        errors[q].append(abs(row[q] / curve.columns[q][j] - 1))
    if not errors[quantities[0]]:
        raise SizingError(f"gm/ID study: no left-out point with vds from {vds_band[0]:g} to {vds_band[1]:g} V")
    return {q: {"points": len(e), "p95_pct": 100 * float(numpy.percentile(e, 95)),
                "max_pct": 100 * float(greatest(e, what="interpolation error"))} for q, e in errors.items()}
