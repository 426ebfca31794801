"""The one Liberty writer: a cell group from the measurement table and a plain description of the
cell, in a library with its header, rendered with the jinja2 templates in hapgem/liberty/templates/.

It takes plain data only: the measurement table (one row per quantity, grid point and arc, with the
columns table, pin, related_pin, arc, when, i, j, index_1, index_2, value, in library units; leakage
rows carry table = leakage_power; constraint rows timing_type), and a description of the cell (dicts
and lists naming the Liberty groups, each table group pointing at its rows by column values). Gates
and sequential cells are written by the same code and the same template; what kind a cell is shows
only in what its description holds (an `ff`, `latch` or `statetable` group, constraint timing groups).

Every file is written to a temporary name and renamed, so nothing half-written is ever left.
"""
from __future__ import annotations

import json
import os
import re
import tempfile
from pathlib import Path

import jinja2
import numpy as np
import pandas as pd

from hapgem import HapgemError

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_AXES = ["related_pin_transition", "constrained_pin_transition"]
MPW_AXES = ["related_pin_transition"]
# The CI sample's library gets its own name, never to be taken for the real one.
SAMPLE_SUFFIX = "__ci_sample"


def _num(x) -> str:
    return f"{float(x):.6g}"


LIBERTY = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).resolve().parent / "templates"), trim_blocks=True,
    lstrip_blocks=True, keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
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
    """Write to a temporary name unique to this writer, then rename: a reader sees the old file or the
    new one, never half of one, and two writers of one path (two runs sharing a cache, or threads of
    one process) never take each other's temporary file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        os.fchmod(fd, 0o644)  # mkstemp's 0600 would hide a shared cache from the other engineers
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def library_name(kit, corner) -> str:
    """`<kit library>__hapgem_<operating condition>` (kit: library; corner: section, voltage, temperature)."""
    return f"{kit.library}__hapgem_{operating_condition_name(corner)}"


def operating_condition_name(corner) -> str:
    v = f"{corner.voltage:.2f}".replace(".", "v")
    t = f"{int(round(corner.temperature)):03d}C".replace("-", "n")
    return f"{corner.section}_{t}_{v}"


# --- tables -------------------------------------------------------------------------------------

def lut(df: pd.DataFrame, template: str, one_d: bool = False, agg: str = "mean") -> dict:
    """A table group's index_1/index_2/values from rows with columns i, j, index_1, index_2, value;
    several rows at a point are taken by `agg` (mean, or max: the slowest of several searches)."""
    if df.empty:
        raise HapgemError("internal: empty table")
    idx1 = df.groupby("i").index_1.first().sort_index().to_numpy()
    if one_d:
        # One row a point, or one a point for each of the states a hidden-power group averages.
        vals = df.groupby("i").value.agg(agg).sort_index().to_numpy()
        return {"template": f"{template}_{len(idx1)}", "index_1": idx1.tolist(), "index_2": None,
                "rows": vals.tolist()}
    idx2 = df.groupby("j").index_2.first().sort_index().to_numpy()
    # One row a point, or one a point for each of the sensitisations a group averages.
    vals = df.pivot_table(index="i", columns="j", values="value", aggfunc=agg).sort_index()
    vals = vals[sorted(vals.columns)].to_numpy()
    if np.isnan(vals).any():
        raise HapgemError("internal: a table has a missing point")
    return {"template": f"{template}_{len(idx1)}x{len(idx2)}", "index_1": idx1.tolist(),
            "index_2": idx2.tolist(), "rows": vals.tolist()}


def constraint_lut(df: pd.DataFrame, timing_type: str) -> dict:
    """A constraint table; min_pulse_width has one axis, the pulsed pin's own transition, and is the
    larger of its output polarities' searches (constraint.min_pulse_widths)."""
    if timing_type == "min_pulse_width":
        t = lut(df.assign(i=df.j, index_1=df.index_2), "hapgem_mpw", one_d=True, agg="max")
        t["variables"] = MPW_AXES
    else:
        t = lut(df, "hapgem_constraint")
        t["variables"] = CONSTRAINT_AXES
    return t


