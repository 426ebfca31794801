"""`hapgem leakage LIB|DIR ... --kit K --corner C`: every `leakage_power` state of a written Liberty
against an independent DC simulation of the same netlist, split by source (issue 19, item 3).

The engine's value comes from its dc_states deck (hapgem/sim/decks/dc_states.sp.j2, one instance, the
states set one after the other by `alter`) reduced by measure.Setup.static_power (the powered
pg_pins' power plus the inputs held high). This check is written apart from both, so that a mistake
in one is caught by the other:
- its own deck (templates/leakage_op.sp.j2, its own jinja2 environment): one instance of the cell per
  held state, each with its own sources written at their DC values, all solved by one `op`; the state
  of each instance comes from the Liberty's `when` (compare.when_states), and each instance's output
  must sit at the rail the Liberty's `function` gives in that state;
- its own reduction: the power every source delivers, -sum(V * I) over every source of the instance
  (supplies and inputs alike, a grounded source or an input held low delivering none), with
  Kirchhoff's current law over those sources checked (their currents sum to zero within
  KCL_TOLERANCE of the largest);
- per transistor, the model's gate-induced drain and source leakage (`igidl`, `igisl`: BSIM4 on
  sky130, PSP 103 through OSDI on sg13g2; both expose them) and its drain and source junction
  currents, read as `@<device>[param]` of the device inside the cell's instance
  (`@m.xs1.x4.msky130_fd_pr__pfet_01v8_hvt[igisl]`, `@n.xs1.xp2.nsg13_lv_pmos[igidl]`: the kit's
  device wrapper subcircuit holds one M or N device, found in the kit's model files).

Per state it reports the total as the Liberty defines it (powered pins plus inputs held high), its
parts (each pg_pin's power and current, the inputs' power), the GIDL (igidl + igisl) and junction
current of the transistors whose body is the powered body pin (sky130 VPB, the nwell pin; sg13g2 has
none, its PMOS bodies sit on VDD), our Liberty value, the kit's shipped value of the same state where
the kit ships the condition, and the relative error of ours against the independent value.

Bound: |ours - independent| <= BOUND x independent, per state. No floor: the independent value is
the power the cell dissipates, positive in every state (a state that is not is an error); the
smallest state measured is 0.0176 pW (sky130 nand2_1 !A&!B at tt 25 C), and two simulations of one
state differ by ngspice's floor on a source current, about 3e-17 A (0.2% of that state).
gmin is the one setting this deck takes otherwise than the engine's (GMIN below).
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from joblib import delayed

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.checks import compare
from hapgem.kit.kit import Corner, Kit, liberty_view, load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty.write import atomic_write
from hapgem.sim import spice

# Issue 19: each state within 2% of the independent DC simulation.
BOUND = 0.02
# gmin of this check's deck, low enough that its shunts are no part of any state (the shunt current is
# linear in gmin). sky130 extracted nand2_1 !A&!B, the smallest state: 0.02098 pW at the engine's
# 1e-15 S, 0.01785 at 1e-16, 0.01753-0.01759 from 1e-17 to 1e-20 (that spread is ngspice's floor on a
# source current, below); nor3_1 A&!B&!C 0.1118 at 1e-15, 0.0998 from 1e-17 on. At 1e-20 the shunts'
# share is about 2e-5. 1e-22 S is past what ngspice converges on (nor3_1: Newton, gmin and source
# stepping fail and it falls back to a transient; NOT_DC below). sg13g2's PSP devices take no gmin:
# every state the same to 1e-5 from 1e-15 to 1e-20 S.
GMIN = 1e-20
# ngspice's abstol (default 1e-12 A, the size of the currents read here) lowered so that the Newton
# iteration resolves attoamperes (on sky130 nor3_1 and nand2_1 no state moved by 1e-5 between 1e-12,
# 1e-15, 1e-18 and 1e-21 A, nor with vntol 1e-12 or reltol 1e-4: the solution is converged; what
# differs between two decks of one state is ngspice's floor on a source current, about 3e-17 A
# (VPB reads 2**-55 A in a state whose VPB junctions sit at zero bias), 0.2% of the smallest state).
ABSTOL = 1e-18
# The currents of every source of one instance must sum to zero within this share of the largest
# (it closes to 1.2e-16 A at most whatever gmin, abstol and reltol: on sky130 nor3_1 A&B&!C, 0.12 pW,
# 1.2e-3 of the largest current; sg13g2 3.3e-6, on its 10-100 pA).
KCL_TOLERANCE = 1e-2
# What ngspice prints when Newton iteration, gmin stepping and source stepping all failed and it took
# the end of a 10 us transient for the operating point: no DC solution (a stacked node charged by
# femtoamperes settles in seconds), so an error here.
NOT_DC = re.compile(r"Transient op started")
# A held output must sit within this share of the supply from the rail its function gives.
RAIL_TOLERANCE = 0.1
# The junction currents each model family names (igidl / igisl are named alike by both): BSIM4 M
# devices (sky130) ibd / ibs, PSP 103 N devices through OSDI (sg13g2) ijd / ijs; read off `show` of
# one device of each kit. Reverse leakage is negative in both, so the junction leakage is -(d + s).
JUNCTION = {"m": ("ibd", "ibs"), "n": ("ijd", "ijs")}

DECKS = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).resolve().parent / "templates"), trim_blocks=True,
    lstrip_blocks=True, keep_trailing_newline=True, undefined=jinja2.StrictUndefined)
TEMPLATE = "leakage_op.sp.j2"


# --- the netlist's transistors -------------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    name: str        # instance name in the cell (X4, XP2)
    drain: str
    gate: str
    source: str
    body: str
    model: str       # the kit's wrapper subcircuit (sky130_fd_pr__pfet_01v8_hvt, sg13_lv_pmos)
    device: str      # the device inside it (msky130_fd_pr__pfet_01v8_hvt, nsg13_lv_pmos)


@functools.cache
def wrapped_devices(files: tuple[Path, ...]) -> dict[str, str]:
    """{wrapper subcircuit: the M or N device it holds} over the kit's model files, lower case."""
    out = {}
    for f in files:
        if f.suffix == ".osdi" or f.name == ".spiceinit":
            continue
        inside = None
        for line in f.read_text(errors="replace").splitlines():
            tok = line.split()
            if not tok:
                continue
            word = tok[0].lower()
            if word == ".subckt" and len(tok) > 1:
                inside = tok[1].lower()
            elif word == ".ends":
                inside = None
            elif inside and inside not in out and word[0] in "mn" and len(tok) > 5:
                out[inside] = word
    return out


