"""`hapgem power-playback LIB --kit K --corner C --cell CELL`: one cell's power as OpenSTA's
report_power reads it from a Liberty, against a transistor-level run of the same cell with random
inputs (issue 19, item 2: what keeps report_power right on a one-cell netlist).

The transistor-level run (hapgem/sim/decks/activity_tran.sp.j2): one instance of the kit's netlist
of the cell, in the view the Liberty was written from (its header says which), a load capacitor on
every output, every input driven by a PWL source. The inputs' bit streams come from a numpy
Generator with a fixed seed: an input toggles in a clock period with probability `activity`. The
period has one slot per input and input k switches only at the start of slot k, so that no two
inputs switch together; every edge is a linear full-swing ramp of the played input_net_transition,
converted with the library's slew thresholds and derate as the arc decks convert it
(measure.Setup.ramp). A slot is the ramp and then SETTLE_SPANS times the cell's slowest delay plus
output transition at that point, as its Liberty gives them, and at least SETTLE_MIN; that every
output did settle (within SETTLED of the rail its function gives) at the end of every slot in which
an input toggled is checked on the run, never assumed.

Balanced runs (the default). OpenSTA's report_power assumes what random streams only approach: that
each input toggles at the set activity, with the others in each state half the time (duty 0.5,
independent) and rising as often as falling. Over 200 periods the streams of a Bernoulli draw miss
that by several percent (a NAND2's output toggles only when the other input is high: at 0.3
activity about 59 of 118 input toggles, give or take 5), which swamps a 5% bound (measured, plain
Bernoulli streams on sky130 nand2_1, 200 periods, seeds 1-5: report_power off by +13.2%, -7.5%,
+6.6%, -8.1%, -7.0%; the balanced runs below: -0.01%). So
the cycles are played as 2^n runs of one base stream (n inputs), each with a different set of
inputs complemented: every toggle of the base stream then meets every state of the other inputs,
once rising and once falling, and every input state is held for the same time; and in the base
stream every input toggles in exactly round(activity x measured cycles) of the measured cycles,
drawn without replacement (so each cycle has the probability `activity`). That realised activity
is what OpenSTA is given. `--independent` plays one plain Bernoulli stream instead (each input
toggles in each cycle with probability `activity`, OpenSTA given `activity`), to see that noise.
Each run starts with WARMUP_CYCLES cycles that are played but not measured (a stack node's charge
at the operating point is not what switching leaves there).

Measured (all leakage included, as report_power's total includes it): the energy drawn from the
powered pg_pins (primary_power and nwell: sky130 VPWR + VPB, sg13g2 VDD), V x the charge through
each, over the measured cycles; per cycle and at the period, power. Over whole cycles this is what
the supplies deliver whatever reading a kit's tables book (hapgem/sim/measure.py: the tables'
rise + fall + C*V^2 is the supplies' energy of one up-and-down toggle). The input sources' own
energy (the integral of v x i of each) is reported apart: it is the driving stage's, not this cell's.

OpenSTA: a one-instance Verilog netlist in a scratch folder, read with the Liberty; a virtual clock
at the period, set_input_transition and set_load at the played point, set_power_activity -input at
the realised activity and duty 0.5; report_power's internal, switching, leakage and total
(hapgem/checks/flows.py and its template report_power.tcl.j2, with no global activity: sta_power). Error: OpenSTA's total against the transistor-level run's; BOUND is the gate.

Cells: combinational cells (one or more outputs, each with a function); anything else is an error.

Measured (signoff-check, full grids, the middle grid point, 200 periods, activity 0.3, seed 1), with
a `when` group per side state as the writer wrote them before issue 19: report_power against the run,
sky130 xor2_1 -1.06%, nand2_1 -0.01%, o21ai_2 -5.84%; sg13g2 xor2_1 -0.45%, nand2_1 -0.09%, a21oi_1
-1.66%. OpenSTA gives every group of an output whose
related pin the function holds that pin's whole Boolean-difference duty (`when` unread) and then
normalises over all the output's groups, so a related pin counts once per group: o21ai_2's B1 (three
sensitisations, three `when` groups) weighs 0.82 of the output's internal power instead of 0.6.
The same Liberty with B1's three groups replaced by one group without `when` holding their mean:
-1.03% (a21oi_1 -0.46%), which is what the writer now writes (one group per related pin). xor2_1 (two groups on each pin) is right either way; a copy of one of its
groups added without `when` moves it to -3.40% (sg13g2 -1.15%). Slots of 4 and 16 spans instead
of 8 move the run by under 0.25% (relaxing internal nodes draw more than the DC leakage for tens of
ns after a toggle).
"""
from __future__ import annotations

