"""`hapgem bisect-bench`: the cost of the constraint bisection decks, measured.

Per kit: the model load (a deck that only parses and loads the models), the CPU per transient of
an arc deck, and per constraint deck its CPU and wall, its transients (trials) per point and the
values it wrote, in a CSV under build/bisect/ (git-ignored) that reports/bisection_speed.md is
written from. Decks run without the cache, through a joblib pool (--jobs, 3 on the shared machine).
"""
from __future__ import annotations

import dataclasses
import json
import re
import sys
import time
from pathlib import Path

import pandas as pd
from joblib import Parallel, delayed

from hapgem.characterize import pipeline as ch
from hapgem.characterize import sequential
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import constraint, spice

# The cells and constraint pins the bisection is measured on (issue 13): plain flops of each kit
# and the scan-enable pin of sky130's scan flop.
CASES = {"sg13g2": [("sg13g2_dfrbpq_1", None)],
         "sky130": [("sky130_fd_sc_hd__dfxtp_1", None), ("sky130_fd_sc_hd__sdfxtp_1", {"SCE"})]}
OUT = Path("build/bisect")


def _cpu_run(text: str, kit) -> tuple[float, float, str]:
    """Run deck text in ngspice as spice.run does (its .spiceinit, one thread): wall, CPU, log."""
    proc, wall, cpu = spice.batch(text, kit)
    return wall, cpu, proc.stdout + proc.stderr


def model_load(deck: spice.Deck, repeat: int = 3) -> float:
    """CPU s of parsing a deck and loading its models, with no analysis (the best of `repeat`)."""
    head = deck.text.split(".control")[0]
    return min(_cpu_run(head + ".control\n.endc\n.end\n", deck.kit)[1] for _ in range(repeat))


def plan(kit_name: str, corner_name: str = "signoff-check"):
    kit = load_kit(kit_name)
    corner = load_corner(kit, corner_name)
    cells = [c for c, _ in CASES[kit_name]]
    shipped = lr.read_library(kit.shipped_liberty(corner), cells + [kit.reference_inverter])
    setup, ratio, _ = ch.condition_setup(kit, corner, shipped, 1, True)
    checks, arcs, plans = [], [], []
    for cell, pins in CASES[kit_name]:
        p = sequential.plan_cell(setup, shipped, cell, ratio, True)
        plans.append(p)
        checks += [(setup, cell, sd) for sd in p.decks
                   if sd.kind == "constraint" and (pins is None or sd.what.pin in pins)]
        arcs += [(setup, cell, sd) for sd in p.decks if sd.kind == "arc"]
    return checks, arcs[0], plans


def prep_cpu(sd, repeat: int = 3) -> tuple[float, float]:
    """CPU s of one constraint deck's preconditioning alone (each point's transient stopped where
    the preconditioning ends, `repeat` times), and of its model load: (per transient, load)."""
    head = sd.deck.text.split(".control")[0]
    lines = [".control", "set num_threads=1"]
    for pt in sd.points:
        lines += [f"alter @V{p}[pwl] = [ {w} ]" for p, w in pt["pwl"]]
        lines += [f"alter @V{e['pin']}[pwl] = [ {e['prefix']} ]" for e in (pt["fixed"], pt["moving"])]
        lines += [f"alter C{o} = {c:.6g}" for o, c in pt["loads"]]
        lines += [f"tran {pt['tstep']:.6g} {pt['tw']:.12g} 0 {pt['tmax']:.6g}", "destroy all"] * repeat
    _, cpu, log = _cpu_run(head + "\n".join(lines + [".endc", ".end", ""]), sd.deck.kit)
    load = model_load(sd.deck)
    return (cpu - load) / (repeat * len(sd.points)), load


def settle_sweep(kit_name: str, settles, jobs: int, kind: str = "hold_rising", edge: str = "fall") -> pd.DataFrame:
    """A constraint of D of the kit's flop at its first and last grid point, by plain bisection,
    with each preconditioning settle: the answer, the relaxed clock-to-Q delay and the output the
    preconditioning left, to find the shortest settle that still sets the state."""
    checks, _, plans = plan(kit_name)
    setup, p = checks[0][0], plans[0]
    chk = constraint.find_check(p.model, kind, "D", edge)
    small = sequential.loads_at(p.grids, p.subckt.outputs, 0, setup)
    jobs_in = []
    for settle in settles:
        pts = constraint.check_points(setup, p.model, chk, p.cgrids.related, p.cgrids.constrained, small,
                                      p.grids.delay_slew[0], prep_settle=settle)
        pts = [dict(pt, guess=[]) for pt in (pts[0], pts[-1])]
        deck = constraint.render(setup, p.subckt, p.model, chk, pts)
        deck = dataclasses.replace(deck, arc=f"{deck.arc}_settle_{settle * 1e12:.0f}ps")
        jobs_in.append((settle, setup, p.cell, chk, deck, pts))

    def one(settle, setup, cell, chk, deck, pts):
        run = spice.run(deck, use_cache=False)
        df = constraint.reduce(setup, cell, chk, run.points, pts, str(deck.path))
        df["settle_ps"], df["cpu"], df["vprep"] = settle * 1e12, run.cpu, [run.points[q["id"]]["vprep"] for q in pts]
        df["kit"] = kit_name
        return df
    return pd.concat(Parallel(n_jobs=jobs)(delayed(one)(*j) for j in jobs_in), ignore_index=True)


