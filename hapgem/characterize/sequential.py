"""Sequential cells (flip-flops, latches, clock gates): arcs from the spec, measured by vector sequences.

Per cell (one with a spec in hapgem/cells/specs/): the functional transient holds the netlist to its
spec (hapgem/sim/functional.py), then decks are planned for
  - leakage: every input vector with every state the cell can hold (hapgem.cells.seqarcs.leakage_states),
    set by a clocked preconditioning and held LEAK_HOLD; the supply currents at the end of the hold,
    checked settled against their value at 80% of it;
  - timing arcs with delay, transition and internal power over the kit's delay grid (seqarcs.delay_arcs);
  - hidden power over the kit's passive grid, every non-switching toggle with its `when`;
  - constraints by bisection over the kit's constraint grids (hapgem/sim/constraint.py).
The pipeline (hapgem/characterize/pipeline.py) runs the decks with every other cell's, then
`measure_cell` turns the runs into the measurement table and `describe` names its Liberty groups:
the ff / latch group and the clock gate's statetable from the spec, every number from our runs.
"""
from __future__ import annotations

import itertools
import sys
from dataclasses import dataclass, field, replace

import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.cells import seqarcs
from hapgem.cells.seqarcs import Step
from hapgem.cells.spec import Model, load_spec
from hapgem.liberty import read as lr
from hapgem.sim import constraint, functional, measure, spice, stimulus
from hapgem.sim.measure import Setup

# Leakage is a DC quantity, but a latch's state has no unique DC solution; so the state is set by a
# transient and then held LEAK_HOLD with the step free to grow to LEAK_TMAX, integrated by Gear
# (trapezoidal rang at microamps with such steps). Stacked-transistor nodes settle through leakage
# itself (time constants up to ~100 us): at 20 ns the current was still falling 30% in 5 ns. The
# current at 80% of the hold must agree with the end within LEAK_SETTLED (or LEAK_FLOOR A).
# Measured on sky130 dfxtp_1: 1 ms and 10 ms holds gave the same currents to 4 digits. At 1.0 V
# (sensor-sleep) sky130 sdfxtp_1 state !CLK&!D&!SCD&SCE&Q was still falling at 1 ms (VPWR -0.179 pA
# at 0.8 ms, -0.168 pA at 1 ms: `make` stopped there); 10 ms settles every state of it within 1%.
LEAK_HOLD = 1e-2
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
    planning_runs: tuple = ()        # the functional check's run, for the run's accounting
    decks: list = field(default_factory=list)

    def spice_decks(self) -> list[spice.Deck]:
        return [d.deck for d in self.decks]


def loads_at(grids: lr.CellGrids, outputs, j: int, setup: Setup) -> dict:
    return {o: grids.delay_load[o][j] * setup.conv.cap for o in outputs}


def leakage_deck(setup: Setup, sub, model: Model, loads: dict, prep_slew: float,
                 gmin: float = measure.LEAKAGE_GMIN) -> SeqDeck:
    """The leakage transient of every held state; gmin other than the engine's for the leakage study."""
    points = []
    hold = LEAK_HOLD
    for k, (when, prep) in enumerate(seqarcs.leakage_states(model)):
        steps = stimulus.steps_from(prep, prep_slew) + [Step(dict(prep[-1]), prep_slew, settle=hold)]
        pt = stimulus.sequence_point(setup, model, steps, loads, str(k), note=f"leakage when {when}")
        t_end = pt["tstop"]
        # Every source that can deliver power: the powered pg_pins and the inputs held high.
        held_high = [p for p in sub.inputs if prep[-1][p]]
        for tag, src in [("", s) for s in setup.powered_sources()] + [("in_", p) for p in held_high]:
            for name, t in ((f"lk_{tag}{src}", t_end * (1 - 1e-6)), (f"lc_{tag}{src}", t_end - 0.2 * hold)):
                name = name.lower()
                pt["meas"].append(f"{name} find i(V{src}) at={t:.9g}")
                pt["names"].append(name)
        pt["tmax"] = LEAK_TMAX
        pt["when"] = when
        pt["levels"] = dict(prep[-1])
        points.append(pt)
    deck = functional.render(setup, sub, model, points, "leakage",
                           options=f"method=gear maxord=2 gmin={gmin:g}")
    return SeqDeck(deck, "leakage", points)