def transistors(kit: Kit, corner: Corner, subckt_text: str, cell: str) -> list[Transistor]:
    """The cell's transistors (its X lines: name drain gate source body model ...), each with the
    device the kit's wrapper of its model holds; a model the kit's files do not wrap is an error."""
    devices = wrapped_devices(tuple(kit.model_files(corner)))
    out = []
    for line in subckt_text.splitlines()[1:]:
        tok = line.split()
        if not tok or tok[0][0] not in "Xx":
            continue
        if len(tok) < 6 or tok[5].lower() not in devices:
            raise HapgemError(f"cell {cell}: instance {tok[0]} ({' '.join(tok[1:6])}) is not a transistor of "
                              f"the kit's models ({kit.name}/{corner.name})")
        out.append(Transistor(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], devices[tok[5].lower()]))
    return out


def body_pin(kit: Kit) -> str:
    """The powered pin the PMOS bodies sit on: the nwell pg_pin where the kit has one (sky130 VPB),
    else the primary power pin (sg13g2 VDD)."""
    by_type = {t: p for p, t in kit.pg_pins.items()}
    return by_type.get("nwell", by_type["primary_power"])


# --- the deck ------------------------------------------------------------------------------------------

@dataclass
class Held:
    """One held state of one cell: what the Liberty says and what the independent run measured."""
    kit: str
    corner: str
    cell: str
    when: str
    inputs: dict                       # input pin -> 0/1
    ours: float                        # our Liberty's value, W
    shipped: float | None = None       # the kit's Liberty's value of the same state, W
    volts: dict = field(default_factory=dict)     # source pin -> V (pg_pins and inputs)
    current: dict = field(default_factory=dict)   # source pin -> A, ngspice's sign (negative delivering)
    pg_pins: tuple = ()
    body: str = ""                     # the powered body pin
    gidl: float = 0.0                  # igidl + igisl of the transistors on the body pin, A
    junction: float = 0.0              # their drain and source junction leakage, A
    devices: list = field(default_factory=list)   # (instance, model, igidl, igisl, junction) on the body pin

    def delivered(self, pin: str) -> float:
        """Power the source of `pin` delivers into the cell, W."""
        return -self.volts[pin] * self.current[pin]

    @property
    def total(self) -> float:
        """The independent value: power delivered by every source of the instance."""
        return sum(self.delivered(p) for p in self.volts)

    @property
    def inputs_power(self) -> float:
        return sum(self.delivered(p) for p in self.inputs)


def error(ours: float, independent: float) -> float:
    return (ours - independent) / independent


