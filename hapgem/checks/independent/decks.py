"""The independent check's decks: its own jinja2 templates (hapgem/checks/templates/independent/), its
own stimulus (linear PWL ramps, 0 to 100% of the supply) and its own reading of ngspice's output.

One deck is one ngspice process (hapgem.sim.spice.batch: the kit's .spiceinit, one thread), never
cached: every call simulates. The rendered deck, its log and its waveform file are kept under the
run folder (`--work`, default build/independent/), so a disagreement can be re-run by hand.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from hapgem import HapgemError
from hapgem.kit.kit import Corner, Kit
from hapgem.sim import spice

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).resolve().parent.parent / "templates" / "independent"),
    trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True, undefined=jinja2.StrictUndefined)

# `.meas` prints "name = value ..." on success and "... failed!" on failure; the control block's
# `echo` lines start with RES.
_MEAS = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
_FAILED = re.compile(r"^\s*\.?meas\S*\s+tran\s+(\S+).*failed!", re.I)
_RES = re.compile(r"^RES (\S+)(.*)$")
_COMPLAINT = re.compile(r"\berror\b|timestep too small|singular matrix|no convergence", re.I)
# ngspice prints an error for a `.meas` that failed; those are read as failed measurements instead.
_MEAS_ERROR = re.compile(r"^Error: measure\s", re.I)


def edge(level: int) -> str:
    """Liberty's word for an edge to `level`."""
    return "rise" if level else "fall"


def threshold(conv, kind: str, level: int) -> float:
    """A threshold of the library's header as a share of the supply: kind 'input', 'output',
    'slew_lower' or 'slew_upper', for an edge to `level`."""
    return getattr(conv, f"{kind}_threshold_pct_{edge(level)}") / 100


def fs(t: float) -> str:
    """A PWL time in whole femtoseconds: every breakpoint of a deck on one grid, so that two that
    should coincide do (two computed a few 1e-24 s apart stopped a transient: "timestep too small")."""
    return f"{round(t * 1e15)}f"


def ramp_time(index: float, derate: float, lower_pct: float, upper_pct: float) -> float:
    """The full 0-100% ramp whose lower-to-upper threshold time is the index value times
    slew_derate_from_library (a linear ramp crosses the thresholds' share of the swing)."""
    return index * derate / ((upper_pct - lower_pct) / 100.0)


@dataclass
class Timeline:
    """Input vectors in time: every pin's level as a linear PWL source. A step changes some pins;
    they ramp together from the step's start over its ramp time, and the step lasts `hold` after it."""
    vdd: float
    levels: dict                                     # pin -> level (0/1) now
    t: float = 0.0                                   # the next step's start
    points: dict = field(default_factory=dict)       # pin -> [(time, volts)]

    def __post_init__(self):
        self.points = {p: [(0.0, self.vdd * v)] for p, v in self.levels.items()}

    def step(self, vector: dict, ramp: float, hold: float) -> float:
        """Apply `vector` now (its changed pins ramp over `ramp`); return the step's start."""
        start = self.t
        for pin, level in vector.items():
            if level != self.levels[pin]:
                self.points[pin] += [(start, self.vdd * self.levels[pin]), (start + ramp, self.vdd * level)]
                self.levels[pin] = level
        self.t = start + ramp + hold
        return start

    def pwl(self, pin: str) -> str:
        """The pin's PWL point list, one pair a line (ngspice continuation lines)."""
        return "\n".join(f"+ {fs(t)} {v:.6g}" for t, v in self.points[pin])


# A preconditioning (x the slew scale): the DC starting point held LEAD, each later vector PREP_HOLD,
# the last SETTLE, after which what is measured starts. What follows depends on how long the cell has
# had to settle since its last edge (a flop's master, loaded by that edge): sky130 dfxtp_1
# hold_rising rise_constraint at signoff -10.0 / -30.1 / -31.7 / -31.7 ps, and its de-embedded
# Q-falling fall_power 0.02140 pJ at 0.5 ns against 0.02083 / 0.02085 at 1.2 / 2.4 ns, with the last
# vector held 0.3 / 0.6 / 1.2 / 2.4 ns; at sensor-sleep (x 8.70) the hold is +187 / -112 / -151 /
# -151 / -151 ps at 0.4 / 0.5 / 0.6 / 1.2 / 2.4 ns.
LEAD = 0.1e-9
PREP_HOLD = 0.3e-9
SETTLE = 1.2e-9


