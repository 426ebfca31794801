"""The verifier's measurer for sequential cells (flip-flops, latches, clock gates): `hapgem verify`
on a Liberty file that holds them (hapgem/verify.py registers it in MEASURERS for ff, latch and
statetable cells). It returns a Measured in the combinational measurer's form, so verify.check_cell
compares and reports sequential arcs with no code of its own.

What is re-simulated, from the cell's spec (hapgem/cells/specs/<cell>.toml) and the kit's netlist (or the
one given to `verify --netlist`), never from the file under test:
- at the written grid points, every deck characterisation runs (hapgem.seqchar.plan_decks on the
  grids the file gives): the delay arcs (clock to Q, enable to Q, data to Q through the open latch,
  the clock gate's clock to GCLK, clear/preset to Q) with their delay, transition and internal
  energy; hidden power per `when`; leakage per `when`; pin capacitance; the setup, hold, recovery,
  removal and min_pulse_width bisections. These are the characterisation's own decks, so they come
  from the result cache when characterisation filled it (--no-cache runs them again);
- off the grid, where a table has more than one point on an axis: the geometric midpoint of every
  grid cell and RANDOM_POINTS random in-range points (fixed seed) of every delay arc, and the
  midpoint and random slews of hidden power. Constraints are checked at the grid points only, to
  issue 3's bound |difference| <= 2 bisection steps (verify.CONSTRAINT_STEPS): that bounds the
  bisection, not an interpolation between grid points (setup moved by up to ~70 ps between
  neighbouring related slews, constraint.GUESS_WINDOW).

timing_sense comes from the simulated windows: each measured window's input edge and the output
edge its `meas` found (an output that does not move as the spec says fails its `meas`, and every
step's end is held to the spec, so such a run is an error naming cell, arc, point and deck). A wrong
timing_sense in the file changes no deck and shows up as a line on its arc. `function` and
`state_function` are not checked here: they are the spec's, which seqcheck's functional transient
holds the netlist to at characterisation.
"""
from __future__ import annotations

import dataclasses
import zlib

import numpy as np
import pandas as pd

from hapgem.sim import constraint
from hapgem.cells import seqarcs
from hapgem.characterize import sequential as seqchar
from hapgem.sim import functional as seqcheck
from hapgem.sim import stimulus
from hapgem.checks import verify as vf
from hapgem.characterize.seq_liberty import _pin_cap
from hapgem.cells.spec import Model, load_spec

CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")


def when_state(when: str) -> dict:
    """{pin: 0/1} of a `when` written as a conjunction ('CLK&!D&Q'), as seqarcs writes them."""
    return {t.strip().lstrip("!"): int(not t.strip().startswith("!")) for t in when.split("&") if t.strip()}


def _six(values) -> tuple:
    """Index values as the file wrote them (6 significant digits), so that the grid decks are the
    characterisation's own."""
    return tuple(float(f"{v:.6g}") for v in values)


def written_grids(info, outputs, full, cfull):
    """The grids the file under test gives (library units), the engine's where it gives none."""
    slews, loads, hidden = vf._written_grids(info, outputs)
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
    return grid[0] if len(grid) == 1 else vf._at_position(grid, pos)


