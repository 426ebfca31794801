"""The written Liberty under test, read for what the independent check needs: its header's conventions
(thresholds, derate, units, the slew scale of its grid note, gmin), its cells' tables at the chosen
points, and the rows that need no simulation: units, thresholds and limits against the kit's shipped
header, and timing_sense / timing_type / function against the cell's logic.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.cells.spec import Model, load_spec
from hapgem.kit.kit import Corner, Kit, Subckt
from hapgem.liberty import read as lr

# The grid note a library written for a condition the kit ships nothing for states (its slew grid is
# the shipped one times a measured ratio); "slew grid as shipped" elsewhere.
_SCALED = re.compile(r"slew grid = shipped \S+ grid x ([0-9.]+)")
_AS_SHIPPED = re.compile(r"slew grid as shipped")
_GMIN = re.compile(r"gmin ([0-9.]+e-?[0-9]+) S")
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(f"{k}_threshold_pct_{e}" for k in ("input", "output", "slew_lower", "slew_upper")
                   for e in ("rise", "fall")) + ("slew_derate_from_library",)
# Library defaults the kit's header gives; default_max_transition is scaled with the slew grid.
DEFAULT_LIMITS = ("default_max_transition", "default_max_capacitance", "default_max_fanout")


@dataclass
class Library:
    """One written Liberty file and the kit and operating condition it is for."""
    path: Path
    kit: Kit
    corner: Corner
    lib: object                 # liberty-parser group: header and cells
    conv: lr.Conventions
    slew_scale: float           # the written slew grid over the shipped one (grid note)
    gmin: float                 # the leakage decks' gmin the header states
    cells: dict                 # cell -> lr.CellInfo (tables in SI)
    shipped: Path               # the kit's Liberty whose conventions the file follows

    @property
    def vdd(self) -> float:
        return self.corner.voltage


def header_text(path: Path) -> str:
    text = Path(path).read_text(errors="replace")
    m = re.match(r"\s*/\*(.*?)\*/", text, re.S)
    return m.group(1) if m else ""


def open_library(path: Path, kit: Kit, corner: Corner) -> Library:
    """Read a written file; its nominal supply and temperature must be the condition's."""
    path = Path(path)
    lib = lr.read_library(path, None)
    for name, want in (("nom_voltage", corner.voltage), ("nom_temperature", corner.temperature)):
        got = lr.attr(lib, name)
        if got is None or abs(float(got) - want) > 1e-6:
            raise HapgemError(f"{path}: {name} {got} is not {kit.name}/{corner.name}'s {want:g}")
    head = header_text(path)
    m = _SCALED.search(head)
    if m:
        scale = float(m.group(1))
    elif _AS_SHIPPED.search(head):
        scale = 1.0
    else:
        raise HapgemError(f"{path}: the header states no slew grid (\"slew grid as shipped\" or \"slew grid = "
                          f"shipped ... grid x K\")")
    m = _GMIN.search(head)
    if not m:
        raise HapgemError(f"{path}: the header states no leakage gmin (\"gmin ... S\")")
    return Library(path, kit, corner, lib, lr.conventions(lib), scale, float(m.group(1)), lr.read_tables(path),
                   kit.shipped_liberty(corner))


def chosen(index, n: int) -> list[int]:
    """The positions of an index compared: n spread evenly from the first to the last (n = 1: the
    first; n = 2: first and last; every point where the index has n or fewer)."""
    size = len(index)
    if size <= n:
        return list(range(size))
    if n == 1:
        return [0]
    return sorted({round(k * (size - 1) / (n - 1)) for k in range(n)})


def points(table: lr.Table, n: int) -> list[dict]:
    """The chosen grid points of a table as {variable: value}, with their written value ('value')."""
    if not table.variables:
        return [{"value": float(table.values)}]
    axes = [chosen(idx, n) for idx in table.index]
    out = []
    for ks in _product(axes):
        pt = {var: float(table.index[a][k]) for a, (var, k) in enumerate(zip(table.variables, ks))}
        pt["value"] = float(table.values[tuple(ks)])
        out.append(pt)
    return out


def _product(axes):
    if not axes:
        yield ()
        return
    for k in axes[0]:
        for rest in _product(axes[1:]):
            yield (k, *rest)


# --- the cell's logic ------------------------------------------------------------------------------

