"""`hapgem seq-playback LIB --kit K --corner C --cell CELL`: a flip-flop, latch or clock gate played in
ngspice with a real clock and a random data stream, against its power as OpenSTA's report_power reads
it from the Liberty (issue 20: a design's power is mostly its flops and clock, and whether the
Liberty's booking of a clocked cell's energy adds up is decided only by such a run).

Stage: estimate. The same idea as `hapgem power-playback` (activity.py) for one clocked cell.

How our Liberty books a sequential cell's energy (its header comment says it for each kit): the clock
pin's edges that move no output on the clock pin; the clocked output arc (clock -> Q, enable -> Q,
CLK -> GCLK) on the output, sky130 with the clock's own edge de-embedded (the clock pin books every
clock edge), sg13g2 whole (the clock pin's `when` groups book 0 on that edge where the output
switches); the data, scan and enable pins' toggles measured with the latch that captures them open.
report_power counts each edge once only if those pieces add up: this run holds the sum to the supply.

The transistor-level run (hapgem/sim/decks/clocked_tran.sp.j2, one ngspice process, the result
cache, `set num_threads=1`): one instance of the kit's netlist of the cell, in the view its Liberty
was written from (the header says which), a load capacitor on every output, one source per pg_pin.
- The clock (the Liberty's pin with `clock : true`, a clock gate's clock_gate_clock_pin; the spec's
  clock must be the same pin) is a PULSE source: period --period, first edge rising, linear
  full-swing ramps of the played slew converted with the library's slew thresholds and derate
  (measure.Setup.ramp), duty 0.5 between the 50% crossings.
- The data pin (--data; default the pin with nextstate_type data, else a clock gate's
  clock_gate_enable_pin) is a bit stream from numpy default_rng(seed): `random` draws a fresh bit each
  cycle (it toggles with probability 0.5), `toggle` toggles with probability --rate each cycle. Its
  one change per cycle at most sits at a fixed point of the clock's phase, its 50% crossing a quarter
  period after the clock's rising 50% crossing (--phase high) or three quarters (low), far from setup
  and hold; its ramps are the clock's.
- Every other input is held at its functional level: asynchronous clear and preset inactive (the
  spec says which level), everything else low (scan enable, scan data, a clock gate's test pin).
- N cycles (--cycles, default 200) are simulated; the first WARMUP_CYCLES and the last TAIL_CYCLES
  are not measured (the operating point's state is no state the cell reaches by clocking). ngspice's
  `alter` takes about a thousand PWL values (activity.ALTER_VALUES_MAX): a play longer than
  RUN_CYCLES_MAX runs as several runs of one stream, each with its own unmeasured cycles at both ends
  replaying the stream's cycles before and after it, so that the measured cycles are the stream's
  N - 4, once each.
- Measured: the charge through every pg_pin source over the measured cycles, leakage included; the
  energy drawn from the powered ones (measure.Setup.powered_sources: sky130 VPWR + VPB, sg13g2 VDD),
  V x charge, per cycle and as power (W). Also, for the breakdown, the same charges inside three
  windows of every cycle (the clock's rise, its fall and the data edge, each from its ramp's start to
  the next ramp's start), read as the kit's tables book energy (measure.window_energy: sky130 the
  powered pins, sg13g2 the mean of powered and grounded), which is what a window's table energies
  plus C*V^2/2 per output edge stand for. The input sources' own energy is reported apart: it is the
  driving stage's.
- Time step: adaptive, the ramps' corners breakpoints, capped at measure.TMAX_CAP x the condition's
  slew scale but not at a twentieth of the ramp as the arc decks are (play_tmax says why, measured).
- Checked, never assumed: at the end of every window of every measured cycle each output is within
  SETTLED of the level the Liberty's ff / latch / statetable semantics give (hapgem.cells.spec.Model
  stepped through the same events from the spec in hapgem/cells/specs/<cell>.toml), else an error
  naming cell, cycle and deck. Each window must hold SETTLE_SPANS times the slowest output arc's delay
  plus transition at the played point (the Liberty's), else the period is refused as too short.

The prediction, computed here from the written Liberty the way OpenSTA's report_power does it
(OpenSTA power/Power.cc, read for its rules): per input pin and internal_power group the mean of
rise_power and fall_power at the pin's slew x the group's duty (1 without `when`, else the
probability of `when` with every literal independent; where `when` names an output whose `function`
holds the pin, that function's Boolean difference) x the pin's transition density; per output and
group the mean of rise and fall at the related pin's slew and the load x the group's weight (the
related pin's density x its duty, normalised over the output's groups; the duty is the output
function's Boolean difference by the related pin where the function holds it, else the `when`'s
probability, else 0.5) x the output's density; switching 0.5 C V^2 x the output's density; leakage
the sum of each `when`'s probability x its value, plus cell_leakage_power x (1 - the sum of those
probabilities) where the library gives one. Activities: the clock 2 transitions a period, duty 0.5;
the data pin its realised toggles a measured cycle over the period and its realised fraction of time
high; a pin held constant density 0 and duty 0 (Power.cc's findActivity for a constant pin, whatever
its level); the state (IQ) the activity of next_state / data_in through the same rules, a flop's
capped at one transition a period; an output its function's; a clock gate's GCLK the clock's density
and duty x the probability of the latched enable (the latch passes a whole clock pulse or none).
Each term is given separately.

OpenSTA itself (hapgem/checks/templates/clocked_power.tcl.j2, flows.clocked_report_power): a
one-instance Verilog netlist, the held pins tied to 1'b0 / 1'b1; create_clock on the clock port at
the period, set_clock_transition and set_input_transition at the played slew (an ideal clock's slew
is the clock's transition, not the port's), set_load, set_power_activity on the data port with the
realised activity and duty; report_power. The prediction and OpenSTA agree to 3e-7 of each column of
the Total row (internal, switching, leakage) on the flops, and on every pin's activity. Two things
OpenSTA 3.1.0 does its own way, found where they differed: a pin tied in the netlist is not taken as
constant but as an unannotated input (0.1 transitions a period, duty 0.5: sg13g2 dfrbpq_1's RESET_B
then has hidden power and takes 4.8% of Q's internal weight for its RESET_B -> Q group, -0.30% on the
total), so the script gives each tied pin density 0 and duty 0 as Power.cc's constant rule says; and
a clock gate's GCLK, which it sees as a clock, takes besides the clock's density x the enable's duty
the enable's own density x the clock's duty (an AND gate's activity, not a latched gate's), so its
GCLK is denser by half the enable's transitions (sky130 dlclkp_1, GATE random: 2.58e8 against
2.07e8 /s) and its total 6.3% above the prediction; that difference is left in OpenSTA's figure and
reported, never in the prediction.

BOUND is the gate, the prediction against the transistor run; --check fails past it.

Measured (signoff-check, 200 cycles, seed 1, our Liberty as the writer books issue 20's energies; the
kit's shipped Liberty beside, its prediction and OpenSTA's agreeing): on the CI sample's grid (its one
point: sky130 0.01 ns, 0.5 fF, sg13g2 0.0186 ns, 1 fF) at 5 ns, prediction against the run, sky130
dfxtp_1 (extracted) D random changing while CLK is high -1.98% (62.9 fJ a cycle; kit -17.8%), while
it is low -0.53% (62.0 fJ; kit -16.6%), D toggling 0.066 a cycle -0.04% (44.5 fJ; kit -6.5%);
sky130 dlclkp_1 GATE random -0.32% (48.2 fJ; OpenSTA +5.9% for its GCLK; kit -5.1%, OpenSTA on it
+0.4%); sg13g2 dfrbpq_1 D random -2.48% extracted (45.7 fJ), -0.56% schematic (32.5 fJ; kit +75.7%).
On the full grids' middle point (sky130 0.43 ns, 9.0 / 8.7 fF; sg13g2 0.33 ns, 39 fF) at 10 ns (at 5 ns
a quarter-period window is under the settling SETTLE_SPANS asks): dfxtp_1 high -1.44% (68.0 fJ; kit
-13.1%), low -0.03% (67.0 fJ; kit -11.8%), toggle +0.26% (kit -2.1%); dlclkp_1 -0.25% (OpenSTA
+10.4%; kit -1.1%); dfrbpq_1 (schematic) -0.22% (kit +51.8%). Where the data pin changes while the
capturing latch is closed (phase high) its table's capture energy is spent at the clock edge that
opens the latch instead (sky130 dfxtp_1: the data window 6.4 fJ under its table, the clock's fall
window 7.9 fJ over); the cycle's sum holds.

Cells: flip-flops, latches and clock gates of a Liberty Hapgem wrote (or any Liberty, with
--kit-liberty for the kit's own, reported beside, not a mark), with a spec in hapgem/cells/specs/.
"""
from __future__ import annotations

