"""Hidden-power study (reports/hidden_power_study.md): every hidden toggle's energy per edge under
four readings of the supplies, beside the kit's table for the same pin and state.

    python reports/studies/hidden_power_study.py OUT.csv KIT CELL ...   [NETLIST=file: another netlist]

Sequential cells on the CI sample (first hidden-power slew). Matching as `hapgem compare` does: the
kit's group of the same state set, or its only group where that has no `when`."""
import os
import sys

import pandas as pd
from leakage_study import study_setup   # this folder

from hapgem.cells import logic
from hapgem.cells.spec import has_spec
from hapgem.characterize import combinational, sequential
from hapgem.characterize import pipeline as ch
from hapgem.checks import compare
from hapgem.sim import measure

READINGS = {"both": measure.EnergyMethod(supplies="mean"), "power": measure.EnergyMethod(supplies="power"),
            "ground": measure.EnergyMethod(supplies="ground"), "weighted": measure.EnergyMethod()}  # weighted: as the kit books it (issue 19)


def shipped_value(info, pin, when, table, slew):
    groups = [t for t in info.tables if t.pin == pin and t.table == table and not t.related_pin]
    same = [t for t in groups if compare.when_states(t.when, info) == compare.when_states(when, info)]
    if not same and len(groups) == 1 and not groups[0].when:
        same = groups
    return same[0].at({"input_transition": slew}) if same else None


def main(out, kit_name, cells):
    kit, corner, lib, setup, shipped = study_setup(kit_name, cells)
    jobs = []   # (cell, deck, [(point, [(pin, when, edge, slew, window, start, end)])])
    for cell in cells:
        if has_spec(cell):
            plan = sequential.plan_cell(setup, lib, cell, 1.0, True, sample=1)
            for sd in (d for d in plan.decks if d.kind == "hidden"):
                jobs.append((cell, sd.deck, [(p, [(w["pin"], w["when"], w["in_edge"], w["slew"], w["w"], w["ws"],
                                                   w["we"]) for w in p["windows"]]) for p in sd.points]))
            continue
        for deck, pin, _, side, pts in combinational.plan_cell(setup, lib, cell, 1.0, True).decks:
            if deck.arc.startswith("hidden:"):
                when = logic.when_string(side)
                jobs.append((cell, deck, [(p, [(pin, when, "rise", p["slew"], 1, p["t1"], p["t2"]),
                                               (pin, when, "fall", p["slew"], 2, p["t2"], p["tstop"])]) for p in pts]))
    runs = ch.run_decks([j[1] for j in jobs], int(os.environ.get("JOBS", "3")), True)
    rows = []
    for (cell, _, points), run in zip(jobs, runs):
        for pt, windows in points:
            res = run.points[pt["id"]]
            for pin, when, edge, slew, w, ws, we in windows:
                row = {"kit": kit.name, "cell": cell, "pin": pin, "when": when, "table": f"{edge}_power",
                       "slew": slew, "cin": abs(res[f"qin_{w}"]) / setup.vdd,
                       "shipped": shipped_value(shipped[cell], pin, when, f"{edge}_power", slew * setup.conv.time)}
                row.update({k: measure.window_energy(setup, res, w, ws, we, m) for k, m in READINGS.items()})
                rows.append(row)
    pd.DataFrame(rows).to_csv(out, index=False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