import math
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.characterize import pipeline as ch
from hapgem.checks import flows
from hapgem.estimate import figure as estimate
from hapgem.estimate import playback as pb
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import measure, spice
from hapgem.sim import stimulus as vectors

BOUND = 0.05
TEMPLATE = "activity_tran.sp.j2"
DEFAULT_CYCLES = 200
DEFAULT_ACTIVITY = 0.3
DEFAULT_SEED = 1
WARMUP_CYCLES = 2
MIN_MEASURED = 8            # measured cycles of one run, at least
# Cycles of one run, at most: ngspice's `alter` of a PWL source takes about a thousand values and
# refuses more with only a message ("alter: too many args.", measured: 884 values went through, 1004
# did not), leaving the source as it was. 200 toggles are 802 values; longer plays run in rounds.
RUN_CYCLES_MAX = 200
ALTER_VALUES_MAX = 880
SETTLE_SPANS = 8            # a slot: the ramp, then this many times (slowest delay + transition)
SETTLE_MIN = 0.3e-9         # s, the least settling a slot gets
SETTLED = 0.01              # of the supply: every output this close to its rail at each slot's end
TOP = "top"


# --- the stimulus -----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    """One transient: the base stream of a round with the inputs of `mask` complemented."""
    id: str
    mask: int                # bit k set: input k complemented
    initial: tuple           # level of each input at the start (0/1), in input order
    toggles: tuple           # per input, the cycles (from 0, warm-up included) in which it toggles
    cycles: int              # simulated cycles, warm-up included


@dataclass(frozen=True)
class Stimulus:
    inputs: tuple
    activity: float          # asked for
    realised: float          # measured toggles per input per measured cycle, over every run
    cycles: int              # simulated in all
    segments: tuple
    balanced: bool
    seed: int

    @property
    def measured_cycles(self) -> int:
        return sum(s.cycles - WARMUP_CYCLES for s in self.segments)

    def note(self) -> str:
        runs = len(self.segments)
        how = (f"{runs} runs of one stream per round, every input complemented in turn" if self.balanced
               else f"{runs} run(s) of independent Bernoulli streams")
        return (f"{self.cycles} cycles in {runs} run(s) of {self.segments[0].cycles} ({how}; {WARMUP_CYCLES} "
                f"warm-up cycles each, {self.measured_cycles} measured), input activity {self.activity:g} "
                f"(realised {self.realised:.4f}), seed {self.seed}")


def stimulus(inputs, cycles: int, activity: float, seed: int, balanced: bool = True) -> Stimulus:
    """The runs of a play of `cycles` periods (see the module's docstring)."""
    if not 0 < activity <= 1:
        raise HapgemError(f"--activity must lie in (0, 1] (toggles per input per clock period), got {activity}")
    n = len(inputs)
    masks = list(range(2 ** n)) if balanced else [0]
    least = len(masks) * (WARMUP_CYCLES + MIN_MEASURED)
    if cycles < least:
        raise HapgemError(f"--cycles {cycles}: at least {least} for {n} inputs ({len(masks)} run(s) of "
                          f"{WARMUP_CYCLES} warm-up and {MIN_MEASURED} measured cycles)")
    per_mask = cycles // len(masks)
    rounds = math.ceil(per_mask / RUN_CYCLES_MAX)
    length = per_mask // rounds
    measured = length - WARMUP_CYCLES
    rng = np.random.default_rng(seed)
    segments, counts = [], []
    for r in range(rounds):
        initial = rng.integers(0, 2, n)
        toggles = []
        for _ in inputs:
            warm = np.flatnonzero(rng.random(WARMUP_CYCLES) < activity)
            if balanced:
                k = round(activity * measured)
                if k < 1:
                    raise HapgemError(f"--activity {activity:g} gives no toggle in {measured} measured cycles "
                                      f"of a run; more --cycles or a higher activity")
                picked = rng.choice(measured, size=k, replace=False)
            else:
                picked = np.flatnonzero(rng.random(measured) < activity)
            counts.append(len(picked))
            toggles.append(tuple(int(c) for c in sorted(np.concatenate([warm, picked + WARMUP_CYCLES]))))
        for m in masks:
            segments.append(Segment(f"r{r}m{m}", m, tuple(int(b) ^ ((m >> k) & 1) for k, b in enumerate(initial)),
                                    tuple(toggles), length))
    realised = sum(counts) / (len(counts) * measured)
    return Stimulus(tuple(inputs), activity, realised, len(segments) * length, tuple(segments), balanced, seed)


