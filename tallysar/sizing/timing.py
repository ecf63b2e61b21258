# ------------------------------------------------------------------
# timing.py    conversion timing budget of the SAR logic
# ------------------------------------------------------------------
from __future__ import annotations

import bisect
import functools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from tallysar.kit import kit_root, require_kit
from tallysar.sizing.search import SizingError, greatest
from tallysar.tomlfile import read_toml

# ------------------------------------------------------------------
# Kit libraries and table layout
# ------------------------------------------------------------------
LIBERTY         = {"sky130": "libs.ref/{library}/lib/{library}__{corner}.lib"}
TABLES          = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
VARIABLES       = ("input_net_transition", "total_output_net_capacitance")
TIME_UNITS_NS   = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
LOAD_UNITS_PF   = {"ff": 1e-3, "pf": 1.0}
COMPARATOR_KEYS = ("delay_1lsb_ns", "delay_10uv_ns", "reset_ns")

# Sums of interpolated delays come within float error of a whole step
# of the resolution. A step is counted whole within this fraction, so
# that the error does not take one off.
STEP_TOLERANCE  = 1e-6

TOKEN = re.compile(r'(?P<space>\s+|\\|/\*.*?\*/)|(?P<string>"[^"]*")|(?P<mark>[{}();:,])'
                   r'|(?P<word>[^\s{}();:,"\\]+)', re.S)
CELL  = re.compile(r'^[ \t]*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', re.M)
BRACE = re.compile(r'"[^"]*"|/\*.*?\*/|[{}]', re.S)


# ------------------------------------------------------------------
# Liberty groups
# ------------------------------------------------------------------
@dataclass
class Group:
    kind:        str
    name:        str
    attributes:  dict = field(default_factory=dict)
    groups:      list = field(default_factory=list)

    def children(self, kind: str, name: str | None = None) -> list[Group]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]


def _tokens(text: str, where: str) -> list[tuple[str, str]]:
    out, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise SizingError(f"{where}: garbled text at {text[position:position + 30]!r}")
        if match.lastgroup != "space":
            out.append((match.lastgroup, match.group()))
        position = match.end()
    return out


def _unquoted(token: tuple[str, str]) -> str:
    kind, value = token
    return value[1:-1] if kind == "string" else value


def parse_group(text: str, where: str) -> Group:
    """The one group of TEXT, with its attributes and nested groups."""
    tokens = _tokens(text, where)
    root = Group("", "")
    stack = [root]
    i = 0
    while i < len(tokens):
        kind, value = tokens[i]
        if (kind, value) == ("mark", "}"):
            if len(stack) == 1:
                raise SizingError(f"{where}: garbled text, '}}' without its group")
            stack.pop()
            i += 1
            continue
        if kind != "word" or i + 1 >= len(tokens):
            raise SizingError(f"{where}: garbled text at {value!r}")
        name, mark = value, tokens[i + 1]

        # simple attribute
        if mark == ("mark", ":"):
            end = i + 2
            while end < len(tokens) and tokens[end][0] != "mark":
                end += 1
            if end == i + 2 or end >= len(tokens) or tokens[end][1] != ";":
                raise SizingError(f"{where}: garbled attribute {name}")
            stack[-1].attributes[name] = " ".join(_unquoted(t) for t in tokens[i + 2:end])
            i = end + 1
            continue
        if mark != ("mark", "("):
            raise SizingError(f"{where}: garbled text at {name!r}")

        # group or complex attribute
        end = i + 2
        arguments = []
        while end < len(tokens) and tokens[end] != ("mark", ")"):
            if tokens[end][0] in ("word", "string"):
                arguments.append(_unquoted(tokens[end]))
            elif tokens[end] != ("mark", ","):
                raise SizingError(f"{where}: garbled arguments of {name}")
            end += 1
        if end + 1 >= len(tokens):
            raise SizingError(f"{where}: {name} is not closed")
        after = tokens[end + 1]
        if after == ("mark", "{"):
            group = Group(name, arguments[0] if arguments else "")
            stack[-1].groups.append(group)
            stack.append(group)
        elif after == ("mark", ";"):
            stack[-1].attributes[name] = arguments
        else:
            raise SizingError(f"{where}: garbled text after {name}")
        i = end + 2

    if len(stack) != 1 or len(root.groups) != 1:
        raise SizingError(f"{where}: garbled text, groups not closed")
    return root.groups[0]


