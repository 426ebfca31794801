"""Timing constraints of sequential cells by bisection: setup, hold, recovery, removal, min_pulse_width.

Criterion (stated in every library header and in the report): the constrained edge is moved toward
the related edge until the related-edge-to-output delay exceeds its relaxed value by the kit's
violation_delay_degrade_pct (10% where the library states none), or the output fails to switch, or
(where the right outcome is that the output holds) the output glitches through its threshold. The
passing and failing offsets are halved until they are BISECTION_STEP apart; the passing one is
written. Offsets are between the two edges' input-threshold crossings.

What is right is the spec's model's answer: for setup/recovery the constrained pin changing before
the related edge, for hold/removal after it; for min_pulse_width the pulse being there at all. The
side inputs and the state are searched (plainest first) so that the right and the wrong outcomes
differ, preferring one where the output switches (delay pushout applies) over one where it holds.

All grid points of one constraint run in one ngspice process (the seq_bisect deck's .control loop).
The first point bisects the whole range; every later one starts from its neighbours' answers
(guess), brackets the answer with a doubling step and bisects the bracket: about 8 trials a point
where plain bisection took 13 (reports/bisection_speed.md).
"""
from __future__ import annotations

import functools
import math
import re
from pathlib import Path
from dataclasses import dataclass, replace

import pandas as pd

from hapgem import HapgemError
from hapgem.cells.seqarcs import sides
from hapgem.cells.spec import Model
from hapgem.liberty import read as lr
from hapgem.sim import spice, stimulus
from hapgem.sim.measure import Setup

_DEGRADE_RE = re.compile(r"violation_delay_degrade_pct\s*:\s*\"?([0-9.]+)")
BISECTION_STEP = 1e-12       # s, at the shipped slew grid; x the slew scale at other conditions
DEFAULT_DEGRADE_PCT = 10.0   # where the library states no violation_delay_degrade_pct
SEARCH_MARGIN = 0.5e-9        # s, x the slew scale: added to the +-search window and the tail
# A point's search starts at its neighbours' answers (guess) and brackets the answer with a first
# step of about the start's error, doubling (x the slew scale): BRACKET_STEP from a plane of three
# neighbours, twice that from a line, four times from one point.
BRACKET_STEP = 8e-12
# Each preconditioning step of a trial settles this long (x the slew scale): with 0.5, 1, 2 and 4 ns
# sg13g2 dfrbpq_1 and sky130 dfxtp_1 hold (D fall, first and last grid point) gave the same answers
# to the bisection's noise (reports/bisection_speed.md); shorter was not measured.
PREP_SETTLE = stimulus.PREP_SETTLE
# Preconditioning is right when the output is within this share of the supply of the spec's level
# at its end (as stimulus.check_point).
PREP_TOLERANCE = 0.02


@functools.cache
def _stated_degrade(path) -> tuple[float, ...]:
    """Every violation_delay_degrade_pct a Liberty file states (header or timing groups)."""
    text = Path(path).read_text(errors="replace")
    return tuple(sorted({float(v) for v in _DEGRADE_RE.findall(text)}))


def degrade_pct(setup: Setup) -> float:
    """The kit's pushout criterion: stated in the header or its timing groups (sky130 states 10 in
    each), DEFAULT_DEGRADE_PCT where it states none (sg13g2)."""
    stated = _stated_degrade(setup.kit.shipped_liberty(setup.corner))
    if len(stated) > 1:
        raise HapgemError(f"shipped Liberty states several violation_delay_degrade_pct: {stated}")
    return stated[0] if stated else DEFAULT_DEGRADE_PCT


def bisection_step(setup: Setup) -> float:
    """The bisection step: 1 ps on the shipped slew grid, scaled with the slew grid elsewhere (at
    sky130 sensor-sleep, x8.5: its transients run to 130 ns, where a 6-digit time resolves 1 ps)."""
    return BISECTION_STEP * setup.slew_scale


def resolution(t: float) -> float:
    """Time resolution of a 6-significant-digit number near t (ngspice's $& substitution)."""
    return 10 ** (math.floor(math.log10(t)) - 5)


