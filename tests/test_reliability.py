"""Issue 10: damaged inputs and caches, concurrent runs, bad arguments, interrupted and killed runs.

Each test reproduces one defect found by running Hapgem as a new user would; before the fix each
of them failed (a traceback, a wrong value used silently, a crash between two writers, a worker
left running)."""
import json
import re
import multiprocessing
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from hapgem import cli
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty.write import atomic_write
from hapgem.sim import measure, spice

CASES = Path(__file__).parent / "cases"


def _cli(*args, env=None, cwd=None):
    return subprocess.run([sys.executable, "-m", "hapgem", *args], capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})), cwd=cwd)


def _one_line(r) -> str:
    """The run's stderr, which must be exactly one `hapgem: ...` line (no traceback)."""
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("hapgem: "), r.stderr
    return lines[0]


# --- 1. damaged cache entries --------------------------------------------------------------------

def _dc_deck(cache: Path):
    """The sky130 inverter's DC deck (two states, a second of ngspice), cached under `cache`."""
    kit = load_kit("sky130")
    corner = load_corner(kit, "signoff-check")
    sub = kit.subckt(kit.reference_inverter)
    deck = spice.render(kit, corner, sub.cell, "dc_states", "dc_states.sp.j2", title="cache check",
                        subckt_text=sub.text, pins=sub.pins, supplies=kit.supplies(corner),
                        inputs=sub.inputs, outputs=sub.outputs, gmin=measure.LEAKAGE_GMIN,
                        states=[{"id": str(b), "levels": [(sub.inputs[0], 1.8 * b)]} for b in (0, 1)])
    deck.cache_root, deck.work_root = cache / "cache", cache / "decks"
    return deck


def _times_1000(text: str) -> str:
    entry = json.loads(text)
    point = next(iter(entry["points"].values()))
    name = next(iter(point))
    point[name] *= 1000
    return json.dumps(entry)


