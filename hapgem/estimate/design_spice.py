"""`hapgem design ... --spice N` (issue 20, its design-level figure): the mapped netlist played back at
transistor level in ngspice, against OpenSTA's report_power of the same case on our library and on the
kit's. The kits' own libraries are no reference for a clock's energy; this run is.

The transistor-level run (hapgem/sim/decks/design_tran.sp.j2, one deck through the pipeline's pool
and result cache):
- the gate-level netlist Yosys wrote (`<top>.v` in the design's workdir) becomes one subcircuit: an
  X instance of the kit's netlist of each cell instance (Kit.subckt, its pin order), in the netlist
  view our Liberty of that cell was written from (its header says which: sky130 extracted, sg13g2
  from the schematic, the CI sample extracted); constants (1'b0, 1'b1) tied to the ground and power
  rails; every pg_pin of every instance on the one source of that pg_pin, so that each supply's
  charge is integrated alone. A net read by a cell or an output and driven by nothing (or by two
  drivers), an input pin left unconnected, a combinational loop: one-line errors, before any run;
- the clock on the clock port: a square wave at the clock period, duty 0.5 (between the 50% points),
  linear full-swing ramps of the played input_net_transition, converted with our library's slew
  thresholds and derate as measure.Setup.ramp converts an index value, its first rising edge at
  measure.T_START, after the operating point;
- every other input: a bit stream drawn with numpy's default_rng(seed), toggling in a cycle with
  probability --activity (activity.stimulus, its independent streams: rounds of at most
  activity.RUN_CYCLES_MAX cycles, each a point of the deck with its own warm-up, since ngspice's
  `alter` takes a bounded number of PWL values); an input changes INPUT_PHASE of a period after the
  rising edge, away from both clock edges, so every register meets setup and hold;
- every primary output loaded with the played load, the value OpenSTA is given with set_load;
- measured over every cycle after the warm-up (activity.WARMUP_CYCLES per run: the state the
  operating point leaves is not what switching leaves): the charge through each powered pg_pin's
  source (primary_power and nwell: sky130 VPWR + VPB, sg13g2 VDD; measure.Setup.powered_sources),
  leakage included, times its voltage, over the measured time: the spice power in W. The input
  sources' energy (the clock's too) is reported apart: it is the driving stage's, and OpenSTA books
  no switching power on a net that no instance drives.

That the run is right is checked, never assumed: every register output and primary output at the
operating point and at the end of every cycle (just before the next rising edge), warm-up included,
must sit within SETTLED of the rail that a cycle-by-cycle logic simulation of the netlist gives. The
simulation evaluates our Liberty's functions and the flip-flops' ff groups (clocked_on, next_state,
clear, preset: cells.spec.Model's Liberty semantics), from the state the operating point left in
each register (read off its outputs, which must sit at a rail). A level that does not match is an
error naming the design, the node, the run, the cycle and the deck. Cells: gates and flip-flops
(a latch or a statetable cell is an error naming it).

OpenSTA (hapgem/checks/templates/design_power.tcl.j2, flows.design_power): the same netlist with our
library and with the kit's, the same clock on the clock port, set_input_transition and
set_clock_transition at the played slew, set_load on the outputs, each data input given the
activity (transitions per period) and duty its drawn stream realised over the measured cycles; no
global activity (OpenSTA propagates the inputs' through the cells, flip-flops included).

A cell pin the netlist ties to a constant is given activity 0 and the constant as its duty: OpenSTA
(3.1.0) would give it the default input activity, 0.1 a period at duty 0.5 (sg13g2's dfrbpq_1 RESET_B
tied high: report_power of design_tiny on our library 4.752 -> 4.711 uW, on the kit's 11.80 -> 13.58).

Gate (issue 20): ours within BOUND of spice, (ours - spice) / spice. The kit's library is reported
beside, never the pass mark. The played slew and load are the middle of the kit's reference
inverter's internal_power grid (read from the kit's shipped Liberty: its grid only).

Measured (design_tiny, signoff-check, 10 ns, activity 0.1, 2026-12-17; GAPS.md `design-total-power`):
100 cycles, seeds 1-5: sky130 ours +1.23, -0.36, +1.74, +6.42, +0.98% (kit's library -9.7 to -1.6%);
sg13g2 -9.87, -9.69, -10.27, +2.40, -4.57% (kit's +133 to +196%); 400 cycles, seed 1: +1.47% and
-7.67%. The clock alone (every input held): ours +0.09 to +0.39% on both kits (the kit's: sky130
-3.2%, sg13g2 +191 to +217%). The spread is OpenSTA's independence of signals: it propagates the
NAND's output at 0.127 toggles a period where the played netlist toggles it 0.102 (its inputs are
correlated through the register), and it weighs a flip-flop's `when` states by the product of its
pins' duties (P(D != Q) about 0.5) where the netlist holds D != Q only from a data toggle to the next
edge; sg13g2's flop books the rising clock edge that switches Q on its CLK -> Q arc and 0 on CLK in
those states, so its figure follows that weight (every input toggling every cycle: sg13g2 +7.5%,
sky130 -1.2%).
"""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hapgem import HapgemError
from hapgem.cells import spec as cell_spec
from hapgem.characterize import pipeline as ch
from hapgem.checks import flows
from hapgem.estimate import activity
from hapgem.estimate import playback as pb
from hapgem.kit.kit import Kit, liberty_view, load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import measure, spice