def cell_grids(setup: Setup, shipped_lib, cell: str, slew_scale: float, sample: int = 0):
    """The delay, power and constraint grids of a cell: the gates' (shipped, scaled, refined) and the
    kit's constraint grids; sample (n > 0): the CI sample's first n points of the delay, power and
    hidden-power grids and the first point of every constraint grid."""
    grids = lr.refined(lr.scaled(lr.cell_grids(shipped_lib, cell, lr.attr(shipped_lib, "default_max_transition")),
                                 slew_scale), setup.kit.refine)
    cgrids = constraint.scaled(constraint.shipped_grids(shipped_lib, cell), slew_scale)
    return (lr.first_points(grids, int(sample)), constraint.first_point(cgrids)) if sample else (grids, cgrids)


# Where a cell's functional check fails with its preconditioning steps settling PREP_SETTLE x the
# condition's slowdown (measured on the reference inverter), it is run again with the steps this
# much longer: a latch's D->Q at sky130 sensor-sleep-ss-hot takes 3.48 ns where the inverter's
# slowdown allows 3.5 ns. A cell that passes only stretched is slow there, not broken; one that
# fails at every stretch is not functional.
PREP_STRETCHES = (1.0, 2.0, 4.0)


def check_function(setup: Setup, shipped_lib, cell: str, slew_scale: float, use_cache: bool,
                   spec_path=None, sample: int = 0):
    """The functional transient (hapgem/sim/functional.py) at the fastest slew and smallest load:
    the netlist behaves as its spec says at this operating condition, or an error naming cell and
    condition (the first stretch's). Returns the run, the setup whose preconditioning passed (its
    prep_stretch), and what planning goes on with."""
    sub = setup.kit.subckt(cell)
    spec = load_spec(cell, sub.inputs, sub.outputs, spec_path)
    model = Model(spec, sub.inputs)
    grids, cgrids = cell_grids(setup, shipped_lib, cell, slew_scale, sample)
    prep_slew = grids.delay_slew[0]
    small = loads_at(grids, sub.outputs, 0, setup)
    first = None
    for stretch in PREP_STRETCHES:
        stretched = replace(setup, prep_stretch=stretch)
        try:
            check_run = functional.check(stretched, sub, model, small, prep_slew, use_cache)
        except HapgemError as exc:
            first = first or exc
            continue
        if stretch != 1.0:
            print(f"{cell}: preconditioning steps {stretch:g}x longer at {setup.kit.name}/{setup.corner.name} "
                  f"(at 1x: {first})", file=sys.stderr)
        return check_run, stretched, (sub, spec, model, grids, cgrids, prep_slew)
    raise first


def plan_cell(setup: Setup, shipped_lib, cell: str, slew_scale: float, use_cache: bool,
              spec_path=None, sample: int = 0) -> SeqPlan:
    # A wrong spec, or a cell that does not work at this condition, stops here.
    check_run, setup, (sub, spec, model, grids, cgrids, prep_slew) = check_function(
        setup, shipped_lib, cell, slew_scale, use_cache, spec_path, sample)
    arcs = seqarcs.delay_arcs(model)
    checks = constraint.checks_for(model, sorted(cgrids.mpw))
    plan = SeqPlan(cell, sub, spec, model, grids, cgrids, arcs, checks, (check_run,))
    plan.decks = plan_decks(setup, plan, prep_slew)
    return plan


def arc_point(setup: Setup, model: Model, arc: seqarcs.Arc, slew: float, loads: dict, prep_slew: float,
              pid: str, **meta) -> dict:
    """One transient of a delay arc: its toggles (with preconditioning) at one slew and loads (F)."""
    steps = seqarcs.arc_steps(arc, slew, prep_slew, setup.after_ramp())
    return stimulus.sequence_point(setup, model, steps, loads, pid, output_settle=setup.after_ramp(),
                                   note=arc.label, **meta)


