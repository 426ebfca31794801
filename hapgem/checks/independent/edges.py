"""Edges in one state: the decks behind delays, transitions, output and hidden internal_power and pin
capacitance, and their reduction.

A `Toggle` is one deck: the cell prepared into one state (a gate: its input vector; a sequential cell:
its spec's preconditioning vectors, decks.prepared: the last one held SETTLE x the slew scale), then
measured edges of one pin, each with a window that lasts until the next edge. Per window:
- delay: the edge's input_threshold crossing to every moving output's output_threshold crossing;
  transition: the output's slew_lower to slew_upper crossings over slew_derate_from_library (plain
  .meas lines);
- energy, the kit's reading of the supplies (sky130 "power": the charge drawn from the powered
  pg_pins times their voltage; sg13g2 "mean": the mean of that and the charge returned to the grounded
  pins times the supply), integrated from the start of the ramp, less the settled current (its mean
  over the window's last END_SHARE) times the window. The window is long; where the supply current
  has not settled within its first
  1 - SETTLED_TAIL (the integral still moving by more than SETTLE_SHARE of the charge moved), the deck
  is run again with every window twice as long, at most EXTENSIONS times, and then it is an error;
- the charge into the toggled pin: settled (the whole window, less the settled input current) and
  during the ramp only (pin capacitance);
- every output at the level the cell's logic gives at the end of each window, and no output
  crossing the middle of the supply in a window where the logic says it holds.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hapgem import HapgemError
from hapgem.checks.independent import decks
from hapgem.checks.independent.library import Behaviour, Library

# A measured edge's window (x the slew scale): a base, plus time per farad of load, plus its ramp.
WINDOW_BASE = 1.2e-9
WINDOW_PER_FARAD = 6e4          # 60 ns per pF: sky130 inv_1 at 0.18 pF settled within 30 ns per pF only in a second, longer run
# The time-step cap: the fastest ramp over RAMP_STEPS, and TMAX (x the slew scale). sky130 inv_1 at
# the fastest slew (16.7 ps ramp) and smallest load against 160 steps a ramp: fall_transition +1.0%
# / +0.2% / +0.01% at 10 / 20 / 40 (trapezoidal), +1.55% / +0.38% / +0.06% (gear); delays within
# 0.4% from 10 on. (PWL points every step around the edges, with a coarse cap elsewhere, cost more:
# ngspice shortens its steps after every breakpoint.)
RAMP_STEPS = 10
TMAX = 5e-12
# Settling: the running integral of (reading - its settled value) within SETTLE_SHARE of its final
# value, as a share of the gross charge moved (the integral of its magnitude), for the whole last
# SETTLED_TAIL of the window.
SETTLE_SHARE = 2e-3
SETTLED_TAIL = 0.25
END_SHARE = 0.1
EXTENSIONS = 2
# An output is where the logic says when within this share of the supply of the rail.
RAIL_SHARE = 0.1


@dataclass(frozen=True)
class Toggle:
    """One state (preconditioning vectors ending in it, the state the spec's model gives) and the
    measured edges of one pin, at one input slew (library units) and output load (F)."""
    prep: tuple                  # vectors as tuples of (pin, level)
    iq: int | None
    edges: tuple                 # ((pin, level), ...)
    slew: float
    load: float

    def label(self) -> str:
        state = "_".join(f"{p}{v}" for p, v in self.prep[-1]) + ("" if self.iq is None else f"_IQ{self.iq}")
        edges = "_".join(f"{p}{'r' if v else 'f'}" for p, v in self.edges)
        return f"edges_{state}_{edges}_s{self.slew:g}_c{self.load:g}"


def toggle(b: Behaviour, vector: dict, iq, edges, slew: float, load: float) -> Toggle | None:
    """The Toggle of `edges` from `vector` in state `iq`, or None where the logic cannot prepare it."""
    prep = b.prepare(vector, iq)
    if prep is None:
        return None
    return Toggle(tuple(tuple(sorted(v.items(), key=lambda kv: b.inputs.index(kv[0]))) for v in prep), iq,
                  tuple(edges), slew, load)


@dataclass
class Window:
    """One measured edge of a toggle and what it gave."""
    pin: str
    level: int
    start: float
    end: float
    ramp: float
    moved: dict                 # output -> 'rise' | 'fall' (by the logic)
    levels: dict                # output -> level after the edge (by the logic)
    delay: dict = field(default_factory=dict)        # output -> s
    transition: dict = field(default_factory=dict)   # output -> s
    energy: float = 0.0         # J: the kit's reading, less settled, no load term
    settle: float = 0.0         # s after the window's start when the reading had settled
    charge: float = 0.0         # C into the pin (out of it for a falling edge), settled
    ramp_charge: float = 0.0    # C during the ramp only


@dataclass
class Measured:
    """A toggle's windows, its deck and the ngspice CPU it took."""
    toggle: Toggle
    windows: list
    deck: str
    cpu: float


def ramp(lib: Library, slew: float, level: int) -> float:
    """Seconds of a full-swing ramp whose slew thresholds lie `slew` (library units) x derate apart."""
    c = lib.conv
    return decks.ramp_time(slew * c.time, c.slew_derate_from_library, 100 * decks.threshold(c, "slew_lower", level),
                           100 * decks.threshold(c, "slew_upper", level))


def render(lib: Library, b: Behaviour, t: Toggle, work: Path, stretch: float = 1.0):
    """The deck of a toggle, its windows (what the logic says each edge moves) and the preparation's end."""
    kit, corner, v = lib.kit, lib.corner, lib.vdd
    scale = lib.slew_scale
    prep = [dict(p) for p in t.prep]
    line = decks.prepared(v, prep, decks.LEAD * scale, ramp(lib, t.slew, 1), decks.PREP_HOLD * scale * stretch,
                          decks.SETTLE * scale * stretch)
    prepared = line.t
    states = b.after(prep, list(t.edges))
    windows, meas, vec = [], [], dict(prep[-1])
    width = (WINDOW_BASE + WINDOW_PER_FARAD * t.load) * scale * stretch
    for k, (pin, level) in enumerate(t.edges):
        r = ramp(lib, t.slew, level)
        vec = {**vec, pin: level}
        start = line.step(vec, r, width)
        before, after = states[k][1], states[k + 1][1]
        moved = {o: decks.edge(after[o]) for o in b.outputs if before[o] != after[o]}
        windows.append(Window(pin, level, start, line.t, r, moved, after))
        for o in moved:
            th = lambda kind: decks.threshold(lib.conv, kind, after[o]) * v
            first, last = (th("slew_lower"), th("slew_upper")) if after[o] else (th("slew_upper"), th("slew_lower"))
            way = decks.edge(after[o])
            meas.append(f"d{k}_{o.lower()} trig v({pin}) val={decks.threshold(lib.conv, 'input', level) * v:.6g} "
                        f"td={start:.12g} {decks.edge(level)}=1 targ v({o}) val={th('output'):.6g} td={start:.12g} {way}=1")
            meas.append(f"t{k}_{o.lower()} trig v({o}) val={first:.6g} td={start:.12g} {way}=1 "
                        f"targ v({o}) val={last:.6g} td={start:.12g} {way}=1")
    tmax = min(min(w.ramp for w in windows) / RAMP_STEPS, TMAX * scale)
    measured_pins = sorted({w.pin for w in windows})
    vectors = [f"i(VPG_{p})" for p in kit.pg_pins] + [f"i(VIN_{p})" for p in measured_pins] + \
              [f"v({o})" for o in b.outputs]
    deck = decks.render(kit, corner, b.name, t.label() + (f"_x{stretch:g}" if stretch != 1 else ""),
                        "edges.sp.j2", work,
                        title=f"{b.name}: " + " then ".join(f"{p} {decks.edge(l)}" for p, l in t.edges),
                        subckt_text=b.sub.text, pins=b.sub.pins, supplies=kit.supplies(corner),
                        inputs=[(p, line.pwl(p)) for p in b.inputs],
                        loads=[(o, f"{t.load:.6g}") for o in b.outputs], tstep=f"{tmax:.6g}",
                        tstop=f"{line.t:.12g}", tmax=f"{tmax:.6g}", meas=meas, vectors=vectors)
    return deck, windows, prepared, states[0][1]


def reading(lib: Library, wave: dict) -> np.ndarray:
    """The kit's reading of the supplies as power (W) over time: 'power', what the powered pg_pins
    deliver; 'mean', the mean of that and the supply times the current the grounded pins take back."""
    kit, v = lib.kit, lib.vdd
    drawn = sum(-kit.pg_voltage(p, lib.corner) * wave[f"i(vpg_{p.lower()})"] for p in kit.pg_pins
                if kit.pg_voltage(p, lib.corner) > 0)
    if kit.energy_reading == "power":
        return drawn
    returned = sum(v * wave[f"i(vpg_{p.lower()})"] for p in kit.pg_pins if kit.pg_voltage(p, lib.corner) == 0)
    return 0.5 * (drawn + returned)


def _slice(time: np.ndarray, y: np.ndarray, a: float, b: float):
    """Samples of y on [a, b], the ends interpolated."""
    inside = (time > a) & (time < b)
    t = np.concatenate(([a], time[inside], [b]))
    return t, np.concatenate(([np.interp(a, time, y)], y[inside], [np.interp(b, time, y)]))


def settled_value(time: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """y's mean over the window's last END_SHARE: its settled value (a mean, since the trapezoidal
    rule leaves currents alternating from step to step)."""
    t, s = _slice(time, y, b - END_SHARE * (b - a), b)
    return float(np.trapezoid(s, t) / (t[-1] - t[0]))


def settled_integral(time: np.ndarray, y: np.ndarray, a: float, b: float) -> tuple[float, float, bool]:
    """(integral over [a, b] of y less its settled value, when it settled (s after a), settled
    within the window's first 1 - SETTLED_TAIL)."""
    t, s = _slice(time, y, a, b)
    d = s - settled_value(time, y, a, b)
    running = np.concatenate(([0.0], np.cumsum(0.5 * (d[1:] + d[:-1]) * np.diff(t))))
    gross = float(np.sum(0.5 * (np.abs(d[1:]) + np.abs(d[:-1])) * np.diff(t)))
    off = np.abs(running - running[-1]) > SETTLE_SHARE * max(gross, 1e-30)
    last = int(np.nonzero(off)[0][-1]) + 1 if off.any() else 0
    settle = t[min(last, len(t) - 1)] - a
    return float(running[-1]), float(settle), settle <= (1 - SETTLED_TAIL) * (b - a)


def reduce(lib: Library, b: Behaviour, deck, windows, prepared, start_outputs, result) -> tuple[list, bool]:
    """Fill the windows from the run; False where a window's supply current had not settled."""
    wave = decks.waveforms(deck)
    time = wave["time"]
    v = lib.vdd
    power = reading(lib, wave)
    for o in b.outputs:
        got = np.interp(prepared, time, wave[f"v({o.lower()})"])
        if abs(got - v * start_outputs[o]) > RAIL_SHARE * v:
            raise HapgemError(f"the preconditioning left {o} at {got:.4g} V where the logic says "
                              f"{v * start_outputs[o]:g} V ({deck.where})")
    settled = True
    for k, w in enumerate(windows):
        w.energy, w.settle, ok = settled_integral(time, power, w.start, w.end)
        settled &= ok
        sign = -1.0 if w.level else 1.0      # a rising input draws charge in: negative source current
        current = sign * wave[f"i(vin_{w.pin.lower()})"]
        w.charge, _, _ = settled_integral(time, current, w.start, w.end)
        t, s = _slice(time, current - settled_value(time, current, w.start, w.end), w.start, w.start + w.ramp)
        w.ramp_charge = float(np.trapezoid(s, t))
        for o in b.outputs:
            out = wave[f"v({o.lower()})"]
            t, s = _slice(time, out, w.start, w.end)
            want = v * w.levels[o]
            if abs(s[-1] - want) > RAIL_SHARE * v:
                raise HapgemError(f"{o} ends the window of {w.pin} {decks.edge(w.level)} at {s[-1]:.4g} V, "
                                  f"the logic says {want:g} V ({deck.where})")
            if o not in w.moved and (s.max() > v / 2) != (s.min() > v / 2):
                raise HapgemError(f"{o} crosses half the supply on {w.pin} {decks.edge(w.level)} where the "
                                  f"logic says it holds ({deck.where})")
            if o in w.moved:
                for name, into in ((f"d{k}_{o.lower()}", w.delay), (f"t{k}_{o.lower()}", w.transition)):
                    if name not in result.meas:
                        raise HapgemError(f"measurement {name} failed on {w.pin} {decks.edge(w.level)} "
                                          f"({deck.where})")
                    into[o] = result.meas[name]
                w.transition[o] /= lib.conv.slew_derate_from_library
    return windows, settled


def measure(lib: Library, b: Behaviour, t: Toggle, work: Path) -> Measured:
    """Run a toggle's deck (again with longer windows where the supply had not settled)."""
    cpu = 0.0
    for n in range(EXTENSIONS + 1):
        deck, windows, prepared, start = render(lib, b, t, work, stretch=2.0 ** n)
        result = decks.run(deck)
        cpu += result.cpu
        windows, settled = reduce(lib, b, deck, windows, prepared, start, result)
        if settled:
            return Measured(t, windows, str(deck.path), cpu)
    late = max(windows, key=lambda w: w.settle / (w.end - w.start))
    raise HapgemError(f"the supply current had not settled {late.settle * 1e9:.3g} ns into the "
                      f"{(late.end - late.start) * 1e9:.3g} ns window of {late.pin} "
                      f"{decks.edge(late.level)} after {EXTENSIONS} extensions ({deck.where})")
