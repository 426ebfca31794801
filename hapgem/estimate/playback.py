"""`hapgem playback LIB --kit K --corner C`: the power estimate's per-cell figures played back in
ngspice against the kit's transistor netlist (issue 6, item 4).

The estimate (hapgem/estimate/figure.py) gives each cell six bounding (slew, load) points and, at each,
the energy of one switching event: for the output, the mean over related pins of the mean over
their internal_power groups (`when` states) of (rise_power + fall_power) / 2, plus 0.5 C V^2; plus,
for every input pin, the mean over its internal_power groups (hidden power) of (rise + fall) / 2.
Its figure is the mean over the six points of that energy times S f, in W/MHz.

Playback simulates exactly that sum. Every internal_power group the estimate reads becomes a
toggle of the kit's netlist: the group's pin (the related pin of an output group, the pin itself
of a hidden-power group) rises then falls (one full cycle) with the other inputs held in the
group's state, the input ramp at the point's slew (the library's own slew thresholds and derate),
the point's load on the output. A group without `when` stands for every side state in which the
library's `function` says the toggle flips the output (hidden power: does not), played each with an
equal share (the mean our writer puts in such a group); no state is an error. The energy of the cycle is drawn from the supplies as hapgem/sim/measure.py reads it
(the kit's reading, leakage x time taken out, over the two windows of the arc decks); the output must
swing rail to rail (a hidden toggle must leave it where it was), as in characterisation. The played-back energy per cycle at a
point is the estimate's weighted sum of these toggles' cycle energies; the estimate's own is twice
its event energy. Over a whole cycle the reading of the supplies does not matter (the charge the
powered pins deliver returns through the grounded ones), and the tables' rise + fall plus C V^2 is
what the supplies deliver, since C*V^2/2 is taken out of each edge (measure.LOAD_SHARE).

Bound: BOUND on every point and on the figure. At grid points the estimate reads our own tables,
written from the same measurement; what separates them is the simulation's repeatability (the
verifier holds re-simulated table energies to the same 5%). Where
a point lies off a table's grid the estimate's OpenSTA-style interpolation is part of what is
measured, and the report says which points those are.

Cells: combinational cells with one output (a toggle that switches two outputs cannot be split
between the estimate's per-output terms); anything else is an error naming the cell.
"""
from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.characterize import pipeline as ch
from hapgem.estimate import figure as estimate
from hapgem.kit.kit import load_corner, liberty_view, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import measure, spice

BOUND = 0.05
TEMPLATE = "playback_tran.sp.j2"


@dataclass(frozen=True)
class Toggle:
    """One internal_power group the estimate averages, as a stimulus of the netlist."""
    pin: str                 # the input toggled
    side: dict               # the other inputs, held: pin -> 0/1
    senses: tuple            # ((output, timing sense),); () for hidden power
    weight: float            # its share in the estimate's per-cycle energy
    group: str               # the group it plays, for messages

    @property
    def tag(self) -> str:
        return self.pin + "-" + ("".join(f"{p}{v}" for p, v in self.side.items()) or "none")


@dataclass
class CellPlayback:
    cell: str
    figure: estimate.CellFigure
    toggles: list
    estimate_j: list          # the estimate's energy per cycle at the six points (J)
    played_j: list            # the netlist's, from the toggles (J)
    off_grid: list            # per point: the tables that point lies off (empty: on every grid)
    deck: Path

    @property
    def errors(self) -> list[float]:
        return [(e - p) / p for e, p in zip(self.estimate_j, self.played_j)]

    @property
    def played_w_per_mhz(self) -> float:
        rate = self.figure.activity * estimate.FREQUENCY_HZ
        return float(np.mean(self.played_j)) / 2 * rate / (estimate.FREQUENCY_HZ / 1e6)

    @property
    def figure_error(self) -> float:
        return (self.figure.w_per_mhz - self.played_w_per_mhz) / self.played_w_per_mhz

    def within(self, bound: float = BOUND) -> bool:
        return all(abs(e) <= bound for e in self.errors + [self.figure_error])

    def line(self, bound: float = BOUND) -> str:
        worst = int(np.argmax(np.abs(self.errors)))
        grid = "on grid" if not any(self.off_grid) else \
            f"{sum(bool(o) for o in self.off_grid)} of 6 points off a table grid"
        return (f"{self.cell}: estimate {self.figure.w_per_mhz:.4e} W/MHz, playback "
                f"{self.played_w_per_mhz:.4e} W/MHz, error {self.figure_error:+.2%}; worst point "
                f"{_point_name(worst)} {self.errors[worst]:+.2%} (estimate {self.estimate_j[worst]:.4g} J, "
                f"playback {self.played_j[worst]:.4g} J per cycle); {grid}; bound {bound:.0%}: "
                f"{'within' if self.within(bound) else 'OUT OF BOUND'}")


