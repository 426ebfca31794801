"""Setup, hold, recovery, removal and min_pulse_width: a search of our own on the criterion the
written header states, read as a spec (the engine's bisection is not used).

The criterion: the two edges, in the order in which the check passes, are brought closer until the
output's delay from the edge it reacts to exceeds the relaxed delay by the kit's
violation_delay_degrade_pct (10 where it states none), or the output fails to switch, or (where the
right outcome is that it holds) it crosses its threshold. Offsets are between the two edges'
input-threshold crossings. The written value is the smallest passing offset.

Which state: the spec's model is asked, over every side state and state of the flop (plainest
first), which sequences make the right and the wrong outcome differ; each distinct way (the output
switching to 1, switching to 0, holding 1, holding 0) is one search. A constraint must hold in every
state, so the independent value is the largest over them (each one is in the row's note): for
setup / hold the output switching and the output holding; for min_pulse_width the two output
polarities of each pulse (a pulse that moves the output in only one way, clear's, has one).

A search is one deck (search.sp.j2): COPIES copies of the cell at as many offsets, the bracket closed
in its .control loop (one model load), for as many transients as bring it under STEP x the slew scale.
Four copies: on sky130 dfxtp_1's high pulse at signoff (both polarities) 16 copies took 28 / 29 CPU s,
8 took 17 / 23 s, 4 took 10 / 12 s (a 6 s model load included), the answers within 0.7 ps.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from hapgem import HapgemError
from hapgem.checks.independent import decks
from hapgem.checks.independent.arcs import Request, states, where
from hapgem.checks.independent.edges import ramp
from hapgem.checks.independent.library import Behaviour, Library, points, row
from hapgem.liberty import read as lr

STEP = 1e-12            # s: the bracket the search closes to (x the slew scale)
SPAN = 0.35e-9          # s (x the slew scale): beyond both ramps, how far each way offsets are tried
SPAN_PULSE = 0.6e-9     # s (x the slew scale): how much wider than its ramps a pulse is tried
TAIL = 0.6e-9           # s after the later edge's ramp (x the slew scale): the output's delay and settling
# The time-step cap: a third of the fastest ramp, and TMAX (x the slew scale) in the first transient
# (it measures the relaxed delay) and the last two (where the copies lie within a few ps of the
# answer), TMAX_COARSE between: how finely a copy's delay near the 10% pushout is known follows the
# step. sg13g2 dfrbpq_1 hold_rising fall_constraint at sensor-sleep (x2.60; final bracket 1.1 ps):
# -24.6, -26.8, -28.0, -28.0, -28.0 ps with one cap of 20, 10, 5, 2.5, 1.25 ps throughout; at
# signoff -20.4 ps at 10 ps, -20.0 ps from 5 ps down. sky130 dfxtp_1 min_pulse_width high, Q
# falling, at signoff: 123.0 +-0.3 ps from 5.6 to 15 ps; at 20 ps (over the 16.7 ps ramp) the
# relaxed reference lost its output edge.
RAMP_STEPS = 3
TMAX = 2e-12
TMAX_COARSE = 4e-12
COPIES = 4             # the copies of the cell one transient tries (see the docstring)
DEFAULT_DEGRADE_PCT = 10.0


@dataclass(frozen=True)
class Way:
    """One way a constraint is judged: the state, the two edges in passing order, what passes."""
    prep: tuple             # preconditioning vectors, as tuples of (pin, level)
    first: tuple            # (pin, level) of the edge that comes first when the check passes
    second: tuple
    moving: int             # 0: the first edge moves with the offset; 1: the second
    output: str
    criterion: str          # 'switch' or 'stay'
    level: int              # switch: the output's final level; stay: the level it holds
    ref: int                # switch: the edge (0 first, 1 second) the output's delay is taken from

    @property
    def label(self) -> str:
        state = "_".join(f"{p}{v}" for p, v in self.prep[-1])
        return f"{state}_{self.output}{'r' if self.level else 'f'}_{self.criterion}"


def degrade_pct(lib: Library) -> float:
    """The kit's violation_delay_degrade_pct (its header or timing groups), DEFAULT_DEGRADE_PCT where
    it states none."""
    text = Path(lib.shipped).read_text(errors="replace")
    found = {float(v) for v in re.findall(r"violation_delay_degrade_pct\s*:\s*\"?([0-9.]+)", text)}
    if len(found) > 1:
        raise HapgemError(f"{lib.shipped} states several violation_delay_degrade_pct: {sorted(found)}")
    return found.pop() if found else DEFAULT_DEGRADE_PCT


def _prep_tuple(b: Behaviour, prep: list[dict]) -> tuple:
    return tuple(tuple(sorted(v.items(), key=lambda kv: b.inputs.index(kv[0]))) for v in prep)


def ways(b: Behaviour, timing_type: str, pin: str, table: str, holding: bool = False) -> list[Way]:
    """The distinct ways the check can be judged, plainest state first: those in which the output
    switches (the delay pushout applies), and those in which it holds where no way switches or
    `holding` asks for them too."""
    spec = b.model.spec
    edge_level = 1 if table == "rise_constraint" else 0
    mpw = timing_type == "min_pulse_width"
    closing = 1 if spec.closing_edge == "rise" else 0
    fixed = {p: spec.async_inactive_level(p) for p in spec.async_pins if p != pin}
    if mpw:
        start = {pin: 1 - edge_level}
        first, second = (pin, edge_level), (pin, 1 - edge_level)
        moving = 1
    else:
        start = {pin: 1 - edge_level, spec.clock: 1 - closing}
        clock = (spec.clock, closing)
        if timing_type.startswith(("setup", "recovery")):
            first, second, moving = (pin, edge_level), clock, 0
        else:
            first, second, moving = clock, (pin, edge_level), 1
    free = [p for p in b.inputs if p not in fixed and p not in start]
    found = {}
    for vector, iq in states(b, {**fixed, **start}, free):
        prep = b.prepare(vector, iq)
        right = b.after(prep, [first, second])
        wrong = b.after(prep, [] if mpw else [second, first])
        for o in b.outputs:
            seq = [r[1][o] for r in right]
            if None in seq or seq[2] == wrong[-1][1][o]:
                continue
            if seq[0] == seq[1] == seq[2]:
                way = Way(_prep_tuple(b, prep), first, second, moving, o, "stay", seq[0], 0)
            elif seq[1] == seq[2] or seq[0] == seq[1]:
                way = Way(_prep_tuple(b, prep), first, second, moving, o, "switch", seq[2], 0 if seq[1] == seq[2] else 1)
            else:
                continue
            found.setdefault((way.criterion, way.level), way)
    if not found:
        raise HapgemError(f"cell {b.name}: no state in which {timing_type} of {pin} ({table}) changes an output")
    switching = [w for w in found.values() if w.criterion == "switch"]
    return list(found.values()) if holding or not switching else switching


def _cross(lib: Library, start: float, r: float, level: int) -> float:
    """When a ramp starting at `start` crosses the input threshold."""
    th = decks.threshold(lib.conv, "input", level)
    return start + r * (th if level else 1 - th)


def render(lib: Library, b: Behaviour, way: Way, timing_type: str, table: str, slews: tuple, load: float,
           work: Path, degrade: float):
    """The search deck of one way at (related slew, constrained slew); also its offset range."""
    kit, corner, v, scale = lib.kit, lib.corner, lib.vdd, lib.slew_scale
    mpw = timing_type == "min_pulse_width"
    related_slew, constrained_slew = slews
    pin = way.first[0] if way.moving == 0 else way.second[0]
    r_first = ramp(lib, constrained_slew if (mpw or way.moving == 0) else related_slew, way.first[1])
    r_second = ramp(lib, constrained_slew if (mpw or way.moving == 1) else related_slew, way.second[1])
    frac = lambda level, r: _cross(lib, 0.0, r, level)
    if mpw:
        lo = r_first - frac(way.first[1], r_first) + frac(way.second[1], r_second)
        hi = lo + SPAN_PULSE * scale
    else:
        hi = r_first + r_second + SPAN * scale
        lo = -hi
    prep = [dict(p) for p in way.prep]
    line = decks.prepared(v, prep, decks.LEAD * scale, ramp(lib, related_slew, 1), decks.PREP_HOLD * scale,
                          decks.SETTLE * scale)
    prepared = line.t
    # The fixed edge's start, so that the moving edge starts after the preparation at every offset.
    earliest = prepared + r_first + r_second
    if way.moving == 1:
        t_fixed, fixed_edge, r_fixed = earliest, way.first, r_first
        fixed_cross = _cross(lib, t_fixed, r_first, way.first[1])
        anchor, sign = fixed_cross - frac(way.second[1], r_second), 1
        r_moving, moving_level = r_second, way.second[1]
        t_last = anchor + hi + r_second
    else:
        t_fixed, fixed_edge, r_fixed = earliest + hi + r_first, way.second, r_second
        fixed_cross = _cross(lib, t_fixed, r_second, way.second[1])
        anchor, sign = fixed_cross - frac(way.first[1], r_first), -1
        r_moving, moving_level = r_first, way.first[1]
        t_last = max(t_fixed + r_second, anchor - lo + r_first)
    events = min(t_fixed, anchor + sign * (hi if sign < 0 else lo))
    tstop = t_last + TAIL * scale
    # The fixed edge: on the clock, shared by the copies; a pulse's first edge on the pulsed pin.
    line.t = t_fixed
    line.step({**prep[-1], fixed_edge[0]: fixed_edge[1]}, r_fixed, 0.0)
    shared = {p: line.pwl(p) for p in b.inputs if p != pin}
    base = list(line.points[pin])
    at = 2 * len(base)
    base += [(anchor + sign * lo, v * (1 - moving_level)), (anchor + sign * lo + r_moving, v * moving_level)]
    flat = [x for t, level in base for x in (decks.fs(t), f"{level:.6g}")]
    width = hi - lo
    iterations = 1 + max(0, math.ceil(math.log(width / (COPIES - 1) / (STEP * scale)) / math.log(COPIES + 1)))
    ref_anchor, ref_sign = (anchor, sign) if way.ref == way.moving else (fixed_cross, 0)
    if way.ref == way.moving:
        ref_anchor = anchor + frac(moving_level, r_moving)
    # The output's threshold on the edge it makes (switch) or would make (stay: a glitch away from its level).
    th = decks.threshold(lib.conv, "output", way.level if way.criterion == "switch" else 1 - way.level)
    tmax = min(min(r_first, r_second) / RAMP_STEPS, TMAX * scale)
    coarse = min(min(r_first, r_second) / RAMP_STEPS, TMAX_COARSE * scale)
    name = f"{timing_type}_{table}_{pin}_{way.label}_s{related_slew:g}_{constrained_slew:g}"
    deck = decks.render(kit, corner, b.name, name, "search.sp.j2", work,
                        title=f"{b.name} {timing_type} {pin}, {way.criterion} {way.output}",
                        related=fixed_edge[0], same_pin=mpw, pin=pin, output=way.output, criterion=way.criterion,
                        level=way.level, ref="first" if way.ref == 0 else "second", degrade=degrade, vth=f"{th * v:.6g}",
                        subckt_text=b.sub.text, supplies=kit.supplies(corner), shared=sorted(shared.items()),
                        copies=range(COPIES), moving_pwl="\n".join(f"+ {decks.fs(t)} {x:.6g}" for t, x in base),
                        pins=b.sub.pins, outputs=b.outputs, load=f"{load:.6g}", lo=f"{lo:.12g}", hi=f"{hi:.12g}",
                        base=flat, iterations=iterations, at=at, anchor=f"{anchor:.12g}",
                        sign=sign, ramp=f"{r_moving:.12g}", tstep=f"{tmax:.6g}", tstop=f"{tstop:.12g}",
                        tmax=f"{tmax:.6g}", tmax_coarse=f"{coarse:.6g}", end=f"{tstop - 2 * tmax:.12g}", prepared=f"{prepared - 1e-3 * decks.SETTLE * scale:.12g}",
                        events=f"{events:.12g}", ref_anchor=f"{ref_anchor:.12g}", ref_sign=ref_sign)
    return deck, lo, hi


def measure(lib: Library, b: Behaviour, way: Way, timing_type: str, table: str, slews: tuple, load: float,
            degrade: float, work: Path) -> tuple[float, str, str, float]:
    """(the smallest passing offset, s; deck path; a note; CPU s) of one way."""
    deck, lo, hi = render(lib, b, way, timing_type, table, slews, load, work, degrade)
    result = decks.run(deck)
    v = lib.vdd
    first = result.res.get("it0")
    final = result.res.get("final")
    if first is None or final is None:
        raise HapgemError(f"the search printed no result ({deck.where})")
    start = b.after([dict(p) for p in way.prep], [])[0][1][way.output]
    if abs(first["vprep"] - v * start) > 0.1 * v:
        raise HapgemError(f"the preconditioning left {way.output} at {first['vprep']:.4g} V, the logic says "
                          f"{v * start:g} V ({deck.where})")
    if first["j"] == COPIES - 1:
        raise HapgemError(f"{timing_type}: the relaxed offset {hi / lib.conv.time:.4g} does not pass ({deck.where})")
    if first["j"] < 0:
        if timing_type != "min_pulse_width":
            raise HapgemError(f"{timing_type}: the tightest offset {lo / lib.conv.time:.4g} passes ({deck.where})")
        return lo, str(deck.path), "ramp-limited: a pulse one ramp wide passes", result.cpu
    for k in range(1, 64):
        it = result.res.get(f"it{k}")
        if it is None:
            break
        if it["hi"] - it["lo"] <= 0:
            raise HapgemError(f"{timing_type}: the bracket closed to nothing at transient {k} ({deck.where})")
    return final["hi"], str(deck.path), f"bracket {(final['hi'] - final['lo']) * 1e12:.2f} ps", result.cpu


def requests(lib: Library, b: Behaviour, n: int, holding: bool = False) -> list[Request]:
    """One request per written constraint table point: the largest of its ways' values."""
    info = lib.cells[b.name]
    degrade = degrade_pct(lib)
    load = min((min(t.axis(lr.LOAD)) for t in info.tables if t.axis(lr.LOAD)), default=0.0)
    out = []
    for t in info.tables:
        if t.table not in ("rise_constraint", "fall_constraint"):
            continue
        all_ways = ways(b, t.timing_type, t.pin, t.table, holding)
        for pt in points(t, n):
            ns = lib.conv.time
            related = pt.get("related_pin_transition", pt.get(lr.SLEW))
            constrained = pt.get("constrained_pin_transition", related)
            slews = (related / ns, constrained / ns)
            keys = [("search", w, t.timing_type, t.table, slews, load, degrade) for w in all_ways]

            def make(m, t=t, pt=pt, keys=keys, slews=slews):
                values = [m[k] for k in keys]
                best = max(range(len(values)), key=lambda k: values[k][0])
                note = "; ".join(f"{k[1].criterion} {k[1].output}{'r' if k[1].level else 'f'} "
                                 f"({k[1].label}): {val[0] / ns:.5g} {val[2]}" for k, val in zip(keys, values))
                return [row(b.name, f"{t.timing_type} {t.table}", pt["value"] / ns, values[best][0] / ns, pin=t.pin,
                            related_pin=t.related_pin, index_1=slews[0], index_2=slews[1] if t.timing_type !=
                            "min_pulse_width" else None, deck=values[best][1],
                            note=("largest of: " if len(keys) > 1 else "") + note)]
            out.append(Request(keys, make, where(t, pt)))
    return out
