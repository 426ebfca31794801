"""Sequential timing against the kit's shipped tables: setup, hold, recovery, removal,
min_pulse_width, clock-to-Q, enable-to-Q, the latch's transparent D-to-Q, clock-to-GCLK, clear/preset.

Every grid point of each of our timing tables is set against the shipped table of the same pin,
related_pin, timing_type and table, looked up as OpenSTA does (hapgem.compare.lookup); where the kit
ships several (`when` variants) its default (no `when`) is taken. Constraints are compared as
differences in ps (they cross zero); delays also as relative errors. Reads with compare.read_tables.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.checks import compare

DELAYS = ("cell_rise", "cell_fall")
CONSTRAINTS = ("rise_constraint", "fall_constraint")


def arc_class(t, info) -> str:
    tt = t.timing_type
    for k in ("setup", "hold", "recovery", "removal"):
        if tt.startswith(k):
            return k
    if tt == "min_pulse_width":
        return "min_pulse_width"
    if tt in ("rising_edge", "falling_edge"):
        return "enable-to-Q" if info.kind == "latch" else "clock-to-Q"
    if tt in ("clear", "preset"):
        return "clear/preset"
    if info.kind == "latch":
        return "D-to-Q (latch open)"
    return "clock-to-GCLK" if info.kind == "statetable" else tt


def _shipped_for(t, shipped) -> object | None:
    same = [s for s in shipped.tables if (s.pin, s.related_pin, s.timing_type, s.table) ==
            (t.pin, t.related_pin, t.timing_type, t.table)]
    plain = [s for s in same if not s.when]
    return (plain or same or [None])[0]


def compare_cells(ours_path: Path, shipped_path: Path, cells: list[str] | None = None) -> pd.DataFrame:
    ours = compare.read_tables(ours_path, cells)
    shipped = compare.read_tables(shipped_path, list(ours))
    rows = []
    for name, info in ours.items():
        for t in info.tables:
            if t.table not in DELAYS + CONSTRAINTS:
                continue
            s = _shipped_for(t, shipped[name])
            if s is None:
                rows.append({"cell": name, "class": arc_class(t, info), "arc": t.arc, "shipped": np.nan})
                continue
            for point, value in compare.grid_points(t):
                if t.timing_type == "min_pulse_width":   # one axis, named either way by the kits
                    v = next(iter(point.values()))
                    point = {"related_pin_transition": v, "constrained_pin_transition": v,
                             "input_transition": v}
                ref = compare.lookup(s, point)
                rows.append({"cell": name, "class": arc_class(t, info), "arc": t.arc, "table": t.table,
                             "ours": value, "shipped": ref, "diff_ps": (value - ref) * 1e12,
                             "rel": (value - ref) / abs(ref) if t.table in DELAYS and ref else np.nan})
    return pd.DataFrame(rows)


def summary(df: pd.DataFrame) -> pd.DataFrame:
    """Median and worst (largest magnitude) per class: differences in ps, delays also relative."""
    out = []
    for cls, g in df.dropna(subset=["shipped"]).groupby("class", sort=True):
        d = g.diff_ps.to_numpy()
        r = g.rel.dropna().to_numpy()
        worst = d[np.argmax(np.abs(d))]
        row = {"class": cls, "points": len(g), "median abs diff ps": float(np.median(np.abs(d))),
               "worst diff ps": float(worst), "worst at": g.arc.iloc[int(np.argmax(np.abs(d)))]}
        if len(r):
            row["median abs rel"] = float(np.median(np.abs(r)))
            row["worst rel"] = float(r[np.argmax(np.abs(r))])
        out.append(row)
    return pd.DataFrame(out)


def report(lib_dir: Path, kit_name: str, corner_name: str, out: Path | None = None) -> str:
    """Markdown: every sequential cell (one with a spec) written under lib_dir/kit/corner against the
    kit's shipped Liberty of that operating condition; per class over all cells, then per cell."""
    from hapgem.cells import spec as seqspec
    from hapgem.kit.kit import load_corner, load_kit
    kit = load_kit(kit_name)
    corner = load_corner(kit, corner_name)
    if not corner.shipped:
        raise HapgemError(f"kit {kit.name} ships no Liberty at {corner.name}: nothing to compare with")
    files = sorted(p for p in (Path(lib_dir) / kit.name / corner.name).glob("*.lib") if seqspec.has_spec(p.stem))
    if not files:
        raise HapgemError(f"no sequential cells under {Path(lib_dir) / kit.name / corner.name}")
    shipped = kit.shipped_liberty(corner)
    df = pd.concat([compare_cells(f, shipped) for f in files], ignore_index=True)
    fmt = lambda x: f"{x:.4g}" if isinstance(x, float) else str(x)
    lines = [f"# Sequential timing of {kit.name} at {corner.name} against {shipped.name}", "",
             "Differences are ours minus the kit's at every grid point of ours (the kit's table looked up "
             "as OpenSTA does), in ps; delays also relative. Written by `python -m hapgem.seqcompare`.", "",
             "## All cells", "", _markdown(summary(df), fmt), ""]
    for cell, g in df.groupby("cell", sort=True):
        lines += [f"## {cell}", "", _markdown(summary(g), fmt), ""]
    text = "\n".join(lines)
    if out:
        from hapgem.liberty.write import atomic_write
        atomic_write(Path(out), text)
    return text


def _markdown(df: pd.DataFrame, fmt) -> str:
    cols = list(df.columns)
    rows = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    rows += ["| " + " | ".join(fmt(v) for v in r) + " |" for r in df.itertuples(index=False)]
    return "\n".join(rows)


def main(argv=None) -> int:
    """python -m hapgem.seqcompare OURS.lib SHIPPED.lib [cells...]
    python -m hapgem.seqcompare --report LIB_DIR KIT CORNER OUT.md"""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["--report"] and len(argv) == 5:
            print(report(Path(argv[1]), argv[2], argv[3], Path(argv[4])))
            return 0
        if len(argv) < 2:
            print(main.__doc__, file=sys.stderr)
            return 2
        df = compare_cells(Path(argv[0]), Path(argv[1]), argv[2:] or None)
    except HapgemError as exc:
        print(f"hapgem: error: {exc}", file=sys.stderr)
        return 1
    with pd.option_context("display.width", 200, "display.max_colwidth", 70):
        print(summary(df).to_string(index=False, float_format=lambda x: f"{x:.4g}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