@dataclass
class Behaviour:
    """What a cell does, from sources other than the file under test: a gate's function from the kit's
    shipped Liberty, a sequential cell's spec (hapgem/cells/specs/) as a behavioural model."""
    name: str
    sub: Subckt
    inputs: tuple
    outputs: tuple
    functions: dict             # gate: output -> function (the kit's)
    model: Model | None         # sequential: the spec's model

    @property
    def sequential(self) -> bool:
        return self.model is not None

    def outputs_of(self, vector: dict, iq=None) -> dict:
        if self.model is None:
            return {o: logic.evaluate(f, vector) for o, f in self.functions.items()}
        return self.model.outputs(vector, (iq, None if iq is None else 1 - iq))

    def prepare(self, vector: dict, iq=None) -> list[dict] | None:
        """Vectors from nothing known to `vector` with the state `iq` (a gate: the vector alone)."""
        if self.model is None:
            return [dict(vector)]
        return self.model.prepare(dict(vector), iq)

    def after(self, prep: list[dict], toggles: list[tuple[str, int]]) -> list[tuple[int | None, dict]]:
        """(state, outputs) before the toggles and after each one."""
        vectors = list(prep)
        for pin, level in toggles:
            vectors.append({**vectors[-1], pin: level})
        if self.model is None:
            return [(None, self.outputs_of(v)) for v in vectors[len(prep) - 1:]]
        return [(s[0], o) for s, o in self.model.run(vectors)[len(prep) - 1:]]


def behaviour(kit: Kit, lib: Library, cell: str) -> Behaviour:
    sub = kit.subckt(cell)
    info = lib.cells[cell]
    if set(info.inputs) != set(sub.inputs) or set(info.outputs) != set(sub.outputs):
        raise HapgemError(f"cell {cell}: the written pins {sorted(info.inputs + info.outputs)} are not the "
                          f"netlist's {sorted(sub.inputs + sub.outputs)}")
    if info.kind == "combinational":
        shipped = lr.read_library(lib.shipped, [cell]).get_group("cell", cell)
        functions = {lr.group_name(p): str(lr.attr(p, "function")) for p in lr.pins(shipped, "output")}
        return Behaviour(cell, sub, sub.inputs, sub.outputs, functions, None)
    spec = load_spec(cell, sub.inputs, sub.outputs)
    return Behaviour(cell, sub, sub.inputs, sub.outputs, {}, Model(spec, sub.inputs))


# --- rows that need no simulation -----------------------------------------------------------------

def row(cell, entry, written, independent, pin="", related_pin="", when="", note="", **more) -> dict:
    return {"cell": cell, "entry": entry, "pin": pin, "related_pin": related_pin, "when": when,
            "index_1": more.get("index_1"), "index_2": more.get("index_2"), "written": written,
            "independent": independent, "deck": more.get("deck", ""), "note": note}


def header_rows(lib: Library) -> list[dict]:
    """Units, thresholds and library limits against the kit's shipped header; default_max_transition
    times the slew scale the grid note states (1 at a shipped condition)."""
    kit_lib = lr.read_library(lib.shipped, [])
    rows = []
    for name in UNITS + THRESHOLDS:
        rows.append(row("", name, lr.attr(lib.lib, name), lr.attr(kit_lib, name)))
    clu = lambda g: None if g.get("capacitive_load_unit") is None else \
        f"{float(g['capacitive_load_unit'][0]):g},{str(g['capacitive_load_unit'][1]).strip(chr(34)).lower()}"
    rows.append(row("", "capacitive_load_unit", clu(lib.lib), clu(kit_lib)))
    for name in DEFAULT_LIMITS:
        want = lr.attr(kit_lib, name)
        if name == "default_max_transition" and want is not None:
            want = want * lib.slew_scale
        rows.append(row("", name, lr.attr(lib.lib, name), want,
                        note=f"shipped x slew scale {lib.slew_scale:g}" if name == "default_max_transition" else ""))
    return rows


def pin_limit_rows(lib: Library, cell: str) -> list[dict]:
    """Each pin's max_transition (the kit's pin value, else its default, times the slew scale) and each
    output's max_capacitance (the kit's pin value, else its default_max_capacitance)."""
    kit_lib = lr.read_library(lib.shipped, [cell])
    ours = lib.lib.get_group("cell", cell)
    kit_cell = kit_lib.get_group("cell", cell)
    rows = []
    for p in ours.get_groups("pin"):
        name = lr.group_name(p)
        kp = next((q for q in kit_cell.get_groups("pin") if lr.group_name(q) == name), None)
        if kp is None:
            raise HapgemError(f"cell {cell}: pin {name} is not in the kit's {lib.shipped}")
        want = lr.attr(kp, "max_transition", lr.attr(kit_lib, "default_max_transition"))
        rows.append(row(cell, "max_transition", lr.attr(p, "max_transition"),
                        None if want is None else want * lib.slew_scale, pin=name))
        if lr.attr(p, "direction") == "output":
            want = lr.attr(kp, "max_capacitance", lr.attr(kit_lib, "default_max_capacitance"))
            rows.append(row(cell, "max_capacitance", lr.attr(p, "max_capacitance"), want, pin=name))
    return rows


