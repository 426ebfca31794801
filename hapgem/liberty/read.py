"""The one Liberty reader and the one table model (a shipped library or ours), with liberty-parser.

A shipped library is large (sky130 hd: 12.8 MB) and liberty-parser is slow, so we slice out the
library header and only the cell groups asked for before parsing. Conventions (thresholds, units,
grids, limits) are read here and nowhere else. Every value table anyone reads (compare, verify,
estimate, playback, the grids characterisation takes) is a `Table`, built by `table` from its group
and the library's templates, and looked up as OpenSTA does (`Table.at`).
"""
from __future__ import annotations

import dataclasses
import functools
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from hapgem import HapgemError

_CELL_RE = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.M)
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


_COMMENT_OR_STRING = re.compile(r'/\*.*?\*/|"(?:[^"\\\n]|\\.)*"', re.S)
_LIBRARY_RE = re.compile(r"\s*library\s*\([^)]*\)\s*\{")


def _check_library(path: Path, text: str) -> None:
    """A file that is not one whole `library` group is malformed: empty, binary, cut inside the header,
    or cut after a cell's closing brace with the library's own `}` missing (which would otherwise be
    read as a library with fewer cells)."""
    bare = _COMMENT_OR_STRING.sub("", text)
    if not _LIBRARY_RE.match(bare):
        raise HapgemError(f"malformed Liberty {path}: no library group at its start"
                          + (" (the file is empty)" if not text.strip() else ""))
    opened, closed = bare.count("{"), bare.count("}")
    if opened != closed:
        why = "the library group does not close; is the file cut short?" if opened > closed else "a stray '}'"
        raise HapgemError(f"malformed Liberty {path}: {opened} groups opened, {closed} closed ({why})")


@functools.cache
def text_and_cells(path: Path) -> tuple[str, dict[str, tuple[int, int]]]:
    if not path.is_file():
        raise HapgemError(f"Liberty file {path} is missing")
    text = path.read_text(errors="replace")
    _check_library(path, text)
    spans = {}
    for m in _CELL_RE.finditer(text):
        depth, i = 0, m.end() - 1
        while True:  # brace-match the cell group
            j = text.find("}", i + 1)
            k = text.find("{", i + 1)
            if k != -1 and k < j:
                depth, i = depth + 1, k
            elif j == -1:
                raise HapgemError(f"malformed Liberty {path}: cell {m.group(1)} never closes")
            elif depth == 0:
                spans[m.group(1)] = (m.start(), j + 1)
                break
            else:
                depth, i = depth - 1, j
    return text, spans


def cell_names(path: Path) -> list[str]:
    """The cells of a library, in file order; a library with no cell is an error (a figure, a
    comparison or a check over nothing must not pass for one over something)."""
    names = list(text_and_cells(Path(path))[1])
    if not names:
        raise HapgemError(f"Liberty {path} holds no cell")
    return names


def read_library(path: Path, cells: list[str] | None = None):
    """Parse the header plus the named cells (all cells if None); a malformed file is a one-line error."""
    path = Path(path)
    if not path.is_file():
        raise HapgemError(f"Liberty file {path} is missing")
    text, spans = text_and_cells(path)
    if cells is None:
        sliced = text
    else:
        missing = [c for c in cells if c not in spans]
        if missing:
            raise HapgemError(f"Liberty {path} has no cell {', '.join(missing)}")
        first = min((s for s, _ in spans.values()), default=text.rfind("}"))
        sliced = text[:first] + "\n".join(text[slice(*spans[c])] for c in cells) + "\n}\n"
    try:
        return parse_liberty(sliced)
    except Exception as exc:  # liberty-parser raises lark errors with multi-line text
        first_line = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise HapgemError(f"malformed Liberty {path}: {first_line}") from None


def attr(group, name, default=None):
    """An attribute's value as a plain Python str/float (liberty-parser wraps strings)."""
    value = group.get(name, default)
    if value is None:
        return default
    if isinstance(value, (int, float)):
        return float(value)
    s = str(value).strip('"')
    try:
        return float(s)
    except ValueError:
        return s


