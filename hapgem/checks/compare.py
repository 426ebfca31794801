"""`hapgem compare`: our Liberty against the kit's shipped Liberty of the same operating condition.

Every table we wrote is compared at every one of its grid points with the shipped table of the same
arc (cell, pin, related_pin, timing_type, when), the shipped table looked up as OpenSTA does
(bilinear, linear past the ends) where the grids differ. Arcs are matched on their `when` as a set
of input states, so "!A1&A2", "(!A1 * A2)" and "!A1&A2&Y" are the same condition. The figures and
bounds use these exact matches only; an arc of ours whose `when` the kit does not ship is compared
with the kit's default arc (no `when`) in a separate table, since the kit's default arc stands for
one side state that need not be ours.

Relative error = (ours - shipped) / max(|shipped|, floor), with the absolute floors in FLOORS, each
below the quantity it guards; the report shows the medians with and without the floors, how many
points a floor touched, and beside every relative error the absolute difference (ps, fJ, fF, pW),
since the kits' energy tables cross zero. Errors are grouped by arc type (arc_type below), a
table of names so that sequential arcs (setup_*/hold_*, clock-to-Q, enable-to-Q) fall into their own
groups without new code.

Tables are read with hapgem/liberty/read.py (read_tables, Table.at: the OpenSTA-style lookup).

Sequential timing (`--timing-report`): every grid point of each of our delay and constraint tables
of the cells with a spec, against the shipped table of the same pin, related_pin, timing_type and
table (the kit's default where it ships several `when` variants); constraints as differences in ps
(they cross zero), delays also as relative errors (reports/sequential/).
"""
from __future__ import annotations

import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.cells import spec as cell_spec
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty.write import atomic_write, load_input

PIN_SCALARS = lr.PIN_SCALARS
POWER_TABLES = lr.POWER_TABLES

# Absolute floors of the relative error, in SI units, each below the quantity it guards (a floor
# above it would hide the error: issue 19):
# - time 1 ps: sub-picosecond delays (a fast input into a light load) and delays that cross zero
#   (slow input, light load) are within a time step of the simulation; the smallest delays of
#   either kit's tables are tens of ps;
# - energy 0.01 fJ: the kits' internal energies are 0.1-100 fJ, and cross zero where C*V^2/2 is
#   taken out: the absolute difference in fJ stands beside every relative error;
# - capacitance 0.01 fF: the smallest pin capacitances are about 0.5 fF;
# - leakage power 0.01 pW: sky130's states at tt 25 C are 0.1-20 pW.
FLOORS = {"time": 1e-12, "energy": 1e-17, "cap": 1e-17, "leakage": 1e-14}
# The unit of each quantity's absolute difference in the reports.
DIFF_UNITS = {"time": (1e-12, "ps"), "energy": (1e-15, "fJ"), "cap": (1e-15, "fF"), "leakage": (1e-12, "pW")}

# Bounds on the median |relative error| per arc type, on both kits: delay and transition 10%, the
# bound of issue 11 for libraries from extracted netlists (CI's sample is one); internal power 15%,
# issue 19's (the energy read as each kit books it).
MEDIAN_BOUNDS = {"cell_rise": 0.10, "cell_fall": 0.10, "rise_transition": 0.10,
                 "fall_transition": 0.10, "internal_power rise_power": 0.15,
                 "internal_power fall_power": 0.15}
# Issue 11's bounds on leakage and hidden power (reports/leakage_study.md, hidden_power_study.md).
# Kept apart from issue 3's: the combinational sample of one kit may have no hidden-power toggle
# that the kit ships, and CI holds them on the combinational and sequential samples together.
POWER_BOUNDS = {"leakage_power": 0.25, "cell_leakage_power": 0.25, "hidden_power": 0.25}
# Arc types reported against a kit's tables but bounded elsewhere (issue 19): sky130's leakage tables
# were not made with the models installed here (its states are 350-600x our channel leakage and carry
# no GIDL, which is most of ours: reports/leakage_split.md), so its leakage is held against an
# independent DC simulation of the same netlist instead (hapgem leakage, 2% per state).
UNBOUNDED = {"sky130": ("leakage_power", "cell_leakage_power")}