BOUND = 0.10                # issue 20: ours within 10% of the transistor-level run
TEMPLATE = "design_tran.sp.j2"
INPUT_PHASE = 0.25          # of a period after the rising clock edge: when the data inputs change
SETTLED = 0.02              # of the supply: every checked level this close to its rail
CHECK_BEFORE = 1e-12        # s: a cycle's levels are read this long before the next rising ramp
# Time-step cap of the design deck, times the condition's slew scale. Between clock edges nothing
# moves, so the engine's cap (measure.Setup.tmax: 5 ps at signoff speed, sized for delay and transition
# tables) only buys idle steps; the supplies' charge is what this deck measures. design_tiny, 24 cycles
# at 10 ns, activity 0.3, the kits' netlists (sky130 extracted): sky130 2 ps 13.0943 uW, 5 ps -0.0005%,
# 10 ps -0.07%, 20 ps -0.10%, 100 ps -2.0%; sg13g2 20 ps against 5 ps +0.001%; wall 42.6 -> 20.8 s and
# 58.1 -> 15.6 s. The ramps' corners are breakpoints either way.
STEP_CAP = 20e-12
WARMUP = activity.WARMUP_CYCLES
DEFAULT_SEED = activity.DEFAULT_SEED
LEAST_CYCLES = WARMUP + activity.MIN_MEASURED
CONST = {"'0": 0, "'1": 1}  # the netlist's constant nets
BACKSLASH = "\\"             # what starts a Verilog escaped name


# --- the gate-level netlist ----------------------------------------------------------------------------

_COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*|\(\*.*?\*\)", re.S)
_TOKEN = re.compile(r"(\\\S+)|(\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)|(\d+)|([A-Za-z_][A-Za-z0-9_$]*)|(\S)")
_DECLARE = ("input", "output", "inout", "wire", "reg", "tri")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict                  # pin -> net (a bit of the netlist, or a constant of CONST)


@dataclass
class GateNetlist:
    """A structural Verilog module as Yosys writes it: ports, cell instances, nets (aliases joined)."""
    top: str
    path: Path
    inputs: list                # input port bits, in port order
    outputs: list               # output port bits
    instances: list
    alias: dict = field(default_factory=dict)   # bit -> the bit (or constant) that stands for its net

    def net(self, bit: str) -> str:
        while bit in self.alias:
            bit = self.alias[bit]
        return bit


