"""Which vector sequences measure which Liberty groups of a sequential cell.

Each measured edge is found, not hand-written: for a related pin and the edge wanted, the side
inputs and the state are searched (plainest condition first: asynchronous pins inactive, fewest
ones, state left alone where it can be) until the spec's model says the toggle switches the output
as wanted; hapgem.cells.spec.Model.prepare gives the vectors that set that up from nothing known.

Arcs (one deck each, points over the delay grid, both output edges):
- ff:          clocked_on pin -> every output, rising_edge (falling_edge for a negative clock);
               clear/preset pin -> every output that it moves: `clear` where the output falls,
               `preset` where it rises;
- latch:       data_in -> Q with the latch open (combinational), enable -> Q (rising_edge);
- clock gate:  clock -> out with the latch holding 1 (combinational, positive_unate).
Clocked arcs (the ff's clock, the latch's enable, the clock gate's clock) also measure, after each
switching edge and at the same slew and load, a holding edge (hold_edge): the same pin and edge in
the state nearest the switching one in which no output moves and no state changes, so that a kit
that de-embeds the clock's own edge from the output's energy (its TOML [energy] clocked) can be
followed (hapgem/characterize/sequential.py).
Hidden power: every input toggled (rise then fall) in every side state in which no output moves;
the other asynchronous pins stay inactive (clear and preset together is not a working state). `when` names the side inputs and the
outputs (the state, as the output shows it); each toggle keeps its condition (Edge.cond), from which
the writer's groups are formed (hidden_groups).
Leakage: every input vector with every state the model says it can hold, set by a clocked
preconditioning, then held still.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from hapgem import HapgemError
from hapgem.cells.logic import when_string
from hapgem.cells.spec import Model


@dataclass
class Step:
    """One vector of a sequence and how it is reached: the pins that change ramp at its start
    (hapgem/sim/stimulus.py turns steps into PWL sources and measurement windows)."""
    vector: dict                 # every input's level after this step
    slew: float                  # index value (library time units) of the ramps in this step
    measure: bool = False        # a measured window (exactly one pin changes)
    label: str = ""              # what the window is for (arc name), kept on its rows
    when: str = ""               # the Liberty condition the window stands for
    settle: float | None = None  # seconds after the ramp; None: the preconditioning default
    last_prep: bool = False      # the preconditioning step just before a measured toggle (settles longer)


@dataclass(frozen=True)
class Edge:
    """A measured toggle: the vector before it (with its preconditioning) and the pin's new level."""
    prep: tuple            # vectors (dicts) from nothing known to the vector before the toggle
    pin: str
    level: int
    when: str
    cond: tuple = ()       # hidden toggles: ((pin or output, level), ...) that `when` names


def sides(model: Model, pin: str, async_free: bool):
    """Assignments of every input but `pin`, plainest first; asynchronous pins held inactive
    unless `async_free` (then they take every level too)."""
    spec = model.spec
    fixed = {} if async_free else {p: spec.async_inactive_level(p) for p in spec.async_pins if p != pin}
    free = [p for p in model.inputs if p != pin and p not in fixed]
    base = {**{p: 0 for p in model.inputs}, **fixed}
    yield from model.assignments(free, base)


def single_toggles(model: Model, pin: str, level: int, async_free: bool):
    """(side, prep, (state, outputs) before, (state, outputs) after) of `pin` going to `level` in every
    side (sides, plainest first) and state the model can prepare."""
    for side in sides(model, pin, async_free):
        for state in (0, 1):
            prep = model.prepare({**side, pin: 1 - level}, state)
            if prep is not None:
                yield (side, prep, *model.run(prep + [{**side, pin: level}])[-2:])


def find_edge(model: Model, pin: str, level: int, want: dict, async_free: bool = False) -> Edge:
    """The plainest (side, state) in which `pin` going to `level` gives outputs `want`
    ({output: (before, after)}), preferring a toggle that leaves the internal state alone."""
    found = []
    for _, prep, (st0, out0), (st1, out1) in single_toggles(model, pin, level, async_free or pin in model.spec.async_pins):
        if all((out0[o], out1[o]) == w for o, w in want.items()):
            found.append((st0 != st1, len(found), Edge(tuple(prep), pin, level, "")))
    if not found:
        raise HapgemError(f"{model.spec.cell}: no state in which {pin} -> {level} gives {want}")
    return min(found, key=lambda f: f[:2])[2]


