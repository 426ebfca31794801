"""Gates: arcs from the function, found by simulation, measured by arc decks.

Per cell: a DC deck finds the truth table (hence the Liberty `function`) and the state-dependent
leakage; the function gives the arcs (every input and side state that flips an output) and the
non-switching toggles (hidden power); one transient deck per arc runs all its grid points.
The pipeline (hapgem/characterize/pipeline.py) runs the decks with every other cell's, then
`measure` turns the runs into the measurement table and `describe` names its Liberty groups.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import pandas as pd

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.liberty import read as lr
from hapgem.sim import measure, spice
from hapgem.sim.measure import Setup


@dataclass
class CellPlan:
    """What is known about a cell before its transients run."""
    cell: str
    subckt: object
    grids: lr.CellGrids
    truth: dict                      # output -> {input bits: 0/1}
    leakage: list                    # [(when, value in leakage_power_unit)]
    arcs: list                       # [logic.Sensitisation]
    hidden: list                     # [(pin, side state)]
    planning_runs: tuple = ()        # the runs planning made (the DC deck), for the run's accounting
    decks: list = field(default_factory=list)   # [(spice.Deck, related_pin, senses, side, points)]

    def spice_decks(self) -> list[spice.Deck]:
        return [d[0] for d in self.decks]


def arc_deck(setup: Setup, sub, pin: str, side: dict, points, arc: str) -> spice.Deck:
    """The transient deck of one arc (or hidden toggle) over its points."""
    v = setup.vdd
    return spice.render(setup.kit, setup.corner, sub.cell, arc, "arc_tran.sp.j2",
                        title=f"{sub.cell} {arc}", subckt_text=sub.text, pins=sub.pins,
                        supplies=setup.kit.supplies(setup.corner),
                        side=[(p, v * b) for p, b in side.items()], pin=pin,
                        outputs=sub.outputs, points=points, vdd=v)


def dc_states(setup: Setup, sub, use_cache: bool):
    """Truth table and leakage of every input state, from one DC deck."""
    kit, corner, v = setup.kit, setup.corner, setup.vdd
    sts = logic.states(sub.inputs)
    deck = spice.render(kit, corner, sub.cell, "dc_states", "dc_states.sp.j2", title=f"{sub.cell} DC states",
                        subckt_text=sub.text, pins=sub.pins, supplies=kit.supplies(corner),
                        inputs=sub.inputs, outputs=sub.outputs, gmin=measure.LEAKAGE_GMIN,
                        states=[{"id": str(k), "levels": [(p, v * b) for p, b in s.items()]}
                                for k, s in enumerate(sts)])
    run = spice.run(deck, use_cache)
    truth = {o: {} for o in sub.outputs}
    leakage = []
    for k, s in enumerate(sts):
        res = run.points[str(k)]
        bits = tuple(s.values())
        for o in sub.outputs:
            vo = res[f"v_{o}".lower()]
            if vo > 0.9 * v:
                truth[o][bits] = 1
            elif vo < 0.1 * v:
                truth[o][bits] = 0
            else:
                raise HapgemError(f"cell {sub.cell} is not functional at {kit.name}/{corner.name}: "
                                  f"output {o} sits at {vo:.3g} V of {v:g} V in state "
                                  f"{logic.when_string(s)} (deck {deck.path})")
        power = setup.static_power({p: res[f"i_{p}".lower()] for p in kit.pg_pins},
                                   {p: res[f"i_in_{p}".lower()] for p in sub.inputs}, s)
        leakage.append((logic.when_string(s), power / setup.conv.leakage))
    return truth, leakage, run


def kit_function_holds(setup: Setup, shipped_lib, sub, truth: dict, deck: spice.Deck) -> None:
    """The simulated truth table is the kit's `function` in every state, or the cell is not
    functional at this operating condition (at a low supply a gate may settle to a full rail of the
    wrong value, which the DC check alone would take for another function)."""
    shipped = shipped_lib.get_group("cell", sub.cell)
    for pin in lr.pins(shipped, "output"):
        out, function = lr.group_name(pin), lr.attr(pin, "function")
        if out not in truth or function is None:
            continue
        for bits, got in truth[out].items():
            state = dict(zip(sub.inputs, bits))
            want = logic.evaluate(function, state)
            if got != want:
                raise HapgemError(f"cell {sub.cell} is not functional at {setup.kit.name}/{setup.corner.name}: "
                                  f"output {out} is {got} in state {logic.when_string(state)}, the kit's "
                                  f"function {function} gives {want} (deck {deck.path})")


def check_function(setup: Setup, shipped_lib, cell: str, slew_scale: float, use_cache: bool) -> spice.Run:
    """The planning's functional check alone (hapgem function-check): the DC truth table, every output
    at a rail and equal to the kit's function."""
    sub = setup.kit.subckt(cell)
    truth, _, run = dc_states(setup, sub, use_cache)
    kit_function_holds(setup, shipped_lib, sub, truth, run.deck)
    return run


def cell_grids(setup: Setup, shipped_lib, cell: str, slew_scale: float, sample: int = 0) -> lr.CellGrids:
    """The cell's shipped grids, scaled to this operating condition and refined by the kit's rules;
    sample (n > 0): the CI sample's first n points."""
    grids = lr.refined(lr.scaled(lr.cell_grids(shipped_lib, cell, lr.attr(shipped_lib, "default_max_transition")),
                                 slew_scale), setup.kit.refine)
    return lr.first_points(grids, int(sample)) if sample else grids