def bounds(kit: str) -> dict:
    """The median bounds compare --check holds a kit's library to."""
    return {g: b for g, b in {**MEDIAN_BOUNDS, **POWER_BOUNDS}.items() if g not in UNBOUNDED.get(kit, ())}


# --- matching arcs by their conditions ---------------------------------------------------------------

def when_states(when: str, info: lr.CellInfo) -> frozenset:
    """The states (tuples of 0/1 over the inputs, then any output that is state, not a function of
    the inputs: a flop's Q, a clock gate's GCLK and internal node) in which a `when` holds. Each kind
    in name order, so that two files listing the pins in different orders give the same states
    (our clock gates list M0 before GCLK, sky130's after)."""
    states = set()
    held = {o for o, f in info.functions.items() if not _pins_of(f) <= set(info.inputs)}
    held |= {o for o in info.outputs if o not in info.functions}
    pins = tuple(sorted(info.inputs)) + tuple(sorted(held))
    for bits in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, bits))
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


def arc_type(t: lr.Table, info: lr.CellInfo) -> str:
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


def _key(t: lr.Table):
    return (t.pin, t.related_pin, t.timing_type, t.table)


def described_side(info: lr.CellInfo, pin: str, related: str) -> dict | None:
    """The side state that a kit's internal_power group of output `pin` related to `related`, written
    without `when`, is held against where the output's function makes that pin non-unate (several
    sensitisations of both senses); None for a unate pin or no function. The rule reads the kit's
    function alone, never its numbers: the sensitisation with the most side inputs high, the last
    of them in the kit's pin order where several tie. Measured on sky130's tables (README, 'Comparing
    with the kits' tables'): it is xor2_1's and xnor2_1's (the other input high, both edges); of 32
    non-unate tables of nine cells 17 sit within 15% of the state it names, no rule from the function
    and sense alone did better (the kit's mux S tables follow the state in which S rises, per edge)."""
    function = info.functions.get(pin)
    if not function:
        return None
    inputs = tuple(info.inputs)
    truth = {pin: {tuple(s.values()): logic.evaluate(function, s) for s in logic.states(inputs)}}
    arcs = [a for a in logic.sensitisations(inputs, (pin,), truth)[0] if a.related_pin == related]
    if not arcs or logic.overall_sense(arcs, pin, related) != "non_unate":
        return None   # unate: the kit's table is held against our group without `when`, the mean
    most = max(sum(a.side_dict.values()) for a in arcs)
    return [a.side_dict for a in arcs if sum(a.side_dict.values()) == most][-1]


# What a kit's one input table without `when` describes of a flop's data pin or a clock gate's enable
# and test pins, by which level the latch that captures the pin is at (issue 20's study, reproduced
# in reports/accuracy/compare_<kit>.md): sky130's flops book the data toggle with the master latch
# closed (dfxtp_1 D: -0.4 / 5.5 fJ, its open-latch toggle 13.0 / 17.1 fJ, the kit's table 0.2 / 5.4
# fJ at the first point), its clock gates the enable toggle with the latch open (dlclkp_1 GATE). Our
# states at the other level are booked by the kit on other edges (a flop's capture on the clock edge
# that opens the master) and are held against nothing.
KIT_DATA_LATCH = {("sky130", "ff"): "closed", ("sky130", "statetable"): "open"}


def kit_state_table(t: lr.Table, cands: list[lr.Table], ours: lr.CellInfo, shipped: lr.CellInfo,
                    kit: str) -> lr.Table | None:
    """The kit's hidden-power table that describes the measured state of our table t (a per-state
    table of a sequential cell, with_measured_states): of the kit's tables of that pin, the one with
    the fewest states whose `when` holds in t's state, clear and preset inactive on both sides; the
    kit's table without `when` only where it writes no other (then it describes every state of the
    pin, but a data pin's only at the latch level KIT_DATA_LATCH names). A data pin's state in which
    its toggle changes nothing the latch would take (a flop's D with its scan enable high) is held
    against nothing: both kits book a data pin where it is sensitised (sg13g2's groups name exactly
    those states: D with !SCE, SCD with SCE, SCE with D != SCD). None: no kit table describes it."""
    spec = _spec(ours)
    state = logic.when_state(t.when)
    if t.pin in _data_pins(spec, ours) and not _sensitised(spec, t.pin, state):
        return None   # the toggle changes nothing the latch would take: no kit books such a state
    pins = _state_pins(ours, shipped)
    mine = _active_free(t.when, pins, spec)
    whens = [s for s in cands if s.when]
    if whens:
        fits = [(len(st), s) for s in whens if (st := _active_free(s.when, pins, spec)) and mine <= st]
        return min(fits, key=lambda f: f[0])[1] if fits else None
    if not cands:
        return None
    level = KIT_DATA_LATCH.get((kit, ours.kind))
    if level and t.pin in _data_pins(spec, ours):
        if (state.get(spec.clock) == spec.open_level) != (level == "open"):
            return None
    return cands[0]


