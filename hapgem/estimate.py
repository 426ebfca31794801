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

Prediction: Plib-new * Pref-mat / Plib-mat, where Pref-mat is OpenSTA report_power
(internal + switching, no leakage) of a reference design mapped onto the mature library, per
mapped cell per MHz of clock.
"""
from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hapgem import PACKAGE_DIR, HapgemError, flows
from hapgem import liberty_read

FREQUENCY_HZ = 1e6          # the method's f: power per MHz
DEFAULT_ACTIVITY = 0.1      # S, also the set_power_activity of the reference runs
REL_TOL = 1e-5              # "not above a limit", allowing print round-off

SLEW_VARS = {"input_transition_time", "input_net_transition", "related_pin_transition"}
LOAD_VARS = {"total_output_net_capacitance"}

# The reference design and how the reference runs are set up.
REFERENCE_VERILOG = (PACKAGE_DIR.parent / "tests" / "cases" / "pe_mix.v",)
REFERENCE_TOP = "pe_mix"
REFERENCE_CLOCK = "clk"
REFERENCE_PERIOD_NS = 10.0   # 100 MHz

# Cells synthesis must not use, by glob, for both kits:
# - lpflow_*: power-gating cells (isolation, keep-alive buffers, level shifting) needing extra supplies;
# - probe*: observability probes; dlygate*/dlymetal*/clkdlybuf*/dlygate: hold-fixing delay cells;
# - clkbuf*/clkinv*: clock-tree cells, placed by CTS and not by synthesis;
# - sg13g2 sighold (bus keeper), slgcp/lgcp (clock gates), antennanp (antenna diode).
DEFAULT_DONT_USE = (
    "sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*", "sky130_fd_sc_hd__dlygate*",
    "sky130_fd_sc_hd__dlymetal*", "sky130_fd_sc_hd__clkdlybuf*", "sky130_fd_sc_hd__clkbuf_*",
    "sky130_fd_sc_hd__clkinv*",
    "sg13g2_sighold", "sg13g2_slgcp_*", "sg13g2_lgcp_*", "sg13g2_dlygate*", "sg13g2_antennanp",
)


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
        if liberty_read.attr(lib, key) is None:
            raise HapgemError(f"Liberty {name} has no {key}")
    clu = lib.get("capacitive_load_unit")
    if clu is None:
        raise HapgemError(f"Liberty {name} has no capacitive_load_unit")
    cap_f = float(clu[0]) * liberty_read.unit_scale("1" + str(clu[1]).strip('"').lower()[0] + "F")
    volt = liberty_read.unit_scale(liberty_read.attr(lib, "voltage_unit"))
    # Nominal supply: nom_voltage, else the voltage of the default operating conditions.
    v = liberty_read.attr(lib, "nom_voltage")
    if v is None:
        conds = lib.get_groups("operating_conditions")
        default = liberty_read.attr(lib, "default_operating_conditions")
        chosen = [c for c in conds if str(c.args[0]).strip('"') == default] or conds[:1]
        if not chosen or liberty_read.attr(chosen[0], "voltage") is None:
            raise HapgemError(f"Liberty {name} has neither nom_voltage nor operating_conditions voltage")
        v = liberty_read.attr(chosen[0], "voltage")
    return LibraryUnits(
        name=name, energy_j=volt * cap_f, cap_f=cap_f,
        time_s=liberty_read.unit_scale(liberty_read.attr(lib, "time_unit")), voltage=float(v) * volt,
        default_max_transition=liberty_read.attr(lib, "default_max_transition"),
        default_max_capacitance=liberty_read.attr(lib, "default_max_capacitance"),
    )


# ---------------------------------------------------------------- tables

@dataclass(frozen=True)
class Table:
    """An energy table with its axes named: slew (time units) and/or load (cap units)."""
    slew: tuple[float, ...] | None
    load: tuple[float, ...] | None
    values: np.ndarray        # shape (len(slew) or 1, len(load) or 1)

    def at(self, slew: float | None, load: float | None) -> float:
        v = self.values
        if self.slew is not None:
            v = _interp_axis(self.slew, slew, v, axis=0)
        else:
            v = v[0]
        if self.load is not None:
            # after the slew axis is gone, the load axis is axis 0
            v = _interp_axis(self.load, load, np.atleast_1d(v), axis=0)
        else:
            v = np.atleast_1d(v)[0]
        return float(v)


def _interp_axis(grid: tuple[float, ...], x: float | None, values: np.ndarray, axis: int = 0):
    """OpenSTA's lookup on one axis: the bracketing pair (end pair when outside), linear in x."""
    if x is None:
        raise HapgemError("table needs a value for an axis the point does not give")
    n = len(grid)
    if n == 1:
        return np.take(values, 0, axis=axis)
    i = int(np.searchsorted(grid, x, side="right")) - 1
    i = min(max(i, 0), n - 2)
    x0, x1 = grid[i], grid[i + 1]
    frac = (x - x0) / (x1 - x0)
    lo, hi = np.take(values, i, axis=axis), np.take(values, i + 1, axis=axis)
    return lo + frac * (hi - lo)