def _run(setup, cell, sd):
    run = spice.run(sd.deck, use_cache=False)
    log = sd.deck.path.with_suffix(".log").read_text()
    trans = log.count("Initial Transient Solution")
    rows = constraint.reduce(setup, cell, sd.what, run.points, sd.points, str(sd.deck.path)) \
        if sd.kind == "constraint" else pd.DataFrame()
    return {"cell": cell, "deck": sd.deck.arc, "kind": sd.kind, "points": len(sd.points),
            "wall": run.seconds, "cpu": run.cpu, "transients": trans,
            "sim_ns": sum(p["tstop"] for p in sd.points) * 1e9,
            "prep_ns": sum(p.get("tw", 0.0) for p in sd.points) * 1e9}, rows


def verdict_scan(kit_name: str, check: str, pid: str, offsets, tmax: float | None = None) -> pd.DataFrame:
    """The verdict of one point's trials at the given offsets (s), in one process (the deck's own
    trial and verdict lines, after its relaxed trial): where the verdict flips, and whether it
    flips once; tmax: every trial's step cap instead of the deck's (a fine fixed step to hold the
    verdict to). vx is the output's extreme after the delay limit (switch criterion)."""
    checks, _, plans = plan(kit_name)
    setup, cell, sd = next(c for c in checks if c[2].deck.arc == check)
    p = next(q for q in plans if q.cell == cell)
    pt = dict(next(q for q in sd.points if q["id"] == pid), guess=[])
    text = constraint.render(setup, p.subckt, p.model, sd.what, [pt]).text
    a = text.index("* tightest: must fail")
    b = text.index("set tight_ok", a)
    trial = re.sub(r"(?m)^let off = .*$", "let off = lo", text[a:b].split("\n", 1)[1], count=1)
    if "destroy all" in trial:
        trial = trial.replace("destroy all", 'set vxs = "$&vx"\ndestroy all')
    else:       # main's edb1323 template (the before scans): its verdict leaves `ok` in the tran plot
        trial += 'set okv = "$&ok"\nset vxs = "$&vx"\ndestroy all\n'
    if tmax is not None:
        trial = re.sub(r"(?m)^tran (\S+) (\S+) 0 \S+$", lambda m: f"tran {tmax:.6g} {m[2]} 0 {tmax:.6g}", trial)
    scan = "".join(f"let lo = {o:.12g}\n{trial}echo \"SCAN $&lo $okv $vxs\"\n" for o in offsets)
    head = text[:a]
    _, _, log = _cpu_run(head + scan + ".endc\n.end\n", setup.kit)
    rows = [l.split()[1:] for l in log.splitlines() if l.startswith("SCAN ")]
    return pd.DataFrame([{"offset_ps": float(o) * 1e12, "pass": int(float(k)), "vx": float(v)} for o, k, v in rows])


def _md(df: pd.DataFrame) -> str:
    fmt = lambda v: f"{v:.3g}" if isinstance(v, float) else str(v)
    rows = [list(df.columns), ["---"] * len(df.columns)] + [[fmt(v) for v in r] for r in df.itertuples(index=False)]
    return "\n".join("| " + " | ".join(r) + " |" for r in rows)


def compare(before: str, after: str) -> str:
    """Markdown: per deck CPU, wall and trials per point before and after, and the largest
    difference of the written values (in bisection steps), from two runs' CSVs."""
    db, da = (pd.read_csv(OUT / f"{t}_decks.csv") for t in (before, after))
    tb, ta = (pd.read_csv(OUT / f"{t}_tables.csv") for t in (before, after))
    key = ["cell", "check", "i", "j"]
    m = tb.merge(ta, on=key, suffixes=("_b", "_a"))
    if len(m) != len(tb) or len(m) != len(ta):
        raise SystemExit(f"the runs hold different points ({len(tb)} before, {len(ta)} after)")
    # value in library time units (ns); the step of these decks is 1 ps at signoff-check
    m["diff_ps"] = (m.value_a - m.value_b) * 1e3
    agree = m.groupby(["cell", "check"]).agg(points=("i", "size"), max_abs_ps=("diff_ps", lambda x: x.abs().max()),
                                            mean_ps=("diff_ps", "mean"))
    d = db.merge(da, on=["cell", "deck", "kind", "points", "kit"], suffixes=("_b", "_a"))
    d["trials_b"], d["trials_a"] = d.transients_b / d.points, d.transients_a / d.points
    d["cpu_ratio"], d["wall_ratio"] = d.cpu_b / d.cpu_a, d.wall_b / d.wall_a
    cols = ["kit", "cell", "deck", "points", "cpu_b", "cpu_a", "cpu_ratio", "wall_b", "wall_a", "wall_ratio",
            "trials_b", "trials_a"]
    out = [_md(d[cols]), "", _md(agree.reset_index())]
    tot = d[d.kind == "constraint"].groupby("kit")[["cpu_b", "cpu_a", "wall_b", "wall_a", "transients_b",
                                                     "transients_a", "points"]].sum()
    out += ["", _md(tot.reset_index())]
    return "\n".join(out)


