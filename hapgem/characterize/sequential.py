"""Sequential cells through the engine: spec -> functional check -> decks -> tables -> Liberty.

Per cell (one with a spec in hapgem/cells/specs/): the functional transient holds the netlist to its spec
(hapgem/seqcheck.py), then decks are planned for
  - leakage: every input vector with every state the cell can hold (hapgem.seqarcs.leakage_states),
    set by a clocked preconditioning and held LEAK_HOLD; the supply currents at the end of the hold,
    checked settled against their value at 80% of it;
  - timing arcs with delay, transition and internal power over the kit's delay grid (seqarcs.delay_arcs);
  - hidden power over the kit's passive grid, every non-switching toggle with its `when`;
  - constraints by bisection over the kit's constraint grids (hapgem/constraint.py).
The decks go through characterize.run_decks with the combinational ones; this module reduces them.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import pandas as pd

from hapgem import HapgemError
from hapgem.sim import constraint
from hapgem.cells import seqarcs
from hapgem.sim import functional as seqcheck
from hapgem.sim import spice
from hapgem.sim import stimulus
from hapgem.liberty import read as lr
from hapgem.sim.measure import Setup
from hapgem.cells.spec import Model, load_spec
from hapgem.sim.stimulus import Step

# Leakage is a DC quantity, but a latch's state has no unique DC solution; so the state is set by a
# transient and then held LEAK_HOLD with the step free to grow to LEAK_TMAX, integrated by Gear
# (trapezoidal rang at microamps with such steps). Stacked-transistor nodes settle through leakage
# itself (time constants up to ~100 us): at 20 ns the current was still falling 30% in 5 ns. The
# current at 80% of the hold must agree with the end within LEAK_SETTLED (or LEAK_FLOOR A).
# Measured on sky130 dfxtp_1: 1 ms and 10 ms holds gave the same currents to 4 digits.
LEAK_HOLD = 1e-3
LEAK_TMAX = 1e-5
LEAK_SETTLED = 0.01
LEAK_FLOOR = 1e-14
HIDDEN_CHUNK = 28      # hidden-power points per deck (one model load serves them)


@dataclass
class SeqDeck:
    deck: spice.Deck
    kind: str          # leakage, arc, hidden, constraint
    points: list
    what: object = None   # the Arc, pin or Check it measures


@dataclass
class SeqPlan:
    cell: str
    subckt: object
    spec: object
    model: Model
    grids: lr.CellGrids
    cgrids: constraint.ConstraintGrids
    arcs: list
    checks: list
    decks: list = field(default_factory=list)


def _loads(grids: lr.CellGrids, outputs, j: int, setup: Setup) -> dict:
    return {o: grids.delay_load[o][j] * setup.conv.cap for o in outputs}


def leakage_deck(setup: Setup, sub, model: Model, loads: dict, prep_slew: float) -> SeqDeck:
    points = []
    hold = LEAK_HOLD
    for k, (when, prep) in enumerate(seqarcs.leakage_states(model)):
        steps = stimulus.steps_from(prep, prep_slew) + [Step(dict(prep[-1]), prep_slew, settle=hold)]
        pt = stimulus.sequence_point(setup, model, steps, loads, str(k), note=f"leakage when {when}")
        t_end = pt["tstop"]
        for src in setup.powered_sources():
            for name, t in ((f"lk_{src}", t_end * (1 - 1e-6)), (f"lc_{src}", t_end - 0.2 * hold)):
                name = name.lower()
                pt["meas"].append(f"{name} find i(V{src}) at={t:.9g}")
                pt["names"].append(name)
        pt["tmax"] = LEAK_TMAX
        pt["when"] = when
        points.append(pt)
    deck = seqcheck.render(setup, sub, model, points, "leakage", options="method=gear maxord=2")
    return SeqDeck(deck, "leakage", points)


def sample_note(n: int) -> str:
    first = "the first point" if n == 1 else f"the first {n} points"
    return (f"CI sample: sequential cells on {first} of every delay, power and hidden-power index and the first "
            f"point of every constraint index only (fastest slews, smallest loads), not a library to sign off with.")


def _first_points(g: lr.CellGrids, c: constraint.ConstraintGrids, n: int = 1):
    """The CI sample: every delay, power and hidden-power index cut to its first n points, every
    constraint index to its first point."""
    cut, one = (lambda t: tuple(t[:n])), (lambda t: tuple(t[:1]))
    return (lr.CellGrids(cut(g.delay_slew), {o: cut(v) for o, v in g.delay_load.items()}, cut(g.power_slew),
                         {o: cut(v) for o, v in g.power_load.items()}, cut(g.hidden_slew), g.max_transition,
                         g.max_capacitance, g.constraint),
            constraint.ConstraintGrids(one(c.related), one(c.constrained), {k: one(v) for k, v in c.mpw.items()}))


def cell_grids(setup: Setup, shipped_lib, cell: str, slew_scale: float, sample: int = 0):
    """The delay, power and constraint grids of a cell: the combinational cells' (shipped, scaled,
    refined) and the kit's constraint grids; sample (n > 0): the CI sample's first n points."""
    from hapgem.characterize.pipeline import _scaled, refined
    grids = refined(_scaled(lr.cell_grids(shipped_lib, cell, lr.attr(shipped_lib, "default_max_transition")),
                            slew_scale), setup.kit.refine)
    cgrids = constraint.scaled(constraint.shipped_grids(shipped_lib, cell), slew_scale)
    return _first_points(grids, cgrids, int(sample)) if sample else (grids, cgrids)


def plan_cell(setup: Setup, shipped_lib, cell: str, slew_scale: float, use_cache: bool,
              spec_path=None, sample: int = 0) -> SeqPlan:
    sub = setup.kit.subckt(cell)
    spec = load_spec(cell, sub.inputs, sub.outputs, spec_path)
    model = Model(spec, sub.inputs)
    grids, cgrids = cell_grids(setup, shipped_lib, cell, slew_scale, sample)
    prep_slew = grids.delay_slew[0]
    small = _loads(grids, sub.outputs, 0, setup)
    seqcheck.check(setup, sub, model, small, prep_slew, use_cache)   # a wrong spec stops here
    arcs = seqarcs.delay_arcs(model)
    checks = constraint.checks_for(model, sorted(cgrids.mpw))
    plan = SeqPlan(cell, sub, spec, model, grids, cgrids, arcs, checks)
    plan.decks = plan_decks(setup, plan, prep_slew)
    return plan


def arc_point(setup: Setup, model: Model, arc: seqarcs.Arc, slew: float, loads: dict, prep_slew: float,
              pid: str, **meta) -> dict:
    """One transient of a delay arc: its toggles (with preconditioning) at one slew and loads (F)."""
    steps = seqarcs.arc_steps(arc, slew, prep_slew, setup.settle)
    return stimulus.sequence_point(setup, model, steps, loads, pid, output_settle=setup.settle,
                                   note=arc.label, **meta)


def hidden_points(setup: Setup, model: Model, edges: list, slews, loads: dict, prep_slew: float,
                  prefix: str = "") -> list[dict]:
    """The hidden-power transients of one pin: every non-switching toggle (rise then fall) at every slew."""
    points = []
    for k, edge in enumerate(edges):
        for i, slew in enumerate(slews):
            # No output moves and the load is the smallest: the window settles after this
            # point's own ramp (the engine's rule with this slew for the grid's slowest).
            settle = max(2e-9, 4 * slew * setup.conv.time)
            steps = seqarcs.hidden_steps(edge, slew, prep_slew, settle)
            points.append(stimulus.sequence_point(setup, model, steps, loads, f"{prefix}{k}_{i}", i=i, j=0,
                                                  note=f"hidden {edge.pin} when {edge.when}"))
    return points


def chunked(setup: Setup, sub, model: Model, points: list, name: str, kind: str, what) -> list[SeqDeck]:
    """Points in decks of at most HIDDEN_CHUNK (one model load serves them)."""
    out = []
    for c in range(0, len(points), HIDDEN_CHUNK):
        chunk = points[c:c + HIDDEN_CHUNK]
        label = name + (f"_{c // HIDDEN_CHUNK}" if len(points) > HIDDEN_CHUNK else "")
        out.append(SeqDeck(seqcheck.render(setup, sub, model, chunk, label), kind, chunk, what))
    return out


def plan_decks(setup: Setup, plan: SeqPlan, prep_slew: float) -> list[SeqDeck]:
    """Every deck of a planned cell on its grids: leakage, delay arcs, hidden power, constraints.
    prep_slew: the slew of the preconditioning steps (the first of the full delay grid)."""
    sub, model, grids, cgrids = plan.subckt, plan.model, plan.grids, plan.cgrids
    small = _loads(grids, sub.outputs, 0, setup)
    decks = [leakage_deck(setup, sub, model, small, prep_slew)]
    for arc in plan.arcs:
        points = [arc_point(setup, model, arc, slew, _loads(grids, sub.outputs, j, setup), prep_slew,
                            f"{i}_{j}", i=i, j=j)
                  for i, slew in enumerate(grids.delay_slew)
                  for j in range(len(grids.delay_load[sub.outputs[0]]))]
        decks.append(SeqDeck(seqcheck.render(setup, sub, model, points, arc.label), "arc", points, arc))
    for pin, edges in seqarcs.hidden_toggles(model).items():
        points = hidden_points(setup, model, edges, grids.hidden_slew, small, prep_slew)
        decks += chunked(setup, sub, model, points, f"hidden:{pin}", "hidden", pin)
    for chk in plan.checks:
        mpw = chk.timing_type == "min_pulse_width"
        points = constraint.check_points(setup, model, chk, None if mpw else cgrids.related,
                                         cgrids.mpw[(chk.pin, chk.edge)] if mpw else cgrids.constrained,
                                         small, prep_slew)
        decks.append(SeqDeck(constraint.render(setup, sub, model, chk, points), "constraint", points, chk))
    return decks


# --- reduction ------------------------------------------------------------------------------------

def leakage(setup: Setup, plan: SeqPlan, sd: SeqDeck, run: spice.Run) -> list[tuple[str, float]]:
    out = []
    where = f"cell {plan.cell}, leakage, deck {sd.deck.path}"
    for pt in sd.points:
        res = run.points[pt["id"]]
        stimulus.check_point(setup, res, pt, where)
        power = 0.0
        for src in setup.powered_sources():
            i_end, i_chk = res[f"lk_{src}".lower()], res[f"lc_{src}".lower()]
            if abs(i_end - i_chk) > max(LEAK_SETTLED * abs(i_end), LEAK_FLOOR):
                raise HapgemError(f"leakage of {src} not settled ({i_chk:.4g} A then {i_end:.4g} A) "
                                  f"when {pt['when']}; point {pt['id']}, {where}")
            power += -setup.kit.pg_voltage(src, setup.corner) * i_end
        out.append((pt["when"], power / setup.conv.leakage))
    return out


def tables(setup: Setup, plan: SeqPlan, runs: list[spice.Run]) -> dict:
    """Everything measured for one cell: leakage, window rows, constraint rows."""
    leak, windows, checks = None, [], []
    for sd, run in zip(plan.decks, runs):
        where = f"cell {plan.cell}, arc {sd.deck.arc}, deck {sd.deck.path}"
        if sd.kind == "leakage":
            leak = leakage(setup, plan, sd, run)
        elif sd.kind in ("arc", "hidden"):
            df = stimulus.reduce_run(setup, plan.cell, run.points, sd.points, where)
            df["deck"] = sd.deck.arc
            windows.append(df)
        else:
            checks.append(constraint.reduce(setup, plan.cell, sd.what, run.points, sd.points, where))
    return {"leakage": leak, "windows": pd.concat(windows, ignore_index=True),
            "constraints": pd.concat(checks, ignore_index=True) if checks else pd.DataFrame()}