def failures(states: list[Held], ours: dict | None = None) -> list[str]:
    """One line per state whose Liberty value is off the independent value by more than BOUND;
    `ours` ({(cell, when): W}) stands in for the Liberty's values where given (the gate's own test)."""
    out = []
    for s in states:
        value = s.ours if ours is None else ours[s.cell, s.when]
        e = error(value, s.total)
        if abs(e) > BOUND:
            out.append(f"{s.kit}/{s.corner} {s.cell} when \"{s.when}\": ours {value * 1e12:.4g} pW, "
                       f"independent DC {s.total * 1e12:.4g} pW ({100 * e:+.2f}%, bound {100 * BOUND:.0f}%)")
    return out


def state_of(when: str, info: lr.CellInfo) -> dict:
    """The one input state a leakage `when` of our Liberty names."""
    found = compare.when_states(when, info)
    if len(found) != 1:
        raise HapgemError(f"cell {info.name}: leakage_power when \"{when}\" holds in {len(found)} input "
                          f"states, not one")
    return dict(zip(sorted(info.inputs), next(iter(found))))


def shipped_value(when: str, ours: lr.CellInfo, shipped: lr.CellInfo | None) -> float | None:
    """The kit's leakage_power of the same input state (its `when` matched as a set of states)."""
    if shipped is None:
        return None
    want = compare.when_states(when, ours)
    for t in shipped.tables:
        if t.table == "leakage_power" and compare.when_states(t.when, shipped) == want:
            return float(t.values)
    return None


def cell_deck(kit: Kit, corner: Corner, info: lr.CellInfo, states: list[Held]) -> tuple[spice.Deck, dict]:
    """The check's deck for one cell: one instance per held state. Also {device id: (state, transistor)}."""
    sub = kit.subckt(info.name)
    if set(sub.inputs) != set(info.inputs):
        raise HapgemError(f"cell {info.name}: the Liberty's inputs {sorted(info.inputs)} are not the netlist's "
                          f"{sorted(sub.inputs)}")
    fets = transistors(kit, corner, sub.text, info.name)
    supplies = dict(kit.supplies(corner))
    body = body_pin(kit)
    rendered, ids, devs = [], [], {}
    for k, s in enumerate(states):
        inst = f"s{k}"
        net = {p: f"{inst}_{p}" for p in sub.pins}
        volts = {p: supplies[p] for p in kit.pg_pins}
        volts.update({p: corner.voltage * s.inputs[p] for p in sub.inputs})
        s.volts, s.pg_pins, s.body = volts, tuple(kit.pg_pins), body
        on_body = [t for t in fets if t.body == body]
        entry = {"id": str(k), "when": s.when, "instance": inst, "nets": [net[p] for p in sub.pins],
                 "sources": [(f"{inst}_{p}", net[p], f"{v:g}") for p, v in volts.items()],
                 "outputs": [(o, net[o]) for o in sub.outputs], "devices": []}
        for t in on_body:
            did = f"{k}.{t.name.lower()}"
            entry["devices"].append({"id": did, "junction": JUNCTION[t.device[0]],
                                     "path": f"{t.device[0]}.x{inst}.{t.name.lower()}.{t.device}"})
            devs[did] = (s, t)
            ids.append(did)
        rendered.append(entry)
        ids.append(str(k))
    values = dict(title=f"{info.name} leakage, independent DC", kit=kit.name, corner=corner.name,
                  model_line=kit.model_line(corner), temperature=corner.temperature, gmin=GMIN, abstol=ABSTOL,
                  subckt_text=sub.text, cell=info.name, states=rendered)
    text = DECKS.get_template(TEMPLATE).render(**values)
    return spice.Deck(kit, corner, info.name, "leakage_op", TEMPLATE, text, tuple(ids), values), devs


