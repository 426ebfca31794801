"""`hapgem summary` (end of `make`): what was written, whether OpenSTA and Yosys read it cleanly, and,
at every shipped corner, ours against the kit's shipped table at one grid point per arc as a sanity check.
"""
from __future__ import annotations

import sys
from pathlib import Path

from hapgem.checks import flows
from hapgem.kit.kit import corner_names, load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty.write import atomic_write, library_name

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _default_timing(pin, related, timing_type):
    same = [t for t in pin.get_groups("timing") if lr.attr(t, "related_pin") == related
            and lr.attr(t, "timing_type", "combinational") == timing_type]
    for t in same:
        if lr.attr(t, "when") is None:
            return t
    return same[0] if same else None   # a kit may only ship `when` arcs (sg13g2 a21oi B1)


def sanity_rows(ours_path: Path, shipped_path: Path):
    """One mid grid point per default arc and table: (cell, pin, related_pin, table, slew, load, ours, shipped)."""
    ours = lr.read_library(ours_path)
    cells = [str(c.args[0]).strip('"') for c in ours.get_groups("cell")]
    shipped = lr.read_library(shipped_path, cells)
    tpl, stpl = lr.templates(ours), lr.templates(shipped)
    rows = []
    for name in cells:
        oc, sc = ours.get_group("cell", name), shipped.get_group("cell", name)
        for pin in lr.pins(oc, "output"):
            pname = str(pin.args[0]).strip('"')
            spin = next(p for p in sc.get_groups("pin") if str(p.args[0]).strip('"') == pname)
            for t in pin.get_groups("timing"):
                if lr.attr(t, "when") is not None:
                    continue
                rel = lr.attr(t, "related_pin")
                st = _default_timing(spin, rel, lr.attr(t, "timing_type", "combinational"))
                for kind in KINDS:   # delay arcs only: constraint groups have none of these tables
                    mine = lr.first_table(t, kind, tpl)
                    theirs = lr.first_table(st, kind, stpl) if st is not None else None
                    if mine is None or theirs is None:
                        continue
                    (i1, i2), v = mine.index, mine.values
                    (s1, s2), sv = theirs.index, theirs.values
                    # The shipped grid's middle point, which ours holds too (refining only adds
                    # points); where it does not, skip: the compare report interpolates.
                    si, sj = len(s1) // 2, len(s2) // 2
                    i = next((k for k, x in enumerate(i1) if abs(x - s1[si]) <= 1e-6 * abs(s1[si])), None)
                    j = next((k for k, x in enumerate(i2) if abs(x - s2[sj]) <= 1e-6 * abs(s2[sj])), None)
                    if i is None or j is None:
                        continue
                    rows.append((name, pname, rel, kind, i1[i], i2[j], v[i][j], sv[si][sj]))
    return rows


def summary(out: Path) -> Path:
    lines = ["# Hapgem run summary", ""]
    for kit_name in ("sky130", "sg13g2"):
        kit = load_kit(kit_name)
        for corner_name in corner_names(kit_name):
            corner = load_corner(kit, corner_name)
            merged = Path(out) / f"{library_name(kit, corner)}.lib"
            if not merged.is_file():
                continue
            lib = lr.read_library(merged)
            cells = lib.get_groups("cell")
            arcs = sum(len(p.get_groups("timing")) for c in cells for p in c.get_groups("pin"))
            power = sum(len(p.get_groups("internal_power")) for c in cells for p in c.get_groups("pin"))
            sta = flows.count_problems(flows.sta_read_liberty([merged]))
            ys = flows.count_problems(flows.yosys_read_liberty(merged))
            lines += [f"## {kit.name} / {corner.name}: `{merged.name}`", "",
                      f"- cells: {', '.join(str(c.args[0]).strip(chr(34)) for c in cells)}",
                      f"- timing groups {arcs}, internal_power groups {power}",
                      f"- OpenSTA read_liberty: {len(sta)} warnings/errors; Yosys read_liberty -lib: {len(ys)}", ""]
            if corner.shipped:
                lines += ["| cell | pin | related_pin | table | index_1 | index_2 | ours | shipped | ours/shipped |",
                          "|---|---|---|---|---|---|---|---|---|"]
                for r in sanity_rows(merged, kit.shipped_liberty(corner)):
                    lines.append("| " + " | ".join([*map(str, r[:4]), f"{r[4]:.4g}", f"{r[5]:.4g}",
                                                     f"{r[6]:.4g}", f"{r[7]:.4g}", f"{r[6] / r[7]:.3f}"]) + " |")
                lines.append("")
    path = Path(out) / "summary.md"
    atomic_write(path, "\n".join(lines) + "\n")
    print("\n".join(lines))
    return path


def register(sub):
    p = sub.add_parser("summary", help="summarise the merged libraries in a directory")
    p.add_argument("out", type=Path)
    p.set_defaults(func=lambda a: summary(a.out))
