"""`hapgem compare`: our Liberty against the kit's shipped Liberty of the same operating condition.

Every table we wrote is compared at every one of its grid points with the shipped table of the same
arc (cell, pin, related_pin, timing_type, when), the shipped table looked up as OpenSTA does
(bilinear, linear past the ends) where the grids differ. Arcs are matched on their `when` as a set
of input states, so "!A1&A2", "(!A1 * A2)" and "!A1&A2&Y" are the same condition. The figures and
bounds use these exact matches only; an arc of ours whose `when` the kit does not ship is compared
with the kit's default arc (no `when`) in a separate table, since the kit's default arc stands for
one side state that need not be ours.

Relative error = (ours - shipped) / max(|shipped|, floor), with the absolute floors in FLOORS; the
report says how many points a floor touched. Errors are grouped by arc type (arc_type below), a
table of names so that sequential arcs (setup_*/hold_*, clock-to-Q, enable-to-Q) fall into their own
groups without new code.

The reading of a Liberty into tables (read_tables) and the OpenSTA-style lookup (lookup) are shared
with `hapgem verify`.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.liberty import read as lr
from hapgem.cells import logic
from hapgem.estimate.figure import _interp_axis
from hapgem.kit.kit import load_corner, load_kit

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
PIN_SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance")

# Table variables by what they measure; the two input-slew names are one axis.
_VARIABLE = {"input_net_transition": "input_transition", "input_transition_time": "input_transition",
             "total_output_net_capacitance": "total_output_net_capacitance",
             "related_pin_transition": "related_pin_transition",
             "constrained_pin_transition": "constrained_pin_transition"}
_VARIABLE_QUANTITY = {"input_transition": "time", "related_pin_transition": "time",
                      "constrained_pin_transition": "time", "total_output_net_capacitance": "cap"}

# Absolute floors of the relative error, in SI units. Below them a difference is not a percentage:
# - time 1 ps: sub-picosecond delays (a fast input into a light load) and delays that cross zero
#   (slow input, light load) are within a time step of the simulation;
# - energy 1 fJ: internal energies cross zero where the load share of C*V^2 is taken out;
# - capacitance 0.1 fF, leakage power 10 pW: below what either library resolves.
FLOORS = {"time": 1e-12, "energy": 1e-15, "cap": 0.1e-15, "leakage": 10e-12}

# Acceptance bounds of issue 3 on the median |relative error| per arc type (sky130 is the acceptance
# figure; sg13g2 is reported against the same bounds).
MEDIAN_BOUNDS = {"cell_rise": 0.25, "cell_fall": 0.25, "rise_transition": 0.25,
                 "fall_transition": 0.25, "internal_power rise_power": 0.35,
                 "internal_power fall_power": 0.35}


@dataclass
class LibTable:
    """One table (or scalar) of a Liberty file, its index and values in SI units."""
    cell: str
    pin: str
    related_pin: str        # '' for pin and cell attributes and for hidden power
    timing_type: str        # '' outside timing groups
    when: str               # '' when none
    table: str              # Liberty's name: cell_rise, rise_power, leakage_power, capacitance, ...
    quantity: str           # time, energy, cap, leakage
    variables: tuple = ()   # normalised variable names, one per axis
    raw_variables: tuple = ()  # the variable names as the file's template gives them
    index: tuple = ()       # np.ndarray per axis, SI
    values: np.ndarray = field(default_factory=lambda: np.zeros(()))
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


@dataclass
class CellInfo:
    """What a Liberty says about a cell besides its tables."""
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict          # output pin -> function string
    kind: str                # combinational, ff, latch, statetable
    tables: list
    units: dict = field(default_factory=dict)   # quantity -> SI value of one library unit


def _units(lib) -> dict[str, float]:
    conv = lr.conventions(lib)
    return {"time": conv.time, "cap": conv.cap, "energy": conv.energy, "leakage": conv.leakage}


def _templates(lib) -> dict[str, tuple]:
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            out[str(g.args[0]).strip('"')] = g
    return out


def _name(group) -> str:
    return str(group.args[0]).strip('"') if group.args else ""


def _lut(group, templates, units, where) -> tuple[tuple, tuple, np.ndarray, tuple]:
    """(variables, index arrays, values, raw variable names) of a table group, axes in SI units."""
    name = _name(group)
    values = np.array(group.get_array("values"), dtype=float)
    if name in ("", "scalar"):
        return (), (), values.reshape(()), ()
    tpl = templates.get(name)
    if tpl is None:
        raise HapgemError(f"{where}: table template {name} is not defined")
    variables, index, raw = [], [], []
    for k in ("1", "2", "3"):
        var = lr.attr(tpl, f"variable_{k}")
        if var is None:
            continue
        if var not in _VARIABLE:
            raise HapgemError(f"{where}: table variable {var} is not one Hapgem reads")
        idx = group.get_array(f"index_{k}") if f"index_{k}" in group else tpl.get_array(f"index_{k}")
        variables.append(_VARIABLE[var])
        raw.append(var)
        index.append(np.array(idx, dtype=float).ravel() * units[_VARIABLE_QUANTITY[_VARIABLE[var]]])
    shape = tuple(len(i) for i in index)
    if values.size != int(np.prod(shape)):
        raise HapgemError(f"{where}: {values.size} values do not fit the index {shape}")
    return tuple(variables), tuple(index), values.reshape(shape), tuple(raw)


def _cell_kind(cell) -> str:
    for kind in ("ff", "latch", "statetable"):
        if cell.get_groups(kind):
            return kind
    return "combinational"


def read_tables(path: Path, cells: list[str] | None = None) -> dict[str, CellInfo]:
    """Every table of the named cells (all cells when None) of a Liberty file, in SI units."""
    path = Path(path)
    names = cells if cells is not None else lr.cell_names(path)
    lib = lr.read_library(path, names)
    units, templates = _units(lib), _templates(lib)
    out = {}
    for cname in names:
        cell = lib.get_group("cell", cname)
        tabs = []
        inputs, outputs, functions = [], [], {}
        add = lambda **kw: tabs.append(LibTable(cell=cname, **kw))
        if lr.attr(cell, "cell_leakage_power") is not None:
            add(pin="", related_pin="", timing_type="", when="", table="cell_leakage_power",
                quantity="leakage", values=np.array(lr.attr(cell, "cell_leakage_power")) * units["leakage"])
        for lp in cell.get_groups("leakage_power"):
            add(pin="", related_pin="", timing_type="", when=str(lr.attr(lp, "when", "") or ""),
                table="leakage_power", quantity="leakage", values=np.array(lr.attr(lp, "value")) * units["leakage"])
        for pin in cell.get_groups("pin"):
            pname = _name(pin)
            direction = lr.attr(pin, "direction")
            (inputs if direction == "input" else outputs).append(pname)
            if lr.attr(pin, "function") is not None:
                functions[pname] = str(lr.attr(pin, "function"))
            for s in PIN_SCALARS:
                if lr.attr(pin, s) is not None and direction == "input":
                    add(pin=pname, related_pin="", timing_type="", when="", table=s, quantity="cap",
                        values=np.array(lr.attr(pin, s)) * units["cap"])
            for t in pin.get_groups("timing"):
                base = dict(pin=pname, related_pin=str(lr.attr(t, "related_pin", "")),
                            timing_type=str(lr.attr(t, "timing_type", "combinational")),
                            when=str(lr.attr(t, "when", "") or ""),
                            timing_sense=str(lr.attr(t, "timing_sense", "") or ""))
                for kind in TIMING_TABLES:
                    for g in t.get_groups(kind):
                        where = f"{path}: cell {cname} pin {pname} {kind}"
                        v, i, vals, raw = _lut(g, templates, units, where)
                        add(**base, table=kind, quantity="time", variables=v, index=i,
                            values=vals * units["time"], raw_variables=raw)
            for ip in pin.get_groups("internal_power"):
                base = dict(pin=pname, related_pin=str(lr.attr(ip, "related_pin", "") or ""),
                            timing_type="", when=str(lr.attr(ip, "when", "") or ""))
                for kind in POWER_TABLES:
                    for g in ip.get_groups(kind):
                        where = f"{path}: cell {cname} pin {pname} {kind}"
                        v, i, vals, raw = _lut(g, templates, units, where)
                        add(**base, table=kind, quantity="energy", variables=v, index=i,
                            values=vals * units["energy"], raw_variables=raw)
        out[cname] = CellInfo(cname, tuple(inputs), tuple(outputs), functions, _cell_kind(cell), tabs, units)
    return out


def lookup(t: LibTable, point: dict[str, float]) -> float:
    """The table's value at a point {variable: SI value}, interpolated as OpenSTA does."""
    v = t.values
    for var, idx in zip(t.variables, t.index):
        if var not in point:
            raise HapgemError(f"cell {t.cell} {t.arc}: no value for its axis {var}")
        v = _interp_axis(tuple(idx), point[var], v, axis=0)
    return float(v)