def criterion_note(setup: Setup) -> str:
    pct = degrade_pct(setup)
    src = "as the shipped library's violation_delay_degrade_pct" \
        if _stated_degrade(setup.kit.shipped_liberty(setup.corner)) else "the shipped library states none"
    return (f"Setup, hold, recovery, removal, min_pulse_width: bisection to {bisection_step(setup) * 1e12:.3g} ps on "
            f"a {pct:g}% clock-to-output delay pushout ({src}), or the output failing to switch, "
            f"or glitching through its threshold where it should hold; min_pulse_width the larger of the "
            f"searches with the output ending high and low.")


@dataclass(frozen=True)
class Check:
    """One constraint table: what moves, what stays, and how a trial is judged."""
    timing_type: str       # setup_rising, hold_falling, recovery_rising, removal_rising, min_pulse_width
    pin: str               # the constrained pin (the pulsed pin for min_pulse_width)
    related_pin: str
    edge: str              # rise/fall: which *_constraint table (mpw: the pulse's first edge)
    prep: tuple            # vectors to the state before the two events
    fixed: tuple           # (pin, level) of the edge that stays put
    moving: tuple          # (pin, level) of the edge that moves
    direction: int         # moving edge at fixed + direction * offset
    output: str
    criterion: str         # switch, stay, pulse
    level: int             # switch: the level the output ends at; stay: the level it holds;
                           # pulse: the level the output pulses to
    ref_moves: bool        # the output reacts to the moving edge (else to the fixed one)

    @property
    def name(self) -> str:
        name = f"{self.timing_type}:{self.pin}_{self.edge}"
        # min_pulse_width is searched once per output polarity (min_pulse_widths): the level says which.
        return f"{name}:{self.output}{self.level}" if self.timing_type == "min_pulse_width" else name


def _outputs(model: Model, prep, events) -> list[dict]:
    """Outputs before and after each event ((pin, level) applied in turn) from the prepared state."""
    vectors = list(prep)
    for pin, level in events:
        vectors.append({**vectors[-1], pin: level})
    return [r[1] for r in model.run(vectors)[len(prep) - 1:]]


def _judge(model: Model, prep, right, wrong, moving_index: int, outs):
    """(output, criterion, level, ref_moves) for the first output whose right and wrong outcomes
    differ and whose right outcome moves at most once (or pulses), or None."""
    good, bad = _outputs(model, prep, right), _outputs(model, prep, wrong)
    for o in outs:
        seq = [g[o] for g in good]
        if None in seq or bad[-1][o] is None:
            continue
        start, mid, end = seq
        if end == start != mid:
            if not wrong:                      # a pulse through the cell, against no pulse at all
                return o, "pulse", mid, moving_index == 0
            continue
        if end == bad[-1][o]:
            continue
        if start == mid == end:
            return o, "stay", start, False
        ref = 0 if mid == end else 1           # the event at which the output moved
        return o, "switch", end, ref == moving_index
    return None


def find_check(model: Model, timing_type: str, pin: str, edge: str, level: int | None = None) -> Check:
    """The plainest state in which the constrained edge decides an output (level: only outcomes in
    which that output ends at, or pulses to, this level)."""
    spec = model.spec
    outs = list(spec.outputs)
    new = 1 if edge == "rise" else 0
    mpw = timing_type == "min_pulse_width"
    related = pin if mpw else spec.clock
    closed = 1 - spec.open_level
    found = []
    for side in sides(model, pin, False):
        if not mpw and side[related] != spec.open_level:
            continue
        before = {**side, pin: 1 - new}
        for state in (0, 1):
            prep = model.prepare(before, state)
            if prep is None:
                continue
            if mpw:    # the pulse, against no pulse at all; its second edge moves
                fixed, moving, direction = (pin, new), (pin, 1 - new), 1
                right, wrong, moving_index = [fixed, moving], [], 1
            else:      # the constrained edge before (setup, recovery) or after (hold, removal) the clock
                fixed, moving = (related, closed), (pin, new)
                if timing_type.startswith(("setup", "recovery")):
                    right, wrong, moving_index, direction = [moving, fixed], [fixed, moving], 0, -1
                else:
                    right, wrong, moving_index, direction = [fixed, moving], [moving, fixed], 1, 1
            j = _judge(model, prep, right, wrong, moving_index, outs)
            if j and level in (None, j[2]):
                found.append((j, prep, fixed, moving, direction))
    if not found:
        at = "" if level is None else f" to {level}"
        raise HapgemError(f"{spec.cell}: no state in which {timing_type} of {pin} ({edge}) changes any output{at}")
    # Prefer a switching output (delay pushout applies), then the plainest condition (search order).
    order = {"switch": 0, "pulse": 1, "stay": 2}
    k = min(range(len(found)), key=lambda n: (order[found[n][0][1]], n))
    (o, crit, level, ref_moves), prep, fixed, moving, direction = found[k]
    return Check(timing_type, pin, related, edge, tuple(prep), fixed, moving, direction, o, crit, level,
                 ref_moves)