import math
import re
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from hapgem import HapgemError
from hapgem.cells import spec as sp
from hapgem.characterize import pipeline as ch
from hapgem.checks import flows
from hapgem.estimate import activity as act
from hapgem.estimate import playback as pb
from hapgem.liberty import read as lr
from hapgem.sim import measure, spice

BOUND = 0.05
TEMPLATE = "clocked_tran.sp.j2"
DEFAULT_CYCLES = 200
DEFAULT_PERIOD_NS = 5.0
DEFAULT_RATE = 0.1
DEFAULT_SEED = 1
STREAMS = ("random", "toggle")
# Where the data pin's 50% crossing sits, in periods after the clock's rising 50% crossing.
PHASES = {"high": 0.25, "low": 0.75}
WARMUP_CYCLES = act.WARMUP_CYCLES   # played, not measured, at the start of every run
TAIL_CYCLES = 2                     # and at its end
MIN_MEASURED = act.MIN_MEASURED
# A run's cycles, at most: one data change a cycle is 4 PWL values and the clock is a PULSE, so
# 200 cycles are at most 802 values, within what ngspice's `alter` takes (activity.ALTER_VALUES_MAX).
RUN_CYCLES_MAX = act.RUN_CYCLES_MAX
SETTLED = 0.02       # of the supply: every output this close to its level at the end of every window
SETTLE_SPANS = 2     # a window holds at least this many times the slowest output delay + transition
TOP = "top"
INSTANCE = "u0"
WINDOWS = ("rise", "fall", "data")


# --- the Liberty, as report_power reads it -------------------------------------------------------

@dataclass(frozen=True)
class Group:
    """One internal_power group: on an input pin (hidden power; related_pin is not read there) or on
    an output pin, related to an input."""
    pin: str
    related_pin: str
    when: str
    rise: lr.Table | None
    fall: lr.Table | None

    def energies(self, slew: float, load: float) -> tuple[float, float]:
        """(rise, fall) energy (J) at a slew (s) and load (F); a missing table gives 0, as OpenSTA's."""
        point = {lr.SLEW: slew, "related_pin_transition": slew, lr.LOAD: load}
        return tuple(0.0 if t is None else t.at(point) for t in (self.rise, self.fall))

    def scaled(self, factor: float) -> "Group":
        s = lambda t: None if t is None else replace(t, values=t.values * factor)
        return replace(self, rise=s(self.rise), fall=s(self.fall))


@dataclass(frozen=True)
class CellPower:
    """A clocked cell of a Liberty: pins, roles, state, every internal_power group and leakage (SI)."""
    cell: str
    path: Path
    kind: str                 # ff, latch, clock_gate
    inputs: tuple
    outputs: tuple
    clock: str                # clock : true, or the clock gate's clock_gate_clock_pin
    data: str | None          # the default data pin: nextstate_type data, or clock_gate_enable_pin
    state: tuple              # the ff / latch group's names (IQ, IQN); () for a clock gate
    next_state: str           # next_state (ff), data_in (latch), the latched enable (clock gate)
    functions: dict           # output -> its `function` (a clock gate's GCLK has a state_function only)
    gated: tuple              # clock_gate_out_pin outputs
    groups: tuple
    leakage: tuple            # (when, W) of every leakage_power group
    cell_leakage: float | None
    timing: tuple             # the outputs' delay and transition tables, for the window check

    def with_groups(self, groups) -> "CellPower":
        return replace(self, groups=tuple(groups))


def _flag(pin, name: str) -> bool:
    return str(lr.attr(pin, name, "false")).strip().lower() == "true"