def grid_points(t: LibTable):
    """Every grid point of a table as ({variable: value}, written value)."""
    if not t.variables:
        yield {}, float(t.values)
        return
    for ks in itertools.product(*(range(len(i)) for i in t.index)):
        yield dict(zip(t.variables, (t.index[a][k] for a, k in enumerate(ks)))), float(t.values[ks])


# --- matching arcs by their conditions ---------------------------------------------------------------

def when_states(when: str, info: CellInfo) -> frozenset:
    """The states (tuples of 0/1 in info.inputs order, then any output that is state, not a
    function of the inputs: a flop's Q, a clock gate's GCLK) in which a `when` holds."""
    states = set()
    held = tuple(o for o, f in info.functions.items() if not _pins_of(f) <= set(info.inputs))
    held += tuple(o for o in info.outputs if o not in info.functions and o not in held)
    for bits in itertools.product((0, 1), repeat=len(info.inputs) + len(held)):
        values = dict(zip(info.inputs + held, bits))
        for o, f in info.functions.items():   # a leakage `when` may name the output
            if all(p in values for p in _pins_of(f)):
                values[o] = logic.evaluate(f, values)
        try:
            if not when or logic.evaluate(when, values):
                states.add(bits)
        except ValueError as exc:
            raise HapgemError(f"cell {info.name}: unreadable when \"{when}\": {exc}") from None
    return frozenset(states)


