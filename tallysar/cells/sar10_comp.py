# ------------------------------------------------------------------
# sar10_comp.py    six-pair StrongARM comparator netlist
# ------------------------------------------------------------------
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from tallysar.errors import ParameterError
from tallysar.kit import model_name, require_kit
from tallysar.layout import placer
from tallysar.tomlfile import read_json, read_toml

CELL = "sar10_comp"
PAIRS = 5

PORTS = (["dacp", "dacn"]
         + [f"can_p{i}" for i in range(PAIRS)]
         + [f"can_n{i}" for i in range(PAIRS)]
         + ["clkc", "outp", "outn", "ready", "vdd", "vss"])

# Nets that benches probe, labelled in the layout's top cell
PROBED = ["tail", "dp", "dn", "lp", "ln"]

# Nets of the P half and their mirror images in the N half; the nets
# on the axis are their own images.
P_HALF = {"dacp": "dacn", "dp": "dn", "lp": "ln", "sp": "sn", "qb": "q", "outp": "outn",
          "norqb_m": "norq_m", "norr_ma": "norr_mb",
          **{f"can_n{i}": f"can_p{i}" for i in range(PAIRS)}}
AXIS = ("tail", "clkc", "vdd", "vss", "rb", "r1", "r2", "ready")


def mirror(net: str) -> str:
    """The net's image in the other half."""
    if net in AXIS:
        return net
    for p_net, n_net in P_HALF.items():
        if net == p_net:
            return n_net
        if net == n_net:
            return p_net
    raise KeyError(f"net {net} has no mirror image")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "nfet" or "pfet"
    w: float
    l: float
    drain: str
    gate: str
    source: str
    body: str
    group: str


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------
SECTIONS = {
    "input":   {"unit_w": float, "unit_l": float, "unit_fingers": int, "signal": int, "ripple": list},
    "tail":    {"w": float, "l": float, "fingers": int},
    "latch_n": {"w": float, "l": float, "fingers": int},
    "latch_p": {"w": float, "l": float, "fingers": int},
    "reset":   {"w": float, "l": float, "fingers": int},
    "drain_reset": {"w": float, "l": float, "fingers": int},
    "load":    {"w": float, "l": float, "fingers": int},
    "logic":   {"l": float, "wn": float, "wp": float},
    "buffer":  {"l": float, "wn": float, "wp": float},
    "ready":   {"l": float, "wn": float, "wp": float},
}

MIN_W = 0.42
MIN_L = 0.15


# a comparator may be drawn without its drain-node load
MAY_BE_NONE = ("load.fingers",)

# A cell of an earlier sizing has one reset size on all four nodes, so
# its drain nodes take the latch nodes' reset.
DEFAULTS = {"drain_reset": "reset"}


def _number(value, kind, key):
    if kind is int:
        least = 0 if key in MAY_BE_NONE else 1
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ParameterError(f"{key}: expected a whole number of at least {least}, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{key}: expected a number in um, got {value!r}")
    return float(value)


def check_params(params: dict) -> dict:
    """Return a checked copy of the comparator parameters."""
    if not isinstance(params, dict):
        raise ParameterError("parameters: expected a table")
    require_kit(params.get("kit"))
    checked = {"kit": params["kit"]}
    for section, keys in SECTIONS.items():
        table = params.get(section)
        if table is None and section in DEFAULTS:
            table = params.get(DEFAULTS[section])
        if not isinstance(table, dict):
            raise ParameterError(f"{section}: missing table")
        out = {}
        for key, kind in keys.items():
            name = f"{section}.{key}"
            if key not in table:
                raise ParameterError(f"{name}: missing")
            value = table[key]
            if kind is list:
                if not isinstance(value, list) or len(value) != PAIRS:
                    raise ParameterError(f"{name}: expected {PAIRS} whole numbers, got {value!r}")
                out[key] = [_number(v, int, f"{name}[{i}]") for i, v in enumerate(value)]
                continue
            out[key] = _number(value, kind, name)
            if key.startswith("w") or key.endswith("_w") or key in ("wn", "wp"):
                if out[key] < MIN_W:
                    raise ParameterError(f"{name}: {out[key]} um is below the {MIN_W} um minimum width")
            if key == "l" or key.endswith("_l"):
                if out[key] < MIN_L:
                    raise ParameterError(f"{name}: {out[key]} um is below the {MIN_L} um minimum length")
        unknown = set(table) - set(keys)
        if unknown:
            raise ParameterError(f"{section}.{sorted(unknown)[0]}: unknown key")
        checked[section] = out
    return checked


