"""`hapgem bench` (make bench): what the default run costs, accounted, into reports/performance.md.

One run on this machine, from an empty result cache (a fresh folder; the user's cache is untouched):
  1. the model load per kit, measured;
  2. every kit and operating condition of the default set, characterised as `make` does: decks,
     parts, points, ngspice processes (= model loads), CPU split into model loads, DC / functional
     planning runs, arc transients and bisection trials, wall, the pool's busy share, the longest
     part, the floor (transient CPU over the cores), and the cost of a device step refitted;
  3. the same default set again on the now full cache (the cache-hit re-run);
  4. side by side on the same cells: ours against one ngspice process per point (the naive way),
     for a combinational arc and for a setup table (naive: each point bisects the whole range);
  5. how the cost grows: 1, 4 and 16 gates per kit at signoff-check, each from an empty cache.
Nothing here is asserted: it is measured and written down.
"""
from __future__ import annotations

import dataclasses
import os
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np
from joblib import delayed
from joblib.externals.loky import get_reusable_executor

from hapgem import HapgemError
from hapgem.characterize import combinational, sequential
from hapgem.characterize import pipeline as ch
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty.write import atomic_write
from hapgem.sim import constraint, spice

# Gates for the growth table: the first 1, 4 and 16 of each list (all in the kit's shipped library;
# sky130's pass the extraction check).
GROWTH_CELLS = {
    "sky130": ["inv_1", "buf_1", "nand2_1", "o21ai_2", "nor2_1", "and2_1", "or2_1", "xor2_1", "a21oi_1",
               "mux2_1", "nand3_1", "nor3_1", "a22oi_1", "o22ai_1", "xnor2_1", "a21o_1"],
    "sg13g2": ["inv_1", "buf_1", "nand2_1", "a21oi_1", "nor2_1", "and2_1", "or2_1", "xor2_1", "o21ai_1",
               "mux2_1", "nand3_1", "nor3_1", "a22oi_1", "xnor2_1", "nand2b_1", "nor2b_1"],
}
GROWTH_SIZES = (1, 4, 16)
# The naive way's cases: a gate's first arc, and a flop's setup table (D rising).
NAIVE_CASES = {"sky130": ("sky130_fd_sc_hd__o21ai_2", "sky130_fd_sc_hd__dfxtp_1"),
               "sg13g2": ("sg13g2_a21oi_1", "sg13g2_dfrbpq_1")}


@contextmanager
def fresh_cache():
    """An empty result cache for the duration. joblib's workers keep the environment they were
    spawned with, so the pool is shut down on the way in and out: new workers see this folder."""
    saved = os.environ.get("HAPGEM_CACHE")
    with tempfile.TemporaryDirectory(prefix="hapgem-bench-cache-") as tmp:
        get_reusable_executor().shutdown(wait=True)
        os.environ["HAPGEM_CACHE"] = tmp
        try:
            yield Path(tmp)
        finally:
            get_reusable_executor().shutdown(wait=True)
            if saved is None:
                os.environ.pop("HAPGEM_CACHE", None)
            else:
                os.environ["HAPGEM_CACHE"] = saved


def _cpu_run(text: str, kit) -> float:
    proc, _, cpu = spice.batch(text, kit)
    if proc.returncode != 0:
        raise HapgemError(f"bench: ngspice failed on a model-load deck of {kit.name}: {proc.stderr[-300:]}")
    return cpu


def model_load_cpu(kit_name: str, repeat: int = 3) -> float:
    """CPU s of one ngspice process that loads the kit's models and the reference inverter and runs
    one operating point, negligible beside the load (batch mode refuses a deck that runs nothing);
    the best of `repeat`."""
    kit = load_kit(kit_name)
    corner = load_corner(kit, "signoff-check")
    sub = kit.subckt(kit.reference_inverter)
    text = (f"* model load\n{kit.model_line(corner)}\n{sub.text}\n"
            + "".join(f"V{p} {p} 0 {v}\n" for p, v in kit.supplies(corner))
            + f"X1 {' '.join(sub.pins)} {sub.cell}\n.control\nop\n.endc\n.end\n")
    return min(_cpu_run(text, kit) for _ in range(repeat))


# --- accounting of one characterisation ----------------------------------------------------------

