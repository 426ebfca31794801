"""`hapgem function-check`: which cells work at which operating condition (issue 15).

At a supply below anything a kit ships, and more so at the slow section and hot, a cell may no longer
switch or hold; `hapgem characterize` then stops on it with an error naming the cell and the condition.
The sensor team needs the whole picture, so this runs, for every condition and cell, the check that
planning itself runs first, and nothing after it:
  - a gate: the DC truth table, every output at a rail (within 10% of the supply) and equal to the
    kit's `function` in every input state (characterize/combinational.py);
  - a cell with a spec: the functional transient at the fastest slew and smallest load, every output
    within 2% of the supply of what the spec's model says (sim/functional.py).
A cell that fails is named with the first reason; the survey goes on. The markdown lists, per
condition, how many cells were checked, and every failure.
"""
from __future__ import annotations

import sys
from pathlib import Path

import pandas as pd
from joblib import delayed

from hapgem import HapgemError
from hapgem.characterize import combinational
from hapgem.characterize import pipeline as ch
from hapgem.kit.kit import REFERENCE_CONDITION, corner_names, load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty.write import atomic_write
from hapgem.sim import spice


def library_cells(kit) -> list[str]:
    """Every cell of the kit's shipped library present in the netlist view that the engine takes
    (characterize/pipeline.py, not_taken)."""
    lib = lr.read_library(kit.shipped_liberty(load_corner(kit, REFERENCE_CONDITION)))
    cells = []
    for cell in lib.get_groups("cell"):
        name = lr.group_name(cell)
        try:
            kit.subckt(name)
        except HapgemError:
            continue   # not in this view (sky130's failed extractions), or not in the netlist
        if ch.not_taken(kit, cell) is None:
            cells.append(name)
    return cells


def _check(setup, shipped_lib, cell: str, ratio: float | None, no_ratio: str,
           use_cache: bool) -> tuple[str, str | None]:
    if ratio is None and ch.kind_of(cell) is not combinational:
        return cell, f"cell {cell}: no slew grid at {setup.kit.name}/{setup.corner.name} ({no_ratio})"
    try:
        ch.kind_of(cell).check_function(setup, shipped_lib, cell, ratio or 1.0, use_cache)
        return cell, None
    except HapgemError as exc:
        return cell, str(exc)


def survey(kit_name: str, corners: list[str], cells: list[str] | None, jobs: int,
           use_cache: bool = True) -> pd.DataFrame:
    """One row per (condition, cell): ok, and the reason where not."""
    kit = load_kit(kit_name)
    cells = cells or library_cells(kit)
    rows = []
    for name in corners:
        corner = load_corner(kit, name)
        shipped = lr.read_library(kit.shipped_liberty(corner), sorted(set(cells) | {kit.reference_inverter}))
        # A sequential cell's grids need the slew ratio, which needs a switching reference inverter;
        # gates are checked by DC all the same.
        try:
            setup, ratio, _ = ch.condition_setup(kit, corner, shipped, jobs, use_cache)
            no_ratio = ""
        except HapgemError as exc:
            ratio, no_ratio = None, str(exc)
            setup = ch.make_setup(kit, corner, shipped)
        found = spice.pool(jobs)(delayed(_check)(setup, shipped, c, ratio, no_ratio, use_cache) for c in cells)
        bad = sum(why is not None for _, why in found)
        print(f"{kit.name}/{corner.name}: {len(cells)} cells checked, {bad} not functional", file=sys.stderr)
        rows += [{"kit": kit.name, "condition": corner.name, "section": corner.section,
                  "temperature": corner.temperature, "voltage": corner.voltage, "cell": c,
                  "functional": why is None, "reason": why or ""} for c, why in found]
    return pd.DataFrame(rows)


def markdown(df: pd.DataFrame) -> str:
    lines = ["# Which cells work where (`hapgem function-check`)", "",
             "Per operating condition of `hapgem/kit/corners.toml`: the functional check that planning runs "
             "first (gates: the DC truth table at the rails and equal to the kit's `function`; cells with a "
             "spec: the functional transient against the spec's model), on its own. A cell that fails here "
             "stops `hapgem characterize` at that condition with the same message.", "",
             "| kit | condition | process section | temperature C | supply V | cells checked | not functional |",
             "|---|---|---|---:|---:|---:|---:|"]
    for (kit, cond), g in df.groupby(["kit", "condition"], sort=False):
        r = g.iloc[0]
        lines.append(f"| {kit} | {cond} | {r.section} | {r.temperature:g} | {r.voltage:g} | {len(g)} | "
                     f"{int((~g.functional).sum())} |")
    bad = df[~df.functional]
    lines += ["", "## Not functional", ""]
    if bad.empty:
        lines.append("None: every cell checked works at every condition checked.")
    for _, r in bad.iterrows():
        lines.append(f"- {r.kit} / {r.condition}: `{r.cell}`: {r.reason}")
    return "\n".join(lines) + "\n"


def register(sub):
    p = sub.add_parser("function-check", help="which cells work at which operating condition")
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--corners", nargs="+", help="operating conditions (default: all of corners.toml)")
    p.add_argument("--cells", nargs="+", help="cells (default: every cell of the kit's library the engine takes)")
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--report", type=Path, help="write the markdown here (default: print it)")
    p.add_argument("--csv", type=Path, help="also the rows as CSV")

    def run(a):
        df = survey(a.kit, a.corners or corner_names(a.kit), a.cells, a.jobs)
        text = markdown(df)
        if a.csv:
            atomic_write(a.csv, df.to_csv(index=False))
        if a.report:
            atomic_write(a.report, text)
        print(text)
    p.set_defaults(func=run)
