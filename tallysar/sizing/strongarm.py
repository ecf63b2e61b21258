# ------------------------------------------------------------------
# strongarm.py    StrongARM integration bias and input-referred noise
# ------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from tallysar.cells import sar10_comp
from tallysar.conversion import SAR10
from tallysar.kit import kit_root, model_name
from tallysar.sizing.capacitors import lsb_volts
from tallysar.sizing.gmid import read_columns
from tallysar.sizing.search import SizingError, finite, greatest
from tallysar.spec import checked_value, load_corners, load_spec
from tallysar.spicerun import run_ngspice
from tallysar.tomlfile import read_toml

ROOT          = Path(__file__).resolve().parents[2]
LIMITS        = (ROOT / "signoff" / "sar10.limits.toml", ROOT / "signoff" / "sar10_release.limits.toml")
SPEC          = ROOT / "specs" / "sar10.toml"
COMBINED      = "libs.tech/combined/sky130.lib.spice"

BOLTZMANN     = 1.380649e-23
KELVIN        = 273.15

SIDES         = ("dp", "dn")
NOISE_HZ      = 1.0e9
CAP_HZ        = 1.0e6
SWEEP_LOW_V   = 0.3
SWEEP_STEP_V  = 0.005
SWEEP_FILE    = "sweep.txt"
VALUES_FILE   = "values.txt"

# self-capacitance of each terminal
TERMINAL_CAPS = {"drain": ("cdd", "cgdo", "capbd"),
                 "source": ("css", "cgso", "capbs"),
                 "gate": ("cgg", "cgso", "cgdo", "cgbo")}
UNIT_VALUES   = ("vgs", "vds", "vbs", "id", "gm", "gds", "gmbs", "vdseff", "vth",
                 "cgg", "cgso", "cgdo", "cgbo", "capbd", "cbd")
NOISE_PARAMS  = ("rnoia", "rnoib")

PRINTED       = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$", re.M)
SHOWMOD       = re.compile(r"^\s*(\w+)\s+(\S+)\s*$", re.M)
FLICKER       = re.compile(r"^\s*onoise\.(\S+)\.1overf\s*=\s*(\S+)\s*$", re.M)
DENSITIES     = ("onoise_spectrum", "inoise_spectrum")

# integration transient
TRAJECTORY_FILE = "trajectory.txt"
EDGE_DELAY_S    = 20e-12
EDGE_RISE_S     = 50e-12
TRAN_STEP_S     = 1e-12
TRAN_STOP_S     = 1e-9
LOAD_W          = 1.0
LOAD_L          = 1.0


# ------------------------------------------------------------------
# Corners and the LSB
# ------------------------------------------------------------------
def limits_corners(kit: str = "sky130") -> list[dict]:
    """Every corner of the sign-off limits, with the common-mode level of its parameters."""
    corners = load_corners([str(path) for path in LIMITS], kit)
    levels = {}
    for path in LIMITS:
        for raw in read_toml(path)["corner"]:
            parameters = raw.get("params")
            if not isinstance(parameters, dict):
                raise SizingError(f"{path}: corner {raw.get('name')}: params: missing table")
            levels[raw["name"]] = checked_value(f"{path}: corner {raw['name']}: params.vcm",
                                                parameters.get("vcm"), float, 0.0, 3.3, "V")
    return [dict(corner, vcm=levels[corner["name"]]) for corner in corners]


def find_corner(name: str, kit: str = "sky130") -> dict:
    for corner in limits_corners(kit):
        if corner["name"] == name:
            return corner
    raise SizingError(f"corner {name}: not in {', '.join(path.name for path in LIMITS)}")


def spec_lsb(path: str | Path = SPEC) -> float:
    """One LSB in volts: the reference span over the DAC's total units."""
    return lsb_volts(load_spec(path), SAR10)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def instance_path(device: sar10_comp.Device, kit: str) -> str:
    return f"m.x{device.name.lower()}.m{model_name(kit, device.kind)}"


def quantity(device: sar10_comp.Device, kit: str, name: str) -> str:
    return f"@{instance_path(device, kit)}[{name}]"


def input_units(devices: list[sar10_comp.Device]) -> list[sar10_comp.Device]:
    return [d for d in devices if d.source == "tail" and d.group != "tail"]


def probe_devices(devices: list[sar10_comp.Device]) -> tuple[sar10_comp.Device, sar10_comp.Device]:
    """The signal unit on dp and the latch nfet whose source is dp."""
    unit = next((d for d in devices if d.group == "sig" and d.drain == "dp"), None)
    latch = next((d for d in devices if d.group == "latch" and d.kind == "nfet" and d.source == "dp"), None)
    if unit is None or latch is None:
        raise SizingError("sar10_comp: no signal unit or latch nfet on dp")
    return unit, latch


def terminals(devices: list[sar10_comp.Device], node: str) -> list[tuple[sar10_comp.Device, str]]:
    """(device, terminal) of every device terminal on NODE, bodies excepted."""
    out = []
    for d in devices:
        for terminal in ("drain", "gate", "source"):
            if getattr(d, terminal) == node:
                out.append((d, terminal))
    return out