def checks_for(model: Model, shipped_mpw: list[tuple[str, str]]) -> list[Check]:
    """Every constraint table the issue asks for; min_pulse_width where the kit's library has it
    (shipped_mpw: [(pin, rise|fall)])."""
    spec = model.spec
    closing = spec.closing_edge
    suffix = "rising" if closing == "rise" else "falling"
    out = []
    for pin in sorted(spec.capture.names, key=model.inputs.index):
        for edge in ("rise", "fall"):
            for kind in ("setup", "hold"):
                out.append(find_check(model, f"{kind}_{suffix}", pin, edge))
    if spec.kind == "ff":
        for pin in spec.async_pins:
            release = "rise" if spec.async_inactive_level(pin) == 1 else "fall"
            for kind in ("recovery", "removal"):
                out.append(find_check(model, f"{kind}_{suffix}", pin, release))
    for pin, edge in shipped_mpw:
        out += min_pulse_widths(model, pin, edge)
    return out


def min_pulse_widths(model: Model, pin: str, edge: str) -> list[Check]:
    """A pulse's min_pulse_width once per level its output can end at (a flop's clock pulse with Q
    rising and with Q falling): the pulse must be as wide as the slower of them, which the writer
    takes (sky130 dfxtp_1's high pulse: 0.123 ns with Q falling, 0.162 ns with Q rising; issue 21)."""
    first = find_check(model, "min_pulse_width", pin, edge)
    checks = [first]
    try:
        other = find_check(model, "min_pulse_width", pin, edge, 1 - first.level)
    except HapgemError:
        return checks   # the output takes one level only (a clock gate's GCLK pulse)
    if other.criterion == first.criterion and other.output == first.output:
        checks.append(other)
    return checks


# --- decks --------------------------------------------------------------------------------------

def _th(setup: Setup, kind: str, edge: str) -> float:
    return getattr(setup.conv, f"{kind}_threshold_pct_{edge}") / 100


def guess(i: int, j: int, related, constrained) -> tuple[list[tuple[str, float]], float]:
    """Where a point's search starts, from answers found before it in the deck (related slew i
    outer, constrained slew j inner): [(point id, weight)] (empty for the first point), and the
    first bracket step (s, at the shipped slew grid), about the start's error.

    The grid is smooth. Measured on the six 4 x 4 tables of sg13g2 dfrbpq_1 (setup, hold,
    recovery, removal) by plain bisection: with both earlier neighbours, the plane through (i-1,j),
    (i,j-1) and (i-1,j-1) (exact where the constraint is a related-slew term plus a constrained-slew
    term) missed by 3 ps median, 8 ps or less on 39 of 54 points, 52 ps at most. On the first row or
    column the constraint grows more slowly than linearly with the slew, so the line through the two
    previous points of that line is followed at half its slope: it missed by 1-54 ps (median 16),
    where the line itself missed by 17-129 ps and the nearest point by 31-176 ps. With one previous
    point (missed by 44-177 ps), that point."""
    if i and j:
        return [(f"{i - 1}_{j}", 1.0), (f"{i}_{j - 1}", 1.0), (f"{i - 1}_{j - 1}", -1.0)], BRACKET_STEP
    k, axis, pid = (i, related, lambda n: f"{n}_{j}") if i else (j, constrained, lambda n: f"{i}_{n}")
    if k == 0:
        return [], 0.0
    if k == 1:
        return [(pid(0), 1.0)], 4 * BRACKET_STEP
    t = 0.5 * (axis[k] - axis[k - 1]) / (axis[k - 1] - axis[k - 2])
    return [(pid(k - 1), 1.0 + t), (pid(k - 2), -t)], 2 * BRACKET_STEP


