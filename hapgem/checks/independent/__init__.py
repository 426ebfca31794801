"""`hapgem independent LIB ... --kit K --corner C`: every entry type of a written Liberty re-simulated at
chosen points with decks, stimulus, measurement and reduction of its own, and compared (issue 21).

Written apart from the engine: it uses the kit (netlist in the view the file's header names, model
line, pg pins, the kit's energy reading and clocked booking, its .spiceinit), the Liberty reader (the
file under test; the kit's shipped Liberty for functions, units and limits), the cells' logic and
specs, ngspice through hapgem.sim.spice.batch and its joblib pool, and compare's list of files;
never the engine's decks, stimulus, measurement, constraint bisection or result cache. Every deck
simulates, every time.

Conventions, as the written header states them (a header that states another is a disagreement):
- stimulus: linear PWL ramps from 0 to 100% of the supply, the slew thresholds' crossings the index
  value x slew_derate_from_library apart; thresholds and units from the file's header; a sequential
  cell prepared into its state by its spec's preconditioning vectors;
- delay between the input_threshold and output_threshold crossings; transition between the slew
  thresholds over the derate (plain meas lines);
- energy: the kit's reading of the supplies (sky130 "power": charge drawn from the powered pg_pins
  times their voltage; sg13g2 "mean": the mean of that and the charge returned to the grounded pins
  times the supply), integrated from the start of the input ramp until the supply current has
  settled (detected on the waveform, the window lengthened where it had not), less the settled
  current x window, less C*V^2/2 on every output edge, divided among the outputs switching together;
  clocked arcs as the kit's [energy.clocked] books them (arcs.py says how each entry is measured);
- leakage of the settled held state (read at 1, 3, 10 and 30 ms: 1 ms is not enough at 1 V),
  gmin as the header states (held.py);
- constraints by a search of our own on the header's criterion, several copies of the cell at
  several offsets a transient (search.py); where both output polarities judge a min_pulse_width
  (or, with --holding, a held output judges a setup or hold too), the largest;
- pin capacitance: the settled input charge over the supply, in the state and at the slew the header states;
  the charge during the ramp alone is noted beside each row;
- timing_type, timing_sense and function from the logic; units, thresholds and limits against the
  kit's shipped header, transitions scaled by the slew scale the header's grid note states.

Points (`--points N`): N per index axis, spread from the first to the last (1: the first; 2: the
first and the last; every point where an axis has N or fewer). Each deck holds one point: one state,
one input slew and load (its edges there and back), or one constraint point's search.

The table: one row per compared value (cell, entry, pin, related_pin, when, index_1, index_2,
written, independent, error, deck, note), in the file's units. error = (written - independent) /
max(|independent|, floor): the floors sit below what they guard: FLOOR_ENERGY (0.01 fJ) under
energies (0 where the header books an edge on the output's arc), the search's bracket (1 ps x the slew
scale) under constraints (the smallest written: 20 ps); none elsewhere. A text entry (units, senses,
types, functions) is 0 where equal and 1 where not; a value written where the kit has none, or
missing where it has one, is 1.
"""
from __future__ import annotations

import dataclasses
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd
from joblib import delayed

from hapgem import HapgemError
from hapgem.checks import compare
from hapgem.checks.independent import arcs, edges, held, library, search
from hapgem.kit.kit import liberty_view, load_corner, load_kit
from hapgem.sim import spice

COLUMNS = ["cell", "entry", "pin", "related_pin", "when", "index_1", "index_2", "written", "independent",
           "error", "deck", "note"]
FLOOR_ENERGY = 1e-17        # J: 0.01 fJ, under every energy compared (the smallest in the samples: 0.25 fJ)
WORK = Path("build") / "independent"


@dataclass
class Check:
    """One file's check: its rows, and what was measured, so that a copy of the file with the same
    cells and grids can be compared again without simulating (recheck)."""
    path: Path
    lib: library.Library
    requests: list = field(default_factory=list)     # (cell, [arcs.Request])
    fixed: list = field(default_factory=list)        # rows that need no simulation
    measured: dict = field(default_factory=dict)     # (cell, key) -> measurement
    rows: pd.DataFrame | None = None
    cpu: float = 0.0                                  # ngspice CPU s
    decks: int = 0


@dataclass(frozen=True)
class Choice:
    """What is simulated: `points` per index axis; `whens`, that many leakage states per cell (all
    when None; fewer leave cell_leakage_power out); `holding`, constraints also judged in the states
    where the output holds (see search.py)."""
    points: int = 2
    whens: int | None = None
    holding: bool = False


