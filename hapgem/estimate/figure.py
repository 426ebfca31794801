"""Early power estimate from Liberty files (issue 5), after Verma's "liberty-based per-gate-per-MHz".

For each cell, six bounding (slew, load) points are taken from the cell's own internal-power grids:

- slews: fast = smallest slew index value of the cell's internal-power tables; slow = largest
  value not above the cell's max_transition (the smallest max_transition of its input pins, else
  the library's default_max_transition; if no value qualifies, slow = fast); mid = the middle
  grid value from fast to slow inclusive, the lower of the two middles for an even count
  (g[(n-1)//2]). The slew grid is the union of all the cell's internal-power slew axes.
- loads, per output pin: min = smallest load index value of that pin's internal-power tables;
  max = largest value not above the pin's max_capacitance (else default_max_capacitance; else
  the largest value). "Not above" allows 1e-5 relative, for round-off in printed libraries.

At each point the energy of one switching event is, in table units (voltage_unit x
capacitive_load_unit): for every output pin, the mean over its related pins of the mean over
that related pin's internal_power groups (`when` states) of (rise_power + fall_power) / 2 — a
missing edge counts 0, as in OpenSTA — plus 0.5*C*V^2 at that pin's load; plus, for every input
pin, the mean over its internal_power groups of (rise + fall) / 2 at the slew. Every pin is taken
to toggle at the one output activity S per cycle of f = 1 MHz, so power = energy * S * f, as
OpenSTA's report_power does under set_power_activity -global. Tables off the point's grid are
interpolated as OpenSTA does: piecewise bilinear, linear extrapolation past the ends.

The cell's figure is the mean of the six point powers, in W/MHz. A cell mix is the
instance-count-weighted mean over the cells that have a figure (cells without any output
internal_power, e.g. fill or tie cells, have none and are listed).

The prediction built on these figures is in hapgem/estimate/design.py, its report in report.py.
"""
from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hapgem import HapgemError
from hapgem.liberty import read as lr

FREQUENCY_HZ = 1e6          # the method's f: power per MHz
DEFAULT_ACTIVITY = 0.1      # S, also the set_power_activity of the reference runs
REL_TOL = 1e-5              # "not above a limit", allowing print round-off
# The axes a power table's slew may lie on (input_transition_time, input_net_transition,
# related_pin_transition) and its load axis.
SLEW_AXES = (lr.SLEW, "related_pin_transition")
LOAD_AXES = (lr.LOAD,)


# ---------------------------------------------------------------- library header

@dataclass(frozen=True)
class LibraryUnits:
    name: str
    energy_j: float          # one table energy unit in J: voltage_unit x capacitive_load_unit
    cap_f: float             # one capacitive_load_unit in F
    time_s: float            # one time_unit in s
    voltage: float           # nominal supply, in V
    default_max_transition: float | None
    default_max_capacitance: float | None


def library_units(lib) -> LibraryUnits:
    name = str(lib.args[0]).strip('"') if lib.args else "?"
    for key in ("voltage_unit", "time_unit"):
        if lr.attr(lib, key) is None:
            raise HapgemError(f"Liberty {name} has no {key}")
    clu = lib.get("capacitive_load_unit")
    if clu is None:
        raise HapgemError(f"Liberty {name} has no capacitive_load_unit")
    cap_f = float(clu[0]) * lr.unit_scale("1" + str(clu[1]).strip('"').lower()[0] + "F")
    volt = lr.unit_scale(lr.attr(lib, "voltage_unit"))
    # Nominal supply: nom_voltage, else the voltage of the default operating conditions.
    v = lr.attr(lib, "nom_voltage")
    if v is None:
        conds = lib.get_groups("operating_conditions")
        default = lr.attr(lib, "default_operating_conditions")
        chosen = [c for c in conds if str(c.args[0]).strip('"') == default] or conds[:1]
        if not chosen or lr.attr(chosen[0], "voltage") is None:
            raise HapgemError(f"Liberty {name} has neither nom_voltage nor operating_conditions voltage")
        v = lr.attr(chosen[0], "voltage")
    return LibraryUnits(
        name=name, energy_j=volt * cap_f, cap_f=cap_f,
        time_s=lr.unit_scale(lr.attr(lib, "time_unit")), voltage=float(v) * volt,
        default_max_transition=lr.attr(lib, "default_max_transition"),
        default_max_capacitance=lr.attr(lib, "default_max_capacitance"),
    )


# ---------------------------------------------------------------- one cell

@dataclass
class Arc:
    """One internal_power group: its related pin and its edge tables (None when absent)."""
    related_pin: str
    rise: lr.Table | None
    fall: lr.Table | None

    def energy(self, slew, load) -> float:
        # (rise + fall) / 2, a missing edge costing nothing, as report_power averages them.
        point = {**dict.fromkeys(SLEW_AXES, slew), **dict.fromkeys(LOAD_AXES, load)}
        return sum(t.at(point) for t in (self.rise, self.fall) if t is not None) / 2