def plan_cell(setup: Setup, shipped_lib, cell: str, slew_scale: float, use_cache: bool,
              sample: int = 0) -> CellPlan:
    sub = setup.kit.subckt(cell)
    if not sub.outputs or not sub.inputs:
        raise HapgemError(f"cell {cell}: no inputs or outputs found in its netlist; not a combinational cell")
    grids = cell_grids(setup, shipped_lib, cell, slew_scale, sample)
    truth, leakage, dc_run = dc_states(setup, sub, use_cache)
    kit_function_holds(setup, shipped_lib, sub, truth, dc_run.deck)
    arcs, hidden = logic.sensitisations(sub.inputs, sub.outputs, truth)
    if not arcs:
        raise HapgemError(f"cell {cell}: no input flips any output; the engine supports combinational cells only")
    plan = CellPlan(cell, sub, grids, truth, leakage, arcs, hidden, (dc_run,))
    for a in arcs:
        pts = measure.arc_points(setup, a.related_pin, sub.outputs, a.senses, grids.delay_slew,
                                 {o: grids.delay_load[o] for o in sub.outputs})
        plan.decks.append((arc_deck(setup, sub, a.related_pin, a.side_dict, pts, a.tag),
                           a.related_pin, a.senses, a.side_dict, pts))
    for pin, side in hidden:
        side = dict(side)
        pts = measure.arc_points(setup, pin, sub.outputs, (), grids.hidden_slew,
                                 {o: grids.delay_load[o][:1] for o in sub.outputs})
        tag = "hidden:" + logic.Sensitisation(pin, tuple(side.items()), ()).tag
        plan.decks.append((arc_deck(setup, sub, pin, side, pts, tag), pin, (), side, pts))
    return plan


def measure_cell(setup: Setup, plan: CellPlan, runs: list[spice.Run]) -> pd.DataFrame:
    """The measurement table of one cell: leakage per state, then every arc deck's rows."""
    frames = [measure.leakage_rows(plan.cell, plan.leakage)]
    for (deck, pin, senses, side, pts), run in zip(plan.decks, runs):
        where = f"cell {plan.cell}, arc {deck.arc}, deck {deck.path}"
        df = measure.reduce_arc(setup, plan.cell, pin, plan.subckt.outputs, senses, side, run.points, pts, where)
        df["arc"] = df["deck"] = deck.arc
        frames.append(df)
    return pd.concat(frames, ignore_index=True)


def describe(setup: Setup, plan: CellPlan, table: pd.DataFrame) -> dict:
    """The cell's Liberty groups (hapgem.liberty.write.cell_context), pointing at the table's rows."""
    kit, sub, grids = setup.kit, plan.subckt, plan.grids
    inputs = []
    for pin in sub.inputs:
        rise, fall = measure.pin_capacitance(table, pin)
        hidden_arcs = sorted(a for a in table[table.related_pin == pin].arc.dropna().unique()
                             if a.startswith("hidden"))
        hidden = [{"when": table[table.arc == a].when.iloc[0], "rise": {"arc": a, "related_pin": pin},
                   "fall": {"arc": a, "related_pin": pin}} for a in hidden_arcs]
        inputs.append({"name": pin, "attrs": [], "rise_capacitance": rise, "fall_capacitance": fall,
                       "max_transition": grids.max_transition[pin], "hidden": hidden})
    outputs = []
    for out in sub.outputs:
        timing, power = [], []
        rows = table[table.pin == out]
        for pin in sub.inputs:
            mine = rows[rows.related_pin == pin]
            if mine.empty:
                continue
            arcs = [a for a in plan.arcs if a.related_pin == pin and out in dict(a.senses)]
            # The worst side state (largest mean delay) is the default arc; the others keep `when`.
            mean_delay = {a.tag: mine[(mine.arc == a.tag) & mine.table.str.startswith("cell_")].value.mean()
                          for a in arcs}
            arcs.sort(key=lambda a: -mean_delay[a.tag])
            sense_all = logic.overall_sense(plan.arcs, out, pin)
            for k, a in enumerate(arcs):
                timing.append({"related_pin": pin, "timing_type": "combinational",
                               "timing_sense": sense_all if k == 0 else dict(a.senses)[out],
                               "when": None if k == 0 else logic.when_string(a.side_dict),
                               "sdf_cond": None if k == 0 else logic.sdf_cond_string(a.side_dict),
                               "select": {"pin": out, "arc": a.tag}})
            # One internal_power group per related pin, without `when`: the mean over the pin's
            # sensitising side states. OpenSTA's report_power gives every group of a related pin the
            # pin's whole weight where the function holds the pin (`when` unread) and then normalises
            # over all groups of the output, so a pin with three `when` groups counted three times
            # (issue 19, measured by hapgem power-playback: sky130 o21ai_2 -5.84% with one group per
            # side state, -1.03% with the mean). The per-state energies stay in the measurement table.
            power.append({"related_pin": pin, "select": {"pin": out, "arc": [a.tag for a in arcs]}})
        outputs.append({"name": out, "attrs": [("function", logic.function_string(sub.inputs, plan.truth[out]))],
                        "max_capacitance": grids.max_capacitance[out],
                        "max_transition": grids.max_transition[out],
                        "timing": timing, "internal_power": power})
    return {"name": plan.cell, "area": kit.area(plan.cell), "pg_pins": list(kit.pg_pins.items()),
            "power_pin": kit.pg_pin("primary_power"), "ground_pin": kit.pg_pin("primary_ground"),
            "inputs": inputs, "outputs": outputs}