def reduce(deck: spice.Deck, run: spice.Run, info: lr.CellInfo, states: list[Held], devs: dict,
           vdd: float) -> None:
    """Fill each state from the run: source currents (KCL checked), outputs at their rails, and the
    body pin's transistors' GIDL and junction currents."""
    where = f"cell {info.name}, deck {deck.path}"
    for k, s in enumerate(states):
        res = run.points[str(k)]
        inst = f"s{k}"
        s.current = {p: res[f"i_{inst}_{p}".lower()] for p in s.volts}
        for p, v in s.volts.items():
            if abs(res[f"v_{inst}_{p}".lower()] - v) > 1e-9:
                raise HapgemError(f"{where}: source of {p} in state {s.when} sits at "
                                  f"{res[f'v_{inst}_{p}'.lower()]:.6g} V, not {v:g} V")
        largest = max(abs(i) for i in s.current.values())
        if abs(sum(s.current.values())) > KCL_TOLERANCE * largest:
            raise HapgemError(f"{where}: the source currents of state {s.when} sum to "
                              f"{sum(s.current.values()):.3e} A, over {KCL_TOLERANCE:g} of {largest:.3e} A")
        for o, f in info.functions.items():
            want = vdd * logic.evaluate(f, s.inputs)
            got = res[f"out_{o}".lower()]
            if abs(got - want) > RAIL_TOLERANCE * vdd:
                raise HapgemError(f"{where}: output {o} sits at {got:.4g} V in state {s.when}; its function "
                                  f"{f} gives {want:g} V")
        if s.total <= 0:
            raise HapgemError(f"{where}: the sources deliver {s.total:.3e} W in state {s.when}; a held "
                              f"cell dissipates a positive power")
    for did, (s, t) in devs.items():
        r = run.points[did]
        junction = -(r["jd"] + r["js"])
        s.gidl += r["igidl"] + r["igisl"]
        s.junction += junction
        s.devices.append((t.name, t.model, r["igidl"], r["igisl"], junction))


def plan(paths, kit_name: str, corner_name: str, cells=None):
    """Read the Liberty files: (kit, corner, [(info, [Held])]) for every combinational cell, and the
    names of the cells left out (sequential: their states need a clocked preconditioning)."""
    files = compare.liberty_files(paths)
    views = {liberty_view(f) for f in files}
    if len(views) > 1:
        raise HapgemError(f"the Liberty files state different netlist views ({', '.join(map(str, views))})")
    kit = load_kit(kit_name, view=views.pop())
    corner = load_corner(kit, corner_name)
    infos, left_out = {}, []
    for f in files:
        lib = lr.read_library(f, [])
        for name, want in (("nom_voltage", corner.voltage), ("nom_temperature", corner.temperature)):
            got = lr.attr(lib, name)
            if got is None or abs(float(got) - want) > 1e-6:
                raise HapgemError(f"{f}: {name} {got} is not {kit.name}/{corner.name}'s {want:g}")
        for name, info in lr.read_tables(f).items():
            if cells is not None and name not in cells:
                continue
            if info.kind != "combinational":
                left_out.append(name)
                continue
            infos[name] = info
    if cells:
        missing = sorted(set(cells) - set(infos) - set(left_out))
        if missing:
            raise HapgemError(f"no written Liberty holds {', '.join(missing)}")
    shipped = {}
    if corner.shipped:
        path = kit.shipped_liberty(corner)
        there = set(lr.cell_names(path))
        shipped = lr.read_tables(path, sorted(set(infos) & there))
    work = []
    for name in sorted(infos):
        info = infos[name]
        held = []
        for t in info.tables:
            if t.table != "leakage_power":
                continue
            held.append(Held(kit.name, corner.name, name, t.when, state_of(t.when, info), float(t.values),
                             shipped_value(t.when, info, shipped.get(name))))
        if not held:
            raise HapgemError(f"cell {name}: no leakage_power group")
        work.append((info, held))
    return kit, corner, work, left_out


def simulate(kit: Kit, corner: Corner, info: lr.CellInfo, held: list[Held]) -> list[Held]:
    """Run the cell's deck, always afresh (a few seconds a cell), so that its log is read each time
    for ngspice's transient fallback."""
    deck, devs = cell_deck(kit, corner, info, held)
    run = spice.run(deck, use_cache=False)
    log = deck.path.with_suffix(".log").read_text(errors="replace")
    if NOT_DC.search(log):
        raise HapgemError(f"cell {info.name}, deck {deck.path}: ngspice found no DC operating point (Newton, gmin "
                          f"and source stepping failed; it fell back to a transient)")
    reduce(deck, run, info, held, devs, corner.voltage)
    return held


def check(paths, kit_name: str, corner_name: str, cells=None, jobs: int = 1) -> tuple[list[Held], list[str]]:
    """Every leakage state of the combinational cells of the files, measured independently; and the
    cells left out."""
    kit, corner, work, left_out = plan(paths, kit_name, corner_name, cells)
    done = spice.pool(min(jobs, max(1, len(work))))(
        delayed(simulate)(kit, corner, info, held) for info, held in work)
    return [s for held in done for s in held], left_out


# --- report --------------------------------------------------------------------------------------------

def _pw(x: float | None) -> str:
    return "—" if x is None else f"{x * 1e12:.4g}"