def plan(lib: library.Library, cell: str, choice: Choice):
    """(behaviour, requests needing simulation, rows needing none) of one cell."""
    b = library.behaviour(lib.kit, lib, cell)
    n = choice.points
    requests = (arcs.timing_requests(lib, b, n) + arcs.power_requests(lib, b, n) + arcs.hidden_requests(lib, b, n)
                + arcs.capacitance_requests(lib, b) + held.requests(lib, b, choice.whens))
    if b.sequential:
        requests += search.requests(lib, b, n, choice.holding)
    return b, requests, library.logic_rows(lib, b) + library.pin_limit_rows(lib, cell)


def simulate(lib: library.Library, b: library.Behaviour, key, work: Path, what: str = ""):
    """One deck (run in a pool worker): (its measurement, ngspice CPU s). A failure names the
    entries and points the deck was for (`what`) before the cell and the deck."""
    try:
        return _simulate(lib, b, key, work)
    except HapgemError as exc:
        raise HapgemError(f"{what}: {exc}" if what else str(exc)) from None


def _simulate(lib: library.Library, b: library.Behaviour, key, work: Path):
    if isinstance(key, edges.Toggle):
        m = edges.measure(lib, b, key, work)
        return m, m.cpu
    if key[0] == "leakage":
        power, deck, note, cpu = held.measure(lib, b, key[1], work)
        return (power, deck, note), cpu
    value, deck, note, cpu = search.measure(lib, b, *key[1:], work=work)
    return (value, deck, note), cpu


def check(paths, kit_name: str, corner_name: str, cells=None, choice: Choice = Choice(), jobs: int = 1,
          work: Path = WORK, progress: bool = True) -> list[Check]:
    """Every file's entries at the chosen points, simulated in one pool."""
    if choice.points < 1:
        raise HapgemError(f"--points must be 1 or more, got {choice.points}")
    checks, jobs_list = [], []
    for path in compare.liberty_files(paths):
        kit = load_kit(kit_name, view=liberty_view(path))
        lib = library.open_library(path, kit, load_corner(kit, corner_name))
        names = [c for c in lib.cells if cells is None or c in cells]
        if not names:
            continue
        chk = Check(path, lib, fixed=library.header_rows(lib))
        # What a worker needs of the file: its conventions, not its parsed tables.
        slim = dataclasses.replace(lib, lib=None, cells={})
        for cell in names:
            b, requests, fixed = plan(lib, cell, choice)
            chk.fixed += fixed
            chk.requests.append((cell, requests))
            needs = {}
            for r in requests:
                for k in r.toggles:
                    needs.setdefault(k, []).append(r.what)
            for k, whats in needs.items():
                what = "; ".join(whats[:3]) + (f" and {len(whats) - 3} more" if len(whats) > 3 else "")
                jobs_list.append((chk, slim, b, k, what))
        checks.append(chk)
    if cells:
        missing = sorted(set(cells) - {c for chk in checks for c, _ in chk.requests})
        if missing:
            raise HapgemError(f"no file given holds {', '.join(missing)}")
    if not checks:
        raise HapgemError("no cell to check")
    t0 = time.time()
    results = spice.pool(max(1, min(jobs, len(jobs_list))))(
        delayed(simulate)(slim, b, k, Path(work), what) for _, slim, b, k, what in jobs_list)
    for (chk, _, b, k, _), (m, cpu) in zip(jobs_list, results):
        chk.measured[(b.name, k)] = m
        chk.cpu += cpu
        chk.decks += 1
    if progress:
        print(f"hapgem independent: {len(jobs_list)} decks in {time.time() - t0:.0f} s, ngspice CPU "
              f"{sum(c.cpu for c in checks):.0f} s", file=sys.stderr, flush=True)
    for chk in checks:
        chk.rows = table(chk.fixed + made(chk.requests, chk.measured), chk.lib)
    return checks


def made(requests, measured: dict) -> list[dict]:
    """The rows of every request from the measurements."""
    out = []
    for cell, reqs in requests:
        m = {k: v for (c, k), v in measured.items() if c == cell}
        for r in reqs:
            out += r.make(m)
    return out


def recheck(chk: Check, path: Path, choice: Choice) -> pd.DataFrame:
    """The rows of another file (a planted copy) with the same cells and grids, against what `chk`
    measured: no simulation. An entry `chk` did not simulate is an error."""
    lib = library.open_library(Path(path), chk.lib.kit, chk.lib.corner)
    rows, requests = library.header_rows(lib), []
    for cell, _ in chk.requests:
        b, reqs, fixed = plan(lib, cell, choice)
        rows += fixed
        for r in reqs:
            for k in r.toggles:
                if (cell, k) not in chk.measured:
                    raise HapgemError(f"{path}: cell {cell} needs a simulation the first check did not run")
        requests.append((cell, reqs))
    return table(rows + made(requests, chk.measured), lib)


# --- the table ---------------------------------------------------------------------------------------