def _const_bits(text: str, where: str) -> list[str]:
    width, _, rest = text.partition("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    if any(ch in "xz?" for ch in digits):
        raise HapgemError(f"{where}: constant {text} holds x or z, which a transistor-level run cannot play")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    n = int(width) if width else max(1, value.bit_length())
    return [f"'{(value >> k) & 1}" for k in reversed(range(n))]


def read_netlist(path: Path, top: str) -> GateNetlist:
    """Module `top` of a gate-level Verilog netlist (ports, wires, assigns, instances by named pins)."""
    path = Path(path)
    where = f"netlist {path}"
    text = _COMMENT.sub(" ", path.read_text())
    toks = [(k, m.group(k)) for m in _TOKEN.finditer(text) for k in range(1, 6) if m.group(k) is not None]
    start = next((i for i in range(len(toks) - 1) if toks[i][1] == "module" and toks[i + 1][1] == top), None)
    if start is None:
        raise HapgemError(f"{where}: no module {top}")
    pos = start + 2

    def peek(k=0):
        return toks[pos + k][1] if pos + k < len(toks) else None

    def take(expected=None):
        nonlocal pos
        if pos >= len(toks):
            raise HapgemError(f"{where}: module {top} ends early")
        tok = toks[pos][1]
        if expected is not None and tok != expected:
            raise HapgemError(f"{where}: expected '{expected}', found '{tok}' in module {top}")
        pos += 1
        return tok

    ranges, direction, ports = {}, {}, []

    def bits(name):
        if name not in ranges:
            return [name]
        msb, lsb = ranges[name]
        step = -1 if msb >= lsb else 1
        return [f"{name}[{k}]" for k in range(msb, lsb + step, step)]

    def expr() -> list[str]:
        tok = peek()
        if tok == "{":
            take()
            if toks[pos][0] == 3 and peek(1) == "{":     # replication {n{...}}
                n = int(take())
                inner = expr()
                take("}")
                return inner * n
            out = expr()
            while peek() == ",":
                take()
                out += expr()
            take("}")
            return out
        kind = toks[pos][0] if pos < len(toks) else None
        if kind == 2:
            return _const_bits(take(), where)
        if kind not in (1, 4):
            raise HapgemError(f"{where}: unexpected '{tok}' in an expression of module {top}")
        name = take()
        if peek() != "[":
            return bits(name)
        take("[")
        hi = int(take())
        lo = hi
        if peek() == ":":
            take()
            lo = int(take())
        take("]")
        step = -1 if hi >= lo else 1
        return [f"{name}[{k}]" for k in range(hi, lo + step, step)]

    if peek() == "(":
        take()
        while peek() != ")":
            tok = take()
            if tok != ",":
                ports.append(tok)
        take(")")
    take(";")
    instances, assigns = [], []
    while True:
        tok = take()
        if tok == "endmodule":
            break
        if tok in _DECLARE:
            if peek() == "signed":
                take()
            rng = None
            if peek() == "[":
                take()
                msb = int(take())
                take(":")
                rng = (msb, int(take()))
                take("]")
            while True:
                name = take()
                if rng:
                    ranges[name] = rng
                if tok in ("input", "output", "inout"):
                    direction[name] = tok
                if peek() == ",":
                    take()
                    continue
                take(";")
                break
        elif tok == "assign":
            while True:
                lhs = expr()
                take("=")
                rhs = expr()
                if len(lhs) != len(rhs):
                    raise HapgemError(f"{where}: an assign of {len(rhs)} bits to {len(lhs)} in module {top}")
                assigns += list(zip(lhs, rhs))
                if peek() != ",":
                    break
                take()
            take(";")
        else:
            cell = tok
            if peek() == "#":                      # parameters: not for cells of a Liberty
                raise HapgemError(f"{where}: instance of {cell} with parameters; cells of a library take none")
            name = take()
            take("(")
            pins = {}
            while peek() != ")":
                if take() != ".":
                    raise HapgemError(f"{where}: instance {name} ({cell}) connects pins by position; "
                                      f"named pins expected")
                pin = take()
                take("(")
                connected = expr() if peek() != ")" else []
                take(")")
                if len(connected) > 1:
                    raise HapgemError(f"{where}: instance {name} pin {pin} is connected to {len(connected)} bits")
                pins[pin] = connected[0] if connected else None
                if peek() == ",":
                    take()
            take(")")
            take(";")
            instances.append(Instance(name, cell, pins))
    inout = [p for p in ports if direction.get(p) == "inout"]
    if inout:
        raise HapgemError(f"{where}: inout port {inout[0]}: a played design takes inputs and outputs only")
    undeclared = [p for p in ports if p not in direction]
    if undeclared:
        raise HapgemError(f"{where}: port {undeclared[0]} of module {top} has no direction")
    nl = GateNetlist(top, path, [b for p in ports if direction[p] == "input" for b in bits(p)],
                     [b for p in ports if direction[p] == "output" for b in bits(p)], instances)
    for a, b in assigns:                            # join the two nets; a constant stands for its net
        a, b = nl.net(a), nl.net(b)
        if a == b:
            continue
        if a in CONST and b in CONST:
            raise HapgemError(f"{where}: an assign ties 1'b0 to 1'b1 in module {top}")
        if a in CONST:
            a, b = b, a
        nl.alias[a] = b
    return nl


# --- what each cell does, as our Liberty says ----------------------------------------------------------

@dataclass(frozen=True)
class CellModel:
    cell: str
    inputs: tuple
    outputs: tuple
    functions: dict             # output -> cells.spec.Expr (a gate's outputs)
    ff: cell_spec.Model | None  # a flip-flop's Liberty semantics
    leakage: tuple              # (when, W) of every leakage_power group


def _expr(function) -> cell_spec.Expr:
    # A tie cell's constant function reaches here as the number the parser made of it.
    return cell_spec.Expr(str(int(function)) if isinstance(function, (int, float)) else str(function).strip('"'))


def cell_model(lib_path: Path, cell: str) -> CellModel:
    """A cell's function, flip-flop and leakage states from a Liberty file."""
    info = lr.read_tables(lib_path, [cell])[cell]
    leakage = tuple((t.when, float(t.values)) for t in info.tables if t.table == "leakage_power")
    if info.kind == "combinational":
        missing = [o for o in info.outputs if o not in info.functions]
        if missing:
            raise HapgemError(f"cell {cell}: output {missing[0]} has no function in {lib_path}")
        return CellModel(cell, info.inputs, info.outputs, {o: _expr(info.functions[o]) for o in info.outputs},
                         None, leakage)
    if info.kind != "ff":
        raise HapgemError(f"cell {cell}: a played design takes gates and flip-flops; {lib_path} gives it a "
                          f"{info.kind} group")
    (ff,) = lr.read_library(lib_path, [cell]).get_group("cell", cell).get_groups("ff")
    names = [str(a).strip('"') for a in ff.args]
    if len(names) != 2:
        raise HapgemError(f"cell {cell}: its ff group names {len(names)} state variables, not 2 ({lib_path})")
    # The model's state is (IQ, IQN), whatever the Liberty calls it (the kits: IQ, IQN and IQ, IQ_N).
    rename = dict(zip(names, ("IQ", "IQN")))
    state = re.compile(r"\b(" + "|".join(map(re.escape, names)) + r")\b")
    functions = {o: state.sub(lambda m: rename[m.group(1)], str(info.functions[o])) for o in info.outputs
                 if o in info.functions}
    text = {k: lr.attr(ff, k) for k in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
                                        "clear_preset_var2")}
    if text["clocked_on"] is None or text["next_state"] is None:
        raise HapgemError(f"cell {cell}: its ff group has no clocked_on or next_state ({lib_path})")
    clock = _expr(text["clocked_on"])
    if len(clock.names) != 1:
        raise HapgemError(f"cell {cell}: clocked_on '{clock.text}' names more than one pin")
    spec = cell_spec.Spec(
        cell=cell, kind="ff", clock=next(iter(clock.names)), clock_expr=clock, capture=_expr(text["next_state"]),
        outputs={o: _expr(f) for o, f in functions.items()},
        clear=_expr(text["clear"]) if text["clear"] else None, preset=_expr(text["preset"]) if text["preset"] else None,
        clear_preset_var1=text["clear_preset_var1"], clear_preset_var2=text["clear_preset_var2"])
    return CellModel(cell, info.inputs, info.outputs, {}, cell_spec.Model(spec, info.inputs), leakage)


