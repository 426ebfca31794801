"""`hapgem verify LIB --kit K --corner C`: re-simulate chosen points of every arc of a Liberty file
and report each value out of tolerance as one line naming the cell, the arc and the point.

What is checked, per cell:
- each output's `function` against the DC truth table of the kit's netlist;
- each timing group's `timing_sense` against the simulated output edge;
- every table of every timing and internal_power group (hidden power too) at the chosen points:
  every grid point, the geometric midpoint of every grid cell, and RANDOM_POINTS random in-range
  points (a uniform fractional index position per axis, geometric between grid values, fixed
  seed); the written value is looked up as OpenSTA does (bilinear);
- leakage_power per `when`, cell_leakage_power (the mean over input states, as Hapgem writes it),
  and pin capacitance (input charge at the middle slew and the smallest load, as Hapgem measures it).

The decks are built from the netlist's own simulated truth table, never from the file under test,
and always from the kit's pristine netlist: a wrong `timing_sense`, `when` or value in the file
changes no deck, so it can only show up as a line on its arc, not as a simulator error. A `when`
arc is checked against the side state it names; a default arc (no `when`) against the sensitising
side state its tables match best (`-v` prints which).

Grid points re-run the characterisation's own decks when the written grid is the one
characterisation uses (shipped, refined by the kit's [[refine]] rules): they come from the result
cache if characterisation filled it; --no-cache runs them again.

The measuring side is chosen per cell kind (MEASURERS); both measurers return a Measured in one
form, so the comparison and the report are the same for gates and sequential cells.

Sequential cells (ff, latch, statetable: the clock gates): what is re-simulated comes from the
cell's spec (hapgem/cells/specs/<cell>.toml) and the kit's netlist (or the one given to
`verify --netlist`), never from the file under test:
- at the written grid points, every deck characterisation runs (hapgem.characterize.sequential.
  plan_decks on the grids the file gives): the delay arcs (clock to Q, enable to Q, data to Q
  through the open latch, the clock gate's clock to GCLK, clear/preset to Q) with their delay,
  transition and internal energy; hidden power per `when`; leakage per `when`; pin capacitance; the
  setup, hold, recovery, removal and min_pulse_width bisections. These are the characterisation's
  own decks, so they come from the result cache when characterisation filled it (--no-cache runs
  them again);
- off the grid, where a table has more than one point on an axis: the geometric midpoint of every
  grid cell and RANDOM_POINTS random in-range points (fixed seed) of every delay arc, and the
  midpoint and random slews of hidden power. Constraints are checked at the grid points only, to
  issue 3's bound |difference| <= 2 bisection steps (CONSTRAINT_STEPS): that bounds the
  bisection, not an interpolation between grid points (setup moved by up to ~70 ps between
  neighbouring related slews).

timing_sense comes from the simulated windows: each measured window's input edge and the output
edge its `meas` found (an output that does not move as the spec says fails its `meas`, and every
step's end is held to the spec, so such a run is an error naming cell, arc, point and deck). A wrong
timing_sense in the file changes no deck and shows up as a line on its arc. `function` and
`state_function` are not checked here: they are the spec's, which the functional transient
(hapgem/sim/functional.py) holds the netlist to at characterisation.
"""
from __future__ import annotations

import dataclasses
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.cells import logic, seqarcs
from hapgem.cells.spec import Model, load_spec
from hapgem.characterize import combinational, sequential
from hapgem.characterize import pipeline as ch
from hapgem.checks import compare
from hapgem.kit.kit import load_corner, liberty_view, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty.write import atomic_write
from hapgem.sim import constraint, functional, measure, stimulus

RANDOM_POINTS = 4
SEED = 3

# Tolerance: a value passes when |written - measured| <= max(TOLERANCES[arc type] x |measured|,
# ABSOLUTE[quantity]); the error reported is |written - measured| / max(|measured|, ABSOLUTE / tolerance).
# Delay and slew: issue 3's 5% worst over points the grid never saw, or 1 ps. The 1 ps is measured
# (reports/accuracy.md): where cell_fall crosses zero (sky130, input slew >= 0.7 ns, load <= 2.6 fF)
# no grid meets a relative bound; a 17x17 grid of that corner, 4x the shipped density in both axes,
# still missed by 0.65 ps at a 10 ps delay, and the refined grid misses by up to 0.94 ps there.
# Energy: 5% or 0.5 fJ: internal energies cross zero where the load's share of C*V^2 comes out, and
# the largest off-grid miss measured on the refined grids was 0.42 fJ (sg13g2_a21oi_1 rise_power,
# last load interval, at 2.5 fJ). Capacitance and leakage re-run the same decks: 5%, or 0.1 fF, 1 pW.
TOLERANCES = {"cell_rise": 0.05, "cell_fall": 0.05, "rise_transition": 0.05, "fall_transition": 0.05,
              "internal_power rise_power": 0.05, "internal_power fall_power": 0.05,
              "hidden_power": 0.05, "pin capacitance": 0.05, "leakage_power": 0.05,
              "cell_leakage_power": 0.05}