@dataclass
class CellFigure:
    cell: str
    slews: tuple[float | None, float | None, float | None]   # fast, mid, slow (time units)
    loads: dict[str, tuple[float, float]]                     # output pin -> (min, max) (cap units)
    internal_w: list[float]                                   # six points, W at f and S
    switching_w: list[float]
    activity: float

    @property
    def total_w(self) -> list[float]:
        return [a + b for a, b in zip(self.internal_w, self.switching_w)]

    @property
    def w_per_mhz(self) -> float:
        return float(np.mean(self.total_w)) / (FREQUENCY_HZ / 1e6)


def _pin_name(pin) -> str:
    return str(pin.args[0]).strip('"')


def pin_arcs(pin, templates, where) -> list[Arc]:
    """The internal_power groups of a pin (library units)."""
    arcs = []
    for ip in pin.get_groups("internal_power"):
        related = str(lr.attr(ip, "related_pin", "") or "")
        tables = {}
        for kind in ("rise_power", "fall_power", "power"):
            gs = ip.get_groups(kind)
            if gs:
                tables[kind] = lr.table(gs[0], templates, f"{where} {kind}")
        if "power" in tables:  # one table for both edges
            tables.setdefault("rise_power", tables["power"])
            tables.setdefault("fall_power", tables["power"])
        if tables:
            arcs.append(Arc(related, tables.get("rise_power"), tables.get("fall_power")))
    return arcs


def _axis_values(arcs: list[Arc], which: str) -> list[float]:
    """The union of the arcs' slew ("slew") or load ("load") index values."""
    names = SLEW_AXES if which == "slew" else LOAD_AXES
    vals = set()
    for arc in arcs:
        for t in (arc.rise, arc.fall):
            if t is not None and t.axis(*names) is not None:
                vals.update(t.axis(*names))
    return sorted(vals)


def _largest_not_above(grid: list[float], limit: float | None) -> float:
    if limit is None:
        return grid[-1]
    ok = [g for g in grid if g <= limit * (1 + REL_TOL)]
    return ok[-1] if ok else grid[0]