def hold_edge(model: Model, edge: Edge) -> Edge:
    """The same pin and edge as `edge` with no output moving and no state changing, in the state
    nearest the switching edge's (fewest side inputs different, then the state it would have left):
    the edge a de-embedded clocked arc subtracts. Its `when` names the side inputs and outputs."""
    spec, pin, level = model.spec, edge.pin, edge.level
    switching = edge.prep[-1]
    found = []
    for side, prep, (st0, out0), (st1, out1) in single_toggles(model, pin, level, False):
        if st0 != st1 or out0 != out1 or None in out0.values():
            continue
        distance = sum(prep[-1][p] != switching[p] for p in switching)
        cond = {p: v for p, v in side.items() if p != pin and p not in spec.async_pins}
        cond.update(out0)
        found.append((distance, len(found), Edge(tuple(prep), pin, level, when_string(cond))))
    if not found:
        raise HapgemError(f"{spec.cell}: no state in which {pin} -> {level} moves no output (the holding "
                          f"edge a clocked arc is de-embedded with)")
    return min(found, key=lambda f: f[:2])[2]


def edge_steps(edges: list[Edge], slew: float, prep_slew: float, settle: float, label: str) -> list[Step]:
    """Concatenate preconditioning and measured toggles into one step sequence."""
    steps = []
    for e in edges:
        steps += [Step(dict(v), prep_slew, last_prep=k == len(e.prep) - 1) for k, v in enumerate(e.prep)]
        steps.append(Step({**e.prep[-1], e.pin: e.level}, slew, measure=True, label=label,
                          when=e.when, settle=settle))
    return steps


# --- arcs with delay tables ---------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    """A timing arc of the Liberty: related pin, the outputs it moves, how they are written."""
    related_pin: str
    timing_type: dict      # output -> timing_type
    timing_sense: dict     # output -> timing_sense
    edges: tuple           # the Edge toggles measured, in order
    label: str
    holds: tuple = ()      # clocked arcs: per edge, the same edge with every output holding (hold_edge)


def _sense(in_level: int, out_rises: bool) -> str:
    return "positive_unate" if bool(in_level) == out_rises else "negative_unate"


def delay_arcs(model: Model) -> list[Arc]:
    spec = model.spec
    outs = list(spec.outputs)
    first = outs[0]
    arcs = []
    if spec.kind == "ff":
        clk = spec.clock
        closed = 1 - spec.open_level
        edge_type = "rising_edge" if closed == 1 else "falling_edge"
        # Both output edges of the first output; the others (Q_N) move with it.
        edges = tuple(find_edge(model, clk, closed, {first: (1 - r, r)}) for r in (1, 0))
        arcs.append(Arc(clk, {o: edge_type for o in outs}, {o: "non_unate" for o in outs}, edges,
                        f"{clk}->{','.join(outs)}", tuple(hold_edge(model, e) for e in edges)))
        for expr, name in ((spec.clear, "clear"), (spec.preset, "preset")):
            if expr is None:
                continue
            (pin,) = expr.names
            active = 1 - spec.async_inactive_level(pin)
            target = 0 if name == "clear" else 1   # IQ after the pin asserts
            edge = find_edge(model, pin, active, {o: _moves(model, o, target) for o in outs})
            # Measured in one state, the plainest, which the internal_power group's `when` names
            # (issue 21: sg13g2 dfrbpq_1's RESET_B -> Q fall_power is 51-65% higher with CLK or D high).
            edge = replace(edge, when=when_string({p: v for p, v in edge.prep[-1].items()
                                                   if p != pin and p not in spec.async_pins}))
            types, senses = {}, {}
            for o in outs:
                rises = _moves(model, o, target)[1] == 1
                types[o] = "preset" if rises else "clear"
                senses[o] = _sense(active, rises)
            arcs.append(Arc(pin, types, senses, (edge,), f"{pin}->{','.join(outs)}"))
    elif spec.kind == "latch":
        data = next(iter(spec.capture.names))
        edges = tuple(find_edge(model, data, r, {first: (1 - r, r)}) for r in (1, 0))
        arcs.append(Arc(data, {o: "combinational" for o in outs},
                        {o: "positive_unate" if spec.outputs[o].text.strip() == "IQ" else "negative_unate"
                         for o in outs}, edges, f"{data}->{','.join(outs)}"))
        en = spec.clock
        opening = spec.open_level
        edge_type = "rising_edge" if opening == 1 else "falling_edge"
        edges = tuple(find_edge(model, en, opening, {first: (1 - r, r)}) for r in (1, 0))
        arcs.append(Arc(en, {o: edge_type for o in outs}, {o: "non_unate" for o in outs}, edges,
                        f"{en}->{','.join(outs)}", tuple(hold_edge(model, e) for e in edges)))
    else:
        clk = spec.clock
        edges = tuple(find_edge(model, clk, r, {first: (1 - r, r)}) for r in (1, 0))
        arcs.append(Arc(clk, {first: "combinational"}, {first: "positive_unate"}, edges,
                        f"{clk}->{first}", tuple(hold_edge(model, e) for e in edges)))
    return arcs


