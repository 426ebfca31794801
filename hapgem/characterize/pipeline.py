"""`hapgem characterize`: kit + operating condition + cells -> decks -> ngspice -> tables -> Liberty.

Per cell: a DC deck finds the truth table (hence the Liberty `function`) and the state-dependent
leakage; the function gives the arcs (every input and side state that flips an output) and the
non-switching toggles (hidden power); one transient deck per arc runs all its grid points.
All decks of all cells go through one joblib pool.
"""
from __future__ import annotations

import dataclasses
import itertools
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd
from joblib import Parallel, delayed

from hapgem import HapgemError
from hapgem.liberty import read as lr
from hapgem.cells import logic
from hapgem.sim import measure
from hapgem.sim import spice
from hapgem.kit.kit import Corner, Kit, load_corner, load_kit
from hapgem.sim.measure import Setup


@dataclass
class CellPlan:
    """What is known about a cell before its transients run."""
    cell: str
    subckt: object
    grids: lr.CellGrids
    truth: dict                      # output -> {input bits: 0/1}
    leakage: list                    # [(when, value in leakage_power_unit)]
    arcs: list                       # [logic.Sensitisation]
    hidden: list                     # [(pin, side state)]
    dc_cache_hit: bool = False
    decks: list = field(default_factory=list)   # [(spice.Deck, related_pin, senses, side, points)]


# --- conventions that need a measurement ------------------------------------------------------

def load_share(shipped_lib, inverter: str) -> tuple[float, float]:
    """Shares of C*V^2 to take out of a rising and a falling output's energy, as the kit did.

    Read from the shipped reference inverter: the slopes of rise_power and fall_power against load
    at the fastest input, per V^2. The energy Hapgem reads (the mean of supply and ground charge,
    times V) grows by C*V^2/2 per edge, so the share is 0.5 less that slope: sky130 (+0.5 / -0.5)
    gives about 0 / 1, sg13g2 (0 / 0) gives 0.5 / 0.5. The internal-power study measured this
    against every table of the default cells (reports/internal_power_study.md).
    """
    cell = shipped_lib.get_group("cell", inverter)
    v = lr.attr(shipped_lib, "nom_voltage")
    slopes = {}
    for pin in lr.pins(cell, "output"):
        for ip in pin.get_groups("internal_power"):
            for kind in ("rise_power", "fall_power"):
                tab = lr.table(ip, kind)
                if tab is not None and tab[1] is not None and kind not in slopes:
                    slopes[kind] = float(np.polyfit(tab[1], tab[2][0], 1)[0]) / (v * v)
    if len(slopes) != 2:
        raise HapgemError(f"shipped Liberty has no 2-D rise_power and fall_power on {inverter} to read "
                          f"the load-energy convention from")
    return 0.5 - slopes["rise_power"], 0.5 - slopes["fall_power"]


def make_setup(kit: Kit, corner: Corner, shipped_lib, slew_scale: float = 1.0) -> Setup:
    conv = lr.conventions(shipped_lib)
    max_slew = max(lr.cell_grids(shipped_lib, kit.reference_inverter).delay_slew)
    # Long enough for the slowest output to settle (checked on every point, never assumed).
    settle = max(2e-9, 4 * max_slew * slew_scale * conv.time)
    return Setup(kit, corner, conv, settle, slew_scale, load_share(shipped_lib, kit.reference_inverter))


def slew_ratio(kit: Kit, corner: Corner, shipped_lib, jobs: int, use_cache: bool) -> tuple[float, str]:
    """Output slew of the reference inverter at this corner over that at signoff-check (mid grid point).

    At sensor-sleep the slew grid is the shipped one times this ratio; at signoff-check it is 1.
    """
    if corner.shipped:
        return 1.0, "slew grid as shipped"
    signoff = load_corner(kit, "signoff-check")
    grids = lr.cell_grids(shipped_lib, kit.reference_inverter)
    sub = kit.subckt(kit.reference_inverter)
    out, pin = sub.outputs[0], sub.inputs[0]
    i, j = len(grids.delay_slew) // 2, len(grids.delay_load[out]) // 2
    decks = []
    for c in (signoff, corner):
        setup = make_setup(kit, c, shipped_lib, 1.0 if c is signoff else 3.0)
        senses = ((out, "negative_unate"),)
        pts = measure.arc_points(setup, pin, sub.outputs, senses, [grids.delay_slew[i]],
                                 {out: (grids.delay_load[out][j],)})
        decks.append((setup, pts, _arc_deck(setup, sub, pin, {}, pts, "slew_ratio")))
    runs = Parallel(n_jobs=min(jobs, 2))(delayed(spice.run)(d, use_cache) for _, _, d in decks)
    slews = []
    for (setup, pts, deck), run in zip(decks, runs):
        df = measure.reduce_arc(setup, sub.cell, pin, sub.outputs, ((out, "negative_unate"),), {},
                                run.points, pts, f"slew ratio, deck {deck.path}")
        slews.append(df[df.table.str.endswith("_transition")].value.mean())
    ratio = slews[1] / slews[0]
    note = (f"slew grid = shipped {signoff.shipped} grid x {ratio:.4f}, the ratio of "
            f"{kit.reference_inverter} output transition (mean of rise and fall, input "
            f"{grids.delay_slew[i]:g}, load {grids.delay_load[out][j]:g}) at {corner.voltage:g} V "
            f"to that at {signoff.voltage:g} V")
    return ratio, note