def _point_name(k: int) -> str:
    return f"{('fast', 'mid', 'slow')[k // 2]} slew/{('min', 'max')[k % 2]} load"


# --- which toggles the estimate's figure stands for ------------------------------------------------

def _name(group) -> str:
    return str(group.args[0]).strip('"')


def _side_states(cell: str, pin: str, when: str, inputs, function: str, switching: bool) -> list[dict]:
    """The side states that `when` allows and in which toggling `pin` flips the function
    (switching) or does not (hidden power); none is an error."""
    others = [p for p in inputs if p != pin]
    found = []
    try:
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if when and not logic.evaluate(when, {**side, pin: 0}):
                continue
            flips = logic.evaluate(function, {**side, pin: 0}) != logic.evaluate(function, {**side, pin: 1})
            if flips == switching:
                found.append(side)
    except ValueError as exc:
        raise HapgemError(f"cell {cell}: cannot read when \"{when}\" or function \"{function}\": {exc}") from None
    if not found:
        kind = "flips" if switching else "leaves"
        raise HapgemError(f"cell {cell}: no side state in which {pin} {kind} the output under when \"{when}\"")
    return found


def toggles(cell_group, cell: str) -> tuple[str, list[Toggle]]:
    """(output pin, toggles) of a single-output combinational cell, weighted as the estimate averages."""
    pins = {_name(p): p for p in cell_group.get_groups("pin")}
    direction = {n: lr.attr(p, "direction") for n, p in pins.items()}
    outputs = [n for n, d in direction.items() if d in ("output", "inout")]
    inputs = [n for n, d in direction.items() if d == "input"]
    if len(outputs) != 1 or lr.attr(pins[outputs[0]], "function") is None or cell_group.get_groups("ff") \
            or cell_group.get_groups("latch") or cell_group.get_groups("statetable"):
        raise HapgemError(f"cell {cell}: playback takes combinational cells with one output and a function")
    out = outputs[0]
    function = str(lr.attr(pins[out], "function")).strip('"')
    found = []
    by_related: dict[str, list] = {}
    for ip in pins[out].get_groups("internal_power"):
        by_related.setdefault(str(lr.attr(ip, "related_pin", "") or ""), []).append(ip)
    for related, groups in by_related.items():
        if related not in inputs:
            raise HapgemError(f"cell {cell}: internal_power of {out} related to {related!r}, not an input")
        for ip in groups:
            when = str(lr.attr(ip, "when", "") or "")
            sides = _side_states(cell, related, when, inputs, function, True)
            for side in sides:   # a group without `when` is the mean over its pin's sensitisations
                high = logic.evaluate(function, {**side, related: 1})
                found.append(Toggle(related, side, ((out, "positive_unate" if high else "negative_unate"),),
                                    1 / (len(by_related) * len(groups) * len(sides)),
                                    f"pin {out} related_pin {related} when \"{when}\""))
    for pin in inputs:
        groups = pins[pin].get_groups("internal_power")
        for ip in groups:
            when = str(lr.attr(ip, "when", "") or "")
            sides = _side_states(cell, pin, when, inputs, function, False)
            found += [Toggle(pin, side, (), 1 / (len(groups) * len(sides)), f"pin {pin} (hidden) when \"{when}\"")
                      for side in sides]
    if not by_related:
        raise HapgemError(f"cell {cell}: no internal_power on its output; the estimate gives it no figure")
    return out, found