def _pins_of(function: str) -> set[str]:
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*", function))


def arc_type(t: LibTable, info: CellInfo) -> str:
    """The group an error is reported in; named in Liberty's terms."""
    if t.table in PIN_SCALARS:
        return "pin capacitance"
    if t.table in ("leakage_power", "cell_leakage_power"):
        return t.table
    if t.table in POWER_TABLES:
        return "hidden_power" if t.pin in info.inputs else f"internal_power {t.table}"
    tt = t.timing_type or "combinational"
    if tt.startswith("combinational"):
        # Through a sequential cell: the open latch's D to Q, the clock gate's CLK to GCLK.
        return {"latch": f"d_to_q {t.table}", "statetable": f"clock_to_gclk {t.table}"}.get(info.kind, t.table)
    if tt in ("rising_edge", "falling_edge"):
        return f"{'enable_to_q' if info.kind == 'latch' else 'clock_to_q'} {t.table}"
    return f"{tt} {t.table}"      # setup_rising rise_constraint, hold_falling ..., recovery, removal


def _key(t: LibTable):
    return (t.pin, t.related_pin, t.timing_type, t.table)


def match(ours: CellInfo, shipped: CellInfo) -> list[tuple[LibTable, LibTable | None, str]]:
    """(our table, the shipped one or None, how: 'exact' | 'default' | 'none').

    'exact': the same `when` (as a set of input states; no `when` matches no `when`);
    'default': a `when` arc of ours that the kit does not ship, against the kit's default arc."""
    by_key = {}
    for s in shipped.tables:
        by_key.setdefault(_key(s), []).append(s)
    out = []
    for t in ours.tables:
        cands = by_key.get(_key(t), [])
        if t.table == "cell_leakage_power":
            out.append((t, cands[0] if cands else None, "exact" if cands else "none"))
            continue
        mine = when_states(t.when, ours)
        exact = [s for s in cands if when_states(s.when, shipped) == mine]
        default = [s for s in cands if not s.when]
        if not exact and t.table in POWER_TABLES and t.pin in ours.inputs and len(cands) == 1 and default:
            exact = default   # one hidden-power group without `when`: it covers every hidden state
        if exact:
            out.append((t, exact[0], "exact"))
        elif default:
            out.append((t, default[0], "default"))
        else:
            out.append((t, None, "none"))
    return out