def hidden_points(setup: Setup, model: Model, edges: list, slews, loads: dict, prep_slew: float,
                  prefix: str = "") -> list[dict]:
    """The hidden-power transients of one pin: every non-switching toggle (rise then fall) at every slew."""
    points = []
    for k, edge in enumerate(edges):
        for i, slew in enumerate(slews):
            # No output moves and the load is the smallest: the window settles after this
            # point's own ramp (measure.Setup.after_ramp, checked on every window).
            steps = seqarcs.hidden_steps(edge, slew, prep_slew, setup.after_ramp(slew))
            points.append(stimulus.sequence_point(setup, model, steps, loads, f"{prefix}{k}_{i}", i=i, j=0,
                                                  note=f"hidden {edge.pin} when {edge.when}"))
    return points


def chunked(setup: Setup, sub, model: Model, points: list, name: str, kind: str, what) -> list[SeqDeck]:
    """Points in decks of at most HIDDEN_CHUNK (one model load serves them)."""
    out = []
    for c in range(0, len(points), HIDDEN_CHUNK):
        chunk = points[c:c + HIDDEN_CHUNK]
        label = name + (f"_{c // HIDDEN_CHUNK}" if len(points) > HIDDEN_CHUNK else "")
        out.append(SeqDeck(functional.render(setup, sub, model, chunk, label), kind, chunk, what))
    return out


def plan_decks(setup: Setup, plan: SeqPlan, prep_slew: float) -> list[SeqDeck]:
    """Every deck of a planned cell on its grids: leakage, delay arcs, hidden power, constraints.
    prep_slew: the slew of the preconditioning steps (the first of the full delay grid)."""
    sub, model, grids, cgrids = plan.subckt, plan.model, plan.grids, plan.cgrids
    small = loads_at(grids, sub.outputs, 0, setup)
    decks = [leakage_deck(setup, sub, model, small, prep_slew)]
    for arc in plan.arcs:
        points = [arc_point(setup, model, arc, slew, loads_at(grids, sub.outputs, j, setup), prep_slew,
                            f"{i}_{j}", i=i, j=j)
                  for i, slew in enumerate(grids.delay_slew)
                  for j in range(len(grids.delay_load[sub.outputs[0]]))]
        decks.append(SeqDeck(functional.render(setup, sub, model, points, arc.label), "arc", points, arc))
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
        held_high = {p: b for p, b in pt["levels"].items() if b}
        current = {}
        for tag, src in [("", s) for s in setup.powered_sources()] + [("in_", p) for p in held_high]:
            i_end, i_chk = res[f"lk_{tag}{src}".lower()], res[f"lc_{tag}{src}".lower()]
            if abs(i_end - i_chk) > max(LEAK_SETTLED * abs(i_end), LEAK_FLOOR):
                raise HapgemError(f"leakage of {src} not settled ({i_chk:.4g} A then {i_end:.4g} A) "
                                  f"when {pt['when']}; point {pt['id']}, {where}")
            current[tag + src] = i_end
        power = setup.static_power({s: current[s] for s in setup.powered_sources()},
                                   {p: current["in_" + p] for p in held_high}, held_high)
        out.append((pt["when"], power / setup.conv.leakage))
    return out


def de_embedded(setup: Setup, plan: SeqPlan) -> bool:
    """Whether the cell's clocked arcs book the clock's own edge apart (the kit's [energy.clocked] of
    its kind)."""
    return setup.kit.clocked_energy[plan.spec.kind] == "de-embedded"


