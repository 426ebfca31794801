"""Sequential cell specs and the behavioural model they imply.

A sequential cell's behaviour cannot be read off a DC truth table, so each one has a short spec file
in hapgem/cells/specs/<cell>.toml, written in Liberty's own terms:

  kind = "ff"          clocked_on, next_state, [clear, preset, clear_preset_var1/2], [outputs]
  kind = "latch"       enable, data_in, [clear, preset, ...], [outputs]
  kind = "clock_gate"  clock, enable, [test], clock_gating_integrated_cell, internal_node, [outputs]

[outputs] maps each output pin to its function over the inputs and the internal state (IQ, IQN for
ff and latch; the internal_node for a clock gate), e.g. Q = "IQ", GCLK = "CLK&M0".
Optional [pins] gives nextstate_type per input (data, scan_in, scan_enable), written to the Liberty.

The model steps the state through a sequence of input vectors, as the Liberty semantics say; the
functional transient (hapgem/sim/functional.py) holds the netlist to it, so a spec that does not match the
netlist is an error.
"""
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hapgem import HapgemError

SPECS_DIR = Path(__file__).resolve().parent / "specs"
KINDS = ("ff", "latch", "clock_gate")
# Liberty clear_preset_var values: H, L, N (no change), T (toggle), X (unknown); we model H and L.
_VAR = {"H": 1, "L": 0}