# --- decks --------------------------------------------------------------------------------------

def _supplies(kit: Kit, corner: Corner):
    return [(p, kit.pg_voltage(p, corner)) for p in kit.pg_pins]


def _arc_deck(setup: Setup, sub, pin: str, side: dict, points, arc: str) -> spice.Deck:
    v = setup.vdd
    return spice.render(setup.kit, setup.corner, sub.cell, arc, "arc_tran.sp.j2",
                        title=f"{sub.cell} {arc}", subckt_text=sub.text, pins=sub.pins,
                        supplies=_supplies(setup.kit, setup.corner),
                        side=[(p, v * b) for p, b in side.items()], pin=pin,
                        outputs=sub.outputs, points=points, vdd=v)


def dc_states(setup: Setup, sub, use_cache: bool):
    """Truth table and leakage of every input state, from one DC deck."""
    kit, corner, v = setup.kit, setup.corner, setup.vdd
    sts = logic.states(sub.inputs)
    deck = spice.render(kit, corner, sub.cell, "dc_states", "dc_states.sp.j2", title=f"{sub.cell} DC states",
                        subckt_text=sub.text, pins=sub.pins, supplies=_supplies(kit, corner),
                        inputs=sub.inputs, outputs=sub.outputs,
                        states=[{"id": str(k), "levels": [(p, v * b) for p, b in s.items()]}
                                for k, s in enumerate(sts)])
    run = spice.run(deck, use_cache)
    truth = {o: {} for o in sub.outputs}
    leakage = []
    for k, s in enumerate(sts):
        res = run.points[str(k)]
        bits = tuple(s.values())
        for o in sub.outputs:
            vo = res[f"v_{o}".lower()]
            if vo > 0.9 * v:
                truth[o][bits] = 1
            elif vo < 0.1 * v:
                truth[o][bits] = 0
            else:
                raise HapgemError(f"cell {sub.cell} is not functional at {kit.name}/{corner.name}: "
                                  f"output {o} sits at {vo:.3g} V of {v:g} V in state "
                                  f"{logic.when_string(s)} (deck {deck.path})")
        power = sum(-kit.pg_voltage(p, corner) * res[f"i_{p}".lower()] for p in setup.powered_sources())
        leakage.append((logic.when_string(s), power / setup.conv.leakage))
    return truth, leakage, run


def plan_cell(setup: Setup, shipped_lib, cell: str, slew_scale: float, use_cache: bool) -> CellPlan:
    sub = setup.kit.subckt(cell)
    if not sub.outputs or not sub.inputs:
        raise HapgemError(f"cell {cell}: no inputs or outputs found in its netlist; not a combinational cell")
    shipped = lr.cell_grids(shipped_lib, cell, lr.attr(shipped_lib, "default_max_transition"))
    grids = refined(_scaled(shipped, slew_scale), setup.kit.refine)
    truth, leakage, dc_run = dc_states(setup, sub, use_cache)
    arcs, hidden = logic.sensitisations(sub.inputs, sub.outputs, truth)
    if not arcs:
        raise HapgemError(f"cell {cell}: no input flips any output; the engine supports combinational cells only")
    plan = CellPlan(cell, sub, grids, truth, leakage, arcs, hidden, dc_run.cache_hit)
    for a in arcs:
        pts = measure.arc_points(setup, a.related_pin, sub.outputs, a.senses, grids.delay_slew,
                                 {o: grids.delay_load[o] for o in sub.outputs})
        plan.decks.append((_arc_deck(setup, sub, a.related_pin, a.side_dict, pts, a.tag),
                           a.related_pin, a.senses, a.side_dict, pts))
    for pin, side in hidden:
        side = dict(side)
        pts = measure.arc_points(setup, pin, sub.outputs, (), grids.hidden_slew,
                                 {o: grids.delay_load[o][:1] for o in sub.outputs})
        tag = "hidden:" + logic.Sensitisation(pin, tuple(side.items()), ()).tag
        plan.decks.append((_arc_deck(setup, sub, pin, side, pts, tag), pin, (), side, pts))
    return plan


