"""Reading a Liberty file (a shipped one or ours) with liberty-parser.

A shipped library is large (sky130 hd: 12.8 MB) and liberty-parser is slow, so we slice out the
library header and only the cell groups asked for before parsing. Conventions (thresholds, units,
grids, limits) are read here and nowhere else; value tables are read only for comparison.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from hapgem import HapgemError

_CELL_RE = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.M)
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


@functools.cache
def _text_and_cells(path: Path) -> tuple[str, dict[str, tuple[int, int]]]:
    text = path.read_text(errors="replace")
    spans = {}
    for m in _CELL_RE.finditer(text):
        depth, i = 0, m.end() - 1
        while True:  # brace-match the cell group
            j = text.find("}", i + 1)
            k = text.find("{", i + 1)
            if k != -1 and k < j:
                depth, i = depth + 1, k
            elif j == -1:
                raise HapgemError(f"malformed Liberty {path}: cell {m.group(1)} never closes")
            elif depth == 0:
                spans[m.group(1)] = (m.start(), j + 1)
                break
            else:
                depth, i = depth - 1, j
    return text, spans


def cell_names(path: Path) -> list[str]:
    return list(_text_and_cells(Path(path))[1])


def read_library(path: Path, cells: list[str] | None = None):
    """Parse the header plus the named cells (all cells if None); a malformed file is a one-line error."""
    path = Path(path)
    if not path.is_file():
        raise HapgemError(f"Liberty file {path} is missing")
    text, spans = _text_and_cells(path)
    if cells is None:
        sliced = text
    else:
        missing = [c for c in cells if c not in spans]
        if missing:
            raise HapgemError(f"Liberty {path} has no cell {', '.join(missing)}")
        first = min((s for s, _ in spans.values()), default=text.rfind("}"))
        sliced = text[:first] + "\n".join(text[slice(*spans[c])] for c in cells) + "\n}\n"
    try:
        return parse_liberty(sliced)
    except Exception as exc:  # liberty-parser raises lark errors with multi-line text
        first_line = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise HapgemError(f"malformed Liberty {path}: {first_line}") from None


def attr(group, name, default=None):
    """An attribute's value as a plain Python str/float (liberty-parser wraps strings)."""
    value = group.get(name, default)
    if value is None:
        return default
    if isinstance(value, (int, float)):
        return float(value)
    s = str(value).strip('"')
    try:
        return float(s)
    except ValueError:
        return s