def printed_quantities(params: dict) -> list[str]:
    """Every value that the .op run prints, in the order of the deck."""
    kit = params["kit"]
    devices = sar10_comp.devices(params)
    unit, _ = probe_devices(devices)
    names = ["v(tail)", "i(vdp)", "i(vdn)"]
    names += [quantity(unit, kit, q) for q in UNIT_VALUES]
    names += [quantity(d, kit, "gm") for d in input_units(devices) if d is not unit]
    seen = set(names)
    for node in SIDES:
        for d, terminal in terminals(devices, node):
            for q in TERMINAL_CAPS[terminal]:
                name = quantity(d, kit, q)
                if name not in seen:
                    names.append(name)
                    seen.add(name)
    names.append("drain_c_ac")
    return names


def kit_library(kit: str) -> Path:
    library = kit_root(kit) / COMBINED
    if not library.is_file():
        raise SizingError(f"{library}: missing kit library")
    return library


def kit_header(library: Path, corner: dict) -> list[str]:
    return [f".lib {library} {corner['process']}",
            f".temp {corner['temp']:g}",
            ".option seed=1"]


def ripple_sources(vcm: float) -> list[str]:
    return [f"Vc{side}{i}   can_{side}{i} 0    {vcm:g}" for i in range(sar10_comp.PAIRS) for side in "pn"]


def device_lines(devices: list[sar10_comp.Device], kit: str) -> list[str]:
    lines = []
    group = None
    for d in devices:
        if d.group != group:
            lines.append(f"* {d.group}")
            group = d.group
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.body} {model_name(kit, d.kind)} "
                     f"w={d.w:g} l={d.l:g}")
    return lines