def account(res: ch.Result, load_cpu: float) -> dict:
    """The figures of one characterize() Result (runs from an empty cache)."""
    pool = [r for r in res.runs if not r.cache_hit]
    plan = [r for r in res.planning_runs if not r.cache_hit]
    processes = sum(r.parts for r in pool) + len(plan)
    kind = lambda r: r.deck.template
    cpu_of = lambda runs: sum(r.cpu for r in runs)
    loads_of = lambda runs: sum(r.parts for r in runs) * load_cpu
    bis = [r for r in pool if kind(r) == "seq_bisect.sp.j2"]
    arc = [r for r in pool if kind(r) != "seq_bisect.sp.j2"]
    trials = sum(int(t.trials.sum()) for t in res.tables.values() if "trials" in t)
    cons_points = sum(int(t.trials.notna().sum()) for t in res.tables.values() if "trials" in t)
    parts = [s for r in pool for s in r.part_seconds]
    transient_cpu = cpu_of(pool) + cpu_of(plan) - processes * load_cpu
    # The kit's [speed] refitted: CPU less model loads over device steps (spice.device_steps, which
    # counts a bisection point as the TOML's bisection_trials transients).
    fit = lambda runs: (cpu_of(runs) - loads_of(runs)) / max(sum(spice.device_steps(r.deck) for r in runs), 1)
    return {
        "cells": len(res.written), "decks": len(res.runs), "parts": sum(r.parts for r in res.runs),
        "points": sum(r.deck.n_points for r in res.runs),
        "processes": processes, "model loads": processes,
        "cpu load": processes * load_cpu,
        "cpu planning": cpu_of(plan) - len(plan) * load_cpu,
        "cpu arcs": cpu_of(arc) - loads_of(arc),
        "cpu bisection": cpu_of(bis) - loads_of(bis),
        "cpu": cpu_of(pool) + cpu_of(plan),
        "trials": trials, "constraint points": cons_points,
        "wall": res.seconds, "pool wall": res.pool_seconds, "jobs": res.jobs,
        "busy": cpu_of(pool) / (res.pool_seconds * res.jobs) if res.pool_seconds else float("nan"),
        "busy overall": (cpu_of(pool) + cpu_of(plan)) / (res.seconds * res.jobs),
        "longest part": max(parts, default=0.0), "parts over 60 s": sum(s > 60 for s in parts),
        "floor": transient_cpu / res.jobs,
        "fit arcs": fit(arc), "fit bisection": fit(bis),
    }


# --- the naive way -------------------------------------------------------------------------------

def _setup(kit_name: str, cells: list[str]):
    kit = load_kit(kit_name)
    corner = load_corner(kit, "signoff-check")
    shipped = lr.read_library(kit.shipped_liberty(corner), sorted(set(cells) | {kit.reference_inverter}))
    setup, ratio, _ = ch.condition_setup(kit, corner, shipped, 1, True)
    return setup, shipped, ratio


def _timed_pool(decks: list[spice.Deck], jobs: int) -> tuple[float, float, int]:
    """Wall, ngspice CPU and processes of decks run with no cache through a pool of `jobs`."""
    t0 = time.time()
    runs = spice.pool(jobs)(delayed(spice.run)(d, False) for d in decks)
    return time.time() - t0, sum(r.cpu for r in runs), len(runs)


def naive_comparison(kit_name: str, jobs: int) -> list[dict]:
    """Ours (the deck as the pool runs it, in parts) against one process per point, same cells and
    points, same jobs, no cache either way."""
    gate, flop = NAIVE_CASES[kit_name]
    setup, shipped, ratio = _setup(kit_name, [gate, flop])
    rows = []
    with fresh_cache():
        gplan = combinational.plan_cell(setup, shipped, gate, ratio, use_cache=True)
        deck, pin, senses, side, pts = gplan.decks[0]
        singles = [combinational.arc_deck(setup, gplan.subckt, pin, side, [p], f"naive:{deck.arc}:{p['id']}")
                   for p in pts]
        rows.append(_side_by_side(f"{gate} {deck.arc} (combinational arc)", deck, singles, jobs))
        fplan = sequential.plan_cell(setup, shipped, flop, ratio, use_cache=True)
        sd = next(d for d in fplan.decks if d.kind == "constraint" and d.what.timing_type.startswith("setup")
                  and d.what.pin == "D" and d.what.edge == "rise")
        singles = [constraint.render(setup, fplan.subckt, fplan.model, sd.what, [dict(p, guess=[])])
                   for p in sd.points]
        singles = [dataclasses.replace(d, arc=f"naive:{d.arc}:{p['id']}") for d, p in zip(singles, sd.points)]
        rows.append(_side_by_side(f"{flop} {sd.deck.arc} (setup table, plain bisection a point)",
                                  sd.deck, singles, jobs))
    return rows