def load_params(path: str | Path) -> dict:
    return check_params(read_toml(path))


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
def _input_units(p: dict) -> list[Device]:
    """Fingers of the input pairs; the ripple pairs drive the opposite drain node."""
    out: list[Device] = []
    unit_w, unit_l = p["input"]["unit_w"], p["input"]["unit_l"]
    fingers = p["input"]["unit_fingers"]

    def add(name, d, g, group):
        out.append(Device(name, "nfet", unit_w, unit_l, d, g, "tail", "vss", group))

    for k in range(p["input"]["signal"]):
        for j in range(k * fingers, (k + 1) * fingers):
            add(f"sigp_{j}", "dp", "dacp", "sig")
            add(f"sign_{j}", "dn", "dacn", "sig")
    for i, count in enumerate(p["input"]["ripple"]):
        for k in range(count):
            for j in range(k * fingers, (k + 1) * fingers):
                add(f"rip{i}p_{j}", "dn", f"can_p{i}", f"rip{i}")
                add(f"rip{i}n_{j}", "dp", f"can_n{i}", f"rip{i}")
    return out


def input_array(params: dict) -> placer.Placement:
    """Groups of the P half of the input array, whose units drain to dp.

    The N half is its mirror image. The signal units lead, so that the
    ripple units fall between them.
    """
    p = check_params(params)
    fingers = p["input"]["unit_fingers"]
    counts = Counter(d.group for d in _input_units(p) if d.drain == "dp")
    return placer.place({group: n // fingers for group, n in counts.items()}, fingers, lead="sig")


def devices(params: dict) -> list[Device]:
    p = check_params(params)
    out: list[Device] = _input_units(p)

    def add(name, kind, w, l, d, g, s, group):
        body = "vss" if kind == "nfet" else "vdd"
        out.append(Device(name, kind, w, l, d, g, s, body, group))

    # Dummies of the input array, all off: one at the outer end of every
    # row a side, on the row's tail diffusion, and one in each spare slot.
    array = input_array(p)
    unit_w, unit_l = p["input"]["unit_w"], p["input"]["unit_l"]
    spare = sum(row.count(placer.DUMMY) for row in array.rows)
    ends = [("tail", "vss")] * len(array.rows) + [("tail", "dp")] * spare
    for k, (drain, source) in enumerate(ends):
        add(f"dum_{2 * k}", "nfet", unit_w, unit_l, drain, "vss", source, "dummy")
        add(f"dum_{2 * k + 1}", "nfet", unit_w, unit_l, mirror(drain), "vss", mirror(source), "dummy")

    # tail
    t = p["tail"]
    for k in range(t["fingers"]):
        add(f"tail_{k}", "nfet", t["w"], t["l"], "tail", "clkc", "vss", "tail")

    # drain-node load, nfet capacitors that lengthen the integration
    c = p["load"]
    for k in range(c["fingers"]):
        add(f"loadp_{k}", "nfet", c["w"], c["l"], "vss", "dp", "vss", "load")
        add(f"loadn_{k}", "nfet", c["w"], c["l"], "vss", "dn", "vss", "load")

    # cross-coupled latch
    n, q = p["latch_n"], p["latch_p"]
    for k in range(n["fingers"]):
        add(f"latnp_{k}", "nfet", n["w"], n["l"], "lp", "ln", "dp", "latch")
        add(f"latnn_{k}", "nfet", n["w"], n["l"], "ln", "lp", "dn", "latch")
    for k in range(q["fingers"]):
        add(f"latpp_{k}", "pfet", q["w"], q["l"], "lp", "ln", "vdd", "latch")
        add(f"latpn_{k}", "pfet", q["w"], q["l"], "ln", "lp", "vdd", "latch")

    # reset of the latch and drain nodes
    for node, section in (("lp", "reset"), ("ln", "reset"), ("dp", "drain_reset"), ("dn", "drain_reset")):
        r = p[section]
        for k in range(r["fingers"]):
            add(f"rst{node}_{k}", "pfet", r["w"], r["l"], node, "clkc", "vdd", "reset")

    # set and reset inputs of the output latch
    g = p["logic"]
    for node, out_net in (("lp", "sp"), ("ln", "sn")):
        add(f"inv{node}_n", "nfet", g["wn"], g["l"], out_net, node, "vss", "logic")
        add(f"inv{node}_p", "pfet", g["wp"], g["l"], out_net, node, "vdd", "logic")

    # NOR output latch
    def nor(name, a, b, y, group):
        mid = f"{name}_m"
        add(f"{name}_na", "nfet", g["wn"], g["l"], y, a, "vss", group)
        add(f"{name}_nb", "nfet", g["wn"], g["l"], y, b, "vss", group)
        add(f"{name}_pa", "pfet", 2 * g["wp"], g["l"], mid, a, "vdd", group)
        add(f"{name}_pb", "pfet", 2 * g["wp"], g["l"], y, b, mid, group)

    nor("norq", "sn", "qb", "q", "logic")
    nor("norqb", "sp", "q", "qb", "logic")

    # Ready NOR on the axis: its pfet series stack is split into two
    # stacks with the inputs in opposite order, one on each side, so
    # that sp and sn see equal loads.
    add("norr_na", "nfet", g["wn"], g["l"], "rb", "sp", "vss", "ready")
    add("norr_nb", "nfet", g["wn"], g["l"], "rb", "sn", "vss", "ready")
    add("norr_pa0", "pfet", g["wp"], g["l"], "norr_ma", "sp", "vdd", "ready")
    add("norr_pb0", "pfet", g["wp"], g["l"], "rb", "sn", "norr_ma", "ready")
    add("norr_pa1", "pfet", g["wp"], g["l"], "norr_mb", "sn", "vdd", "ready")
    add("norr_pb1", "pfet", g["wp"], g["l"], "rb", "sp", "norr_mb", "ready")

    # output buffers
    b = p["buffer"]

    def inverter(name, a, y):
        add(f"{name}_n", "nfet", b["wn"], b["l"], y, a, "vss", "buffer")
        add(f"{name}_p", "pfet", b["wp"], b["l"], y, a, "vdd", "buffer")

    inverter("bufp", "qb", "outp")
    inverter("bufn", "q", "outn")

    # ready buffers, each as two half-width inverters, one a side
    r = p["ready"]
    for name, a, y in (("bufr1", "rb", "r1"), ("bufr2", "r1", "r2"), ("bufr3", "r2", "ready")):
        for side in range(2):
            add(f"{name}_n{side}", "nfet", r["wn"], r["l"], y, a, "vss", "ready")
            add(f"{name}_p{side}", "pfet", r["wp"], r["l"], y, a, "vdd", "ready")
    return out


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------
def _um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def schematic(params: dict) -> str:
    devs = devices(params)
    kit = params["kit"]
    lines = [
        "* " + "-" * 66,
        f"* {CELL}.spice    six-pair StrongARM comparator",
        "* " + "-" * 66,
        "* Generated by tallysar (python3 -m tallysar comp); do not edit.",
        "* Every finger is one instance, so no instance carries m.",
        "",
        f".subckt {CELL} " + " ".join(PORTS),
    ]
    group = None
    for d in devs:
        if d.group != group:
            lines.append(f"* {d.group}")
            group = d.group
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.body} "
                     f"{model_name(kit, d.kind)} w={_um(d.w)} l={_um(d.l)}")
    lines += [".ends", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Parameters from the sizing record
# ------------------------------------------------------------------
def record_params(path: str | Path) -> dict:
    """The comparator's parameters in a sizing record, checked."""
    record = read_json(path)
    params = record.get("comparator", {}).get("cell") if isinstance(record, dict) else None
    if not isinstance(params, dict):
        raise ParameterError(f"{path}: no comparator.cell section")
    return check_params(params)