def _fixed(x: float, scale: float = 1e12) -> str:
    """A part in pW or a current in pA to 0.1 fW / 0.1 fA (the ngspice floor is about 0.03 fA)."""
    return f"{round(x * scale, 4) + 0.0:.4f}"   # + 0.0: no "-0.0000" for a floor-sized negative


def table(states: list[Held]) -> str:
    """The per-state markdown table: total, parts and values in pW; ground currents, GIDL and junction
    leakage in pA."""
    if not states:
        return "(no state)\n"
    s0 = states[0]
    grounds = [p for p in s0.pg_pins if s0.volts[p] == 0]
    powered = [p for p in s0.pg_pins if s0.volts[p] > 0]
    head = (["cell", "when", "independent (pW)"] + [f"{p} (pW)" for p in powered]
            + [f"{p} (pA in)" for p in grounds] + ["inputs (pW)", f"GIDL on {s0.body} (pA)",
                                                   f"junction on {s0.body} (pA)", "ours (pW)", "kit (pW)",
                                                   "ours vs independent"])
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for s in states:
        cells = ([s.cell.removeprefix("sky130_fd_sc_hd__"), f"`{s.when}`", _pw(s.total)]
                 + [_fixed(s.delivered(p)) for p in powered] + [_fixed(s.current[p]) for p in grounds]
                 + [_fixed(s.inputs_power), _fixed(s.gidl), _fixed(s.junction), _pw(s.ours), _pw(s.shipped),
                    f"{round(100 * error(s.ours, s.total), 3) + 0.0:+.3f}%"])
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def worst(states: list[Held]) -> Held:
    return max(states, key=lambda s: abs(error(s.ours, s.total)))


def markdown(states: list[Held], left_out: list[str], kit: str, corner: str) -> str:
    w = worst(states)
    lines = [f"# Leakage per state against an independent DC simulation: {kit} {corner}", "",
             f"{len(states)} states of {len({s.cell for s in states})} cells; worst |ours - independent| "
             f"{100 * abs(error(w.ours, w.total)):.3f}% ({w.cell} `{w.when}`), bound {100 * BOUND:.0f}% per state, "
             "no floor. Powered pins and inputs as power delivered; grounded pins as the current they take in.", ""]
    lines.append(table(states))
    if left_out:
        lines.append(f"Not checked here (sequential: their states need a clocked preconditioning): "
                     f"{', '.join(sorted(left_out))}.\n")
    return "\n".join(lines)


def run(args) -> None:
    states, left_out = check(args.liberty, args.kit, args.corner, args.cells, args.jobs)
    if not states:
        raise HapgemError("no combinational cell with leakage_power in " + ", ".join(args.liberty))
    for s in states:
        print(f"{s.cell} when {s.when:12s} independent {s.total * 1e12:10.4g} pW  ours {s.ours * 1e12:10.4g} pW "
              f"({100 * error(s.ours, s.total):+.3f}%)  kit {_pw(s.shipped):>8s} pW  "
              + "  ".join(f"{p} {s.delivered(p) * 1e12:.4g}" for p in s.pg_pins if s.volts[p] > 0)
              + f"  inputs {s.inputs_power * 1e12:.4g}  GIDL({s.body}) {s.gidl * 1e12:.4g} pA")
    w = worst(states)
    print(f"{args.kit} {args.corner}: {len(states)} states, worst {100 * error(w.ours, w.total):+.3f}% "
          f"({w.cell} {w.when}), bound {100 * BOUND:.0f}%")
    if left_out:
        print(f"not checked (sequential): {', '.join(sorted(left_out))}")
    if args.report:
        atomic_write(Path(args.report), markdown(states, left_out, args.kit, args.corner))
    bad = failures(states)
    if args.check and bad:
        raise HapgemError(f"{len(bad)} leakage state(s) off the independent DC run by more than "
                          f"{100 * BOUND:.0f}%; first: {bad[0]}")


def register(sub):
    p = sub.add_parser("leakage", help="leakage per state against an independent DC simulation, split by source")
    p.add_argument("liberty", nargs="+", help="Liberty files or directories of per-cell files")
    p.add_argument("--kit", required=True, help="a kit of hapgem/kit/kits/ (an unknown one is a one-line error)")
    p.add_argument("--corner", required=True)
    p.add_argument("--cells", nargs="+", help="only these cells of the files")
    p.add_argument("--report", help="markdown report to write (the per-state table)")
    p.add_argument("--check", action="store_true", help=f"fail when a state is off by more than {100 * BOUND:.0f}%%")
    p.add_argument("--jobs", type=int, default=1)
    p.set_defaults(func=run)