def _side_by_side(what: str, deck: spice.Deck, singles: list[spice.Deck], jobs: int) -> dict:
    ours = spice.parts_for(deck, ch.PART_SECONDS)
    wall, cpu, procs = _timed_pool(ours, jobs)
    nwall, ncpu, nprocs = _timed_pool(singles, jobs)
    return {"case": what, "points": deck.n_points, "ours processes": procs, "ours wall": wall, "ours cpu": cpu,
            "naive processes": nprocs, "naive wall": nwall, "naive cpu": ncpu,
            "wall ratio": nwall / wall, "cpu ratio": ncpu / cpu,
            "naive serial wall / ours": ncpu / wall}


# --- the run ----------------------------------------------------------------------------------------

def bench(sets: dict[str, list[str]], corners: list[str], jobs: int, out: Path, growth: bool = True) -> dict:
    loads = {k: model_load_cpu(k) for k in sets}
    figures = {"jobs": jobs, "cores": os.cpu_count(), "load": loads, "runs": {}, "naive": [], "growth": []}
    with fresh_cache(), tempfile.TemporaryDirectory(prefix="hapgem-bench-lib-") as lib:
        t0 = time.time()
        for kit in sets:
            for corner in corners:
                print(f"bench: {kit}/{corner}, {len(sets[kit])} cells, empty cache", file=sys.stderr)
                res = ch.characterize(kit, corner, sets[kit], Path(lib), jobs=jobs)
                figures["runs"][kit, corner] = account(res, loads[kit])
        figures["default wall"] = time.time() - t0
        t0 = time.time()
        hits = misses = 0
        for kit in sets:
            for corner in corners:
                res = ch.characterize(kit, corner, sets[kit], Path(lib), jobs=jobs)
                hits, misses = hits + res.cache_hits, misses + res.cache_misses
        figures["rerun"] = {"wall": time.time() - t0, "hits": hits, "misses": misses}
    for kit in sets:
        figures["naive"] += [dict(r, kit=kit) for r in naive_comparison(kit, jobs)]
    if growth:
        for kit in sets:
            prefix = load_kit(kit).cell_prefix
            for n in GROWTH_SIZES:
                with fresh_cache(), tempfile.TemporaryDirectory(prefix="hapgem-bench-lib-") as lib:
                    print(f"bench: growth, {kit} {n} gates, empty cache", file=sys.stderr)
                    res = ch.characterize(kit, "signoff-check", [prefix + c for c in GROWTH_CELLS[kit][:n]],
                                          Path(lib), jobs=jobs)
                    figures["growth"].append(dict(account(res, loads[kit]), kit=kit, n=n))
    atomic_write(out, report(figures, sets, corners))
    return figures


