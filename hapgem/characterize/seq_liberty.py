"""Liberty groups of a sequential cell from its measured tables (template hapgem/liberty/templates/seq_cell.lib.j2).

ff / latch groups and the clock gate's statetable come from the spec; every number from our runs.
The library header is the engine's (hapgem.liberty_write.header_context), so merge takes these
cells with the combinational ones.
"""
from __future__ import annotations

import itertools
from pathlib import Path

import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.liberty import write as lw
from hapgem.characterize.sequential import SeqPlan, tables

CONSTRAINT_AXES = ["related_pin_transition", "constrained_pin_transition"]
MPW_AXES = ["related_pin_transition"]


def _constraint_table(df: pd.DataFrame, mpw: bool) -> dict:
    if mpw:   # one axis: the pulsed pin's own transition
        df = df.assign(i=df.j, index_1=df.index_2)
        t = lw._grid(df, "hapgem_mpw", one_d=True)
        t["variables"] = MPW_AXES
    else:
        t = lw._grid(df, "hapgem_constraint")
        t["variables"] = CONSTRAINT_AXES
    return t


def _pin_cap(w: pd.DataFrame, pin: str) -> tuple[float, float]:
    """Input charge over the supply, per edge, at the middle slew and the smallest load: from a
    switching arc of the pin where it has that edge, else from its first hidden-power toggle."""
    out = []
    for kind in ("pin_charge_rise", "pin_charge_fall"):
        mine = w[(w.related_pin == pin) & (w.table == kind)]
        sw = mine[~mine.label.str.startswith("hidden")]
        mine = sw if not sw.empty else mine
        if mine.empty:
            raise HapgemError(f"internal: no {kind} window for pin {pin}")
        mine = mine[(mine.deck == mine.deck.iloc[0]) & (mine.when == mine.when.iloc[0])]
        pick = mine[(mine.i == mine.i.max() // 2) & (mine.j == 0)]
        out.append(float(pick.value.iloc[0]))
    return out[0], out[1]


def statetable(spec, inputs) -> dict:
    """Clock gate: the latch follows enable|test while the clock is low, holds while it is high."""
    pins = [spec.clock, spec.enable] + ([spec.test] if spec.test else [])
    rows = []
    for bits in itertools.product((0, 1), repeat=len(pins) - 1):
        env = dict(zip(pins[1:], bits))
        v = spec.capture(env)
        rows.append(" ".join(["L"] + ["H" if b else "L" for b in bits]) + f" : - : {'H' if v else 'L'}")
    rows.append(" ".join(["H"] + ["-"] * (len(pins) - 1)) + " : - : N")
    return {"inputs": " ".join(pins), "internal": spec.internal_node, "rows": rows}


def cell_context(setup, plan: SeqPlan, measured: dict) -> tuple[dict, list]:
    kit, sub, spec = setup.kit, plan.subckt, plan.spec
    w, cons = measured["windows"], measured["constraints"]
    used = []
    clock_flags = {}
    if spec.kind == "clock_gate":
        clock_flags = {spec.clock: "clock_gate_clock_pin", spec.enable: "clock_gate_enable_pin"}
        if spec.test:
            clock_flags[spec.test] = "clock_gate_test_pin"
    inputs = []
    for pin in sub.inputs:
        attrs = []
        if pin == spec.clock:
            attrs.append(("clock", "true"))
        if pin in clock_flags:
            attrs.append((clock_flags[pin], "true"))
        if pin in spec.nextstate_type:
            attrs.append(("nextstate_type", spec.nextstate_type[pin]))
        rise, fall = _pin_cap(w, pin)
        hidden = []
        h = w[(w.label == f"hidden:{pin}") & w.table.str.endswith("_power")]
        for when, g in h.groupby("when", sort=False):
            r = lw._grid(g[g.table == "rise_power"], "hapgem_passive", one_d=True)
            f = lw._grid(g[g.table == "fall_power"], "hapgem_passive", one_d=True)
            used += [r, f]
            hidden.append({"when": when, "rise": r, "fall": f})
        timing = []
        mine = cons[cons.pin == pin] if not cons.empty else cons
        for (ttype, related), g in (mine.groupby(["timing_type", "related_pin"], sort=False) if not mine.empty else []):
            tabs = []
            for kind in ("rise_constraint", "fall_constraint"):
                d = g[g.table == kind]
                if not d.empty:
                    t = _constraint_table(d, ttype == "min_pulse_width")
                    used.append(t)
                    tabs.append((kind, t))
            timing.append({"related_pin": related, "timing_type": ttype, "tables": tabs})
        inputs.append({"name": pin, "attrs": attrs, "rise_capacitance": rise, "fall_capacitance": fall,
                       "capacitance": (rise + fall) / 2,
                       "max_transition": plan.grids.max_transition.get(pin, max(plan.grids.delay_slew)),
                       "hidden": hidden, "timing": timing})
    outputs = []
    for out in sub.outputs:
        timing, power = [], []
        for arc in plan.arcs:
            if out not in arc.timing_type:
                continue
            d = w[(w.label == arc.label) & (w.pin == out)]
            tabs = []
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if not d[d.table == kind].empty:
                    tabs.append((kind, lw._grid(d[d.table == kind], "hapgem_delay")))
            used += [t for _, t in tabs]
            timing.append({"related_pin": arc.related_pin, "timing_type": arc.timing_type[out],
                           "timing_sense": arc.timing_sense[out], "tables": tabs})
            pw = {}
            for kind in ("rise_power", "fall_power"):
                if not d[d.table == kind].empty:
                    pw[kind] = lw._grid(d[d.table == kind], "hapgem_power")
                    used.append(pw[kind])
            power.append({"related_pin": arc.related_pin, "tables": list(pw.items())})
        func = spec.outputs[out].text
        attrs = [("state_function", func), ("clock_gate_out_pin", "true")] if spec.kind == "clock_gate" \
            else [("function", func)]
        outputs.append({"name": out, "attrs": attrs, "max_capacitance": plan.grids.max_capacitance[out],
                        "max_transition": plan.grids.max_transition.get(out, max(plan.grids.delay_slew)),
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
    leak = measured["leakage"]
    cell = {"name": plan.cell, "area": kit.area(plan.cell), "leakage": leak,
            "cell_leakage_power": float(np.mean([v for _, v in leak])),
            "pg_pins": list(kit.pg_pins.items()), "power_pin": kit.pg_pin("primary_power"),
            "ground_pin": kit.pg_pin("primary_ground"),
            "clock_gating_integrated_cell": spec.integrated, "seq": seq,
            "statetable": statetable(spec, sub.inputs) if spec.kind == "clock_gate" else None,
            "inputs": inputs, "outputs": outputs}
    return cell, used


SAMPLE_SUFFIX = "__ci_sample"


def write_cell(path: Path, setup, plan: SeqPlan, runs, grid_note: str, sample: bool = False) -> dict:
    """sample: the CI sample's library gets its own name, never to be taken for the real one."""
    measured = tables(setup, plan, runs)
    cell, used = cell_context(setup, plan, measured)
    cells = lw.LIBERTY.get_template("seq_cell.lib.j2").render(c=cell)
    header = lw.header_context(setup, used, grid_note)
    if sample:
        header["name"] += SAMPLE_SUFFIX
    text = lw.LIBERTY.get_template("library.lib.j2").render(cells=cells, **header)
    lw.atomic_write(path, lw.indent(text))
    return measured