def unit_scale(text: str) -> float:
    """'1ns' -> 1e-9, '1nW' -> 1e-9, '1mA' -> 1e-3."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnumk]?)[A-Za-z]+\s*", str(text).strip('"'))
    if not m:
        raise HapgemError(f"unreadable Liberty unit '{text}'")
    return float(m.group(1)) * _SI[m.group(2)]


@dataclass(frozen=True)
class Conventions:
    """What a library says about how its numbers are measured and in which units."""
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    nom_voltage: float
    nom_temperature: float
    violation_delay_degrade_pct: float | None

    @property
    def time(self) -> float:
        return unit_scale(self.time_unit)

    @property
    def cap(self) -> float:
        return self.capacitive_load_unit[0] * _SI[self.capacitive_load_unit[1][0].lower()]

    @property
    def voltage(self) -> float:
        return unit_scale(self.voltage_unit)

    @property
    def leakage(self) -> float:
        return unit_scale(self.leakage_power_unit)

    @property
    def energy(self) -> float:
        """Internal-power tables are energies in voltage_unit x capacitive_load_unit."""
        return self.voltage * self.cap


def conventions(lib) -> Conventions:
    names = [f for f in Conventions.__dataclass_fields__ if f not in ("capacitive_load_unit",
                                                                      "violation_delay_degrade_pct")]
    values = {}
    for name in names:
        v = attr(lib, name)
        if v is None:
            raise HapgemError(f"Liberty header has no {name}")
        values[name] = v
    clu = lib.get("capacitive_load_unit")
    if clu is None:
        raise HapgemError("Liberty header has no capacitive_load_unit")
    values["capacitive_load_unit"] = (float(clu[0]), str(clu[1]).strip('"'))
    vdd = attr(lib, "violation_delay_degrade_pct")
    values["violation_delay_degrade_pct"] = float(vdd) if vdd is not None else None
    return Conventions(**values)


def pins(cell, direction: str | None = None):
    for p in cell.get_groups("pin"):
        if direction is None or attr(p, "direction") == direction:
            yield p


@dataclass(frozen=True)
class CellGrids:
    """A cell's own index grids and limits, per table kind, read from a shipped library."""
    delay_slew: tuple[float, ...]
    delay_load: dict[str, tuple[float, ...]]      # per output pin
    power_slew: tuple[float, ...]
    power_load: dict[str, tuple[float, ...]]
    hidden_slew: tuple[float, ...]
    max_transition: dict[str, float]                # per pin
    max_capacitance: dict[str, float]               # per output pin
    constraint: tuple[tuple[float, ...], tuple[float, ...]] | None


def cell_grids(lib, cell_name: str, default_max_transition: float | None = None) -> CellGrids:
    cell = lib.get_group("cell", cell_name)
    tpl = templates(lib)
    if cell is None:
        raise HapgemError(f"shipped Liberty has no cell {cell_name}")
    delay_slew, power_slew, hidden_slew, constraint = None, None, None, None
    delay_load, power_load, max_tr, max_cap = {}, {}, {}, {}
    for p in cell.get_groups("pin"):
        name = str(p.args[0]).strip('"')
        if attr(p, "max_transition") is not None:
            max_tr[name] = attr(p, "max_transition")
        for t in p.get_groups("timing"):
            tab = first_table(t, "cell_rise", tpl) or first_table(t, "cell_fall", tpl)
            if tab is not None and len(tab.index) == 2 and name not in delay_load:
                delay_slew = delay_slew or _floats(tab.index[0])
                delay_load[name] = _floats(tab.index[1])
            for kind in ("rise_constraint", "fall_constraint"):
                tab = first_table(t, kind, tpl)
                if tab is not None and constraint is None:
                    constraint = (_floats(tab.index[0]), _floats(tab.index[1]) if len(tab.index) > 1 else ())
        for ip in p.get_groups("internal_power"):
            tab = first_table(ip, "rise_power", tpl) or first_table(ip, "fall_power", tpl)
            if tab is None or not tab.index:   # a `scalar` table has no grid to take
                continue
            if len(tab.index) == 2 and name not in power_load:
                power_slew = power_slew or _floats(tab.index[0])
                power_load[name] = _floats(tab.index[1])
            elif len(tab.index) == 1:
                hidden_slew = hidden_slew or _floats(tab.index[0])
        if attr(p, "direction") in ("input", "output") and name not in max_tr and default_max_transition is not None:
            max_tr[name] = default_max_transition
        if attr(p, "direction") == "output":
            if attr(p, "max_capacitance") is not None:
                max_cap[name] = attr(p, "max_capacitance")
            elif attr(lib, "default_max_capacitance") is not None:
                max_cap[name] = attr(lib, "default_max_capacitance")
    if delay_slew is None:
        raise HapgemError(f"shipped Liberty cell {cell_name} has no delay table to take a grid from")
    return CellGrids(delay_slew, delay_load, power_slew or delay_slew, power_load or delay_load,
                     hidden_slew or power_slew or delay_slew, max_tr, max_cap, constraint)