def _sensitised(spec, pin: str, state: dict) -> bool:
    """Whether a data pin's toggle in `state` changes what the latch that captures it would take."""
    values = {p: state.get(p, 0) for p in spec.capture.names}
    return spec.capture({**values, pin: 0}) != spec.capture({**values, pin: 1})


def _spec(info: lr.CellInfo):
    # The spec's outputs: the Liberty's internal node (a clock gate's M0) is no pin of the netlist.
    spec_outputs = tomllib.loads(cell_spec.spec_path(info.name).read_text()).get("outputs", {})
    return cell_spec.load_spec(info.name, tuple(info.inputs), tuple(o for o in info.outputs if o in spec_outputs))


def _data_pins(spec, info: lr.CellInfo) -> list[str]:
    return [p for p in info.inputs if p != spec.clock and p not in spec.async_pins]


def _state_pins(ours: lr.CellInfo, shipped: lr.CellInfo) -> tuple:
    """The pins a sequential cell's states run over in both files: the inputs, then the outputs that
    hold state (not a function of the inputs) in both, each in name order."""
    def held(info):
        return {o for o in info.outputs if not _pins_of(info.functions.get(o, "IQ")) <= set(info.inputs)}
    return tuple(sorted(ours.inputs)) + tuple(sorted(held(ours) & held(shipped)))


def _active_free(when: str, pins: tuple, spec) -> frozenset:
    """The states over `pins` in which `when` holds, clear and preset inactive; empty where `when`
    names a pin outside them (an internal node one file has and the other not)."""
    fixed = {p: spec.async_inactive_level(p) for p in spec.async_pins}
    out = set()
    for bits in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, bits))
        if any(values.get(p, v) != v for p, v in fixed.items()):
            continue
        try:
            if logic.evaluate(when, values):
                out.add(bits)
        except (ValueError, KeyError, HapgemError):
            return frozenset()
    return frozenset(out)


def match(ours: lr.CellInfo, shipped: lr.CellInfo, kit: str = "") -> list[tuple[lr.Table, lr.Table | None, str]]:
    """(our table, the shipped one or None, how: 'exact' | 'sensitisation' | 'default' | 'none').

    'exact': the same `when` (as a set of input states; no `when` matches no `when`);
    'sensitisation': an output's `when` group of ours against the kit's one group without `when` of
    that pin and related pin, where the kit's function has several sensitisations and the group is
    the one that table describes (described_side);
    'default': a `when` arc of ours that the kit does not ship, against the kit's default arc;
    'state': a sequential cell's hidden power per measured state (with_measured_states) against the
    kit's table that describes that state (kit_state_table), 'none' where the kit books it elsewhere."""
    by_key = {}
    for s in shipped.tables:
        by_key.setdefault(_key(s), []).append(s)
    out = []
    for t in ours.tables:
        cands = by_key.get(_key(t), [])
        if t.table == "cell_leakage_power":
            out.append((t, cands[0] if cands else None, "exact" if cands else "none"))
            continue
        if ours.kind != "combinational" and t.table in POWER_TABLES and t.pin in ours.inputs:
            s = kit_state_table(t, cands, ours, shipped, kit)
            out.append((t, s, "state" if s is not None else "none"))
            continue
        mine = when_states(t.when, ours)
        exact = [s for s in cands if when_states(s.when, shipped) == mine]
        default = [s for s in cands if not s.when]
        if not exact and t.table in POWER_TABLES and t.pin in ours.inputs and len(cands) == 1 and default:
            exact = default   # one hidden-power group without `when`: it covers every hidden state
        if exact:
            out.append((t, exact[0], "exact"))
        elif default and t.table in POWER_TABLES and t.related_pin and len(cands) == 1 and \
                ours.kind == "combinational" and \
                (side := described_side(shipped, t.pin, t.related_pin)) is not None and \
                when_states(logic.when_string(side), shipped) == when_states(t.when, shipped):
            out.append((t, default[0], "sensitisation"))
        elif default:
            out.append((t, default[0], "default"))
        else:
            out.append((t, None, "none"))
    return out


