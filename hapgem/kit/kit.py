"""Kit and operating condition: where a kit's models, netlists and shipped Liberty lie.

A kit is described by a small TOML file in hapgem/kit/kits/; operating conditions by hapgem/kit/corners.toml.
Nothing of a kit is copied: paths point into $PDK_ROOT.
"""
from __future__ import annotations

import dataclasses
import functools
import hashlib
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from hapgem import HapgemError, pdk_root
from hapgem.kit import extract

KITS_DIR = Path(__file__).resolve().parent / "kits"
CORNERS_FILE = Path(__file__).resolve().parent / "corners.toml"
# The kit's typical shipped corner: every operating condition the kit ships no Liberty for takes its
# conventions and index grids from this one's (its slew grid scaled by a measured ratio).
REFERENCE_CONDITION = "signoff-check"
# The supplies an internal energy is read from, as a kit's [energy] reading names them.
ENERGY_READINGS = {"power": "the charge drawn from the powered pg_pins times their voltage",
                   "mean": "the mean of the charge drawn from the powered pg_pins and the charge returned "
                           "to the grounded ones, times the supply"}
# How a clocked output arc (a flop's clock -> Q, a latch's enable -> Q, a clock gate's CLK -> GCLK)
# books the clock's own edge, as a kit's [energy.clocked] names it per kind (issue 20).
SEQUENTIAL_KINDS = ("ff", "latch", "clock_gate")
CLOCKED_ENERGIES = {
    "de-embedded": "the clock edge that switches the output less the same edge with the output holding "
                   "(same slew, load and reading), so that the clock pin's own group books every clock edge",
    "whole": "the whole clock edge that switches the output; the clock pin's groups book 0 on that edge in "
             "the states where the output switches"}


@dataclass(frozen=True)
class Corner:
    kit: str
    name: str
    section: str
    temperature: float
    voltage: float
    shipped: str | None = None  # the shipped corner this one re-simulates, if any