def _floats(attr_value) -> tuple[float, ...]:
    text = ",".join(str(v).strip('"') for v in (attr_value if isinstance(attr_value, list) else [attr_value]))
    return tuple(float(t) for t in re.split(r"[,\s]+", text.strip()) if t)


def _templates(lib) -> dict[str, dict]:
    out = {}
    for kind in ("power_lut_template", "lu_table_template"):
        for g in lib.get_groups(kind):
            out[str(g.args[0]).strip('"')] = {
                key: g.get(key) for key in ("variable_1", "variable_2", "index_1", "index_2")
            }
    return out


def read_table(group, templates: dict[str, dict], where: str) -> Table:
    """A rise_power/fall_power/power group as a Table, its axes mapped through the template."""
    name = str(group.args[0]).strip('"') if group.args else "scalar"
    values = np.atleast_2d(np.array(group.get_array("values"), dtype=float))
    if name == "scalar":
        return Table(None, None, values.reshape(1, 1))
    if name not in templates:
        raise HapgemError(f"{where}: table template {name} is not defined")
    tpl = templates[name]
    axes = {}
    for k in ("1", "2"):
        var = tpl.get(f"variable_{k}")
        if var is None:
            continue
        var = str(var).strip('"')
        index = group.get(f"index_{k}") or tpl.get(f"index_{k}")
        if index is None:
            raise HapgemError(f"{where}: no index_{k} in table or template {name}")
        if var in SLEW_VARS:
            axes[k] = ("slew", _floats(index))
        elif var in LOAD_VARS:
            axes[k] = ("load", _floats(index))
        else:
            raise HapgemError(f"{where}: table variable {var} is not a slew or a load")
    if len(axes) == 2 and axes["1"][0] == "load":
        values = values.T  # stored load-major: bring slew first
    slew = next((a for kind, a in axes.values() if kind == "slew"), None)
    load = next((a for kind, a in axes.values() if kind == "load"), None)
    shape = (len(slew) if slew else 1, len(load) if load else 1)
    if values.size != shape[0] * shape[1]:
        raise HapgemError(f"{where}: values of size {values.size} do not fit the {shape} index")
    return Table(slew, load, values.reshape(shape))


# ---------------------------------------------------------------- one cell

@dataclass
class Arc:
    """One internal_power group: its related pin and its edge tables (None when absent)."""
    related_pin: str
    rise: Table | None
    fall: Table | None

    def energy(self, slew, load) -> float:
        # (rise + fall) / 2, a missing edge costing nothing, as report_power averages them.
        return sum(t.at(slew, load) for t in (self.rise, self.fall) if t is not None) / 2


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


def _arcs(pin, templates, where) -> list[Arc]:
    arcs = []
    for ip in pin.get_groups("internal_power"):
        related = str(liberty_read.attr(ip, "related_pin", "") or "")
        tables = {}
        for kind in ("rise_power", "fall_power", "power"):
            gs = ip.get_groups(kind)
            if gs:
                tables[kind] = read_table(gs[0], templates, f"{where} {kind}")
        if "power" in tables:  # one table for both edges
            tables.setdefault("rise_power", tables["power"])
            tables.setdefault("fall_power", tables["power"])
        if tables:
            arcs.append(Arc(related, tables.get("rise_power"), tables.get("fall_power")))
    return arcs


def _axis_values(arcs: list[Arc], which: str) -> list[float]:
    vals = set()
    for arc in arcs:
        for t in (arc.rise, arc.fall):
            if t is not None and getattr(t, which) is not None:
                vals.update(getattr(t, which))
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
    templates = templates if templates is not None else _templates(lib)
    cell = lib.get_group("cell", cell_name)
    if cell is None:
        raise HapgemError(f"Liberty {units.name} has no cell {cell_name}")
    outputs, inputs, max_tr = {}, {}, []
    for pin in cell.get_groups("pin"):
        name, direction = _pin_name(pin), liberty_read.attr(pin, "direction")
        arcs = _arcs(pin, templates, f"{cell_name}/{name}")
        if direction == "output" or direction == "inout":
            if arcs:
                outputs[name] = (pin, arcs)
        if direction == "input" or direction == "inout":
            inputs[name] = arcs
            if liberty_read.attr(pin, "max_transition") is not None:
                max_tr.append(liberty_read.attr(pin, "max_transition"))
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
        cap = liberty_read.attr(pin, "max_capacitance")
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
        names = liberty_read.cell_names(path)
        if wanted is not None:
            names = [n for n in names if n in wanted]
        if not names:
            continue
        lib = liberty_read.read_library(path, names)
        units, templates = library_units(lib), _templates(lib)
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