def deck(params: dict, corner: dict, analysis: str) -> str:
    """The whole comparator at the instant the tail turns on.

    clkc is at vdd, every input gate at vcm, and dp, dn, lp and ln are
    held at vdd. The drain nodes are held through zero-volt sources Vdp
    and Vdn, whose currents the CCVS pair Hp and Hn turn into v(out) =
    I(dp) - I(dn) at 1 V/A. Vin drives dacp and dacn differentially.
    """
    kit = params["kit"]
    devices = sar10_comp.devices(params)
    unit, latch = probe_devices(devices)
    library = kit_library(kit)
    vdd, vcm = corner["vdd"], corner["vcm"]
    drive_drain = " ac 1" if analysis == "op" else ""
    drive_input = " ac 1" if analysis == "noise" else ""

    lines = [f"sar10_comp at the start of integration, {analysis} at {corner['name']}",
             *kit_header(library, corner),
             "",
             "* supplies and clock",
             f"Vdd    vdd    0     {vdd:g}",
             "Vss    vss    0     0",
             f"Vclk   clkc   0     {vdd:g}",
             "",
             "* inputs",
             f"Vcm    cm     0     {vcm:g}",
             f"Vin    vin    0     dc 0{drive_input}",
             "Ep     dacp   cm    vin 0 0.5",
             "En     dacn   cm    vin 0 -0.5"]
    lines += ripple_sources(vcm)
    lines += ["",
              "* held nodes and the differential current",
              f"Vhold  hold   0     {vdd:g}",
              f"Vdp    hold   dp    dc 0{drive_drain}",
              "Vdn    hold   dn    0",
              f"Vlp    lp     0     {vdd:g}",
              f"Vln    ln     0     {vdd:g}",
              "Hp     out    mid   Vdp 1",
              "Hn     mid    0     Vdn -1",
              ""]
    lines += device_lines(devices, kit)

    # Values go to a file of their own, because the kit's model warnings
    # on stderr can split a printed line in the log.
    lines += ["", ".control", "set num_threads=1"]
    if analysis == "op":
        lines += ["op"]
        lines += [f"print {name} >> {VALUES_FILE}" for name in printed_quantities(params)
                  if name != "drain_c_ac"]
        lines += [f"showmod {instance_path(unit, kit)} : {' '.join(NOISE_PARAMS)} >> {VALUES_FILE}",
                  f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
                  f"let drain_c_ac = -imag(i(vdp)) / (2 * pi * {CAP_HZ:g})",
                  f"print drain_c_ac >> {VALUES_FILE}",
                  f"save {quantity(latch, kit, 'vth')}",
                  f"dc Vhold {SWEEP_LOW_V:g} {vdd:g} {SWEEP_STEP_V:g}",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "option numdgt=10",
                  f"wrdata {SWEEP_FILE} {quantity(latch, kit, 'vth')}"]
    elif analysis == "noise":
        lines += [f"noise v(out) Vin dec 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
                  "setplot noise1",
                  f"print all >> {VALUES_FILE}"]
    else:
        raise SizingError(f"deck: analysis must be op or noise, got {analysis!r}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Integration bias
# ------------------------------------------------------------------
def read_printed(text: str, names: list[str]) -> dict[str, float]:
    """The named values that ngspice printed, each present and finite."""
    found = {}
    for name, value in PRINTED.findall(text):
        if name in found and found[name] != value:
            raise SizingError(f"op: {name} printed twice with different values")
        found[name] = value
    out = {}
    for name in names:
        if name not in found:
            raise SizingError(f"op: {name} missing from the output")
        out[name] = finite(found[name], f"ngspice: {name}")
    return out


def read_noise_params(text: str) -> dict[str, float]:
    found = dict(SHOWMOD.findall(text))
    out = {}
    for name in NOISE_PARAMS:
        if name not in found:
            raise SizingError(f"op: model parameter {name} missing from the output")
        out[name] = finite(found[name], f"ngspice: {name}")
    return out


def latch_turn_on(sweep_text: str, vdd: float, name: str, source: str) -> float:
    """Fall of the drain nodes at which the latch nfet reaches its threshold.

    The latch nfet's gate is held at vdd and its source is the drain
    node, so it turns on when vdd - v(dp) equals its own threshold at
    the source-body voltage v(dp).
    """
    scale, columns = read_columns(sweep_text, source, [name])
    order = numpy.argsort(-scale)
    fall = vdd - scale[order]
    margin = fall - columns[name][order]
    crossing = numpy.nonzero((margin[:-1] < 0) & (margin[1:] >= 0))[0]
    if len(crossing) == 0:
        raise SizingError(f"{source}: the latch nfet does not reach its threshold over the sweep")
    k = crossing[0]
    t = -margin[k] / (margin[k + 1] - margin[k])
    return float(fall[k] + t * (fall[k + 1] - fall[k]))


def holistic_gamma(gm: float, gmb: float, gds: float, current: float, vdseff: float,
                   beta: float, theta: float) -> float:
    """Channel-noise factor of BSIM4 tnoimod = 1, referred to 4kT*gm.

    The kit's cards select the holistic model, which ngspice's BSIM4v5
    evaluates as S_id = 4kT * [(beta*(gm+gmb) + gds)^2 - theta^2*(gm+gmb+gds)^2]
    * Vdseff/Id, with beta = rnoia and theta = rnoib.
    """
    density = ((beta * (gm + gmb) + gds) ** 2 - theta ** 2 * (gm + gmb + gds) ** 2) * vdseff / current
    return density / gm


def read_bias(params: dict, corner: dict, values_text: str, sweep_text: str, sweep_source: str) -> dict:
    """The integration bias from the .op run's printed values and its latch sweep."""
    kit = params["kit"]
    devices = sar10_comp.devices(params)
    unit, latch = probe_devices(devices)
    values = read_printed(values_text, printed_quantities(params))
    noise_params = read_noise_params(values_text)

    def unit_value(name):
        return values[quantity(unit, kit, name)]

    # input unit
    cgg = unit_value("cgg") + unit_value("cgso") + unit_value("cgdo") + unit_value("cgbo")
    unit_bias = {"vgs": unit_value("vgs"), "vds": unit_value("vds"), "vsb": -unit_value("vbs"),
                 "id": unit_value("id"), "gm": unit_value("gm"), "gds": unit_value("gds"),
                 "gmb": unit_value("gmbs"), "vdseff": unit_value("vdseff"), "vth": unit_value("vth"),
                 "cgg": cgg, "cdb": unit_value("capbd") - unit_value("cbd")}
    for name in ("id", "gm", "vdseff", "cgg"):
        if not unit_bias[name] > 0:
            raise SizingError(f"op: input unit {name} = {unit_bias[name]:g} is not positive")

    # summed gm by group and side
    group_gm: dict[str, dict[str, float]] = {}
    for d in input_units(devices):
        sides = group_gm.setdefault(d.group, {side: 0.0 for side in SIDES})
        sides[d.drain] += values[quantity(d, kit, "gm")]
    side_gm = {side: sum(group[side] for group in group_gm.values()) for side in SIDES}

    # drain-node capacitance
    c_drain = {}
    for side in SIDES:
        c_drain[side] = sum(values[quantity(d, kit, q)] for d, terminal in terminals(devices, side)
                            for q in TERMINAL_CAPS[terminal])
        if not c_drain[side] > 0:
            raise SizingError(f"op: drain-node capacitance of {side} is not positive")

    i_side = {"dp": values["i(vdp)"], "dn": values["i(vdn)"]}
    for side, current in i_side.items():
        if not current > 0:
            raise SizingError(f"op: current into {side} = {current:g} A is not positive")

    gamma = holistic_gamma(unit_bias["gm"], unit_bias["gmb"], unit_bias["gds"], unit_bias["id"],
                           unit_bias["vdseff"], noise_params["rnoia"], noise_params["rnoib"])
    v_end = latch_turn_on(sweep_text, corner["vdd"], quantity(latch, kit, "vth"), sweep_source)
    return {"corner": corner["name"], "temp_c": corner["temp"], "vdd": corner["vdd"],
            "tail_v": values["v(tail)"], "unit": unit_bias, "group_gm": group_gm, "side_gm": side_gm,
            "gm_signal": group_gm["sig"]["dp"], "i_side": i_side, "c_drain": c_drain,
            "c_drain_ac": values["drain_c_ac"], "v_end": v_end, "gamma": gamma,
            "rnoia": noise_params["rnoia"], "rnoib": noise_params["rnoib"]}


def integration_bias(params: dict, folder: str | Path, corner: str = "tt") -> dict:
    """One .op of the whole comparator at the start of integration.

    Returned, with the run's CPU seconds:
      tail_v       tail node voltage
      unit         the signal unit on dp: vgs, vds, vsb, id, gm, gds, gmb,
                   vdseff, vth, cgg (intrinsic plus the three overlaps) and
                   cdb (junction capbd less the intrinsic cbd)
      group_gm     summed gm of each pair's units, by drain node
      side_gm      summed gm of every unit on each drain node
      gm_signal    summed gm of the signal units on dp
      i_side       current into each drain node through its holding source
      c_drain      capacitance of each drain node, summed over every device
                   terminal on it: a drain counts cdd + cgdo + capbd, a
                   source css + cgso + capbs (input unit drains, latch nfet
                   sources and the reset pfet drain)
      c_drain_ac   capacitance of dp from an AC run at CAP_HZ, a check of c_drain
      v_end        fall of dp and dn at which the latch nfets reach their
                   threshold, from a DC sweep of the held drain level
      gamma        channel-noise factor of the unit in the kit's model
    """
    folder = Path(folder)
    settings = find_corner(corner, params.get("kit"))
    params = sar10_comp.check_params(params)
    run = run_ngspice(deck(params, settings, "op"), folder, "op", [VALUES_FILE, SWEEP_FILE])
    values_text = (folder / VALUES_FILE).read_text(errors="replace")
    sweep_path = folder / SWEEP_FILE
    bias = read_bias(params, settings, values_text, sweep_path.read_text(), str(sweep_path))
    bias["cpu_s"] = run.cpu_s
    return bias


# ------------------------------------------------------------------
# Closed-form noise
# ------------------------------------------------------------------
@dataclass(frozen=True)
class NoiseFigure:
    psd_v2_hz:  float       # input-referred white PSD, single-sided
    t_int_s:    float
    sigma_v:    float
    sigma_lsb:  float


def noise_lsb(gm_signal: float, gm_total: float, id_side: float, c_drain: float, v_end: float,
              temp_c: float, gamma: float, lsb_v: float) -> NoiseFigure:
    """Input-referred noise of the integration phase of the StrongARM latch.

    gm_signal is the summed gm of the signal units of one side, gm_total
    that of every unit on one drain node (all six pairs), id_side the
    current of one drain node, c_drain its capacitance and v_end its fall
    at the end of integration.

    Channel noise. Every unit is a white drain-current source of
    single-sided PSD 4kT*gamma*gm. Each drain node collects the units
    whose drains it holds, signal and ripple alike, so that node carries
    S_side = 4kT*gamma*gm_total. The two nodes carry independent noise,
    and the difference carries 2*S_side. The share of a unit's noise that
    returns through the tail node, and the tail device's own noise, reach
    both nodes alike and drop out of the difference.

    Signal. The differential input v_in = v(dacp) - v(dacn) places
    +v_in/2 and -v_in/2 on the two halves of the signal pair, so the
    difference of the drain currents is gm_signal*v_in. The ripple gates
    sit at vcm and carry no signal. The input-referred PSD is

        S_in = 2 * 4kT*gamma*gm_total / gm_signal^2.

    Integration. The drain currents discharge c_drain for a time T_int,
    so a node holds the charge integral of its current over T_int. For a
    white current of single-sided PSD S, that integral has variance
    (S/2)*T_int, because a window of length T has a noise bandwidth of
    1/(2T). Signal and noise see the same window and the same c_drain,
    so the input-referred variance is

        sigma_in^2 = S_in / (2*T_int) = 4kT*gamma*gm_total / (gm_signal^2 * T_int).

    The factor 2 of the two nodes and the 1/2 of the noise bandwidth
    cancel. Integration ends when the drain nodes have fallen by v_end,
    where the latch nfets turn on, and the side current id_side sets the
    rate, so T_int = c_drain*v_end/id_side and

        sigma_in^2 = 4kT*gamma*gm_total*id_side / (gm_signal^2 * c_drain * v_end).

    With 64 units a side of which 33 carry the signal, gm_total/gm_signal
    and id_side/gm_signal each carry the factor 64/33. Flicker noise is
    left out, since over a window of some tens of picoseconds it acts as
    a slowly moving offset, and so is the noise of the regeneration that
    follows.

    gamma is taken from the kit's model, not from the long-channel
    theory. The nfet_01v8 cards select BSIM4's holistic channel noise
    (tnoimod = 1), and holistic_gamma evaluates it at the unit's bias.
    At L = 0.3 um and gm/ID near 10.6 /V it gives 1.81 at tt and 1.65 to
    2.02 over the corners. The long-channel 2/3, or n/2 = 0.61 of weak
    inversion, would read the PSD 2.7 to 3 times below the kit's model,
    which every sign-off simulation uses.
    """
    for name, value in (("gm_signal", gm_signal), ("gm_total", gm_total), ("id_side", id_side),
                        ("c_drain", c_drain), ("v_end", v_end), ("gamma", gamma), ("lsb_v", lsb_v)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"noise: {name} = {value!r} must be positive")
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise SizingError(f"noise: temperature {temp_c!r} C is below absolute zero")
    thermal = 4 * BOLTZMANN * kelvin
    psd = 2 * thermal * gamma * gm_total / gm_signal ** 2
    t_int = c_drain * v_end / id_side
    sigma = math.sqrt(psd / (2 * t_int))
    return NoiseFigure(psd, t_int, sigma, sigma / lsb_v)


def bias_noise(bias: dict, lsb_v: float, gamma: float | None = None) -> NoiseFigure:
    """The closed form at an .op bias, the dp side's figures."""
    return noise_lsb(bias["gm_signal"], bias["side_gm"]["dp"], bias["i_side"]["dp"], bias["c_drain"]["dp"],
                     bias["v_end"], bias["temp_c"], bias["gamma"] if gamma is None else gamma, lsb_v)


# ------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------
def worst_of(rows: list[dict]) -> dict:
    return greatest(rows, key=lambda row: row["sigma_lsb"], what="comparator noise corner")


def corner_noise(tables, params: dict, bias: dict, corner: dict, gamma: float, lsb_v: float) -> dict:
    """The closed form at one corner, from the tables at the .op bias.

    The unit keeps the .op's vgs, vds and vsb. The vds of a 1.89 V corner
    would lie beyond the tables' 1.8 V. c_drain follows the unit's drain
    capacitance (cgd + cdb), which makes up nearly all of it. v_end moves
    with the latch nfet's threshold, read at the greatest swept vsb,
    because the tables do not reach the vsb near vdd/2 that the latch
    nfet sees.
    """
    p = sar10_comp.check_params(params)
    units = p["input"]["signal"] + sum(p["input"]["ripple"])
    unit_l, unit_w = p["input"]["unit_l"], p["input"]["unit_w"]
    latch_l = p["latch_n"]["l"]
    home = bias["corner"]
    vgs, vds, vsb = bias["unit"]["vgs"], bias["unit"]["vds"], bias["unit"]["vsb"]

    def unit_row(name):
        return tables.lookup("nfet", name, unit_l, vds, vsb, vgs=vgs)

    def latch_vth(name):
        top = max(tables.table("nfet", name).axis(2))
        return tables.lookup("nfet", name, latch_l, bias["v_end"], top, vgs=bias["v_end"])["vth"]

    row, base = unit_row(corner["name"]), unit_row(home)
    scale = unit_w / row["w"]
    gm, current = row["gm"] * scale, row["id"] * scale
    c_drain = bias["c_drain"]["dp"] * (row["cgd"] + row["cdb"]) / (base["cgd"] + base["cdb"])
    v_end = bias["v_end"] + latch_vth(corner["name"]) - latch_vth(home)
    figure = noise_lsb(p["input"]["signal"] * gm, units * gm, units * current, c_drain, v_end,
                       corner["temp"], gamma, lsb_v)
    return {"corner": corner["name"], "gamma": gamma, "gm_unit": gm, "id_unit": current,
            "c_drain": c_drain, "v_end": v_end, "t_int_s": figure.t_int_s, "psd_v2_hz": figure.psd_v2_hz,
            "sigma_v": figure.sigma_v, "sigma_lsb": figure.sigma_lsb}


def worst_corner_noise(tables, params: dict, bias: dict, corners: list[dict],
                       gamma: float | None = None, lsb_v: float | None = None) -> dict:
    """The corner of the greatest closed-form noise, from the gm/ID tables.

    Every corner takes the gamma of the .op bias unless one is given.
    The tail node moves by some tens of millivolts over the corners,
    which a fixed vgs does not follow, so worst_corner_noise_by_op is
    the closer figure.
    """
    gamma = bias["gamma"] if gamma is None else gamma
    lsb_v = spec_lsb() if lsb_v is None else lsb_v
    rows = [corner_noise(tables, params, bias, corner, gamma, lsb_v) for corner in corners]
    return {"worst": worst_of(rows), "corners": rows, "lsb_v": lsb_v}


def worst_corner_noise_by_op(params: dict, folder: str | Path, corners: list[dict],
                             lsb_v: float | None = None) -> dict:
    """The corner of the greatest closed-form noise, from an .op at each corner."""
    folder = Path(folder)
    lsb_v = spec_lsb() if lsb_v is None else lsb_v
    rows = []
    for corner in corners:
        bias = integration_bias(params, folder / corner["name"], corner["name"])
        figure = bias_noise(bias, lsb_v)
        rows.append({"corner": corner["name"], "gamma": bias["gamma"], "tail_v": bias["tail_v"],
                     "gm_unit": bias["unit"]["gm"], "id_unit": bias["unit"]["id"],
                     "c_drain": bias["c_drain"]["dp"], "v_end": bias["v_end"], "t_int_s": figure.t_int_s,
                     "psd_v2_hz": figure.psd_v2_hz, "sigma_v": figure.sigma_v,
                     "sigma_lsb": figure.sigma_lsb, "cpu_s": bias["cpu_s"]})
    return {"worst": worst_of(rows), "corners": rows, "lsb_v": lsb_v}


# ------------------------------------------------------------------
# Integration trajectory
# ------------------------------------------------------------------
def trajectory_units(devices: list[sar10_comp.Device]) -> dict[str, tuple[sar10_comp.Device, int]]:
    """For each input group, its first unit on dp and the count of its units on dp.

    Every unit of a group shares the gate level, the tail and the drain,
    so one device stands for the group.
    """
    out = {}
    for d in input_units(devices):
        if d.drain == "dp":
            first, count = out.get(d.group, (d, 0))
            out[d.group] = (first, count + 1)
    if "sig" not in out:
        raise SizingError("sar10_comp: no signal unit on dp")
    return out


def trajectory_vectors(params: dict) -> list[str]:
    """Every vector that the transient writes, after its time scale."""
    kit = params["kit"]
    units = trajectory_units(sar10_comp.devices(params))
    return ["v(clkc)", "v(dp)", "v(dn)", "v(tail)"] + [quantity(d, kit, "gm") for d, _ in units.values()]


def load_lines(load: int, kit: str) -> list[str]:
    """LOAD nfet capacitors on each drain node, gate on the node and the rest on vss."""
    if isinstance(load, bool) or not isinstance(load, int) or load < 0:
        raise SizingError(f"load: expected a whole number of fingers, got {load!r}")
    lines = []
    for side in SIDES:
        lines += [f"Xload{side}_{k} vss {side} vss vss {model_name(kit, 'nfet')} w={LOAD_W:g} l={LOAD_L:g}"
                  for k in range(load)]
    return lines


def transient_deck(params: dict, corner: dict, load: int = 0, step: float = TRAN_STEP_S,
                   stop: float = TRAN_STOP_S) -> str:
    """The whole comparator from reset through the first clkc edge.

    The operating point at time zero has clkc low, so the comparator's
    own reset pfets hold dp, dn, lp and ln at vdd. clkc then rises in
    EDGE_RISE_S from EDGE_DELAY_S. Every input gate sits at vcm.
    """
    kit = params["kit"]
    devices = sar10_comp.devices(params)
    library = kit_library(kit)
    vdd, vcm = corner["vdd"], corner["vcm"]
    edge_end = EDGE_DELAY_S + EDGE_RISE_S
    if not (0 < step < stop and edge_end < stop):
        raise SizingError(f"transient: step {step:g} s and stop {stop:g} s do not span the clkc edge")
    vectors = trajectory_vectors(params)

    lines = [f"sar10_comp integration trajectory, tran at {corner['name']}",
             *kit_header(library, corner),
             "",
             "* supplies and clock",
             f"Vdd    vdd    0     {vdd:g}",
             "Vss    vss    0     0",
             f"Vclk   clkc   0     pwl(0 0 {EDGE_DELAY_S:g} 0 {edge_end:g} {vdd:g})",
             "",
             "* inputs",
             f"Vdacp  dacp   0     {vcm:g}",
             f"Vdacn  dacn   0     {vcm:g}"]
    lines += ripple_sources(vcm)
    lines += [""]
    lines += device_lines(devices, kit)
    loads = load_lines(load, kit)
    if loads:
        lines += ["* load"] + loads

    # The @ vectors are named in a save before tran. Without it ngspice
    # reads a device quantity once, after the run, and wrdata repeats
    # that one value on every row.
    lines += ["", ".control", "set num_threads=1",
              "save " + " ".join(vectors),
              f"tran {step:g} {stop:g} 0 {step:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              f"wrdata {TRAJECTORY_FILE} " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_trajectory(params: dict, text: str, source: str) -> dict:
    """Time, node voltages and the gm of one dp unit of each group, from the transient."""
    kit = params["kit"]
    units = trajectory_units(sar10_comp.devices(params))
    names = trajectory_vectors(params)
    time, columns = read_columns(text, source, names)
    if len(time) < 3 or not (numpy.diff(time) > 0).all():
        raise SizingError(f"{source}: the time scale does not rise in three or more steps")
    gm = {}
    for group, (d, _) in units.items():
        name = quantity(d, kit, "gm")
        values = columns[name]
        if (values < 0).any():
            raise SizingError(f"{source}: {name} is negative")
        if not numpy.ptp(values) > 0:
            raise SizingError(f"{source}: {name} does not vary over time")
        gm[group] = values
    return {"time": time, "clkc": columns["v(clkc)"], "dp": columns["v(dp)"], "dn": columns["v(dn)"],
            "tail": columns["v(tail)"], "gm": gm}


def window_integral(time: numpy.ndarray, values: numpy.ndarray, start: float, end: float) -> float:
    """Trapezoidal integral of a sampled waveform over [start, end]."""
    if not time[0] <= start < end <= time[-1]:
        raise SizingError(f"integral: window {start:g} to {end:g} s outside the samples "
                          f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.interp(points, time, values)
    return float(numpy.trapezoid(samples, points))


def integration_end(time: numpy.ndarray, fall: numpy.ndarray, v_end: float, start: float) -> float:
    """First time after START at which FALL reaches v_end, by linear interpolation."""
    after = numpy.nonzero(time >= start)[0]
    above = after[fall[after] >= v_end]
    if len(above) == 0:
        raise SizingError(f"transient: the drains fall by {numpy.max(fall):.3f} V, "
                          f"short of v_end = {v_end:.3f} V, by {time[-1]:g} s")
    k = above[0]
    if k == after[0]:
        raise SizingError(f"transient: the drains have fallen by v_end already at {time[k]:g} s")
    t = (v_end - fall[k - 1]) / (fall[k] - fall[k - 1])
    return float(time[k - 1] + t * (time[k] - time[k - 1]))


@dataclass(frozen=True)
class TrajectoryFigure:
    t_int_s:          float
    signal_integral:  float     # integral of gm_signal dt, in F
    total_integral:   float     # integral of gm_total dt, in F
    sigma_v:          float
    sigma_lsb:        float


def trajectory_noise(time, gm_signal, gm_total, start: float, end: float, temp_c: float, gamma: float,
                     lsb_v: float) -> TrajectoryFigure:
    """Input-referred noise of an integration whose gm varies over time.

    gm_signal(t) is the summed gm of the signal units on one drain node
    and gm_total(t) that of every unit on it, sampled at TIME. The
    integration runs over [start, end].

    Noise charge. Each unit is a white drain-current source of
    single-sided PSD 4kT*gamma*gm(t), whose autocorrelation is
    2kT*gamma*gm(t)*delta(tau), half the single-sided PSD. The charge
    that one drain node collects, the integral of its units' noise
    current over the window, therefore has the variance

        Q_n^2 = 2kT*gamma * integral(gm_total dt).

    The two nodes are independent, so the difference of their charges
    has the variance 2*Q_n^2. Noise returned through the tail reaches
    both nodes alike and drops out of the difference.

    Signal charge. The differential input v_in places +v_in/2 and
    -v_in/2 on the two halves of the signal pair, so the drain currents
    differ by gm_signal(t)*v_in and the charges by

        Q_s = v_in * integral(gm_signal dt).

    Both charges sit on the same drain capacitance, which drops out.
    Setting Q_s^2 equal to the variance of the difference gives

        sigma_in^2 = 2*Q_n^2 / (integral(gm_signal dt))^2
                   = 4kT*gamma * integral(gm_total dt) / (integral(gm_signal dt))^2.

    With gm constant over a window T = c_drain*v_end/id_side this is
    4kT*gamma*gm_total / (gm_signal^2 * T), the static noise_lsb.
    """
    time = numpy.asarray(time, dtype=float)
    gm_signal = numpy.asarray(gm_signal, dtype=float)
    gm_total = numpy.asarray(gm_total, dtype=float)
    if not (time.shape == gm_signal.shape == gm_total.shape and time.ndim == 1):
        raise SizingError("noise: time, gm_signal and gm_total must be arrays of one length")
    for name, value in (("gamma", gamma), ("lsb_v", lsb_v)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"noise: {name} = {value!r} must be positive")
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise SizingError(f"noise: temperature {temp_c!r} C is below absolute zero")

    signal_integral = window_integral(time, gm_signal, start, end)
    total_integral = window_integral(time, gm_total, start, end)
    for name, value in (("integral of gm_signal", signal_integral), ("integral of gm_total", total_integral)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"noise: {name} = {value!r} must be positive")
    variance = 4 * BOLTZMANN * kelvin * gamma * total_integral / signal_integral ** 2
    sigma = math.sqrt(variance)
    return TrajectoryFigure(end - start, signal_integral, total_integral, sigma, sigma / lsb_v)


def integration_trajectory(params: dict, folder: str | Path, corner: str = "tt", bias: dict | None = None,
                           load: int = 0, step: float = TRAN_STEP_S, stop: float = TRAN_STOP_S) -> dict:
    """One transient of the whole comparator through integration, with its gm integrals.

    The .op of integration_bias (run in FOLDER/op unless BIAS is given)
    supplies gamma and v_end. The transient runs in FOLDER/tran with a
    largest time step of STEP, and the integrals take every time point
    that ngspice returns. LOAD adds that many nfet capacitors to each
    drain node.

    Integration starts where clkc starts to rise and ends where the
    common mode of dp and dn has fallen from vdd by v_end, the fall at
    which the latch nfets reach their threshold and regeneration takes
    over. Note that the clkc edge first lifts dp and dn above vdd (by
    0.3 V in the unloaded comparator, 0.1 V with a large load), which
    the drain currents must discharge as well. The units carry almost
    no gm until the reset pfets have released, so the exact start within
    the edge hardly matters.

    Returned, with the transient's CPU seconds:
      time            sample times
      gm_signal       summed gm of the signal units on dp
      gm_total        summed gm of every unit on dp
      dp, dn, tail    node voltages
      t_start, t_end  the integration window, and t_int its length
      gm_signal_mean  gm_signal averaged over the window
      gm_total_mean   gm_total averaged over the window
      tail_end        tail voltage at t_end
      gamma, v_end    from the .op
    """
    folder = Path(folder)
    params = sar10_comp.check_params(params)
    settings = find_corner(corner, params["kit"])
    if bias is None:
        bias = integration_bias(params, folder / "op", corner)
    if bias["corner"] != corner:
        raise SizingError(f"transient: the bias is of corner {bias['corner']}, the run of {corner}")
    run = run_ngspice(transient_deck(params, settings, load, step, stop), folder / "tran", "tran",
                      [TRAJECTORY_FILE])
    source = folder / "tran" / TRAJECTORY_FILE
    samples = read_trajectory(params, source.read_text(), str(source))

    # side sums
    units = trajectory_units(sar10_comp.devices(params))
    time = samples["time"]
    gm_signal = units["sig"][1] * samples["gm"]["sig"]
    gm_total = sum(count * samples["gm"][group] for group, (_, count) in units.items())

    fall = settings["vdd"] - (samples["dp"] + samples["dn"]) / 2
    start = EDGE_DELAY_S
    end = integration_end(time, fall, bias["v_end"], start)
    t_int = end - start
    return {"corner": corner, "load": load, "step_s": step, "time": time, "gm_signal": gm_signal,
            "gm_total": gm_total, "dp": samples["dp"], "dn": samples["dn"], "tail": samples["tail"],
            "t_start": start, "t_end": end, "t_int": t_int,
            "gm_signal_mean": window_integral(time, gm_signal, start, end) / t_int,
            "gm_total_mean": window_integral(time, gm_total, start, end) / t_int,
            "tail_end": float(numpy.interp(end, time, samples["tail"])),
            "gamma": bias["gamma"], "v_end": bias["v_end"], "temp_c": bias["temp_c"], "bias": bias,
            "cpu_s": run.cpu_s}


def trajectory_figure(trajectory: dict, lsb_v: float) -> TrajectoryFigure:
    return trajectory_noise(trajectory["time"], trajectory["gm_signal"], trajectory["gm_total"],
                            trajectory["t_start"], trajectory["t_end"], trajectory["temp_c"],
                            trajectory["gamma"], lsb_v)


def worst_corner_noise_by_transient(params: dict, folder: str | Path, corners: list[dict],
                                    lsb_v: float | None = None, load: int = 0,
                                    step: float = TRAN_STEP_S, stop: float = TRAN_STOP_S) -> dict:
    """The corner of the greatest trajectory noise, from a transient at each corner.

    Each corner also carries the static closed form at its own .op, for
    comparison.
    """
    folder = Path(folder)
    lsb_v = spec_lsb() if lsb_v is None else lsb_v
    rows = []
    for corner in corners:
        trajectory = integration_trajectory(params, folder / corner["name"], corner["name"],
                                            load=load, step=step, stop=stop)
        figure = trajectory_figure(trajectory, lsb_v)
        static = bias_noise(trajectory["bias"], lsb_v)
        rows.append({"corner": corner["name"], "gamma": trajectory["gamma"], "v_end": trajectory["v_end"],
                     "t_int_s": figure.t_int_s, "sigma_v": figure.sigma_v, "sigma_lsb": figure.sigma_lsb,
                     "gm_signal_mean": trajectory["gm_signal_mean"],
                     "gm_total_mean": trajectory["gm_total_mean"],
                     "static_t_int_s": static.t_int_s, "static_sigma_lsb": static.sigma_lsb,
                     "cpu_s": trajectory["cpu_s"]})
    return {"worst": worst_of(rows), "corners": rows, "lsb_v": lsb_v, "load": load}


# ------------------------------------------------------------------
# .noise check
# ------------------------------------------------------------------
def read_noise(text: str, params: dict) -> dict:
    """Output and input densities, and the flicker part of the output."""
    values = dict(PRINTED.findall(text))
    out = {}
    for name in DENSITIES:
        if name not in values:
            raise SizingError(f"noise: {name} missing from the output")
        out[name] = finite(values[name], f"ngspice: {name}")
        if not out[name] > 0:
            raise SizingError(f"noise: {name} = {out[name]:g} is not positive")
    flicker = {device: finite(value, f"ngspice: {device} flicker") for device, value in FLICKER.findall(text)}
    kit = params["kit"]
    for d in input_units(sar10_comp.devices(params)):
        if instance_path(d, kit) not in flicker:
            raise SizingError(f"noise: flicker part of {instance_path(d, kit)} missing from the output")
    out["flicker_v2_hz"] = sum(value ** 2 for value in flicker.values())
    return out


def noise_check(params: dict, folder: str | Path, corner: str = "tt", bias: dict | None = None) -> dict:
    """The closed form's input-referred PSD against a .noise run of the schematic.

    The run is the .op deck with the CCVS output v(out) = I(dp) - I(dn)
    and the differential source Vin, at 1 GHz. The gain there is within
    0.1 % of its value at 1 MHz. The kit's flicker noise falls as 1/f^0.84 and still makes up about a
    tenth of the PSD at 1 GHz, so the flicker part of every device, which
    the noise summary prints, is taken off before referring to the input.
    """
    folder = Path(folder)
    params = sar10_comp.check_params(params)
    if bias is None:
        bias = integration_bias(params, folder / "op", corner)
    if bias["corner"] != corner:
        raise SizingError(f"noise: the bias is of corner {bias['corner']}, the run of {corner}")
    settings = find_corner(corner, params["kit"])
    run = run_ngspice(deck(params, settings, "noise"), folder / "noise", "noise", [VALUES_FILE])
    densities = read_noise((folder / "noise" / VALUES_FILE).read_text(errors="replace"), params)

    output = densities["onoise_spectrum"] ** 2
    gain = densities["onoise_spectrum"] / densities["inoise_spectrum"]
    white = output - densities["flicker_v2_hz"]
    if not white > 0:
        raise SizingError("noise: the flicker part exceeds the whole output density")
    simulated = white / gain ** 2
    closed = bias_noise(bias, spec_lsb()).psd_v2_hz
    return {"frequency_hz": NOISE_HZ, "gain_a_v": gain,
            "flicker_fraction": densities["flicker_v2_hz"] / output,
            "psd_noise": simulated, "psd_closed": closed, "ratio": closed / simulated,
            "bias": bias, "cpu_s": run.cpu_s}