# ------------------------------------------------------------------
# Delay tables
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Table:
    """One NLDM table in ns, indexed by input transition (ns) and load (pF)."""
    where:        str
    transitions:  tuple[float, ...]
    loads:        tuple[float, ...]
    values:       tuple[tuple[float, ...], ...]

    def at(self, transition_ns: float, load_pf: float) -> float:
        i = _interval(self.transitions, transition_ns, f"{self.where}: input transition", "ns")
        j = _interval(self.loads, load_pf, f"{self.where}: load", "pF")
        x0, x1 = self.transitions[i], self.transitions[i + 1]
        y0, y1 = self.loads[j], self.loads[j + 1]
        u = (transition_ns - x0) / (x1 - x0)
        v = (load_pf - y0) / (y1 - y0)
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def _interval(index, value, what, unit) -> int:
    if not index[0] <= value <= index[-1]:
        raise SizingError(f"{what}: {value:g} {unit} is outside the table "
                          f"({index[0]:g} to {index[-1]:g} {unit})")
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


def _numbers(text: str, where: str) -> list[float]:
    out = []
    for item in text.split(","):
        try:
            number = float(item)
        except ValueError:
            raise SizingError(f"{where}: garbled table, {item.strip()!r} is not a number") from None
        if not math.isfinite(number):
            raise SizingError(f"{where}: garbled table, {item.strip()!r} is not a finite number")
        out.append(number)
    return out


def _index(group: Group, template: dict, key: str, scale: float, where: str) -> tuple[float, ...]:
    listed = group.attributes.get(key, template.get(key))
    if not listed:
        raise SizingError(f"{where}: garbled table, no {key}")
    index = tuple(x * scale for x in _numbers(",".join(listed), f"{where} {key}"))
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise SizingError(f"{where}: garbled table, {key} must hold two or more rising values")
    return index


