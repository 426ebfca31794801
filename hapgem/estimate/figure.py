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
mapped cell per MHz of clock, and Plib-mat the mature library's figure over that mapping's mix.
Plib-new is our library's figure over the mix of the same design mapped onto our library; the
prediction is set beside report_power of that mapping, per mapped cell per MHz (a comparison,
never a pass mark). `hapgem estimate --report` runs this for every kit at both operating
conditions (`study`) and writes the markdown and a plot of the per-cell figures.
"""
from __future__ import annotations

import csv
import fnmatch
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hapgem import PACKAGE_DIR, HapgemError
from hapgem.checks import flows
from hapgem.liberty import read as liberty_read
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty.write import atomic_write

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
# - clock gates (sky130 dlclkp/sdlclkp, sg13g2 slgcp/lgcp), inserted by a flow, not by mapping;
# - sg13g2 sighold (bus keeper), antennanp (antenna diode).
DEFAULT_DONT_USE = (
    "sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*", "sky130_fd_sc_hd__dlygate*",
    "sky130_fd_sc_hd__dlymetal*", "sky130_fd_sc_hd__clkdlybuf*", "sky130_fd_sc_hd__clkbuf_*",
    "sky130_fd_sc_hd__clkinv*", "sky130_fd_sc_hd__dlclkp_*", "sky130_fd_sc_hd__sdlclkp_*",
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
    dont_used: dict[str, list[str]]   # dont_use pattern -> the libraries' cells it kept out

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
    names = [n for path in libs for n in liberty_read.cell_names(path)]
    dont_used = {pat: sorted(fnmatch.filter(names, pat)) for pat in dont_use}
    return DesignPower(libs, counts, report, period_ns, activity, mix_figure(figures, counts),
                       {pat: cells for pat, cells in dont_used.items() if cells})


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
    def ratio(self) -> float:
        """predicted / report_power's figure."""
        return self.predicted_w_per_mhz / self.measured_w_per_mhz


def predict(new_libs, reference: DesignPower, workdir, **design) -> Prediction:
    """The early estimate for `new_libs`, scaled from the design on the mature library, and its check
    by report_power. `design` passes verilog/top/clock_port/period_ns/activity/dont_use to
    design_power and must be what `reference` was made with."""
    return Prediction(reference, design_power(new_libs, workdir, **design))


# ---------------------------------------------------------------- the study and its report

@dataclass
class Condition:
    """One of our libraries (a kit at an operating condition): its cells' figures and its prediction."""
    kit: str
    corner: str
    libs: list[Path]
    units: LibraryUnits
    figures: dict[str, CellFigure | None]
    prediction: Prediction
    # The same, scaled from the reference library cut down to this library's cells (when it has them
    # all): the method with the mix difference taken out, for orientation.
    restricted: Prediction | None = None


@dataclass
class Study:
    reference: DesignPower
    conditions: list[Condition]


def read_units(path) -> LibraryUnits:
    return library_units(liberty_read.read_library(path, []))


def shipped_reference() -> Path:
    """The mature reference: the shipped sky130 library at tt 25 C 1.80 V."""
    kit = load_kit("sky130")
    return kit.shipped_liberty(load_corner(kit, "signoff-check"))


def study(new: dict[tuple[str, str], list], reference_lib, workdir, activity: float = DEFAULT_ACTIVITY,
          **design) -> Study:
    """The reference design on `reference_lib`, then every (kit, corner) -> libraries of `new`."""
    workdir = Path(workdir)
    design["activity"] = activity
    reference = design_power(reference_lib, workdir / "reference", **design)
    ref_cells = liberty_read.cell_names(reference_lib)
    restricted: dict[frozenset, DesignPower] = {}
    conditions = []
    for (kit, corner), libs in new.items():
        libs = [Path(p) for p in libs]
        ours = frozenset(n for p in libs for n in liberty_read.cell_names(p))
        if ours <= set(ref_cells) and ours not in restricted:
            cut = dict(design, dont_use=[*design.get("dont_use", DEFAULT_DONT_USE),
                                         *(n for n in ref_cells if n not in ours)])
            restricted[ours] = design_power(reference_lib, workdir / f"reference_{kit}_cells", **cut)
        prediction = predict(libs, reference, workdir / f"{kit}_{corner}", **design)
        conditions.append(Condition(
            kit, corner, libs, read_units(libs[0]), library_figures(libs, activity=activity), prediction,
            Prediction(restricted[ours], prediction.new) if ours in restricted else None))
    return Study(reference, conditions)


