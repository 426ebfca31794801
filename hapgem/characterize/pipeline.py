"""`hapgem characterize`: the one pipeline for every cell.

kit + operating condition + cell -> its arcs (from the function for gates, hapgem/characterize/
combinational.py; from the spec for sequential cells, hapgem/characterize/sequential.py) -> decks ->
ngspice (all decks of all cells through one joblib pool) -> one measurement table per cell -> one
Liberty writer (hapgem/liberty/write.py) -> `hapgem merge`. A cell's kind decides how its arcs are
found and measured (KINDS), not which pipeline it goes through.
"""
from __future__ import annotations

import dataclasses
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from joblib import delayed

from hapgem import PACKAGE_DIR, HapgemError
from hapgem.cells import spec as cell_spec
from hapgem.characterize import combinational, sequential
from hapgem.kit.kit import CLOCKED_ENERGIES, ENERGY_READINGS, REFERENCE_CONDITION, VIEWS, Corner, Kit, load_corner, load_kit
from hapgem.liberty import merge as liberty_merge
from hapgem.liberty import read as lr
from hapgem.liberty import write
from hapgem.sim import constraint, measure, spice
from hapgem.sim.measure import Setup

# How each kind of cell is planned, measured and described: a cell with a spec
# (hapgem/cells/specs/<cell>.toml) is sequential, any other a gate.
KINDS = {"combinational": combinational, "sequential": sequential}


def kind_of(cell: str):
    return KINDS["sequential" if cell_spec.has_spec(cell) else "combinational"]


def not_taken(kit: Kit, shipped_cell) -> str | None:
    """Why the engine cannot characterise a cell, read from the kit's Liberty (None: it can). Each would
    otherwise fail late, on an ngspice measurement, or be called not functional when it is not."""
    name = lr.group_name(shipped_cell)
    # A supply the kit's TOML does not name (sky130's keep-alive KAPWR, a level shifter's LOWLVPWR)
    # would be left floating.
    extra = [lr.group_name(g) for g in shipped_cell.get_groups("pg_pin") if lr.group_name(g) not in kit.pg_pins]
    if extra:
        return f"cell {name} has supply pins {', '.join(extra)} that the kit's TOML does not name"
    if kind_of(name) is sequential:
        return None
    # A DC truth table cannot see state: the kit's own library says which cells hold it.
    kind = next((k for k in ("ff", "latch", "statetable") if shipped_cell.get_groups(k)), None)
    if kind is not None:
        return (f"cell {name} holds state (its {kind} group in the kit's Liberty) and has no spec "
                f"{cell_spec.spec_path(name).relative_to(PACKAGE_DIR.parent)}")
    outs = list(lr.pins(shipped_cell, "output"))
    # A three-state output floats when disabled: a DC truth table cannot hold it to a rail.
    if any(lr.attr(p, "three_state") is not None for p in outs):
        return f"cell {name} has a three-state output; the engine takes none"
    if not any(lr.attr(p, "function") is not None for p in outs):
        return f"cell {name} has no output with a function in the kit's Liberty"
    return None


# --- the measuring setup of an operating condition ----------------------------------------------

def make_setup(kit: Kit, corner: Corner, shipped_lib, slew_scale: float = 1.0) -> Setup:
    conv = lr.conventions(shipped_lib)
    max_slew = max(lr.cell_grids(shipped_lib, kit.reference_inverter).delay_slew)
    # Long enough for the slowest output to settle (checked on every point, never assumed).
    settle = max(2e-9, 4 * max_slew * slew_scale * conv.time)
    return Setup(kit, corner, conv, settle, slew_scale)


def slew_ratio(kit: Kit, corner: Corner, shipped_lib, jobs: int, use_cache: bool,
               runs_out: list | None = None) -> tuple[float, str]:
    """Output slew of the reference inverter at this corner over that at signoff-check (mid grid point).

    A condition the kit ships no Liberty for (our low supply, at any process and temperature) takes
    signoff-check's slew grid times this ratio; a shipped corner its own grid, as shipped.
    """
    if corner.shipped:
        return 1.0, "slew grid as shipped"
    return speed_ratio(kit, corner, shipped_lib, jobs, use_cache, runs_out)


