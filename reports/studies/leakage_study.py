"""Leakage study (reports/leakage_study.md): per state, the power of each set of sources at three
gmin values (and 27 C on the combinational cells), beside the kit's leakage_power of the same state.

    python reports/studies/leakage_study.py OUT.csv KIT CELL ...     [NETLIST=file: another netlist]

Combinational cells: the engine's DC deck; sequential cells: the engine's leakage transient (the CI
sample's grids; leakage does not depend on them). Every number from our ngspice runs; the kit's
tables are read for comparison only. Then summarise.py turns the CSVs into the report's tables."""
import os
import sys

import pandas as pd

from hapgem.cells import logic
from hapgem.cells.spec import has_spec
from hapgem.characterize import pipeline as ch
from hapgem.characterize import sequential
from hapgem.checks import compare
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import spice

GMINS = {"1e-12": 1e-12, "1e-15": 1e-15, "1e-18": 1e-18}


def study_setup(kit_name, cells):
    """(kit, corner, shipped library, Setup, shipped tables) at signoff-check; NETLIST=file swaps the netlist."""
    kit = load_kit(kit_name, os.environ.get("NETLIST"))
    corner = load_corner(kit, "signoff-check")
    lib = lr.read_library(kit.shipped_liberty(corner), sorted(set(cells) | {kit.reference_inverter}))
    return kit, corner, lib, ch.make_setup(kit, corner, lib), lr.read_tables(kit.shipped_liberty(corner), cells)


def main(out, kit_name, cells):
    kit, corner, lib, setup, shipped = study_setup(kit_name, cells)
    jobs = []   # (cell, variant, deck, [(point id, when, input levels)], current name prefix)
    for cell in cells:
        sub = kit.subckt(cell)
        if has_spec(cell):
            plan = sequential.plan_cell(setup, lib, cell, 1.0, True, sample=1)
            loads = sequential.loads_at(plan.grids, sub.outputs, 0, setup)
            for tag, g in GMINS.items():
                sd = sequential.leakage_deck(setup, sub, plan.model, loads, plan.grids.delay_slew[0], g)
                jobs.append((cell, tag, sd.deck, [(p["id"], p["when"], p["levels"]) for p in sd.points], "lk_"))
            continue
        states = logic.states(sub.inputs)
        for tag, g in [*GMINS.items(), ("1e-15 27C", 1e-15)]:
            deck = spice.render(kit, corner, cell, f"leakage_study_{tag}", "dc_states.sp.j2",
                                title=f"{cell} leakage study", subckt_text=sub.text, pins=sub.pins,
                                supplies=kit.supplies(corner), inputs=sub.inputs, outputs=sub.outputs,
                                gmin=g, states=[{"id": str(k), "levels": [(p, setup.vdd * b) for p, b in s.items()]}
                                                for k, s in enumerate(states)])
            if "27C" in tag:
                deck.text = deck.text.replace(f"temp={corner.temperature}", "temp=27.0")
            jobs.append((cell, tag, deck, [(str(k), logic.when_string(s), s) for k, s in enumerate(states)], "i_"))
    runs = ch.run_decks([j[2] for j in jobs], int(os.environ.get("JOBS", "3")), True)
    primary = kit.pg_pin("primary_power")
    rows = []
    for (cell, tag, _, states, prefix), run in zip(jobs, runs):
        info = shipped[cell]
        for pid, when, levels in states:
            res = run.points[pid]
            pg = {p: res[f"{prefix}{p}".lower()] for p in setup.powered_sources()}
            high = {p: 1 for p, b in levels.items() if b}
            inputs = {p: res[f"{prefix}in_{p}".lower()] for p in high}
            ref = [t for t in info.tables if t.table == "leakage_power"
                   and compare.when_states(t.when, info) == compare.when_states(when, info)]
            rows.append({"kit": kit.name, "cell": cell, "gmin": tag, "when": when,
                         "primary_power": -setup.vdd * pg[primary],
                         "pg_pins": setup.static_power(pg, {}, {}),
                         "pg_and_inputs": setup.static_power(pg, inputs, high),
                         "shipped": float(ref[0].values) if ref else None,
                         "cell_leakage_power_shipped": float(next(t.values for t in info.tables
                                                                  if t.table == "cell_leakage_power"))})
    pd.DataFrame(rows).to_csv(out, index=False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