# --- errors ---------------------------------------------------------------------------------------------

def rel_error(ours: float, ref: float, quantity: str) -> tuple[float, bool]:
    """(relative error, whether the floor was used)."""
    floor = FLOORS[quantity]
    return (ours - ref) / max(abs(ref), floor), abs(ref) < floor


def compare_cell(ours: CellInfo, shipped: CellInfo) -> tuple[pd.DataFrame, list]:
    rows, unmatched = [], []
    for t, s, how in match(ours, shipped):
        if s is None:
            unmatched.append(t)
            continue
        group = arc_type(t, ours)
        for point, value in grid_points(t):
            if t.timing_type == "min_pulse_width" and len(s.variables) == len(point) == 1:
                # One axis, the pulsed pin's own transition: sky130 calls it
                # related_pin_transition, sg13g2 constrained_pin_transition.
                point_s = {s.variables[0]: next(iter(point.values()))}
            else:
                point_s = point
            ref = lookup(s, point_s) if s.variables else float(s.values)
            err, floored = rel_error(value, ref, t.quantity)
            rows.append({"cell": t.cell, "arc_type": group, "arc": t.arc, "matched": how,
                         "point": " ".join(f"{k}={v:.4g}" for k, v in point.items()),
                         "ours": value, "shipped": ref, "error": err, "floored": floored})
    return pd.DataFrame(rows), unmatched


def summarise(df: pd.DataFrame, by: list[str]) -> pd.DataFrame:
    """count, median, p90 and worst |error| per group, the worst point named."""
    out = []
    for key, g in df.groupby(by, sort=True):
        a = g.error.abs()
        w = g.loc[a.idxmax()]
        out.append({**dict(zip(by, key if isinstance(key, tuple) else (key,))),
                    "count": len(g), "median": a.median(), "p90": a.quantile(0.9), "worst": w.error,
                    "floored": int(g.floored.sum()),
                    "worst_at": f"{w.cell} {w.arc} at {w.point}" if w.point else f"{w.cell} {w.arc}"})
    return pd.DataFrame(out)


def group_order(name: str) -> tuple:
    first = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "internal_power rise_power",
             "internal_power fall_power", "hidden_power", "leakage_power", "cell_leakage_power",
             "pin capacitance"]
    return (first.index(name) if name in first else len(first), name)


def liberty_files(paths) -> list[Path]:
    out = []
    for p in map(Path, paths):
        if p.is_dir():
            out += sorted(p.glob("*.lib"))
        elif p.is_file():
            out.append(p)
        else:
            raise HapgemError(f"no such Liberty file or directory: {p}")
    if not out:
        raise HapgemError(f"no Liberty files in {', '.join(map(str, paths))}")
    return out