def prepared(vdd: float, prep: list[dict], lead: float, ramp: float, hold: float, settle: float) -> Timeline:
    """The timeline of a preconditioning: the first vector is the DC point, held `lead`; each later
    one ramps over `ramp` and is held `hold`, the last one `settle` (what is measured next depends on
    how long the cell has had to settle since its last edge)."""
    line = Timeline(vdd, dict(prep[0]))
    line.t = lead if len(prep) > 1 else settle
    for k, vector in enumerate(prep[1:], 2):
        line.step(vector, ramp, settle if k == len(prep) else hold)
    return line


@dataclass
class Deck:
    """One rendered deck and where it is kept."""
    kit: Kit
    corner: Corner
    cell: str
    name: str            # what it measures, unique within the cell (file name)
    text: str
    path: Path
    data: Path | None = None   # the waveform file its control block writes (wrdata)

    @property
    def where(self) -> str:
        return f"cell {self.cell}, {self.name}, {self.kit.name}/{self.corner.name}, deck {self.path}"


def safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.=-]+", "_", name)


def render(kit: Kit, corner: Corner, cell: str, name: str, template: str, work: Path, **values) -> Deck:
    folder = Path(work) / kit.name / corner.name / cell
    path = folder / f"{safe(name)}.sp"
    data = path.with_suffix(".dat")
    text = TEMPLATES.get_template(template).render(
        template=template, kit=kit.name, corner=corner.name, cell=cell, model_line=kit.model_line(corner),
        temperature=corner.temperature, data=str(data), **values)
    return Deck(kit, corner, cell, name, text, path, data if "wrdata" in text else None)


@dataclass
class Result:
    meas: dict                  # .meas name -> value (SI)
    failed: set                 # .meas names that failed
    res: dict                   # RES tag -> {name: value}
    log: str
    seconds: float
    cpu: float


def run(deck: Deck) -> Result:
    """Run the deck in one ngspice process, always (no cache); an ngspice failure is an error naming
    the cell, what the deck measures and the deck."""
    deck.path.parent.mkdir(parents=True, exist_ok=True)
    deck.path.write_text(deck.text)
    if deck.data is not None:
        deck.data.unlink(missing_ok=True)
    proc, seconds, cpu = spice.batch(deck.text, deck.kit)
    log = proc.stdout + proc.stderr
    deck.path.with_suffix(".log").write_text(log)
    meas, failed, res = {}, set(), {}
    for line in proc.stdout.splitlines():
        m = _FAILED.match(line)
        if m:
            failed.add(m.group(1).lower())
            continue
        m = _RES.match(line.strip())
        if m:
            res[m.group(1)] = {k.lower(): float(v) for k, _, v in
                               (item.partition("=") for item in m.group(2).split()) if _number(v)}
            continue
        m = _MEAS.match(line)
        if m:
            meas.setdefault(m.group(1).lower(), float(m.group(2)))
    problems = [l.strip() for l in log.splitlines() if _COMPLAINT.search(l) and not _MEAS_ERROR.match(l.strip())
                and "failed!" not in l]
    if proc.returncode != 0 or problems:
        raise HapgemError(f"ngspice failed: {problems[0] if problems else f'exit {proc.returncode}'} ({deck.where})")
    if deck.data is not None and not deck.data.is_file():
        raise HapgemError(f"ngspice wrote no waveform file {deck.data} ({deck.where})")
    return Result(meas, failed, res, log, seconds, cpu)


def _number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def waveforms(deck: Deck) -> dict[str, np.ndarray]:
    """The deck's wrdata file as {vector name (lower case): samples}, time included."""
    with open(deck.data) as f:
        names = [n.lower() for n in f.readline().split()]
        rows = np.loadtxt(f, ndmin=2)
    if rows.shape[0] < 3 or rows.shape[1] != len(names):
        raise HapgemError(f"waveform file {deck.data} holds {rows.shape} values for {len(names)} vectors "
                          f"({deck.where})")
    return {n: rows[:, k] for k, n in enumerate(names)}