# --- the played point and its deck ------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """The played (input_net_transition, load), in ns and pF, and the timing of a period."""
    slew_ns: float
    load_pf: float
    ramp_rise: float         # s, full swing
    ramp_fall: float
    slot: float              # s, one input's share of the period
    period: float            # s
    off_grid: tuple = ()     # the cell's power tables whose grid does not hold the point


def _function(text) -> str:
    return str(text).strip().strip('"')


def cell_info(lib_path: Path, cell: str) -> lr.CellInfo:
    """The cell as the Liberty holds it: a combinational cell with a function on every output."""
    if cell not in lr.cell_names(lib_path):
        raise HapgemError(f"{lib_path}: no cell {cell} in this Liberty")
    info = lr.read_tables(lib_path, [cell])[cell]
    if info.kind != "combinational" or not info.outputs or set(info.functions) != set(info.outputs):
        raise HapgemError(f"cell {cell}: power-playback takes combinational cells with a function on every "
                          f"output ({lib_path} gives it {info.kind}, outputs {', '.join(info.outputs) or 'none'})")
    return info


def _power_tables(info: lr.CellInfo) -> list:
    return [t for t in info.tables if t.table in lr.POWER_TABLES and t.pin in info.outputs]


def grid_point(lib_path, cell: str, i: int | None = None, j: int | None = None) -> tuple[float, float]:
    """(slew ns, load pF) at index i of the slew axis and j of the load axis of the cell's first output
    internal_power table (None: the middle of the axis)."""
    tables = _power_tables(cell_info(Path(lib_path), cell))
    if not tables:
        raise HapgemError(f"cell {cell}: no internal_power on its outputs in {lib_path}")
    slews, loads = tables[0].axis(*estimate.SLEW_AXES), tables[0].axis(*estimate.LOAD_AXES)
    if slews is None or loads is None:
        raise HapgemError(f"cell {cell}: its first internal_power table has no slew and load axes")
    i = len(slews) // 2 if i is None else i
    j = len(loads) // 2 if j is None else j
    return slews[i] * 1e9, loads[j] * 1e12


def _at(table: lr.Table, slew: float, load: float) -> float:
    return table.at({**dict.fromkeys(estimate.SLEW_AXES, slew), **dict.fromkeys(estimate.LOAD_AXES, load)})


def play_point(setup: measure.Setup, info: lr.CellInfo, slew_ns: float, load_pf: float) -> Point:
    if not (slew_ns > 0 and load_pf > 0):
        raise HapgemError(f"--slew and --load must be positive, got {slew_ns} ns and {load_pf} pF")
    slew, load = slew_ns * 1e-9, load_pf * 1e-12
    timing = [t for t in info.tables if t.table in lr.TIMING_TABLES[:4]]
    if not timing:
        raise HapgemError(f"cell {info.name}: no delay or transition table to size the settling from")
    delay = max(_at(t, slew, load) for t in timing if t.table.startswith("cell_"))
    transition = max(_at(t, slew, load) for t in timing if t.table.endswith("_transition"))
    lib_slew = slew / setup.conv.time
    rise, fall = setup.ramp(lib_slew, "rise"), setup.ramp(lib_slew, "fall")
    slot = max(rise, fall) + max(SETTLE_MIN, SETTLE_SPANS * (delay + transition))
    slot = math.ceil(slot / 1e-12) * 1e-12   # whole picoseconds: the period OpenSTA is given is exact
    on = lambda grid, x: grid is None or any(abs(g - x) <= 1e-6 * x for g in grid)
    off = tuple(f"{t.pin}/{t.related_pin} when \"{t.when}\" {t.table}" for t in _power_tables(info)
                if not (on(t.axis(*estimate.SLEW_AXES), slew) and on(t.axis(*estimate.LOAD_AXES), load)))
    return Point(slew_ns, load_pf, rise, fall, slot, slot * len(info.inputs), off)