def floor(entry: str, lib: library.Library) -> float:
    """The floor under an entry's relative error, in the file's units (see the module docstring)."""
    if entry.startswith(("internal_power", "hidden_power")):
        return FLOOR_ENERGY / (lib.conv.voltage * lib.conv.cap)
    if entry.endswith("_constraint"):
        return search.STEP * lib.slew_scale / lib.conv.time
    return 0.0


def error(written, independent, floor_value: float = 0.0) -> float:
    """(written - independent) / max(|independent|, floor); text: 0 equal, 1 not; missing on one side: 1."""
    missing = lambda x: x is None or (isinstance(x, float) and np.isnan(x))
    if missing(written) or missing(independent):
        return 0.0 if missing(written) and missing(independent) else 1.0
    if isinstance(written, str) or isinstance(independent, str):
        return 0.0 if str(written) == str(independent) else 1.0
    scale = max(abs(float(independent)), floor_value)
    if scale == 0:
        return 0.0 if float(written) == 0 else float("inf")
    return (float(written) - float(independent)) / scale


def table(rows: list[dict], lib: library.Library) -> pd.DataFrame:
    df = pd.DataFrame(rows, columns=[c for c in COLUMNS if c != "error"])
    df["error"] = [error(w, i, floor(e, lib)) for e, w, i in zip(df["entry"], df["written"], df["independent"])]
    return df[COLUMNS]


def summary(df: pd.DataFrame) -> pd.DataFrame:
    """Per entry type: n, the worst error (signed, where), the median |error|."""
    out = []
    for entry, g in df.groupby("entry", sort=False):
        k = g["error"].abs().idxmax()
        w = g.loc[k]
        where = " ".join(str(x) for x in (w["cell"], w["pin"], w["related_pin"], w["when"]) if x)
        out.append({"entry": entry, "n": len(g), "worst": w["error"], "median |error|": g["error"].abs().median(),
                    "worst at": where, "written": w["written"], "independent": w["independent"]})
    return pd.DataFrame(out)


def _fmt(x) -> str:
    if isinstance(x, float):
        return f"{x:.6g}"
    return "—" if x is None else str(x)


def markdown(checks: list[Check], kit: str, corner: str) -> str:
    lines = [f"# Independent check: {kit} {corner}", ""]
    for chk in checks:
        lines += [f"## {chk.path}", "", f"{chk.decks} decks, ngspice CPU {chk.cpu:.0f} s.", "",
                  "| entry | n | worst error | median abs error | worst at | written | independent |",
                  "|---|---|---|---|---|---|---|"]
        for _, s in summary(chk.rows).iterrows():
            lines.append(f"| {s['entry']} | {s['n']} | {100 * s['worst']:+.2f}% | {100 * s['median |error|']:.2f}% | "
                         f"{s['worst at']} | {_fmt(s['written'])} | {_fmt(s['independent'])} |")
        lines += ["", "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
        for _, r in chk.rows.iterrows():
            lines.append("| " + " | ".join(f"{100 * r[c]:+.2f}%" if c == "error" else _fmt(r[c]) for c in COLUMNS) + " |")
        lines.append("")
    return "\n".join(lines)


def run(args) -> None:
    checks = check(args.liberty, args.kit, args.corner, args.cells, Choice(args.points, holding=args.holding),
                   args.jobs, Path(args.work))
    for chk in checks:
        print(f"{chk.path}: {chk.decks} decks, ngspice CPU {chk.cpu:.0f} s")
        for _, s in summary(chk.rows).iterrows():
            print(f"  {s['entry']:34s} n {s['n']:3d}  worst {100 * s['worst']:+8.2f}%  median |error| "
                  f"{100 * s['median |error|']:6.2f}%  ({s['worst at']}: written {_fmt(s['written'])}, "
                  f"independent {_fmt(s['independent'])})")
    if args.csv:
        path = Path(args.csv)
        path.parent.mkdir(parents=True, exist_ok=True)
        pd.concat([c.rows.assign(file=str(c.path)) for c in checks]).to_csv(path, index=False)
    if args.report:
        path = Path(args.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(markdown(checks, args.kit, args.corner))


def register(sub):
    p = sub.add_parser("independent", help="every entry type of a written Liberty against simulations of our own")
    p.add_argument("liberty", nargs="+", help="Liberty files written by Hapgem, or folders of them")
    p.add_argument("--kit", required=True, help="a kit of hapgem/kit/kits/")
    p.add_argument("--corner", required=True, help="the operating condition the files are for")
    p.add_argument("--cells", nargs="+", help="only these cells of the files")
    p.add_argument("--points", type=int, default=2, help="points per index axis, first to last (default 2)")
    p.add_argument("--holding", action="store_true",
                   help="constraints also judged where the output holds (the largest value is compared)")
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--report", help="markdown report to write")
    p.add_argument("--csv", help="the table, one row per compared value")
    p.add_argument("--work", default=str(WORK), help="where decks, logs and waveforms are kept (default %(default)s)")
    p.set_defaults(func=run)
