# ------------------------------------------------------------------
# reset.py    reset pfets of the comparator's drain nodes
# ------------------------------------------------------------------
from __future__ import annotations

import math

from tallysar.cells import sar10_comp
from tallysar.sizing.search import SizingError, greatest

# Below the tables' least vds the pfet is a resistor, so the last part
# of the recovery is exponential with its conductance there.
LINEAR_LIMIT_V = 0.1


# ------------------------------------------------------------------
# Drain node
# ------------------------------------------------------------------
def drain_node(tables, corner: str, vdd: float, params: dict, metal_factor: float,
               wiring_ff_per_unit: float, fingers: int) -> dict:
    """Capacitance of dp in fF during its recovery, by part, with FINGERS reset pfets.

    Junctions and overlaps are taken at half the supply, the middle of
    the swing. The input units are nearly off while the tail floats, the
    load nfets hold their gates on the node and their channel on vss,
    and the latch nfets' sources are counted as their drains. The wiring
    is the extracted metal of the node a unit on it, at the corner's
    metal factor.
    """
    p = sar10_comp.check_params(params)
    half = vdd / 2
    devices = sar10_comp.devices(p)
    units = sum(1 for d in devices if d.kind == "nfet" and "dp" in (d.drain, d.source)
                and d.group not in ("latch", "reset"))

    def per_um(kind, l, vds, vgs, names):
        row = tables.lookup(kind, corner, l, vds, 0.0, vgs=vgs)
        return 1e15 * sum(row[name] for name in names) / row["w"]

    unit = p["input"]
    load, latch, reset = p["load"], p["latch_n"], p["drain_reset"]
    parts = {
        "units":  units * unit["unit_w"] * per_um("nfet", unit["unit_l"], half, 0.0, ("cgd", "cdb")),
        "load":   load["fingers"] * load["w"] * per_um("nfet", load["l"], LINEAR_LIMIT_V, half, ("cgg",)),
        "latch":  latch["fingers"] * latch["w"] * per_um("nfet", latch["l"], half, 0.0, ("cgd", "cdb")),
        "reset":  fingers * reset["w"] * per_um("pfet", reset["l"], half, vdd, ("cgd", "cdb")),
        "wiring": units * wiring_ff_per_unit * metal_factor,
    }
    return {"units_on_node": units, "parts_ff": parts, "total_ff": sum(parts.values())}


# ------------------------------------------------------------------
# Recovery time
# ------------------------------------------------------------------
def recovery_s(tables, corner: str, vdd: float, w: float, l: float, fingers: int, c_node_ff: float,
               threshold_v: float) -> float:
    """Time for FINGERS pfets at full gate drive to charge the node from 0 V to within THRESHOLD_V of vdd.

    t = C * integral dV / I(V) over the pfet's vds from vdd down to the
    tables' least vds, then C * R * ln(vds / threshold) with the pfet's
    resistance there. Where vdd lies beyond the swept vds, the current
    at the greatest vds carries the rest.
    """
    if fingers < 1 or not c_node_ff > 0 or not 0 < threshold_v < LINEAR_LIMIT_V:
        raise SizingError(f"reset recovery: {fingers} fingers, {c_node_ff:g} fF, "
                          f"threshold {threshold_v:g} V is not a case")
    grid = [v for v in tables.table("pfet", corner).axis(1) if LINEAR_LIMIT_V <= v < vdd]
    if not grid or grid[0] != LINEAR_LIMIT_V:
        raise SizingError(f"gm/ID pfet {corner}: no swept vds at {LINEAR_LIMIT_V} V")
    top = min(vdd, max(tables.table("pfet", corner).axis(1)))
    points = grid + ([top] if top > grid[-1] else [])

    def current(vds):
        row = tables.lookup("pfet", corner, l, vds, 0.0, vgs=vdd)
        value = fingers * w * row["id"] / row["w"]
        if not value > 0:
            raise SizingError(f"gm/ID pfet {corner}: no current at vds {vds:g} V")
        return value

    currents = [current(v) for v in points]
    integral = sum((b - a) * (1 / ia + 1 / ib) / 2
                   for a, b, ia, ib in zip(points, points[1:], currents, currents[1:]))
    integral += (vdd - top) / currents[-1]
    integral += LINEAR_LIMIT_V / currents[0] * math.log(LINEAR_LIMIT_V / threshold_v)
    return 1e-15 * c_node_ff * integral


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
def size(tables, corners: list[dict], params: dict, design: dict, allowance_ns: float, edge_ns) -> dict:
    """Least reset fingers on each drain node whose recovery fits the reset allowance at every corner.

    CORNERS holds name, vdd and metal_factor of each. At each count the
    slowest corner's closed-form time times the design margin, with the
    clkc fall that EDGE_NS(fingers) gives, must fit in ALLOWANCE_NS.
    """
    if not corners:
        raise SizingError("reset sizing: no corners")
    margin, threshold = design["margin"], 1e-3 * design["threshold_mv"]
    w, l = design["w"], design["l"]
    tried = []
    for fingers in range(1, design["fingers_max"] + 1):
        trial = {**params, "drain_reset": {"w": w, "l": l, "fingers": fingers}}
        rows = []
        for corner in corners:
            node = drain_node(tables, corner["name"], corner["vdd"], trial, corner["metal_factor"],
                              design["wiring_ff_per_unit"], fingers)
            time = recovery_s(tables, corner["name"], corner["vdd"], w, l, fingers, node["total_ff"], threshold)
            rows.append({"corner": corner["name"], "node_ff": node["total_ff"], "parts_ff": node["parts_ff"],
                         "recovery_ns": 1e9 * time})
        worst = greatest(rows, key=lambda row: row["recovery_ns"], what="drain reset corner")
        edge = edge_ns(fingers)
        needed = worst["recovery_ns"] * margin + edge
        tried.append({"fingers": fingers, "corner": worst["corner"], "recovery_ns": worst["recovery_ns"],
                      "edge_ns": edge, "needed_ns": needed})
        if needed <= allowance_ns:
            return {"fingers": fingers, "w": w, "l": l, "threshold_mv": design["threshold_mv"],
                    "margin": margin, "allowance_ns": allowance_ns, "edge_ns": edge, "needed_ns": needed,
                    "worst": worst, "corners": rows, "tried": tried}
    raise SizingError(f"drain reset: {design['fingers_max']} fingers still need {tried[-1]['needed_ns']:.3f} ns "
                      f"at {tried[-1]['corner']} against the {allowance_ns:g} ns reset allowance")