def pwl_text(corners: list[tuple[float, int]], vdd: float, what: str) -> str:
    """A source's PWL text from its (time, 0/1) corners; more values than ngspice's `alter` takes
    (ALTER_VALUES_MAX) is an error naming `what`, since alter would leave the source as it was."""
    if 2 * len(corners) > ALTER_VALUES_MAX:
        raise HapgemError(f"internal: {what} has {2 * len(corners)} PWL values, more than ngspice's alter takes "
                          f"({ALTER_VALUES_MAX})")
    return vectors.pwl_text((t, vdd * b) for t, b in corners)


def _run_point(setup: measure.Setup, seg: Segment, pt: Point, inputs, functions: dict) -> dict:
    """One run as a point of the deck: PWL of every input, the settling checks, the measured span."""
    v, t0 = setup.vdd, measure.T_START
    start = lambda cycle, k: t0 + cycle * pt.period + k * pt.slot
    pwl, events = [], []
    for k, p in enumerate(inputs):
        level = seg.initial[k]
        values = [(0.0, level)]
        for c in seg.toggles[k]:
            ramp = pt.ramp_rise if level == 0 else pt.ramp_fall
            values += [(start(c, k), level), (start(c, k) + ramp, 1 - level)]
            events.append((c, k))
            level = 1 - level
        pwl.append((p, pwl_text(values, v, f"input {p} in run {seg.id}")))
    checks, levels = [], dict(zip(inputs, seg.initial))
    for c, k in sorted(events):
        levels[inputs[k]] ^= 1
        end = start(c, k + 1) - 1e-12   # the slot's end, before the next input may switch
        checks += [(o, end, v * logic.evaluate(f, levels)) for o, f in functions.items()]
    ramp = min(pt.ramp_rise, pt.ramp_fall)
    tmax = setup.tmax(ramp)
    mask = "".join(inputs[k] for k in range(len(inputs)) if (seg.mask >> k) & 1) or "none"
    return {"id": seg.id, "pwl": pwl, "checks": checks, "start": start(WARMUP_CYCLES, 0),
            "tstop": start(seg.cycles, 0), "tstep": min(max(ramp / 50, 0.2e-12), tmax), "tmax": tmax,
            "note": f"{seg.cycles} cycles of {pt.period:.6g} s, inputs complemented: {mask}"}


def deck(setup: measure.Setup, sub, stim: Stimulus, pt: Point, functions: dict) -> spice.Deck:
    points = [_run_point(setup, s, pt, sub.inputs, functions) for s in stim.segments]
    names = ([f"q_{s}".lower() for s in setup.kit.pg_pins] + [f"e_{p}".lower() for p in sub.inputs]
             + [f"{w}_{o}".lower() for o in sub.outputs for w in ("worst", "worst_at")])
    tag = (f"activity:{'balanced' if stim.balanced else 'independent'}_a{stim.activity:g}_n{stim.cycles}"
           f"_s{stim.seed}_{pt.slew_ns:g}ns_{pt.load_pf:g}pF")
    return spice.render(setup.kit, setup.corner, sub.cell, tag, TEMPLATE,
                        title=f"{sub.cell} with random inputs against report_power", subckt_text=sub.text,
                        pins=sub.pins, supplies=setup.kit.supplies(setup.corner), inputs=sub.inputs,
                        loads=[(o, pt.load_pf * 1e-12) for o in sub.outputs], pg_pins=list(setup.kit.pg_pins),
                        points=points, names=names)


# --- OpenSTA ----------------------------------------------------------------------------------------

def netlist_text(cell: str, inputs, outputs) -> str:
    ports = list(inputs) + list(outputs)
    return "\n".join([f"// One instance of {cell}, its pins straight to ports (hapgem power-playback).",
                      f"module {TOP} ({', '.join(ports)});",
                      *(f"  input {p};" for p in inputs), *(f"  output {o};" for o in outputs),
                      f"  {cell} u0 ({', '.join(f'.{p}({p})' for p in ports)});", "endmodule", ""])


