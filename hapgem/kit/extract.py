"""Extraction stage: the kit's layouts -> magic -> one netlist per cell, checked against the schematic.

One magic process per library extracts every cell that the kit's schematic netlist names and the
layouts hold (sky130: one .mag per cell; sg13g2: one GDS for the library), with device parasitics
(AD/AS/PD/PS) and every capacitance to ground and between nets (`ext2spice cthresh 0`). Magic writes
its `.ext` files into `extract path` and ext2spice reads them back with `-p`, both in a run-time folder,
never beside the layouts in the kit. The result lies in the cache folder under a hash of the layouts,
the tech files, the magic version, the commands below and the schematic netlist the cells are checked
against, so that the deck result cache (which hashes each inlined subcircuit) stays exact.

Before use every extracted cell is checked against the schematic netlist: the same pins (by name:
sg13g2's extracted pin order differs from the schematic's), the same devices by model (total W per
model and length; sg13g2's layouts split its fingers into devices), every device's W and L plausible
in metres once the model include's `.option scale` applies (sky130's extracted sizes are in microns
without a unit, as its schematic's are), and a non-zero number of capacitors with a plausible total
per cell area (a wrong command order gives no capacitors and no error). A cell that fails is left out
of the extracted library, and asking for it names the failure.
"""
from __future__ import annotations

import functools
import hashlib
import inspect
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import defaultdict
from pathlib import Path

from hapgem import HapgemError, cache_dir, tool_version

EXTRACTOR = "magic"

# One session per library. Per cell: load it, extract into the run-time folder, write SPICE with
# every capacitor (cthresh 0) as a subcircuit of the top cell. `extract path` before `extract all`
# and `ext2spice -p` after it, or the .ext files go beside the layout.
SCRIPT = """\
set out {out}
{read}
foreach cell {{{cells}}} {{
    if {{[lsearch -exact [cellname list allcells] $cell] < 0 && ![file exists {mag_dir}/$cell.mag]}} {{
        puts "HAPGEM-NO-LAYOUT $cell"
        continue
    }}
    load {load}
    select top cell
    extract path $out/ext
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -p $out/ext -o $out/cells/$cell.spice
}}
quit -noprompt
"""

# Plausible sizes once scaled to metres, and total extracted capacitance per cell area. Measured over
# every cell (reports/extraction.md): sky130 0.20-0.67 fF/um^2 (430 cells), sg13g2 0.069-0.34 (84
# cells); the bounds leave a factor of 3.5 below and 10 above. A run that lost its capacitors (zero)
# or read the layout in other units (factors of 1e6) falls far outside.
SIZE_M = (10e-9, 200e-6)
C_PER_AREA_FF_UM2 = (0.02, 7.0)
W_TOLERANCE = 1e-3      # relative, total W per model and length (magic rounds to its grid)

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


def spice_number(text: str) -> float:
    m = _VALUE.match(text.strip())
    if not m:
        raise HapgemError(f"not a SPICE number: '{text}'")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def magic_version() -> str:
    return tool_version("magic", "--version")


def model_scale(model_files) -> float:
    """The `.option scale` the model include sets (1 if none), read from the files it reaches:
    device sizes in a netlist are times this."""
    scale = 1.0
    for path in model_files:
        if path.suffix in (".osdi",) or path.name == ".spiceinit":
            continue
        for m in re.finditer(r"^\s*\.option\s+.*\bscale\s*=\s*(\S+)", path.read_text(errors="replace"),
                             re.I | re.M):
            scale = spice_number(m.group(1))
    return scale


# --- subcircuits of a netlist ---------------------------------------------------------------------

@functools.cache
def subckts(netlist: Path) -> dict[str, tuple[tuple[str, ...], str]]:
    if not netlist.is_file():
        raise HapgemError(f"cell netlist {netlist} is missing")
    return parse_subckts(netlist.read_text(errors="replace"))


def parse_subckts(text: str) -> dict[str, tuple[tuple[str, ...], str]]:
    """cell -> (pins in the .subckt line's order, the subcircuit's text with continuations joined)."""
    found, current = {}, None
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            current = [tok[1], tuple(t for t in tok[2:] if "=" not in t), [line]]
        elif current is not None:
            if line.startswith("+"):
                current[2][-1] += " " + line[1:]
            else:
                current[2].append(line)
            if tok[0].lower() == ".ends":
                found[current[0]] = (current[1], "\n".join(current[2]))
                current = None
    return found


# --- where the layouts and the tech lie, and the cache key --------------------------------------