# --- the design: netlist, models, nodes ----------------------------------------------------------------

@dataclass
class Design:
    """The netlist with each cell's model, checked for what a transistor-level run cannot play."""
    netlist: GateNetlist
    models: dict                # cell -> CellModel
    clock: str                  # the clock port's net
    data_inputs: list           # input port bits other than the clock
    registers: list             # flip-flop instances
    gates: list                 # gate instances, in an order where each one's inputs come first

    def pin_values(self, inst: Instance, values: dict) -> dict:
        return {p: values.get(self.netlist.net(inst.pins[p])) for p in self.models[inst.cell].inputs}


def design(netlist: GateNetlist, models: dict, clock_port: str) -> Design:
    nl = netlist
    top = f"design {nl.top} ({nl.path})"
    unknown = sorted({i.cell for i in nl.instances} - set(models))
    if unknown:
        raise HapgemError(f"{top}: no model of cell {unknown[0]}")
    if clock_port not in nl.inputs:
        raise HapgemError(f"{top}: the clock port {clock_port} is not an input")
    drivers = defaultdict(list)
    for b in nl.inputs:
        drivers[nl.net(b)].append(f"input {b}")
    for inst in nl.instances:
        m = models[inst.cell]
        extra = set(inst.pins) - set(m.inputs) - set(m.outputs)
        if extra:
            raise HapgemError(f"{top}: instance {inst.name} ({inst.cell}) connects {sorted(extra)[0]}, "
                              f"not a pin of the cell")
        for p in m.inputs:
            if inst.pins.get(p) is None:
                raise HapgemError(f"{top}: instance {inst.name} ({inst.cell}) input {p} is not connected")
        for o in m.outputs:
            if inst.pins.get(o) is not None:
                drivers[nl.net(inst.pins[o])].append(f"{inst.name}/{o}")
    readers = [(nl.net(inst.pins[p]), f"{inst.name}/{p}") for inst in nl.instances for p in models[inst.cell].inputs]
    readers += [(nl.net(b), f"output {b}") for b in nl.outputs]
    for net, who in readers:
        if net in CONST:
            continue
        if not drivers.get(net):
            raise HapgemError(f"{top}: net {net}, read by {who}, is driven by nothing (it would float)")
    for net, by in drivers.items():
        if len(by) > 1 or net in CONST:
            raise HapgemError(f"{top}: net {net} has {len(by) + (net in CONST)} drivers ({', '.join(by)})")
    registers = [i for i in nl.instances if models[i.cell].ff is not None]
    # The gates in an order in which every input is driven by a port, a constant, a register or a gate before.
    pending = [i for i in nl.instances if models[i.cell].ff is None]
    known = set(CONST) | {nl.net(b) for b in nl.inputs}
    known |= {nl.net(r.pins[o]) for r in registers for o in models[r.cell].outputs if r.pins.get(o) is not None}
    gates = []
    while pending:
        ready = [g for g in pending if all(nl.net(g.pins[p]) in known for p in models[g.cell].inputs)]
        if not ready:
            raise HapgemError(f"{top}: a combinational loop through instance {pending[0].name}")
        for g in ready:
            gates.append(g)
            known |= {nl.net(g.pins[o]) for o in models[g.cell].outputs if g.pins.get(o) is not None}
        pending = [g for g in pending if g not in ready]
    return Design(nl, models, nl.net(clock_port), [b for b in nl.inputs if b != clock_port], registers, gates)


# --- the cycle-by-cycle logic simulation ---------------------------------------------------------------

def settle(d: Design, fixed: dict, state: dict) -> dict:
    """Every net's value (0, 1, None: unknown) with the ports at `fixed` and the registers at `state`
    (instance -> (IQ, IQN)); an asynchronous clear or preset acts at once (state is updated)."""
    nl = d.netlist
    for _ in range(len(d.registers) + 2):
        values = {**CONST, **{nl.net(b): v for b, v in fixed.items()}}
        for r in d.registers:
            for o, v in d.models[r.cell].ff.outputs(d.pin_values(r, values), state[r.name]).items():
                if r.pins.get(o) is not None:
                    values[nl.net(r.pins[o])] = v
        for g in d.gates:
            env = d.pin_values(g, values)
            for o, f in d.models[g.cell].functions.items():
                if g.pins.get(o) is not None:
                    values[nl.net(g.pins[o])] = f(env)
        changed = False
        for r in d.registers:   # no clock edge: only clear and preset move the state
            vec = d.pin_values(r, values)
            new = d.models[r.cell].ff.step(vec, vec, state[r.name])
            changed |= new != state[r.name]
            state[r.name] = new
        if not changed:
            return values
    raise HapgemError(f"design {nl.top}: clear and preset do not settle")


def clock_edge(d: Design, fixed: dict, state: dict, level: int) -> dict:
    """The clock moves to `level`: every register steps from the values before the edge, together."""
    before = settle(d, fixed, state)
    after = {**before, d.clock: level}
    for r in d.registers:
        state[r.name] = d.models[r.cell].ff.step(d.pin_values(r, before), d.pin_values(r, after), state[r.name])
    return settle(d, {**fixed, d.netlist.net(d.clock): level}, state)


def checked_nets(d: Design) -> list[str]:
    """The nets whose levels are checked: every register output and every primary output."""
    nets = [d.netlist.net(r.pins[o]) for r in d.registers for o in d.models[r.cell].outputs
            if r.pins.get(o) is not None]
    nets += [d.netlist.net(b) for b in d.netlist.outputs]
    return list(dict.fromkeys(n for n in nets if n not in CONST))


