"""Rendering SPICE decks from their jinja2 templates and running them in ngspice, with a result cache.

One ngspice batch process per deck; a deck holds many points in its .control block, so the models
load once per deck. Results are cached under a hash of the rendered deck, the contents of every model
file it reads, the kit's .spiceinit and the ngspice version: a re-run with nothing changed is served
from the cache, and changing a model file invalidates exactly the results that read it.
"""
from __future__ import annotations

import ctypes
import hashlib
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import jinja2
from joblib import Parallel

from hapgem import HapgemError, cache_dir, tool_version
from hapgem.kit.kit import Corner, Kit
from hapgem.liberty.write import atomic_write

DECKS = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).resolve().parent / "decks"), trim_blocks=True, lstrip_blocks=True,
    keep_trailing_newline=True, undefined=jinja2.StrictUndefined)

_RES = re.compile(r"^RES (\S+)(.*)$")
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def work_dir() -> Path:
    return Path(os.environ.get("HAPGEM_WORK", Path.cwd() / "build" / "decks"))


def ngspice_version() -> str:
    return tool_version("ngspice", "-v")


@dataclass
class Deck:
    """A rendered deck, what it is for (cell, arc, operating condition), and its result."""
    kit: Kit
    corner: Corner
    cell: str
    arc: str          # e.g. 'dc_states', 'A1__A2_0_B1_0', 'hidden:B1__A1_1_A2_1'
    template: str
    text: str
    point_ids: tuple[str, ...]
    # What it was rendered from, so that it can be rendered again over a part of its points.
    values: dict = field(default_factory=dict, repr=False)
    # How its points split into parts that run on their own (default: contiguous runs); a deck
    # whose points depend on earlier ones (the bisection's neighbour start) says how.
    split_points: Callable | None = field(default=None, repr=False)
    # Resolved when rendered (in the parent process): pool workers may not see later env changes.
    cache_root: Path = field(default_factory=lambda: cache_dir())
    work_root: Path = field(default_factory=lambda: work_dir())

    @property
    def n_points(self) -> int:
        return len(self.point_ids)

    @property
    def key(self) -> str:
        h = hashlib.sha256()
        for part in (self.text, self.kit.models_digest(self.corner), ngspice_version(),
                     self.kit.spiceinit.read_text() if self.kit.spiceinit else ""):
            h.update(part.encode())
            h.update(b"\0")
        return h.hexdigest()

    @property
    def path(self) -> Path:
        """Where the deck is kept for reading and re-running by hand (git-ignored)."""
        safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", self.arc)
        return self.work_root / self.kit.name / self.corner.name / self.cell / f"{safe}.sp"


def render(kit: Kit, corner: Corner, cell: str, arc: str, template: str, **values) -> Deck:
    text = DECKS.get_template(template).render(
        template=template, kit=kit.name, corner=corner.name, model_line=kit.model_line(corner),
        temperature=corner.temperature, cell=cell, **values)
    ids = tuple(str(p["id"]) for p in values.get("points", values.get("states", [])))
    return Deck(kit, corner, cell, arc, template, text, ids, values)


# --- what a deck costs, and decks in parts -------------------------------------------------------
# A transient's time step is held at its tmax nearly everywhere (the caps of measure.Setup.tmax bind:
# with trtol 1, 2 or 7 the accepted steps did not change), so its cost is close to the number of steps,
# tstop / tmax, times the cost of one step, which grows with the number of devices. A bisection point
# runs several trials, each shorter than its tstop (reports/bisection_speed.md): the kit's [speed]
# bisection_trials is their cost in whole transients, fitted by make bench with the step cost.
_DEVICE = re.compile(r"^\s*[MmXx]", re.M)


def devices(deck: Deck) -> int:
    """Transistors (M or X lines) of the deck's cell."""
    return max(1, len(_DEVICE.findall(deck.values.get("subckt_text", ""))))


def device_steps(deck: Deck) -> float:
    """The deck's transient work: time steps (tstop / tmax of every point, times the trials of a
    bisection point) times the cell's devices."""
    trials = deck.kit.speed["bisection_trials"] if deck.template == "seq_bisect.sp.j2" else 1.0
    steps = sum(p["tstop"] / p["tmax"] for p in deck.values.get("points", ()) if "tmax" in p) * trials
    return steps * devices(deck)


def estimated_seconds(deck: Deck) -> float:
    """ngspice CPU seconds the deck is expected to take: the kit's model load and its device steps
    at the kit's measured cost (the kit's [speed]: model_load_s, step_s_per_device; make bench fits
    them). Only orders and sizes the pool's work."""
    speed = deck.kit.speed
    return speed["model_load_s"] + device_steps(deck) * speed["step_s_per_device"]