def lut_templates(tables) -> list[dict]:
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


def _rows(table: pd.DataFrame, select: dict) -> pd.DataFrame:
    """The rows a group's `select` picks: {column: value}, a list of values picking any of them (a
    gate's internal_power group averages the tables of its related pin's sensitisations)."""
    mask = np.ones(len(table), dtype=bool)
    for column, value in select.items():
        mask &= (table[column].isin(value) if isinstance(value, list) else table[column] == value).to_numpy()
    return table[mask]


def _tables(rows: pd.DataFrame, kinds, template: str, one_d: bool = False) -> list:
    """(kind, table) for each kind that has rows, in the order given."""
    out = [(kind, lut(rows[rows.table == kind], template, one_d)) for kind in kinds
           if (rows.table == kind).any()]
    if not out:
        raise HapgemError(f"internal: no {' or '.join(kinds)} rows for a group")
    return out


# --- the cell group -----------------------------------------------------------------------------

def cell_context(cell: dict, table: pd.DataFrame) -> tuple[dict, list]:
    """The template's context of one cell and every table it uses (for the library's templates).

    cell: name, area, pg_pins [(name, pg_type)], power_pin, ground_pin, and optionally
    clock_gating_integrated_cell, seq {group, names, attrs}, statetable {inputs, internal, rows};
    inputs: [{name, attrs, rise_capacitance, fall_capacitance, max_transition,
              hidden: [{when (None: without), rise, fall}], timing: [{related_pin, timing_type, select}]}]
              (hidden: rise and fall are selects of rise_power / fall_power rows, their mean per point;
              rise None: the pin's rise is booked on an output's arc in that state, written 0;
              timing: constraints)
    outputs: [{name, attrs, max_capacitance, max_transition,
               timing: [{related_pin, timing_sense, timing_type, when?, sdf_cond?, select}],
               internal_power: [{related_pin, when?, select}]}]
    `select` is {column: value} picking the group's rows of the table."""
    used = []
    leak = table[table.table == "leakage_power"]
    leakage = list(zip(leak.when, leak.value.astype(float)))
    if not leakage:
        raise HapgemError(f"internal: no leakage_power rows for {cell['name']}")
    inputs = []
    for p in cell["inputs"]:
        hidden = []
        for h in p.get("hidden", ()):
            ((_, f),) = _tables(_rows(table, h["fall"]), ["fall_power"], "hapgem_passive", one_d=True)
            if h["rise"] is None:   # booked on an output's arc in this state (the description says which)
                r = {**f, "rows": [0.0] * len(f["rows"])}
            else:
                ((_, r),) = _tables(_rows(table, h["rise"]), ["rise_power"], "hapgem_passive", one_d=True)
            used += [r, f]
            hidden.append({"when": h["when"], "rise": r, "fall": f})
        timing = []
        for t in p.get("timing", ()):
            rows = _rows(table, t["select"])
            tabs = [(kind, constraint_lut(rows[rows.table == kind], t["timing_type"]))
                    for kind in CONSTRAINT_TABLES if (rows.table == kind).any()]
            used += [tab for _, tab in tabs]
            timing.append({"related_pin": t["related_pin"], "timing_type": t["timing_type"], "tables": tabs})
        rise, fall = p["rise_capacitance"], p["fall_capacitance"]
        inputs.append({"name": p["name"], "attrs": p.get("attrs", []), "rise_capacitance": rise,
                       "fall_capacitance": fall, "capacitance": (rise + fall) / 2,
                       "max_transition": p["max_transition"], "hidden": hidden, "timing": timing})
    outputs = []
    for p in cell["outputs"]:
        timing, power = [], []
        for t in p["timing"]:
            tabs = _tables(_rows(table, t["select"]), DELAY_TABLES, "hapgem_delay")
            used += [tab for _, tab in tabs]
            timing.append({**{k: t.get(k) for k in ("related_pin", "timing_sense", "timing_type", "when",
                                                      "sdf_cond")}, "tables": tabs})
        for ip in p["internal_power"]:
            tabs = _tables(_rows(table, ip["select"]), POWER_TABLES, "hapgem_power")
            used += [tab for _, tab in tabs]
            power.append({"related_pin": ip["related_pin"], "when": ip.get("when"), "tables": tabs})
        outputs.append({"name": p["name"], "attrs": p["attrs"], "max_capacitance": p["max_capacitance"],
                        "max_transition": p["max_transition"], "timing": timing, "internal_power": power})
    context = {"name": cell["name"], "note": cell.get("note"), "area": cell["area"], "leakage": leakage,
               "cell_leakage_power": float(np.mean([v for _, v in leakage])),
               "pg_pins": cell["pg_pins"], "power_pin": cell["power_pin"], "ground_pin": cell["ground_pin"],
               "clock_gating_integrated_cell": cell.get("clock_gating_integrated_cell"),
               "seq": cell.get("seq"), "statetable": cell.get("statetable"),
               "inputs": inputs, "outputs": outputs}
    return context, used