def initial_state(d: Design, levels: dict, node: dict, vdd: float, where: str) -> dict:
    """Each register's state as the operating point left it, read off its connected outputs."""
    state = {}
    for r in d.registers:
        ff = d.models[r.cell].ff
        outs = [o for o in d.models[r.cell].outputs if r.pins.get(o) is not None]
        fits = [s for s in ((0, 1), (1, 0))
                if all((v := ff.outputs({p: None for p in ff.inputs}, s)[o]) is not None
                       and abs(levels[node[d.netlist.net(r.pins[o])]] - vdd * v) <= SETTLED * vdd for o in outs)]
        if not outs or len(fits) != 1:
            seen = ", ".join(f"{o} {levels[node[d.netlist.net(r.pins[o])]]:.4g} V" for o in outs) or "no output"
            raise HapgemError(f"{where}: the operating point leaves register {r.name} ({r.cell}) in no one "
                              f"state ({seen})")
        state[r.name] = fits[0]
    return state


def expected_levels(d: Design, seg: activity.Segment, state: dict, clocked: bool = True) -> list[dict]:
    """Net -> value of every checked net at the operating point, then at the end of every cycle:
    the clock rises, the inputs that toggle in the cycle change, the clock falls (a stopped clock
    stays low)."""
    state = dict(state)
    levels = dict(zip(d.data_inputs, seg.initial))
    fixed = {**levels, d.clock: 0}
    nets = checked_nets(d)
    out = [{n: settle(d, fixed, state).get(n) for n in nets}]
    for c in range(seg.cycles):
        if clocked:
            clock_edge(d, fixed, state, 1)
            fixed = {**fixed, d.clock: 1}
        for k, b in enumerate(d.data_inputs):
            if c in seg.toggles[k]:
                fixed[b] = 1 - fixed[b]
        values = settle(d, fixed, state)
        if clocked:
            values = clock_edge(d, fixed, state, 0)
            fixed = {**fixed, d.clock: 0}
        out.append({n: values.get(n) for n in nets})
    return out


def hold_levels(measured: list[dict], expected: list[dict], node: dict, vdd: float, where: str,
                seg_id: str) -> int:
    """Every measured level within SETTLED of the rail the logic simulation gives; the count checked."""
    if len(measured) != len(expected):
        raise HapgemError(f"{where}: run {seg_id} gave {len(measured)} level checks, {len(expected)} expected")
    n = 0
    for k, (got, want) in enumerate(zip(measured, expected)):
        when = "at the operating point" if k == 0 else f"at the end of cycle {k - 1}"
        for net, bit in want.items():
            v = got[node[net]]
            if bit is None or abs(v - vdd * bit) > SETTLED * vdd:
                rail = "no known level" if bit is None else f"{bit} ({vdd * bit:g} V)"
                raise HapgemError(f"{where}: net {net} is {v:.4g} V {when} of run {seg_id}; the logic "
                                  f"simulation of the netlist gives {rail}, within {SETTLED:.0%} of the rails")
            n += 1
    return n


# --- the SPICE netlist -----------------------------------------------------------------------------------

def _spice_name(text: str, taken: set) -> str:
    base = re.sub(r"[^a-z0-9_]", "_", text.lstrip("\\").lower()).strip("_") or "n"
    base = base if base[0].isalpha() else "n" + base
    name, k = base, 1
    while name in taken:
        k += 1
        name = f"{base}_{k}"
    taken.add(name)
    return name


def subcircuit(d: Design, kits: dict, kit: Kit) -> tuple[str, list, dict]:
    """The design as one .subckt (the kits' cell subcircuits before it): its text, its pins (ports,
    checked nets, pg_pins) and net -> node name. kits: cell -> the Kit of the view its Liberty states;
    `kit` names the pg_pins and their rails."""
    nl = d.netlist
    pg = list(kit.pg_pins)
    taken = {p.lower() for p in pg} | {"0", "gnd"}
    node = {"'1": kit.pg_pin("primary_power"), "'0": kit.pg_pin("primary_ground")}
    for b in nl.inputs + nl.outputs + checked_nets(d) + [b for i in nl.instances for b in i.pins.values() if b]:
        net = nl.net(b)
        if net not in node:
            node[net] = _spice_name(net, taken)
    lines, cells = [], {}
    inst_names = set()
    for inst in nl.instances:
        sub = kits[inst.cell].subckt(inst.cell)
        cells.setdefault(inst.cell, sub.text)
        conn = []
        for p in sub.pins:
            if p in kit.pg_pins:
                conn.append(p)
            elif inst.pins.get(p) is not None:
                conn.append(node[nl.net(inst.pins[p])])
            elif p in sub.outputs:   # an output nothing reads: its own node
                conn.append(_spice_name(f"nc_{inst.name}_{p}", taken))
            else:
                raise HapgemError(f"design {nl.top}: instance {inst.name} leaves {inst.cell} pin {p} unconnected")
        lines += [f"* {inst.name} ({inst.cell})",
                  f"X{_spice_name(inst.name, inst_names)} {' '.join(conn)} {inst.cell}"]
    pins = list(dict.fromkeys([node[nl.net(b)] for b in nl.inputs + nl.outputs]
                              + [node[n] for n in checked_nets(d)] + pg))
    text = "\n".join([*cells.values(), f".subckt {nl.top} {' '.join(pins)}", *lines, f".ends {nl.top}", ""])
    return text, pins, node


