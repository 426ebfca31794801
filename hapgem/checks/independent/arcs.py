"""Which states measure which written entry, and the entry's value from their edges: timing groups
(cell_rise, cell_fall, rise_transition, fall_transition), output internal_power, hidden power and pin
capacitance. Every state is found from the cell's logic (a gate's function from the kit's Liberty, a
sequential cell's spec), never from the file under test, which gives only the entries, their `when`
and their index points.

- A timing group with `when` is measured in the state it names; without `when`, in every state in
  which its related pin's edge moves the output that way (a gate's sensitising side states; a flop's
  clock edge in every data state; clear / preset in every clock and data state); a gate's slowest
  state is its value (the transition from that same state), a sequential cell's plainest, the one
  its header states it is measured in.
- Output internal_power: the edge's energy less C*V^2/2 on every output edge, divided among the
  outputs moving together; a clocked arc the kit de-embeds ([energy.clocked]) also less the same
  clock edge at the same slew and load with the output holding, in the nearest state (the same
  inputs, the other state); without `when`, the mean over the states above.
- Hidden power (an input's internal_power): the input rising then falling in every state named by
  the group's `when` (all states without) in which neither edge moves an output, the mean over them.
  A flop's clock: a state in which the opening edge would load a new value into the master (data !=
  state) is not one (the header books that capture on the data pin's toggle, measured with the latch
  open); a group whose `when` names no state left books 0 on a rising edge that moves the output (the
  arc books it, `whole`) and the mean of the clock's falls without a capture. A data pin is toggled
  with the clock at its open level; an asynchronous pin with the other asynchronous pins inactive.
- Pin capacitance: the charge into the pin from the start of its ramp until the input current has
  settled, over the supply (rise_capacitance rising, fall_capacitance falling, capacitance their
  mean), as the header states it: in the plainest state of the pin's first arc, else its plainest
  state that moves no output, at the middle slew of the written grid and the smallest load; the
  charge during the ramp alone is noted beside.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.checks.independent import edges
from hapgem.checks.independent.edges import Toggle
from hapgem.checks.independent.library import Behaviour, Library, points, row
from hapgem.liberty import read as lr

DELAYS = {"cell_rise": "rise", "cell_fall": "fall"}
TRANSITIONS = {"rise_transition": "cell_rise", "fall_transition": "cell_fall"}


@dataclass
class Request:
    """Rows of written entries, made from the measured decks they need (`toggles`: their keys);
    `what` names the entry and point, for an error in one of those decks."""
    toggles: list
    make: Callable
    what: str = ""


def where(t: lr.Table, pt: dict | None = None) -> str:
    """An entry and its point, as an error names them."""
    arc = " ".join(x for x in (t.pin, f"related_pin {t.related_pin}" if t.related_pin else "",
                               f"when {t.when}" if t.when else "") if x)
    at = ", ".join(f"{k} {v:.4g}" for k, v in (pt or {}).items() if k != "value")
    return f"{t.table} of {t.cell} {arc}" + (f" at {at} (SI)" if at else "")


@dataclass(frozen=True)
class Situation:
    """A state and the edges measured in it: `window` is the edge the entry reads."""
    vector: tuple
    iq: int | None
    edges: tuple
    window: int

    def at(self, b: Behaviour, slew: float, load: float) -> Toggle:
        t = edges.toggle(b, dict(self.vector), self.iq, self.edges, slew, load)
        if t is None:
            raise HapgemError(f"cell {b.name}: the logic cannot prepare {dict(self.vector)} with state {self.iq}")
        return t


def _situation(b: Behaviour, vector: dict, iq, toggles, window: int) -> Situation:
    return Situation(tuple(sorted(vector.items(), key=lambda kv: b.inputs.index(kv[0]))), iq, tuple(toggles), window)


def _matches(when: dict, vector: dict, outputs: dict) -> bool:
    both = {**vector, **outputs}
    return all(both.get(p) == v for p, v in when.items())


def states(b: Behaviour, fixed: dict, free: list[str]):
    """(vector, iq) over every level of the free pins, plainest (fewest ones) first, and every state
    the logic can prepare (a gate: no state)."""
    for side in sorted(logic.states(tuple(free)), key=lambda s: sum(s.values())):
        vector = {**fixed, **side}
        for iq in ((None,) if b.model is None else (0, 1)):
            if b.prepare(vector, iq) is not None:
                yield vector, iq


def _inactive(b: Behaviour, but: str = "") -> dict:
    spec = b.model.spec
    return {p: spec.async_inactive_level(p) for p in spec.async_pins if p != but}


def arc_situations(b: Behaviour, out: str, related: str, when: str, way: str) -> list[Situation]:
    """States in which `related`'s edge moves `out` `way` ('rise'/'fall'), as the logic says. The pin
    starts low (an asynchronous pin: inactive; a flop's clock: before its closing edge; a latch's
    enable: closed) and moves there and back."""
    named = logic.when_state(when) if when else {}
    fixed, start = {}, 0
    if b.model is not None:
        spec = b.model.spec
        fixed = _inactive(b, related)
        if related in spec.async_pins:
            start = spec.async_inactive_level(related)
        elif related == spec.clock and spec.kind == "ff":
            start = 0 if spec.closing_edge == "rise" else 1
        elif related == spec.clock and spec.kind == "latch":
            start = 1 - spec.open_level
    free = [p for p in b.inputs if p != related and p not in fixed]
    found = []
    for vector, iq in states(b, {**fixed, related: start}, free):
        toggles = [(related, 1 - start), (related, start)]
        seq = b.after(b.prepare(vector, iq), toggles)
        if not _matches(named, vector, seq[0][1]):
            continue
        for k in (0, 1):
            before, after = seq[k][1][out], seq[k + 1][1][out]
            if before is not None and before != after and (after == 1) == (way == "rise"):
                found.append(_situation(b, vector, iq, toggles, k))
                break
    if not found:
        raise HapgemError(f"cell {b.name}: no state in which {related} moves {out} ({way}) by the logic"
                          + (f" with when \"{when}\"" if when else ""))
    return found


def hold_situation(b: Behaviour, s: Situation) -> Situation:
    """The same edge in the nearest state in which no output moves: the same inputs, the other state
    first, then inputs one pin away."""
    vector = dict(s.vector)
    pin, level = s.edges[s.window]
    candidates = [(vector, 1 - s.iq)] + [({**vector, p: 1 - v}, q) for p, v in vector.items() if p != pin
                                         for q in (0, 1)]
    for vec, iq in candidates:
        prep = b.prepare(vec, iq)
        if prep is None:
            continue
        seq = b.after(prep, list(s.edges))
        if all(seq[k][1] == seq[k + 1][1] for k in range(len(s.edges))):
            return _situation(b, vec, iq, s.edges, s.window)
    raise HapgemError(f"cell {b.name}: no state near {vector} in which {pin} moves no output")


def hidden_candidates(b: Behaviour, pin: str):
    """(Situation with the pin rising then falling, hidden?) in every state the logic can prepare,
    plainest first; hidden: neither edge moves an output, nor (a flop's clock) loads a new value."""
    toggles = [(pin, 1), (pin, 0)]
    if b.model is None:
        fixed = {}
    else:
        spec = b.model.spec
        fixed = _inactive(b, pin)
        if pin in spec.capture.names and pin not in spec.async_pins:
            fixed[spec.clock] = spec.open_level
    free = [p for p in b.inputs if p != pin and p not in fixed]
    for vector, iq in states(b, {**fixed, pin: 0}, free):
        seq = b.after(b.prepare(vector, iq), toggles)
        hidden = seq[0][1] == seq[1][1] == seq[2][1]
        if hidden and b.model is not None and pin == b.model.spec.clock and b.model.spec.kind == "ff":
            hidden = b.model.spec.capture(vector) == iq
        yield _situation(b, vector, iq, toggles, 0), hidden, seq


def _energy(lib: Library, w: edges.Window, load: float) -> float:
    """The window's energy less C*V^2/2 on every moving output, divided among them."""
    n = len(w.moved)
    return (w.energy - n * 0.5 * load * lib.vdd ** 2) / max(n, 1)


def _load_index(info: lr.CellInfo, out: str | None = None) -> float:
    """The smallest load of the output's power (else delay) tables: where edges that move no output
    are measured."""
    loads = [min(t.axis(lr.LOAD)) for t in info.tables if t.axis(lr.LOAD) and (out is None or t.pin == out)]
    return min(loads) if loads else 0.0


def _no_edge(lib: Library, b: Behaviour, t: lr.Table, n: int, entry: str, why: HapgemError) -> list[Request]:
    """A written table whose edge the logic does not give (a rise where the arc only falls): one row
    per point, no independent value (a disagreement)."""
    info = lib.cells[b.name]
    unit = info.units["time" if t.quantity == "time" else "energy"]
    return [Request([], lambda m, pt=pt: [row(b.name, entry, pt["value"] / unit, None, pin=t.pin,
                                              related_pin=t.related_pin, when=t.when, note=str(why))], where(t, pt))
            for pt in points(t, n)]


def timing_requests(lib: Library, b: Behaviour, n: int) -> list[Request]:
    info = lib.cells[b.name]
    out = []
    for t in info.tables:
        if t.table not in DELAYS and t.table not in TRANSITIONS:
            continue
        delay_table = t.table if t.table in DELAYS else TRANSITIONS[t.table]
        try:
            sits = arc_situations(b, t.pin, t.related_pin, t.when, DELAYS[delay_table])
        except HapgemError as why:
            out += _no_edge(lib, b, t, n, t.table, why)
            continue
        for pt in points(t, n):
            slew, load = pt[lr.SLEW] / lib.conv.time, pt[lr.LOAD]
            toggles = [s.at(b, slew, load) for s in sits]

            def make(m, t=t, pt=pt, sits=sits, toggles=toggles, delay_table=delay_table):
                windows = [m[tg].windows[s.window] for s, tg in zip(sits, toggles)]
                delays = [w.delay[t.pin] for w in windows]
                # A gate's group without `when`: the slowest state; a sequential cell's arc (a clear or
                # preset among them): the plainest, the one its header states it is measured in.
                k = 0 if b.sequential else int(np.argmax(delays))
                value = delays[k] if t.table in DELAYS else windows[k].transition[t.pin]
                ns = lib.conv.time
                which = "the plainest" if b.sequential else "the slowest"
                note = f"{which} of {len(sits)} states (delays {min(delays) / ns:.4g} to {max(delays) / ns:.4g})" \
                    if len(sits) > 1 else ""
                return [row(b.name, t.table, pt["value"] / ns, value / ns, pin=t.pin, related_pin=t.related_pin,
                            when=t.when, index_1=pt[lr.SLEW] / ns, index_2=pt[lr.LOAD] / info.units["cap"],
                            deck=m[toggles[k]].deck, note=note)]
            out.append(Request(toggles, make, where(t, pt)))
    return out


def power_requests(lib: Library, b: Behaviour, n: int) -> list[Request]:
    info = lib.cells[b.name]
    out = []
    for t in info.tables:
        if t.table not in lr.POWER_TABLES or not t.related_pin:
            continue
        way = "rise" if t.table == "rise_power" else "fall"
        try:
            sits = arc_situations(b, t.pin, t.related_pin, t.when, way)
        except HapgemError as why:
            out += _no_edge(lib, b, t, n, f"internal_power {t.table}", why)
            continue
        embedded = b.model is not None and t.related_pin == b.model.spec.clock and \
            lib.kit.clocked_energy[b.model.spec.kind] == "de-embedded"
        holds = [hold_situation(b, s) for s in sits] if embedded else []
        for pt in points(t, n):
            slew, load = pt[lr.SLEW] / lib.conv.time, pt[lr.LOAD]
            toggles = [s.at(b, slew, load) for s in sits]
            held = [s.at(b, slew, load) for s in holds]

            def make(m, t=t, pt=pt, sits=sits, toggles=toggles, holds=holds, held=held, load=load):
                energies = [_energy(lib, m[tg].windows[s.window], load) for s, tg in zip(sits, toggles)]
                if holds:
                    energies = [e - m[h].windows[s.window].energy for e, s, h in zip(energies, holds, held)]
                pj = info.units["energy"]
                note = "de-embedded" if holds else ""
                if len(sits) > 1:
                    note += f"{'; ' if note else ''}mean of {len(sits)} states: " + \
                        ", ".join(f"{e / pj:.4g}" for e in energies)
                return [row(b.name, f"internal_power {t.table}", pt["value"] / pj, float(np.mean(energies)) / pj,
                            pin=t.pin, related_pin=t.related_pin, when=t.when, index_1=pt[lr.SLEW] / lib.conv.time,
                            index_2=pt[lr.LOAD] / info.units["cap"], deck=m[toggles[0]].deck, note=note)]
            out.append(Request(toggles + held, make, where(t, pt)))
    return out


def hidden_requests(lib: Library, b: Behaviour, n: int) -> list[Request]:
    info = lib.cells[b.name]
    load = _load_index(info)
    out = []
    for t in info.tables:
        if t.table not in lr.POWER_TABLES or t.related_pin:
            continue
        named = logic.when_state(t.when) if t.when else {}
        cands = list(hidden_candidates(b, t.pin))
        hidden = [s for s, h, _ in cands if h]
        mine = [s for s, h, seq in cands if h and _matches(named, dict(s.vector), seq[0][1])]
        edge = 0 if t.table == "rise_power" else 1
        booked = ""
        if not mine and edge == 0 and any(_matches(named, dict(s.vector), seq[0][1]) and seq[0][1] != seq[1][1]
                                          for s, _, seq in cands):
            booked = "arc"       # the rise moves the output here: the output's arc books it, 0 written
        elif not mine:
            mine, booked = hidden, "no capture"
        if not mine and booked != "arc":
            raise HapgemError(f"cell {b.name}: no state in which {t.pin} toggles and moves no output")
        for pt in points(t, n):
            slew = pt[lr.SLEW] / lib.conv.time
            toggles = [s.at(b, slew, load) for s in mine] if booked != "arc" else []

            def make(m, t=t, pt=pt, toggles=toggles, booked=booked, edge=edge):
                pj, ns = info.units["energy"], lib.conv.time
                if booked == "arc":
                    return [row(b.name, f"hidden_power {t.table}", pt["value"] / pj, 0.0, pin=t.pin, when=t.when,
                                index_1=pt[lr.SLEW] / ns, note="the rise moves the output: booked on its arc, 0")]
                energies = [m[tg].windows[edge].energy for tg in toggles]
                note = (f"mean of {len(toggles)} states" if len(toggles) > 1 else "one state") + \
                    (", the clock edges without a capture" if booked else "") + \
                    (": " + ", ".join(f"{e / pj:.4g}" for e in energies) if len(toggles) > 1 else "")
                settle = max(m[tg].windows[edge].settle for tg in toggles)
                return [row(b.name, f"hidden_power {t.table}", pt["value"] / pj, float(np.mean(energies)) / pj,
                            pin=t.pin, when=t.when, index_1=pt[lr.SLEW] / ns, deck=m[toggles[0]].deck,
                            note=f"{note}; settled {settle / ns:.3g} ns after the ramp's start")]
            out.append(Request(toggles, make, where(t, pt)))
    return out


def capacitance_requests(lib: Library, b: Behaviour) -> list[Request]:
    info = lib.cells[b.name]
    out = []
    for pin in info.inputs:
        written = {t.table: float(t.values) for t in info.tables if t.pin == pin and t.table in lr.PIN_SCALARS}
        if not written:
            continue
        # As the header states it: in the pin's first measured arc (its plainest state), else its
        # plainest toggle that moves no output; at the middle slew of the written grid.
        first_rises, sit = True, None
        # The pin's first arc by the logic (outputs in order, rising first), not by the written tables.
        for output, way in ((o, w) for o in b.outputs for w in ("rise", "fall")):
            try:
                sit = arc_situations(b, output, pin, "", way)[0]
            except HapgemError:
                continue
            # The arc's own edge first (a clear pin's fall), then back: the pin's other edge.
            before = dict(sit.vector)[pin]
            first_rises = before == 0
            sit = _situation(b, dict(sit.vector), sit.iq, [(pin, 1 - before), (pin, before)], 0)
            break
        if sit is None:
            hidden = [s for s, h, _ in hidden_candidates(b, pin) if h]
            if not hidden:
                raise HapgemError(f"cell {b.name}: pin {pin} neither toggles unseen nor has an arc to measure it on")
            sit = hidden[0]
        axes = [t.axis(lr.SLEW) for t in info.tables if t.axis(lr.SLEW) and (t.pin == pin or t.related_pin == pin)]
        axis = sorted(axes[0]) if axes else [0.0]
        slew = axis[(len(axis) - 1) // 2] / lib.conv.time
        tg = sit.at(b, slew, _load_index(info))

        def make(m, pin=pin, written=written, tg=tg, first_rises=first_rises):
            rise, fall = (m[tg].windows[k] for k in ((0, 1) if first_rises else (1, 0)))
            values = {"rise_capacitance": rise.charge / lib.vdd, "fall_capacitance": fall.charge / lib.vdd}
            values["capacitance"] = 0.5 * (values["rise_capacitance"] + values["fall_capacitance"])
            ramp = {"rise_capacitance": rise.ramp_charge / lib.vdd, "fall_capacitance": fall.ramp_charge / lib.vdd}
            ramp["capacitance"] = 0.5 * (ramp["rise_capacitance"] + ramp["fall_capacitance"])
            cap = info.units["cap"]
            return [row(b.name, name, value / cap, values[name] / cap, pin=pin, index_1=tg.slew, deck=m[tg].deck,
                        note=f"settled input charge; during the ramp only {ramp[name] / cap:.6g}")
                    for name, value in written.items()]
        out.append(Request([tg], make, f"capacitance of {b.name} {pin}"))
    return out