def de_embed(table: pd.DataFrame, plan: SeqPlan, subtract: bool = True) -> pd.DataFrame:
    """The clocked arcs' output energies less the same clock edge with the outputs holding, measured
    in the same point right after (seqarcs.arc_steps), shared among the outputs that switch as the
    energy is; that share is kept in the column clock_edge (so the whole edge is value + clock_edge).
    subtract False: the share is only recorded (a kit that books the whole edge), so that either
    convention can be held against a kit's tables."""
    table = table.copy()
    if "clock_edge" not in table:
        table["clock_edge"] = np.nan
    for arc in plan.arcs:
        for k, edge in enumerate(arc.holds):
            in_edge = "rise" if edge.level else "fall"
            hold = table[(table.arc == seqarcs.hold_label(arc, k)) & (table.table == f"{in_edge}_power")]
            hold = dict(zip(zip(hold.i, hold.j), hold.value))
            outs = seqarcs.switched(plan.model, arc.edges[k])
            for o, out_edge in outs.items():
                rows = table.index[(table.arc == arc.label) & (table.pin == o) & (table.table == f"{out_edge}_power")]
                for r in rows:
                    point = (table.at[r, "i"], table.at[r, "j"])
                    if point not in hold:
                        raise HapgemError(f"internal: cell {plan.cell}, arc {arc.label}: point {point} has no "
                                          f"holding edge")
                    if subtract:
                        table.at[r, "value"] -= hold[point] / len(outs)
                    table.at[r, "clock_edge"] = hold[point] / len(outs)
    return table


def measure_cell(setup: Setup, plan: SeqPlan, runs: list[spice.Run]) -> pd.DataFrame:
    """The measurement table of one cell: leakage per state, window rows (arc = the arc's label,
    deck = the deck's name; a clocked arc's holding edges as <label>:hold<k>, its energies
    de-embedded where the kit books them so, the holding edge's share in column clock_edge either
    way: de_embed), constraint rows (arc = the check's name, timing_type)."""
    frames = []
    for sd, run in zip(plan.decks, runs):
        where = f"cell {plan.cell}, arc {sd.deck.arc}, deck {sd.deck.path}"
        if sd.kind == "leakage":
            frames.insert(0, measure.leakage_rows(plan.cell, leakage(setup, plan, sd, run)))
        elif sd.kind in ("arc", "hidden"):
            df = stimulus.reduce_run(setup, plan.cell, run.points, sd.points, where)
            df["deck"] = sd.deck.arc
            frames.append(df)
        else:
            df = constraint.reduce(setup, plan.cell, sd.what, run.points, sd.points, where)
            frames.append(df.assign(arc=df.check, deck=sd.deck.arc))
    return de_embed(pd.concat(frames, ignore_index=True), plan, subtract=de_embedded(setup, plan))


def hidden_groups(setup: Setup, plan: SeqPlan) -> dict[str, list[seqarcs.HiddenGroup]]:
    """The hidden-power groups each input is written in (seqarcs.hidden_groups, as the kit books the
    clocked arcs)."""
    clocked = "de-embedded" if de_embedded(setup, plan) else "whole"
    return seqarcs.hidden_groups(plan.model, seqarcs.hidden_toggles(plan.model), clocked)


def hidden_group_rows(table: pd.DataFrame, pin: str, group: seqarcs.HiddenGroup) -> pd.DataFrame:
    """A hidden-power group's rise_power and fall_power per point, as the writer writes it: the mean
    of its states' rows (hidden:<pin> rows of the measurement table), rise_power 0 where the group
    books the rise on an output's arc; `when` the group's ('' for none)."""
    mine = table[table.arc == f"hidden:{pin}"]
    out = []
    for kind, whens in (("rise_power", group.rise), ("fall_power", group.fall)):
        rows = mine[(mine.table == kind) & mine.when.isin(whens or group.fall)]
        rows = rows.groupby("i", as_index=False).agg({**{c: "first" for c in rows.columns if c not in ("i", "value")},
                                                     "value": "mean"})
        if whens is None:
            rows["value"] = 0.0
        out.append(rows.assign(table=kind, when=group.when or ""))
    return pd.concat(out, ignore_index=True)


# --- Liberty groups -------------------------------------------------------------------------------

def statetable(spec) -> dict:
    """Clock gate: the latch follows enable|test while the clock is low, holds while it is high."""
    pins = [spec.clock, spec.enable] + ([spec.test] if spec.test else [])
    rows = []
    for bits in itertools.product((0, 1), repeat=len(pins) - 1):
        env = dict(zip(pins[1:], bits))
        v = spec.capture(env)
        rows.append(" ".join(["L"] + ["H" if b else "L" for b in bits]) + f" : - : {'H' if v else 'L'}")
    rows.append(" ".join(["H"] + ["-"] * (len(pins) - 1)) + " : - : N")
    return {"inputs": " ".join(pins), "internal": spec.internal_node, "rows": rows}