def _nw(w: float) -> str:
    return f"{w * 1e9:.3g}"


def _short(cell: str) -> str:
    return cell.split("__", 1)[-1] if "__" in cell else cell.removeprefix("sg13g2_")


_TIME_UNITS = {1e-9: "ns", 1e-12: "ps"}
_CAP_UNITS = {1e-12: "pF", 1e-15: "fF"}


def _units_line(s: Study) -> str:
    """The time and load units of the libraries, e.g. "ns, pF"."""
    names = {(_TIME_UNITS.get(c.units.time_s, f"{c.units.time_s:g} s"), _CAP_UNITS.get(c.units.cap_f, f"{c.units.cap_f:g} F"))
             for c in s.conditions}
    return "; ".join(f"{t}, {cap}" for t, cap in sorted(names))


def _mix_line(design: DesignPower) -> str:
    return ", ".join(f"{_short(c)} {n}" for c, n in sorted(design.counts.items(), key=lambda kv: (-kv[1], kv[0])))


def _dont_use_lines(design: DesignPower) -> list[str]:
    if not design.dont_used:
        return ["- dont_use: no cell of the library matched"]
    return [f"- dont_use `{pat}`: {', '.join(_short(c) for c in cells)}" for pat, cells in design.dont_used.items()]


def _scaling_lines(s: Study) -> list[str]:
    """Per kit with both conditions: the sensor-sleep / signoff-check step, as the Liberty figure
    predicts it (the reference factor cancels) and as report_power gives it."""
    by = {(c.kit, c.corner): c.prediction for c in s.conditions}
    lines = []
    for kit in dict.fromkeys(c.kit for c in s.conditions):
        low, high = by.get((kit, "sensor-sleep")), by.get((kit, "signoff-check"))
        if low and high:
            lines.append(f"- {kit}, sensor-sleep / signoff-check: predicted "
                         f"{low.predicted_w_per_mhz / high.predicted_w_per_mhz:.3f}, report_power "
                         f"{low.measured_w_per_mhz / high.measured_w_per_mhz:.3f}")
    return [""] + lines if lines else []