def read_cell(path, cell: str) -> CellPower:
    """The clocked cell `cell` of a Liberty file; a combinational cell or a statetable that is no
    clock gate is an error."""
    path = Path(path)
    if not path.is_file():
        raise HapgemError(f"no such Liberty file: {path}")
    if cell not in lr.cell_names(path):
        raise HapgemError(f"{path}: no cell {cell} in this Liberty")
    lib = lr.read_library(path, [cell])
    group = lib.get_group("cell", cell)
    si, tpl = lr.units(lib), lr.templates(lib)
    kind = lr.cell_kind(group)
    gating = lr.attr(group, "clock_gating_integrated_cell")
    if kind == "combinational" or (kind == "statetable" and not gating):
        raise HapgemError(f"cell {cell}: seq-playback takes flip-flops, latches and clock gates ({path} gives it "
                          f"{'no ff, latch or clock gating group' if kind == 'combinational' else 'a statetable'})")
    pins = {lr.group_name(p): p for p in group.get_groups("pin")}
    inputs = tuple(n for n, p in pins.items() if lr.attr(p, "direction") == "input")
    outputs = tuple(n for n, p in pins.items() if lr.attr(p, "direction") == "output")
    clocks = [n for n in inputs if _flag(pins[n], "clock_gate_clock_pin")] or \
             [n for n in inputs if _flag(pins[n], "clock")]
    if len(clocks) != 1:
        raise HapgemError(f"cell {cell}: {len(clocks)} clock pins in {path} (clock : true), not one")
    enables = [n for n in inputs if _flag(pins[n], "clock_gate_enable_pin")]
    tests = [n for n in inputs if _flag(pins[n], "clock_gate_test_pin")]
    data = [n for n in inputs if str(lr.attr(pins[n], "nextstate_type", "")) == "data"] or enables
    if kind == "statetable":
        if not enables:
            raise HapgemError(f"cell {cell}: a clock gate without a clock_gate_enable_pin in {path}")
        kind, state, next_state = "clock_gate", (), " | ".join(enables + tests)
    else:
        seq = group.get_groups(kind)[0]
        state = tuple(str(a).strip('"') for a in seq.args)
        next_state = str(lr.attr(seq, "next_state" if kind == "ff" else "data_in"))
    groups, timing = [], []
    for name, pin in pins.items():
        for ip in pin.get_groups("internal_power"):
            tables = {}
            for t in lr.POWER_TABLES:
                for g in ip.get_groups(t):
                    tables[t] = lr.table(g, tpl, f"{path}: cell {cell} pin {name} {t}", si, "energy",
                                         table=t, cell=cell, pin=name)
            groups.append(Group(name, str(lr.attr(ip, "related_pin", "") or ""),
                                str(lr.attr(ip, "when", "") or ""), tables.get("rise_power"), tables.get("fall_power")))
        if name in outputs:
            for t in pin.get_groups("timing"):
                for k in lr.TIMING_TABLES[:4]:
                    for g in t.get_groups(k):
                        timing.append(lr.table(g, tpl, f"{path}: cell {cell} pin {name} {k}", si, "time", table=k,
                                               cell=cell, pin=name, related_pin=str(lr.attr(t, "related_pin", ""))))
    leakage = tuple((str(lr.attr(lp, "when", "") or ""), float(lr.attr(lp, "value")) * si["leakage"])
                    for lp in group.get_groups("leakage_power"))
    cell_leak = lr.attr(group, "cell_leakage_power")
    return CellPower(cell, path, kind, inputs, outputs, clocks[0], data[0] if data else None, state, next_state,
                     {o: str(lr.attr(pins[o], "function")) for o in outputs if lr.attr(pins[o], "function") is not None},
                     tuple(o for o in outputs if _flag(pins[o], "clock_gate_out_pin")), tuple(groups), leakage,
                     None if cell_leak is None else float(cell_leak) * si["leakage"], tuple(timing))


# --- activities, and their probabilities as report_power takes them ---------------------------------

@dataclass(frozen=True)
class Activity:
    density: float           # transitions per second
    duty: float              # fraction of time high
    origin: str


def _states(names, duties: dict):
    """Every assignment of `names` with its probability, each name independent at its duty."""
    for k in range(2 ** len(names)):
        bits = dict(zip(names, ((k >> b) & 1 for b in range(len(names)))))
        yield bits, math.prod(duties[n] if v else 1 - duties[n] for n, v in bits.items())


def probability(text: str, duties: dict) -> float:
    """The probability that a Liberty expression is 1, every name independent at its duty."""
    expr = sp.Expr(text)
    missing = sorted(n for n in expr.names if n not in duties)
    if missing:
        raise HapgemError(f"'{text}' names {', '.join(missing)}, which has no activity here")
    return sum(p for bits, p in _states(sorted(expr.names), duties) if expr(bits) == 1)


def difference(text: str, pin: str, duties: dict) -> float:
    """The probability of the expression's Boolean difference by `pin` (the pin decides it)."""
    expr = sp.Expr(text)
    return sum(p for bits, p in _states(sorted(expr.names - {pin}), duties)
               if expr({**bits, pin: 1}) != expr({**bits, pin: 0}))


def propagated(text: str, acts: dict) -> Activity:
    """The activity of an expression: duty its probability, density the sum over its names of the
    name's density x the probability that the name decides it."""
    duties = {n: a.duty for n, a in acts.items()}
    duty = probability(text, duties)
    return Activity(sum(acts[n].density * difference(text, n, duties) for n in sp.Expr(text).names), duty,
                    "propagated")


def activities(cp: CellPower, period: float, data: str, data_activity: Activity, held) -> dict:
    """Every pin's (and the state's) activity, as the module docstring says."""
    acts = {cp.clock: Activity(2 / period, 0.5, "clock"), data: data_activity}
    acts.update({p: Activity(0.0, 0.0, "constant") for p in held})
    if cp.state:
        iq = propagated(cp.next_state, acts)
        if cp.kind == "ff":
            iq = replace(iq, density=min(iq.density, 1 / period))
        acts[cp.state[0]] = iq
        if len(cp.state) > 1:
            acts[cp.state[1]] = Activity(iq.density, 1 - iq.duty, "propagated")
    enable = probability(cp.next_state, {n: a.duty for n, a in acts.items()})
    for o in cp.outputs:
        if o in cp.gated:
            clk = acts[cp.clock]
            acts[o] = Activity(clk.density * enable, clk.duty * enable, "gated clock")
        elif o in cp.functions:
            acts[o] = propagated(cp.functions[o], acts)
        else:
            raise HapgemError(f"cell {cp.cell}: output {o} has no function in {cp.path}")
    return acts


# --- the prediction -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Term:
    """One piece of report_power's sum: W = energy x factor x density (the factor a group's duty on an
    input, its weight on an output; 1 for switching and leakage)."""
    kind: str                # 'clock pin', 'data pin', 'held pin', 'output arc', 'switching', 'leakage'
    label: str
    energy: float            # J a transition: the mean of rise and fall
    factor: float
    density: float           # transitions per second
    rise: float = 0.0        # J of a rising transition (its share of `energy`), for the phase windows
    fall: float = 0.0
    pin: str = ""

    @property
    def watts(self) -> float:
        return self.energy * self.factor * self.density

    def line(self) -> str:
        if self.kind == "leakage":
            return f"{self.label}: {self.watts:.6e} W"
        what = "weight" if self.kind == "output arc" else "duty"
        return (f"{self.label}: energy {self.energy * 1e15:.4f} fJ x {what} {self.factor:.4f} x density "
                f"{self.density:.6e}/s = {self.watts:.6e} W")


