"""Liberty groups from the measurement table, rendered with the jinja2 templates in hapgem/liberty/templates/.

Every file is written to a temporary name and renamed, so nothing half-written is ever left.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import jinja2
import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.cells import logic


def _num(x) -> str:
    return f"{float(x):.6g}"


LIBERTY = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).resolve().parent / "templates"), trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
LIBERTY.filters["num"] = _num


def indent(text: str) -> str:
    """Re-indent rendered Liberty by brace depth and drop blank lines (templates stay readable)."""
    out, depth, in_comment = [], 0, False
    for raw in text.splitlines():
        line = raw.strip()
        if in_comment or line.startswith("/*"):
            in_comment = "*/" not in line
            out.append(raw.rstrip())
            continue
        if not line:
            continue
        if line.startswith("}"):
            depth -= 1
        extra = 1 if line.startswith('"') or line.startswith(");") else 0
        out.append("  " * (depth + extra) + line)
        depth += line.count("{") - line.count("}") + (1 if line.startswith("}") else 0)
    return "\n".join(out) + "\n"


def atomic_write(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    tmp.write_text(text)
    tmp.replace(path)


def library_name(kit, corner) -> str:
    return f"{kit.library}__hapgem_{operating_condition_name(corner)}"


def operating_condition_name(corner) -> str:
    v = f"{corner.voltage:.2f}".replace(".", "v")
    t = f"{int(round(corner.temperature)):03d}C".replace("-", "n")
    return f"{corner.section}_{t}_{v}"


# --- tables -------------------------------------------------------------------------------------

def _grid(df: pd.DataFrame, template: str, one_d: bool = False) -> dict:
    """A table group's index_1/index_2/values from rows with columns i, j, index_1, index_2, value."""
    if df.empty:
        raise HapgemError("internal: empty table")
    idx1 = df.groupby("i").index_1.first().sort_index().to_numpy()
    if one_d:
        vals = df.sort_values("i").value.to_numpy()
        return {"template": f"{template}_{len(idx1)}", "index_1": idx1.tolist(), "index_2": None,
                "rows": vals.tolist()}
    idx2 = df.groupby("j").index_2.first().sort_index().to_numpy()
    vals = df.pivot_table(index="i", columns="j", values="value", aggfunc="first").sort_index()
    vals = vals[sorted(vals.columns)].to_numpy()
    if np.isnan(vals).any():
        raise HapgemError("internal: a table has a missing point")
    return {"template": f"{template}_{len(idx1)}x{len(idx2)}", "index_1": idx1.tolist(),
            "index_2": idx2.tolist(), "rows": vals.tolist()}


def _templates(tables) -> list[dict]:
    """lu_table_template / power_lut_template groups for the shapes used."""
    seen = {}
    for t in tables:
        name = t["template"]
        if name in seen:
            continue
        n = [int(x) for x in re.findall(r"\d+", name.rsplit("_", 1)[-1])]
        if "variables" in t:   # a table that names its own axes (sequential constraints)
            seen[name] = {"group": "lu_table_template", "name": name, "variables": list(t["variables"])}
        elif name.startswith("hapgem_delay"):
            seen[name] = {"group": "lu_table_template", "name": name,
                          "variables": ["input_net_transition", "total_output_net_capacitance"]}
        elif name.startswith("hapgem_power"):
            seen[name] = {"group": "power_lut_template", "name": name,
                          "variables": ["input_transition_time", "total_output_net_capacitance"]}
        else:
            seen[name] = {"group": "power_lut_template", "name": name, "variables": ["input_transition_time"]}
        seen[name]["indices"] = [[str(k + 1) for k in range(m)] for m in n]
    return list(seen.values())