# ---------------------------------------------------------------- reference and prediction

@dataclass
class DesignPower:
    """One design mapped onto one library: report_power per cell per MHz, and the Liberty figure."""
    libs: list[str]
    counts: dict[str, int]
    report: dict[str, float]          # W: internal, switching, leakage, total
    period_ns: float
    activity: float
    mix: MixFigure

    @property
    def cells(self) -> int:
        return sum(self.counts.values())

    @property
    def pref_w_per_mhz(self) -> float:
        # Dynamic only: leakage does not scale with frequency and is not in the Liberty figure.
        f_mhz = 1e3 / self.period_ns
        return (self.report["internal"] + self.report["switching"]) / self.cells / f_mhz


def design_power(lib_paths, workdir, verilog=REFERENCE_VERILOG, top=REFERENCE_TOP,
                 clock_port=REFERENCE_CLOCK, period_ns=REFERENCE_PERIOD_NS,
                 activity=DEFAULT_ACTIVITY, dont_use=DEFAULT_DONT_USE) -> DesignPower:
    """Map the design onto the libraries, run report_power, and take the Liberty figure over its mix."""
    libs = [str(p) for p in ([lib_paths] if isinstance(lib_paths, (str, Path)) else lib_paths)]
    workdir = Path(workdir)
    netlist = workdir / f"{top}.v"
    counts = flows.yosys_map(libs, list(verilog), top, netlist, dont_use=dont_use)
    report = flows.report_power(libs, netlist, top, clock_port, period_ns, activity, activity,
                                workdir=workdir / "sta")
    if not (report["internal"] + report["switching"]) > 0:
        raise HapgemError(f"report_power of {top} on {libs[0]} gave no dynamic power")
    figures = library_figures(libs, cells=list(counts), activity=activity)
    return DesignPower(libs, counts, report, period_ns, activity, mix_figure(figures, counts))


@dataclass
class Prediction:
    reference: DesignPower            # the design on the mature library
    new: DesignPower                  # the same design on the new library

    @property
    def predicted_w_per_mhz(self) -> float:
        """Plib-new * Pref-mat / Plib-mat."""
        return self.new.mix.w_per_mhz * self.reference.pref_w_per_mhz / self.reference.mix.w_per_mhz

    @property
    def measured_w_per_mhz(self) -> float:
        return self.new.pref_w_per_mhz

    @property
    def error(self) -> float:
        return self.predicted_w_per_mhz / self.measured_w_per_mhz - 1


def predict(new_libs, reference_lib, workdir, **design) -> Prediction:
    """The early estimate for `new_libs`, scaled from `reference_lib`, and its check by report_power.

    `design` passes verilog/top/clock_port/period_ns/activity/dont_use to design_power, the same
    for both libraries.
    """
    workdir = Path(workdir)
    ref = design_power(reference_lib, workdir / "reference", **design)
    new = design_power(new_libs, workdir / "new", **design)
    return Prediction(ref, new)


# ---------------------------------------------------------------- command line

def register(subparsers) -> None:
    p = subparsers.add_parser("estimate", help="liberty-based per-gate-per-MHz power figures (six bounding points)")
    p.add_argument("libs", nargs="+", metavar="LIB", help="Liberty file(s)")
    p.add_argument("--mix", help="mapped Verilog netlist (instance counts) or CSV `cell,weight`")
    p.add_argument("--cells", nargs="+", help="only these cells (default: all, or those of --mix)")
    p.add_argument("--activity", type=float, default=DEFAULT_ACTIVITY,
                   help=f"output switching activity S per cycle (default {DEFAULT_ACTIVITY})")
    p.set_defaults(func=run)


def run(args) -> None:
    if not args.activity > 0:
        raise HapgemError(f"--activity must be positive, got {args.activity}")
    counts = None
    cells = args.cells
    if args.mix:
        names = [n for path in args.libs for n in liberty_read.cell_names(path)]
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