def parts_for(deck: Deck, seconds: float) -> list[Deck]:
    """The deck in as few parts as keep each part's expected time within `seconds` (its model load
    included); a deck that cannot split (one point, the DC states) stays whole."""
    load = deck.kit.speed["model_load_s"]
    work = estimated_seconds(deck) - load
    n = max(1, math.ceil(work / max(seconds - load, 1e-9)))
    return parts(deck, n)


def contiguous(points: list, n: int) -> list[list]:
    """Points in n runs of (nearly) equal length, in their order."""
    n = max(1, min(n, len(points)))
    bounds = [round(k * len(points) / n) for k in range(n + 1)]
    return [points[a:b] for a, b in zip(bounds, bounds[1:])]


def parts(deck: Deck, n: int) -> list[Deck]:
    """The deck as n decks over parts of its points (each its own ngspice process and cache entry);
    itself where it cannot or need not split. Run them with run() and join with joined()."""
    if n <= 1 or "points" not in deck.values or deck.n_points < 2:
        return [deck]
    groups = (deck.split_points or contiguous)(deck.values["points"], n)
    if len(groups) == 1:
        return [deck]
    return [replace(render(deck.kit, deck.corner, deck.cell, f"{deck.arc}#{k}", deck.template,
                           **{**deck.values, "points": g}),
                    split_points=deck.split_points, cache_root=deck.cache_root, work_root=deck.work_root)
            for k, g in enumerate(groups)]


def joined(deck: Deck, runs: list["Run"]) -> "Run":
    """One Run of a deck from the runs of its parts: every point's measurements, hit only if every
    part was a hit, the parts' wall and CPU times summed."""
    points = {}
    for r in runs:
        points.update(r.points)
    return Run(deck, points, all(r.cache_hit for r in runs), sum(r.seconds for r in runs),
               sum(r.cpu for r in runs), parts=len(runs), part_seconds=tuple(r.seconds for r in runs))


@dataclass
class Run:
    deck: Deck
    points: dict[str, dict[str, float]]   # point id -> {measurement name: value (SI units)}
    cache_hit: bool
    seconds: float        # ngspice wall time (0 when cached)
    cpu: float = 0.0      # ngspice CPU time (user + system)
    parts: int = 1        # ngspice processes (decks) it ran as
    part_seconds: tuple = ()   # each part's wall time


def batch(text: str, kit: Kit) -> tuple[subprocess.CompletedProcess, float, float]:
    """Run deck text in one ngspice batch process with the kit's .spiceinit and environment, in a
    scratch folder: (the process, wall s, CPU s). No check, no cache: run() adds those."""
    # Under the command's own scratch folder when there is one (hapgem.cli removes it on every exit;
    # a worker reused after an in-process cli.main() returned still names the removed one).
    scratch = os.environ.get("HAPGEM_TMP")
    scratch = scratch if scratch and os.path.isdir(scratch) else None
    with tempfile.TemporaryDirectory(prefix="hapgem-", dir=scratch) as tmp:
        (Path(tmp) / "deck.sp").write_text(text)
        # One OpenMP thread per ngspice: the pool runs one process per core.
        init = kit.spiceinit.read_text() if kit.spiceinit else ""
        (Path(tmp) / ".spiceinit").write_text(init + "\nset num_threads=1\n")
        env = dict(os.environ, OMP_NUM_THREADS="1", **kit.env)
        t0, r0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, env=env,
                              capture_output=True, text=True, preexec_fn=_killed_with_parent)
        elapsed = time.time() - t0
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return proc, elapsed, (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)