# The points the figures and bounds are taken over: exact matches, our `when` groups against the
# kit's table without `when` of the sensitisation it describes, and a sequential cell's measured
# hidden-power states against the kit's table of that state.
FIGURE_MATCHES = ("exact", "sensitisation", "state")


def figures(df: pd.DataFrame) -> pd.DataFrame:
    return df[df.matched.isin(FIGURE_MATCHES)]


# --- errors ---------------------------------------------------------------------------------------------

def rel_error(ours: float, ref: float, quantity: str) -> tuple[float, bool]:
    """(relative error, whether the floor was used)."""
    floor = FLOORS[quantity]
    return (ours - ref) / max(abs(ref), floor), abs(ref) < floor


def raw_error(ours: float, ref: float) -> float:
    """The relative error without any floor (infinite where the kit's value is 0)."""
    return (ours - ref) / abs(ref) if ref else (0.0 if ours == ref else np.inf)


def compare_cell(ours: lr.CellInfo, shipped: lr.CellInfo, kit: str = "") -> tuple[pd.DataFrame, list]:
    rows, unmatched = [], []
    for t, s, how in match(ours, shipped, kit):
        if s is None:
            unmatched.append(t)
            continue
        group = arc_type(t, ours)
        for point, value in t.grid_points():
            if t.timing_type == "min_pulse_width" and len(s.variables) == len(point) == 1:
                # One axis, the pulsed pin's own transition: sky130 calls it
                # related_pin_transition, sg13g2 constrained_pin_transition.
                point_s = {s.variables[0]: next(iter(point.values()))}
            else:
                point_s = point
            ref = s.at(point_s)
            err, floored = rel_error(value, ref, t.quantity)
            scale, unit = DIFF_UNITS[t.quantity]
            rows.append({"cell": t.cell, "arc_type": group, "arc": t.arc, "matched": how, "shipped_arc": s.arc,
                         "point": " ".join(f"{k}={v:.4g}" for k, v in point.items()),
                         "ours": value, "shipped": ref, "error": err, "floored": floored,
                         "error_raw": raw_error(value, ref), "diff": (value - ref) / scale, "unit": unit})
    return pd.DataFrame(rows), unmatched