def compare(paths, kit_name: str, corner_name: str, cells=None) -> tuple[pd.DataFrame, list]:
    kit = load_kit(kit_name)
    corner = load_corner(kit, corner_name)
    if not corner.shipped:
        raise HapgemError(f"{kit.name}/{corner.name} is not a shipped corner; nothing to compare with")
    ours = {}
    for f in liberty_files(paths):
        for name, info in read_tables(f).items():
            if cells is None or name in cells:
                ours[name] = info
    if cells:
        missing = sorted(set(cells) - set(ours))
        if missing:
            raise HapgemError(f"no written Liberty holds {', '.join(missing)}")
    shipped = read_tables(kit.shipped_liberty(corner), sorted(ours))
    frames, unmatched = [], []
    for name in sorted(ours):
        df, um = compare_cell(ours[name], shipped[name])
        frames.append(df)
        unmatched += um
    return pd.concat(frames, ignore_index=True), unmatched


# --- report ---------------------------------------------------------------------------------------------

def _pct(x: float) -> str:
    return f"{100 * x:.1f}%"


def _sorted(s: pd.DataFrame, *cols) -> pd.DataFrame:
    key = lambda k: tuple(group_order(s.at[k, c]) if c == "arc_type" else s.at[k, c] for c in cols)
    return s.loc[sorted(s.index, key=key)]


def markdown(df_all: pd.DataFrame, unmatched: list, kit: str, corner: str, pngs: list[str]) -> str:
    df = df_all[df_all.matched == "exact"]
    other = df_all[df_all.matched == "default"]
    by_type = _sorted(summarise(df, ["arc_type"]), "arc_type")
    lines = [f"## {kit} {corner}: ours against the shipped tables", "",
             f"{len(df)} points in {df.cell.nunique()} cells; relative error = (ours - shipped) / "
             f"max(|shipped|, floor), floors {', '.join(f'{k} {v:g}' for k, v in FLOORS.items())} (SI). "
             f"Arcs matched on the same `when`; {len(other)} points of our `when` arcs that the kit "
             f"does not ship are in the second table, {len(unmatched)} tables had no shipped "
             f"counterpart at all.", "",
             "| arc type | count | median | p90 | worst | floor used | bound (median) | worst point |",
             "|---|---:|---:|---:|---:|---:|---:|---|"]
    for _, r in by_type.iterrows():
        bound = MEDIAN_BOUNDS.get(r.arc_type)
        mark = "" if bound is None else (f"{_pct(bound)} {'ok' if r['median'] <= bound else 'FAIL'}")
        lines.append(f"| {r.arc_type} | {r['count']} | {_pct(r['median'])} | {_pct(r.p90)} | "
                     f"{_pct(r.worst)} | {r.floored} | {mark} | {r.worst_at} |")
    lines += ["", "Per cell (median / p90 / worst of |error|):", "",
              "| cell | arc type | count | median | p90 | worst |", "|---|---|---:|---:|---:|---:|"]
    for _, r in _sorted(summarise(df, ["cell", "arc_type"]), "cell", "arc_type").iterrows():
        lines.append(f"| {r.cell} | {r.arc_type} | {r['count']} | {_pct(r['median'])} | {_pct(r.p90)} | "
                     f"{_pct(r.worst)} |")
    if len(other):
        lines += ["", "Our `when` arcs against the kit's default arc (not in the figures above):", "",
                  "| arc type | count | median | p90 | worst |", "|---|---:|---:|---:|---:|"]
        for _, r in _sorted(summarise(other, ["arc_type"]), "arc_type").iterrows():
            lines.append(f"| {r.arc_type} | {r['count']} | {_pct(r['median'])} | {_pct(r.p90)} | {_pct(r.worst)} |")
    if unmatched:
        lines += ["", "Without a shipped counterpart: " +
                  "; ".join(sorted({f"{t.cell} {t.arc}" for t in unmatched}))]
    lines += [""] + [f"![{Path(p).stem}]({p})" for p in pngs] + [""]
    return "\n".join(lines)