def unit_scale(text: str) -> float:
    """'1ns' -> 1e-9, '1nW' -> 1e-9, '1mA' -> 1e-3."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnumk]?)[A-Za-z]+\s*", str(text).strip('"'))
    if not m:
        raise HapgemError(f"unreadable Liberty unit '{text}'")
    return float(m.group(1)) * _SI[m.group(2)]


@dataclass(frozen=True)
class Conventions:
    """What a library says about how its numbers are measured and in which units."""
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    nom_voltage: float
    nom_temperature: float
    violation_delay_degrade_pct: float | None

    @property
    def time(self) -> float:
        return unit_scale(self.time_unit)

    @property
    def cap(self) -> float:
        return self.capacitive_load_unit[0] * _SI[self.capacitive_load_unit[1][0].lower()]

    @property
    def voltage(self) -> float:
        return unit_scale(self.voltage_unit)

    @property
    def leakage(self) -> float:
        return unit_scale(self.leakage_power_unit)

    @property
    def energy(self) -> float:
        """Internal-power tables are energies in voltage_unit x capacitive_load_unit."""
        return self.voltage * self.cap


def conventions(lib) -> Conventions:
    names = [f for f in Conventions.__dataclass_fields__ if f not in ("capacitive_load_unit",
                                                                      "violation_delay_degrade_pct")]
    values = {}
    for name in names:
        v = attr(lib, name)
        if v is None:
            raise HapgemError(f"Liberty header has no {name}")
        values[name] = v
    clu = lib.get("capacitive_load_unit")
    if clu is None:
        raise HapgemError("Liberty header has no capacitive_load_unit")
    values["capacitive_load_unit"] = (float(clu[0]), str(clu[1]).strip('"'))
    vdd = attr(lib, "violation_delay_degrade_pct")
    values["violation_delay_degrade_pct"] = float(vdd) if vdd is not None else None
    return Conventions(**values)


def table(group, kind: str, pick=None):
    """(index_1, index_2 or None, values) of the first group `kind` inside `group`, or None."""
    for g in group.get_groups(kind):
        idx1 = np.array(g.get_array("index_1")).ravel() if "index_1" in g else None
        idx2 = np.array(g.get_array("index_2")).ravel() if "index_2" in g else None
        vals = np.array(g.get_array("values"))
        return idx1, idx2, vals
    return None


def pins(cell, direction: str | None = None):
    for p in cell.get_groups("pin"):
        if direction is None or attr(p, "direction") == direction:
            yield p


@dataclass(frozen=True)
class CellGrids:
    """A cell's own index grids and limits, per table kind, read from a shipped library."""
    delay_slew: tuple[float, ...]
    delay_load: dict[str, tuple[float, ...]]      # per output pin
    power_slew: tuple[float, ...]
    power_load: dict[str, tuple[float, ...]]
    hidden_slew: tuple[float, ...]
    max_transition: dict[str, float]                # per pin
    max_capacitance: dict[str, float]               # per output pin
    constraint: tuple[tuple[float, ...], tuple[float, ...]] | None


def cell_grids(lib, cell_name: str, default_max_transition: float | None = None) -> CellGrids:
    cell = lib.get_group("cell", cell_name)
    if cell is None:
        raise HapgemError(f"shipped Liberty has no cell {cell_name}")
    delay_slew, power_slew, hidden_slew, constraint = None, None, None, None
    delay_load, power_load, max_tr, max_cap = {}, {}, {}, {}
    for p in cell.get_groups("pin"):
        name = str(p.args[0]).strip('"')
        if attr(p, "max_transition") is not None:
            max_tr[name] = attr(p, "max_transition")
        for t in p.get_groups("timing"):
            tab = table(t, "cell_rise") or table(t, "cell_fall")
            if tab is not None and tab[1] is not None and name not in delay_load:
                delay_slew = delay_slew or _floats(tab[0])
                delay_load[name] = _floats(tab[1])
            for kind in ("rise_constraint", "fall_constraint"):
                tab = table(t, kind)
                if tab is not None and constraint is None:
                    constraint = (_floats(tab[0]), _floats(tab[1]) if tab[1] is not None else ())
        for ip in p.get_groups("internal_power"):
            tab = table(ip, "rise_power") or table(ip, "fall_power")
            if tab is None or tab[0] is None:   # a `scalar` table has no grid to take
                continue
            if tab[1] is not None and name not in power_load:
                power_slew = power_slew or _floats(tab[0])
                power_load[name] = _floats(tab[1])
            elif tab[1] is None:
                hidden_slew = hidden_slew or _floats(tab[0])
        if attr(p, "direction") == "output":
            if attr(p, "max_capacitance") is not None:
                max_cap[name] = attr(p, "max_capacitance")
            elif attr(lib, "default_max_capacitance") is not None:
                max_cap[name] = attr(lib, "default_max_capacitance")
            if name not in max_tr and default_max_transition is not None:
                max_tr[name] = default_max_transition
    if delay_slew is None:
        raise HapgemError(f"shipped Liberty cell {cell_name} has no delay table to take a grid from")
    return CellGrids(delay_slew, delay_load, power_slew or delay_slew, power_load or delay_load,
                     hidden_slew or power_slew or delay_slew, max_tr, max_cap, constraint)


def _floats(values) -> tuple[float, ...]:
    return tuple(float(v) for v in values)