# --- the run ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Clocking:
    """When things happen: the clock's period and ramps (s), cycles from measure.T_START."""
    period: float
    ramp_rise: float
    ramp_fall: float
    t0: float = measure.T_START

    def start(self, c: int) -> float:
        """The start of cycle c: its rising clock ramp starts here."""
        return self.t0 + c * self.period

    def input_time(self, c: int) -> float:
        return self.start(c) + INPUT_PHASE * self.period

    def check_times(self, cycles: int) -> list[float]:
        """The operating point, then the end of every cycle (before the next rising ramp)."""
        return [self.t0 / 2] + [self.start(c + 1) - CHECK_BEFORE for c in range(cycles)]

    def pulse(self, vdd: float) -> str:
        # Duty 0.5 between the 50% points: high for half a period less the ramps' halves.
        width = self.period / 2 - (self.ramp_rise + self.ramp_fall) / 2
        return (f"pulse(0 {vdd:.6g} {self.t0:.9g} {self.ramp_rise:.6g} {self.ramp_fall:.6g} {width:.9g} "
                f"{self.period:.9g})")


def _pwl(seg: activity.Segment, k: int, clk: Clocking, vdd: float) -> str:
    level = seg.initial[k]
    values = [(0.0, level)]
    for c in seg.toggles[k]:
        ramp = clk.ramp_rise if level == 0 else clk.ramp_fall
        values += [(clk.input_time(c), level), (clk.input_time(c) + ramp, 1 - level)]
        level = 1 - level
    return activity.pwl_text(values, vdd, f"input {k} in run {seg.id}")


def held(d: Design, cycles: int, seed: int) -> activity.Stimulus:
    """No data input moves (levels drawn with the seed): the clock-stopped and leakage cases."""
    initial = tuple(int(b) for b in np.random.default_rng(seed).integers(0, 2, len(d.data_inputs)))
    seg = activity.Segment("r0", 0, initial, tuple(() for _ in d.data_inputs), cycles)
    return activity.Stimulus(tuple(d.data_inputs), 0.0, 0.0, cycles, (seg,), False, seed)


def realised(d: Design, stim: activity.Stimulus, clk: Clocking) -> dict:
    """Input bit -> (activity in toggles per period, duty: the share of time high between the 50%
    points) over the measured cycles of every run."""
    out = {}
    measured = sum(s.cycles - WARMUP for s in stim.segments)
    for k, b in enumerate(d.data_inputs):
        toggles, high = 0, 0.0
        for s in stim.segments:
            ws, we = clk.start(WARMUP), clk.start(s.cycles)
            level, t = s.initial[k], 0.0
            for c in list(s.toggles[k]) + [None]:
                tx = we if c is None else clk.input_time(c) + (clk.ramp_rise if level == 0 else clk.ramp_fall) / 2
                if level:
                    high += max(0.0, min(tx, we) - max(t, ws))
                if c is not None:
                    toggles += c >= WARMUP
                    level, t = 1 - level, tx
        out[b] = (toggles / measured, high / (measured * clk.period))
    return out


@dataclass
class Played:
    """One transistor-level run of a design and what it measured."""
    design: Design
    stim: activity.Stimulus
    clocking: Clocking
    node: dict                  # net -> node name
    deck: Path
    vdd: float
    supply_w: dict              # powered pg_pin -> W drawn from it over the measured cycles
    input_w: dict               # input node (the clock's too) -> W its source delivers (the driving stage's)
    levels: dict                # run id -> [node -> V] at each check (the operating point, every cycle's end)
    checks: int = 0             # levels held to the logic simulation
    stopped: bool = False       # the clock held low, no input moving

    @property
    def spice_w(self) -> float:
        return sum(self.supply_w.values())

    @property
    def where(self) -> str:
        return f"design {self.design.netlist.top}, deck {self.deck}"


def verify(p: Played, design: Design | None = None) -> int:
    """Every checked level of every run against the logic simulation of `design` (default: the played
    one); the number of levels checked. A mismatch is an error naming design, net, run, cycle, deck."""
    d = design or p.design
    n = 0
    for seg in p.stim.segments:
        measured = p.levels[seg.id]
        state = initial_state(d, measured[0], p.node, p.vdd, f"{p.where}, run {seg.id}")
        n += hold_levels(measured, expected_levels(d, seg, state, not p.stopped), p.node, p.vdd, p.where, seg.id)
    return n


def check_play(cycles: int, activity_: float, seed: int = 0) -> None:
    """What a play needs of its options, checked before anything runs: one-line errors."""
    if seed < 0:
        raise HapgemError(f"--seed {seed}: numpy's generator takes a seed of 0 or more")
    if cycles < LEAST_CYCLES:
        raise HapgemError(f"--spice {cycles}: at least {LEAST_CYCLES} cycles ({WARMUP} warm-up and "
                          f"{activity.MIN_MEASURED} measured)")
    if not 0 < activity_ <= 1:
        raise HapgemError(f"--activity {activity_:g}: with --spice, a toggle probability per cycle in (0, 1]")