def _floats(values) -> tuple[float, ...]:
    return tuple(float(v) for v in values)


# --- grids: scaled to an operating condition, refined, cut to the CI sample -----------------------

def scaled(g: CellGrids, k: float) -> CellGrids:
    """The slew indices (and max_transition) times k: the grid of an operating condition whose
    transitions are k times the shipped ones."""
    if k == 1.0:
        return g
    s = lambda t: tuple(round(x * k, 6) for x in t)
    return CellGrids(s(g.delay_slew), g.delay_load, s(g.power_slew), g.power_load, s(g.hidden_slew),
                     {p: round(v * k, 6) for p, v in g.max_transition.items()}, g.max_capacitance,
                     (s(g.constraint[0]), s(g.constraint[1])) if g.constraint else None)


def insert_points(grid: tuple, points: dict) -> tuple:
    """Geometric points inserted into grid intervals: points[k] of them between index k and k+1."""
    out = [grid[0]]
    for k, (a, b) in enumerate(zip(grid, grid[1:])):
        n = points.get(k, 0)
        out += [round(a * (b / a) ** (m / (n + 1)), 6) for m in range(1, n + 1)]
        out.append(b)
    return tuple(out)


def refined(g: CellGrids, rules) -> CellGrids:
    """The grids with a kit's [[refine]] rules applied: {variable, intervals, points}, where
    variable is input_net_transition (the delay and power slew index) or
    total_output_net_capacitance (every output's load index), and the intervals are counted on the
    shipped index (0: between its first and second value)."""
    per = {}
    for r in rules:
        if r["variable"] not in ("input_net_transition", "total_output_net_capacitance"):
            raise HapgemError(f"[[refine]] variable {r['variable']} is not an index Hapgem refines")
        for k in r["intervals"]:
            per.setdefault(r["variable"], {})[k] = int(r["points"])
    if "input_net_transition" in per:
        ins = lambda t: insert_points(t, per["input_net_transition"])
        g = dataclasses.replace(g, delay_slew=ins(g.delay_slew), power_slew=ins(g.power_slew))
    if "total_output_net_capacitance" in per:
        ins = lambda t: insert_points(t, per["total_output_net_capacitance"])
        g = dataclasses.replace(g, delay_load={p: ins(t) for p, t in g.delay_load.items()},
                                power_load={p: ins(t) for p, t in g.power_load.items()})
    return g


def refine_note(rules) -> str:
    return "; ".join(f"{r['variable']} index refined: {r['points']} geometric point(s) in interval(s) "
                     f"{', '.join(str(k) for k in r['intervals'])} (0 = first)" for r in rules)


def first_points(g: CellGrids, n: int) -> CellGrids:
    """The CI sample: every delay, power and hidden-power index cut to its first n points."""
    cut = lambda t: tuple(t[:n])
    return CellGrids(cut(g.delay_slew), {o: cut(v) for o, v in g.delay_load.items()}, cut(g.power_slew),
                     {o: cut(v) for o, v in g.power_load.items()}, cut(g.hidden_slew), g.max_transition,
                     g.max_capacitance, g.constraint)


def sample_note(n: int, what: str = "sequential cells") -> str:
    """The header's statement of a CI sample; `what`: the cells it holds, as a reader calls them."""
    first = "the first point" if n == 1 else f"the first {n} points"
    return (f"CI sample: {what} on {first} of every delay, power and hidden-power index and the first "
            f"point of every constraint index only (fastest slews, smallest loads), not a library to sign off with.")


# --- the table model ------------------------------------------------------------------------------

# Table variables by what they measure; the two input-slew names are one axis.
VARIABLES = {"input_net_transition": "input_transition", "input_transition_time": "input_transition",
             "total_output_net_capacitance": "total_output_net_capacitance",
             "related_pin_transition": "related_pin_transition",
             "constrained_pin_transition": "constrained_pin_transition"}