def check_points(setup: Setup, model: Model, chk: Check, related_slews, constrained_slews,
                 loads: dict, prep_slew: float, prep_settle: float = PREP_SETTLE) -> list[dict]:
    """One bisection point per (related slew i, constrained slew j); min_pulse_width: j only.

    Each trial is laid out on its own: the preconditioning, then the earlier of the two edges at
    once, the later one at the trial's offset from it, and the transient stops the slower ramp and
    SEARCH_MARGIN after the later edge ends (the old layout kept both edges' time fixed for the
    whole search range, so most trials simulated up to 2 x (both ramps + margin) of idle state).
    The state sits idle for no time beyond the preconditioning's own settle."""
    v = setup.vdd
    steps = stimulus.steps_from(list(chk.prep), prep_slew)
    # The last preconditioning step settles longer (stimulus.LAST_PREP_SETTLE): it loads the state.
    steps = [replace(s, settle=(max(prep_settle, stimulus.LAST_PREP_SETTLE) if k == len(steps) - 1 else prep_settle)
                     * setup.slew_scale * setup.prep_stretch) for k, s in enumerate(steps)]
    times = stimulus.timeline(setup, steps)
    t_prep = times[-1][2]
    mpw = chk.timing_type == "min_pulse_width"
    start_level = chk.level if chk.criterion == "stay" else 1 - chk.level
    points = []
    grid = [(0, s, j, s) for j, s in enumerate(constrained_slews)] if mpw else \
        [(i, r, j, c) for i, r in enumerate(related_slews) for j, c in enumerate(constrained_slews)]
    for i, r_slew, j, c_slew in grid:
        fpin, flevel = chk.fixed
        mpin, mlevel = chk.moving
        f_edge, m_edge = ("rise" if flevel else "fall"), ("rise" if mlevel else "fall")
        r_fixed = setup.ramp(r_slew if not mpw else c_slew, f_edge)
        r_moving = setup.ramp(c_slew, m_edge)
        # Offsets are searched within +-half: both ramps and a margin, wide enough that the relaxed
        # end passes and the tight end fails (both checked).
        margin = SEARCH_MARGIN * setup.slew_scale
        half = r_fixed + r_moving + margin
        tail = max(r_fixed, r_moving) + margin
        pwl = {p: stimulus.pwl_points(setup, steps, p, times) for p in model.inputs}
        start, bracket = guess(i, j, related_slews, constrained_slews)
        lo, hi = (r_moving, half) if mpw else (-half, half)   # a full-swing pulse is one ramp wide at least
        ref_pin, ref_level = (chk.moving if chk.ref_moves else chk.fixed)
        ref_edge = "rise" if ref_level else "fall"
        out_edge = "rise" if chk.level else "fall"
        if chk.criterion == "stay":
            vth = _th(setup, "output", "fall" if chk.level else "rise") * v
        else:
            vth = _th(setup, "output", out_edge) * v
        longest = t_prep + 2 * half + tail
        if resolution(longest) > bisection_step(setup) / 2:
            raise HapgemError(f"{model.spec.cell} {chk.name}: a {longest * 1e9:.0f} ns bisection transient "
                              f"places its edges to {resolution(longest) * 1e12:.2g} ps, coarser than half "
                              f"the {bisection_step(setup) * 1e12:.3g} ps step")
        # Step cap from the slower edge: with one edge fast and one slow the transient is long and
        # the fast edge's twentieth made it slow (0.83 ps over 26 ns). Measured on sky130 sdfxtp_1
        # (18 points, setup SCE fall and hold D fall): against the fast edge's cap, results moved
        # 0.7 ps at most for setup and 3.3 ps for hold, in 2.3x less time.
        ramp_min = min(r_fixed, r_moving)
        tmax = stimulus.tmax(setup, max(r_fixed, r_moving))
        points.append({
            "id": f"{i}_{j}", "i": i, "j": j, "related_slew": r_slew, "constrained_slew": c_slew,
            "note": f"{chk.name} related {fpin} {f_edge} slew {r_slew:g}, {mpin} {m_edge} slew {c_slew:g}",
            "pwl": [(p, stimulus.pwl_text(pts)) for p, pts in pwl.items() if p not in (fpin, mpin)],
            "loads": [(o, loads[o]) for o in model.spec.outputs],
            "fixed": {"pin": fpin, "prefix": stimulus.pwl_text(pwl[fpin]), "ramp": r_fixed,
                      "th": _th(setup, "input", f_edge), "old": v * (1 - flevel), "new": v * flevel},
            "moving": {"pin": mpin, "prefix": stimulus.pwl_text(pwl[mpin]), "ramp": r_moving,
                       "th": _th(setup, "input", m_edge), "old": v * (1 - mlevel), "new": v * mlevel},
            "same_pin": fpin == mpin, "dir": chk.direction, "lo": lo, "hi": hi,
            "guess": start, "bracket": bracket * setup.slew_scale, "bracket_scale": setup.slew_scale,
            "tw": t_prep, "tail": tail, "tstop": longest,
            "ref_moves": chk.ref_moves, "ref_pin": ref_pin, "ref_edge": ref_edge,
            "vin": _th(setup, "input", ref_edge) * v, "output": chk.output, "out_edge": out_edge,
            "vth": vth, "level": chk.level, "criterion": chk.criterion, "vstart": v * start_level,
            "tstep": min(max(ramp_min / 50, 0.2e-12), tmax), "tmax": tmax,
        })
    return points