ABSOLUTE = {"time": 1e-12, "energy": 0.5e-15, "cap": 0.1e-15, "leakage": 1e-12}


# Setup, hold, recovery, removal and min_pulse_width (issue 3): |written - measured| <= twice the
# bisection step (constraint.bisection_step, which scales with the slew grid), re-simulated at the
# grid points (the module docstring says why not off the grid). The measurer gives the bound per row.
CONSTRAINT_STEPS = 2


def _error(written: float, measured: float, tol: float, quantity: str) -> float:
    return (written - measured) / max(abs(measured), ABSOLUTE[quantity] / tol)


def tolerance(group: str) -> float:
    """The relative tolerance of an arc type; a delay or transition table of a sequential arc
    (clock_to_q, enable_to_q, clear, preset) takes its table's."""
    return TOLERANCES[group] if group in TOLERANCES else TOLERANCES[group.partition(" ")[2]]


SLEW, LOAD = lr.SLEW, lr.LOAD


@dataclass
class Measured:
    """What simulation says about one cell, in SI units, for the comparison to use."""
    cell: str
    inputs: tuple
    truth: dict | None          # output -> {input bits: 0/1}; None where a function is not combinational
    leakage: list               # [(input state dict, W)]
    capacitance: dict           # input pin -> {'rise_capacitance': F, 'fall_capacitance': F}
    # One row per measured value: pin, related_pin, timing_type, table, candidate, side (tuple of
    # (pin, 0/1)), sense, where (grid, midpoint, random), input_transition, total_output_net_capacitance, value
    rows: pd.DataFrame = field(default_factory=pd.DataFrame)


@dataclass
class Context:
    kit: object
    corner: object
    setup: object
    shipped_lib: object
    slew_scale: float
    use_cache: bool
    seed: int = SEED
    random_points: int = RANDOM_POINTS


# --- points ------------------------------------------------------------------------------------------

def _midpoints(grid) -> list[float]:
    """Geometric midpoint of each grid interval (arithmetic where an end is not positive)."""
    return [float(np.sqrt(a * b)) if a > 0 and b > 0 else (a + b) / 2 for a, b in zip(grid, grid[1:])]


def _at_position(grid, pos: float) -> float:
    """The value at a fractional index position of a grid, geometric between neighbours (as the
    midpoints are), so that several outputs' load grids can be read at the same position."""
    k = min(int(pos), len(grid) - 2)
    f = pos - k
    a, b = grid[k], grid[k + 1]
    return float(a * (b / a) ** f) if a > 0 and b > 0 else a + f * (b - a)


def _same(a, b) -> bool:
    return len(a) == len(b) and np.allclose(a, b, rtol=1e-5, atol=0)


def _renumber(points, prefix):
    """Unique point ids within a deck that joins several arc_points lists."""
    for k, pt in enumerate(points):
        pt["id"] = f"{prefix}{k}"
    return points


# --- the combinational measurer ---------------------------------------------------------------------

def _written_grids(info: lr.CellInfo, outputs) -> tuple[dict, dict, dict]:
    """Slew and load index per output of the written timing tables, and the hidden-power slew index,
    in library units, as the file gives them."""
    slews, loads, hidden = {}, {}, {}
    u = info.units
    for t in info.tables:
        if t.variables == (SLEW, LOAD) and t.pin in outputs:
            slews.setdefault(t.pin, tuple(t.index[0] / u["time"]))
            loads.setdefault(t.pin, tuple(t.index[1] / u["cap"]))
        elif t.variables == (SLEW,) and t.pin in info.inputs:
            hidden.setdefault(t.pin, tuple(t.index[0] / u["time"]))
    return slews, loads, hidden