def condition_setup(kit: Kit, corner: Corner, shipped_lib, jobs: int, use_cache: bool,
                    runs_out: list | None = None) -> tuple[Setup, float, str]:
    """The Setup of an operating condition, the scale of its slew grid, and the header's note.

    The Setup's slew_scale stretches what is timed in absolute terms (settling of every step, the
    time-step cap, the bisection step) by how much slower this condition's edges are than
    signoff-check's. Where the kit ships no grid that is the grid's own scale (slew_ratio); at a
    shipped corner the grid stays as shipped and the slowdown is measured the same way (sky130's
    ss_100C_1v60 is 1.6x slower: a flop's Q had not settled in its 0.5 ns functional steps), never
    below 1, so that a fast corner keeps signoff-check's margins."""
    ratio, note = slew_ratio(kit, corner, shipped_lib, jobs, use_cache, runs_out)
    scale = ratio
    if corner.shipped and corner.name != REFERENCE_CONDITION:
        slower = speed_ratio(kit, corner, shipped_lib, jobs, use_cache, runs_out)[0]
        scale = max(1.0, slower)
        note += (f"; settling, time-step cap and bisection step x {scale:.4f} ({kit.reference_inverter} output "
                 f"transition here over that at {REFERENCE_CONDITION}: {slower:.4f}, at least 1)")
    return make_setup(kit, corner, shipped_lib, scale), ratio, note


def speed_ratio(kit: Kit, corner: Corner, shipped_lib, jobs: int, use_cache: bool,
                runs_out: list | None = None) -> tuple[float, str]:
    """The measurement of slew_ratio, at any condition."""
    signoff = load_corner(kit, REFERENCE_CONDITION)
    # An inverter that does not switch here is named as such, before its transient fails on a `meas`.
    combinational.check_function(make_setup(kit, corner, shipped_lib), shipped_lib, kit.reference_inverter,
                                 1.0, use_cache)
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
        decks.append((setup, pts, combinational.arc_deck(setup, sub, pin, {}, pts, "slew_ratio")))
    runs = spice.pool(min(jobs, 2))(delayed(spice.run)(d, use_cache) for _, _, d in decks)
    if runs_out is not None:
        runs_out += runs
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


# --- the pool -------------------------------------------------------------------------------------

# A deck part is expected to take at most this long (its model load included), so that long arcs
# spread over the workers and none runs alone at the end; and no shorter than the model load makes
# worth it (sky130's combined library loads in about 4 s). Measured by make bench
# (reports/performance.md): the longest part, the load share and the pool's busy share.
PART_SECONDS = 30.0


def run_decks(decks: list[spice.Deck], jobs: int, use_cache: bool) -> list[spice.Run]:
    """All decks through one joblib pool, each split into parts of at most PART_SECONDS expected
    (spice.parts_for), longest first, with progress (parts, points, time left) on stderr; one Run
    per deck, its parts joined."""
    # Decks planned in pool workers took the cache folder of the worker's environment, which is
    # the one it was spawned with (joblib reuses workers): this process's is the one meant.
    for d in decks:
        d.cache_root, d.work_root = spice.cache_dir(), spice.work_dir()
    work = [(k, part) for k, d in enumerate(decks) for part in spice.parts_for(d, PART_SECONDS)]
    expected = [spice.estimated_seconds(part) for _, part in work]
    total_pts, total_s = sum(d.n_points for d in decks), sum(expected)
    done, done_pts, done_s, t0 = {}, 0, 0.0, time.time()
    # Longest first, so that no long part starts last and runs alone; the estimate only orders them.
    order = sorted(range(len(work)), key=lambda n: -expected[n])
    gen = spice.pool(jobs, return_as="generator_unordered")(
        delayed(_run_indexed)(n, work[n][1], use_cache) for n in order)
    for n, run in gen:
        done[n] = run
        done_pts += run.deck.n_points
        done_s += expected[n]
        el = time.time() - t0
        left = el / done_s * (total_s - done_s) if done_s else 0
        print(f"  decks {len(done)}/{len(work)}  points {done_pts}/{total_pts}  "
              f"{'cached' if run.cache_hit else f'{run.seconds:5.1f} s'}  {run.deck.cell} {run.deck.arc}"
              f"  elapsed {el:5.0f} s, left ~{left:4.0f} s", file=sys.stderr, flush=True)
    return [spice.joined(d, [done[n] for n in range(len(work)) if work[n][0] == k])
            for k, d in enumerate(decks)]