def play(d: Design, kits: dict, setup: measure.Setup, period_ns: float, slew_ns: float, load_pf: float,
         cycles: int, activity_: float, seed: int, jobs: int = 1, use_cache: bool = True,
         stopped: bool = False) -> Played:
    """Play the design in ngspice (module docstring) and check every level; `stopped` holds the clock
    low and every input still (the leakage case)."""
    nl, v = d.netlist, setup.vdd
    check_play(cycles, 0.5 if stopped else activity_, seed)
    if stopped or not d.data_inputs:
        stim = held(d, cycles, seed)
    else:
        stim = activity.stimulus(tuple(d.data_inputs), cycles, activity_, seed, balanced=False)
    lib_slew = slew_ns * 1e-9 / setup.conv.time
    clk = Clocking(period_ns * 1e-9, setup.ramp(lib_slew, "rise"), setup.ramp(lib_slew, "fall"))
    if INPUT_PHASE * clk.period < max(clk.ramp_rise, clk.ramp_fall):
        raise HapgemError(f"--clock-period {period_ns:g} ns: the inputs change a quarter period after the rising "
                          f"edge, before its {max(clk.ramp_rise, clk.ramp_fall) * 1e9:.3g} ns ramp ends")
    text, pins, node = subcircuit(d, kits, setup.kit)
    inputs = [node[nl.net(b)] for b in d.data_inputs]
    clock = node[d.clock]
    nodes = [node[n] for n in checked_nets(d)]
    ramp = min(clk.ramp_rise, clk.ramp_fall)
    tmax = STEP_CAP * setup.slew_scale
    points = []
    for seg in stim.segments:
        points.append({
            "id": seg.id, "pwl": [(inputs[k], _pwl(seg, k, clk, v)) for k in range(len(inputs))],
            "start": clk.start(WARMUP), "tstop": clk.start(seg.cycles), "tmax": tmax,
            "tstep": min(max(ramp / 50, 0.2e-12), tmax), "checks": list(enumerate(clk.check_times(seg.cycles))),
            "note": f"{seg.cycles} cycles of {clk.period:.6g} s, {WARMUP} warm-up"})
    sources = [clock] + inputs
    loads = defaultdict(float)   # an output port's load on its net (two ports on one net: both)
    for b in nl.outputs:
        if nl.net(b) not in CONST:
            loads[node[nl.net(b)]] += load_pf * 1e-12
    names = [f"q_{s}".lower() for s in setup.kit.pg_pins] + [f"e_{s}" for s in sources]
    tag = (f"design:{'stopped' if stopped else f'a{activity_:g}'}_n{cycles}_s{seed}_{period_ns:g}ns_"
           f"{slew_ns:g}ns_{load_pf:g}pF")
    deck = spice.render(
        setup.kit, setup.corner, nl.top, tag, TEMPLATE, title=f"{nl.top} played at transistor level",
        subckt_text=text, pins=pins, supplies=setup.kit.supplies(setup.corner), clock=clock,
        clock_source="dc 0" if stopped else clk.pulse(v),
        clock_note="held low" if stopped else (f"period {clk.period:.6g} s, duty 0.5, ramps {clk.ramp_rise:.4g} / "
                                               f"{clk.ramp_fall:.4g} s, first rising edge at {clk.t0:g} s"),
        inputs=inputs, loads=list(loads.items()),
        pg_pins=list(setup.kit.pg_pins), sources=sources, names=names, nodes=nodes, points=points,
        gmin=measure.LEAKAGE_GMIN)
    (run,) = ch.run_decks([deck], jobs, use_cache)
    charge = defaultdict(float)
    energy = defaultdict(float)
    levels = {}
    where = f"design {nl.top}, deck {deck.path}"
    for seg, pt in zip(stim.segments, points):
        res = run.points[seg.id]
        for s in setup.kit.pg_pins:
            charge[s] += res[f"q_{s}".lower()]
        for s in sources:
            energy[s] += -res[f"e_{s}"]
        levels[seg.id] = []
        for k, _ in pt["checks"]:
            got = run.points.get(f"{seg.id}@{k}")
            if got is None or any(f"l_{n}" not in got for n in nodes):
                raise HapgemError(f"{where}: run {seg.id} gave no levels at check {k} (cycle {k - 1})")
            levels[seg.id].append({n: got[f"l_{n}"] for n in nodes})
    seconds = sum(s.cycles - WARMUP for s in stim.segments) * clk.period
    supply_w = {s: -setup.kit.pg_voltage(s, setup.corner) * charge[s] / seconds for s in setup.powered_sources()}
    played = Played(d, stim, clk, node, deck.path, v, supply_w, {s: e / seconds for s, e in energy.items()},
                    levels, stopped=stopped)
    played.checks = verify(played)
    return played


def leakage_w(p: Played) -> float:
    """Our Liberty's leakage of every instance in the state of the first run's operating point (the
    leakage_power group whose `when` holds), summed: what a run with nothing moving must draw."""
    d = p.design
    seg = p.stim.segments[0]
    state = initial_state(d, p.levels[seg.id][0], p.node, p.vdd, p.where)
    values = settle(d, {**dict(zip(d.data_inputs, seg.initial)), d.clock: 0}, state)
    total = 0.0
    for inst in d.netlist.instances:
        m = d.models[inst.cell]
        pins = {pin: values.get(d.netlist.net(b)) for pin, b in inst.pins.items() if b is not None}
        held_ = [w for when, w in m.leakage if when and cell_spec.Expr(when)(pins) == 1]
        if len(held_) != 1:
            raise HapgemError(f"{p.where}: instance {inst.name} ({inst.cell}) matches {len(held_)} leakage_power "
                              f"states of our Liberty ({', '.join(f'{k}={v}' for k, v in pins.items())})")
        total += held_[0]
    return total