def describe(setup: Setup, plan: SeqPlan, table: pd.DataFrame) -> dict:
    """The cell's Liberty groups (hapgem.liberty.write.cell_context), pointing at the table's rows."""
    kit, sub, spec, grids = setup.kit, plan.subckt, plan.spec, plan.grids
    clock_flags = {}
    if spec.kind == "clock_gate":
        clock_flags = {spec.clock: "clock_gate_clock_pin", spec.enable: "clock_gate_enable_pin"}
        if spec.test:
            clock_flags[spec.test] = "clock_gate_test_pin"
    cons = table[table.table.isin(["rise_constraint", "fall_constraint"])]
    groups = hidden_groups(setup, plan)
    inputs = []
    for pin in sub.inputs:
        attrs = []
        if pin == spec.clock:
            attrs.append(("clock", "true"))
        if pin in clock_flags:
            attrs.append((clock_flags[pin], "true"))
        if pin in spec.nextstate_type:
            attrs.append(("nextstate_type", spec.nextstate_type[pin]))
        rise, fall = measure.pin_capacitance(table, pin)
        hidden = [{"when": g.when, "rise": {"arc": f"hidden:{pin}", "when": list(g.rise)} if g.rise else None,
                   "fall": {"arc": f"hidden:{pin}", "when": list(g.fall)}} for g in groups.get(pin, ())]
        mine = cons[cons.pin == pin]
        timing = [{"related_pin": related, "timing_type": ttype,
                   "select": {"pin": pin, "timing_type": ttype, "related_pin": related}}
                  for ttype, related in dict.fromkeys(zip(mine.timing_type, mine.related_pin))]
        inputs.append({"name": pin, "attrs": attrs, "rise_capacitance": rise, "fall_capacitance": fall,
                       "max_transition": grids.max_transition[pin],
                       "hidden": hidden, "timing": timing})
    outputs = []
    for out in sub.outputs:
        timing, power = [], []
        for arc in plan.arcs:
            if out not in arc.timing_type:
                continue
            select = {"arc": arc.label, "pin": out}
            timing.append({"related_pin": arc.related_pin, "timing_type": arc.timing_type[out],
                           "timing_sense": arc.timing_sense[out], "select": select})
            # A clear or preset arc is one state's, which its power group names (its timing has no `when`).
            state = arc.edges[0].when if set(arc.timing_type.values()) <= {"clear", "preset"} else None
            power.append({"related_pin": arc.related_pin, "when": state or None, "select": select})
        func = spec.outputs[out].text
        attrs = [("state_function", func), ("clock_gate_out_pin", "true")] if spec.kind == "clock_gate" \
            else [("function", func)]
        outputs.append({"name": out, "attrs": attrs, "max_capacitance": grids.max_capacitance[out],
                        "max_transition": grids.max_transition[out],
                        "timing": timing, "internal_power": power})
    seq = None
    if spec.kind in ("ff", "latch"):
        if spec.kind == "ff":
            attrs = [("clocked_on", spec.raw["clocked_on"]), ("next_state", spec.raw["next_state"])]
        else:
            attrs = [("enable", spec.raw["enable"]), ("data_in", spec.raw["data_in"])]
        for key in ("clear", "preset", "clear_preset_var1", "clear_preset_var2"):
            if key in spec.raw:
                attrs.append((key, spec.raw[key]))
        seq = {"group": spec.kind, "names": spec.state_names, "attrs": attrs}
    return {"name": plan.cell, "area": kit.area(plan.cell), "pg_pins": list(kit.pg_pins.items()),
            "power_pin": kit.pg_pin("primary_power"), "ground_pin": kit.pg_pin("primary_ground"),
            "clock_gating_integrated_cell": spec.integrated, "seq": seq,
            "statetable": statetable(spec) if spec.kind == "clock_gate" else None,
            "inputs": inputs, "outputs": outputs}