def _off_grid(lib, cell: str, templates, slew: float, load: float) -> list[str]:
    """The cell's internal-power tables whose grid does not hold this point."""
    on = lambda grid, x: grid is None or any(abs(g - x) <= 1e-6 * max(abs(x), 1e-30) for g in grid)
    held = lambda t: on(t.axis(*estimate.SLEW_AXES), slew) and on(t.axis(*estimate.LOAD_AXES), load)
    off = []
    for pin in lib.get_group("cell", cell).get_groups("pin"):
        for arc in estimate.pin_arcs(pin, templates, f"{cell}/{_name(pin)}"):
            for edge, t in (("rise_power", arc.rise), ("fall_power", arc.fall)):
                if t is not None and not held(t):
                    off.append(f"{_name(pin)}/{arc.related_pin or '-'} {edge}")
    return off


# --- decks -------------------------------------------------------------------------------------------

def _pwl(setup: measure.Setup, pt: dict, t: Toggle) -> list[tuple[str, str]]:
    v = setup.vdd
    ramp = (f"0 0 {pt['t1']:.12g} 0 {pt['t1'] + pt['ramp']:.12g} {v:.6g} {pt['t2']:.12g} {v:.6g} "
            f"{pt['t2'] + pt['ramp_fall']:.12g} 0")
    return [(t.pin, ramp)] + [(p, f"0 {v * b:.6g} 1 {v * b:.6g}") for p, b in t.side.items()]


def plan(setup: measure.Setup, sub, fig: estimate.CellFigure, out: str, tgs: list[Toggle]):
    """The cell's one deck (every toggle at the six points) and its points per toggle."""
    if any(s is None for s in fig.slews):
        raise HapgemError(f"cell {fig.cell}: its internal power has no slew axis to play back")
    per_toggle, points = [], []
    for t in tgs:
        pts = measure.arc_points(setup, t.pin, sub.outputs, t.senses, list(fig.slews), {out: fig.loads[out]})
        for pt in pts:
            pt["id"] = f"{t.tag}.{pt['id']}"
            pt["pwl"] = _pwl(setup, pt, t)
            pt["note"] = (f"{t.group}, {_point_name(2 * pt['i'] + pt['j'])}, input_net_transition "
                          f"{pt['slew']:g}, load {pt['loads'][0][1]:.4g} F")
        per_toggle.append(pts)
        points += pts
    deck = spice.render(setup.kit, setup.corner, fig.cell, "playback", TEMPLATE,
                        title=f"{fig.cell} power-estimate playback", subckt_text=sub.text, pins=sub.pins,
                        supplies=setup.kit.supplies(setup.corner), inputs=sub.inputs,
                        outputs=sub.outputs, points=points)
    return deck, per_toggle


def cycle_energy(setup: measure.Setup, cell: str, sub, t: Toggle, run: spice.Run, pt: dict) -> float:
    """Energy drawn from the supplies over one point's rise-then-fall cycle (J), leakage taken out;
    the output checked to swing rail to rail (or, hidden, to stay) as characterisation checks it."""
    where = f"cell {cell}, arc playback {t.group}, point {pt['id']}, deck {run.deck.path}"
    measure.reduce_arc(setup, cell, t.pin, sub.outputs, t.senses, t.side, run.points, [pt], where)
    res = run.points[pt["id"]]
    return (measure.window_energy(setup, res, 1, pt["t1"], pt["t2"])     # as the library was read
            + measure.window_energy(setup, res, 2, pt["t2"], pt["tstop"]))