VARIABLE_QUANTITY = {"input_transition": "time", "related_pin_transition": "time",
                     "constrained_pin_transition": "time", "total_output_net_capacitance": "cap"}
SLEW, LOAD = "input_transition", "total_output_net_capacitance"
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
PIN_SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance")


@dataclass
class Table:
    """One table (or scalar) of a Liberty file: its axes by variable, its index and values, in the
    library's units or in SI (as read), and the arc it belongs to (empty where not known)."""
    variables: tuple = ()   # normalised variable names (VARIABLES), one per axis
    index: tuple = ()       # np.ndarray per axis
    values: np.ndarray = field(default_factory=lambda: np.zeros(()))
    raw_variables: tuple = ()  # the variable names as the file's template gives them
    table: str = ""         # Liberty's name: cell_rise, rise_power, leakage_power, capacitance, ...
    quantity: str = ""      # time, energy, cap, leakage
    cell: str = ""
    pin: str = ""
    related_pin: str = ""   # '' for pin and cell attributes and for hidden power
    timing_type: str = ""   # '' outside timing groups
    when: str = ""          # '' when none
    timing_sense: str = ""

    @property
    def arc(self) -> str:
        parts = [f"pin {self.pin}"] if self.pin else []
        if self.related_pin:
            parts.append(f"related_pin {self.related_pin}")
        if self.timing_type:
            parts.append(f"timing_type {self.timing_type}")
        if self.when:
            parts.append(f'when "{self.when}"')
        return " ".join(parts + [f"table {self.table}"])

    def axis(self, *variables) -> tuple | None:
        """The index of the first axis named one of `variables`, or None."""
        for var, idx in zip(self.variables, self.index):
            if var in variables:
                return tuple(float(x) for x in idx)
        return None

    def at(self, point: dict) -> float:
        """The value at a point {variable: value}, interpolated as OpenSTA does (per axis the
        bracketing pair, the end pair outside the grid, linear)."""
        v = self.values
        for var, idx in zip(self.variables, self.index):
            if point.get(var) is None:
                raise HapgemError(f"cell {self.cell} {self.arc}: no value for its axis {var}")
            v = interp_axis(tuple(idx), point[var], v, axis=0)
        return float(v)

    def grid_points(self):
        """Every grid point as ({variable: value}, written value)."""
        if not self.variables:
            yield {}, float(self.values)
            return
        for ks in itertools.product(*(range(len(i)) for i in self.index)):
            yield dict(zip(self.variables, (self.index[a][k] for a, k in enumerate(ks)))), float(self.values[ks])


def interp_axis(grid: tuple[float, ...], x: float, values: np.ndarray, axis: int = 0):
    """OpenSTA's lookup on one axis: the bracketing pair (end pair when outside), linear in x."""
    n = len(grid)
    if n == 1:
        return np.take(values, 0, axis=axis)
    i = int(np.searchsorted(grid, x, side="right")) - 1
    i = min(max(i, 0), n - 2)
    x0, x1 = grid[i], grid[i + 1]
    frac = (x - x0) / (x1 - x0)
    lo, hi = np.take(values, i, axis=axis), np.take(values, i + 1, axis=axis)
    return lo + frac * (hi - lo)


def templates(lib) -> dict:
    """The library's lu_table_template and power_lut_template groups by name."""
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            out[str(g.args[0]).strip('"')] = g
    return out


def units(lib) -> dict[str, float]:
    """SI value of one library unit per quantity: time, cap, energy, leakage."""
    conv = conventions(lib)
    return {"time": conv.time, "cap": conv.cap, "energy": conv.energy, "leakage": conv.leakage}


def group_name(group) -> str:
    return str(group.args[0]).strip('"') if group.args else ""