def run(deck: Deck, use_cache: bool = True) -> Run:
    """Run a deck, or fetch its cached result.

    A failed run, a missing measurement or a point that is not a number is an error naming the
    cell, arc, point and deck path; nothing is defaulted.
    """
    key = deck.key
    cached = deck.cache_root / key[:2] / f"{key}.json"
    if use_cache:
        points = load_entry(cached, key)
        if points is not None:
            return Run(deck, points, True, 0.0)
    atomic_write(deck.path, deck.text)
    proc, elapsed, cpu = batch(deck.text, deck.kit)
    log = proc.stdout + proc.stderr
    atomic_write(deck.path.with_suffix(".log"), log)
    where = f"cell {deck.cell}, arc {deck.arc}, {deck.kit.name}/{deck.corner.name}, deck {deck.path}"
    results, failed = {}, {}
    for line in proc.stdout.splitlines():
        m = _RES.match(line.strip())
        if not m:
            continue
        values = {}
        for item in m.group(2).split():
            name, _, value = item.partition("=")
            if _NUM.match(value):
                values[name.lower()] = float(value)
            else:
                failed.setdefault(m.group(1), name)
        results[m.group(1)] = values
    # Name the first point that did not give every measurement.
    bad = next((p for p in deck.point_ids if p not in results or p in failed), None)
    problems = [l.strip() for l in log.splitlines()
                if re.search(r"\berror\b|timestep too small|singular matrix|no convergence", l, re.I)]
    if proc.returncode != 0 or problems or bad is not None:
        what = problems[0] if problems else f"ngspice exit {proc.returncode}"
        if bad in failed:
            what = f"measurement {failed[bad]} failed; first ngspice complaint: {what}"
        raise HapgemError(f"ngspice failed at point {bad}: {what} ({where})")
    store_entry(cached, key, results)
    return Run(deck, results, False, elapsed, cpu)


# --- a run whose parent is gone -------------------------------------------------------------------
# A command killed outright (kill -9, an out-of-memory kill, a closed terminal) cannot stop its pool:
# joblib's workers would finish the decks they hold and then wait for work for good (an idle worker
# times out only by taking a lock its dead parent may hold). So ngspice dies with the process that
# started it (Linux PR_SET_PDEATHSIG, set between fork and exec), and every pool worker, from its
# start, watches its parent and ends, removing the command's scratch folder, once it is gone.

PR_SET_PDEATHSIG = 1
PARENT_POLL_S = 1.0
_PRCTL = ctypes.CDLL(None).prctl   # looked up here: between fork and exec only the call itself runs


def _killed_with_parent() -> None:
    _PRCTL(PR_SET_PDEATHSIG, signal.SIGKILL)


def _end_with_parent() -> None:
    """The pool's worker initializer."""
    parent = os.getppid()

    def watch():
        while os.getppid() == parent:
            time.sleep(PARENT_POLL_S)
        scratch = os.environ.get("HAPGEM_TMP")
        if scratch:
            shutil.rmtree(scratch, ignore_errors=True)
        os._exit(1)   # its ngspice, if any, gets SIGKILL from the kernel

    threading.Thread(target=watch, name="hapgem-parent-watch", daemon=True).start()


def pool(n_jobs: int, **kwargs) -> Parallel:
    """The one joblib pool of Hapgem: every call passes the same initializer, so joblib keeps reusing
    one set of workers (another initializer would make it start a new set)."""
    return Parallel(n_jobs=n_jobs, initializer=_end_with_parent, **kwargs)


# --- the cache entry ----------------------------------------------------------------------------------
# {"key": the deck key it answers, "sha256": digest of the points as stored, "points": {...}}.
# A damaged entry (cut short, empty, binary, another shape, a number changed by hand or by a disk)
# must never reach a Liberty table: it fails the check, is named in one line, removed, and recomputed.

def _points_digest(points) -> str:
    return hashlib.sha256(json.dumps(points, sort_keys=True).encode()).hexdigest()


def store_entry(path: Path, key: str, points: dict) -> None:
    atomic_write(path, json.dumps({"key": key, "sha256": _points_digest(points), "points": points}))


def _entry_points(path: Path, key: str):
    """The entry's points, or the reason it fails the check."""
    try:
        entry = json.loads(path.read_bytes())
    except (UnicodeDecodeError, ValueError) as exc:
        return None, f"not JSON ({type(exc).__name__})"
    if not isinstance(entry, dict) or set(entry) != {"key", "sha256", "points"}:
        if isinstance(entry, dict) and entry and all(isinstance(v, dict) for v in entry.values()):
            return None, "an entry of the format before checksums, which cannot be checked"
        return None, "not a cache entry (no key, sha256 and points)"
    if entry["key"] != key:
        return None, "answers another deck"
    points = entry["points"]
    if not (isinstance(points, dict) and all(
            isinstance(v, dict) and all(isinstance(x, (int, float)) and not isinstance(x, bool)
                                        for x in v.values()) for v in points.values())):
        return None, "points of the wrong shape"
    if _points_digest(points) != entry["sha256"]:
        return None, "checksum mismatch"
    return points, None


def load_entry(path: Path, key: str):
    """The cached points for `key`, or None (no entry, or one that failed its check and was removed)."""
    try:
        points, why = _entry_points(path, key)
    except FileNotFoundError:
        return None
    if why is not None:
        print(f"hapgem: cache entry {path} failed its check ({why}); discarded, recomputing",
              file=sys.stderr, flush=True)
        path.unlink(missing_ok=True)
    return points