def plan_combinational(ctx: Context, info: lr.CellInfo):
    """Decks for one combinational cell and a function that reduces their runs to a Measured."""
    setup = ctx.setup
    plan = combinational.plan_cell(setup, ctx.shipped_lib, info.name, ctx.slew_scale, ctx.use_cache)
    sub = plan.subckt
    w_slews, w_loads, w_hidden = _written_grids(info, sub.outputs)
    rng_seed = ctx.seed + zlib.crc32(info.name.encode())
    rng = np.random.default_rng(rng_seed)
    jobs = []   # (deck, related_pin, senses, side, points, candidate tag, where by point id)
    for deck, pin, senses, side, pts in plan.decks:
        tag = deck.arc.removeprefix("hidden:")
        if senses:
            outs = [o for o, _ in senses]
            slew = w_slews.get(outs[0], plan.grids.delay_slew)
            loads = {o: w_loads.get(o, plan.grids.delay_load[o]) for o in sub.outputs}
            same = _same(slew, plan.grids.delay_slew) and all(_same(loads[o], plan.grids.delay_load[o])
                                                               for o in sub.outputs)
        else:
            slew = w_hidden.get(pin, plan.grids.hidden_slew)
            loads = {o: plan.grids.delay_load[o][:1] for o in sub.outputs}
            same = _same(slew, plan.grids.hidden_slew)
        if same:   # the characterisation deck itself
            jobs.append((deck, pin, senses, side, pts, tag, "grid"))
        else:
            gp = measure.arc_points(setup, pin, sub.outputs, senses, slew, loads)
            jobs.append((combinational.arc_deck(setup, sub, pin, side, gp, f"verify-grid:{deck.arc}"),
                         pin, senses, side, gp, tag, "grid"))
        # Off grid: the midpoint of every grid cell, then random points one by one.
        if senses:
            mid = measure.arc_points(setup, pin, sub.outputs, senses, _midpoints(slew),
                                     {o: tuple(_midpoints(loads[o])) for o in sub.outputs})
        else:
            mid = measure.arc_points(setup, pin, sub.outputs, senses, _midpoints(slew), loads)
        # Random points: a random fractional index position per axis; every output's load is read
        # at the same position of its own grid, as the grid points pair them (index j).
        rnd = []
        for _ in range(ctx.random_points):
            ps, pl = rng.uniform(0, len(slew) - 1), rng.uniform(0, len(next(iter(loads.values()))) - 1)
            one = {o: (_at_position(loads[o], pl),) if senses else loads[o][:1] for o in sub.outputs}
            rnd += measure.arc_points(setup, pin, sub.outputs, senses, [_at_position(slew, ps)], one)
        off = _renumber(mid, "m") + _renumber(rnd, "r")
        for pt in off:
            pt["where"] = "midpoint" if pt["id"].startswith("m") else "random"
            pt["i"], pt["j"] = pt["id"], 0     # labels, unique within the deck
        jobs.append((combinational.arc_deck(setup, sub, pin, side, off, f"verify:{deck.arc}"),
                     pin, senses, side, off, tag, None))

    def reduce(runs) -> Measured:
        c = setup.conv
        frames = []
        for (deck, pin, senses, side, pts, tag, where), run in zip(jobs, runs):
            df = measure.reduce_arc(setup, info.name, pin, sub.outputs, senses, side, run.points, pts,
                                    f"cell {info.name}, arc {deck.arc}, deck {deck.path}")
            by_id = {f"{p['i']}_{p['j']}": p.get("where", where) for p in pts}
            df["where"] = [by_id[f"{i}_{j}"] for i, j in zip(df.i, df.j)]
            df["candidate"] = tag
            df["side"] = [tuple(sorted(side.items()))] * len(df)
            df["deck"] = str(deck.path)
            frames.append(df)
        rows = pd.concat(frames, ignore_index=True)
        rows = rows[~rows.table.str.startswith("pin_charge") | (rows["where"] == "grid")]
        rows["timing_type"] = np.where(rows.table.str.endswith("_power"), "", "combinational")
        rows[SLEW] = rows.index_1 * c.time
        rows[LOAD] = rows.index_2 * c.cap
        rows["value"] = [_si(t, v, c) for t, v in zip(rows.table, rows.value)]
        rows["sense"] = rows.get("sense", pd.Series([""] * len(rows))).fillna("")
        # Pin capacitance as the engine measures it: the first switching arc of the pin (the first
        # sensitisation found), middle slew, smallest load.
        cap = {}
        for pin in sub.inputs:
            a = next((a for a in plan.arcs if a.related_pin == pin), None)
            pc = rows[(rows.related_pin == pin) & rows.table.str.startswith("pin_charge")]
            pc = pc[pc.candidate == (a.tag if a else pc.candidate.iloc[0])]
            pick = pc[(pc.i == pc.i.max() // 2) & (pc.j == 0)]
            cap[pin] = {f"{e}_capacitance": float(pick[pick.table == f"pin_charge_{e}"].value.iloc[0])
                        for e in ("rise", "fall")}
        leak = [(s, v * c.leakage) for s, (_, v) in zip(logic.states(sub.inputs), plan.leakage)]
        return Measured(info.name, sub.inputs, plan.truth, leak, cap,
                        rows[~rows.table.str.startswith("pin_charge")].reset_index(drop=True))

    return [j[0] for j in jobs], reduce


def _si(table: str, value: float, c) -> float:
    if table.startswith("pin_charge"):
        return value * c.cap
    if table.endswith("_power"):
        return value * c.energy
    return value * c.time


# --- the sequential measurer ------------------------------------------------------------------------

CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")


def _six(values) -> tuple:
    """Index values as the file wrote them (6 significant digits), so that the grid decks are the
    characterisation's own."""
    return tuple(float(f"{v:.6g}") for v in values)


def written_grids(info, outputs, full, cfull):
    """The grids the file under test gives (library units), the engine's where it gives none."""
    slews, loads, hidden = _written_grids(info, outputs)
    delay_slew = _six(next(iter(slews.values()), full.delay_slew))
    delay_load = {o: _six(loads.get(o, full.delay_load[o])) for o in outputs}
    grids = dataclasses.replace(full, delay_slew=delay_slew, delay_load=delay_load, power_slew=delay_slew,
                                power_load=delay_load,
                                hidden_slew=_six(next(iter(hidden.values()), full.hidden_slew)))
    t_unit = info.units["time"]
    pair, mpw = None, {}
    for t in info.tables:
        if t.variables == CONSTRAINT_AXES and pair is None:
            pair = tuple(_six(i / t_unit) for i in t.index)
        elif t.timing_type == "min_pulse_width" and len(t.variables) == 1:
            mpw[(t.pin, t.table.split("_")[0])] = _six(t.index[0] / t_unit)
    cgrids = constraint.ConstraintGrids(*(pair or (cfull.related, cfull.constrained)), mpw)
    return grids, cgrids


def _positions(n: int, rng, count: int) -> tuple[list, list]:
    """Fractional index positions on an axis of n points: cell midpoints, and `count` random ones."""
    if n == 1:
        return [0.0], [0.0] * count
    return [k + 0.5 for k in range(n - 1)], list(rng.uniform(0, n - 1, count))


def _at(grid, pos: float) -> float:
    return grid[0] if len(grid) == 1 else _at_position(grid, pos)


def off_grid_decks(ctx, plan: sequential.SeqPlan, prep_slew: float) -> list[tuple]:
    """(SeqDeck, number of midpoint points first in it) of the points no grid holds."""
    setup, model, sub, g = ctx.setup, plan.model, plan.subckt, plan.grids
    rng = np.random.default_rng(ctx.seed + zlib.crc32(plan.cell.encode()))
    outs = sub.outputs
    n_load = len(g.delay_load[outs[0]])
    out = []
    if len(g.delay_slew) > 1 or n_load > 1:
        mid_s, rnd_s = _positions(len(g.delay_slew), rng, ctx.random_points)
        mid_l, rnd_l = _positions(n_load, rng, ctx.random_points)
        pairs = [(s, l) for s in mid_s for l in mid_l] + list(zip(rnd_s, rnd_l))
        n_mid = len(mid_s) * len(mid_l)
        for arc in plan.arcs:
            points = [sequential.arc_point(setup, model, arc, _at(g.delay_slew, ps),
                                        {o: _at(g.delay_load[o], pl) * setup.conv.cap for o in outs},
                                        prep_slew, f"v{k}", i=k, j=0)
                      for k, (ps, pl) in enumerate(pairs)]
            deck = functional.render(setup, sub, model, points, f"verify:{arc.label}")
            out.append((sequential.SeqDeck(deck, "arc", points, arc), n_mid))
    if len(g.hidden_slew) > 1:
        mid, rnd = _positions(len(g.hidden_slew), rng, ctx.random_points)
        slews = [_at(g.hidden_slew, p) for p in mid + rnd]
        small = sequential.loads_at(g, outs, 0, setup)
        for pin, edges in seqarcs.hidden_toggles(model).items():
            points = sequential.hidden_points(setup, model, edges, slews, small, prep_slew, prefix="v")
            out += [(sd, len(mid)) for sd in sequential.chunked(setup, sub, model, points, f"verify:hidden:{pin}",
                                                             "hidden", pin)]
    return out


def simulated_senses(decks) -> dict:
    """(arc label, output) -> timing_sense from the measured windows' input and output edges."""
    pairs = {}
    for sd, _ in decks:
        if sd.kind != "arc":
            continue
        for pt in sd.points:
            for win in pt["windows"]:
                for o, edge in win["switching"]:
                    pairs.setdefault((win["arc"], o), set()).add(win["in_edge"] == edge)
    return {k: ("positive_unate" if v == {True} else "negative_unate" if v == {False} else "non_unate")
            for k, v in pairs.items()}


def _window_rows(df: pd.DataFrame, plan, senses: dict, c) -> pd.DataFrame:
    """Window rows (library units) in the verifier's form: SI, candidate, side, timing_type, sense."""
    arcs = {a.label: a for a in plan.arcs}
    df = df[~df.table.str.startswith("pin_charge")].copy()
    power = df.table.str.endswith("_power")
    hidden = df.arc.str.startswith("hidden")
    df["candidate"] = np.where(hidden, df.arc + " when " + df.when, df.arc)
    df["side"] = [tuple(sorted(logic.when_state(w).items())) if h else () for w, h in zip(df.when, hidden)]
    df["timing_type"] = ["" if p else arcs[l].timing_type[o] for p, l, o in zip(power, df.arc, df.pin)]
    df["sense"] = ["" if h else senses[(l, o)] for h, l, o in zip(hidden, df.arc, df.pin)]
    df[SLEW] = df.index_1 * c.time
    df[LOAD] = df.index_2 * c.cap
    df["value"] = [_si(t, v, c) for t, v in zip(df.table, df.value)]
    return df


def _constraint_rows(df: pd.DataFrame, setup) -> pd.DataFrame:
    c = setup.conv
    mpw = df.timing_type == "min_pulse_width"
    df = df.assign(candidate=df.timing_type + ":" + df.pin, side=[()] * len(df), sense="", where="grid",
                   bound=CONSTRAINT_STEPS * constraint.bisection_step(setup))
    # min_pulse_width is written on one axis, the pulsed pin's own transition (liberty/write.py).
    df[CONSTRAINT_AXES[0]] = np.where(mpw, df.index_2, df.index_1) * c.time
    df[CONSTRAINT_AXES[1]] = df.index_2 * c.time
    df["value"] = df.value * c.time
    return df


def plan_sequential(ctx: Context, info: lr.CellInfo):
    """Decks for one sequential cell and a function that reduces their runs to a Measured."""
    setup = ctx.setup
    sub = setup.kit.subckt(info.name)
    model = Model(load_spec(info.name, sub.inputs, sub.outputs), sub.inputs)
    full, cfull = sequential.cell_grids(setup, ctx.shipped_lib, info.name, ctx.slew_scale)
    prep_slew = full.delay_slew[0]       # as characterisation: the first of the full delay grid
    grids, cgrids = written_grids(info, sub.outputs, full, cfull)
    plan = sequential.SeqPlan(info.name, sub, model.spec, model, grids, cgrids, seqarcs.delay_arcs(model),
                           constraint.checks_for(model, sorted(cgrids.mpw)))
    decks = [(sd, None) for sd in sequential.plan_decks(setup, plan, prep_slew)]
    decks += off_grid_decks(ctx, plan, prep_slew)
    senses = simulated_senses(decks)

    def reduce(runs) -> Measured:
        c = setup.conv
        leak, windows, frames, hidden = [], [], [], []
        for (sd, n_mid), run in zip(decks, runs):
            where = f"cell {info.name}, arc {sd.deck.arc}, deck {sd.deck.path}"
            if sd.kind == "leakage":
                leak = [(logic.when_state(w), v * c.leakage) for w, v in sequential.leakage(setup, plan, sd, run)]
            elif sd.kind == "constraint":
                frames.append(_constraint_rows(
                    constraint.reduce(setup, info.name, sd.what, run.points, sd.points, where), setup))
            else:
                df = stimulus.reduce_run(setup, info.name, run.points, sd.points, where)
                df["deck"] = sd.deck.arc
                df["where"] = "grid" if n_mid is None else np.where(df.i < n_mid, "midpoint", "random")
                if n_mid is None:
                    windows.append(df)
                if sd.kind == "hidden":
                    hidden.append(df)
                    continue
                # As characterisation books them: the clocked arcs de-embedded where the kit does so;
                # the holding edges measured for it are no group of their own.
                df = sequential.de_embed(df, plan, subtract=sequential.de_embedded(setup, plan))
                frames.append(_window_rows(df[~df.arc.str.contains(":hold")], plan, senses, c))
        # Hidden power per written group: the mean of its states, as the writer takes it.
        measured = pd.concat(hidden, ignore_index=True) if hidden else None
        for pin, groups in sequential.hidden_groups(setup, plan).items():
            for g in groups:
                for where_, rows in measured[measured.related_pin == pin].groupby("where"):
                    frames.append(_window_rows(sequential.hidden_group_rows(rows, pin, g), plan, senses, c))
        # min_pulse_width is searched per output polarity (a deck each); the larger is the one written.
        frames = [f for f in frames if not f.empty]
        rows = pd.concat(frames, ignore_index=True)
        mpw = rows.timing_type == "min_pulse_width"
        widest = rows[mpw].sort_values("value").groupby(["pin", "table", "where", "j"]).tail(1)
        frames = [rows[~mpw], widest]
        grid = pd.concat(windows, ignore_index=True)
        cap = {}
        for pin in sub.inputs:
            rise, fall = measure.pin_capacitance(grid, pin)
            cap[pin] = {"rise_capacitance": rise * c.cap, "fall_capacitance": fall * c.cap}
        return Measured(info.name, sub.inputs, None, leak, cap, pd.concat(frames, ignore_index=True))

    return [sd.deck for sd, _ in decks], reduce


MEASURERS = {"combinational": plan_combinational, "ff": plan_sequential, "latch": plan_sequential,
             "statetable": plan_sequential}


# --- comparison -------------------------------------------------------------------------------------

@dataclass
class Finding:
    """One checked value (or attribute); `out` when over tolerance."""
    cell: str
    arc: str
    arc_type: str
    where: str
    point: str
    measured: object
    written: object
    error: float | None
    tolerance: float | None
    out: bool
    absolute: str = ""      # the absolute part of the tolerance, in library units, for the line
    bound_only: bool = False  # an absolute bound alone (constraints): error is the difference / bound

    def line(self) -> str:
        at = f" at {self.point}" if self.point else ""
        kind = f" ({self.where})" if self.where else ""
        if self.error is None:
            return f"{self.cell} {self.arc}{at}: written {self.written}, simulated {self.measured}"
        if self.bound_only:
            return (f"{self.cell} {self.arc}{at}{kind}: measured {self.measured:.6g}, written "
                    f"{self.written:.6g} (difference {self.written - self.measured:+.4g}, bound {self.absolute})")
        return (f"{self.cell} {self.arc}{at}{kind}: measured {self.measured:.6g}, written "
                f"{self.written:.6g} ({100 * self.error:+.1f}%, tolerance {100 * self.tolerance:.0f}%"
                f"{' or ' + self.absolute if self.absolute else ''})")


def _holds(when: str, values: dict) -> bool:
    try:
        return bool(logic.evaluate(when, values))
    except ValueError as exc:
        raise HapgemError(f"unreadable when \"{when}\": {exc}") from None


def _state_values(m: Measured, side: dict, related: str | None, bit: int) -> dict:
    values = dict(side)
    if related:
        values[related] = bit
    if m.truth and all(p in values for p in m.inputs):
        bits = tuple(values[p] for p in m.inputs)
        values.update({o: t[bits] for o, t in m.truth.items()})
    return values


def _candidates(m: Measured, rows: pd.DataFrame, when: str, related: str | None) -> list[str]:
    """Candidate sensitisations (deck tags) of the measured rows whose side state satisfies `when`."""
    out = []
    for cand, side in rows.groupby("candidate").side.first().items():
        side = dict(side)
        # A sequential arc's rows carry no side state: it is measured in the one its `when` names.
        if not when or not side or any(_holds(when, _state_values(m, side, related, b)) for b in (0, 1)):
            out.append(cand)
    return out


def _point_text(t: lr.Table, point: dict, info: lr.CellInfo) -> str:
    parts = []
    for var, raw in zip(t.variables, t.raw_variables or t.variables):
        unit = info.units[lr.VARIABLE_QUANTITY[var]]
        parts.append(f"{raw}={point[var] / unit:.5g}")
    return " ".join(parts)


def check_table(t: lr.Table, info: lr.CellInfo, meas: pd.DataFrame, group: str) -> list[Finding]:
    """The written table against the measured points of one candidate sensitisation."""
    unit = info.units[t.quantity]
    out = []
    if t.table.endswith("_constraint"):      # an absolute bound per row (r.bound, SI)
        for _, r in meas.iterrows():
            point = {v: r[v] for v in t.variables}
            written = t.at(point)
            err = (written - r.value) / r.bound
            out.append(Finding(info.name, t.arc, group, r["where"], _point_text(t, point, info), r.value / unit,
                               written / unit, err, 1.0, abs(err) > 1.0, f"{r.bound / unit:.3g}", True))
        return out
    tol = tolerance(group)
    for _, r in meas.iterrows():
        point = {v: r[v] for v in t.variables}
        written = t.at(point)
        err = _error(written, r.value, tol, t.quantity)
        out.append(Finding(info.name, t.arc, group, r["where"], _point_text(t, point, info),
                           r.value / unit, written / unit, err, tol, abs(err) > tol, _absolute(t.quantity, info)))
    return out


def _group_key(t: lr.Table):
    return (t.pin, t.related_pin, t.timing_type, t.when, "power" if t.quantity == "energy" else "timing")


def check_cell(info: lr.CellInfo, m: Measured) -> tuple[list[Finding], list[str]]:
    """Findings for every table and attribute of one cell; and notes (which side state a default
    arc was matched to)."""
    findings, notes = [], []
    rows = m.rows
    # Functions against the truth table.
    if m.truth is not None:
        for o, f in info.functions.items():
            if o not in m.truth:
                continue
            bad = []
            for bits, v in sorted(m.truth[o].items()):
                values = dict(zip(m.inputs, bits))
                try:
                    w = logic.evaluate(f, values)
                except ValueError as exc:
                    raise HapgemError(f"cell {info.name} pin {o}: unreadable function \"{f}\": {exc}") from None
                if w != v:
                    bad.append((values, w, v))
            state = " ".join(f"{p}={b}" for p, b in bad[0][0].items()) if bad else ""
            findings.append(Finding(info.name, f'pin {o} function "{f}"', "function", "", state,
                                    bad[0][2] if bad else "", bad[0][1] if bad else "", None, None,
                                    bool(bad)))
    # Timing and power groups.
    groups = {}
    for t in info.tables:
        if t.quantity in ("time", "energy"):
            groups.setdefault(_group_key(t), []).append(t)
    for (pin, related, ttype, when, kind), tabs in sorted(groups.items()):
        hidden = kind == "power" and pin in info.inputs
        if hidden:
            sel = rows[(rows.related_pin == pin) & rows.table.isin(["rise_power", "fall_power"])
                       & (rows.pin == pin)]
            related_for_when = pin
        else:
            sel = rows[(rows.pin == pin) & (rows.related_pin == related)]
            if ttype:
                sel = sel[sel.timing_type == ttype]
            related_for_when = related
        head = tabs[0]
        arc = head.arc.rsplit(" table ", 1)[0]
        if sel.empty:
            findings.append(Finding(info.name, arc, "arc", "", "", "no such arc in the netlist",
                                    "an arc", None, None, True))
            continue
        cands = _candidates(m, sel, when, related_for_when)
        if not cands:
            findings.append(Finding(info.name, arc, "arc", "", "", "no sensitising side state",
                                    f'when "{when}"', None, None, True))
            continue
        best = None
        for cand in cands:
            fs = []
            for t in tabs:
                meas = sel[(sel.candidate == cand) & (sel.table == t.table)]
                if meas.empty:
                    fs.append(Finding(info.name, t.arc, "arc", "", "", "no such edge", t.table, None, None, True))
                    continue
                fs += check_table(t, info, meas, compare.arc_type(t, info))
            errs = [abs(f.error) for f in fs if f.error is not None]
            score = (sum(f.out for f in fs), float(np.median(errs)) if errs else 0.0)
            if best is None or score < best[0]:
                best = (score, cand, fs)
        findings += best[2]
        if len(cands) > 1:
            notes.append(f"{info.name} {arc}: checked against side state {best[1]} "
                         f"(of {', '.join(cands)})")
        # timing_sense against the simulated edges of every candidate the group stands for.
        if kind == "timing" and head.timing_sense:
            senses = set(sel[sel.candidate.isin(cands)].sense)
            sim = senses.pop() if len(senses) == 1 else "non_unate"
            findings.append(Finding(info.name, f"{arc} timing_sense", "timing_sense", "", "",
                                    sim, head.timing_sense, None, None, sim != head.timing_sense))
    # Leakage and pin capacitance.
    for t in info.tables:
        if t.table == "leakage_power":
            states = [v for s, v in m.leakage if _holds(t.when, _state_values(m, s, None, 0))] \
                if t.when else [v for _, v in m.leakage]
            if not states:
                findings.append(Finding(info.name, t.arc, "leakage_power", "", "", "no input state",
                                        f'when "{t.when}"', None, None, True))
                continue
            findings.append(_scalar(info, t, float(np.mean(states)), "leakage_power"))
        elif t.table == "cell_leakage_power":
            findings.append(_scalar(info, t, float(np.mean([v for _, v in m.leakage])), "cell_leakage_power"))
        elif t.table in lr.PIN_SCALARS and t.pin in m.capacitance:
            c = m.capacitance[t.pin]
            value = c.get(t.table, (c["rise_capacitance"] + c["fall_capacitance"]) / 2)
            findings.append(_scalar(info, t, value, "pin capacitance"))
    return findings, notes


def _scalar(info, t, measured: float, group: str) -> Finding:
    written = float(t.values)
    tol = tolerance(group)
    err = _error(written, measured, tol, t.quantity)
    unit = info.units[t.quantity]
    return Finding(info.name, t.arc, group, "", "", measured / unit, written / unit, err, tol, abs(err) > tol,
                   _absolute(t.quantity, info))


def _absolute(quantity: str, info) -> str:
    return f"{ABSOLUTE[quantity] / info.units[quantity]:.3g}"


# --- the command --------------------------------------------------------------------------------------

def verify(lib_paths, kit_name: str, corner_name: str, cells=None, jobs: int = 1,
           use_cache: bool = True, seed: int = SEED, random_points: int = RANDOM_POINTS,
           netlist=None):
    """Findings for every cell of the Liberty files (or directories of them); (findings, notes).
    netlist: the cell netlist to simulate instead of the kit's."""
    files = compare.liberty_files([lib_paths] if isinstance(lib_paths, (str, Path)) else lib_paths)
    kit = load_kit(kit_name, netlist, liberty_view(files[0]))
    corner = load_corner(kit, corner_name)
    infos = {}
    for f in files:
        names = [c for c in lr.cell_names(f) if cells is None or c in cells]
        if names:
            infos.update(lr.read_tables(f, names))
    if cells:
        missing = sorted(set(cells) - set(infos))
        if missing:
            raise HapgemError(f"no Liberty file given holds {', '.join(missing)}")
    shipped_lib = lr.read_library(kit.shipped_liberty(corner), sorted(set(infos) | {kit.reference_inverter}))
    setup, ratio, _ = ch.condition_setup(kit, corner, shipped_lib, jobs, use_cache)
    ctx = Context(kit, corner, setup, shipped_lib, ratio, use_cache, seed, random_points)
    planned = []
    for name, info in infos.items():
        measurer = MEASURERS.get(info.kind)
        if measurer is None:
            raise HapgemError(f"cell {name}: no verifier for {info.kind} cells yet")
        planned.append((info, *measurer(ctx, info)))
    decks = [d for _, ds, _ in planned for d in ds]
    runs = iter(ch.run_decks(decks, jobs, use_cache))
    findings, notes = [], []
    for info, ds, reduce in planned:
        m = reduce([next(runs) for _ in ds])
        f, n = check_cell(info, m)
        findings += f
        notes += n
    return findings, notes


def summary(findings: list[Finding]) -> pd.DataFrame:
    rows = [{"arc_type": f.arc_type, "where": "grid" if f.where == "grid" else ("off-grid" if f.where else ""),
             "error": abs(f.error) if f.error is not None else np.nan, "out": f.out, "line": f.line()}
            for f in findings]
    df = pd.DataFrame(rows)
    out = []
    for (g, w), d in df.groupby(["arc_type", "where"], sort=False):
        worst = d.error.idxmax() if d.error.notna().any() else d.index[0]
        out.append({"arc_type": g, "where": w or "-", "checked": len(d), "out": int(d.out.sum()),
                    "median": d.error.median(), "worst": d.error.max(), "worst_line": d.line[worst]})
    return pd.DataFrame(out)


def markdown(findings, notes, libs, kit, corner) -> str:
    s = summary(findings)
    pct = lambda x: "-" if pd.isna(x) else f"{100 * x:.2f}%"
    cells = sorted({f.cell for f in findings})
    lines = [f"## verify, {kit} {corner}: {len(cells)} cells ({', '.join(cells)})", "",
             f"{len(findings)} values and attributes checked, {sum(f.out for f in findings)} out of tolerance.", "",
             "| arc type | points | checked | out | median | worst | worst value |", "|---|---|---:|---:|---:|---:|---|"]
    for _, r in s.sort_values(["arc_type", "where"], key=lambda c: c.map(
            lambda x: compare.group_order(x) if c.name == "arc_type" else (x,))).iterrows():
        lines.append(f"| {r.arc_type} | {r['where']} | {r.checked} | {r.out} | {pct(r['median'])} | "
                     f"{pct(r.worst)} | {r.worst_line if pd.notna(r.worst) else ''} |")
    bad = [f.line() for f in findings if f.out]
    if bad:
        lines += ["", "Out of tolerance:", ""] + [f"- {l}" for l in bad[:50]]
        if len(bad) > 50:
            lines.append(f"- ... and {len(bad) - 50} more")
    return "\n".join(lines) + "\n"


def run(args) -> None:
    out = Path(args.out)
    ch.writable_folder(out, "--out")
    findings, notes = verify(args.liberty, args.kit, args.corner, args.cells, args.jobs,
                             not args.no_cache, args.seed, args.random_points, args.netlist)
    pd.DataFrame([{**f.__dict__, "line": f.line()} for f in findings]).to_csv(
        out / f"verify_{args.kit}_{args.corner}.csv", index=False)
    if args.report:
        atomic_write(Path(args.report), markdown(findings, notes, args.liberty, args.kit, args.corner))
    bad = [f for f in findings if f.out]
    for f in bad:
        print(f"OUT {f.line()}")
    if args.verbose:
        for n in notes:
            print(f"note: {n}")
    for _, r in summary(findings).iterrows():
        worst = "" if pd.isna(r.worst) else f" worst {100 * r.worst:.2f}%"
        print(f"{r.arc_type:28s} {r['where']:8s} checked {r.checked:5d} out {r.out:4d}{worst}")
    print(f"verify: {len(findings)} checked, {len(bad)} out of tolerance")
    if bad:
        raise HapgemError(f"{len(bad)} values out of tolerance in {' '.join(args.liberty)}")


def register(sub):
    p = sub.add_parser("verify", help="re-simulate every arc of a Liberty file at grid and off-grid points")
    p.add_argument("liberty", nargs="+", help="Liberty files (per cell or merged) or directories of them")
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--corner", required=True)
    p.add_argument("--cells", nargs="+", help="only these cells of the file")
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--no-cache", action="store_true")
    p.add_argument("--seed", type=int, default=SEED)
    p.add_argument("--random-points", type=int, default=RANDOM_POINTS)
    p.add_argument("--netlist", help="the cell netlist to simulate instead of the kit's")
    p.add_argument("--out", default="build/verify", help="where the CSV of every check goes")
    p.add_argument("--report", help="markdown summary to write")
    p.add_argument("-v", "--verbose", action="store_true")
    p.set_defaults(func=run)