def _insert(grid: tuple, points: dict) -> tuple:
    """Geometric points inserted into grid intervals: points[k] of them between index k and k+1."""
    out = [grid[0]]
    for k, (a, b) in enumerate(zip(grid, grid[1:])):
        n = points.get(k, 0)
        out += [round(a * (b / a) ** (m / (n + 1)), 6) for m in range(1, n + 1)]
        out.append(b)
    return tuple(out)


def refined(g: lr.CellGrids, rules) -> lr.CellGrids:
    """The grids with the kit's [[refine]] rules applied: {variable, intervals, points}, where
    variable is input_net_transition (the delay and power slew index) or
    total_output_net_capacitance (every output's load index), and the intervals are counted on the
    shipped index (0: between its first and second value)."""
    per = {}
    for r in rules:
        if r["variable"] not in ("input_net_transition", "total_output_net_capacitance"):
            raise HapgemError(f"[[refine]] variable {r['variable']} is not an index Hapgem refines")
        for k in r["intervals"]:
            per.setdefault(r["variable"], {})[k] = int(r["points"])
    if "input_net_transition" in per:
        ins = lambda t: _insert(t, per["input_net_transition"])
        g = dataclasses.replace(g, delay_slew=ins(g.delay_slew), power_slew=ins(g.power_slew))
    if "total_output_net_capacitance" in per:
        ins = lambda t: _insert(t, per["total_output_net_capacitance"])
        g = dataclasses.replace(g, delay_load={p: ins(t) for p, t in g.delay_load.items()},
                                power_load={p: ins(t) for p, t in g.power_load.items()})
    return g


def refine_note(rules) -> str:
    return "; ".join(f"{r['variable']} index refined: {r['points']} geometric point(s) in interval(s) "
                     f"{', '.join(str(k) for k in r['intervals'])} (0 = first)" for r in rules)


def _scaled(g: lr.CellGrids, k: float) -> lr.CellGrids:
    if k == 1.0:
        return g
    s = lambda t: tuple(round(x * k, 6) for x in t)
    return lr.CellGrids(s(g.delay_slew), g.delay_load, s(g.power_slew), g.power_load, s(g.hidden_slew),
                        {p: round(v * k, 6) for p, v in g.max_transition.items()}, g.max_capacitance,
                        (s(g.constraint[0]), s(g.constraint[1])) if g.constraint else None)


# --- the pool -------------------------------------------------------------------------------------

def run_decks(decks: list[spice.Deck], jobs: int, use_cache: bool) -> list[spice.Run]:
    """All decks through one joblib pool, with progress (decks, points, time left) on stderr."""
    total_pts = sum(d.n_points for d in decks)
    # Decks planned in pool workers took the cache folder of the worker's environment, which is
    # the one it was spawned with (joblib reuses workers): this process's is the one meant.
    for d in decks:
        d.cache_root, d.work_root = spice.cache_dir(), spice.work_dir()
    results, done_pts, t0 = {}, 0, time.time()
    # Longest first, so that no slow deck starts last and runs alone: a bisection deck runs a
    # transient per trial (about 15 per point), the others one per point.
    cost = lambda k: decks[k].n_points * (15 if decks[k].template == "seq_bisect.sp.j2" else 1)
    gen = Parallel(n_jobs=jobs, return_as="generator_unordered")(
        delayed(_run_indexed)(k, decks[k], use_cache) for k in sorted(range(len(decks)), key=cost, reverse=True))
    for k, run in gen:
        results[k] = run
        done_pts += run.deck.n_points
        el = time.time() - t0
        left = el / done_pts * (total_pts - done_pts) if done_pts else 0
        print(f"  decks {len(results)}/{len(decks)}  points {done_pts}/{total_pts}  "
              f"{'cached' if run.cache_hit else f'{run.seconds:5.1f} s'}  {run.deck.cell} {run.deck.arc}"
              f"  elapsed {el:5.0f} s, left ~{left:4.0f} s", file=sys.stderr, flush=True)
    return [results[k] for k in range(len(decks))]


def _run_indexed(k, deck, use_cache):
    return k, spice.run(deck, use_cache)