@dataclass(frozen=True)
class Subckt:
    cell: str
    pins: tuple[str, ...]
    text: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    cell_prefix: str
    models: str
    netlist: Path
    lef: Path
    pg_pins: dict = field(hash=False)
    shipped: str       # the shipped Liberty's path, {corner} standing for the corner as the kit names it
    reference_inverter: str
    spiceinit: Path | None = None
    env: dict = field(default_factory=dict, hash=False)
    model_path: Path | None = None
    # Index points added to the shipped grids where the off-grid error said so ([[refine]] in the
    # kit's TOML; characterize.refined applies them).
    refine: tuple = field(default=(), hash=False)
    # The netlist view characterised ('schematic': the kit's cell netlist; 'extracted': magic's
    # netlist of the kit's layouts, kit/extract.py), the kit's schematic netlist, and where the
    # layouts and magic's tech files lie ([extract] in the kit's TOML).
    view: str = "schematic"
    schematic: Path | None = None
    extract: dict = field(default_factory=dict, hash=False)
    # What ngspice costs with this kit's models ([speed] in the kit's TOML, measured by make bench):
    # the pool sizes its decks from it (hapgem.sim.spice.estimated_seconds).
    speed: dict = field(default_factory=dict, hash=False)
    # How the kit's tables book an internal energy ([energy] in the kit's TOML, issue 19): 'power',
    # the charge drawn from the powered pg_pins times their voltage; 'mean', the mean of that and the
    # charge returned to the grounded pg_pins times the supply. Either less C*V^2/2 on every output
    # edge (hapgem.sim.measure.LOAD_SHARE).
    energy_reading: str = "mean"
    # How its clocked output arcs book the clock's own edge, per sequential kind (ff, latch,
    # clock_gate): [energy.clocked] in the kit's TOML, values of CLOCKED_ENERGIES.
    clocked_energy: dict = field(default_factory=dict, hash=False)

    def view_note(self) -> str:
        """The library header's statement of the netlist view."""
        if self.view == "extracted":
            return (f"netlist view: extracted from the kit's layouts by {extract.EXTRACTOR} "
                    f"{extract.magic_version()} (device AD/AS/PD/PS, capacitance to ground and coupling)")
        return f"netlist view: {self.view}, {self.netlist}"

    # --- supplies -------------------------------------------------------------------------
    def pg_pin(self, pg_type: str) -> str:
        return next(p for p, t in self.pg_pins.items() if t == pg_type)

    def supplies(self, corner: Corner) -> list[tuple[str, float]]:
        """(pg_pin, voltage) of every supply source a deck sets."""
        return [(p, self.pg_voltage(p, corner)) for p in self.pg_pins]

    def pg_voltage(self, pin: str, corner: Corner) -> float:
        return corner.voltage if self.pg_pins[pin] in ("primary_power", "nwell") else 0.0

    def shipped_liberty(self, corner: Corner) -> Path:
        """The shipped Liberty whose conventions a corner follows: its own where the kit ships one,
        else the reference condition's (signoff-check)."""
        name = corner.shipped or load_corner(self, REFERENCE_CONDITION).shipped
        path = Path(self.shipped.format(corner=name))
        if not path.is_file():
            raise HapgemError(f"kit {self.name}: shipped Liberty {path} is missing")
        return path

    def model_line(self, corner: Corner) -> str:
        return self.models.format(section=corner.section)

    # --- cells ----------------------------------------------------------------------------
    def subckt(self, cell: str) -> Subckt:
        found = extract.subckts(self.netlist).get(cell)
        if found is None and self.view == "extracted" and cell in extract.subckts(self.schematic):
            raise HapgemError(f"kit {self.name}: cell '{cell}' is not in the extracted view "
                              f"({self.netlist}): {extract.failure(self, cell)}")
        if found is None:
            raise HapgemError(f"kit {self.name}: unknown cell '{cell}' (not in {self.netlist})")
        pins, text = found
        pg = set(self.pg_pins)
        gates, terminals = set(), set()
        for line in text.splitlines()[1:]:
            tok = line.split()
            if tok and tok[0][0] in "Xx" and len(tok) >= 6:
                terminals.update((tok[1], tok[3]))
                gates.add(tok[2])
        # Inputs drive gates; outputs only reach drains and sources. Named in the schematic's pin
        # order whatever the view: sg13g2's extracted .subckt lines order the pins otherwise (74 of
        # 84 cells), and states, arcs and `when` follow this order. The instance keeps `pins`, the
        # order of the subcircuit it connects to.
        order = extract.subckts(self.schematic)[cell][0] if self.schematic and self.view == "extracted" else pins
        inputs = tuple(p for p in order if p not in pg and p in gates)
        outputs = tuple(p for p in order if p not in pg and p not in gates and p in terminals)
        return Subckt(cell, pins, text, inputs, outputs)

    def area(self, cell: str) -> float:
        size = _lef_sizes(self.lef).get(cell)
        if size is None:
            raise HapgemError(f"kit {self.name}: cell '{cell}' has no MACRO SIZE in {self.lef}")
        return round(size[0] * size[1], 6)

    # --- what a deck reads, for the result cache ----------------------------------------------
    def model_files(self, corner: Corner) -> list[Path]:
        """Every file the model include reads for this corner (followed through .lib/.include)."""
        tok = self.model_line(corner).split()
        files = _follow_lib(self._resolve(tok[1], None), tok[2] if len(tok) > 2 else None, self)
        if self.spiceinit:
            files.append(self.spiceinit)
            for m in re.finditer(r"osdi\s+'([^']+)'", self.spiceinit.read_text()):
                osdi = m.group(1).replace("$PDK_ROOT", str(pdk_root()))
                files.append(Path(osdi.replace("$PDK", self.env.get("PDK", ""))))
        return files

    def models_digest(self, corner: Corner) -> str:
        # Keyed on size and mtime too, so an edited model file is re-read within one process.
        files = self.model_files(corner)
        return _digest(tuple((str(p), p.stat().st_size, p.stat().st_mtime_ns) for p in files))

    def _resolve(self, name: str, here: Path | None) -> Path:
        name = name.strip("'\"")
        for base in ([here] if here else []) + ([self.model_path] if self.model_path else []):
            if (base / name).is_file():
                return base / name
        path = Path(name)
        if path.is_file():
            return path
        raise HapgemError(f"kit {self.name}: model file '{name}' not found")


def _follow_lib(path: Path, section: str | None, kit: Kit, seen=None) -> list[Path]:
    seen = seen if seen is not None else set()
    key = (path, section)
    if key in seen:
        return []
    seen.add(key)
    files = [path]
    lines = path.read_text(errors="replace").splitlines()
    if section:
        lines = _lib_section(lines, section)
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        kw = tok[0].lower()
        if kw in (".include", ".inc") and len(tok) > 1:
            files += _follow_lib(kit._resolve(tok[1], path.parent), None, kit, seen)
        elif kw == ".lib" and len(tok) > 2:
            files += _follow_lib(kit._resolve(tok[1], path.parent), tok[2], kit, seen)
    return list(dict.fromkeys(files))


def _lib_section(lines: list[str], section: str) -> list[str]:
    out, inside = [], False
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".lib" and len(tok) == 2:
            inside = tok[1].lower() == section.lower()
            continue
        if tok and tok[0].lower() == ".endl":
            inside = False
            continue
        if inside:
            out.append(line)
    return out


@functools.cache
def _digest(files: tuple[tuple[str, int, int], ...]) -> str:
    h = hashlib.sha256()
    for p, _, _ in files:
        h.update(p.encode())
        h.update(Path(p).read_bytes())
    return h.hexdigest()