def _moves(model: Model, output: str, iq: int) -> tuple[int, int]:
    """(before, after) of an output when the state goes from !iq to iq with nothing else changing."""
    st = model.spec.state_names
    env = {p: 0 for p in model.inputs}
    before = model.spec.outputs[output]({**env, st[0]: 1 - iq, st[1]: iq})
    after = model.spec.outputs[output]({**env, st[0]: iq, st[1]: 1 - iq})
    return before, after


def switched(model: Model, edge: Edge) -> dict[str, str]:
    """The outputs a measured toggle moves: output -> 'rise' | 'fall'."""
    (_, before), (_, after) = model.run(list(edge.prep) + [{**edge.prep[-1], edge.pin: edge.level}])[-2:]
    return {o: "rise" if after[o] else "fall" for o in before if before[o] != after[o]}


def hold_label(arc: Arc, k: int) -> str:
    """The label of the window that measures arc.holds[k] (rows of the measurement table keep it)."""
    return f"{arc.label}:hold{k}"


def arc_steps(arc: Arc, slew: float, prep_slew: float, settle: float) -> list[Step]:
    """Each switching edge, then (a clocked arc) its holding edge, at the same slew."""
    steps = []
    for k, edge in enumerate(arc.edges):
        steps += edge_steps([edge], slew, prep_slew, settle, arc.label)
        if arc.holds:
            steps += edge_steps([arc.holds[k]], slew, prep_slew, settle, hold_label(arc, k))
    return steps


# --- hidden power and leakage ---------------------------------------------------------------------

def hidden_toggles(model: Model) -> dict[str, list[Edge]]:
    """Per input pin: the rise toggles (each followed by its fall) in which no output moves, one per
    distinct `when` (side inputs and outputs)."""
    out = {}
    outs = list(model.spec.outputs)
    for pin in model.inputs:
        seen = {}
        for side in sides(model, pin, False):
            low, high = {**side, pin: 0}, {**side, pin: 1}
            for state in (0, 1):
                prep = model.prepare(low, state)
                if prep is None:
                    continue
                run = model.run(prep + [high, low])
                o0, o1, o2 = (r[1] for r in run[-3:])
                if o0 != o1 or o1 != o2 or None in o0.values():
                    continue
                cond = {p: v for p, v in side.items() if p != pin}
                cond.update({o: o0[o] for o in outs})
                when = when_string(cond)
                seen.setdefault(when, Edge(tuple(prep), pin, 1, when, tuple(cond.items())))
        out[pin] = list(seen.values())
    return out


def hidden_steps(edge: Edge, slew: float, prep_slew: float, settle: float) -> list[Step]:
    steps = edge_steps([edge], slew, prep_slew, settle, f"hidden:{edge.pin}")
    steps.append(Step({**steps[-1].vector, edge.pin: 0}, slew, measure=True, label=f"hidden:{edge.pin}",
                      when=edge.when, settle=settle))
    return steps


def leakage_states(model: Model) -> list[tuple[str, list[dict]]]:
    """(when, preconditioning vectors) of every input vector and every state it can hold."""
    out, seen = [], set()
    for final in model.assignments(list(model.inputs), {p: 0 for p in model.inputs}):
        for state in (0, 1):
            prep = model.prepare(final, state)
            if prep is None:
                continue
            outs = model.run(prep)[-1][1]
            when = when_string({**final, **outs})
            if when not in seen:
                seen.add(when)
                out.append((when, prep))
    return out