def sta_power(lib_path, cell: str, inputs, outputs, period_ns: float, activity: float, slew_ns: float,
              load_pf: float) -> dict[str, float]:
    """OpenSTA report_power of the cell alone: internal, switching, leakage, total (W). No global
    activity: OpenSTA propagates the inputs' through the cell's function (an XOR's output toggles at
    twice its inputs' rate; with -global it read the inputs' rate)."""
    with tempfile.TemporaryDirectory(prefix="hapgem-sta-") as scratch:
        work = Path(scratch)
        (work / "top.v").write_text(netlist_text(cell, inputs, outputs))
        return flows.report_power([Path(lib_path).resolve()], work / "top.v", TOP, None, period_ns, None,
                                  activity, slew_ns, load_pf, workdir=work)


# --- the play -----------------------------------------------------------------------------------------

@dataclass
class PowerPlayback:
    cell: str
    kit: str
    corner: str
    lib: Path
    inputs: tuple
    outputs: tuple
    stim: Stimulus
    point: Point
    supply_w: dict           # powered pg_pin -> W drawn from it
    input_w: dict            # input -> W its source delivers (the driving stage's)
    sta: dict                # report_power of `lib`: internal, switching, leakage, total (W)
    deck: Path
    others: dict = field(default_factory=dict)   # label -> report_power of another Liberty

    @property
    def spice_w(self) -> float:
        return sum(self.supply_w.values())

    @property
    def sta_activity(self) -> float:
        return self.stim.realised if self.stim.balanced else self.stim.activity

    def report_power(self, lib_path) -> dict[str, float]:
        """OpenSTA on the same netlist and settings with another Liberty (a planted copy, the kit's)."""
        return sta_power(lib_path, self.cell, self.inputs, self.outputs, self.point.period * 1e9,
                         self.sta_activity, self.point.slew_ns, self.point.load_pf)

    def error(self, sta: dict | None = None) -> float:
        return ((sta or self.sta)["total"] - self.spice_w) / self.spice_w

    def within(self, bound: float = BOUND) -> bool:
        return within(self.error(), bound)

    def line(self) -> str:
        return f"total_power spice={self.spice_w:.6e} sta={self.sta['total']:.6e} error={self.error():+.2%}"

    def lines(self) -> list[str]:
        pt = self.point
        out = [f"{self.cell} at {self.kit}/{self.corner} ({self.lib}): {self.stim.note()}; period "
               f"{pt.period * 1e9:.6g} ns ({len(self.inputs)} slots of {pt.slot * 1e9:.6g} ns), input_net_transition "
               f"{pt.slew_ns:g} ns, load {pt.load_pf:g} pF on {', '.join(self.outputs)}",
               self.line(),
               "spice: supplies " + ", ".join(f"{p} {w:.6e}" for p, w in self.supply_w.items())
               + f" W; input sources {sum(self.input_w.values()):.6e} W ("
               + ", ".join(f"{p} {w:.4e}" for p, w in self.input_w.items())
               + "), the driving stage's, not counted",
               "sta:   " + breakdown(self.sta) + f" (set_power_activity -input -activity {self.sta_activity:.6g})"]
        for label, sta in self.others.items():
            out.append(f"{label}: {breakdown(sta)}, error {self.error(sta):+.2%} against spice (reported, not a mark)")
        if pt.off_grid:
            out.append(f"note: the point lies off the grid of {len(pt.off_grid)} power table(s) "
                       f"({pt.off_grid[0]}, ...): report_power interpolates there")
        out.append(f"bound {BOUND:.0%}: {'within' if self.within() else 'OUT OF BOUND'}")
        return out


def within(error: float, bound: float = BOUND) -> bool:
    """The gate: OpenSTA's total within `bound` of the transistor-level run's."""
    return abs(error) <= bound


def breakdown(sta: dict) -> str:
    return " ".join(f"{k} {sta[k]:.6e}" for k in ("internal", "switching", "leakage", "total")) + " W"