@functools.cache
def _lef_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    sizes, macro = {}, None
    for line in lef.read_text(errors="replace").splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0] == "MACRO":
            macro = tok[1]
        elif macro and len(tok) >= 4 and tok[0] == "SIZE":
            sizes[macro] = (float(tok[1]), float(tok[3]))
            macro = None
    return sizes


VIEWS = ("schematic", "extracted")


def liberty_view(path: str | Path) -> str | None:
    """The netlist view a library Hapgem wrote states in its header (None if it states none), so that
    re-simulating it (verify, paths, playback) reads the netlist it was made from."""
    with open(path, errors="replace") as f:
        m = re.search(r"netlist view: (\w+)", f.read(8000))
    return m.group(1) if m and m.group(1) in VIEWS else None


def load_kit(name: str, netlist: str | Path | None = None, view: str | None = None) -> Kit:
    """Read hapgem/kit/kits/<name>.toml; `view` overrides the kit's netlist view (schematic or extracted);
    `netlist` swaps in another cell netlist of that view (a planted-fault copy)."""
    path = KITS_DIR / f"{name}.toml"
    if not path.is_file():
        known = ", ".join(sorted(p.stem for p in KITS_DIR.glob("*.toml")))
        raise HapgemError(f"unknown kit '{name}' (known: {known})")
    raw = tomllib.loads(path.read_text())
    root = str(pdk_root())
    fmt = lambda s: s.replace("{pdk_root}", root)
    view = view or raw["view"]
    if view not in VIEWS:
        raise HapgemError(f"kit {name}: unknown netlist view '{view}' (known: {', '.join(VIEWS)})")
    schematic = Path(fmt(raw["netlist"]))
    kit = Kit(
        name=raw["name"], library=raw["library"], cell_prefix=raw["cell_prefix"],
        models=fmt(raw["models"]), netlist=Path(netlist) if netlist else schematic,
        lef=Path(fmt(raw["lef"])), pg_pins=dict(raw["pg_pins"]),
        shipped=fmt(raw["shipped"]),
        reference_inverter=raw["reference_inverter"],
        spiceinit=Path(fmt(raw["spiceinit"])) if "spiceinit" in raw else None,
        env=dict(raw.get("env", {})),
        model_path=Path(fmt(raw["model_path"])) if "model_path" in raw else None,
        refine=tuple(raw.get("refine", ())),
        view=view, schematic=schematic, extract={k: fmt(v) for k, v in raw["extract"].items()},
        speed=dict(raw["speed"]),
        energy_reading=raw["energy"]["reading"],
        clocked_energy=dict(raw["energy"]["clocked"]),
    )
    if kit.energy_reading not in ENERGY_READINGS:
        raise HapgemError(f"kit {name}: [energy] reading '{kit.energy_reading}' is not one of "
                          f"{', '.join(ENERGY_READINGS)}")
    if set(kit.clocked_energy) != set(SEQUENTIAL_KINDS):
        raise HapgemError(f"kit {name}: [energy.clocked] must name {', '.join(SEQUENTIAL_KINDS)}, "
                          f"not {', '.join(kit.clocked_energy) or 'nothing'}")
    for kind, way in kit.clocked_energy.items():
        if way not in CLOCKED_ENERGIES:
            raise HapgemError(f"kit {name}: [energy.clocked] {kind} = '{way}' is not one of {', '.join(CLOCKED_ENERGIES)}")
    if kit.clocked_energy["clock_gate"] != "de-embedded":
        raise HapgemError(f"kit {name}: [energy.clocked] clock_gate must be de-embedded (the latch's state is "
                          f"no pin a `when` could name, so the clock's groups could not book 0 where GCLK moves)")
    for path in {kit.schematic, kit.netlist}:
        if not path.is_file():
            raise HapgemError(f"kit {name}: cell netlist {path} is missing (is PDK_ROOT={root} right?)")
    if view == "extracted" and not netlist:
        scale = extract.model_scale(kit.model_files(load_corner(kit, REFERENCE_CONDITION)))
        kit = dataclasses.replace(kit, netlist=extract.extracted_netlist(kit, scale))
    return kit


def _corner_table(kit_name: str) -> dict:
    return tomllib.loads(CORNERS_FILE.read_text()).get(kit_name, {})


def corner_names(kit_name: str) -> list[str]:
    """Every operating condition corners.toml holds for the kit, in its order."""
    return list(_corner_table(kit_name))


def load_corner(kit: Kit, name: str) -> Corner:
    """An operating condition by its name in corners.toml, or by the name the kit gives the corner it
    ships (`tt_025C_1v80` is sky130's signoff-check)."""
    table = _corner_table(kit.name)
    alias = {v["shipped"]: k for k, v in table.items() if "shipped" in v}
    name = alias.get(name, name)
    if name not in table:
        raise HapgemError(f"kit {kit.name}: unknown operating condition '{name}' (known: {', '.join(table)})")
    return Corner(kit=kit.name, name=name, **table[name])
