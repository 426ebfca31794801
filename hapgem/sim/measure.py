"""Measurement: the `meas` statements an arc deck runs, and the reduction of their results into a
pandas table of Liberty quantities (one row per table, output, related_pin, `when` and grid point).

Conventions used (all stated again in the deck template and the README):
- delay: input crossing input_threshold_pct_* to output crossing output_threshold_pct_*;
- transition: output between slew_lower/upper_threshold_pct_*, divided by slew_derate_from_library;
  the input ramp is linear 0-100% of the supply, its threshold-to-threshold time being the index value
  times slew_derate_from_library;
- energy (issue 19: as each kit's tables book it, the kit's TOML [energy] saying which): the kit's
  reading of the supplies (Kit.energy_reading: sky130 'power', the charge drawn from the powered
  pg_pins, VPWR and VPB; sg13g2 'mean', the mean of that and the charge returned to the grounded
  ones) times the supply voltage, integrated from the start of the input ramp to the start of the
  next ramp, each pin less its settled current at the end of the window times the window
  (leakage: the last tail's current less what the outputs' loads still drew in it, and the load
  charge still to move added: settled_energy; every window checked settled, check_settled); less
  C*V^2/2 on every output edge (LOAD_SHARE); divided among the outputs that switch
  in that window. A window in which no output moves (hidden power) is read the same way. No share
  is fitted from a kit's table: the kits' tables are checked against the stated convention
  (tests/test_power.py reads their slopes against load);
- pin capacitance: the settled input charge, through the input source from the start of its ramp to
  the start of the next, divided by the supply voltage (PIN_CAP_WINDOW), the same for every cell
  (issue 21), at the middle slew of the cell's written grid and the smallest load (pin_capacitance).
  The charge during the input ramp alone (issue 11's choice, 0.7-4 points closer to the kits' tables,
  reports/extraction.md) depends on the slew: a flop's internal clock and data stages switch after
  a fast ramp ends, so it came out 15-33% below the settled charge on the CI sample's flops and
  equal to it on a gate's middle slew, two conventions in one library.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.cells.logic import when_string
from hapgem.kit.kit import Corner, Kit
from hapgem.liberty.read import Conventions

T_START = 50e-12  # the first ramp starts here, after the operating point
# Time-step cap at signoff speed. Measured on sky130 inv_1 (49 points) against a 0.5 ps fixed step:
# 20 ps gave 9.6% worst transition error, 5 ps 3.4% (median 0.03%), 2 ps 2.7%. 2 ps made sg13g2's PSP
# model abort with "timestep too small" at the end of the slowest input ramps (inv_1, 2.5 ns); 5 ps ran.
TMAX_CAP = 5e-12
# gmin of the leakage decks. ngspice's default, 1e-12 S across every junction, passes 1.8 pA at
# 1.8 V: on sky130 inv_1 with A=0 that is 3.46 pW against 0.22 pW of channel leakage (+1500%).
# 1e-15 was taken as converged from medians (reports/leakage_study.md), but per state it was not: the
# independent DC check of issue 19 (hapgem leakage, reports/leakage_split.md) found sky130 nand2_1
# !A&!B +19.6% at 1e-15 (0.0210 against 0.0176 pW), nor3_1 +12%, o21ai_2 +11%; at 1e-18 and 1e-20
# every state agrees with it to 0.2%. The other decks keep the default: their leakage is subtracted
# in the same deck and their operating points are the ones the delay tables were measured with.
LEAKAGE_GMIN = 1e-18
# Settling of a window's energy (issue 21). The energy is read twice in every window: to its end, and
# to SETTLE_CHECK of its settling time (after the ramp), each less its own settled current (the last
# tail) x its length and with the load charge its switching outputs still had to move (the output
# voltage at each reading) and, at the check, the load current of its last tail put back (that tail's
# current is taken out as leakage). Where the supply current has settled by the check the two agree; where it
# has not, the leakage taken out at the end is part of the edge's own current and the energy comes out
# low (sky130 dfxtp_1 at 1.0 V: the clock's hidden fall_power 74-84% low in a 2 ns window that the
# supply needs 1.4-4.1 ns to settle in). A window passes when the two differ by at most SETTLE_SHARE of
# the window's energy or of the internal energy written from it, whichever is larger (a falling output's
# window reads near 0 where the load's C*V^2/2 is taken out: sky130 xor2_1 A rising, B high, -0.39 fJ
# against -1.2 fJ written), or SETTLE_FLOOR_PER_VOLT x the supply. A cell with a window that does not pass is measured again with
# every window twice as long, up to SETTLE_DOUBLINGS times (a count, never a time); then it is an error
# naming the point.
# Where the check is read and how close: for a current settling as exp(-t/tau), the energy so read
# misses exp(-x)(1+x) of the window's, x = settling time / tau, and the two readings differ by
# exp(-3x/4)(1+3x/4) - exp(-x)(1+x): at 5% the check passes no window that misses more than 2.1%
# (x >= 5.8). The load still to come is part of each reading, so that an output edge into the largest
# load, still running at the check (sky130 buf_1 and nand2_1 at signoff-check: 8% of a 6 ns window),
# is not taken for an unsettled supply. A node the edge leaves floating (between two stacked
# transistors) relaxes through an exponential conduction: its current falls as 1/t for microseconds and
# the charge it draws grows by about C*Vt*V*ln(window ratio), whatever the window, so no window takes it
# whole and doubling cannot shrink it: sky130 o21ai_2 A1 rising (A2 low, B1 high, smallest slew and
# load) draws 9.8 nA from VPB at 6 ns, 3.1 at 16 ns, 0.65 at 64 ns and 0.05 at 1 us, +2.5% of the
# window's energy at each doubling at signoff-check, 1.1% between the two readings; sg13g2 dfrbpq_1's D
# toggle with CLK high +0.7-1.5% a doubling (1.660, 1.672, 1.689, 1.710, 1.735 fJ as the window doubles
# from 2 to 32 ns); its RESET_B toggle that moves no output, extracted, +0.013-0.014 fJ on 0.05-0.08
# fJ; sky130 xor2_1 B rising (A high, third slew, smallest load) 0.036 fJ between the two readings of a
# 0.63 fJ window at signoff-check. The header states each window's length, so that such a tail is
# written as stated. The floor is that tail's size, C*Vt*V*ln(4/3) for a few fF, per volt of supply:
# 0.054 fJ at 1.8 V, 0.036 at 1.2, 0.024 at 0.8; an edge that has not settled differs by fJ.
SETTLE_CHECK = 0.75
SETTLE_SHARE = 0.05
SETTLE_FLOOR_PER_VOLT = 0.03e-15
SETTLE_DOUBLINGS = 3
# A hidden-power window runs at least this long after its ramp (x the condition's slew scale).
HIDDEN_SETTLE = 2e-9


class Unsettled(HapgemError):
    """A window whose supply current had not settled: measured again longer (pipeline.characterize)."""


# The share of C*V^2 taken out of the energy of every output edge, rising or falling: the kits'
# tables book half of the load's C*V^2 on each edge (sky130's move with load by +0.5 V^2 rising and
# -0.5 V^2 falling on the powered pins' reading, sg13g2's by 0 on the mean reading).
LOAD_SHARE = 0.5


@dataclass(frozen=True)
class Setup:
    """Everything a deck needs besides the cell: kit, operating condition, measuring conventions."""
    kit: Kit
    corner: Corner
    conv: Conventions
    settle: float          # seconds after a ramp for the output to settle (checked, not assumed)
    slew_scale: float = 1.0  # how much slower than signoff-check (pipeline.condition_setup): stretches settling, tmax, bisection step
    # Preconditioning steps of a sequential cell settle stimulus.PREP_SETTLE x slew_scale x this: 1,
    # or more where the cell's functional check found its slowest stage needs longer at this
    # condition (characterize/sequential.py, check_function).
    prep_stretch: float = 1.0
    # Measured windows run after_ramp() x this: 1, doubled for a cell whose windows' energy had not
    # settled (check_settled; pipeline.characterize doubles it up to SETTLE_DOUBLINGS times).
    settle_stretch: float = 1.0

    @property
    def vdd(self) -> float:
        return self.corner.voltage

    def ramp(self, slew: float, edge: str) -> float:
        """Full-swing ramp time (s) of an index value `slew` (library time units)."""
        lo = getattr(self.conv, f"slew_lower_threshold_pct_{edge}")
        hi = getattr(self.conv, f"slew_upper_threshold_pct_{edge}")
        return slew * self.conv.time * self.conv.slew_derate_from_library / ((hi - lo) / 100.0)

    def after_ramp(self, slew: float | None = None) -> float:
        """How long a measured window runs after its input ramp (s): `settle`, long enough for the
        slowest output edge at the largest load; or, for a window in which no output moves (hidden
        power, at this index value `slew`), four ramps of it and at least HIDDEN_SETTLE x the slew
        scale. Times settle_stretch. Whether the supply current settled is checked on every window
        (check_settled), never assumed."""
        base = self.settle if slew is None else max(HIDDEN_SETTLE * self.slew_scale, 4 * slew * self.conv.time)
        return base * self.settle_stretch

    def tmax(self, ramp: float) -> float:
        """Largest time step: a twentieth of the ramp, between 0.5 ps and TMAX_CAP x the slew scale."""
        return max(0.5e-12, min(ramp / 20, TMAX_CAP * self.slew_scale))

    def powered_sources(self) -> list[str]:
        return [p for p in self.kit.pg_pins if self.kit.pg_voltage(p, self.corner) > 0]

    def static_power(self, supply_current: dict, input_current: dict, input_level: dict) -> float:
        """Leakage (W) of one held state: the power every source delivers into the cell.

        supply_current: source current (A, negative when delivering, ngspice's sign) of each pg_pin;
        input_current, input_level: the same for each input pin and its level (0/1). The grounded
        sources deliver nothing; an input held high delivers its gate leakage, which the cell
        dissipates (reports/leakage_study.md: sg13g2's PSP gate current is 20 pA per input).
        """
        power = sum(-self.kit.pg_voltage(p, self.corner) * supply_current[p] for p in self.powered_sources())
        return power + sum(-self.vdd * input_current[p] for p, b in input_level.items() if b)


@dataclass(frozen=True)
class EnergyMethod:
    """How a window's supply charge becomes a Liberty energy. The defaults are what the engine writes
    (the kit's reading, issue 19); the other settings exist for the internal-power study.

    window: 'full' is the ramp start to the next ramp start; any other name is a study window whose
      charges (q<window>_<source>_<w>) and bounds (a<window>_<w>, b<window>_<w>) the deck measured;
    supplies: None reads the supplies as the kit books its tables (Kit.energy_reading); 'power'
      integrates the powered pg_pins (primary_power, nwell) times their voltage, 'ground' the charge
      into the grounded pg_pins times the supply, 'mean' the mean of the two;
    subtract_leakage: take out the settled supply current x the window;
    input_energy: times the energy the input source delivers (study decks only), added;
    load_split_rise/fall: share of C*V^2 taken out on a rising/falling output.
    """
    window: str = "full"
    supplies: str | None = None
    subtract_leakage: bool = True
    input_energy: float = 0.0
    load_split_rise: float = LOAD_SHARE
    load_split_fall: float = LOAD_SHARE


DEFAULT_ENERGY = EnergyMethod()


def window_energy(setup: "Setup", res: dict, w: int, ws: float, we: float,
                  method: EnergyMethod = DEFAULT_ENERGY, part: str = "") -> float:
    """Energy drawn from the supplies in window w of one point (J), leakage taken out if asked.
    part "s": the window cut at its settling check (window_meas), its own settled current taken out."""
    tag = "" if method.window == "full" else method.window
    if tag:
        ws, we = res[f"a{tag}_{w}"], res[f"b{tag}_{w}"]
    v = setup.vdd
    power = ground = 0.0
    for src in setup.kit.pg_pins:
        q = res[f"q{part or tag}_{src}_{w}".lower()]
        il = res[f"{'is' if part else 'il'}_{src}_{w}".lower()] if method.subtract_leakage else 0.0
        vs = setup.kit.pg_voltage(src, setup.corner)
        if vs > 0:
            power += -vs * (q - il * (we - ws))   # source current is negative when delivering
        else:
            ground += v * (q - il * (we - ws))    # charge into the grounded source, at the supply
    supplies = method.supplies or setup.kit.energy_reading
    energy = {"power": power, "ground": ground, "mean": (power + ground) / 2}[supplies]
    if method.input_energy:
        energy += method.input_energy * -res[f"ein{tag}_{w}"]
    return energy


def _load_charge(setup: Setup, res: dict, w: int, edges, loads: dict, v_end: str, v_before: str,
                 tail: float, length: float) -> float:
    """What a reading of window w owes its switching outputs' loads, in the kit's reading of the
    supplies (a rising output's charge comes from the powered pins, a falling one's goes into the
    grounded pins, half of each on the mean reading): the charge still to move after the reading
    (output voltages res[<v_end>_<output>_<w>]), and the load current in the reading's last tail
    (from the voltages res[<v_before>_...] a tail earlier) times the reading's length, which the
    tail's settled current took out as if it were leakage. J."""
    v = setup.vdd
    share = {"power": (1.0, 0.0), "ground": (0.0, 1.0), "mean": (0.5, 0.5)}[setup.kit.energy_reading]
    owed = 0.0
    for o, edge in edges:
        k = share[0] if edge == "rise" else share[1]
        vt = res[f"{v_end}_{o}_{w}".lower()]
        moved = abs(vt - res[f"{v_before}_{o}_{w}".lower()])
        owed += k * loads[o] * v * (((v - vt) if edge == "rise" else vt) + moved / tail * length)
    return owed


def settled_energy(setup: Setup, res: dict, w: int, ws: float, end: float, edges, loads: dict,
                   check: bool = False) -> float:
    """The window's energy as the engine writes it (J), read to `end` (the window's end; check: its
    settling check, window_meas's second reading): the kit's reading of the supplies less the settled
    current x the window, where the settled current is the last tail's less what its outputs' loads
    still drew in it, and with the load charge still to move after the reading. Where every output
    has settled both are nil; where an edge into a large load still runs at the window's end, taking
    its load current for leakage took it out over the whole window: sky130 inv_1's rise into 181 fJ at
    the fastest slew wrote 282.7 fJ in a 6 ns window, 301.1 fJ settled (1.58 uA still charging the
    load at 6 ns, the output 4 mV short of the rail)."""
    part, v_end, v_before = ("s", "vs", "vt") if check else ("", "v", "vl")
    return (window_energy(setup, res, w, ws, end, part=part)
            + _load_charge(setup, res, w, edges, loads, v_end, v_before, _tail(ws, end), end - ws))


def check_settled(setup: Setup, res: dict, w: int, ws: float, we: float, ramp: float, edges, loads: dict,
                  whole: float, internal: float, where: str) -> None:
    """Unsettled unless the window's energy `whole` (settled_energy to its end) and the same read at
    its settling check agree within SETTLE_SHARE of it or of the internal energy written from it
    (where the load's C*V^2/2 taken out makes that the larger: a falling output's window can read
    near 0), or SETTLE_FLOOR_PER_VOLT x the supply (J). Both readings take what their outputs' loads
    still owed (_load_charge), so that an output edge still running into a large load at the check
    is not taken for an unsettled supply (edges: (output, rise|fall); loads: F)."""
    wc = settle_check_time(ws, we, ramp)
    part = settled_energy(setup, res, w, ws, wc, edges, loads, check=True)
    floor = SETTLE_FLOOR_PER_VOLT * setup.vdd
    if abs(whole - part) > max(SETTLE_SHARE * max(abs(whole), abs(internal)), floor):
        raise Unsettled(f"the supply current had not settled in window {w} ({(we - ws) * 1e9:.3g} ns): its energy "
                        f"{whole * 1e15:.4g} fJ, {part * 1e15:.4g} fJ at {SETTLE_CHECK:.0%} of its settling "
                        f"(allowed {SETTLE_SHARE:.0%} or {floor * 1e15:.3g} fJ); {where}")


def load_energy(method: EnergyMethod, edges, loads: dict, v: float) -> float:
    """The part of C*V^2 a method takes out of a window: edges are (output, 'rise'|'fall')."""
    return sum((method.load_split_rise if e == "rise" else method.load_split_fall) * loads[o] * v * v
               for o, e in edges)


def edge_meas(setup: Setup, pin: str, out: str, w: int, in_edge: str, out_edge: str, ws: float):
    c = setup.conv
    v = setup.vdd
    vin = getattr(c, f"input_threshold_pct_{in_edge}") / 100 * v
    vout = getattr(c, f"output_threshold_pct_{out_edge}") / 100 * v
    lo = getattr(c, f"slew_lower_threshold_pct_{out_edge}") / 100 * v
    hi = getattr(c, f"slew_upper_threshold_pct_{out_edge}") / 100 * v
    first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
    d, t = f"d_{out}_{w}".lower(), f"t_{out}_{w}".lower()
    return [
        (d, f"{d} trig v({pin}) val={vin:.6g} {in_edge}=1 td={ws:.9g} "
            f"targ v({out}) val={vout:.6g} {out_edge}=1 td={ws:.9g}"),
        (t, f"{t} trig v({out}) val={first:.6g} {out_edge}=1 td={ws:.9g} "
            f"targ v({out}) val={second:.6g} {out_edge}=1 td={ws:.9g}"),
    ]


# Which charge through the input source makes the pin capacitance: "edge" (the whole window, settled)
# or "ramp" (during the input ramp; the pin-capacitance study's other window). Both are measured in
# every deck.
PIN_CAP_WINDOW = "edge"


def pin_charge(res: dict, w: int) -> float:
    """The charge through the input source in window w that the pin capacitance is read from."""
    return abs(res[f"{'qramp' if PIN_CAP_WINDOW == 'ramp' else 'qin'}_{w}"])


def settle_check_time(ws: float, we: float, ramp: float) -> float:
    """Where a window's energy is read a second time (check_settled): three quarters of the way
    through its settling (SETTLE_CHECK)."""
    return ws + ramp + SETTLE_CHECK * (we - ws - ramp)


def _tail(ws: float, we: float) -> float:
    """The end of a window over which its settled current is averaged."""
    return min(1e-9, 0.1 * (we - ws))


def window_meas(setup: Setup, pin: str, outputs, w: int, ws: float, we: float, ramp: float):
    """Per-window charge and settling measurements common to switching and hidden decks; the input
    ramp runs from ws to ws + ramp. The supply charge and settled current are read to the window's
    end (q, il) and to its settling check (qs, is: check_settled)."""
    wc = settle_check_time(ws, we, ramp)
    items = []
    for src in setup.kit.pg_pins:
        for q, il, end in ((f"q_{src}_{w}", f"il_{src}_{w}", we), (f"qs_{src}_{w}", f"is_{src}_{w}", wc)):
            q, il = q.lower(), il.lower()
            items.append((q, f"{q} integ i(V{src}) from={ws:.9g} to={end:.9g}"))
            items.append((il, f"{il} avg i(V{src}) from={end - _tail(ws, end):.9g} to={end:.9g}"))
    qin = f"qin_{w}"
    items.append((qin, f"{qin} integ i(V{pin}) from={ws:.9g} to={we:.9g}"))
    qramp = f"qramp_{w}"
    items.append((qramp, f"{qramp} integ i(V{pin}) from={ws:.9g} to={ws + ramp:.9g}"))
    for o in outputs:
        for vf, at in ((f"v_{o}_{w}", we - 1e-12), (f"vl_{o}_{w}", we - _tail(ws, we)), (f"vs_{o}_{w}", wc),
                       (f"vt_{o}_{w}", wc - _tail(ws, wc))):
            items.append((vf.lower(), f"{vf.lower()} find v({o}) at={at:.9g}"))
    return items


def arc_points(setup: Setup, pin: str, all_outputs, senses: tuple, slews,
               loads: dict[str, tuple[float, ...]]):
    """Points of one arc deck: `senses` are the (output, timing_sense) pairs the toggle switches;
    none for a hidden-power deck (one load, outputs stay)."""
    points = []
    n_loads = len(next(iter(loads.values())))
    for i, slew in enumerate(slews):
        for j in range(n_loads):
            r_rise, r_fall = setup.ramp(slew, "rise"), setup.ramp(slew, "fall")
            after = setup.after_ramp()
            t1 = T_START
            t2 = t1 + r_rise + after
            tstop = t2 + r_fall + after
            windows = []
            for w, (ws, we, in_edge) in enumerate(((t1, t2, "rise"), (t2, tstop, "fall")), start=1):
                items = []
                for out, sense in senses:
                    rising_out = (in_edge == "rise") == (sense == "positive_unate")
                    items += edge_meas(setup, pin, out, w, in_edge,
                                        "rise" if rising_out else "fall", ws)
                items += window_meas(setup, pin, all_outputs, w, ws, we, r_rise if w == 1 else r_fall)
                windows.append({"names": [n for n, _ in items], "meas": [m for _, m in items]})
            ramp_min = min(r_rise, r_fall)
            points.append({
                "id": f"{i}_{j}", "i": i, "j": j, "slew": slew,
                "loads": [(o, loads[o][j] * setup.conv.cap) for o in all_outputs],
                "t1": t1, "t2": t2, "tstop": tstop, "ramp": r_rise, "ramp_fall": r_fall,
                # Adaptive step with the ramp corners as breakpoints, capped at tmax: the local
                # truncation-error control alone let a fast output edge under a slow input ramp
                # through with 5-10% error in sky130 (see TMAX_CAP).
                # tstep no larger than tmax: with tstep > tmax ngspice 45 stopped with "timestep
                # too small" at a ramp corner (sg13g2_nand2_1 B, slew 2.5074, 65 fF); the results
                # of every point that ran before are unchanged by this.
                "tstep": min(max(ramp_min / 50, 0.2e-12), setup.tmax(ramp_min)),
                "tmax": setup.tmax(ramp_min),
                "windows": windows,
            })
    return points


def reduce_arc(setup: Setup, cell: str, pin: str, all_outputs, senses: tuple, side: dict,
               run_points: dict, points: list, where: str,
               energy_method: EnergyMethod = DEFAULT_ENERGY) -> pd.DataFrame:
    """Turn one arc deck's results into rows of Liberty quantities, in the library's units."""
    c, v = setup.conv, setup.vdd
    rows = []
    when = when_string(side)
    for pt in points:
        res = run_points[pt["id"]]
        base = {"cell": cell, "related_pin": pin, "when": when, "i": pt["i"], "j": pt["j"],
                "index_1": pt["slew"]}
        loads = dict(pt["loads"])
        for w, in_edge, (ws, we) in ((1, "rise", (pt["t1"], pt["t2"])),
                                     (2, "fall", (pt["t2"], pt["tstop"]))):
            switching = dict(senses)
            # Settled and rail to rail: a cell that does not switch fully is an error, not a table.
            final_in = v if in_edge == "rise" else 0.0
            for o in all_outputs:
                vf = res[f"v_{o}_{w}".lower()]
                if o in switching:
                    rising = (in_edge == "rise") == (switching[o] == "positive_unate")
                    target = v if rising else 0.0
                    if abs(vf - target) > 0.02 * v:
                        raise HapgemError(
                            f"output {o} did not switch rail to rail (ends at {vf:.4g} V, expected "
                            f"{target:.4g} V) at point {pt['id']} window {w}; {where}")
            edges = [(o, "rise" if (in_edge == "rise") == (sense == "positive_unate") else "fall")
                     for o, sense in switching.items()]
            settled = settled_energy(setup, res, w, ws, we, edges, loads)
            energy = settled if energy_method == DEFAULT_ENERGY else window_energy(setup, res, w, ws, we, energy_method)
            check_settled(setup, res, w, ws, we, pt["ramp"] if w == 1 else pt["ramp_fall"], edges, loads, settled,
                          settled - load_energy(DEFAULT_ENERGY, edges, loads, v), f"point {pt['id']}; {where}")
            rows.append({**base, "pin": pin, "table": f"pin_charge_{in_edge}", "index_2": np.nan,
                         "value": pin_charge(res, w) / v / c.cap})
            if not switching:
                for o in all_outputs:  # a hidden-power toggle must leave every output where it was
                    v1, v2 = res[f"v_{o}_1".lower()], res[f"v_{o}_2".lower()]
                    if abs(v1 - v2) > 0.02 * v or min(abs(v1), abs(v1 - v)) > 0.02 * v:
                        raise HapgemError(f"output {o} moved ({v1:.4g} V, {v2:.4g} V) in a "
                                          f"non-switching toggle at point {pt['id']}; {where}")
                rows.append({**base, "pin": pin, "table": f"{in_edge}_power", "index_2": np.nan,
                             "value": energy / c.energy})
                continue
            internal = (energy - load_energy(energy_method, edges, loads, v)) / len(switching)
            for o, sense in switching.items():
                rising = (in_edge == "rise") == (sense == "positive_unate")
                edge = "rise" if rising else "fall"
                out = {**base, "pin": o, "index_2": loads[o] / c.cap, "sense": sense}
                rows.append({**out, "table": f"cell_{edge}",
                             "value": res[f"d_{o}_{w}".lower()] / c.time})
                rows.append({**out, "table": f"{edge}_transition",
                             "value": res[f"t_{o}_{w}".lower()] / c.slew_derate_from_library / c.time})
                rows.append({**out, "table": f"{edge}_power", "value": internal / c.energy})
    return pd.DataFrame(rows)


def leakage_rows(cell: str, leakage: list[tuple[str, float]]) -> pd.DataFrame:
    """Leakage per state as measurement-table rows (table leakage_power, leakage_power_unit)."""
    return pd.DataFrame([{"cell": cell, "table": "leakage_power", "when": when, "value": value, "i": 0, "j": 0}
                         for when, value in leakage])


def pin_capacitance(table: pd.DataFrame, pin: str) -> tuple[float, float]:
    """(rise, fall) input charge over the supply at the middle slew and the smallest load, per edge
    from the first deck of the pin's first switching arc, else of its first hidden-power toggle."""
    out = []
    for kind in ("pin_charge_rise", "pin_charge_fall"):
        mine = table[(table.related_pin == pin) & (table.table == kind)]
        sw = mine[~mine.arc.str.startswith("hidden")]
        mine = sw if not sw.empty else mine
        if mine.empty:
            raise HapgemError(f"internal: no {kind} window for pin {pin}")
        mine = mine[(mine.deck == mine.deck.iloc[0]) & (mine.when == mine.when.iloc[0])]
        pick = mine[(mine.i == mine.i.max() // 2) & (mine.j == 0)]
        out.append(float(pick.value.iloc[0]))
    return out[0], out[1]