def split_rows(points: list[dict], n: int) -> list[list[dict]]:
    """A bisection deck's points in up to n parts of whole rows (related slew i), so that its long
    tables run across workers. Each part starts afresh: its first row's guesses are taken again as
    if it were the deck's first row (the line along j, then the plane), so every guess names a point
    solved earlier in the same process. The answers agree with the unsplit deck's to the bisection
    step (tests/test_bisection.py); the first point of a part costs a whole-range bisection."""
    rows = sorted({p["i"] for p in points})
    out = []
    for group in spice.contiguous(rows, n):
        i0 = group[0]
        part = [dict(p) for p in points if p["i"] in group]
        related = sorted({(p["i"], p["related_slew"]) for p in part})
        constrained = sorted({(p["j"], p["constrained_slew"]) for p in part})
        r_axis, c_axis = [s for _, s in related], [s for _, s in constrained]
        for p in part:
            start, bracket = guess(p["i"] - i0, p["j"], r_axis, c_axis)
            rebased = [(f"{int(q.split('_')[0]) + i0}_{q.split('_')[1]}", w) for q, w in start]
            p.update(guess=rebased, bracket=bracket * p["bracket_scale"])
        out.append(part)
    return out


def render(setup: Setup, sub, model: Model, chk: Check, points) -> spice.Deck:
    deck = spice.render(setup.kit, setup.corner, sub.cell, chk.name, "seq_bisect.sp.j2",
                        title=f"{sub.cell} {chk.name}", subckt_text=sub.text, pins=sub.pins,
                        supplies=setup.kit.supplies(setup.corner), inputs=model.inputs,
                        outputs=list(model.spec.outputs), points=points,
                        degrade_pct=degrade_pct(setup), step=bisection_step(setup),
                        resolution=resolution(max(p["tstop"] for p in points)))
    deck.split_points = split_rows
    return deck