# ------------------------------------------------------------------
# Liberty file
# ------------------------------------------------------------------
class Liberty:
    """Cells of one Liberty file, each parsed when it is first asked for."""

    def __init__(self, path: str | Path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text(errors="replace")
        except OSError as error:
            raise SizingError(f"{self.path}: cannot read Liberty file ({error.strerror})") from None
        self.starts = {m.group(1): m.start() for m in CELL.finditer(self.text)}
        if not self.starts:
            raise SizingError(f"{self.path}: no cell groups")
        header = self.text[:min(self.starts.values())]
        self.time_ns, self.load_pf = self._units(header)
        self.templates = self._templates(header)
        self.cells = {}

    # header
    def _units(self, header: str) -> tuple[float, float]:
        time = re.search(r'\btime_unit\s*:\s*"?\s*([0-9.]+)\s*([a-zA-Z]+)\s*"?\s*;', header)
        if not time or time.group(2).lower() not in TIME_UNITS_NS:
            raise SizingError(f"{self.path}: no time_unit in ps, ns or us in the header")
        load = re.search(r'\bcapacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?([a-zA-Z]+)"?\s*\)', header)
        if not load or load.group(2).lower() not in LOAD_UNITS_PF:
            raise SizingError(f"{self.path}: no capacitive_load_unit in ff or pf in the header")
        try:
            return (float(time.group(1)) * TIME_UNITS_NS[time.group(2).lower()],
                    float(load.group(1)) * LOAD_UNITS_PF[load.group(2).lower()])
        except ValueError:
            raise SizingError(f"{self.path}: garbled units in the header") from None

    def _templates(self, header: str) -> dict[str, dict]:
        out = {}
        for match in re.finditer(r'\blu_table_template\s*\(\s*"?(\w+)"?\s*\)\s*\{([^}]*)\}', header):
            body = match.group(2)
            template = {key: value for key, value in
                        re.findall(r'\b(variable_[123])\s*:\s*"?(\w+)"?\s*;', body)}
            for key, listed in re.findall(r'\b(index_[123])\s*\(\s*"([^"]*)"\s*\)', body):
                template[key] = [listed]
            out[match.group(1)] = template
        return out

    # cells
    def cell(self, name: str) -> Group:
        if name not in self.cells:
            if name not in self.starts:
                raise SizingError(f"{self.path}: no cell {name}")
            start = self.starts[name]
            depth, end = 0, None
            for match in BRACE.finditer(self.text, self.text.index("{", start)):
                if match.group() == "{":
                    depth += 1
                elif match.group() == "}":
                    depth -= 1
                    if depth == 0:
                        end = match.end()
                        break
            if end is None:
                raise SizingError(f"{self.path}: cell {name} is not closed")
            self.cells[name] = parse_group(self.text[start:end], f"{self.path}: {name}")
        return self.cells[name]

    def arc(self, cell: str, related_pin: str, pin: str) -> dict[str, Table]:
        """The four delay and transition tables of one timing arc."""
        where = f"{self.path}: {cell}"
        pins = self.cell(cell).children("pin", pin)
        if not pins:
            raise SizingError(f"{where}: no pin {pin}")
        arcs = [g for g in pins[0].children("timing")
                if related_pin in g.attributes.get("related_pin", "").split()]
        if not arcs:
            raise SizingError(f"{where}: no timing arc from {related_pin} to {pin}")
        if len(arcs) > 1:
            raise SizingError(f"{where}: {len(arcs)} timing arcs from {related_pin} to {pin}, "
                              "the budget takes exactly one")

        where = f"{where} {related_pin}->{pin}"
        tables = {}
        for kind in TABLES:
            found = arcs[0].children(kind)
            if not found:
                raise SizingError(f"{where}: no {kind} table")
            tables[kind] = self._table(found[0], f"{where} {kind}")
        return tables

    def _table(self, group: Group, where: str) -> Table:
        template = self.templates.get(group.name)
        if template is None:
            raise SizingError(f"{where}: no lu_table_template {group.name!r} in the header")
        variables = (template.get("variable_1"), template.get("variable_2"))
        if variables != VARIABLES:
            raise SizingError(f"{where}: template {group.name} is indexed by {variables}, "
                              f"not by {VARIABLES}")
        transitions = _index(group, template, "index_1", self.time_ns, where)
        loads = _index(group, template, "index_2", self.load_pf, where)
        rows = group.attributes.get("values")
        if not rows:
            raise SizingError(f"{where}: garbled table, no values")
        values = tuple(tuple(x * self.time_ns for x in _numbers(row, f"{where} values")) for row in rows)
        shape = [len(row) for row in values]
        if len(values) != len(transitions) or any(n != len(loads) for n in shape):
            raise SizingError(f"{where}: garbled table, expected {len(transitions)} rows of "
                              f"{len(loads)} values, got rows of {shape}")
        return Table(where, transitions, loads, values)

    def timing(self, cell: str, related_pin: str, pin: str,
               transition_ns: float, load_pf: float) -> dict[str, float]:
        """cell_rise, cell_fall and the transitions in ns at one point."""
        tables = self.arc(cell, related_pin, pin)
        return {kind: tables[kind].at(transition_ns, load_pf) for kind in TABLES}


@functools.lru_cache(maxsize=8)
def _cached(path: str, modified_ns: int, size: int) -> Liberty:
    return Liberty(path)


def read_liberty(path: str | Path) -> Liberty:
    """The Liberty file at PATH, read once while it is unchanged."""
    path = Path(path).resolve()
    try:
        status = path.stat()
    except OSError as error:
        raise SizingError(f"{path}: cannot read Liberty file ({error.strerror})") from None
    return _cached(str(path), status.st_mtime_ns, status.st_size)


def arc_timing(path: str | Path, cell: str, related_pin: str, pin: str,
               transition_ns: float, load_pf: float) -> dict[str, float]:
    """cell_rise, cell_fall, rise_transition and fall_transition in ns."""
    return read_liberty(path).timing(cell, related_pin, pin, transition_ns, load_pf)


# ------------------------------------------------------------------
# Timing plan
# ------------------------------------------------------------------
@dataclass(frozen=True)
class Stage:
    cell:         str
    related_pin:  str
    pin:          str
    load_pf:      float


@dataclass(frozen=True)
class TimingPlan:
    kit:                  str
    library:              str
    liberty_corner:       str
    corner:               str
    liberty:              Path
    input_transition_ns:  float
    dac_path:             tuple[Stage, ...]
    clock_path:           tuple[Stage, ...]
    near_balanced:        int
    resolution_ns:        float
    min_settling_ns:      float
    source:               str = ""
    corners:              tuple[tuple[str, Path], ...] = ()


def _word(table, key, where) -> str:
    value = table.get(key)
    if not isinstance(value, str) or not re.fullmatch(r"[\w.]+", value):
        raise SizingError(f"{where}{key}: expected a plain name, got {value!r}")
    return value


def _number(table, key, where, low, high) -> float:
    if key not in table:
        raise SizingError(f"{where}{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}{key}: expected a number, got {value!r}")
    if not low <= value <= high:
        raise SizingError(f"{where}{key}: {value} is outside {low} to {high}")
    return float(value)


def _section(raw, key, where, keys) -> dict:
    table = raw.get(key)
    if not isinstance(table, dict):
        raise SizingError(f"{where}{key}: missing table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise SizingError(f"{where}{key}.{unknown[0]}: unknown key")
    return table


def _stages(paths, key, where) -> tuple[Stage, ...]:
    listed = paths.get(key)
    if not isinstance(listed, list) or not listed:
        raise SizingError(f"{where}paths.{key}: expected a list of stages, got {listed!r}")
    out = []
    for k, raw in enumerate(listed, 1):
        at = f"{where}paths.{key}[{k}]."
        if not isinstance(raw, dict):
            raise SizingError(f"{at[:-1]}: expected a table, got {raw!r}")
        unknown = sorted(set(raw) - {"cell", "related_pin", "pin", "load_pf"})
        if unknown:
            raise SizingError(f"{at}{unknown[0]}: unknown key")
        out.append(Stage(_word(raw, "cell", at), _word(raw, "related_pin", at), _word(raw, "pin", at),
                         _number(raw, "load_pf", at, 1e-6, 10.0)))
    return tuple(out)


def read_plan(path: str | Path) -> TimingPlan:
    """The timing plan, with every key and every cell's arc checked."""
    raw = read_toml(path)
    where = f"{path}: "
    unknown = sorted(set(raw) - {"kit", "library", "liberty_corner", "corner", "budget", "paths", "corners"})
    if unknown:
        raise SizingError(f"{where}{unknown[0]}: unknown key")
    kit = raw.get("kit")
    require_kit(kit)
    if kit not in LIBERTY:
        raise SizingError(f"{where}kit: no standard-cell libraries known for {kit}")
    library = _word(raw, "library", where)
    liberty_corner = _word(raw, "liberty_corner", where)
    liberty = kit_root(kit) / LIBERTY[kit].format(library=library, corner=liberty_corner)

    budget = _section(raw, "budget", where, ("near_balanced", "resolution_ns", "min_settling_ns"))
    near = budget.get("near_balanced")
    if isinstance(near, bool) or not isinstance(near, int) or near < 0:
        raise SizingError(f"{where}budget.near_balanced: expected a whole number, got {near!r}")
    paths = _section(raw, "paths", where, ("input_transition_ns", "dac", "clock"))

    plan = TimingPlan(
        kit=kit, library=library, liberty_corner=liberty_corner,
        corner=_word(raw, "corner", where), liberty=liberty,
        input_transition_ns=_number(paths, "input_transition_ns", f"{where}paths.", 1e-4, 10.0),
        dac_path=_stages(paths, "dac", where), clock_path=_stages(paths, "clock", where),
        near_balanced=near,
        resolution_ns=_number(budget, "resolution_ns", f"{where}budget.", 1e-6, 0.1),
        min_settling_ns=_number(budget, "min_settling_ns", f"{where}budget.", 0.0, 1e3),
        source=str(path), corners=_corners(raw, kit, library, where))

    for file in [liberty] + [file for _, file in plan.corners]:
        cells = read_liberty(file)
        for stage in plan.dac_path + plan.clock_path:
            cells.arc(stage.cell, stage.related_pin, stage.pin)
    return plan


def _corners(raw, kit, library, where) -> tuple[tuple[str, Path], ...]:
    """(specification corner, Liberty file) of each corner whose clock phases are wanted."""
    table = raw.get("corners")
    if not isinstance(table, dict) or not table:
        raise SizingError(f"{where}corners: expected a table of corner = Liberty corner")
    return tuple((name, kit_root(kit) / LIBERTY[kit].format(library=library,
                                                            corner=_word(table, name, f"{where}corners.")))
                 for name in table)


# ------------------------------------------------------------------
# Path delays
# ------------------------------------------------------------------
def stage_delays(liberty: Liberty, stages, transition_ns: float) -> list[dict]:
    """Delay of each stage, its input driven by the stage before.

    Each stage takes the slower of its two output edges and the longer
    of its two transitions, because the decision sets the edges of the
    DAC path.
    """
    rows = []
    for stage in stages:
        timing = liberty.timing(stage.cell, stage.related_pin, stage.pin, transition_ns, stage.load_pf)
        what = f"{stage.cell} {stage.related_pin}->{stage.pin}"
        delay = greatest((timing["cell_rise"], timing["cell_fall"]), what=what)
        slew = greatest((timing["rise_transition"], timing["fall_transition"]), what=what)
        rows.append({"cell": stage.cell, "related_pin": stage.related_pin, "pin": stage.pin,
                     "input_transition_ns": float(transition_ns), "load_pf": stage.load_pf,
                     **{f"{kind}_ns": float(timing[kind]) for kind in TABLES},
                     "delay_ns": float(delay), "output_transition_ns": float(slew)})
        transition_ns = slew
    return rows


# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------
def _comparator(comparator) -> dict[str, float]:
    if not isinstance(comparator, dict):
        raise SizingError(f"comparator: expected a table of {', '.join(COMPARATOR_KEYS)}")
    unknown = sorted(set(comparator) - set(COMPARATOR_KEYS))
    if unknown:
        raise SizingError(f"comparator.{unknown[0]}: unknown key")
    return {key: _number(comparator, key, "comparator.", 1e-6, 1e3) for key in COMPARATOR_KEYS}


def budget(plan: TimingPlan, comparator: dict, conversion_ns: float, decisions: int = 11) -> dict:
    """Settling delay that fills the conversion, each decision's row and the path cells."""
    figures = _comparator(comparator)
    conversion_ns = _number({"conversion_ns": conversion_ns}, "conversion_ns", "", 1e-3, 1e6)
    if isinstance(decisions, bool) or not isinstance(decisions, int) or decisions < 2:
        raise SizingError(f"decisions: expected a whole number of two or more, got {decisions!r}")
    if plan.near_balanced > decisions:
        raise SizingError(f"{plan.source}: budget.near_balanced: {plan.near_balanced} is more "
                          f"than the {decisions} decisions")

    # path cells
    liberty = read_liberty(plan.liberty)
    dac = stage_delays(liberty, plan.dac_path, plan.input_transition_ns)
    clock = stage_delays(liberty, plan.clock_path, plan.input_transition_ns)
    logic = sum(row["delay_ns"] for row in dac)
    clock_ns = sum(row["delay_ns"] for row in clock)
    reset_path = clock_ns + figures["reset_ns"]

    # comparator delays, the near-balanced ones last
    slow = greatest((figures["delay_1lsb_ns"], figures["delay_10uv_ns"]), what="comparator delay")
    balanced = decisions - plan.near_balanced
    delays = [figures["delay_1lsb_ns"]] * balanced + [slow] * plan.near_balanced
    inputs = ["1 LSB"] * balanced + ["10 uV"] * plan.near_balanced

    # settling that fills the conversion
    resolution = plan.resolution_ns
    steps = decisions - 1
    min_steps = math.ceil(plan.min_settling_ns / resolution - STEP_TOLERANCE)
    min_settling = min_steps * resolution
    after_ready = max(logic + min_settling, reset_path)
    needed = sum(delays) + steps * after_ready + logic
    short = (needed - conversion_ns) / resolution
    if short > STEP_TOLERANCE:
        missing = math.ceil(short - STEP_TOLERANCE) * resolution
        cause = ""
        if reset_path > logic + min_settling:
            cause = (f", because the reset path ({reset_path:.3f} ns) is longer than logic and "
                     f"minimum settling ({logic + min_settling:.3f} ns)")
        raise SizingError(f"timing budget: {missing:.3f} ns missing at {plan.corner}: "
                          f"{decisions} decisions with {min_settling:.3f} ns of DAC settling a step "
                          f"do not fit in the {conversion_ns:.3f} ns conversion{cause}")
    per_step = (conversion_ns - sum(delays) - logic) / steps
    settling_steps = math.floor((per_step - logic) / resolution + STEP_TOLERANCE)
    settling = round(settling_steps * resolution, 9)
    cycle_after = max(logic + settling, reset_path)

    # decision rows
    rows, end = [], 0.0
    for k, delay in enumerate(delays, 1):
        last = k == decisions
        cycle = delay + (logic if last else cycle_after)
        end += cycle
        rows.append({"decision": k, "input": inputs[k - 1], "comparator_ns": float(delay),
                     "logic_ns": logic, "settling_ns": 0.0 if last else settling,
                     "cycle_ns": cycle, "end_ns": end})

    return {
        "phases": phases(plan, figures, settling),
        "kit": plan.kit, "library": plan.library, "liberty_corner": plan.liberty_corner,
        "corner": plan.corner, "liberty": str(plan.liberty),
        "conversion_ns": conversion_ns, "decisions": decisions, "near_balanced": plan.near_balanced,
        "comparator": {**figures, "near_balanced_ns": float(slow)},
        "dac_path": dac, "clock_path": clock,
        "logic_ns": logic, "clock_ns": clock_ns, "reset_path_ns": reset_path,
        "reset_slack_ns": logic + settling - reset_path,
        "settling_ns": settling, "min_settling_ns": min_settling,
        "margin_ns": round((settling_steps - min_steps) * resolution, 9),
        "resolution_ns": resolution, "total_ns": end, "spare_ns": conversion_ns - end,
        "rows": rows,
    }


# ------------------------------------------------------------------
# Clock phases at each corner
# ------------------------------------------------------------------
def phases(plan: TimingPlan, comparator: dict, settling_ns: float) -> dict[str, dict]:
    """clkc high and low at each corner of the plan.

    The logic inserts the sized settling delay at every corner, while
    the path cells take the delays of the corner's Liberty file. clkc
    falls a clock path after ready and rises when logic and settling
    have passed, or the reset path if that is longer; it is high for
    the comparator's allowance at 1 LSB and the clock path.
    """
    figures = _comparator(comparator)
    out = {}
    for name, file in plan.corners:
        liberty = read_liberty(file)
        logic = sum(row["delay_ns"] for row in stage_delays(liberty, plan.dac_path, plan.input_transition_ns))
        clock = sum(row["delay_ns"] for row in stage_delays(liberty, plan.clock_path, plan.input_transition_ns))
        after_ready = greatest((logic + settling_ns, clock + figures["reset_ns"]), what=f"cycle after ready at {name}")
        out[name] = {"liberty": str(file), "logic_ns": logic, "clock_ns": clock, "settling_ns": settling_ns,
                     "low_ns": after_ready - clock, "high_ns": figures["delay_1lsb_ns"] + clock}
    return out