def register(sub):
    ap = sub.add_parser("bisect-bench", help="cost of the constraint bisection decks (reports/bisection_speed.md)")
    ap.add_argument("--kits", nargs="+", default=["sg13g2", "sky130"])
    ap.add_argument("--tag", required=True, help="name of this run's CSVs (before, after, settle, prep)")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--no-arc", action="store_true", help="constraint decks only (no arc deck's per-point cost)")
    ap.add_argument("--settle-sweep", nargs="+", type=float, metavar="PS",
                    help="instead: the preconditioning settle sweep (settles in ps)")
    ap.add_argument("--prep", nargs="+", type=float, metavar="PS",
                    help="instead: CPU of the preconditioning alone, per deck, at these settles (ps)")
    ap.add_argument("--scan", nargs="+", metavar="CHECK POINT OFFSET_PS",
                    help="instead: the verdict of one point of the first kit at these offsets")
    ap.add_argument("--tmax", type=float, help="with --scan: every trial's step cap (ps)")
    ap.add_argument("--compare", metavar="BEFORE", help="instead: markdown of BEFORE against --tag")
    ap.set_defaults(func=run)


def run(a):
    OUT.mkdir(parents=True, exist_ok=True)
    if a.scan:
        df = verdict_scan(a.kits[0], a.scan[0], a.scan[1], [float(x) * 1e-12 for x in a.scan[2:]],
                          a.tmax * 1e-12 if a.tmax else None)
        df.to_csv(OUT / f"{a.tag}_scan.csv", index=False)
        print(df.to_string(), file=sys.stderr)
        return
    if a.compare:
        print(compare(a.compare, a.tag))
        return
    if a.settle_sweep:
        df = pd.concat([settle_sweep(k, [x * 1e-12 for x in a.settle_sweep], a.jobs) for k in a.kits])
        df.to_csv(OUT / f"{a.tag}_settle.csv", index=False)
        print(df.to_string(), file=sys.stderr)
        return
    if a.prep:
        rows = []
        for k in a.kits:
            checks, _, plans = plan(k)
            by_cell = {p.cell: p for p in plans}
            for setup, cell, sd in checks:
                p, chk = by_cell[cell], sd.what
                mpw = chk.timing_type == "min_pulse_width"
                for settle in a.prep:
                    pts = constraint.check_points(
                        setup, p.model, chk, None if mpw else p.cgrids.related,
                        p.cgrids.mpw[(chk.pin, chk.edge)] if mpw else p.cgrids.constrained,
                        sequential.loads_at(p.grids, p.subckt.outputs, 0, setup), p.grids.delay_slew[0],
                        prep_settle=settle * 1e-12)
                    sdx = dataclasses.replace(sd, points=pts)
                    cpu, load = prep_cpu(sdx)
                    rows.append({"kit": k, "cell": cell, "deck": sd.deck.arc, "settle_ps": settle,
                                 "prep_cpu": cpu, "load_cpu": load,
                                 "prep_ns": sum(q["tw"] for q in pts) / len(pts) * 1e9})
        df = pd.DataFrame(rows)
        df.to_csv(OUT / f"{a.tag}_prep.csv", index=False)
        print(df.to_string(), file=sys.stderr)
        return
    decks, loads = [], {}
    for k in a.kits:
        checks, arc, _ = plan(k)
        loads[k] = model_load(arc[2].deck)
        decks += checks + ([] if a.no_arc else [arc])
    print(f"model load CPU s: {loads}; {len(decks)} decks", file=sys.stderr)
    t0 = time.time()
    res = Parallel(n_jobs=a.jobs)(delayed(_run)(*d) for d in decks)
    stats = pd.DataFrame([r for r, _ in res])
    stats["kit"] = [d[0].kit.name for d in decks]
    stats["load_cpu"] = stats["kit"].map(loads)
    stats.to_csv(OUT / f"{a.tag}_decks.csv", index=False)
    pd.concat([t for _, t in res if len(t)], ignore_index=True).to_csv(OUT / f"{a.tag}_tables.csv", index=False)
    (OUT / f"{a.tag}_meta.json").write_text(json.dumps({"wall": time.time() - t0, "jobs": a.jobs, "loads": loads}))
    print(stats.to_string(), file=sys.stderr)