@dataclass
class Result:
    written: list[Path]
    cache_hits: int
    cache_misses: int
    seconds: float


def characterize(kit_name: str, corner_name: str, cells: list[str], out: Path, jobs: int = 1,
                 use_cache: bool = True, netlist: str | None = None, sample: int = 0) -> Result:
    """netlist: another cell netlist to read instead of the kit's (a planted-fault copy);
    sample: the CI sample, every grid of the sequential cells cut to its first n points (the header
    and the library name say so)."""
    from hapgem.liberty import write as liberty_write
    from hapgem.characterize import seq_liberty
    from hapgem.characterize import sequential as seqchar
    from hapgem.cells import spec as seqspec

    t0 = time.time()
    kit = load_kit(kit_name, netlist)
    corner = load_corner(kit, corner_name)
    for cell in cells:
        kit.subckt(cell)  # unknown cells fail here, before any simulation
    shipped_path = kit.shipped_liberty(corner)
    shipped_lib = lr.read_library(shipped_path, sorted(set(cells) | {kit.reference_inverter}))
    ratio, grid_note = slew_ratio(kit, corner, shipped_lib, jobs, use_cache)
    if kit.refine:
        grid_note += "; " + refine_note(kit.refine)
    setup = make_setup(kit, corner, shipped_lib, ratio)
    # Cells with a sequential spec (hapgem/cells/<cell>.toml) go through hapgem/seqchar.py; their
    # decks share the pool and run after the combinational ones.
    sequential = [c for c in cells if seqspec.has_spec(c)]
    combinational = [c for c in cells if c not in sequential]
    plans = Parallel(n_jobs=max(1, min(jobs, len(combinational))))(
        delayed(plan_cell)(setup, shipped_lib, c, ratio, use_cache) for c in combinational)
    seq_plans = Parallel(n_jobs=max(1, min(jobs, len(sequential))))(
        delayed(seqchar.plan_cell)(setup, shipped_lib, c, ratio, use_cache, sample=sample) for c in sequential)
    decks = [d[0] for p in plans for d in p.decks] + [d.deck for p in seq_plans for d in p.decks]
    print(f"{kit.name}/{corner.name}: {len(cells)} cells, {len(decks)} decks, "
          f"{sum(d.n_points for d in decks)} points", file=sys.stderr)
    runs = iter(run_decks(decks, jobs, use_cache))
    hits = sum(p.dc_cache_hit for p in plans)
    misses = len(plans) - hits
    written = []
    for plan in plans:
        frames = []
        for deck, pin, senses, side, pts in plan.decks:
            run = next(runs)
            hits, misses = hits + run.cache_hit, misses + (not run.cache_hit)
            where = f"cell {plan.cell}, arc {deck.arc}, deck {deck.path}"
            df = measure.reduce_arc(setup, plan.cell, pin, plan.subckt.outputs, senses, side,
                                    run.points, pts, where)
            df["arc"] = deck.arc
            frames.append(df)
        table = pd.concat(frames, ignore_index=True)
        path = Path(out) / kit.name / corner.name / f"{plan.cell}.lib"
        liberty_write.write_cell(path, setup, plan, table, grid_note)
        written.append(path)
    for plan in seq_plans:
        seq_runs = [next(runs) for _ in plan.decks]
        hits += sum(r.cache_hit for r in seq_runs)
        misses += sum(not r.cache_hit for r in seq_runs)
        path = Path(out) / kit.name / corner.name / f"{plan.cell}.lib"
        seq_note = grid_note + ("; " + seqchar.sample_note(int(sample)) if sample else "")
        seq_liberty.write_cell(path, setup, plan, seq_runs, seq_note, sample)
        written.append(path)
    print(f"{kit.name}/{corner.name}: wrote {len(written)} Liberty files in {time.time() - t0:.1f} s; "
          f"cache hits {hits}, misses {misses}", file=sys.stderr)
    return Result(written, hits, misses, time.time() - t0)


def register(sub):
    p = sub.add_parser("characterize", help="characterise cells of a kit at an operating condition")
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--corner", required=True, choices=["signoff-check", "sensor-sleep"])
    p.add_argument("--cells", required=True, nargs="+")
    p.add_argument("--out", required=True, type=Path)
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--no-cache", action="store_true")
    p.add_argument("--netlist", help="another cell netlist to read instead of the kit's (a planted-fault copy)")
    p.set_defaults(func=lambda a: characterize(a.kit, a.corner, a.cells, a.out, a.jobs,
                                               not a.no_cache, a.netlist))