def cell_context(setup, plan, table: pd.DataFrame) -> tuple[dict, list]:
    kit, sub = setup.kit, plan.subckt
    used = []
    power_pin, ground_pin = kit.pg_pin("primary_power"), kit.pg_pin("primary_ground")
    inputs = []
    for pin in sub.inputs:
        mine = table[(table.related_pin == pin)]
        # Pin capacitance: input charge over the window at the middle slew and the smallest load,
        # taken on the worst (default) arc of that pin if it has one.
        arcs = mine[mine.table.str.startswith("pin_charge")]
        sw = arcs[~arcs.arc.str.startswith("hidden")]
        arcs = sw if not sw.empty else arcs
        arc = arcs.arc.iloc[0]
        pick = arcs[(arcs.arc == arc) & (arcs.i == arcs.i.max() // 2) & (arcs.j == 0)]
        rise = float(pick[pick.table == "pin_charge_rise"].value.iloc[0])
        fall = float(pick[pick.table == "pin_charge_fall"].value.iloc[0])
        hidden = []
        for arc_name, h in mine[mine.arc.str.startswith("hidden")].groupby("arc", sort=True):
            r = _grid(h[h.table == "rise_power"], "hapgem_passive", one_d=True)
            f = _grid(h[h.table == "fall_power"], "hapgem_passive", one_d=True)
            used += [r, f]
            hidden.append({"when": h.when.iloc[0], "rise": r, "fall": f})
        inputs.append({"name": pin, "rise_capacitance": rise, "fall_capacitance": fall,
                       "capacitance": (rise + fall) / 2, "max_transition": plan.grids.max_transition.get(pin, max(plan.grids.delay_slew)),
                       "hidden": hidden})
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
                d = mine[mine.arc == a.tag]
                tabs = [(kind, _grid(d[d.table == kind], "hapgem_delay"))
                        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
                used += [t for _, t in tabs]
                timing.append({"related_pin": pin, "tables": tabs,
                               "timing_sense": sense_all if k == 0 else dict(a.senses)[out],
                               "when": None if k == 0 else logic.when_string(a.side_dict),
                               "sdf_cond": None if k == 0 else logic.sdf_cond_string(a.side_dict)})
                r = _grid(d[d.table == "rise_power"], "hapgem_power")
                f = _grid(d[d.table == "fall_power"], "hapgem_power")
                used += [r, f]
                power.append({"related_pin": pin, "rise": r, "fall": f,
                              "when": logic.when_string(a.side_dict) if len(arcs) > 1 else None})
        outputs.append({"name": out, "function": logic.function_string(sub.inputs, plan.truth[out]),
                        "max_capacitance": plan.grids.max_capacitance[out],
                        "max_transition": plan.grids.max_transition.get(out, max(plan.grids.delay_slew)),
                        "timing": timing, "internal_power": power})
    leak = plan.leakage
    cell = {"name": plan.cell, "area": kit.area(plan.cell), "leakage": leak,
            "cell_leakage_power": float(np.mean([v for _, v in leak])),
            "pg_pins": list(kit.pg_pins.items()), "power_pin": power_pin, "ground_pin": ground_pin,
            "inputs": inputs, "outputs": outputs}
    return cell, used


def header_context(setup, templates, grid_note: str, notes=()) -> dict:
    from hapgem.sim.constraint import criterion_note
    kit, corner = setup.kit, setup.corner
    # The constraint criterion is a library-wide statement: every file carries it, so that
    # sequential and combinational per-cell files merge under one header.
    return {"name": library_name(kit, corner), "kit": kit, "corner": corner, "conv": setup.conv,
            "shipped_name": kit.shipped_liberty(corner).name, "grid_note": grid_note,
            "share": setup.load_share, "notes": [*notes, criterion_note(setup)],
            "opc": operating_condition_name(corner),
            "default_max_transition": max(setup_max_transitions(templates)),
            "voltage_map": [(p, kit.pg_voltage(p, corner)) for p in kit.pg_pins],
            "templates": _templates(templates)}


def setup_max_transitions(tables):
    return [float(np.max(t["index_1"])) for t in tables]


def write_cell(path: Path, setup, plan, table: pd.DataFrame, grid_note: str) -> None:
    cell, used = cell_context(setup, plan, table)
    cells = LIBERTY.get_template("cell.lib.j2").render(c=cell)
    text = LIBERTY.get_template("library.lib.j2").render(cells=cells, **header_context(setup, used, grid_note))
    atomic_write(path, indent(text))