def off_grid_decks(ctx, plan: seqchar.SeqPlan, prep_slew: float) -> list[tuple]:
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
            points = [seqchar.arc_point(setup, model, arc, _at(g.delay_slew, ps),
                                        {o: _at(g.delay_load[o], pl) * setup.conv.cap for o in outs},
                                        prep_slew, f"v{k}", i=k, j=0)
                      for k, (ps, pl) in enumerate(pairs)]
            deck = seqcheck.render(setup, sub, model, points, f"verify:{arc.label}")
            out.append((seqchar.SeqDeck(deck, "arc", points, arc), n_mid))
    if len(g.hidden_slew) > 1:
        mid, rnd = _positions(len(g.hidden_slew), rng, ctx.random_points)
        slews = [_at(g.hidden_slew, p) for p in mid + rnd]
        small = seqchar._loads(g, outs, 0, setup)
        for pin, edges in seqarcs.hidden_toggles(model).items():
            points = seqchar.hidden_points(setup, model, edges, slews, small, prep_slew, prefix="v")
            out += [(sd, len(mid)) for sd in seqchar.chunked(setup, sub, model, points, f"verify:hidden:{pin}",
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
                    pairs.setdefault((win["label"], o), set()).add(win["in_edge"] == edge)
    return {k: ("positive_unate" if v == {True} else "negative_unate" if v == {False} else "non_unate")
            for k, v in pairs.items()}


def _window_rows(df: pd.DataFrame, plan, senses: dict, c) -> pd.DataFrame:
    """Window rows (library units) in the verifier's form: SI, candidate, side, timing_type, sense."""
    arcs = {a.label: a for a in plan.arcs}
    df = df[~df.table.str.startswith("pin_charge")].copy()
    power = df.table.str.endswith("_power")
    hidden = df.label.str.startswith("hidden")
    df["candidate"] = np.where(hidden, df.label + " when " + df.when, df.label)
    df["side"] = [tuple(sorted(when_state(w).items())) if h else () for w, h in zip(df.when, hidden)]
    df["timing_type"] = ["" if p else arcs[l].timing_type[o] for p, l, o in zip(power, df.label, df.pin)]
    df["sense"] = ["" if h else senses[(l, o)] for h, l, o in zip(hidden, df.label, df.pin)]
    df[vf.SLEW] = df.index_1 * c.time
    df[vf.LOAD] = df.index_2 * c.cap
    df["value"] = [vf._si(t, v, c) for t, v in zip(df.table, df.value)]
    return df


def _constraint_rows(df: pd.DataFrame, setup) -> pd.DataFrame:
    c = setup.conv
    mpw = df.timing_type == "min_pulse_width"
    df = df.assign(candidate=df.timing_type + ":" + df.pin, side=[()] * len(df), sense="", where="grid",
                   bound=vf.CONSTRAINT_STEPS * constraint.bisection_step(setup))
    # min_pulse_width is written on one axis, the pulsed pin's own transition (seq_liberty).
    df[CONSTRAINT_AXES[0]] = np.where(mpw, df.index_2, df.index_1) * c.time
    df[CONSTRAINT_AXES[1]] = df.index_2 * c.time
    df["value"] = df.value * c.time
    return df


def plan_sequential(ctx, info):
    """Decks for one sequential cell and a function that reduces their runs to a verify.Measured."""
    setup = ctx.setup
    sub = setup.kit.subckt(info.name)
    model = Model(load_spec(info.name, sub.inputs, sub.outputs), sub.inputs)
    full, cfull = seqchar.cell_grids(setup, ctx.shipped_lib, info.name, ctx.slew_scale)
    prep_slew = full.delay_slew[0]       # as characterisation: the first of the full delay grid
    grids, cgrids = written_grids(info, sub.outputs, full, cfull)
    plan = seqchar.SeqPlan(info.name, sub, model.spec, model, grids, cgrids, seqarcs.delay_arcs(model),
                           constraint.checks_for(model, sorted(cgrids.mpw)))
    decks = [(sd, None) for sd in seqchar.plan_decks(setup, plan, prep_slew)]
    decks += off_grid_decks(ctx, plan, prep_slew)
    senses = simulated_senses(decks)

    def reduce(runs) -> vf.Measured:
        c = setup.conv
        leak, windows, frames = [], [], []
        for (sd, n_mid), run in zip(decks, runs):
            where = f"cell {info.name}, arc {sd.deck.arc}, deck {sd.deck.path}"
            if sd.kind == "leakage":
                leak = [(when_state(w), v * c.leakage) for w, v in seqchar.leakage(setup, plan, sd, run)]
            elif sd.kind == "constraint":
                frames.append(_constraint_rows(
                    constraint.reduce(setup, info.name, sd.what, run.points, sd.points, where), setup))
            else:
                df = stimulus.reduce_run(setup, info.name, run.points, sd.points, where)
                df["deck"] = sd.deck.arc
                df["where"] = "grid" if n_mid is None else np.where(df.i < n_mid, "midpoint", "random")
                if n_mid is None:
                    windows.append(df)
                frames.append(_window_rows(df, plan, senses, c))
        grid = pd.concat(windows, ignore_index=True)
        cap = {}
        for pin in sub.inputs:
            rise, fall = _pin_cap(grid, pin)
            cap[pin] = {"rise_capacitance": rise * c.cap, "fall_capacitance": fall * c.cap}
        return vf.Measured(info.name, sub.inputs, None, leak, cap, pd.concat(frames, ignore_index=True))

    return [sd.deck for sd, _ in decks], reduce