def bounding_slews(grid: list[float], max_transition: float | None):
    """(fast, mid, slow) by the rule in the module docstring; (None,)*3 without a slew axis."""
    if not grid:
        return (None, None, None)
    fast = grid[0]
    slow = _largest_not_above(grid, max_transition)
    span = [g for g in grid if fast <= g <= slow]
    return (fast, span[(len(span) - 1) // 2], slow)


def cell_figure(lib, cell_name: str, units: LibraryUnits | None = None, activity: float = DEFAULT_ACTIVITY,
                templates: dict | None = None) -> CellFigure | None:
    """The six-point figure of one cell, or None when it has no output internal power."""
    units = units or library_units(lib)
    templates = templates if templates is not None else lr.templates(lib)
    cell = lib.get_group("cell", cell_name)
    if cell is None:
        raise HapgemError(f"Liberty {units.name} has no cell {cell_name}")
    outputs, inputs, max_tr = {}, {}, []
    for pin in cell.get_groups("pin"):
        name, direction = _pin_name(pin), lr.attr(pin, "direction")
        arcs = pin_arcs(pin, templates, f"{cell_name}/{name}")
        if direction == "output" or direction == "inout":
            if arcs:
                outputs[name] = (pin, arcs)
        if direction == "input" or direction == "inout":
            inputs[name] = arcs
            if lr.attr(pin, "max_transition") is not None:
                max_tr.append(lr.attr(pin, "max_transition"))
    if not outputs:
        return None
    all_arcs = [a for _, arcs in outputs.values() for a in arcs] + [a for arcs in inputs.values() for a in arcs]
    limit = min(max_tr) if max_tr else units.default_max_transition
    slews = bounding_slews(_axis_values(all_arcs, "slew"), limit)

    loads = {}
    for name, (pin, arcs) in outputs.items():
        grid = _axis_values(arcs, "load")
        if not grid:
            raise HapgemError(f"{cell_name}/{name}: internal power has no load axis to bound")
        cap = lr.attr(pin, "max_capacitance")
        cap = cap if cap is not None else units.default_max_capacitance
        loads[name] = (grid[0], _largest_not_above(grid, cap))

    rate = activity * FREQUENCY_HZ
    internal, switching = [], []
    for slew in slews:
        for k in (0, 1):  # min load, max load
            e_int = e_sw = 0.0
            for name, (_, arcs) in outputs.items():
                load = loads[name][k]
                by_related: dict[str, list[float]] = {}
                for arc in arcs:
                    by_related.setdefault(arc.related_pin, []).append(arc.energy(slew, load))
                e_int += float(np.mean([np.mean(v) for v in by_related.values()]))
                e_sw += 0.5 * load * units.cap_f * units.voltage ** 2
            for arcs in inputs.values():
                if arcs:
                    e_int += float(np.mean([arc.energy(slew, None) for arc in arcs]))
            internal.append(e_int * units.energy_j * rate)
            switching.append(e_sw * rate)
    for w in internal + switching:
        if not math.isfinite(w):
            raise HapgemError(f"{cell_name}: non-finite power at a bounding point")
    return CellFigure(cell_name, slews, loads, internal, switching, activity)


def library_figures(lib_paths, cells=None, activity: float = DEFAULT_ACTIVITY) -> dict[str, CellFigure | None]:
    """Figures of the named cells (all cells if None) over one or more Liberty files."""
    if isinstance(lib_paths, (str, Path)):
        lib_paths = [lib_paths]
    wanted = set(cells) if cells is not None else None
    figures: dict[str, CellFigure | None] = {}
    for path in lib_paths:
        names = lr.cell_names(path)
        if wanted is not None:
            names = [n for n in names if n in wanted]
        if not names:
            continue
        lib = lr.read_library(path, names)
        units, templates = library_units(lib), lr.templates(lib)
        for name in names:
            figures[name] = cell_figure(lib, name, units, activity, templates)
    if wanted is not None:
        missing = sorted(wanted - set(figures))
        if missing:
            raise HapgemError(f"cells not in {', '.join(map(str, lib_paths))}: {', '.join(missing)}")
    return figures


# ---------------------------------------------------------------- cell mix

@dataclass
class MixFigure:
    w_per_mhz: float
    counted: int                     # instances with a figure
    excluded: dict[str, int]         # cells without a figure, and their counts


def mix_figure(figures: dict[str, CellFigure | None], counts: dict[str, float]) -> MixFigure:
    num = den = 0.0
    excluded = {}
    for cell, n in counts.items():
        if cell not in figures:
            raise HapgemError(f"mix cell {cell} is not in the library")
        if figures[cell] is None:
            excluded[cell] = n
            continue
        num += n * figures[cell].w_per_mhz
        den += n
    if den <= 0:
        raise HapgemError("the cell mix has no cell with a power figure")
    return MixFigure(num / den, int(den), excluded)


_INSTANCE_RE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)


def read_mix(path, cell_names) -> dict[str, float]:
    """Instance counts from a mapped Verilog netlist, or weights from a CSV of `cell,weight`."""
    path = Path(path)
    if not path.is_file():
        raise HapgemError(f"no such mix file: {path}")
    counts: dict[str, float] = {}
    if path.suffix.lower() == ".csv":
        with path.open(newline="") as fh:
            for row in csv.reader(fh):
                if not row or row[0].strip().startswith("#") or row[0].strip() == "cell":
                    continue
                try:
                    counts[row[0].strip()] = counts.get(row[0].strip(), 0.0) + float(row[1])
                except (IndexError, ValueError):
                    raise HapgemError(f"{path}: expected `cell,weight`, got {','.join(row)}") from None
    else:
        known = set(cell_names)
        for m in _INSTANCE_RE.finditer(path.read_text()):
            if m.group(1) in known:
                counts[m.group(1)] = counts.get(m.group(1), 0.0) + 1
    if not counts:
        raise HapgemError(f"{path}: no library cell found")
    return counts


def run_figures(args) -> None:
    counts = None
    cells = args.cells
    if args.mix:
        names = [n for path in args.libs for n in lr.cell_names(path)]
        counts = read_mix(args.mix, names)
        cells = sorted(set(cells or []) | set(counts))
    figures = library_figures(args.libs, cells=cells, activity=args.activity)
    print(f"# S = {args.activity}, f = 1 MHz; slews in time_unit, loads in capacitive_load_unit")
    print(f"{'cell':40s} {'fast':>9s} {'mid':>9s} {'slow':>9s} {'W/MHz':>12s}")
    for name, fig in figures.items():
        if fig is None:
            print(f"{name:40s} {'(no output internal power)':>42s}")
            continue
        s = ["-" if v is None else f"{v:.4g}" for v in fig.slews]
        print(f"{name:40s} {s[0]:>9s} {s[1]:>9s} {s[2]:>9s} {fig.w_per_mhz:12.4e}")
    if counts is not None:
        mix = mix_figure(figures, counts)
        print(f"mix of {args.mix}: {mix.w_per_mhz:.4e} W/MHz over {mix.counted} instances")
        if mix.excluded:
            print("  without a figure: " + ", ".join(f"{c} x{n:g}" for c, n in mix.excluded.items()))