def measured(setup: Setup, shipped_lib, ratio: float, use_cache: bool, sample: int, plans: list,
             jobs: int) -> tuple[list, dict, list, dict]:
    """Every planned cell's decks run and reduced to its measurement table: (plans, cell -> table,
    every run, cell -> its windows' stretch where it is not 1). A cell one of whose windows had not settled (measure.Unsettled) is planned again
    with every window twice as long and run again, at most measure.SETTLE_DOUBLINGS times; then
    its error stands."""
    plans = {p.cell: p for p in plans}
    tables, all_runs, pending, stretched = {}, [], list(plans.values()), {}
    for doubling in range(measure.SETTLE_DOUBLINGS + 1):
        runs = iter(run_decks([d for p in pending for d in p.spice_decks()], jobs, use_cache))
        unsettled = {}
        for plan in pending:
            cell_runs = [next(runs) for _ in plan.spice_decks()]
            all_runs += cell_runs
            try:
                tables[plan.cell] = kind_of(plan.cell).measure_cell(setup, plan, cell_runs)
            except measure.Unsettled as exc:
                if doubling == measure.SETTLE_DOUBLINGS:
                    raise HapgemError(f"{exc} (every window {2 ** doubling}x as long)") from None
                unsettled[plan.cell] = exc
        if not unsettled:
            break
        longer = dataclasses.replace(setup, settle_stretch=2.0 ** (doubling + 1))
        for cell, exc in unsettled.items():
            stretched[cell] = longer.settle_stretch
            print(f"{cell}: windows {longer.settle_stretch:g}x as long ({exc})", file=sys.stderr)
        pending = spice.pool(max(1, min(jobs, len(unsettled))))(
            delayed(kind_of(c).plan_cell)(longer, shipped_lib, c, ratio, use_cache, sample=sample) for c in unsettled)
        plans.update({p.cell: p for p in pending})
    return [plans[c] for c in plans], tables, all_runs, stretched


def _run_indexed(k, deck, use_cache):
    return k, spice.run(deck, use_cache)


def writable_folder(folder: Path, option: str) -> None:
    """Make the folder and write a probe file in it, so that a file in its place, a read-only folder
    or a full disk is a one-line error before the simulation, not a traceback after it."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as exc:
        raise HapgemError(f"{option}: cannot write in {folder}: {exc.strerror}") from None


@dataclass
class Result:
    written: list[Path]
    cache_hits: int
    cache_misses: int
    seconds: float
    # For the accounting of make bench (hapgem/characterize/bench.py): every run, the planning's
    # (DC states, functional checks, the slew ratio) and the pool's (parts joined per deck), the
    # pool's wall time, its jobs, and every measurement table.
    planning_runs: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    pool_seconds: float = 0.0
    jobs: int = 1
    tables: dict = field(default_factory=dict)


# The library-wide limits a kit's header states and ours carries over (issue 21): the largest input
# transition a pin without its own takes (scaled with the slew grid where the kit ships no Liberty
# of the condition), and the load and fanout limits where the kit states them (sg13g2 does, sky130
# not). Each pin's own max_transition / max_capacitance is the kit's (liberty/read.cell_grids).
LIBRARY_LIMITS = ("default_max_transition", "default_max_capacitance", "default_max_fanout")


def library_limits(shipped_lib, slew_scale: float) -> list[tuple[str, float]]:
    """(attribute, value) of the kit header's LIBRARY_LIMITS it states; default_max_transition times
    the slew grid's scale."""
    out = []
    for name in LIBRARY_LIMITS:
        value = lr.attr(shipped_lib, name)
        if value is not None:
            out.append((name, round(float(value) * slew_scale, 6) if name == "default_max_transition" else float(value)))
    if not out or out[0][0] != "default_max_transition":
        raise HapgemError("the kit's shipped Liberty states no default_max_transition")
    return out