def setup_for(lib_path, kit_name: str, corner_name: str, jobs: int = 1, use_cache: bool = True):
    """The measuring setup of a kit and operating condition, read in the written library's own
    conventions (units, thresholds, derate), whose nominal voltage must be the corner's."""
    kit = load_kit(kit_name, view=liberty_view(lib_path))
    corner = load_corner(kit, corner_name)
    header = lr.read_library(lib_path, [])
    units = estimate.library_units(header)
    if abs(units.voltage - corner.voltage) > 1e-6 * corner.voltage:
        raise HapgemError(f"{lib_path}: nominal voltage {units.voltage:g} V is not {kit.name}/{corner.name}'s "
                          f"{corner.voltage:g} V")
    shipped = lr.read_library(kit.shipped_liberty(corner), [kit.reference_inverter])
    setup, _, _ = ch.condition_setup(kit, corner, shipped, jobs, use_cache)
    return dataclasses.replace(setup, conv=lr.conventions(header))


def playback(lib_path, setup: measure.Setup, cells=None, jobs: int = 1, use_cache: bool = True,
             activity: float = estimate.DEFAULT_ACTIVITY) -> list[CellPlayback]:
    """Play back the estimate's figure of each named cell (default: every cell) of a Liberty file,
    with the setup of its kit and operating condition (setup_for)."""
    names = cells if cells is not None else lr.cell_names(Path(lib_path))
    lib = lr.read_library(Path(lib_path), names)
    units, templates = estimate.library_units(lib), lr.templates(lib)
    jobs_ = []
    for cell in names:
        fig = estimate.cell_figure(lib, cell, units, activity, templates)
        out, tgs = toggles(lib.get_group("cell", cell), cell)
        sub = setup.kit.subckt(cell)
        if tuple(sub.outputs) != (out,):
            raise HapgemError(f"cell {cell}: the netlist's outputs {sub.outputs} are not the library's {out}")
        deck, per_toggle = plan(setup, sub, fig, out, tgs)
        jobs_.append((cell, fig, out, tgs, sub, deck, per_toggle))
    runs = ch.run_decks([j[5] for j in jobs_], jobs, use_cache)
    rate = activity * estimate.FREQUENCY_HZ
    results = []
    for (cell, fig, out, tgs, sub, deck, per_toggle), run in zip(jobs_, runs):
        played = np.zeros(6)
        for t, pts in zip(tgs, per_toggle):
            for pt in pts:
                played[2 * pt["i"] + pt["j"]] += t.weight * cycle_energy(setup, cell, sub, t, run, pt)
        loads = [fig.loads[out][k] for _ in fig.slews for k in (0, 1)]
        slews = [s for s in fig.slews for _ in (0, 1)]
        results.append(CellPlayback(
            cell, fig, tgs, [2 * w / rate for w in fig.total_w], list(played),
            [_off_grid(lib, cell, templates, s, c) for s, c in zip(slews, loads)], deck.path))
    return results


def register(sub):
    p = sub.add_parser("playback", help="play the power estimate's per-cell figures back in ngspice")
    p.add_argument("lib", type=Path, metavar="LIB")
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--corner", required=True, help="an operating condition of hapgem/kit/corners.toml")
    p.add_argument("--cells", nargs="+", help="only these cells (default: all)")
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--no-cache", action="store_true")
    p.add_argument("--check", action="store_true", help=f"fail when a cell is not within {100 * BOUND:.0f}%%")
    p.set_defaults(func=run)


def run(args) -> None:
    if not args.lib.is_file():
        raise HapgemError(f"no such Liberty file: {args.lib}")
    setup = setup_for(args.lib, args.kit, args.corner, args.jobs, not args.no_cache)
    results = playback(args.lib, setup, args.cells, args.jobs, not args.no_cache)
    for r in results:
        print(r.line())
    bad = [r.cell for r in results if not r.within()]
    print(f"{len(results) - len(bad)} within {BOUND:.0%}, {len(bad)} out of bound")
    if args.check and bad:
        raise HapgemError(f"playback out of bound: {', '.join(bad)}")