def markdown(s: Study, plot_name: str | None) -> str:
    ref = s.reference
    f_mhz = 1e3 / ref.period_ns
    lines = [
        "# Early power estimate: liberty-based per-gate-per-MHz",
        "",
        "Written by `hapgem estimate --report` (`make estimate`); the method is issue 5 after Verma "
        "(`docs/references/001_418a34b13c863ade.txt`), the arithmetic in `hapgem/estimate.py`'s docstring.",
        "",
        f"Design `{REFERENCE_TOP}` (`tests/cases/pe_mix.v`: counter, 8x8 multiply-accumulate, 16-bit ALU), "
        f"mapped by yosys (`hapgem/checks/templates/map.ys.j2`), clock `{REFERENCE_CLOCK}` at {ref.period_ns:g} ns "
        f"({f_mhz:g} MHz); OpenSTA `report_power` (`hapgem/checks/templates/report_power.tcl.j2`) with "
        f"`set_power_activity -global -activity {ref.activity:g}` and `-input -activity {ref.activity:g}`, "
        "no parasitics, no output load; the clock net toggles at its own rate. Liberty figure: six bounding "
        f"points, S = {ref.activity:g}, f = 1 MHz. Per-gate-per-MHz from report_power = (internal + "
        "switching) / mapped cells / clock MHz (leakage left out, as the Liberty figure has none).",
        "",
        f"## Mature reference: shipped `{Path(ref.libs[0]).name}`",
        "",
        f"- mapped cells: {ref.cells}; report_power: internal {ref.report['internal']:.4g} W, switching "
        f"{ref.report['switching']:.4g} W, leakage {ref.report['leakage']:.4g} W",
        f"- **Pref-mat = {ref.pref_w_per_mhz:.4g} W/MHz**, **Plib-mat = {ref.mix.w_per_mhz:.4g} W/MHz** "
        f"(over {ref.mix.counted} cells), Pref-mat / Plib-mat = {ref.pref_w_per_mhz / ref.mix.w_per_mhz:.4g}",
        f"- mix: {_mix_line(ref)}",
    ]
    if ref.mix.excluded:
        lines.append("- without a Liberty figure (not in Plib-mat): " +
                     ", ".join(f"{_short(c)} {n:g}" for c, n in ref.mix.excluded.items()))
    lines += _dont_use_lines(ref)
    lines += [
        "",
        "## Prediction against report_power, on our libraries",
        "",
        "Predicted = Plib-new x Pref-mat / Plib-mat; report_power is of the same design mapped onto our "
        "library, per mapped cell per MHz. The ratio is reported, not a pass mark. Our libraries hold only "
        "the characterised cells, so the design maps onto far fewer cell types than on the shipped library.",
        "",
        "| kit | condition | supply | mapped cells | Plib-new (W/MHz) | predicted (W/MHz) | report_power (W/MHz) "
        "| predicted / report_power |",
        "|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    for c in s.conditions:
        p = c.prediction
        lines.append(f"| {c.kit} | {c.corner} | {c.units.voltage:g} V | {p.new.cells} | {p.new.mix.w_per_mhz:.4g} | "
                     f"{p.predicted_w_per_mhz:.4g} | {p.measured_w_per_mhz:.4g} | {p.ratio:.3f} |")
    lines.append("")
    for c in s.conditions:
        new = c.prediction.new
        lines += [f"- {c.kit} {c.corner} (`{', '.join(p.name for p in c.libs)}`): report_power internal "
                  f"{new.report['internal']:.4g} W, switching {new.report['switching']:.4g} W, leakage "
                  f"{new.report['leakage']:.4g} W; mix: {_mix_line(new)}"]
        lines += ["  " + line for line in _dont_use_lines(new)]
    lines += _scaling_lines(s)
    cut = [c for c in s.conditions if c.restricted is not None]
    if cut:
        lines += [
            "",
            "For orientation, the mix difference taken out: the reference library cut down to the cells of "
            "our library (every other cell dont_use), so that both mappings use the same cells. Pref-mat' and "
            "Plib-mat' are that mapping's figures; predicted' = Plib-new x Pref-mat' / Plib-mat'.",
            "",
            "| kit | condition | mapped cells on the cut reference | Pref-mat' (W/MHz) | Plib-mat' (W/MHz) "
            "| predicted' (W/MHz) | report_power (W/MHz) | predicted' / report_power |",
            "|---|---|---:|---:|---:|---:|---:|---:|",
        ]
        for c in cut:
            p = c.restricted
            lines.append(f"| {c.kit} | {c.corner} | {p.reference.cells} | {p.reference.pref_w_per_mhz:.4g} | "
                         f"{p.reference.mix.w_per_mhz:.4g} | {p.predicted_w_per_mhz:.4g} | {p.measured_w_per_mhz:.4g} | "
                         f"{p.ratio:.3f} |")
    lines += [
        "",
        "## Per cell",
        "",
        "Slews fast / mid / slow in the library's time unit, loads min / max per output in its load unit "
        f"({_units_line(s)}); the six totals (internal + switching, nW at S and 1 MHz) in the "
        "order (fast, min), (fast, max), (mid, min), (mid, max), (slow, min), (slow, max); their mean is the "
        "figure. `in mix` counts the cell in the design mapped onto that library.",
        "",
        "| kit | cell | condition | slews | loads | six totals (nW) | figure (W/MHz) | in mix |",
        "|---|---|---|---|---|---|---:|---:|",
    ]
    for c in s.conditions:
        for cell, fig in c.figures.items():
            n = c.prediction.new.counts.get(cell, 0)
            if fig is None:
                lines.append(f"| {c.kit} | {_short(cell)} | {c.corner} | - | - | no output internal power | - | {n} |")
                continue
            slews = " / ".join("-" if v is None else f"{v:.4g}" for v in fig.slews)
            loads = "; ".join(f"{pin} {lo:.4g} / {hi:.4g}" for pin, (lo, hi) in fig.loads.items())
            lines.append(f"| {c.kit} | {_short(cell)} | {c.corner} | {slews} | {loads} | "
                         f"{' / '.join(_nw(w) for w in fig.total_w)} | {fig.w_per_mhz:.4g} | {n} |")
    if plot_name:
        lines += ["", f"![per-cell figures]({plot_name})"]
    return "\n".join(lines) + "\n"


def plot(s: Study, path: Path) -> None:
    """Per-cell figures, one panel per kit, one bar per operating condition."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    kits = list(dict.fromkeys(c.kit for c in s.conditions))
    fig, axes = plt.subplots(1, len(kits), figsize=(4.5 * len(kits), 3.2), squeeze=False)
    for ax, kit in zip(axes[0], kits):
        conds = [c for c in s.conditions if c.kit == kit]
        cells = list(dict.fromkeys(cell for c in conds for cell, f in c.figures.items() if f is not None))
        width = 0.8 / len(conds)
        for k, c in enumerate(conds):
            x = [i + (k - (len(conds) - 1) / 2) * width for i in range(len(cells))]
            y = [c.figures[cell].w_per_mhz if c.figures.get(cell) else np.nan for cell in cells]
            ax.bar(x, y, width, label=f"{c.corner} ({c.units.voltage:g} V)")
        ax.set_yscale("log")
        ax.set_xticks(range(len(cells)), [_short(cell) for cell in cells], rotation=60, fontsize=7)
        ax.tick_params(axis="y", labelsize=7)
        ax.set_ylabel("W/MHz (S = %g)" % s.reference.activity, fontsize=8)
        ax.set_title(kit, fontsize=9)
        ax.legend(fontsize=7)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.stem}.tmp.png")
    fig.savefig(tmp, dpi=80)
    plt.close(fig)
    tmp.replace(path)


def write_report(s: Study, md_path, png_path=None) -> None:
    md_path = Path(md_path)
    if png_path is not None:
        plot(s, png_path)
    name = None if png_path is None else os.path.relpath(Path(png_path).resolve(), md_path.resolve().parent)
    atomic_write(md_path, markdown(s, name))


# ---------------------------------------------------------------- command line

KITS = ("sky130", "sg13g2")
CORNERS = ("sensor-sleep", "signoff-check")


def register(subparsers) -> None:
    p = subparsers.add_parser("estimate", help="liberty-based per-gate-per-MHz power figures (six bounding points)",
                              description="With LIB files: their cells' figures (and a mix). With --report: "
                                          "the prediction for the merged libraries in --lib-dir, as markdown.")
    p.add_argument("libs", nargs="*", metavar="LIB", help="Liberty file(s)")
    p.add_argument("--mix", help="mapped Verilog netlist (instance counts) or CSV `cell,weight`")
    p.add_argument("--cells", nargs="+", help="only these cells (default: all, or those of --mix)")
    p.add_argument("--activity", type=float, default=DEFAULT_ACTIVITY,
                   help=f"output switching activity S per cycle (default {DEFAULT_ACTIVITY})")
    p.add_argument("--report", type=Path, help="write the study (reference, prediction, per-cell figures) here")
    p.add_argument("--plot", type=Path, help="its PNG (default: beside the report, same name)")
    p.add_argument("--lib-dir", type=Path, default=Path("build/lib"), help="where the merged libraries are")
    p.add_argument("--kits", nargs="+", default=list(KITS), choices=KITS)
    p.add_argument("--reference", type=Path, help="mature reference Liberty (default: shipped sky130 tt_025C_1v80)")
    p.add_argument("--workdir", type=Path, default=Path("build/estimate"), help="netlists and tool logs")
    p.set_defaults(func=run)


def run(args) -> None:
    if not args.activity > 0:
        raise HapgemError(f"--activity must be positive, got {args.activity}")
    if args.report:
        if args.libs or args.mix or args.cells:
            raise HapgemError("--report takes its libraries from --lib-dir, not LIB, --mix or --cells")
        run_report(args)
    elif not args.libs:
        raise HapgemError("give Liberty files, or --report")
    else:
        run_figures(args)


def run_report(args) -> None:
    from hapgem.checks.paths import default_libs

    new = {(k, c): default_libs(k, c, args.lib_dir) for k in args.kits for c in CORNERS}
    s = study(new, args.reference or shipped_reference(), args.workdir, activity=args.activity)
    write_report(s, args.report, args.plot or args.report.with_suffix(".png"))
    ref = s.reference
    print(f"reference {Path(ref.libs[0]).name}: {ref.cells} cells, Pref-mat {ref.pref_w_per_mhz:.4e} W/MHz, "
          f"Plib-mat {ref.mix.w_per_mhz:.4e} W/MHz")
    for c in s.conditions:
        p = c.prediction
        print(f"{c.kit:7s} {c.corner:14s} Plib-new {p.new.mix.w_per_mhz:.4e}  predicted {p.predicted_w_per_mhz:.4e}  "
              f"report_power {p.measured_w_per_mhz:.4e} W/MHz  ratio {p.ratio:.3f}")
    print(f"wrote {args.report}")


def run_figures(args) -> None:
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