def limits_note(limits: list) -> str:
    names = ", ".join(name for name, _ in limits)
    return (f"Limits as the kit's header and pins give them: each pin's max_transition and max_capacitance, "
            f"the library's {names}; every max_transition x the slew grid's scale where the grid is scaled.")


def header(setup: Setup, grid_note: str, sample: int = 0, what: str = "cells",
           limits: list | None = None) -> dict:
    """The library header every per-cell file carries (merge checks that they agree); `what` names
    the cells of a sample; limits: library_limits."""
    kit, corner = setup.kit, setup.corner
    name = write.library_name(kit, corner)
    if sample:
        grid_note += "; " + lr.sample_note(int(sample), what)
        name += write.SAMPLE_SUFFIX
    # The constraint criterion is a library-wide statement: every file carries it, so that
    # sequential and combinational per-cell files merge under one header.
    return {"name": name, "kit": {"name": kit.name, "library": kit.library,
                                  "reference_inverter": kit.reference_inverter},
            "corner": {"name": corner.name, "section": corner.section, "voltage": corner.voltage,
                       "temperature": corner.temperature},
            "conv": dataclasses.asdict(setup.conv), "shipped_name": kit.shipped_liberty(corner).name,
            "grid_note": grid_note, "energy_reading": kit.energy_reading,
            "energy_text": ENERGY_READINGS[kit.energy_reading], "clocked_energy": kit.clocked_energy,
            "clocked_text": {w: CLOCKED_ENERGIES[w] for w in sorted(set(kit.clocked_energy.values()))},
            "gmin": measure.LEAKAGE_GMIN, "limits": limits or [],
            "settle": {"check": measure.SETTLE_CHECK, "share": measure.SETTLE_SHARE, "floor_fj": round(measure.SETTLE_FLOOR_PER_VOLT * setup.vdd * 1e15, 4),
                       "doublings": measure.SETTLE_DOUBLINGS, "after_ns": round(setup.after_ramp() * 1e9, 4),
                       "hidden_ns": round(setup.after_ramp(0.0) * 1e9, 4)},
            "notes": [kit.view_note(), constraint.criterion_note(setup)] + ([limits_note(limits)] if limits else []),
            "opc": write.operating_condition_name(corner),
            "voltage_map": [(p, kit.pg_voltage(p, corner)) for p in kit.pg_pins]}


