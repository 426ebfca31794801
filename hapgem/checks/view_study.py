"""The netlist views side by side (issue 11): errors against the kit's shipped tables per arc type for
libraries written from the schematic and from the extracted netlists, and the pin-capacitance study
(which charge window, on which view).

    hapgem view-study --kit K --lib schematic=DIR ... --lib extracted=DIR ... [--pin-cap COMB SEQ]

DIRs hold per-cell Liberty files (`hapgem characterize --view V` output). Constraint arc types
(setup, hold, recovery, removal) are figured as |ours - shipped| in ps, the issue's bound being on the
difference; every other arc type as |relative error| with compare's floors. --pin-cap re-writes the
same cells with the pin capacitance read over the whole window instead of the input ramp: the decks
measure both, so this is served by the result cache and adds no simulation.
"""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from hapgem.characterize import pipeline as ch
from hapgem.checks import compare
from hapgem.sim import measure

CONSTRAINT = ("setup_", "hold_", "recovery_", "removal_")
# The bounds on the median, extracted netlists: delay and transition classes 10%, internal
# power 15%, pin capacitance 10%; constraints 15 ps.
BOUNDS = {"timing": 0.10, "internal_power": 0.15, "pin capacitance": 0.10, "constraint_ps": 15.0}


def bound(arc_type: str) -> str:
    if arc_type.startswith(CONSTRAINT):
        return f"{BOUNDS['constraint_ps']:g} ps"
    if arc_type.startswith("internal_power"):
        return "15%"
    if arc_type == "pin capacitance":
        return "10%"
    if arc_type.split()[-1] in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        return "10%"
    return ""


def errors(dirs: list[Path], kit: str) -> pd.DataFrame:
    df, _ = compare.compare(dirs, kit, "signoff-check")
    df = compare.figures(df).copy()
    cons = df.arc_type.str.startswith(CONSTRAINT)
    df["figure"] = df.error.abs()
    df.loc[cons, "figure"] = (df.ours[cons] - df.shipped[cons]).abs() * 1e12
    return df


def _fmt(x: float, arc_type: str) -> str:
    return f"{x:.1f} ps" if arc_type.startswith(CONSTRAINT) else f"{100 * x:.1f}%"


def side_by_side(frames: dict[str, pd.DataFrame], by: list[str]) -> pd.DataFrame:
    rows = []
    for view, df in frames.items():
        for key, g in df.groupby(by):
            key = key if isinstance(key, tuple) else (key,)
            rows.append({**dict(zip(by, key)), "view": view, "n": len(g), "median": g.figure.median(),
                         "p90": g.figure.quantile(0.9)})
    return pd.DataFrame(rows)


def markdown(kit: str, frames: dict[str, pd.DataFrame]) -> str:
    s = side_by_side(frames, ["arc_type"])
    views = list(frames)
    head = " | ".join(f"{v} median | {v} p90" for v in views)
    lines = [f"| {kit} arc type | n | {head} | bound (median) |",
             "|---|---:|" + "---:|---:|" * len(views) + "---|"]
    for t in sorted(s.arc_type.unique(), key=compare.group_order):
        mine = s[s.arc_type == t].set_index("view")
        n = "/".join(str(int(mine.n[v])) for v in views if v in mine.index)
        cells = " | ".join(f"{_fmt(mine['median'][v], t)} | {_fmt(mine.p90[v], t)}" if v in mine.index else "- | -"
                           for v in views)
        lines.append(f"| {t} | {n} | {cells} | {bound(t)} |")
    return "\n".join(lines)


def pin_cap(kit: str, views: list[str], comb: list[str], seq: list[str], out: Path,
            netlists: dict | None = None, jobs: int = 3) -> pd.DataFrame:
    """Pin capacitance error per (view, window): the cells re-written from the cached decks, the
    combinational cells on full grids, the sequential ones as the CI sample (first grid point)."""
    rows = []
    saved = measure.PIN_CAP_WINDOW
    try:
        for view in views:
            for window in ("ramp", "edge"):
                measure.PIN_CAP_WINDOW = window
                where = out / kit / view / window
                for group, names in (("comb", comb), ("seq", seq)):
                    if names:
                        ch.characterize(kit, "signoff-check", names, where / group, jobs=jobs, view=view,
                                        sample=int(group == "seq"), netlist=(netlists or {}).get(view))
                dirs = [where / g / kit / "signoff-check" for g, names in (("comb", comb), ("seq", seq)) if names]
                df = errors(dirs, kit)
                df = df[df.arc_type == "pin capacitance"]
                rows += [{"view": view, "window": window, **r} for r in df.to_dict("records")]
    finally:
        measure.PIN_CAP_WINDOW = saved
    return pd.DataFrame(rows)


def pin_cap_markdown(kit: str, df: pd.DataFrame) -> str:
    lines = [f"| {kit} view | window | n | median error | median abs | p90 abs | range |",
             "|---|---|---:|---:|---:|---:|---|"]
    for (view, window), g in df.groupby(["view", "window"], sort=False):
        lines.append(f"| {view} | {window} | {len(g)} | {100 * g.error.median():+.1f}% | "
                     f"{100 * g.error.abs().median():.1f}% | {100 * g.error.abs().quantile(0.9):.1f}% | "
                     f"{100 * g.error.min():+.0f}..{100 * g.error.max():+.0f}% |")
    return "\n".join(lines)


def run(a) -> None:
    dirs = {}
    for item in a.lib:
        view, _, d = item.partition("=")
        dirs.setdefault(view, []).append(Path(d))
    frames = {v: errors(ds, a.kit) for v, ds in dirs.items()}
    print(markdown(a.kit, frames))
    if a.csv:
        pd.concat([f.assign(view=v) for v, f in frames.items()]).to_csv(a.csv, index=False)
    if a.pin_cap:
        comb, seq = ([c for c in s.split(",") if c] for s in a.pin_cap)
        df = pin_cap(a.kit, list(dirs), comb, seq, a.out, dict(n.split("=", 1) for n in a.netlist), a.jobs)
        print()
        print(pin_cap_markdown(a.kit, df))


def register(sub):
    p = sub.add_parser("view-study", help="netlist views side by side against the kit's tables; pin-capacitance study")
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--lib", action="append", required=True, metavar="VIEW=DIR",
                   help="a view and a folder of per-cell Liberty files (repeatable)")
    p.add_argument("--pin-cap", nargs=2, metavar=("COMB", "SEQ"),
                   help="comma-separated combinational and sequential (CI sample) cells for the pin-capacitance study")
    p.add_argument("--netlist", action="append", default=[], metavar="VIEW=FILE",
                   help="the netlist file a view's libraries were written from, if not the view's own")
    p.add_argument("--jobs", type=int, default=3)
    p.add_argument("--out", type=Path, default=Path("build/view_study"))
    p.add_argument("--csv", type=Path, help="every compared point of every view")
    p.set_defaults(func=run)
