"""Vector sequences for sequential cells: PWL sources, measurement windows and their reduction.

A sequential measurement is a sequence of input vectors (hapgem.cells.spec.Model.prepare gives the
preconditioning ones). Each vector after the first is a step: the pins that change ramp (linear,
0-100% of the supply) at the step's start, then the step settles. Every step ends with a check of
every output against the model (2% of the supply), so an unsettled or wrong state is an error, never
a table. A measured step has exactly one changing pin (the related pin); its window, from the start
of its ramp to the start of the next step, is measured as the combinational arc decks are (delay,
transition, supply charge, settled supply current, input charge; hapgem.sim.measure, whose
window_energy and load_energy turn the charges into Liberty energies here too).
"""
from __future__ import annotations

from dataclasses import replace

import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.cells.seqarcs import Step
from hapgem.sim import measure
from hapgem.sim.measure import Setup

# Preconditioning steps settle this long (x the operating condition's slew scale): enough for a
# clock-to-output edge at the small preconditioning load, and checked at every step end.
PREP_SETTLE = 0.5e-9
# The last preconditioning step before a measured toggle or a constraint's two edges settles this
# long (x the slew scale): the internal nodes it moves must be still when the measurement starts,
# which the outputs' check cannot see. The independent check of issue 21 found sky130 dfxtp_1's
# hold_rising rise_constraint at sensor-sleep -112 ps after 0.5 ns (x 8.70) of settling after the
# clock's fall that loads the master, -151 ps after 0.6, 1.2 and 2.4 ns alike (+187 ps after 0.4 ns),
# -27.6 against -31.7 ps at signoff-check, and the de-embedded Q fall_power 3.1% / 6.4% high.
LAST_PREP_SETTLE = 1.2e-9
# The time-step cap is set a little off the engine's (round) value. With every breakpoint on round
# decimals, steps of exactly 2 ps landed 2.5e-24 s short of the final time and ngspice 45 stopped
# with "timestep too small" (sky130 dfxtp_1 hold_rising D fall, point 1_2, tstop 18.6 ns); a cap
# of 0.9973 x 2 ps ran the same deck through.
TMAX_DETUNE = 0.9973


def tmax(setup: Setup, ramp: float) -> float:
    return setup.tmax(ramp) * TMAX_DETUNE


def steps_from(vectors: list[dict], slew: float) -> list[Step]:
    """Unmeasured steps from plain vectors (the first is the DC starting point)."""
    return [Step(v, slew) for v in vectors]


def changed(a: dict, b: dict) -> list[str]:
    return [p for p in b if a.get(p) != b[p]]


def timeline(setup: Setup, steps: list[Step]):
    """Start of each step's ramp, its ramp time and its end (s). Step 0 is the DC point at t=0."""
    out, t = [(0.0, 0.0, measure.T_START)], measure.T_START
    for k in range(1, len(steps)):
        st, prev = steps[k], steps[k - 1]
        pins = changed(prev.vector, st.vector)
        ramp = max([setup.ramp(st.slew, "rise" if st.vector[p] else "fall") for p in pins] or [0.0])
        settle = st.settle if st.settle is not None else \
            (LAST_PREP_SETTLE if st.last_prep else PREP_SETTLE) * setup.slew_scale * setup.prep_stretch
        out.append((t, ramp, t + ramp + settle))
        t += ramp + settle
    return out


def pwl_points(setup: Setup, steps: list[Step], pin: str, times) -> list[tuple[float, float]]:
    v = setup.vdd
    pts = [(0.0, v * steps[0].vector[pin])]
    for k in range(1, len(steps)):
        a, b = steps[k - 1].vector[pin], steps[k].vector[pin]
        if a != b:
            start = times[k][0]
            ramp = setup.ramp(steps[k].slew, "rise" if b else "fall")
            pts += [(start, v * a), (start + ramp, v * b)]
    return pts


def pwl_text(pts) -> str:
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in pts)


def expected(model, steps: list[Step]):
    return model.run([s.vector for s in steps])