DAMAGE = {
    "truncated": lambda t: t[: len(t) // 2],
    "empty": lambda t: "",
    "binary": lambda t: "\x00\xff\xfe garbage \x89PNG",
    "wrong shape": lambda t: json.dumps([1, 2, 3]),
    "points of another shape": lambda t: json.dumps(dict(json.loads(t), points={"0": "x"})),
    "one value x1000": _times_1000,
    "the format before checksums": lambda t: json.dumps(json.loads(t)["points"]),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_cache_entry_is_named_discarded_and_recomputed(tmp_path, capfd, damage):
    deck = _dc_deck(tmp_path)
    first = spice.run(deck)
    entry = deck.cache_root / deck.key[:2] / f"{deck.key}.json"
    assert not first.cache_hit and entry.is_file()
    capfd.readouterr()
    entry.write_bytes(DAMAGE[damage](entry.read_text()).encode("latin-1"))
    again = spice.run(deck)
    err = capfd.readouterr().err.strip().splitlines()
    print(f"{damage}: {err}")
    assert len(err) == 1 and str(entry) in err[0] and "discarded, recomputing" in err[0]
    assert not again.cache_hit and again.points == first.points
    # The recomputed entry replaced the damaged one and is served, silently, next time.
    third = spice.run(deck)
    assert third.cache_hit and third.points == first.points
    assert capfd.readouterr().err == ""


def test_cache_entry_of_another_deck_is_refused(tmp_path, capfd):
    deck = _dc_deck(tmp_path)
    spice.run(deck)
    entry = deck.cache_root / deck.key[:2] / f"{deck.key}.json"
    other = json.loads(entry.read_text())
    other["key"] = "0" * 64
    entry.write_text(json.dumps(other))
    capfd.readouterr()
    assert not spice.run(deck).cache_hit
    assert "answers another deck" in capfd.readouterr().err


# --- 2. two runs sharing a cache ------------------------------------------------------------------

def _two_processes(target, args) -> list:
    """Run target(*a, queue) in one forked process per a, at once; what each put on the queue."""
    ctx = multiprocessing.get_context("fork")
    queue = ctx.Queue()
    procs = [ctx.Process(target=target, args=(*a, queue)) for a in args]
    for p in procs:
        p.start()
    results = [queue.get(timeout=300) for _ in procs]
    for p in procs:
        p.join()
    return results


def _hammer(path: str, key: str, n: int, queue) -> None:
    """Write one cache entry n times and read it back between writes; count what went wrong."""
    points = {"0": {"d": 1.5e-11, "pid": float(os.getpid())}}
    failed_writes = bad_reads = 0
    for _ in range(n):
        try:
            spice.store_entry(Path(path), key, points)
        except OSError:
            failed_writes += 1
        try:
            if spice._entry_points(Path(path), key)[0] is None:
                bad_reads += 1
        except FileNotFoundError:
            bad_reads += 1
    queue.put((failed_writes, bad_reads))


def test_two_writers_of_one_cache_entry(tmp_path):
    """Two processes write and read the same entry 2,000 times each: with one shared temporary name
    this gave 82 and 94 failed renames, 5 and 17 unreadable reads."""
    path = tmp_path / "ab" / "entry.json"
    results = _two_processes(_hammer, [(str(path), "k", 2000)] * 2)
    print(f"(failed renames, unreadable reads) per writer: {results}")
    assert results == [(0, 0), (0, 0)]
    assert sorted(p.name for p in path.parent.iterdir()) == ["entry.json"]  # no temporary left


def _rewrite(path: str, text: str, n: int, queue) -> None:
    failed = partial = 0
    for _ in range(n):
        try:
            atomic_write(Path(path), text)
        except OSError:
            failed += 1
        got = Path(path).read_text()
        partial += got not in (A_DECK, B_DECK)
    queue.put((failed, partial))


A_DECK = "* deck A\n" + "R1 a b 1k\n" * 4000
B_DECK = "* deck B\n" + "C1 a b 1f\n" * 4000


def test_two_writers_of_one_deck_file(tmp_path):
    """Decks and logs are written the same way: a reader never sees half a deck."""
    path = tmp_path / "deck.sp"
    atomic_write(path, A_DECK)
    results = _two_processes(_rewrite, [(str(path), t, 1000) for t in (A_DECK, B_DECK)])
    print(f"(failed renames, partial reads) per writer: {results}")
    assert results == [(0, 0), (0, 0)]


# --- 3, 4, 6. damaged Liberty files ----------------------------------------------------------------

SIX = CASES / "six_point.lib"


def _cut_after_first_cell(text: str) -> str:
    """The library cut short right after its first cell's closing brace (its own `}` missing)."""
    second = [m.start() for m in re.finditer(r"^\s*cell\s*\(", text, re.M)][1]
    return text[:second]


DAMAGED_LIBERTY = {
    "empty": lambda t: "",
    "binary": lambda t: "\x00\x89PNG\r\n\x1a\n\xff\xfe" * 40,
    "no cell": lambda t: "library(x){}\n",
    "cut inside the header": lambda t: t[: t.index("cell")][:-40],
    "cut after a cell": _cut_after_first_cell,
}


@pytest.mark.parametrize("damage", DAMAGED_LIBERTY)
def test_estimate_refuses_a_damaged_liberty(tmp_path, damage):
    lib = tmp_path / "damaged.lib"
    lib.write_text(DAMAGED_LIBERTY[damage](SIX.read_text()), errors="surrogateescape")
    r = _cli("estimate", str(lib))
    line = _one_line(r)
    print(f"{damage}: exit {r.returncode}: {line}")
    assert r.returncode == 1 and str(lib) in line and r.stdout == ""


def test_compare_refuses_a_merged_library_cut_after_a_cell(tmp_path, sample):
    _, results = sample
    lib = tmp_path / "cut.lib"
    lib.write_text(_cut_after_first_cell(Path(results["sky130", "merged"]).read_text()))
    r = _cli("compare", str(lib), "--kit", "sky130", "--corner", "signoff-check", "--out", str(tmp_path))
    line = _one_line(r)
    assert r.returncode == 1 and "does not close" in line and str(lib) in line


@pytest.mark.parametrize("damage", ["empty", "binary"])
def test_verify_refuses_a_damaged_liberty(tmp_path, damage):
    lib = tmp_path / "damaged.lib"
    lib.write_text(DAMAGED_LIBERTY[damage](""), errors="surrogateescape")
    r = _cli("verify", str(lib), "--kit", "sky130", "--corner", "signoff-check", "--out", str(tmp_path))
    assert r.returncode == 1 and "malformed Liberty" in _one_line(r)


def test_estimate_of_a_missing_file_is_one_line(tmp_path):
    r = _cli("estimate", str(tmp_path / "nosuch.lib"))
    assert r.returncode == 1 and _one_line(r) == f"hapgem: error: Liberty file {tmp_path / 'nosuch.lib'} is missing"


# --- 5. an output location that cannot be written --------------------------------------------------

CHAR = ["characterize", "--kit", "sky130", "--corner", "signoff-check", "--cells", "sky130_fd_sc_hd__inv_1",
        "--jobs", "2", "--no-cache"]


def test_out_naming_a_file_fails_before_simulating(tmp_path):
    (tmp_path / "afile").write_text("")
    t0 = time.time()
    r = _cli(*CHAR, "--out", str(tmp_path / "afile"), env={"HAPGEM_WORK": str(tmp_path / "decks")})
    assert r.returncode == 1 and _one_line(r).startswith("hapgem: error: --out: cannot write in")
    assert not (tmp_path / "decks").exists(), "a deck was rendered before the output was checked"
    print(f"refused in {time.time() - t0:.1f} s")


def test_read_only_out_folder_fails_before_simulating(tmp_path):
    """A read-only file system (a bind mount in a private mount namespace: root ignores mode bits)."""
    ro = tmp_path / "ro"
    ro.mkdir()
    cmd = " ".join([f"mount --bind {ro} {ro} && mount -o remount,bind,ro {ro} && exec", sys.executable,
                    "-m", "hapgem", *CHAR, "--out", str(ro)])
    r = subprocess.run(["unshare", "-m", "sh", "-c", cmd], capture_output=True, text=True,
                       env=dict(os.environ, HAPGEM_WORK=str(tmp_path / "decks")))
    assert r.returncode == 1 and "Read-only file system" in _one_line(r)
    assert not (tmp_path / "decks").exists(), "a deck was rendered before the output was checked"


# --- 6, 7. bad arguments, Ctrl-C, a killed parent ----------------------------------------------------

def test_jobs_zero_is_one_line(tmp_path):
    r = _cli(*CHAR[:-3], "--jobs", "0", "--out", str(tmp_path))
    assert r.returncode == 1 and _one_line(r) == "hapgem: error: --jobs must be 1 or more, got 0"


# Long enough to be interrupted while ngspice runs: two cells of 24 decks, 2850 points, no cache.
LONG = ["characterize", "--kit", "sky130", "--corner", "signoff-check", "--cells", "sky130_fd_sc_hd__fa_1",
        "sky130_fd_sc_hd__mux2_4", "--jobs", "3", "--no-cache"]


def _start_long_run(tmp_path):
    """The long run in its own session, with SIGINT as a terminal delivers it (a background shell or
    pytest may have set it to ignored, which the child would inherit); returns once ngspice runs."""
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    env = dict(os.environ, TMPDIR=str(scratch), HAPGEM_CACHE=str(tmp_path / "cache"),
               HAPGEM_WORK=str(tmp_path / "decks"))

    def as_from_a_terminal():
        signal.signal(signal.SIGINT, signal.SIG_DFL)
        os.setsid()

    proc = subprocess.Popen([sys.executable, "-m", "hapgem", *LONG, "--out", str(tmp_path / "lib")],
                            env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            preexec_fn=as_from_a_terminal)
    deadline = time.time() + 120
    while not any("ngspice" in l for l in _group(proc.pid)):
        assert proc.poll() is None and time.time() < deadline, "the run ended before ngspice started"
        time.sleep(0.2)
    time.sleep(2)
    return proc, scratch


@pytest.fixture
def long_run(tmp_path):
    """The long run; whatever a failing test leaves of its process group is ended afterwards."""
    proc, scratch = _start_long_run(tmp_path)
    yield proc, scratch
    if _group(proc.pid):
        os.killpg(proc.pid, signal.SIGKILL)


def _group(pgid: int) -> list[str]:
    """Processes still alive (not zombies) in the run's process group."""
    ps = subprocess.run(["ps", "-o", "pid=,stat=,args=", "-g", str(pgid)], capture_output=True, text=True)
    return [l for l in ps.stdout.splitlines() if l.split()[1][0] != "Z"]


def _gone_within(pgid: int, seconds: float) -> float:
    t0 = time.time()
    while _group(pgid):
        assert time.time() - t0 < seconds, f"still running after {seconds} s: {_group(pgid)}"
        time.sleep(0.5)
    return time.time() - t0


def test_ctrl_c_is_one_line_and_leaves_no_scratch_folder(long_run):
    proc, scratch = long_run
    os.killpg(proc.pid, signal.SIGINT)   # what Ctrl-C does: the whole foreground group
    _, err = proc.communicate(timeout=120)
    # Progress lines: the decks, the run's summary, and the extraction's report where its cache is new.
    lines = [l for l in err.splitlines() if not l.startswith(("  decks ", "sky130/", "sky130: extracted "))]
    print(f"exit {proc.returncode}: {lines}")
    assert proc.returncode == 130 and lines == [
        "hapgem: interrupted; the results cached so far are kept, nothing half-written is left"]
    _gone_within(proc.pid, 30)
    assert list(scratch.iterdir()) == []


def test_workers_end_when_their_parent_is_killed(long_run):
    """kill -9 of the command: before, its joblib workers ran on and then sat idle (over 14 min)."""
    proc, scratch = long_run
    assert any("ngspice" in l for l in _group(proc.pid)) and any("loky" in l for l in _group(proc.pid))
    proc.kill()
    proc.wait()
    took = _gone_within(proc.pid, 20)
    print(f"workers, ngspice and joblib's trackers gone {took:.1f} s after the kill")
    assert list(scratch.iterdir()) == []


# --- 8. a sequential cell without a spec --------------------------------------------------------------

@pytest.mark.parametrize("kit, cell, kind", [("sky130", "sky130_fd_sc_hd__dfrtp_1", "ff"),
                                             ("sky130", "sky130_fd_sc_hd__dlxbn_1", "latch"),
                                             ("sg13g2", "sg13g2_dfrbp_1", "ff")])
def test_sequential_cell_without_a_spec_is_one_line(tmp_path, kit, cell, kind):
    """Before: run as a combinational cell, it failed minutes later on an ngspice measurement."""
    r = _cli("characterize", "--kit", kit, "--corner", "signoff-check", "--cells", cell, "--out",
             str(tmp_path / "lib"), env={"HAPGEM_WORK": str(tmp_path / "decks")})
    assert r.returncode == 1 and _one_line(r) == (
        f"hapgem: error: cell {cell} holds state (its {kind} group in the kit's Liberty) and has no spec "
        f"hapgem/cells/specs/{cell}.toml")
    assert not (tmp_path / "decks").exists(), "a deck was rendered before the cell was refused"


def test_every_sub_command_prints_its_help():
    """A `%` in a help string made `hapgem playback --help` a traceback; each sub-command's help must
    print and exit 0."""
    names = sorted(cli.build_parser()._subparsers._group_actions[0].choices)
    assert {"characterize", "compare", "leakage", "power-playback", "playback"} <= set(names)
    for name in names:
        r = _cli(name, "--help")
        assert r.returncode == 0 and "usage:" in r.stdout, f"hapgem {name} --help: {r.stderr[-300:]}"