def summarise(df: pd.DataFrame, by: list[str]) -> pd.DataFrame:
    """count, median, p90 and worst |error| per group, the worst point named; the median without the
    floors, how many points a floor touched, and the median and worst absolute difference (in the
    group's unit)."""
    out = []
    for key, g in df.groupby(by, sort=True):
        a = g.error.abs()
        w = g.loc[a.idxmax()]
        d = g["diff"].abs()
        out.append({**dict(zip(by, key if isinstance(key, tuple) else (key,))),
                    "count": len(g), "median": a.median(), "p90": a.quantile(0.9), "worst": w.error,
                    "median_raw": g.error_raw.abs().median(), "floored": int(g.floored.sum()),
                    "median_diff": d.median(), "worst_diff": g["diff"].loc[d.idxmax()],
                    "unit": "/".join(sorted(g.unit.unique())),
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


def with_measured_sensitisations(info: lr.CellInfo, lib_path: Path) -> lr.CellInfo:
    """Our cell with one table per sensitisation, its `when` the side state, beside each output
    `internal_power` group that averages several sensitisations of its related pin (the writer's one
    group per related pin, for OpenSTA), from the measurement table the writer was given
    (`<cell>.table.csv` beside the Liberty file: `hapgem characterize --tables` into the same folder).
    The kits' tables are per sensitisation (sg13g2's with `when`; sky130's one without `when` of a
    non-unate pin describes one of them, described_side), so that is what they are held against; of a
    non-unate pin the mean group is dropped (no kit's table is the mean of two senses). The cell as
    written where there is no measurement table."""
    if info.kind != "combinational" or not (lib_path.parent / f"{info.name}.table.csv").is_file():
        return info
    _, _, table = load_input(lib_path.parent, info.name)
    power = table[table.table.isin(("rise_power", "fall_power")) & table.pin.isin(info.outputs)]
    tables = list(info.tables)
    for (pin, related), rows in power.groupby(["pin", "related_pin"]):
        if rows.arc.nunique() < 2:
            continue
        if rows.sense.nunique() > 1:   # non-unate: the mean of both senses is no kit's table
            tables = [t for t in tables if not (t.pin == pin and t.related_pin == related and t.table in POWER_TABLES)]
        tables += [energy_table(info.name, pin, related, d.when.iloc[0], kind, d, info.units)
                   for (_, kind), d in rows.groupby(["arc", "table"])]
    return dataclasses.replace(info, tables=tables)


def with_measured_states(info: lr.CellInfo, lib_path: Path) -> lr.CellInfo:
    """A sequential cell with its hidden power per measured state (`when`: the state's inputs and
    outputs) in place of the groups written, from the measurement table beside the Liberty file:
    the written groups are means over states (and over the states the kit books apart), the kits'
    tables are per state or describe one (kit_state_table). The cell as written where there is no
    measurement table."""
    if info.kind == "combinational" or not (lib_path.parent / f"{info.name}.table.csv").is_file():
        return info
    _, _, table = load_input(lib_path.parent, info.name)
    hidden = table[table.arc.str.startswith("hidden:") & table.table.isin(POWER_TABLES)]
    written = {(t.pin, t.table): t for t in info.tables if t.table in POWER_TABLES and t.pin in info.inputs}
    tables = [t for t in info.tables if not (t.table in POWER_TABLES and t.pin in info.inputs)]
    for (pin, when, kind), rows in hidden.groupby(["related_pin", "when", "table"]):
        like = written.get((pin, kind))
        if like is None:
            raise HapgemError(f"{lib_path}: cell {info.name} pin {pin} has measured {kind} but no group written")
        values = rows.sort_values("i").value.to_numpy() * info.units["energy"]
        tables.append(dataclasses.replace(like, when=when, values=values))
    return dataclasses.replace(info, tables=tables)


def energy_table(cell: str, pin: str, related: str, when: str, kind: str, rows: pd.DataFrame,
                 units: dict) -> lr.Table:
    """A 2-D rise_power/fall_power Table in SI from measurement-table rows of one group (index_1,
    index_2, value in library units; units: SI per library unit of time, cap and energy)."""
    grid = rows.pivot_table(index="index_1", columns="index_2", values="value")
    return lr.Table(cell=cell, pin=pin, related_pin=related, timing_type="", when=when, table=kind,
                    quantity="energy", variables=("input_transition", "total_output_net_capacitance"),
                    index=(grid.index.to_numpy() * units["time"], grid.columns.to_numpy() * units["cap"]),
                    values=grid.to_numpy() * units["energy"])


def compare(paths, kit_name: str, corner_name: str, cells=None) -> tuple[pd.DataFrame, list]:
    kit = load_kit(kit_name)
    corner = load_corner(kit, corner_name)
    if not corner.shipped:
        raise HapgemError(f"{kit.name}/{corner.name} is not a shipped corner; nothing to compare with")
    ours = {}
    for f in liberty_files(paths):
        for name, info in lr.read_tables(f).items():
            if cells is None or name in cells:
                ours[name] = with_measured_states(with_measured_sensitisations(info, f), f)
    if cells:
        missing = sorted(set(cells) - set(ours))
        if missing:
            raise HapgemError(f"no written Liberty holds {', '.join(missing)}")
    shipped = lr.read_tables(kit.shipped_liberty(corner), sorted(ours))
    frames, unmatched = [], []
    for name in sorted(ours):
        df, um = compare_cell(ours[name], shipped[name], kit.name)
        frames.append(df)
        unmatched += um
    df = pd.concat(frames, ignore_index=True)
    df.attrs["elsewhere"] = booked_elsewhere(df, ours, shipped)
    return df, unmatched


def booked_elsewhere(df: pd.DataFrame, ours: dict, shipped: dict) -> list[str]:
    """The kit's hidden-power tables of sequential cells that no measured state of ours is held
    against (kit_state_table): they book an edge we book elsewhere (a flop's capture on the data
    pin, a switching clock edge on the output's arc), and are compared through the playback
    (hapgem seq-playback) instead."""
    held = set(zip(df.cell, df.shipped_arc))
    return [f"{name} {s.arc}" for name, info in ours.items() if info.kind != "combinational"
            for s in shipped[name].tables
            if s.table in POWER_TABLES and s.pin in info.inputs and (name, s.arc) not in held]


# --- report ---------------------------------------------------------------------------------------------

def _pct(x: float) -> str:
    return f"{100 * x:.1f}%"


def _sorted(s: pd.DataFrame, *cols) -> pd.DataFrame:
    key = lambda k: tuple(group_order(s.at[k, c]) if c == "arc_type" else s.at[k, c] for c in cols)
    return s.loc[sorted(s.index, key=key)]


def _diff(x: float, unit: str) -> str:
    return f"{x:.3g} {unit}"


def markdown(df_all: pd.DataFrame, unmatched: list, kit: str, corner: str, pngs: list[str]) -> str:
    df = figures(df_all)
    other = df_all[df_all.matched == "default"]
    by_type = _sorted(summarise(df, ["arc_type"]), "arc_type")
    n_sens = int((df.matched == "sensitisation").sum())
    lines = [f"## {kit} {corner}: ours against the shipped tables", "",
             f"{len(df)} points in {df.cell.nunique()} cells; relative error = (ours - shipped) / "
             f"max(|shipped|, floor), floors {', '.join(f'{k} {v:g}' for k, v in FLOORS.items())} (SI), each "
             f"below the quantity it guards; the median without floors and the absolute difference stand "
             f"beside it. Arcs matched on the same `when`; {n_sens} points of our `when` groups held "
             f"against a kit table without `when` of the sensitisation it describes (README, 'Comparing "
             f"with the kits' tables'); {len(other)} points of our `when` arcs that the kit does not ship "
             f"are in the second table, {len(unmatched)} tables had no shipped counterpart at all.", "",
             "| arc type | count | median | median without floors | p90 | worst | floor used | median abs diff "
             "| worst diff | bound (median) | worst point |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for _, r in by_type.iterrows():
        bound = bounds(kit).get(r.arc_type)
        mark = "" if bound is None else (f"{_pct(bound)} {'ok' if r['median'] <= bound else 'FAIL'}")
        lines.append(f"| {r.arc_type} | {r['count']} | {_pct(r['median'])} | {_pct(r.median_raw)} | {_pct(r.p90)} | "
                     f"{_pct(r.worst)} | {r.floored} | {_diff(r.median_diff, r.unit)} | {_diff(r.worst_diff, r.unit)} | "
                     f"{mark} | {r.worst_at} |")
    lines += ["", "Per cell (median / p90 / worst of |error|, median |difference|):", "",
              "| cell | arc type | count | median | p90 | worst | median abs diff |",
              "|---|---|---:|---:|---:|---:|---:|"]
    for _, r in _sorted(summarise(df, ["cell", "arc_type"]), "cell", "arc_type").iterrows():
        lines.append(f"| {r.cell} | {r.arc_type} | {r['count']} | {_pct(r['median'])} | {_pct(r.p90)} | "
                     f"{_pct(r.worst)} | {_diff(r.median_diff, r.unit)} |")
    if len(other):
        lines += ["", "Our `when` arcs against the kit's default arc (not in the figures above):", "",
                  "| arc type | count | median | p90 | worst | median abs diff |", "|---|---:|---:|---:|---:|---:|"]
        for _, r in _sorted(summarise(other, ["arc_type"]), "arc_type").iterrows():
            lines.append(f"| {r.arc_type} | {r['count']} | {_pct(r['median'])} | {_pct(r.p90)} | {_pct(r.worst)} | "
                         f"{_diff(r.median_diff, r.unit)} |")
    if unmatched:
        lines += ["", "Without a shipped counterpart: " +
                  "; ".join(sorted({f"{t.cell} {t.arc}" for t in unmatched}))]
    if df_all.attrs.get("elsewhere"):
        lines += ["", "The kit's hidden-power tables of sequential cells that describe an edge we book elsewhere "
                  "(no measured state of ours is held against them; compared through `hapgem seq-playback`): "
                  + "; ".join(df_all.attrs["elsewhere"])]
    lines += [""] + [f"![{Path(p).stem}]({p})" for p in pngs] + [""]
    return "\n".join(lines)


def histograms(df: pd.DataFrame, kit: str, out_dir: Path, stem: str | None = None) -> list[Path]:
    """Histograms of the errors per arc type and per cell, <stem>_by_<what>.png beside the report
    (stem: the report's own name, so that reports of several corners keep their own)."""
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
        path = out_dir / f"{stem or 'compare_' + kit}_by_{by}.png"
        tmp = path.with_name(f".{path.stem}.tmp.png")
        fig.savefig(tmp, dpi=70)
        plt.close(fig)
        tmp.replace(path)
        paths.append(path)
    return paths


def check_bounds(df: pd.DataFrame, bounds: dict = MEDIAN_BOUNDS) -> list[str]:
    """One line per bounded arc type: its median over the figures' points, the bound and ok/FAIL; an
    arc type with no point to compare fails (a figure never measured is not met)."""
    lines = []
    s = summarise(figures(df), ["arc_type"]).set_index("arc_type")
    for group, bound in bounds.items():
        if group not in s.index:
            lines.append(f"FAIL: {group} median |error| not measured: no point of ours matched a shipped table "
                         f"(bound {_pct(bound)})")
            continue
        m = s.loc[group, "median"]
        lines.append(f"{'ok' if m <= bound else 'FAIL'}: {group} median |error| {_pct(m)} (bound {_pct(bound)}; "
                     f"without floors {_pct(s.loc[group, 'median_raw'])}, {s.loc[group, 'floored']} of "
                     f"{s.loc[group, 'count']} points floored, median abs diff "
                     f"{_diff(s.loc[group, 'median_diff'], s.loc[group, 'unit'])})")
    return lines


# --- sequential timing ----------------------------------------------------------------------------------

DELAYS = ("cell_rise", "cell_fall")
CONSTRAINTS = ("rise_constraint", "fall_constraint")


def arc_class(t, info) -> str:
    tt = t.timing_type
    for k in ("setup", "hold", "recovery", "removal"):
        if tt.startswith(k):
            return k
    if tt == "min_pulse_width":
        return "min_pulse_width"
    if tt in ("rising_edge", "falling_edge"):
        return "enable-to-Q" if info.kind == "latch" else "clock-to-Q"
    if tt in ("clear", "preset"):
        return "clear/preset"
    if info.kind == "latch":
        return "D-to-Q (latch open)"
    return "clock-to-GCLK" if info.kind == "statetable" else tt


def _shipped_for(t, shipped) -> object | None:
    same = [s for s in shipped.tables if (s.pin, s.related_pin, s.timing_type, s.table) ==
            (t.pin, t.related_pin, t.timing_type, t.table)]
    plain = [s for s in same if not s.when]
    return (plain or same or [None])[0]


def timing_differences(ours_path: Path, shipped_path: Path, cells: list[str] | None = None) -> pd.DataFrame:
    ours = lr.read_tables(ours_path, cells)
    shipped = lr.read_tables(shipped_path, list(ours))
    rows = []
    for name, info in ours.items():
        for t in info.tables:
            if t.table not in DELAYS + CONSTRAINTS:
                continue
            s = _shipped_for(t, shipped[name])
            if s is None:
                rows.append({"cell": name, "class": arc_class(t, info), "arc": t.arc, "shipped": np.nan})
                continue
            for point, value in t.grid_points():
                if t.timing_type == "min_pulse_width":   # one axis, named either way by the kits
                    v = next(iter(point.values()))
                    point = {"related_pin_transition": v, "constrained_pin_transition": v,
                             "input_transition": v}
                ref = s.at(point)
                rows.append({"cell": name, "class": arc_class(t, info), "arc": t.arc, "table": t.table,
                             "ours": value, "shipped": ref, "diff_ps": (value - ref) * 1e12,
                             "rel": (value - ref) / abs(ref) if t.table in DELAYS and ref else np.nan})
    return pd.DataFrame(rows)


def timing_summary(df: pd.DataFrame) -> pd.DataFrame:
    """Median and worst (largest magnitude) per class: differences in ps, delays also relative."""
    out = []
    for cls, g in df.dropna(subset=["shipped"]).groupby("class", sort=True):
        d = g.diff_ps.to_numpy()
        r = g.rel.dropna().to_numpy()
        worst = d[np.argmax(np.abs(d))]
        row = {"class": cls, "points": len(g), "median abs diff ps": float(np.median(np.abs(d))),
               "worst diff ps": float(worst), "worst at": g.arc.iloc[int(np.argmax(np.abs(d)))]}
        if len(r):
            row["median abs rel"] = float(np.median(np.abs(r)))
            row["worst rel"] = float(r[np.argmax(np.abs(r))])
        out.append(row)
    return pd.DataFrame(out)


def timing_report(paths, kit_name: str, corner_name: str, out: Path | None = None) -> str:
    """Markdown: every sequential cell (one with a spec) among the per-cell Liberty files given
    (files or directories) against the kit's shipped Liberty of that operating condition; per class
    over all cells, then per cell."""
    kit = load_kit(kit_name)
    corner = load_corner(kit, corner_name)
    if not corner.shipped:
        raise HapgemError(f"kit {kit.name} ships no Liberty at {corner.name}: nothing to compare with")
    files = [p for p in liberty_files(paths) if cell_spec.has_spec(p.stem)]
    if not files:
        raise HapgemError(f"no sequential cells in {', '.join(map(str, paths))}")
    shipped = kit.shipped_liberty(corner)
    df = pd.concat([timing_differences(f, shipped) for f in files], ignore_index=True)
    fmt = lambda x: f"{x:.4g}" if isinstance(x, float) else str(x)
    lines = [f"# Sequential timing of {kit.name} at {corner.name} against {shipped.name}", "",
             "Differences are ours minus the kit's at every grid point of ours (the kit's table looked up "
             "as OpenSTA does), in ps; delays also relative. Written by `hapgem compare --timing-report`.", "",
             "## All cells", "", _markdown(timing_summary(df), fmt), ""]
    for cell, g in df.groupby("cell", sort=True):
        lines += [f"## {cell}", "", _markdown(timing_summary(g), fmt), ""]
    text = "\n".join(lines)
    if out:
        atomic_write(Path(out), text)
    return text


def _markdown(df: pd.DataFrame, fmt) -> str:
    cols = list(df.columns)
    rows = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    rows += ["| " + " | ".join(fmt(v) for v in r) + " |" for r in df.itertuples(index=False)]
    return "\n".join(rows)


def run(args) -> None:
    if args.timing_report:
        print(timing_report(args.liberty, args.kit, args.corner, Path(args.timing_report)))
        return
    df, unmatched = compare(args.liberty, args.kit, args.corner, args.cells)
    out = Path(args.out) / args.kit / args.corner
    out.mkdir(parents=True, exist_ok=True)
    df.to_csv(out / "compare_points.csv", index=False)
    report = Path(args.report) if args.report else None
    pngs = []
    if report:
        pngs = histograms(figures(df), f"{args.kit} {args.corner}", report.parent, report.stem)
        rel = [p.relative_to(report.parent).as_posix() for p in pngs]
        atomic_write(report, markdown(df, unmatched, args.kit, args.corner, rel))
    for _, r in _sorted(summarise(figures(df), ["arc_type"]), "arc_type").iterrows():
        print(f"{args.kit} {r.arc_type:28s} n={r['count']:5d} median {_pct(r['median']):>7s} "
              f"(no floor {_pct(r.median_raw):>7s}, {r.floored} floored) p90 {_pct(r.p90):>7s} "
              f"worst {_pct(r.worst):>8s} median |diff| {_diff(r.median_diff, r.unit)}  ({r.worst_at})")
    lines = check_bounds(df, bounds(args.kit))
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
    p.add_argument("--timing-report", help="instead: the sequential cells' timing against the kit's "
                                           "tables, as markdown (reports/sequential/)")
    p.set_defaults(func=run)