def sequence_point(setup: Setup, model, steps: list[Step], loads: dict, pid: str,
                   output_settle: float | None = None, **meta) -> dict:
    """One transient: PWL text per input, loads, and the `meas` lines of every window.

    output_settle: how long an unmeasured step that moves an output settles (an output edge into
    a large load takes as long as a measured one); None: the preconditioning default."""
    states = expected(model, steps)
    if output_settle is not None:
        steps = [replace(st, settle=output_settle)
                 if k and st.settle is None and states[k][1] != states[k - 1][1] else st
                 for k, st in enumerate(steps)]
    times = timeline(setup, steps)
    inputs = model.inputs
    outputs = list(model.spec.outputs)
    windows, checks = [], []
    tstop = times[-1][2]
    ramps = []
    for k in range(1, len(steps)):
        ws, ramp, we = times[k]
        st = steps[k]
        items = []
        exp_out = states[k][1]
        if st.measure:
            pins = changed(steps[k - 1].vector, st.vector)
            if len(pins) != 1:
                raise HapgemError(f"internal: a measured step must change one pin, changes {pins}")
            pin = pins[0]
            in_edge = "rise" if st.vector[pin] else "fall"
            before = states[k - 1][1]
            switching = []
            for o in outputs:
                if None in (before[o], exp_out[o]):
                    raise HapgemError(f"internal: output {o} unknown in a measured window of {model.spec.cell}")
                if before[o] != exp_out[o]:
                    switching.append((o, "rise" if exp_out[o] else "fall"))
                    items += measure.edge_meas(setup, pin, o, k, in_edge, switching[-1][1], ws)
            items += measure.window_meas(setup, pin, outputs, k, ws, we, ramp)
            ramps.append(ramp)
            windows.append({"w": k, "pin": pin, "in_edge": in_edge, "ws": ws, "we": we, "ramp": ramp,
                            "switching": switching, "arc": st.label, "when": st.when,
                            "slew": st.slew})
        else:
            for o in outputs:
                vf = f"v_{o}_{k}".lower()
                items.append((vf, f"{vf} find v({o}) at={we - 1e-12:.9g}"))
        checks.append({"w": k, "expected": exp_out,
                       "names": [n for n, _ in items], "meas": [m for _, m in items]})
    ramp_min = min(ramps) if ramps else min(r for _, r, _ in times[1:] if r > 0)
    return {
        "id": pid, "tstop": tstop,
        "pwl": [(p, pwl_text(pwl_points(setup, steps, p, times))) for p in inputs],
        "loads": [(o, loads[o]) for o in outputs],
        # tstep no larger than tmax (ngspice 45 stops with "timestep too small" otherwise).
        "tstep": min(max(ramp_min / 50, 0.2e-12), tmax(setup, ramp_min)), "tmax": tmax(setup, ramp_min),
        "meas": [m for c in checks for m in c["meas"]],
        "names": [n for c in checks for n in c["names"]],
        "windows": windows, "checks": checks, **meta,
    }


def check_point(setup: Setup, res: dict, pt: dict, where: str) -> None:
    """Every output at every step end where the model knows it, within 2% of the supply."""
    v = setup.vdd
    for c in pt["checks"]:
        for o, want in c["expected"].items():
            if want is None:
                continue
            got = res[f"v_{o}_{c['w']}".lower()]
            if abs(got - want * v) > 0.02 * v:
                raise HapgemError(f"output {o} is {got:.4g} V after step {c['w']}, the spec says "
                                  f"{want * v:.4g} V, at point {pt['id']}; {where}")


def reduce_windows(setup: Setup, cell: str, res: dict, pt: dict, where: str) -> list[dict]:
    """Rows of Liberty quantities from the measured windows of one checked point."""
    c, v = setup.conv, setup.vdd
    check_point(setup, res, pt, where)
    rows = []
    loads = dict(pt["loads"])
    for win in pt["windows"]:
        w, pin, in_edge = win["w"], win["pin"], win["in_edge"]
        base = {"cell": cell, "related_pin": pin, "arc": win["arc"], "when": win["when"],
                "i": pt.get("i", 0), "j": pt.get("j", 0), "index_1": win["slew"]}
        # The engine's energy convention (the library header states it), read the engine's way.
        energy = measure.settled_energy(setup, res, w, win["ws"], win["we"], win["switching"], loads)
        load = measure.load_energy(measure.DEFAULT_ENERGY, win["switching"], loads, v)
        measure.check_settled(setup, res, w, win["ws"], win["we"], win["ramp"], win["switching"], loads,
                              energy, energy - load, f"point {pt['id']} ({win['arc']}); {where}")
        rows.append({**base, "pin": pin, "table": f"pin_charge_{in_edge}", "index_2": np.nan,
                     "value": measure.pin_charge(res, w) / v / c.cap})
        if not win["switching"]:
            rows.append({**base, "pin": pin, "table": f"{in_edge}_power", "index_2": np.nan,
                         "value": energy / c.energy})
            continue
        internal = (energy - load) / len(win["switching"])
        for o, edge in win["switching"]:
            out = {**base, "pin": o, "index_2": loads[o] / c.cap}
            rows.append({**out, "table": f"cell_{edge}", "value": res[f"d_{o}_{w}".lower()] / c.time})
            rows.append({**out, "table": f"{edge}_transition",
                         "value": res[f"t_{o}_{w}".lower()] / c.slew_derate_from_library / c.time})
            rows.append({**out, "table": f"{edge}_power", "value": internal / c.energy})
    return rows


def reduce_run(setup: Setup, cell: str, run_points: dict, points: list, where: str) -> pd.DataFrame:
    rows = []
    for pt in points:
        rows += reduce_windows(setup, cell, run_points[pt["id"]], pt, where)
    return pd.DataFrame(rows)