# --- Liberty boolean expressions --------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class Expr:
    """A Liberty function string (!, ', &, *, |, +, ^, parentheses, 0, 1), parsed once."""

    def __init__(self, text: str):
        self.text = text
        self._toks = [(m.group(1), m.group(2), m.group(3)) for m in _TOKEN.finditer(text)
                      if any(m.groups())]
        self._pos = 0
        self._tree = self._or()
        if self._pos != len(self._toks):
            raise HapgemError(f"cannot parse Liberty function '{text}'")

    # recursive descent: or := xor ('|'|'+' xor)* ; xor := and ('^' and)* ; and := unary (('&'|'*') unary)*
    def _peek(self):
        return self._toks[self._pos] if self._pos < len(self._toks) else (None, None, None)

    def _or(self):
        node = self._xor()
        while self._peek()[2] in ("|", "+"):
            self._pos += 1
            node = ("|", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek()[2] == "^":
            self._pos += 1
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while self._peek()[2] in ("&", "*"):
            self._pos += 1
            node = ("&", node, self._unary())
        return node

    def _unary(self):
        name, const, op = self._peek()
        if op == "!":
            self._pos += 1
            node = ("!", self._unary())
        elif op == "(":
            self._pos += 1
            node = self._or()
            if self._peek()[2] != ")":
                raise HapgemError(f"unbalanced parentheses in Liberty function '{self.text}'")
            self._pos += 1
        elif name:
            self._pos += 1
            node = ("v", name)
        elif const:
            self._pos += 1
            node = ("c", int(const))
        else:
            raise HapgemError(f"cannot parse Liberty function '{self.text}'")
        while self._peek()[2] == "'":
            self._pos += 1
            node = ("!", node)
        return node

    @property
    def names(self) -> set[str]:
        out, stack = set(), [self._tree]
        while stack:
            n = stack.pop()
            if n[0] == "v":
                out.add(n[1])
            elif n[0] != "c":
                stack.extend(n[1:])
        return out

    def __call__(self, values: dict) -> int | None:
        """Value under `values` (0/1, or None for unknown: the result is None if it depends on it)."""
        def ev(n):
            k = n[0]
            if k == "c":
                return n[1]
            if k == "v":
                if n[1] not in values:
                    raise HapgemError(f"Liberty function '{self.text}' uses unknown name {n[1]}")
                return values[n[1]]
            if k == "!":
                a = ev(n[1])
                return None if a is None else 1 - a
            a, b = ev(n[1]), ev(n[2])
            if k == "&":
                return 0 if 0 in (a, b) else (None if None in (a, b) else 1)
            if k == "|":
                return 1 if 1 in (a, b) else (None if None in (a, b) else 0)
            return None if None in (a, b) else a ^ b
        return ev(self._tree)


# --- the spec ----------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spec:
    cell: str
    kind: str
    clock: str                     # clocked_on (ff), enable (latch), clock pin (clock gate)
    clock_expr: Expr               # clocked_on / enable as an expression
    capture: Expr                  # next_state (ff), data_in (latch), enable|test (clock gate)
    outputs: dict                  # output pin -> Expr over inputs and state names
    clear: Expr | None = None
    preset: Expr | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None
    enable: str | None = None      # clock gate: enable pin
    test: str | None = None        # clock gate: test (scan enable) pin
    integrated: str | None = None  # clock_gating_integrated_cell
    internal_node: str | None = None
    nextstate_type: dict = field(default_factory=dict)
    raw: dict = field(default_factory=dict, hash=False)
    path: str = ""                 # the spec file read

    @property
    def state_names(self) -> tuple[str, str]:
        return (self.internal_node, f"{self.internal_node}_N") if self.kind == "clock_gate" else ("IQ", "IQN")

    @property
    def async_pins(self) -> list[str]:
        return sorted(set().union(*(e.names for e in (self.clear, self.preset) if e is not None)))

    def async_active(self, inputs: dict) -> bool:
        return any(e is not None and e(inputs) == 1 for e in (self.clear, self.preset))

    def async_inactive_level(self, pin: str) -> int:
        """The level of an asynchronous pin that asserts neither clear nor preset."""
        for v in (1, 0):
            if all(e is None or e({**{n: 0 for n in e.names}, pin: v}) == 0 for e in (self.clear, self.preset)
                   if pin in (e.names if e else ())):
                return v
        raise HapgemError(f"{self.cell}: no level of {pin} leaves clear and preset inactive")

    @property
    def closing_edge(self) -> str:
        """The clock edge that setup and hold refer to: the capturing edge of a flip-flop, the
        closing edge of a latch's enable, the rising clock of a clock gate (its latch closes then)."""
        if self.kind == "clock_gate":
            return "rise"
        active_high = self.clock_expr({self.clock: 1}) == 1
        if self.kind == "ff":
            return "rise" if active_high else "fall"
        return "fall" if active_high else "rise"

    @property
    def open_level(self) -> int:
        """Clock level at which the state follows `capture` (ff: before the capturing edge)."""
        active = 1 if self.clock_expr({self.clock: 1}) == 1 else 0
        if self.kind == "ff":
            return 1 - active
        if self.kind == "latch":
            return active
        return 0  # latch_posedge: transparent while CLK is low


def spec_path(cell: str):
    return SPECS_DIR / f"{cell}.toml"


def has_spec(cell: str) -> bool:
    return spec_path(cell).is_file()


def load_spec(cell: str, inputs: tuple[str, ...], outputs: tuple[str, ...], path=None) -> Spec:
    """Read and check a cell's spec against its netlist pins (inputs, outputs from the subckt).

    `path` reads another spec file instead of hapgem/cells/specs/<cell>.toml (a planted-fault copy)."""
    path = spec_path(cell) if path is None else Path(path)
    if not path.is_file():
        raise HapgemError(f"cell {cell}: no sequential spec {path}")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise HapgemError(f"spec {path}: {exc}") from None
    where = f"spec {path}"
    kind = raw.get("kind")
    if kind not in KINDS:
        raise HapgemError(f"{where}: kind must be one of {', '.join(KINDS)}, not {kind!r}")

    def need(key):
        if key not in raw:
            raise HapgemError(f"{where}: kind {kind} needs '{key}'")
        return raw[key]

    outs = raw.get("outputs") or {}
    kw = {}
    if kind == "ff":
        clock_text, capture = need("clocked_on"), need("next_state")
    elif kind == "latch":
        clock_text, capture = need("enable"), need("data_in")
    else:
        clock_text, enable = need("clock"), need("enable")
        test = raw.get("test")
        integrated = need("clock_gating_integrated_cell")
        want = "latch_posedge_precontrol" if test else "latch_posedge"
        if integrated != want:
            raise HapgemError(f"{where}: clock_gating_integrated_cell should be {want} "
                              f"({'with' if test else 'without'} a test pin), not {integrated}")
        capture = f"{enable} | {test}" if test else enable
        kw.update(enable=enable, test=test, integrated=integrated,
                  internal_node=raw.get("internal_node", "IQ"))
    clock_expr = Expr(clock_text)
    if len(clock_expr.names) != 1:
        raise HapgemError(f"{where}: the clock/enable '{clock_text}' must name exactly one pin")
    clock = next(iter(clock_expr.names))
    for key in ("clear", "preset"):
        if key in raw:
            kw[key] = Expr(raw[key])
    for key in ("clear_preset_var1", "clear_preset_var2"):
        if key in raw:
            if raw[key] not in _VAR:
                raise HapgemError(f"{where}: {key} must be H or L (the values we can model)")
            kw[key] = raw[key]
    if "clear" in kw and "preset" in kw and not ("clear_preset_var1" in kw and "clear_preset_var2" in kw):
        raise HapgemError(f"{where}: a cell with clear and preset needs clear_preset_var1 and clear_preset_var2")
    spec = Spec(cell=cell, kind=kind, clock=clock, clock_expr=clock_expr, capture=Expr(capture),
                outputs={o: Expr(f) for o, f in outs.items()},
                nextstate_type=dict(raw.get("nextstate_type", {})), raw=raw, path=str(path), **kw)
    # Every pin named must be a pin of the netlist, and every netlist pin must be described.
    states = set(spec.state_names)
    used = clock_expr.names | spec.capture.names | set(spec.async_pins)
    for o, e in spec.outputs.items():
        if o not in outputs:
            raise HapgemError(f"{where}: output {o} is not an output of the netlist ({', '.join(outputs)})")
        used |= e.names - states
    missing_out = set(outputs) - set(spec.outputs)
    if missing_out:
        raise HapgemError(f"{where}: netlist output(s) {', '.join(sorted(missing_out))} have no function in [outputs]")
    unknown = used - set(inputs)
    if unknown:
        raise HapgemError(f"{where}: {', '.join(sorted(unknown))} not inputs of the netlist ({', '.join(inputs)})")
    unused = set(inputs) - used
    if unused:
        raise HapgemError(f"{where}: netlist input(s) {', '.join(sorted(unused))} are not in the spec")
    return spec


# --- the behavioural model ---------------------------------------------------------------------------

class Model:
    """Liberty semantics of a spec: state (IQ, IQN) or the clock gate's latch, stepped vector by vector.

    A state value is 0, 1 or None (unknown: before anything has set it)."""

    def __init__(self, spec: Spec, inputs: tuple[str, ...]):
        self.spec, self.inputs = spec, tuple(inputs)

    def step(self, prev: dict | None, new: dict, state: tuple) -> tuple:
        s = self.spec
        iq, iqn = state
        clear = s.clear(new) if s.clear else 0
        preset = s.preset(new) if s.preset else 0
        if clear == 1 and preset == 1:
            return _VAR[s.clear_preset_var1], _VAR[s.clear_preset_var2]
        if clear == 1:
            return 0, 1
        if preset == 1:
            return 1, 0
        clk_now = s.clock_expr(new)
        if s.kind == "ff":
            clk_before = s.clock_expr(prev) if prev is not None else None
            if clk_before == 0 and clk_now == 1:
                v = s.capture(prev)    # the data before the edge is captured
                return v, (None if v is None else 1 - v)
            return iq, iqn
        # latch: transparent while enabled; clock gate: transparent while the clock is low
        transparent = clk_now == 1 if s.kind == "latch" else clk_now == 0
        if transparent:
            v = s.capture(new)
            return v, (None if v is None else 1 - v)
        return iq, iqn

    def outputs(self, values: dict, state: tuple) -> dict:
        env = dict(values)
        env[self.spec.state_names[0]], env[self.spec.state_names[1]] = state
        return {o: e(env) for o, e in self.spec.outputs.items()}

    def run(self, vectors: list[dict], state=(None, None)) -> list[tuple[tuple, dict]]:
        """(state, outputs) after each vector; the first vector is the initial (DC) one."""
        out, prev = [], None
        for v in vectors:
            state = self.step(prev, v, state)
            out.append((state, self.outputs(v, state)))
            prev = v
        return out

    # --- choosing vectors ------------------------------------------------------------------------
    def data_pins(self) -> list[str]:
        return [p for p in self.inputs if p != self.spec.clock and p not in self.spec.async_pins]

    def rest(self) -> dict:
        """Asynchronous pins inactive, everything else low, the clock at its open level."""
        v = {p: 0 for p in self.inputs}
        for p in self.spec.async_pins:
            v[p] = self.spec.async_inactive_level(p)
        v[self.spec.clock] = self.spec.open_level
        return v

    def assignments(self, pins: list[str], base: dict):
        """All assignments of `pins` over `base`, fewest ones first (the plainest condition first)."""
        combos = sorted(itertools.product((0, 1), repeat=len(pins)), key=lambda b: (sum(b), b[::-1]))
        for bits in combos:
            yield {**base, **dict(zip(pins, bits))}

    def prepare(self, final: dict, state: int) -> list[dict] | None:
        """Vectors that leave the cell in `state` (IQ) with inputs `final`, starting from nothing known.

        Open the clock with data that makes the state, close it, then move data, asynchronous pins and
        the clock to their final levels in that order. None if the model says this is unreachable.
        """
        s = self.spec
        rest = self.rest()
        closed = 1 - s.open_level
        for start in self.assignments(self.data_pins(), rest):
            seq = [start, {**start, s.clock: closed}]
            if self.run(seq)[-1][0][0] == state:
                break
        else:
            return None
        data = {**seq[-1], **{p: final[p] for p in self.data_pins()}}
        asyn = {**data, **{p: final[p] for p in s.async_pins}}
        seq += [data, asyn, dict(final)]
        seq = [v for k, v in enumerate(seq) if k == 0 or v != seq[k - 1]]
        if self.run(seq)[-1][0][0] != state:
            return None
        return seq
