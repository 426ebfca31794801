"""The functional transient: a sequential cell's netlist held to its spec before characterisation.

A fixed pseudo-random vector sequence (seeded by the cell name) walks the cell through its clock
phases: data changes while the clock is open and while it is closed, asynchronous pins asserted and
released one at a time. The sequence is extended until every input has toggled and every output has
taken both values. One ngspice transient runs it; every output at every step end must match the
spec's model within 2% of the supply, or the spec does not describe the netlist: an error.
"""
from __future__ import annotations

import hashlib

import numpy as np

from hapgem import HapgemError
from hapgem.cells.spec import Model
from hapgem.sim import spice, stimulus
from hapgem.sim.measure import Setup

# Fixed step for the check only (not a measurement): a functional answer needs no 2 ps step.
CHECK_TMAX = 20e-12


def functional_vectors(model: Model, cycles: int = 10) -> list[dict]:
    spec = model.spec
    seed = int(hashlib.sha256(spec.cell.encode()).hexdigest()[:8], 16)
    rng = np.random.default_rng(seed)
    data, asyn = model.data_pins(), spec.async_pins
    closed = 1 - spec.open_level
    for extra in range(0, 40, 5):
        v = model.rest()
        vectors = [v]
        for _ in range(cycles + extra):
            for level in (spec.open_level, closed):
                v = dict(v)
                for p in data:
                    if rng.random() < 0.5:
                        v[p] ^= 1
                # One asynchronous pin at a time: releasing clear and preset together is a race.
                if asyn and rng.random() < 0.3:
                    p = asyn[rng.integers(len(asyn))]
                    v[p] ^= 1
                vectors.append(v)
                v = {**v, spec.clock: 1 - level}
                vectors.append(v)
        if _covered(model, vectors):
            return vectors
    raise HapgemError(f"{spec.cell}: no functional sequence toggles every input and output")


def _covered(model: Model, vectors) -> bool:
    toggled = {p for a, b in zip(vectors, vectors[1:]) for p in stimulus.changed(a, b)}
    if set(model.inputs) - toggled:
        return False
    seen = {o: set() for o in model.spec.outputs}
    for _, outs in model.run(vectors):
        for o, val in outs.items():
            seen[o].add(val)
    return all({0, 1} <= s for s in seen.values())


def functional_deck(setup: Setup, sub, model: Model, loads: dict, slew: float):
    vectors = functional_vectors(model)
    steps = stimulus.steps_from(vectors, slew)
    pt = stimulus.sequence_point(setup, model, steps, loads, "0",
                                 note=f"{len(vectors) - 1} functional steps")
    pt["tmax"] = CHECK_TMAX * setup.slew_scale * stimulus.TMAX_DETUNE
    deck = render(setup, sub, model, [pt], "functional")
    return deck, pt


def render(setup: Setup, sub, model: Model, points, arc: str, options: str = "") -> spice.Deck:
    """A seq_tran deck (every sequential transient but the bisections uses it)."""
    return spice.render(setup.kit, setup.corner, sub.cell, arc, "seq_tran.sp.j2",
                        title=f"{sub.cell} {arc}", subckt_text=sub.text, pins=sub.pins,
                        supplies=setup.kit.supplies(setup.corner), inputs=model.inputs,
                        outputs=list(model.spec.outputs), points=points, options=options)


def check(setup: Setup, sub, model: Model, loads: dict, slew: float, use_cache: bool) -> spice.Run:
    deck, pt = functional_deck(setup, sub, model, loads, slew)
    run = spice.run(deck, use_cache)
    where = (f"cell {sub.cell}: the netlist does not behave as its spec {model.spec.path} says "
             f"({setup.kit.name}/{setup.corner.name}, deck {deck.path})")
    stimulus.check_point(setup, run.points["0"], pt, where)
    return run