def _sources(kit) -> tuple[Path, list[Path], Path]:
    cfg = kit.extract
    magicrc, layouts = Path(cfg["magicrc"]), Path(cfg["layouts"])
    for p in (magicrc, layouts):
        if not p.exists():
            raise HapgemError(f"kit {kit.name}: {p} is missing, so the extracted view cannot be made")
    tech = sorted(f for f in magicrc.parent.iterdir() if f.suffix in (".tech", ".tcl", ".magicrc"))
    return magicrc, tech, layouts


def _layout_files(layouts: Path) -> list[Path]:
    return sorted(layouts.glob("*.mag")) if layouts.is_dir() else [layouts]


def key(kit) -> str:
    magicrc, tech, layouts = _sources(kit)
    files = [*tech, *_layout_files(layouts), kit.schematic]
    return _key(tuple((str(f), f.stat().st_size, f.stat().st_mtime_ns) for f in files))


@functools.cache
def _key(files: tuple[tuple[str, int, int], ...]) -> str:
    """Contents, not names or dates, make the key; size and mtime only re-read an edited file."""
    h = hashlib.sha256()
    for part in (magic_version(), SCRIPT, inspect.getsource(_clean),
                 json.dumps([SIZE_M, C_PER_AREA_FF_UM2, W_TOLERANCE])):
        h.update(part.encode() + b"\0")
    for f, _, _ in files:
        h.update(Path(f).name.encode() + b"\0" + Path(f).read_bytes() + b"\0")
    return h.hexdigest()


def folder(kit) -> Path:
    return cache_dir() / "extract" / kit.name / key(kit)[:16]


# --- the magic run --------------------------------------------------------------------------------

def _run_magic(kit, cells: list[str], out: Path) -> tuple[list[str], float]:
    magicrc, _, layouts = _sources(kit)
    (out / "ext").mkdir(parents=True)
    (out / "cells").mkdir()
    if layouts.is_dir():
        read, load, mag_dir = "", f"{layouts}/$cell.mag -dereference", str(layouts)
    else:  # one GDS holds the library, read once, never written back
        read, load, mag_dir = f"gds readonly true\ngds read {layouts}", "$cell", "/nonexistent"
    script = out / "extract.tcl"
    script.write_text(SCRIPT.format(out=out, read=read, cells=" ".join(cells), load=load, mag_dir=mag_dir))
    t0 = time.time()
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                          cwd=out, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.time() - t0
    (out / "magic.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise HapgemError(f"kit {kit.name}: magic exited {proc.returncode} extracting {layouts} "
                          f"(log {out / 'magic.log'})")
    missing = re.findall(r"^HAPGEM-NO-LAYOUT (\S+)", proc.stdout, re.M)
    return missing, seconds