def characterize(kit_name: str, corner_name: str, cells: list[str], out: Path, jobs: int = 1,
                 use_cache: bool = True, netlist: str | None = None, sample: int = 0,
                 tables: Path | None = None, view: str | None = None) -> Result:
    """view: the netlist view (schematic or extracted; default the kit's);
    netlist: another cell netlist of that view to read instead of the kit's (a planted-fault copy);
    sample: the CI sample, every grid cut to its first n points (the header and the library name
    say so); tables: also write there the writer's whole input, each cell's measurement table
    (<cell>.table.csv), description (<cell>.cell.json) and header (<cell>.header.json)."""
    t0 = time.time()
    kit = load_kit(kit_name, netlist, view)
    corner = load_corner(kit, corner_name)
    for cell in cells:
        kit.subckt(cell)  # unknown cells fail here, before any simulation
    writable_folder(Path(out) / kit.name / corner.name, "--out")  # and an unwritable output folder
    shipped_path = kit.shipped_liberty(corner)
    shipped_lib = lr.read_library(shipped_path, sorted(set(cells) | {kit.reference_inverter}))
    for c in cells:
        why = not_taken(kit, shipped_lib.get_group("cell", c))
        if why:
            raise HapgemError(why)
    planning_runs = []
    setup, ratio, grid_note = condition_setup(kit, corner, shipped_lib, jobs, use_cache, planning_runs)
    if kit.refine:
        grid_note += "; " + lr.refine_note(kit.refine)
    # Sequential cells plan after the gates (their functional check runs first), so that their
    # decks, the long bisections among them, share the pool with everything else.
    order = sorted(cells, key=lambda c: kind_of(c) is sequential)
    plans = spice.pool(max(1, min(jobs, len(order))))(
        delayed(kind_of(c).plan_cell)(setup, shipped_lib, c, ratio, use_cache, sample=sample) for c in order)
    decks = [d for p in plans for d in p.spice_decks()]
    print(f"{kit.name}/{corner.name}: {len(cells)} cells, {len(decks)} decks, "
          f"{sum(d.n_points for d in decks)} points", file=sys.stderr)
    planning_runs += [r for p in plans for r in p.planning_runs]
    t_pool = time.time()
    plans, tables_out, all_runs, stretched = measured(setup, shipped_lib, ratio, use_cache, sample, plans, jobs)
    t_pool = time.time() - t_pool
    hits = sum(r.cache_hit for r in planning_runs + all_runs)
    misses = len(planning_runs) + len(all_runs) - hits
    kinds = {kind_of(c) for c in cells}
    head = header(setup, grid_note, sample, {sequential: "sequential cells", combinational: "gates"}.get(
        kinds.pop() if len(kinds) == 1 else None, "cells"), library_limits(shipped_lib, ratio))
    written = []
    for plan in plans:
        kind = kind_of(plan.cell)
        table = tables_out[plan.cell]
        path = Path(out) / kit.name / corner.name / f"{plan.cell}.lib"
        description = kind.describe(setup, plan, table)
        if plan.cell in stretched:
            description["note"] = (f"every measured window {stretched[plan.cell]:g}x as long as the header "
                                   f"states: at that length one had not settled")
        write.write_cell(path, head, description, table)
        written.append(path)
        if tables:
            write.save_input(Path(tables), head, description, table)
    print(f"{kit.name}/{corner.name}: wrote {len(written)} Liberty files in {time.time() - t0:.1f} s; "
          f"cache hits {hits}, misses {misses}", file=sys.stderr)
    return Result(written, hits, misses, time.time() - t0, planning_runs, all_runs, t_pool, jobs, tables_out)


def merge(out_dir: Path, kit_name: str, corner_name: str) -> Path:
    """`hapgem merge`: the per-cell files of one kit and operating condition into one library."""
    kit = load_kit(kit_name)
    corner = load_corner(kit, corner_name)
    return liberty_merge.merge(Path(out_dir) / kit.name / corner.name,
                               Path(out_dir) / f"{write.library_name(kit, corner)}.lib")


def register(sub):
    p = sub.add_parser("characterize", help="characterise cells of a kit at an operating condition")
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--corner", required=True, help="an operating condition of hapgem/kit/corners.toml, or a "
                                                   "shipped corner as the kit names it (ss_100C_1v60)")
    p.add_argument("--cells", required=True, nargs="+")
    p.add_argument("--out", required=True, type=Path)
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--no-cache", action="store_true")
    p.add_argument("--netlist", help="another cell netlist to read instead of the kit's (a planted-fault copy)")
    p.add_argument("--view", choices=VIEWS, help="netlist view: the kit's layouts extracted by magic, or its "
                                                  "schematic netlist (default: the view the kit's TOML names)")
    p.add_argument("--sample", type=int, default=0, help="cut every grid to its first N points (a CI sample)")
    p.add_argument("--tables", type=Path, help="also write each cell's measurement table and description here")
    p.set_defaults(func=lambda a: characterize(a.kit, a.corner, a.cells, a.out, a.jobs,
                                               not a.no_cache, a.netlist, a.sample, a.tables, a.view))
    p = sub.add_parser("merge", help="merge per-cell Liberty files into one library")
    p.add_argument("dir", type=Path)
    p.add_argument("--kit", required=True)
    p.add_argument("--corner", required=True)
    p.set_defaults(func=lambda a: merge(a.dir, a.kit, a.corner))