def gate_sense(b: Behaviour, output: str, pin: str) -> str:
    """positive_unate / negative_unate / non_unate of pin -> output by the function's truth table."""
    senses = set()
    for side in logic.states(tuple(p for p in b.inputs if p != pin)):
        low, high = b.outputs_of({**side, pin: 0})[output], b.outputs_of({**side, pin: 1})[output]
        if low != high:
            senses.add("positive_unate" if high else "negative_unate")
    return senses.pop() if len(senses) == 1 else ("non_unate" if senses else "")


def expected_groups(b: Behaviour, mpw_pins: set) -> dict:
    """{(pin, related_pin): {timing_type: timing_sense or ''}} the cell's logic gives: a gate's
    combinational arcs; a flop's clock arc, clear / preset, setup / hold of its data pins,
    recovery / removal of its asynchronous pins, min_pulse_width where the kit's library has it
    (mpw_pins); a latch's data arc (combinational) and enable arc."""
    out = {}
    if b.model is None:
        for o in b.outputs:
            for p in b.inputs:
                sense = gate_sense(b, o, p)
                if sense:
                    out[(o, p)] = {"combinational": sense}
        return out
    spec = b.model.spec
    edge = "rising" if spec.closing_edge == "rise" else "falling"
    for o in b.outputs:
        if spec.kind in ("ff", "latch"):
            opening = "rising" if spec.open_level == 1 else "falling"
            out[(o, spec.clock)] = {f"{edge if spec.kind == 'ff' else opening}_edge": "non_unate"}
        else:
            out[(o, spec.clock)] = {"combinational": "positive_unate"}
        if spec.kind == "latch":
            for d in spec.capture.names:
                out[(o, d)] = {"combinational": "positive_unate" if spec.outputs[o].text.strip() == "IQ"
                               else "negative_unate"}
        for expr, name, iq in ((spec.clear, "clear", 0), (spec.preset, "preset", 1)):
            if expr is None:
                continue
            (pin,) = expr.names
            active = 1 - spec.async_inactive_level(pin)
            after = b.outputs_of({p: 0 for p in b.inputs}, iq)[o]
            out[(o, pin)] = {("preset" if after else "clear"):
                             "positive_unate" if bool(active) == bool(after) else "negative_unate"}
    for d in sorted(spec.capture.names):
        out[(d, spec.clock)] = {f"setup_{edge}": "", f"hold_{edge}": ""}
    if spec.kind == "ff":
        for a in spec.async_pins:
            out[(a, spec.clock)] = {f"recovery_{edge}": "", f"removal_{edge}": ""}
    for p in mpw_pins:
        out.setdefault((p, p), {})["min_pulse_width"] = ""
    return out


def kit_mpw_pins(lib: Library, cell: str) -> set:
    """Pins the kit's library gives a min_pulse_width."""
    kit_cell = lr.read_library(lib.shipped, [cell]).get_group("cell", cell)
    return {lr.group_name(p) for p in kit_cell.get_groups("pin")
            for t in p.get_groups("timing") if lr.attr(t, "timing_type") == "min_pulse_width"}


def logic_rows(lib: Library, b: Behaviour) -> list[dict]:
    """timing_type (as a set per pin and related pin) and timing_sense of every written timing group,
    and every output's function, against the cell's logic."""
    info = lib.cells[b.name]
    want = expected_groups(b, kit_mpw_pins(lib, b.name))
    written = {}
    for t in info.tables:
        if t.timing_type:
            written.setdefault((t.pin, t.related_pin), {})[t.timing_type] = t.timing_sense
    rows = []
    for key in sorted(set(want) | set(written)):
        w, i = written.get(key, {}), want.get(key, {})
        rows.append(row(b.name, "timing_type", ",".join(sorted(w)) or "none", ",".join(sorted(i)) or "none",
                        pin=key[0], related_pin=key[1]))
        for ttype in sorted(set(w) & set(i)):
            if i[ttype] or w[ttype]:
                rows.append(row(b.name, "timing_sense", w[ttype] or "none", i[ttype] or "none", pin=key[0],
                                related_pin=key[1], note=ttype))
    for o in b.outputs:
        got = info.functions.get(o)
        if b.model is None:
            agree = got is not None and all(
                logic.evaluate(got, s) == b.outputs_of(s)[o] for s in logic.states(b.inputs))
            # Equal truth tables count as the same function however it is spelt.
            rows.append(row(b.name, "function", got, got if agree else b.functions[o], pin=o,
                            note=f"the kit's {b.functions[o]}: " + ("the same truth table" if agree else "another truth table")))
        else:
            rows.append(row(b.name, "function", got, b.model.spec.outputs[o].text, pin=o))
    return rows