def _clean(text: str) -> str:
    """ext2spice's netlist as a deck reads it, the same every run: no ` $ ` trailing comments
    (ngspice's inline comment character under some compatibility modes only), no continuation
    lines, and the capacitors in one order. Magic writes them in its hash tables' order, which
    changes from run to run (C0 VPB VGND in one, C0 VGND VPB in the next); the rendered decks inline
    this text, so the result cache needs it fixed."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s+\$.*$", "", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    caps = sorted((*sorted(l.split()[1:3]), l.split()[3]) for l in lines if l[0] in "Cc")
    rest = [l for l in lines if l[0] not in "Cc"]
    caps = [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(caps)]
    return "\n".join(rest[:-1] + caps + rest[-1:]) + "\n"


# --- the check against the schematic ---------------------------------------------------------------

def _devices(text: str, scale: float) -> dict[tuple[str, str], float]:
    """Per model and length, the total W (m) of a subcircuit's devices, m counted in; devices with
    no W (sky130's diodes) by total area (m^2)."""
    total = defaultdict(float)
    for line in text.splitlines()[1:]:
        tok = line.split()
        if not tok or tok[0][0] not in "XxRrDdMm":
            continue
        model = [t for t in tok[1:] if "=" not in t][-1]
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        m = spice_number(params.get("m", "1"))
        if "w" not in params and "area" not in params:
            raise ValueError(f"instance {tok[0]} of {model} has neither W nor area (a hierarchical cell)")
        if "w" not in params:
            total[model, "area"] += spice_number(params["area"]) * scale * scale * m
            continue
        w, l = (spice_number(params[p]) * scale for p in ("w", "l"))
        for v, what in ((w, "W"), (l, "L")):
            if not SIZE_M[0] <= v <= SIZE_M[1]:
                raise ValueError(f"device {tok[0]} {model} {what} = {v:.3g} m, outside "
                                 f"{SIZE_M[0]:g}..{SIZE_M[1]:g} m (units or .option scale wrong)")
        total[model, f"L={l * 1e9:.1f} nm"] += w * m
    return dict(total)


def check_cell(kit, cell: str, text: str, schematic: tuple[tuple[str, ...], str], scale: float) -> dict:
    """The extracted subcircuit against the schematic one (its pins and text); 'problems' is empty
    when it may be used."""
    problems = []
    pins, body = parse_subckts(text)[cell]
    schematic_pins, schematic_text = schematic
    if set(pins) != set(schematic_pins):
        problems.append(f"pins {sorted(pins)} vs schematic {sorted(schematic_pins)}")
    caps = [spice_number(l.split()[3]) for l in body.splitlines()[1:] if l.split() and l[0] in "Cc"]
    total_c = sum(caps)
    area = kit.area(cell)
    c_per_area = total_c * 1e15 / area
    if not caps:
        problems.append("no capacitors extracted")
    elif not C_PER_AREA_FF_UM2[0] <= c_per_area <= C_PER_AREA_FF_UM2[1]:
        problems.append(f"total capacitance {total_c * 1e15:.4g} fF over {area:g} um^2 = {c_per_area:.3g} "
                        f"fF/um^2, outside {C_PER_AREA_FF_UM2[0]:g}..{C_PER_AREA_FF_UM2[1]:g}")
    try:
        got, want = _devices(body, scale), _devices(schematic_text, scale)
        for k in sorted(set(got) | set(want)):
            a, b = got.get(k, 0.0), want.get(k, 0.0)
            if abs(a - b) > W_TOLERANCE * max(a, b):
                problems.append(f"{k[0]} {k[1]}: total {'area' if k[1] == 'area' else 'W'} {a:.4g} vs "
                                f"schematic {b:.4g} (m or m^2)")
    except (ValueError, KeyError, IndexError) as exc:
        problems.append(f"devices: {exc}")
    return {"cell": cell, "pins": list(pins), "capacitors": len(caps), "total_c_fF": total_c * 1e15,
            "c_per_area_fF_um2": c_per_area, "devices": len(_devices_lines(body)), "problems": problems}


def _devices_lines(text: str) -> list[str]:
    return [l for l in text.splitlines()[1:] if l.split() and l[0] in "XxRrDdMm"]


# --- the stage --------------------------------------------------------------------------------------

def extracted_netlist(kit, scale: float) -> Path:
    """The kit's extracted library netlist (checked cells only), made on first use and cached;
    `scale` is the model include's `.option scale` (model_scale)."""
    done = folder(kit)
    netlist = done / f"{kit.library}.spice"
    if netlist.is_file():
        return netlist
    schematic = subckts(kit.schematic)
    cells = sorted(schematic)
    done.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="hapgem-extract-", dir=done.parent) as tmp:
        out = Path(tmp)
        missing, seconds = _run_magic(kit, cells, out)
        checks, kept = [], []
        for cell in cells:
            if cell in missing:
                checks.append({"cell": cell, "problems": ["no layout"]})
                continue
            path = out / "cells" / f"{cell}.spice"
            if not path.is_file():
                checks.append({"cell": cell, "problems": [f"magic wrote no netlist (log {done / 'magic.log'})"]})
                continue
            text = _clean(path.read_text())
            path.write_text(text)
            check = check_cell(kit, cell, text, schematic[cell], scale)
            checks.append(check)
            if not check["problems"]:
                kept.append(text)
        shutil.rmtree(out / "ext")
        header = (f"* {kit.library} extracted by {EXTRACTOR} {magic_version()} from {kit.extract['layouts']}\n"
                  f"* {len(kept)} of {len(cells)} cells checked against {kit.schematic}; "
                  f"sizes in the units of the model include's .option scale={scale:g}\n")
        (out / netlist.name).write_text(header + "".join(kept))
        (out / "check.json").write_text(json.dumps({"seconds": seconds, "scale": scale, "cells": checks},
                                                   indent=1))
        print(f"{kit.name}: extracted {len(cells) - len(missing)} cells with {EXTRACTOR} {magic_version()} "
              f"in {seconds:.1f} s, {len(kept)} pass the check against the schematic", file=sys.stderr)
        try:
            os.rename(out, done)   # another process may have made it meanwhile: theirs stands
        except OSError:
            if not netlist.is_file():
                raise
        else:
            Path(tmp).mkdir()      # for TemporaryDirectory's clean-up
    return netlist


def check_report(kit) -> dict:
    """The check of every cell of the extraction an extracted kit was loaded with (load_kit makes it)."""
    return json.loads((folder(kit) / "check.json").read_text())


def failure(kit, cell: str) -> str | None:
    """Why `cell` is not in the extracted library, if it is not."""
    for c in check_report(kit)["cells"]:
        if c["cell"] == cell and c["problems"]:
            return "; ".join(c["problems"])
    return None