def report(f: dict, sets: dict, corners: list[str]) -> str:
    jobs = f["jobs"]
    L = ["# Performance (issue 13)", "",
         f"Written by `make bench` (`hapgem bench`) from one run on this machine ({f['cores']} cores, "
         f"{jobs} jobs), {time.strftime('%Y-%m-%d')}, every characterisation from an empty result cache. "
         "CPU is ngspice's own (user + system of its processes); the model-load share is the measured "
         "load CPU times the processes; the rest is split by deck kind. Busy share: the pool's ngspice CPU "
         "over its wall x jobs. Floor: the transient CPU (everything but the model loads) over the jobs.", "",
         "## Model load", "",
         "| kit | model load CPU s (best of 3) |", "|---|---|"]
    L += [f"| {k} | {v:.2f} |" for k, v in f["load"].items()]
    L += ["", "The kits' `[speed]` (`hapgem/kit/kits/*.toml`: model load, s per device step, bisection trials a "
          "point) orders the pool's work and sizes its parts (`PART_SECONDS`); the last column of the next "
          "table refits the step cost from this run, in the TOML's terms."]
    L += ["", "## The default set, per kit and operating condition", "",
          "Cells: " + "; ".join(f"{k}: {', '.join(c)}" for k, c in sets.items()), "",
          "| kit | condition | cells | decks | parts | points | processes (model loads) | CPU load s | "
          "CPU DC / functional s | CPU arc transients s | CPU bisection s | trials / constraint point | "
          "CPU total s | wall s | pool busy | longest part s | parts > 60 s | floor s | wall / floor | "
          "fitted s per device step: arcs / bisection |",
          "|" + "---|" * 20]
    total_wall = 0.0
    for (kit, corner), a in f["runs"].items():
        total_wall += a["wall"]
        tpp = a["trials"] / a["constraint points"] if a["constraint points"] else float("nan")
        L.append(f"| {kit} | {corner} | {a['cells']} | {a['decks']} | {a['parts']} | {a['points']} | "
                 f"{a['processes']} | {a['cpu load']:.0f} | {a['cpu planning']:.0f} | {a['cpu arcs']:.0f} | "
                 f"{a['cpu bisection']:.0f} | {tpp:.1f} | {a['cpu']:.0f} | {a['wall']:.0f} | {a['busy']:.0%} | "
                 f"{a['longest part']:.1f} | {a['parts over 60 s']} | {a['floor']:.0f} | {a['wall'] / a['floor']:.2f} | "
                 f"{a['fit arcs']:.2e} / {a['fit bisection']:.2e} |")
    L += ["", f"All four from an empty cache: **{f['default wall']:.0f} s** wall ({f['default wall'] / 60:.1f} min) "
          f"at {jobs} jobs.", "",
          "## Cache-hit re-run", "",
          f"The same default set again, every condition, on the full cache: **{f['rerun']['wall']:.1f} s**, "
          f"cache hits {f['rerun']['hits']}, misses {f['rerun']['misses']}.", "",
          "## Ours against one ngspice process per point", "",
          f"Same cells, same points, {jobs} jobs, no cache either way. Ours: the deck in the parts the pool "
          "runs (one model load per part, the constraint search started from the neighbours' answers); "
          "naive: one process per point (one model load per point, the setup point bisecting its whole "
          "range). 'Naive serial' is the naive CPU run one process after another, as a script would.", "",
          "| kit | case | points | ours processes | ours wall s | ours CPU s | naive processes | naive wall s | "
          "naive CPU s | wall ratio (same jobs) | CPU ratio | naive serial / ours wall |", "|" + "---|" * 12]
    for r in f["naive"]:
        L.append(f"| {r['kit']} | {r['case']} | {r['points']} | {r['ours processes']} | {r['ours wall']:.1f} | "
                 f"{r['ours cpu']:.1f} | {r['naive processes']} | {r['naive wall']:.1f} | {r['naive cpu']:.1f} | "
                 f"{r['wall ratio']:.1f}x | {r['cpu ratio']:.1f}x | {r['naive serial wall / ours']:.1f}x |")
    if f["growth"]:
        L += ["", "## How the cost grows", "",
              "Gates at signoff-check, each set from an empty cache (the first n of "
              "`hapgem.characterize.bench.GROWTH_CELLS`). CPU per point predicts a library: its points "
              "(gates: arcs x the grid) times this, over the cores; a second condition costs about as much "
              "again (the table above).", "",
              "| kit | gates | decks | points | processes | CPU s | wall s | CPU s per point | pool busy |",
              "|" + "---|" * 9]
        for g in f["growth"]:
            L.append(f"| {g['kit']} | {g['n']} | {g['decks']} | {g['points']} | {g['processes']} | {g['cpu']:.0f} | "
                     f"{g['wall']:.0f} | {g['cpu'] / g['points']:.3f} | {g['busy']:.0%} |")
    return "\n".join(L) + "\n"


def register(sub):
    p = sub.add_parser("bench", help="account for what the default run costs (reports/performance.md)")
    p.add_argument("--set", action="append", required=True, metavar="KIT=CELL,CELL,...",
                   help="a kit and its default cells (repeat per kit)")
    p.add_argument("--corners", nargs="+", default=["signoff-check", "sensor-sleep"])
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--report", type=Path, default=Path("reports/performance.md"))
    p.add_argument("--no-growth", action="store_true", help="leave out the 1 / 4 / 16 gate table")

    def run(a):
        sets = {}
        for s in a.set:
            kit, _, cells = s.partition("=")
            if not cells:
                raise HapgemError(f"--set wants KIT=CELL,CELL,..., got '{s}'")
            sets[kit] = [c for c in cells.replace(",", " ").split() if c]
        bench(sets, a.corners, a.jobs, a.report, not a.no_growth)
        print(a.report.read_text())
    p.set_defaults(func=run)