def histograms(df: pd.DataFrame, kit: str, out_dir: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    bins = np.linspace(-1, 1, 41)
    for by, title in (("arc_type", "arc type"), ("cell", "cell")):
        keys = sorted(df[by].unique(), key=group_order if by == "arc_type" else str)
        n = len(keys)
        cols = 4
        rows = (n + cols - 1) // cols
        fig, axes = plt.subplots(rows, cols, figsize=(11, 2.1 * rows), squeeze=False)
        for ax, key in zip(axes.flat, keys):
            g = df[df[by] == key]
            if by == "cell":   # timing and power apart: they differ by an order of magnitude
                for label, sel in (("timing", g.arc_type.isin(["cell_rise", "cell_fall", "rise_transition", "fall_transition"])),
                                   ("internal power", g.arc_type.str.startswith("internal_power"))):
                    ax.hist(np.clip(g[sel].error, -1, 1), bins=bins, alpha=0.6, label=label)
                ax.legend(fontsize=6)
                key = key.replace(key.split("_")[0] + "_", "", 1) if "__" not in key else key.split("__")[1]
            else:
                ax.hist(np.clip(g.error, -1, 1), bins=bins, color="tab:blue")
            ax.set_title(f"{key} ({len(g)})", fontsize=8)
            ax.tick_params(labelsize=6)
            ax.axvline(0, color="k", lw=0.5)
        for ax in list(axes.flat)[n:]:
            ax.axis("off")
        fig.suptitle(f"{kit}: (ours - shipped) / shipped per {title}, clipped to +-100%", fontsize=9)
        fig.tight_layout()
        path = out_dir / f"compare_{kit}_by_{by}.png"
        tmp = path.with_name(f".{path.stem}.tmp.png")
        fig.savefig(tmp, dpi=70)
        plt.close(fig)
        tmp.replace(path)
        paths.append(path)
    return paths


def check_bounds(df: pd.DataFrame) -> list[str]:
    """One line per bounded arc type: its median over exactly matched arcs, the bound and ok/FAIL."""
    lines = []
    s = summarise(df[df.matched == "exact"], ["arc_type"]).set_index("arc_type")
    for group, bound in MEDIAN_BOUNDS.items():
        if group not in s.index:
            continue
        m = s.loc[group, "median"]
        lines.append(f"{'ok' if m <= bound else 'FAIL'}: {group} median |error| {_pct(m)} (bound {_pct(bound)})")
    return lines


def run(args) -> None:
    from hapgem.liberty.write import atomic_write

    df, unmatched = compare(args.liberty, args.kit, args.corner, args.cells)
    out = Path(args.out) / args.kit / args.corner
    out.mkdir(parents=True, exist_ok=True)
    df.to_csv(out / "compare_points.csv", index=False)
    report = Path(args.report) if args.report else None
    pngs = []
    if report:
        pngs = histograms(df[df.matched == "exact"], args.kit, report.parent)
        rel = [p.relative_to(report.parent).as_posix() for p in pngs]
        atomic_write(report, markdown(df, unmatched, args.kit, args.corner, rel))
    for _, r in _sorted(summarise(df[df.matched == "exact"], ["arc_type"]), "arc_type").iterrows():
        print(f"{args.kit} {r.arc_type:28s} n={r['count']:5d} median {_pct(r['median']):>7s} "
              f"p90 {_pct(r.p90):>7s} worst {_pct(r.worst):>8s}  ({r.worst_at})")
    lines = check_bounds(df)
    print("\n".join(lines))
    if args.check and any(l.startswith("FAIL") for l in lines):
        raise HapgemError(f"{args.kit}: median error over a bound ({sum(l.startswith('FAIL') for l in lines)} arc types)")


def register(sub):
    p = sub.add_parser("compare", help="our Liberty against the kit's shipped tables, per arc type and cell")
    p.add_argument("liberty", nargs="+", help="Liberty files or directories of per-cell files")
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--corner", required=True)
    p.add_argument("--cells", nargs="+")
    p.add_argument("--out", default="build/compare", help="where the per-point CSV goes")
    p.add_argument("--report", help="markdown report to write (histogram PNGs beside it)")
    p.add_argument("--check", action="store_true", help="fail when a median is over its bound")
    p.set_defaults(func=run)