def _first_output(text: str, outputs) -> str | None:
    """The first output named in an expression, read left to right (OpenSTA's findExprOutPort)."""
    return next((n for n in re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*", text) if n in outputs), None)


def predict(cp: CellPower, acts: dict, slew: float, load: float, vdd: float) -> list[Term]:
    """report_power's terms of the cell (module docstring) at a slew (s) and load (F)."""
    duties = {n: a.duty for n, a in acts.items()}
    terms = []
    for g in cp.groups:
        if g.pin not in cp.inputs:
            continue
        rise, fall = g.energies(slew, 0.0)
        duty = 1.0
        if g.when:
            out = _first_output(g.when, cp.outputs)
            func = cp.functions.get(out) if out else None
            duty = difference(func, g.pin, duties) if func and g.pin in sp.Expr(func).names \
                else probability(g.when, duties)
        kind = "clock pin" if g.pin == cp.clock else "held pin" if acts[g.pin].origin == "constant" else "data pin"
        label = f"{g.pin} internal_power{f' when {g.when}' if g.when else ' (no when)'}"
        terms.append(Term(kind, label, (rise + fall) / 2, duty, acts[g.pin].density, rise / 2, fall / 2, g.pin))
    for o in cp.outputs:
        mine = [g for g in cp.groups if g.pin == o]
        func = cp.functions.get(o)

        def input_duty(g):
            if g.related_pin not in acts:
                return 0.0
            if func and g.related_pin in sp.Expr(func).names:
                return difference(func, g.related_pin, duties)
            return probability(g.when, duties) if g.when else 0.5

        sums = sum(acts[g.related_pin].density * input_duty(g) for g in mine if g.related_pin in acts)
        for g in mine:
            rise, fall = g.energies(slew, load)
            weight = acts[g.related_pin].density * input_duty(g) / sums if sums and g.related_pin in acts else 0.0
            label = f"{o} internal_power related_pin {g.related_pin}{f' when {g.when}' if g.when else ''}"
            terms.append(Term("output arc", label, (rise + fall) / 2, weight, acts[o].density, rise / 2, fall / 2, o))
        e = 0.5 * load * vdd * vdd
        terms.append(Term("switching", f"{o} switching 0.5 C V^2 ({load * 1e12:g} pF, {vdd:g} V)", e, 1.0,
                          acts[o].density, e / 2, e / 2, o))
    conditional = [(w, v) for w, v in cp.leakage if w]
    if conditional:
        leak = sum(v * probability(w, duties) for w, v in conditional)
        covered = sum(probability(w, duties) for w, v in conditional if v > 0)
    else:
        leak, covered = sum(v for _, v in cp.leakage), 0.0
    rest = cp.cell_leakage * (1 - covered) if cp.cell_leakage is not None else 0.0
    note = f", cell_leakage_power x {1 - covered:.4f}" if rest else ""
    terms.append(Term("leakage", f"leakage ({len(conditional)} when states{note})", leak + rest, 1.0, 1.0))
    return terms


def total(terms) -> float:
    return sum(t.watts for t in terms)


def clock_groups(cp: CellPower) -> set:
    """The groups that book the clock's energy: the clock pin's, and the outputs' related to it."""
    return {k for k, g in enumerate(cp.groups) if g.pin == cp.clock or (g.pin in cp.outputs and g.related_pin == cp.clock)}


def scale_clock(cp: CellPower, factor: float) -> CellPower:
    """A copy whose clock energies (clock_groups) are scaled by `factor`: the gate's planted cases."""
    keep = clock_groups(cp)
    return cp.with_groups(g.scaled(factor) if k in keep else g for k, g in enumerate(cp.groups))


# --- the stimulus ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stream:
    """The data pin's bit stream: its level from its change in cycle k on (bits[k]), and before the
    first cycle's change (initial)."""
    kind: str
    rate: float | None       # toggle: the probability of a toggle a cycle
    seed: int
    initial: int
    bits: tuple

    def before(self, k: int) -> int:
        """The level before cycle k's change."""
        return self.initial if k == 0 else self.bits[k - 1]


def stream(kind: str, cycles: int, rate: float, seed: int) -> Stream:
    """The data stream of a play (module docstring); bad input is a one-line error before any run."""
    if kind not in STREAMS:
        raise HapgemError(f"--stream must be one of {', '.join(STREAMS)}, not {kind!r}")
    if not 0 < rate <= 1:
        raise HapgemError(f"--rate must lie in (0, 1] (toggles of the data pin per clock cycle), got {rate}")
    least = WARMUP_CYCLES + TAIL_CYCLES + MIN_MEASURED
    if cycles < least:
        raise HapgemError(f"--cycles {cycles}: at least {least} ({WARMUP_CYCLES} warm-up, {MIN_MEASURED} measured "
                          f"and {TAIL_CYCLES} tail cycles)")
    rng = np.random.default_rng(seed)
    initial = int(rng.integers(0, 2))
    if kind == "random":
        bits = rng.integers(0, 2, cycles)
    else:
        bits = (initial + np.cumsum(rng.random(cycles) < rate)) % 2
    return Stream(kind, rate if kind == "toggle" else None, seed, initial, tuple(int(b) for b in bits))


@dataclass(frozen=True)
class Timing:
    """A cycle's timing (s, from the clock's rising ramp start) at the played point."""
    period: float
    ramp_rise: float
    ramp_fall: float
    data_mid: float          # the data pin's 50% crossing
    windows: tuple           # (name, start, end) in the order they come in a cycle

    @property
    def pulse(self) -> dict:
        return {"delay": measure.T_START, "rise": self.ramp_rise, "fall": self.ramp_fall,
                "width": self.period / 2 - (self.ramp_rise + self.ramp_fall) / 2}

    def start(self, cycle: int) -> float:
        return measure.T_START + cycle * self.period


def timing(setup: measure.Setup, cp: CellPower, period: float, phase: str, slew: float, load: float) -> Timing:
    """The windows of a cycle; a period too short for the cell's slowest output arc is an error."""
    if phase not in PHASES:
        raise HapgemError(f"--phase must be one of {', '.join(PHASES)}, not {phase!r}")
    lib_slew = slew / setup.conv.time
    rise, fall = setup.ramp(lib_slew, "rise"), setup.ramp(lib_slew, "fall")
    mid = rise / 2 + PHASES[phase] * period
    starts = {"rise": 0.0, "fall": period / 2 + (rise - fall) / 2, "data": mid - max(rise, fall) / 2}
    order = sorted(WINDOWS, key=starts.get)
    windows = tuple((w, starts[w], starts[order[k + 1]] if k + 1 < len(order) else period)
                    for k, w in enumerate(order))
    need = settle_need(setup, cp, slew, load)
    short = [(w, b - a) for w, a, b in windows if b - a < need]
    if short:
        w, length = short[0]
        raise HapgemError(f"cell {cp.cell}: --period {period * 1e9:g} ns is too short: its {w} window is "
                          f"{length * 1e9:.4g} ns, less than the {need * 1e9:.4g} ns a window needs (the ramp and "
                          f"{SETTLE_SPANS} x the slowest output delay + transition at {slew * 1e9:g} ns, "
                          f"{load * 1e12:g} pF)")
    return Timing(period, rise, fall, mid, windows)


def settle_need(setup: measure.Setup, cp: CellPower, slew: float, load: float) -> float:
    """The least window (s): the slower ramp and SETTLE_SPANS x the slowest output delay plus the
    slowest output transition the Liberty gives at the point."""
    lib_slew = slew / setup.conv.time
    point = {lr.SLEW: slew, "related_pin_transition": slew, lr.LOAD: load}
    delays = [t.at(point) for t in cp.timing if t.table.startswith("cell_")]
    transitions = [t.at(point) for t in cp.timing if t.table.endswith("_transition")]
    settle = (max(delays) + max(transitions)) if delays and transitions else 0.0
    return max(setup.ramp(lib_slew, "rise"), setup.ramp(lib_slew, "fall")) + SETTLE_SPANS * settle


@dataclass(frozen=True)
class Run:
    """One transient: the stream's cycles [first, first + cycles), measured but its ends."""
    id: str
    first: int
    cycles: int

    @property
    def measured(self) -> range:
        return range(self.first + WARMUP_CYCLES, self.first + self.cycles - TAIL_CYCLES)


def runs(n: int) -> list[Run]:
    """The runs of a play of n cycles: as few as keep each within RUN_CYCLES_MAX, the measured cycles
    (WARMUP_CYCLES to n - TAIL_CYCLES) shared out, each run replaying its neighbours' cycles at its ends."""
    measured = list(range(WARMUP_CYCLES, n - TAIL_CYCLES))
    parts = math.ceil(len(measured) / (RUN_CYCLES_MAX - WARMUP_CYCLES - TAIL_CYCLES))
    return [Run(f"r{k}", part[0] - WARMUP_CYCLES, len(part) + WARMUP_CYCLES + TAIL_CYCLES)
            for k, part in enumerate(spice.contiguous(measured, parts))]


@dataclass
class Events:
    """What the Liberty's semantics say a run does: the checks (output, time, level) at the end of
    every window of every measured cycle, and per output and window its rising and falling edges."""
    checks: list = field(default_factory=list)
    edges: dict = field(default_factory=dict)     # (output, window, 'rise'|'fall') -> count


def events(model: sp.Model, cp: CellPower, tm: Timing, run: Run, st: Stream, clock: str, data: str,
           held: dict, vdd: float) -> Events:
    """Step the spec's model through the run's clock and data events (module docstring)."""
    measured = set(run.measured)
    vector = {**held, clock: 0, data: st.before(run.first)}
    state = model.step(None, vector, (None, None))
    outs = model.outputs(vector, state)
    found = Events()
    for j in range(run.cycles):
        g = run.first + j
        for k, (w, _, _) in enumerate(tm.windows):
            new = {**vector, **({clock: 1} if w == "rise" else {clock: 0} if w == "fall" else {data: st.bits[g]})}
            state = model.step(vector, new, state)
            after = model.outputs(new, state)
            vector = new
            if g in measured:
                end = tm.start(j) + (tm.windows[k + 1][1] if k + 1 < len(tm.windows) else tm.period) - 1e-12
                for o, level in after.items():
                    if level is None:
                        raise HapgemError(f"cell {cp.cell}: the spec's model leaves {o} unknown in measured cycle {g}; "
                                          f"more warm-up cycles are needed")
                    found.checks.append((o, end, vdd * level))
                    if outs[o] is not None and level != outs[o]:
                        key = (o, w, "rise" if level else "fall")
                        found.edges[key] = found.edges.get(key, 0) + 1
            outs = after
    return found


def data_pwl(tm: Timing, run: Run, st: Stream, vdd: float) -> str:
    """The data source's PWL over the run's cycles (local times)."""
    level = st.before(run.first)
    values = [(0.0, level)]
    for j in range(run.cycles):
        bit = st.bits[run.first + j]
        if bit != level:
            ramp = tm.ramp_rise if bit else tm.ramp_fall
            mid = tm.start(j) + tm.data_mid
            values += [(mid - ramp / 2, level), (mid + ramp / 2, bit)]
            level = bit
    return act.pwl_text(values, vdd, f"the data source of run {run.id}")


@dataclass(frozen=True)
class Realised:
    """The data pin as played over the measured cycles."""
    cycles: int
    toggles: int
    duty: float

    def activity(self, period: float) -> Activity:
        return Activity(self.toggles / (self.cycles * period), self.duty, "user")


def realised(tm: Timing, st: Stream, plays: list[Run]) -> Realised:
    cycles = [g for r in plays for g in r.measured]
    toggles = sum(st.bits[g] != st.before(g) for g in cycles)
    high = sum(tm.data_mid * st.before(g) + (tm.period - tm.data_mid) * st.bits[g] for g in cycles)
    return Realised(len(cycles), int(toggles), high / (len(cycles) * tm.period))


# --- the play -------------------------------------------------------------------------------------

@dataclass
class Play:
    """One case, planned: what is played, its deck, what the semantics say it does."""
    lib: Path
    kit: str
    corner: str
    cp: CellPower
    setup: measure.Setup
    data: str
    held: dict               # pin -> level (0/1)
    stream: Stream
    phase: str
    slew: float              # s
    load: float              # F
    timing: Timing
    runs: list
    events: dict             # run id -> Events
    realised: Realised
    deck: spice.Deck

    @property
    def edges(self) -> dict:
        out = {}
        for ev in self.events.values():
            for k, n in ev.edges.items():
                out[k] = out.get(k, 0) + n
        return out

    def activities(self, cp: CellPower | None = None) -> dict:
        return activities(cp or self.cp, self.timing.period, self.data, self.realised.activity(self.timing.period),
                          self.held)

    def predict(self, cp: CellPower | None = None) -> list[Term]:
        """report_power's terms from a Liberty's cell (default the played one; a scaled copy, the kit's)."""
        cp = cp or self.cp
        return predict(cp, self.activities(cp), self.slew, self.load, self.setup.vdd)

    def sta(self, lib=None) -> tuple[dict, dict]:
        """OpenSTA's report_power and activities of the same case with a Liberty (default the played one)."""
        with tempfile.TemporaryDirectory(prefix="hapgem-sta-") as scratch:
            work = Path(scratch)
            (work / "top.v").write_text(netlist_text(self.cp.cell, self.cp.clock, self.data, self.cp.outputs,
                                                     self.held))
            return flows.clocked_report_power(
                [Path(lib or self.lib).resolve()], work / "top.v", TOP, INSTANCE, self.cp.clock,
                self.timing.period * 1e9, self.data, self.realised.toggles / self.realised.cycles,
                self.realised.duty, sorted(self.held), self.slew * 1e9, self.load * 1e12, workdir=work)

    def note(self) -> str:
        st, r = self.stream, self.realised
        how = "a fresh bit each cycle" if st.kind == "random" else f"toggling with probability {st.rate:g} a cycle"
        where = {"high": "a quarter period after", "low": "three quarters of a period after"}[self.phase]
        return (f"{sum(x.cycles for x in self.runs)} cycles in {len(self.runs)} run(s) ({WARMUP_CYCLES} + {TAIL_CYCLES} "
                f"unmeasured each, {r.cycles} measured) of {self.timing.period * 1e9:g} ns; clock {self.cp.clock} duty 0.5; "
                f"{self.data} {st.kind} ({how}, seed {st.seed}), its edges {where} the clock's rise ({self.phase}): "
                f"realised {r.toggles} toggles in {r.cycles} cycles ({r.toggles / r.cycles:.4f} a cycle), duty "
                f"{r.duty:.4f}; held " + (", ".join(f"{p}={v}" for p, v in self.held.items()) or "none")
                + f"; slew {self.slew * 1e9:g} ns, load {self.load * 1e12:g} pF on {', '.join(self.cp.outputs)}")


def netlist_text(cell: str, clock: str, data: str, outputs, held: dict) -> str:
    ports = [clock, data, *outputs]
    conns = [f".{p}({p})" for p in ports] + [f".{p}(1'b{v})" for p, v in held.items()]
    return "\n".join([f"// One instance of {cell}, its held pins tied (hapgem seq-playback).",
                      f"module {TOP} ({', '.join(ports)});", f"  input {clock};", f"  input {data};",
                      *(f"  output {o};" for o in outputs), f"  {cell} {INSTANCE} ({', '.join(conns)});",
                      "endmodule", ""])


def default_point(cp: CellPower) -> tuple[float, float]:
    """(slew s, load F): the middle of the slew and load axes of the clocked output arc's first
    internal_power table."""
    tables = [t for g in cp.groups if g.pin in cp.outputs and g.related_pin == cp.clock for t in (g.rise, g.fall) if t]
    if not tables:
        raise HapgemError(f"cell {cp.cell}: no internal_power of its outputs related to {cp.clock} in {cp.path}")
    slews, loads = tables[0].axis(lr.SLEW, "related_pin_transition"), tables[0].axis(lr.LOAD)
    if slews is None or loads is None:
        raise HapgemError(f"cell {cp.cell}: its clocked output internal_power table has no slew and load axes")
    return slews[len(slews) // 2], loads[len(loads) // 2]


def plan(lib, kit_name: str, corner_name: str, cell: str, data: str | None = None, kind: str = "random",
         rate: float = DEFAULT_RATE, phase: str = "high", cycles: int = DEFAULT_CYCLES,
         period_ns: float = DEFAULT_PERIOD_NS, seed: int = DEFAULT_SEED, slew_ns: float | None = None,
         load_pf: float | None = None, jobs: int = 1, use_cache: bool = True) -> Play:
    """One case, up to its deck (bad input is a one-line error here, before any run)."""
    lib = Path(lib)
    cp = read_cell(lib, cell)
    st = stream(kind, cycles, rate, seed)
    if not period_ns > 0:
        raise HapgemError(f"--period must be positive, got {period_ns}")
    if (slew_ns is not None and not slew_ns > 0) or (load_pf is not None and not load_pf > 0):
        raise HapgemError(f"--slew and --load must be positive, got {slew_ns} ns and {load_pf} pF")
    setup = pb.setup_for(lib, kit_name, corner_name, jobs, use_cache)
    sub = setup.kit.subckt(cell)
    if set(sub.inputs) != set(cp.inputs) or set(sub.outputs) != set(cp.outputs):
        raise HapgemError(f"cell {cell}: the netlist's pins ({', '.join(sub.inputs + sub.outputs)}) are not the "
                          f"Liberty's ({', '.join(cp.inputs + cp.outputs)})")
    spec = sp.load_spec(cell, sub.inputs, sub.outputs)
    if spec.clock != cp.clock:
        raise HapgemError(f"cell {cell}: the Liberty's clock pin is {cp.clock}, the spec's {spec.clock} ({spec.path})")
    data = data or cp.data
    if data is None:
        raise HapgemError(f"cell {cell}: no pin with nextstate_type data or clock_gate_enable_pin; name one with --data")
    if data not in cp.inputs or data == cp.clock or data in spec.async_pins:
        raise HapgemError(f"cell {cell}: --data {data} is not a data, scan or enable input (inputs "
                          f"{', '.join(cp.inputs)}; clock {cp.clock}; asynchronous {', '.join(spec.async_pins) or 'none'})")
    held = {p: spec.async_inactive_level(p) if p in spec.async_pins else 0 for p in sub.inputs
            if p not in (cp.clock, data)}
    mid_slew, mid_load = default_point(cp)
    slew = mid_slew if slew_ns is None else slew_ns * 1e-9
    load = mid_load if load_pf is None else load_pf * 1e-12
    tm = timing(setup, cp, period_ns * 1e-9, phase, slew, load)
    plays = runs(cycles)
    model = sp.Model(spec, sub.inputs)
    evs = {r.id: events(model, cp, tm, r, st, cp.clock, data, held, setup.vdd) for r in plays}
    d = deck(setup, sub, cp, tm, plays, evs, st, data, held, load)
    return Play(lib, kit_name, corner_name, cp, setup, data, held, st, phase, slew, load, tm, plays, evs,
                realised(tm, st, plays), d)


def play_tmax(setup: measure.Setup) -> float:
    """The time-step cap of a play: measure.TMAX_CAP (times the condition's slew scale), not also a
    twentieth of the ramp as the arc decks cap it. A play is hundreds of edges long and its figure
    is the energy of whole cycles, not a delay or a transition; with its ramps as breakpoints the
    adaptive step still resolves every edge. Measured on sky130 dfxtp_1 (extracted, slew 0.01 ns,
    ramp 16.7 ps, 20 cycles of 5 ns): VPWR's charge over the measured cycles moves by 0.003% from a
    0.83 ps cap (a twentieth of the ramp) to 2 ps and by 0.017% to 5 ps, each window's by 0.04% at most,
    while the run takes 5.7 s instead of 27 s."""
    return measure.TMAX_CAP * setup.slew_scale


def deck(setup: measure.Setup, sub, cp: CellPower, tm: Timing, plays: list[Run], evs: dict, st: Stream, data: str,
         held: dict, load: float) -> spice.Deck:
    v = setup.vdd
    ramp = min(tm.ramp_rise, tm.ramp_fall)
    tmax = play_tmax(setup)
    points = [{"id": r.id, "pwl": data_pwl(tm, r, st, v), "checks": evs[r.id].checks,
               "start": tm.start(WARMUP_CYCLES), "stop": tm.start(r.cycles - TAIL_CYCLES), "tstop": tm.start(r.cycles),
               "tstep": min(max(ramp / 50, 0.2e-12), tmax), "tmax": tmax,
               "note": f"stream cycles {r.first} to {r.first + r.cycles - 1}, measured {r.measured.start} to "
                       f"{r.measured.stop - 1}"} for r in plays]
    names = ([f"q_{s}_{w}".lower() for s in setup.kit.pg_pins for w in ("all",) + WINDOWS]
             + [f"e_{p}".lower() for p in (cp.clock, data)]
             + [f"{w}_{o}".lower() for o in sub.outputs for w in ("worst", "worst_at")])
    rate = f"_p{st.rate:g}" if st.rate is not None else ""
    tag = (f"clocked:{data}_{st.kind}{rate}_n{sum(r.cycles for r in plays)}_s{st.seed}_T{tm.period * 1e9:g}ns"
           f"_{tm.data_mid * 1e9:.4g}ns_{tm.ramp_rise * 1e9:.4g}ns_{load * 1e12:g}pF")
    return spice.render(setup.kit, setup.corner, sub.cell, tag, TEMPLATE,
                        title=f"{sub.cell} clocked, with a data stream, against report_power", subckt_text=sub.text,
                        pins=sub.pins, supplies=setup.kit.supplies(setup.corner), clock=cp.clock, data=data,
                        held=[(p, v * b) for p, b in held.items()], loads=[(o, load) for o in sub.outputs],
                        pg_pins=list(setup.kit.pg_pins), vdd=v, period=tm.period, pulse=tm.pulse,
                        t0=measure.T_START, windows=list(tm.windows), points=points, names=names)


# --- the result ----------------------------------------------------------------------------------

@dataclass
class SeqPlayback:
    play: Play
    supply_w: dict           # powered pg_pin -> W drawn from it over the measured cycles
    input_w: dict            # clock and data source -> W it delivers (the driving stage's)
    window_j: dict           # window -> J a cycle, the supplies read as the kit's tables book them
    terms: list              # the prediction
    sta: dict                # OpenSTA's report_power: internal, switching, leakage, total (W)
    sta_activities: dict     # instance pin -> (density, duty, origin) as OpenSTA took it
    deck: Path
    others: dict = field(default_factory=dict)   # label -> (terms, sta) of another Liberty

    @property
    def spice_w(self) -> float:
        return sum(self.supply_w.values())

    @property
    def predicted_w(self) -> float:
        return total(self.terms)

    def error(self, predicted: float | None = None) -> float:
        """The prediction (or another figure) against the transistor run."""
        return ((self.predicted_w if predicted is None else predicted) - self.spice_w) / self.spice_w

    def sta_gaps(self, sta: dict | None = None) -> dict:
        """The prediction against OpenSTA's own report_power, per column of its Total row."""
        sta = sta or self.sta
        kinds = self.by_kind()
        mine = {"internal": sum(w for k, w in kinds.items() if k not in ("switching", "leakage")),
                "switching": kinds.get("switching", 0.0), "leakage": kinds.get("leakage", 0.0),
                "total": self.predicted_w}
        return {k: (mine[k] - sta[k]) / sta[k] if sta[k] else (0.0 if not mine[k] else math.inf) for k in mine}

    def sta_gap(self) -> float:
        """The prediction against OpenSTA's own total."""
        return self.sta_gaps()["total"]

    def within(self, bound: float = BOUND) -> bool:
        """The gate (activity.within's): the prediction within `bound` of the transistor run."""
        return act.within(self.error(), bound)

    def line(self) -> str:
        return (f"total_power spice={self.spice_w:.6e} predicted={self.predicted_w:.6e} sta={self.sta['total']:.6e} "
                f"error={self.error():+.2%}")

    def by_kind(self, terms=None) -> dict:
        out = {}
        for t in terms or self.terms:
            out[t.kind] = out.get(t.kind, 0.0) + t.watts
        return out

    def windows_predicted(self, terms=None) -> dict:
        """The prediction's energy a cycle in each window, per kind of term: the clock pin's rise and
        fall energies in their windows, the data pin's in the data window, an output's arc and
        switching where the semantics put its rising and falling edges, leakage by the window's length."""
        p, period = self.play, self.play.timing.period
        edges = p.edges
        out = {w: {} for w in WINDOWS}

        def add(w, kind, joules):
            out[w][kind] = out[w].get(kind, 0.0) + joules

        for t in terms or self.terms:
            per_cycle = lambda e: e * t.factor * t.density * period
            if t.kind == "leakage":
                for w, a, b in p.timing.windows:
                    add(w, t.kind, t.watts * (b - a))
            elif t.kind in ("clock pin",):
                add("rise", t.kind, per_cycle(t.rise))
                add("fall", t.kind, per_cycle(t.fall))
            elif t.kind in ("data pin", "held pin"):
                add("data", t.kind, per_cycle(t.rise + t.fall))
            else:
                for edge, share in (("rise", t.rise), ("fall", t.fall)):
                    counts = {w: edges.get((t.pin, w, edge), 0) for w in WINDOWS}
                    n = sum(counts.values())
                    for w in WINDOWS:
                        add(w, t.kind, per_cycle(share) * (counts[w] / n if n else (1.0 if w == "rise" else 0.0)))
        return out

    def lines(self) -> list[str]:
        p = self.play
        out = [f"{p.cp.cell} at {p.kit}/{p.corner} ({p.lib}): {p.note()}", self.line(),
               "predicted (report_power's rules, module docstring), by pin group:"]
        out += ["  " + t.line() for t in self.terms if t.watts or t.kind in ("clock pin", "output arc", "leakage")]
        zero = [t for t in self.terms if not t.watts and t.kind not in ("clock pin", "output arc", "leakage")]
        if zero:
            out.append(f"  ({len(zero)} group(s) of held pins at density 0 left out)")
        out.append("  by kind: " + ", ".join(f"{k} {w:.6e} W" for k, w in self.by_kind().items()))
        acts = p.activities()
        out.append("  activities: " + ", ".join(f"{n} {a.density:.4e}/s duty {a.duty:.4f} ({a.origin})"
                                                for n, a in acts.items() if n in p.cp.inputs + p.cp.outputs))
        out.append("sta:   " + act.breakdown(self.sta) + "; prediction against it "
                   + ", ".join(f"{k} {g:+.3e}" for k, g in self.sta_gaps().items()))
        out.append("  OpenSTA's activities: " + ", ".join(
            f"{n} {d:.4e}/s duty {u:.4f} ({o})" for n, (d, u, o) in self.sta_activities.items()
            if n.split("/")[-1] in p.cp.inputs + p.cp.outputs))
        for o in p.cp.gated:
            mine = acts[o].density
            theirs = self.sta_activities.get(f"{INSTANCE}/{o}", (mine, 0, ""))[0]
            if abs(theirs - mine) > 1e-6 * mine:
                out.append(f"  OpenSTA's {o} density {theirs:.4e}/s against the latched gate's {mine:.4e}/s: it adds "
                           f"the enable's density x the clock's duty, as for an AND gate")
        out.append("spice: supplies " + ", ".join(f"{s} {w:.6e}" for s, w in self.supply_w.items())
                   + f" W ({self.spice_w * p.timing.period * 1e15:.4f} fJ a cycle); clock and data sources "
                   + ", ".join(f"{s} {w:.4e}" for s, w in self.input_w.items()) + " W, the driving stage's, not counted")
        predicted = self.windows_predicted()
        out.append("by window, fJ a cycle (spice read as the kit's tables book it; predicted by kind):")
        for w, a, b in p.timing.windows:
            parts = predicted[w]
            out.append(f"  {w} [{a * 1e9:.4g}, {b * 1e9:.4g}) ns: spice {self.window_j[w] * 1e15:.4f}, predicted "
                       f"{sum(parts.values()) * 1e15:.4f} (" + ", ".join(f"{k} {v * 1e15:.4f}" for k, v in parts.items())
                       + f"), difference {(sum(parts.values()) - self.window_j[w]) * 1e15:+.4f}")
        for label, (terms, sta) in self.others.items():
            out.append(f"{label}: predicted {total(terms):.6e} W ({self.error(total(terms)):+.2%} against spice), "
                       f"sta {act.breakdown(sta)} ({self.error(sta['total']):+.2%}); reported, not a mark")
        out.append(f"bound {BOUND:.0%}: {'within' if self.within() else 'OUT OF BOUND'}")
        return out


def finish(p: Play, run: spice.Run) -> SeqPlayback:
    """The play's measurements checked and reduced, the prediction and OpenSTA's figure."""
    setup, v = p.setup, p.setup.vdd
    res = {}
    for r in p.runs:
        got = run.points[r.id]
        for o in p.cp.outputs:
            worst = got[f"worst_{o}".lower()]
            if worst > SETTLED * v:
                at = got[f"worst_at_{o}".lower()]
                cycle = r.first + int((at - measure.T_START) // p.timing.period)
                raise HapgemError(f"cell {p.cp.cell}, seq-playback run {r.id}: output {o} is {worst:.4g} V from the "
                                  f"level the Liberty's semantics give at the end of a window of cycle {cycle} "
                                  f"({at:.6g} s; within {SETTLED:.0%} of {v:g} V is asked); deck {run.deck.path}")
        for k, value in got.items():
            if k.startswith(("q_", "e_")):
                res[k] = res.get(k, 0.0) + value
    n = p.realised.cycles
    seconds = n * p.timing.period
    supply_w = {s: -setup.kit.pg_voltage(s, setup.corner) * res[f"q_{s}_all".lower()] / seconds
                for s in setup.powered_sources()}
    inputs = {s: -res[f"e_{s}".lower()] / seconds for s in (p.cp.clock, p.data)}
    reading = measure.EnergyMethod(subtract_leakage=False)
    window_j = {w: measure.window_energy(setup, res, w, 0.0, 0.0, reading) / n for w in WINDOWS}
    sta, sta_acts = p.sta()
    return SeqPlayback(p, supply_w, inputs, window_j, p.predict(), sta, sta_acts, run.deck.path)


def seq_playbacks(plays: list[Play], jobs: int = 1, use_cache: bool = True) -> list[SeqPlayback]:
    """Several planned cases, their decks in one pool."""
    return [finish(p, r) for p, r in zip(plays, ch.run_decks([p.deck for p in plays], jobs, use_cache))]


def seq_playback(lib, kit_name: str, corner_name: str, cell: str, jobs: int = 1, use_cache: bool = True,
                 **case) -> SeqPlayback:
    """One case (plan's keywords), played and predicted."""
    (done,) = seq_playbacks([plan(lib, kit_name, corner_name, cell, jobs=jobs, use_cache=use_cache, **case)],
                            jobs, use_cache)
    return done


# --- the command --------------------------------------------------------------------------------------

def register(sub):
    p = sub.add_parser("seq-playback",
                       help="a flop, latch or clock gate in ngspice with a clock and a data stream, against its Liberty's power")
    p.add_argument("lib", type=Path, metavar="LIB")
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--corner", required=True, help="the operating condition the Liberty was written at")
    p.add_argument("--cell", required=True)
    p.add_argument("--data", help="the data pin played (default: nextstate_type data, or the clock gate's enable)")
    p.add_argument("--stream", choices=STREAMS, default="random",
                   help="random: a fresh bit each cycle; toggle: a toggle with probability --rate each cycle")
    p.add_argument("--rate", type=float, default=DEFAULT_RATE,
                   help=f"toggles of the data pin per cycle, with --stream toggle (default {DEFAULT_RATE})")
    p.add_argument("--phase", choices=sorted(PHASES), default="high",
                   help="the data pin changes a quarter period after the clock's rise (high) or three quarters (low)")
    p.add_argument("--cycles", type=int, default=DEFAULT_CYCLES, help=f"clock cycles played (default {DEFAULT_CYCLES})")
    p.add_argument("--period", type=float, default=DEFAULT_PERIOD_NS, help=f"ns (default {DEFAULT_PERIOD_NS:g})")
    p.add_argument("--seed", type=int, default=DEFAULT_SEED)
    p.add_argument("--slew", type=float, help="input_net_transition of clock and data, ns (default: the middle of "
                                              "the clocked arc's power grid)")
    p.add_argument("--load", type=float, help="load on every output, pF (default: the middle of that grid)")
    act.add_play_options(p, BOUND)
    p.set_defaults(func=run)


def run(args) -> None:
    played = seq_playback(args.lib, args.kit, args.corner, args.cell, args.jobs, not args.no_cache, data=args.data,
                          kind=args.stream, rate=args.rate, phase=args.phase, cycles=args.cycles,
                          period_ns=args.period, seed=args.seed, slew_ns=args.slew, load_pf=args.load)
    if args.kit_liberty:
        shipped = act.shipped_liberty(args.kit, args.corner, args.cell)
        theirs = read_cell(shipped, args.cell)
        played.others[f"kit ({shipped.name})"] = (played.play.predict(theirs), played.play.sta(shipped)[0])
    for line in played.lines():
        print(line)
    if args.check and not played.within():
        raise HapgemError(f"seq-playback of {args.cell}: error {played.error():+.2%} is not within {BOUND:.0%}")