def table(group, tpl: dict, where: str, si: dict | None = None, quantity: str = "", **arc) -> Table:
    """The Table of a table group (cell_rise, rise_power, ...), its axes named through its template;
    in library units, or in SI when `si` (units()) is given, `quantity` naming the values' unit."""
    name = group_name(group)
    scale = (lambda q: si[q]) if si is not None else (lambda q: 1.0)
    values = np.array(group.get_array("values"), dtype=float)
    if name in ("", "scalar"):
        return Table(values=values.reshape(()) * (scale(quantity) if quantity else 1.0), quantity=quantity, **arc)
    t = tpl.get(name)
    if t is None:
        raise HapgemError(f"{where}: table template {name} is not defined")
    variables, index, raw = [], [], []
    for k in ("1", "2", "3"):
        var = attr(t, f"variable_{k}")
        if var is None:
            continue
        if var not in VARIABLES:
            raise HapgemError(f"{where}: table variable {var} is not one Hapgem reads")
        idx = group.get_array(f"index_{k}") if f"index_{k}" in group else t.get_array(f"index_{k}")
        variables.append(VARIABLES[var])
        raw.append(var)
        index.append(np.array(idx, dtype=float).ravel() * scale(VARIABLE_QUANTITY[VARIABLES[var]]))
    shape = tuple(len(i) for i in index)
    if values.size != int(np.prod(shape)):
        raise HapgemError(f"{where}: {values.size} values do not fit the index {shape}")
    return Table(tuple(variables), tuple(index), values.reshape(shape) * (scale(quantity) if quantity else 1.0),
                 tuple(raw), quantity=quantity, **arc)


def first_table(group, kind: str, tpl: dict) -> Table | None:
    """The first `kind` table group inside `group` (library units), or None."""
    for g in group.get_groups(kind):
        return table(g, tpl, f"{kind} group")
    return None


@dataclass
class CellInfo:
    """What a Liberty says about a cell: pins, functions, kind, and every table in SI units."""
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict          # output pin -> function string
    kind: str                # combinational, ff, latch, statetable
    tables: list
    units: dict = field(default_factory=dict)   # quantity -> SI value of one library unit


def cell_kind(cell) -> str:
    for kind in ("ff", "latch", "statetable"):
        if cell.get_groups(kind):
            return kind
    return "combinational"


def read_tables(path: Path, cells: list[str] | None = None) -> dict[str, CellInfo]:
    """Every table of the named cells (all cells when None) of a Liberty file, in SI units."""
    path = Path(path)
    names = cells if cells is not None else cell_names(path)
    lib = read_library(path, names)
    si, tpl = units(lib), templates(lib)
    out = {}
    for cname in names:
        cell = lib.get_group("cell", cname)
        tabs = []
        inputs, outputs, functions = [], [], {}
        add = lambda **kw: tabs.append(Table(cell=cname, **kw))
        if attr(cell, "cell_leakage_power") is not None:
            add(table="cell_leakage_power", quantity="leakage",
                values=np.array(attr(cell, "cell_leakage_power")) * si["leakage"])
        for lp in cell.get_groups("leakage_power"):
            add(when=str(attr(lp, "when", "") or ""), table="leakage_power", quantity="leakage",
                values=np.array(attr(lp, "value")) * si["leakage"])
        for pin in cell.get_groups("pin"):
            pname = group_name(pin)
            direction = attr(pin, "direction")
            (inputs if direction == "input" else outputs).append(pname)
            if attr(pin, "function") is not None:
                functions[pname] = str(attr(pin, "function"))
            for s in PIN_SCALARS:
                if attr(pin, s) is not None and direction == "input":
                    add(pin=pname, table=s, quantity="cap", values=np.array(attr(pin, s)) * si["cap"])
            for t in pin.get_groups("timing"):
                base = dict(cell=cname, pin=pname, related_pin=str(attr(t, "related_pin", "")),
                            timing_type=str(attr(t, "timing_type", "combinational")),
                            when=str(attr(t, "when", "") or ""),
                            timing_sense=str(attr(t, "timing_sense", "") or ""))
                for kind in TIMING_TABLES:
                    for g in t.get_groups(kind):
                        tabs.append(table(g, tpl, f"{path}: cell {cname} pin {pname} {kind}", si, "time",
                                          table=kind, **base))
            for ip in pin.get_groups("internal_power"):
                base = dict(cell=cname, pin=pname, related_pin=str(attr(ip, "related_pin", "") or ""),
                            when=str(attr(ip, "when", "") or ""))
                for kind in POWER_TABLES:
                    for g in ip.get_groups(kind):
                        tabs.append(table(g, tpl, f"{path}: cell {cname} pin {pname} {kind}", si, "energy",
                                          table=kind, **base))
        out[cname] = CellInfo(cname, tuple(inputs), tuple(outputs), functions, cell_kind(cell), tabs, si)
    return out