def library_text(header: dict, cells: list[tuple[dict, pd.DataFrame]]) -> str:
    """A whole library: the header (name, kit {name, library, reference_inverter}, corner {name,
    section, voltage, temperature}, conv (the library's conventions), shipped_name, grid_note,
    energy_reading and energy_text (the kit's reading of the supplies, and what it is), gmin (of the leakage decks), notes, voltage_map, opc: the operating_conditions name) and its cells, each a (description, measurement table) pair."""
    texts, used = [], []
    for cell, table in cells:
        context, tabs = cell_context(cell, table)
        texts.append(LIBERTY.get_template("cell.lib.j2").render(c=context))
        used += tabs
    limits = header.get("limits") or [("default_max_transition", max(float(np.max(t["index_1"])) for t in used))]
    text = LIBERTY.get_template("library.lib.j2").render(
        cells="".join(texts), **{**header, "limits": limits}, templates=lut_templates(used))
    return indent(text)


def write_cell(path: Path, header: dict, cell: dict, table: pd.DataFrame) -> None:
    """One cell's Liberty file (a library of one cell, merged later by hapgem/liberty/merge.py)."""
    atomic_write(path, library_text(header, [(cell, table)]))


# --- the writer's input, saved and read back (golden tests, inspection) ----------------------------

NUMERIC = ("i", "j", "index_1", "index_2", "value", "clock_edge")


def save_input(folder: Path, header: dict, cell: dict, table: pd.DataFrame) -> None:
    """The writer's whole input for one cell: <cell>.table.csv, <cell>.cell.json, <cell>.header.json."""
    folder = Path(folder)
    atomic_write(folder / f"{cell['name']}.header.json", json.dumps(header, indent=1) + "\n")
    atomic_write(folder / f"{cell['name']}.cell.json", json.dumps(cell, indent=1) + "\n")
    atomic_write(folder / f"{cell['name']}.table.csv", table.to_csv(index=False))


def load_input(folder: Path, cell: str) -> tuple[dict, dict, pd.DataFrame]:
    """(header, description, measurement table) as save_input wrote them."""
    folder = Path(folder)
    header = json.loads((folder / f"{cell}.header.json").read_text())
    description = json.loads((folder / f"{cell}.cell.json").read_text())
    # Empty text stays text (an empty `when`); the numeric columns read back exactly (CSV keeps
    # every digit of a float).
    table = pd.read_csv(folder / f"{cell}.table.csv", keep_default_na=False, dtype=str)
    for column in NUMERIC:
        if column in table:
            table[column] = pd.to_numeric(table[column].replace("", np.nan))
    for column in ("i", "j"):
        if column in table:
            table[column] = table[column].astype(int)
    return header, description, table