# --- the figure -----------------------------------------------------------------------------------------

def relative_error(ours: float, spice_w: float) -> float:
    return (ours - spice_w) / spice_w


def within(ours: float, spice_w: float, bound: float = BOUND) -> bool:
    """The gate of issue 20: OpenSTA on our library within `bound` of the transistor-level run."""
    return activity.within(relative_error(ours, spice_w), bound)


@dataclass
class DesignSpice:
    """The played design and OpenSTA's report_power of the same case on our library and the kit's."""
    played: Played
    period_ns: float
    slew_ns: float
    load_pf: float
    activity: float
    realised: dict              # input bit -> (activity, duty) OpenSTA was given
    ours: dict                  # report_power on our library: internal, switching, leakage, total (W)
    kit: dict                   # ... on the kit's

    @property
    def spice_w(self) -> float:
        return self.played.spice_w

    def error(self, sta: dict | None = None) -> float:
        return relative_error((sta or self.ours)["total"], self.spice_w)

    def line(self) -> str:
        return (f"total_power spice={self.spice_w:.6g} ours={self.ours['total']:.6g} kit={self.kit['total']:.6g} "
                f"error={100 * self.error():+.2f}%")

    def note(self) -> str:
        p, s = self.played, self.played.stim
        measured = sum(g.cycles - WARMUP for g in s.segments)
        inputs = ", ".join(f"{b} {a:.3f} / {dy:.3f}" for b, (a, dy) in self.realised.items()) or "none"
        return (f"{s.cycles} cycles of {self.period_ns:g} ns in {len(s.segments)} run(s), {WARMUP} warm-up cycles "
                f"each, {measured} measured; seed {s.seed}; clock duty 0.5; every data input toggling with "
                f"probability {self.activity:g} per cycle a quarter period after the rising edge (realised "
                f"activity / duty, OpenSTA's: {inputs}); input_net_transition {self.slew_ns:g} ns, load "
                f"{self.load_pf:g} pF on every output; {p.checks} register and output levels held to the logic "
                f"simulation; deck {p.deck}")

    def markdown(self) -> str:
        p = self.played
        rows = ["#### Transistor-level playback (`--spice`)", "", self.note() + ".", "",
                "| | total power (W) | error against spice |", "|---|---:|---:|",
                f"| spice: ngspice, powered pins {' + '.join(p.supply_w)} | {self.spice_w:.4g} | |",
                f"| ours: OpenSTA on our library | {self.ours['total']:.4g} | {100 * self.error():+.2f}% |",
                f"| kit's library: OpenSTA (reported, not a mark) | {self.kit['total']:.4g} | "
                f"{100 * self.error(self.kit):+.2f}% |", "",
                f"Gate (issue 20): ours within {BOUND:.0%} of spice: "
                f"{'met' if within(self.ours['total'], self.spice_w) else 'NOT MET'}. Input sources' own energy "
                f"(the driving stage's, not counted): {sum(p.input_w.values()):.4g} W.", ""]
        return "\n".join(rows)


def kits_by_cell(kit_name: str, cell_libs: dict) -> dict:
    """cell -> the Kit in the netlist view that cell's Liberty states (the kit's own view if none)."""
    views = {c: liberty_view(path) for c, path in cell_libs.items()}
    loaded = {v: load_kit(kit_name, view=v) for v in set(views.values())}
    return {c: loaded[v] for c, v in views.items()}


def design_spice(netlist_path: Path, top: str, kit_name: str, corner_name: str, cell_libs: dict, ours_lib: Path,
                 cycles: int, seed: int, activity_: float, period_ns: float, clock_port: str, workdir: Path,
                 jobs: int = 1, use_cache: bool = True) -> DesignSpice:
    """The design `top` of a mapped netlist played in ngspice and powered by OpenSTA on our library
    (`ours_lib`, merged from `cell_libs`: cell -> its per-cell file) and on the kit's."""
    kits = kits_by_cell(kit_name, cell_libs)
    d = design(read_netlist(netlist_path, top), {c: cell_model(p, c) for c, p in cell_libs.items()}, clock_port)
    setup = pb.setup_for(ours_lib, kit_name, corner_name, jobs, use_cache)
    kit: Kit = setup.kit
    shipped = kit.shipped_liberty(load_corner(kit, corner_name))
    slew_ns, load_pf = activity.grid_point(shipped, kit.reference_inverter)
    played = play(d, kits, setup, period_ns, slew_ns, load_pf, cycles, activity_, seed, jobs, use_cache)
    got = realised(d, played.stim, played.clocking)
    port_activity = {b.lstrip(BACKSLASH): ad for b, ad in got.items()}
    # Pins tied to a constant hold still at its level (OpenSTA would give them the default activity).
    tied = {f"{i.name.lstrip(BACKSLASH)}/{p}": CONST[d.netlist.net(b)] for i in d.netlist.instances
            for p, b in i.pins.items() if b is not None and d.netlist.net(b) in CONST}
    runs = {name: flows.design_power([lib], netlist_path, top, clock_port, period_ns, slew_ns, load_pf,
                                     port_activity, INPUT_PHASE * period_ns, tied, workdir=Path(workdir) / name)
            for name, lib in (("sta_spice_ours", ours_lib), ("sta_spice_kit", shipped))}
    return DesignSpice(played, period_ns, slew_ns, load_pf, activity_, got, runs["sta_spice_ours"],
                       runs["sta_spice_kit"])