# --- the hidden-power groups written ----------------------------------------------------------------

@dataclass(frozen=True)
class HiddenGroup:
    """One internal_power group of an input pin: its `when` (None: without), and the `when`s of the
    measured toggles whose mean it holds for rise_power and for fall_power (rise None: the edge is
    booked on the output's arc in these states, written 0)."""
    when: str | None
    rise: tuple | None
    fall: tuple


def hidden_groups(model: Model, toggles: dict[str, list[Edge]], clocked: str) -> dict[str, list[HiddenGroup]]:
    """The groups each input's hidden power is written in (issue 20), so that OpenSTA's report_power,
    which weighs a `when` group by the product of its literals' probabilities and a group without
    `when` by 1, counts each edge once:

    - the clock pin (a flop's clock, a latch's enable, a clock gate's clock), `clocked` being the
      kit's [energy] clocked: 'de-embedded', one group without `when`, the mean of the toggles that
      move no output (the clocked arcs book only what switching adds); 'whole', one group per state
      of the data pins and the state (the first output), whose `when`s sum to one: the toggle measured
      in that state where it moves no output, else rise_power 0 (the whole edge is on the output's
      arc) and the mean fall. A clock gate's state is no pin a `when` can name: its clock cannot be
      'whole' (the kit's TOML is refused so);
    - a data, scan or enable pin: measured with the latch that captures it open (the clock at its
      open level), so the capture rides on the pin's own toggle and not on the clock edge that would
      open the latch later; one group per state of the other data pins (none: one group without
      `when`), the mean over the state. A pin with no such toggle (a latch's data, which moves Q while
      open) takes every toggle it has;
    - asynchronous pins (clear, preset): one group without `when`, the mean of their toggles that
      move no output (those that do are the clear / preset arcs).
    The `when`s never name an asynchronous pin (OpenSTA gives a pin tied inactive duty 0, and
    clear and preset held inactive are every measured state's).
    """
    spec = model.spec
    if clocked == "whole" and spec.kind == "clock_gate":
        raise HapgemError(f"{spec.cell}: a clock gate's clock cannot book the whole edge on GCLK (its latch's "
                          f"state is no pin a `when` can name)")
    data = model.data_pins()
    state_out = next(iter(spec.outputs))
    groups = {}
    for pin, edges in toggles.items():
        conds = [dict(e.cond) for e in edges]
        whens = [e.when for e in edges]
        if pin == spec.clock and clocked == "de-embedded":
            groups[pin] = [HiddenGroup(None, tuple(whens), tuple(whens))]
        elif pin == spec.clock:
            named = [p for p in data] + [state_out]
            out = []
            for bits in _levels(len(named)):
                state = dict(zip(named, bits))
                mine = _holding(zip(whens, conds), state)
                out.append(HiddenGroup(when_string(state), mine or None, mine or tuple(whens)))
            groups[pin] = out
        elif pin in data:
            open_ = [(w, c) for w, c in zip(whens, conds) if c.get(spec.clock) == spec.open_level]
            chosen = open_ or list(zip(whens, conds))
            others = [p for p in data if p != pin]
            out = []
            for bits in _levels(len(others)):
                state = dict(zip(others, bits))
                mine = _holding(chosen, state)
                out.append(HiddenGroup(when_string(state) or None, mine, mine))
            if not all(g.fall for g in out):   # a state with no toggle: one group over every state
                out = [HiddenGroup(None, tuple(w for w, _ in chosen), tuple(w for w, _ in chosen))]
            groups[pin] = out
        else:
            groups[pin] = [HiddenGroup(None, tuple(whens), tuple(whens))]
    return groups


def _holding(pairs, state: dict) -> tuple:
    """The `when`s of the (when, condition) pairs whose condition holds `state`."""
    return tuple(w for w, c in pairs if all(c.get(p) == v for p, v in state.items()))


def _levels(n: int):
    """Every assignment of n pins, all low first."""
    for k in range(2 ** n):
        yield tuple((k >> b) & 1 for b in range(n))
