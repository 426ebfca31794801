"""`hapgem bench` (make bench): what one cell costs, against the naive one-process-per-point way.

Characterises one cell with no cache and prints decks, ngspice processes, model loads, simulated
points, wall and CPU time; then runs a sample of points the naive way (one ngspice process, hence one
model load, per point) and scales that to the whole table as a ratio.
"""
from __future__ import annotations

import sys
import tempfile
import time
from pathlib import Path

from joblib import delayed

from hapgem.characterize import combinational
from hapgem.characterize import pipeline as ch
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import spice


def bench(kit_name: str, corner_name: str, cell: str, jobs: int, naive_sample: int = 8) -> dict:
    kit = load_kit(kit_name)
    corner = load_corner(kit, corner_name)
    shipped = lr.read_library(kit.shipped_liberty(corner), sorted({cell, kit.reference_inverter}))
    ratio, _ = ch.slew_ratio(kit, corner, shipped, jobs, use_cache=True)
    setup = ch.make_setup(kit, corner, shipped, ratio)
    t0 = time.time()
    plan = combinational.plan_cell(setup, shipped, cell, ratio, use_cache=False)
    decks = [d[0] for d in plan.decks]
    runs = ch.run_decks(decks, jobs, use_cache=False)
    wall = time.time() - t0
    points = sum(d.n_points for d in decks)
    cpu = sum(r.cpu for r in runs)
    # Naive: the first arc's points one per process, a sample of them.
    deck0, pin, senses, side, pts = plan.decks[0]
    step = max(1, len(pts) // naive_sample)
    sample = pts[::step][:naive_sample]
    singles = [combinational.arc_deck(setup, plan.subckt, pin, side, [p], f"naive_{p['id']}") for p in sample]
    t1 = time.time()
    naive_runs = spice.pool(jobs)(delayed(spice.run)(d, False) for d in singles)
    naive_wall_sample = time.time() - t1
    per_point_cpu = sum(r.cpu for r in naive_runs) / len(naive_runs)
    naive_cpu = per_point_cpu * points
    naive_wall = naive_cpu / jobs
    figures = {"cell": cell, "decks": len(decks) + 1, "ngspice processes": len(decks) + 1,
               "model loads": len(decks) + 1, "points": points, "wall s": round(wall, 1),
               "ngspice CPU s": round(cpu, 1), "naive CPU s per point": round(per_point_cpu, 2),
               "naive wall s (estimated, same jobs)": round(naive_wall, 1),
               "naive processes": points, "speed-up (naive wall / wall)": round(naive_wall / wall, 1),
               "jobs": jobs, "naive sample points": len(sample),
               "naive sample wall s": round(naive_wall_sample, 1)}
    return figures


def register(sub):
    p = sub.add_parser("bench", help="time one cell's characterisation against one process per point")
    p.add_argument("--kit", required=True)
    p.add_argument("--corner", required=True)
    p.add_argument("--cell", required=True)
    p.add_argument("--jobs", type=int, default=1)

    def run(a):
        figures = bench(a.kit, a.corner, a.cell, a.jobs)
        print("| figure | value |\n|---|---|")
        for k, v in figures.items():
            print(f"| {k} | {v} |")
    p.set_defaults(func=run)