def reduce(setup: Setup, cell: str, chk: Check, run_points: dict, points: list, where: str) -> pd.DataFrame:
    """Rows (i, j, index_1 related slew, index_2 constrained slew, value) of one constraint table."""
    rows = []
    for pt in points:
        res = run_points[pt["id"]]
        at = f"point {pt['id']} ({pt['note']}); {where}"
        if abs(res["vprep"] - pt["vstart"]) > PREP_TOLERANCE * setup.vdd:
            raise HapgemError(f"{chk.name}: the preconditioning left {pt['output']} at {res['vprep']:.4g} V, "
                              f"the spec says {pt['vstart']:.4g} V; {at}")
        if res["relaxed_ok"] != 1:
            raise HapgemError(f"{chk.name}: the relaxed offset {pt['hi'] * 1e12:.0f} ps does not pass; {at}")
        floor = False
        if res["tight_ok"] == 1:
            if chk.timing_type != "min_pulse_width":
                raise HapgemError(f"{chk.name}: the tightest offset {pt['lo'] * 1e12:.0f} ps still passes; {at}")
            floor = True   # the pulse works at one full ramp wide: the ramp is the limit
        value = res["constraint"]
        if not floor and not res["failing"] < value:
            raise HapgemError(f"{chk.name}: the failing offset {res['failing'] * 1e12:.2f} ps is not below the "
                              f"passing {value * 1e12:.2f} ps (not monotonic); {at}")
        if not floor and value - res["failing"] > 1.01 * bisection_step(setup):
            raise HapgemError(f"{chk.name}: bisection ended {abs(value - res['failing']) * 1e12:.2f} ps apart; {at}")
        rows.append({"cell": cell, "table": f"{chk.edge}_constraint", "check": chk.name,
                     "timing_type": chk.timing_type, "pin": chk.pin, "related_pin": chk.related_pin,
                     "i": pt["i"], "j": pt["j"], "index_1": pt["related_slew"],
                     "index_2": pt["constrained_slew"], "value": (pt["lo"] if floor else value) / setup.conv.time,
                     "relaxed_delay": res["dref"] / setup.conv.time, "ramp_limited": floor,
                     "trials": int(res["trials"]), "simulated": res["simulated"]})
    return pd.DataFrame(rows)


# --- the kit's grids ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ConstraintGrids:
    related: tuple         # related_pin_transition index
    constrained: tuple     # constrained_pin_transition index
    mpw: dict              # (pin, rise|fall) -> pulse slew index, where the kit has min_pulse_width


def first_point(c: ConstraintGrids) -> ConstraintGrids:
    """The CI sample: every constraint index cut to its first point."""
    one = lambda t: tuple(t[:1])
    return ConstraintGrids(one(c.related), one(c.constrained), {k: one(v) for k, v in c.mpw.items()})


def _template_vars(lib, name: str) -> list[str]:
    for g in lib.get_groups("lu_table_template"):
        if str(g.args[0]).strip('"') == name:
            return [str(lr.attr(g, f"variable_{k}")) for k in (1, 2, 3) if lr.attr(g, f"variable_{k}")]
    raise HapgemError(f"shipped Liberty has no lu_table_template {name}")


def _index(lib, tab, name: str, k: int):
    if f"index_{k}" in tab:
        return tuple(float(x) for x in tab.get_array(f"index_{k}").ravel())
    for g in lib.get_groups("lu_table_template"):
        if str(g.args[0]).strip('"') == name and f"index_{k}" in g:
            return tuple(float(x) for x in g.get_array(f"index_{k}").ravel())
    raise HapgemError(f"shipped Liberty table {name} has no index_{k}")


def shipped_grids(lib, cell_name: str) -> ConstraintGrids:
    """Constraint grids (related x constrained transition) and min_pulse_width tables of a cell, read
    from the kit's library with each table template's own variable order."""
    cell = lib.get_group("cell", cell_name)
    if cell is None:
        raise HapgemError(f"shipped Liberty has no cell {cell_name}")
    grid, mpw = None, {}
    for p in cell.get_groups("pin"):
        name = str(p.args[0]).strip('"')
        for t in p.get_groups("timing"):
            ttype = str(lr.attr(t, "timing_type", ""))
            for edge in ("rise", "fall"):
                for tab in t.get_groups(f"{edge}_constraint"):
                    tname = str(tab.args[0]).strip('"')
                    variables = _template_vars(lib, tname)
                    if ttype == "min_pulse_width":
                        mpw[(name, edge)] = _index(lib, tab, tname, 1)
                    elif grid is None and len(variables) == 2:
                        idx = {variables[0]: _index(lib, tab, tname, 1), variables[1]: _index(lib, tab, tname, 2)}
                        grid = (idx["related_pin_transition"], idx["constrained_pin_transition"])
    if grid is None:
        raise HapgemError(f"shipped Liberty cell {cell_name} has no 2-D constraint table to take a grid from")
    return ConstraintGrids(grid[0], grid[1], mpw)


def scaled(g: ConstraintGrids, k: float) -> ConstraintGrids:
    if k == 1.0:
        return g
    s = lambda t: tuple(round(x * k, 6) for x in t)
    return ConstraintGrids(s(g.related), s(g.constrained), {key: s(v) for key, v in g.mpw.items()})