def power_playback(lib_path, kit_name: str, corner_name: str, cell: str, cycles: int = DEFAULT_CYCLES,
                   activity: float = DEFAULT_ACTIVITY, seed: int = DEFAULT_SEED, slew_ns: float | None = None,
                   load_pf: float | None = None, jobs: int = 1, use_cache: bool = True,
                   balanced: bool = True) -> PowerPlayback:
    """Play the cell with random inputs in ngspice and run report_power on the same case (module
    docstring); slew and load default to the middle of the cell's internal_power grid."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise HapgemError(f"no such Liberty file: {lib_path}")
    info = cell_info(lib_path, cell)
    setup = pb.setup_for(lib_path, kit_name, corner_name, jobs, use_cache)
    sub = setup.kit.subckt(cell)
    if set(sub.inputs) != set(info.inputs) or set(sub.outputs) != set(info.outputs):
        raise HapgemError(f"cell {cell}: the netlist's pins ({', '.join(sub.inputs + sub.outputs)}) are not the "
                          f"Liberty's ({', '.join(info.inputs + info.outputs)})")
    stim = stimulus(sub.inputs, cycles, activity, seed, balanced)   # bad cycles or activity: before any run
    if slew_ns is None or load_pf is None:
        mid_slew, mid_load = grid_point(lib_path, cell)
        slew_ns = mid_slew if slew_ns is None else slew_ns
        load_pf = mid_load if load_pf is None else load_pf
    pt = play_point(setup, info, slew_ns, load_pf)
    functions = {o: _function(info.functions[o]) for o in sub.outputs}
    d = deck(setup, sub, stim, pt, functions)
    (run,) = ch.run_decks([d], jobs, use_cache)
    v = setup.vdd
    charge = dict.fromkeys(setup.kit.pg_pins, 0.0)
    energy_in = dict.fromkeys(sub.inputs, 0.0)
    for seg in stim.segments:
        res = run.points[seg.id]
        for o in sub.outputs:
            worst = res[f"worst_{o}".lower()]
            if worst > SETTLED * v:
                raise HapgemError(
                    f"cell {cell}, power-playback run {seg.id}: output {o} is {worst:.4g} V from its rail at "
                    f"{res[f'worst_at_{o}'.lower()]:.6g} s, the end of a slot (settled means within {SETTLED:.0%} "
                    f"of {v:g} V); deck {d.path}")
        for src in charge:
            charge[src] += res[f"q_{src}".lower()]
        for p in energy_in:
            energy_in[p] += -res[f"e_{p}".lower()]
    seconds = stim.measured_cycles * pt.period
    supply_w = {src: -setup.kit.pg_voltage(src, setup.corner) * q / seconds for src, q in charge.items()
                if src in setup.powered_sources()}
    played = PowerPlayback(cell, kit_name, corner_name, lib_path, tuple(sub.inputs), tuple(sub.outputs), stim, pt,
                           supply_w, {p: e / seconds for p, e in energy_in.items()}, {}, d.path)
    played.sta = played.report_power(lib_path)
    return played


# --- the libraries reported beside ---------------------------------------------------------------------

def _group_end(text: str, brace: int) -> int:
    """The index just past the `}` that closes the `{` at `brace` (quoted strings skipped)."""
    depth, k, quoted = 0, brace, False
    while k < len(text):
        ch_ = text[k]
        if ch_ == '"':
            quoted = not quoted
        elif not quoted and ch_ == "{":
            depth += 1
        elif not quoted and ch_ == "}":
            depth -= 1
            if depth == 0:
                return k + 1
        k += 1
    raise HapgemError("Liberty text ends inside a group")


def _groups(text: str, start: int, end: int, kind: str):
    """(name, start, brace, end) of every `kind (name) { ... }` group directly or deeper in [start, end)."""
    for m in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{", text[start:end]):
        s = start + m.start()
        brace = start + m.end() - 1
        yield m.group(1).strip(), s, brace, _group_end(text, brace)


def whenless_copy(text: str, cell: str) -> tuple[str, str]:
    """The Liberty text with one when-less internal_power group added beside the `when` groups of an
    output of `cell`: a copy of the first such group, its `when` taken out; and what was added."""
    cells = [g for g in _groups(text, 0, len(text), "cell") if g[0] == cell]
    if not cells:
        raise HapgemError(f"no cell {cell} in the Liberty text")
    _, cs, _, ce = cells[0]
    for pin, ps, pbrace, pe in _groups(text, cs, ce, "pin"):
        if not re.search(r"\bdirection\s*:\s*\"?output", text[pbrace:pe]):
            continue
        for _, gs, gbrace, ge in _groups(text, ps, pe, "internal_power"):
            body = text[gs:ge]
            when = re.search(r"^[ \t]*when\s*:\s*\"([^\"]*)\"\s*;[ \t]*\n", body, re.M)
            if when is None:
                continue
            related = re.search(r"related_pin\s*:\s*\"?([^\";]*)\"?", body)
            indent = text[text.rfind("\n", 0, gs) + 1:gs]
            copy = body.replace(when.group(0), "", 1)
            what = (f"pin {pin} related_pin {related.group(1) if related else '?'}: a copy of the group "
                    f"when \"{when.group(1)}\" without its when")
            return text[:ge] + "\n" + indent + copy + text[ge:], what
    raise HapgemError(f"cell {cell}: no output internal_power group with a when to copy")


# --- the command --------------------------------------------------------------------------------------

def register(sub):
    p = sub.add_parser("power-playback", help="one cell's report_power against ngspice with random inputs")
    p.add_argument("lib", type=Path, metavar="LIB")
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--corner", required=True, help="the operating condition the Liberty was written at")
    p.add_argument("--cell", required=True)
    p.add_argument("--cycles", type=int, default=DEFAULT_CYCLES, help=f"clock periods played (default {DEFAULT_CYCLES})")
    p.add_argument("--activity", type=float, default=DEFAULT_ACTIVITY,
                   help=f"toggles per input per clock period (default {DEFAULT_ACTIVITY})")
    p.add_argument("--seed", type=int, default=DEFAULT_SEED)
    p.add_argument("--slew", type=float, help="input_net_transition, ns (default: the middle of the power grid)")
    p.add_argument("--load", type=float, help="load on every output, pF (default: the middle of the power grid)")
    p.add_argument("--independent", action="store_true",
                   help="one Bernoulli stream per input instead of the balanced runs")
    p.add_argument("--whenless-copy", action="store_true",
                   help="also report_power with a when-less copy of one output group added beside its when groups")
    add_play_options(p, BOUND)
    p.set_defaults(func=run)


def add_play_options(p, bound: float) -> None:
    """The options every playback command shares (power-playback, seq-playback)."""
    p.add_argument("--kit-liberty", action="store_true",
                   help="also with the kit's shipped Liberty of the corner (reported, not a mark)")
    p.add_argument("--jobs", type=int, default=1)
    p.add_argument("--no-cache", action="store_true")
    p.add_argument("--check", action="store_true", help=f"fail when the error is not within {100 * bound:.0f}%%")


def shipped_liberty(kit_name: str, corner_name: str, cell: str) -> Path:
    """The kit's shipped Liberty of a corner, which must hold the cell (--kit-liberty)."""
    kit = load_kit(kit_name, view="schematic")   # only the shipped Liberty's path is read
    shipped = kit.shipped_liberty(load_corner(kit, corner_name))
    if cell not in lr.cell_names(shipped):
        raise HapgemError(f"{shipped}: no cell {cell} in the kit's Liberty")
    return shipped


def run(args) -> None:
    played = power_playback(args.lib, args.kit, args.corner, args.cell, args.cycles, args.activity, args.seed,
                            args.slew, args.load, args.jobs, not args.no_cache, not args.independent)
    if args.kit_liberty:
        shipped = shipped_liberty(args.kit, args.corner, args.cell)
        played.others[f"kit ({shipped.name})"] = played.report_power(shipped)
    if args.whenless_copy:
        text, what = whenless_copy(played.lib.read_text(), args.cell)
        with tempfile.TemporaryDirectory(prefix="hapgem-whenless-") as scratch:
            copy = Path(scratch) / played.lib.name
            copy.write_text(text)
            played.others[f"when-less copy ({what})"] = played.report_power(copy)
    for line in played.lines():
        print(line)
    if args.check and not played.within():
        raise HapgemError(f"power-playback of {args.cell}: error {played.error():+.2%} is not within {BOUND:.0%}")
