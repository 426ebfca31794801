"""leakage_power per `when` and cell_leakage_power: the cell brought into the state a `when` names (a
gate: its inputs; a sequential cell: its spec's preconditioning to the inputs and the state of the
outputs named), held still, and every source's current read after each of READS. The value is the
power every source delivers into the cell (-V x I summed: the powered pg_pins, and inputs held high
through their gate current; grounded sources deliver none) at the last read, which must lie within
SETTLED of the one before (else an error: not settled); the 1 ms value is noted beside. gmin as the
written header states. cell_leakage_power: the mean of the states, compared only where every
written state was simulated.

Why not 1 ms: at 1 V a flop's held state is still settling then (sky130 dfxtp_1 CLK&!D&!Q at
sensor-sleep: 113.2 pW at 1 ms, 102.2 at 3, 99.7 at 10, 99.2 at 30 and 99.1 pW at 100 ms; the VPB
current, a junction of a node discharging through leakage, falls from 12 to 3 fA).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.checks.independent import decks
from hapgem.checks.independent.arcs import Request
from hapgem.checks.independent.library import Behaviour, Library, row

READS = (1e-3, 3e-3, 10e-3, 30e-3)   # s after the preconditioning: when the currents are read
SETTLED = 0.01              # the last read within this share of the one before
# ngspice's abstol (default 1 pA, the size of the currents read here) lowered so that the held
# currents are resolved: sky130 inv_1 !A at 1.8 V draws 0.1138265 pA from VPWR at 1e-15 and 1e-16 A,
# 0.1138221 pA at 1e-17; at 1e-18 the transient stops at its first point ("timestep too small").
ABSTOL = 1e-16
PREP_HOLD = 1e-9            # s each preconditioning vector is held (x the slew scale)
PREP_RAMP = 1e-10           # s, the preconditioning ramps (x the slew scale)
STEPS = 300                 # the hold's time-step cap: its length / STEPS
# The transient runs this share past the last read: a read within the last time step moved (sky130
# inv_1 A at 1 V: VPB 0.8812 fA at the very end against 0.8431 fA at 1, 3 and 10 ms).
BEYOND = 0.2
RAIL_SHARE = 0.1            # a held output within this share of the supply of its rail


def state(b: Behaviour, when: str) -> tuple[dict, int | None]:
    """The input vector and the state (a sequential cell's IQ, from the outputs named) of a `when`."""
    named = logic.when_state(when)
    vector = {p: named[p] for p in b.inputs if p in named}
    if set(vector) != set(b.inputs):
        raise HapgemError(f"cell {b.name}: leakage when \"{when}\" does not name every input")
    if b.model is None:
        return vector, None
    for iq in (0, 1):
        if b.prepare(vector, iq) is not None and all(b.outputs_of(vector, iq)[o] == v for o, v in named.items()
                                                     if o in b.outputs):
            return vector, iq
    raise HapgemError(f"cell {b.name}: the logic cannot hold the state \"{when}\"")


def measure(lib: Library, b: Behaviour, when: str, work: Path) -> tuple[float, str, str, float]:
    """(W the sources deliver in the held state, deck path, a note, CPU s)."""
    kit, corner, v = lib.kit, lib.corner, lib.vdd
    vector, iq = state(b, when)
    prep = b.prepare(vector, iq)
    scale = lib.slew_scale
    line = decks.prepared(v, prep, PREP_HOLD * scale, PREP_RAMP * scale, PREP_HOLD * scale, PREP_HOLD * scale)
    reads = [line.t + r for r in READS]
    sources = [(f"VPG_{p}", p) for p in kit.pg_pins] + [(f"VIN_{p}", p) for p in b.inputs]
    label = "_".join(f"{p}{v}" for p, v in logic.when_state(when).items())
    deck = decks.render(kit, corner, b.name, f"leakage_{label}", "hold.sp.j2", work,
                        title=f"{b.name} leakage_power when {when}", reads=[f"{t:.12g}" for t in reads],
                        gmin=f"{lib.gmin:g}", abstol=ABSTOL, subckt_text=b.sub.text, pins=b.sub.pins,
                        supplies=kit.supplies(corner), inputs=[(p, line.pwl(p)) for p in b.inputs],
                        sources=sources, outputs=b.outputs, tstep=f"{PREP_RAMP * scale / 10:.6g}",
                        tstop=f"{line.t + READS[-1] * (1 + BEYOND):.12g}", tmax=f"{READS[-1] / STEPS:.6g}")
    result = decks.run(deck)
    levels = {**{p: kit.pg_voltage(p, corner) for p in kit.pg_pins}, **{p: v * vector[p] for p in b.inputs}}
    for o, want in b.outputs_of(vector, iq).items():
        got = result.meas.get(f"v_{o.lower()}")
        if got is None or abs(got - v * want) > RAIL_SHARE * v:
            raise HapgemError(f"leakage when \"{when}\": {o} held at {got} V, the logic says {v * want:g} V ({deck.where})")
    power = []
    for k in range(len(READS)):
        total = 0.0
        for src, pin in sources:
            current = result.meas.get(f"i{k}_{src.lower()}")
            if current is None:
                raise HapgemError(f"leakage when \"{when}\": no current of {src} ({deck.where})")
            total -= levels[pin] * current
        power.append(total)
    if power[-1] <= 0:
        raise HapgemError(f"leakage when \"{when}\": the sources deliver {power[-1]:.3e} W; a held cell dissipates "
                          f"a positive power ({deck.where})")
    if abs(power[-1] - power[-2]) > SETTLED * power[-1]:
        raise HapgemError(f"leakage when \"{when}\" has not settled: {power[-2]:.4g} W at {READS[-2] * 1e3:g} ms, "
                          f"{power[-1]:.4g} W at {READS[-1] * 1e3:g} ms ({deck.where})")
    unit = lib.conv.leakage
    note = "held " + ", ".join(f"{r * 1e3:g} ms: {p / unit:.5g}" for r, p in zip(READS, power))
    return power[-1], str(deck.path), note, result.cpu


def requests(lib: Library, b: Behaviour, whens: int | None = None) -> list[Request]:
    """One request per written leakage state (`whens`: only that many, spread over them; then no
    cell_leakage_power), and cell_leakage_power where every state is simulated."""
    info = lib.cells[b.name]
    states = [t for t in info.tables if t.table == "leakage_power"]
    unit = info.units["leakage"]
    if whens is not None and whens < len(states):
        keep = sorted({round(k * (len(states) - 1) / max(whens - 1, 1)) for k in range(whens)})
        states = [states[k] for k in keep]
        total = None
    else:
        total = next((t for t in info.tables if t.table == "cell_leakage_power"), None)
    out = [Request([("leakage", t.when)], lambda m, t=t: [row(b.name, "leakage_power", float(t.values) / unit,
                                                               m[("leakage", t.when)][0] / unit, when=t.when,
                                                               deck=m[("leakage", t.when)][1],
                                                               note=m[("leakage", t.when)][2])],
                   f"leakage_power of {b.name} when {t.when}")
           for t in states]
    if total is not None and states:
        keys = [("leakage", t.when) for t in states]
        out.append(Request(keys, lambda m: [row(b.name, "cell_leakage_power", float(total.values) / unit,
                                                float(np.mean([m[k][0] for k in keys])) / unit,
                                                note=f"mean of {len(keys)} states")],
                           f"cell_leakage_power of {b.name}"))
    return out
