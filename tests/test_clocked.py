"""Issue 20: a flop's power, its Liberty's booking of every clock, output and data edge as OpenSTA's
report_power adds them, held against a transistor-level run with a real clock and a random data
stream (hapgem/estimate/clocked.py, `hapgem seq-playback`).

One cell per kit from the sequential CI sample (tests/conftest.py's seq_sample: extracted netlists,
the first point of every grid, which is the point played): sky130 dfxtp_1 with D random changing
while CLK is high and while it is low, and with D toggling 0.066 a cycle; sg13g2 dfrbpq_1 with D
random (RESET_B held inactive). 200 cycles at 5 ns, fixed seeds, the decks in one pool.
- The gate: the prediction (report_power's rules from the Liberty) within BOUND of the supplies'
  energy, each case; and its edges: the Liberty's clock energies (the clock pin's groups and the
  clocked output arc's tables) scaled in memory so that the prediction lands 5.5% high and low
  (must fail) and 4.5% high and low (must pass).
- The prediction against OpenSTA's own report_power of the same case, each column of its Total row
  (internal, switching, leakage, total), within STA_BOUND (measured within 2.8e-7), and every pin's
  activity; OpenSTA fed a case that puts each column just past that bound on each side (must fail)
  and just within (must pass).
- The output check: a play's expected levels moved toward mid-rail by just past SETTLED (the run is
  refused, naming cell, cycle and deck) and just within it (passes); a period whose shortest window
  is just under the settling it needs refused, just over it planned.
- Runs split within ngspice's `alter` limit, and bad input one line each."""
import math
import re
from dataclasses import replace

import pytest

from conftest import JOBS
from test_playback import _scale_energies

from hapgem import HapgemError
from hapgem.cli import main
from hapgem.estimate import activity as act
from hapgem.estimate import clocked as cl

CYCLES, PERIOD_NS, SEED = 200, 5.0, 1
CASES = {
    "sky130-dfxtp_1-high": ("sky130", "sky130_fd_sc_hd__dfxtp_1", dict(kind="random", phase="high")),
    "sky130-dfxtp_1-low": ("sky130", "sky130_fd_sc_hd__dfxtp_1", dict(kind="random", phase="low")),
    "sky130-dfxtp_1-toggle": ("sky130", "sky130_fd_sc_hd__dfxtp_1", dict(kind="toggle", rate=0.066, phase="high")),
    "sg13g2-dfrbpq_1-random": ("sg13g2", "sg13g2_dfrbpq_1", dict(kind="random", phase="high")),
}
# The prediction against OpenSTA's report_power, each column of its Total row (internal, switching,
# leakage, total): measured on these cases within 2.8e-7 relative (OpenSTA works in single precision
# and prints 7 digits). A wrong rule moves a column by far more: a tied pin left to OpenSTA's default
# input activity moves dfrbpq_1's total 0.8%, the cell_leakage_power x (1 - the when states' sum)
# term is 52% of its leakage, a clock gate's GCLK density moves dlclkp_1's total 5.9%.
STA_BOUND = 1e-4


def _lib(seq_sample, kit, cell):
    return seq_sample[kit]["seq"][cell]


@pytest.fixture(scope="module")
def played(seq_sample):
    plays = [cl.plan(_lib(seq_sample, kit, cell), kit, "signoff-check", cell, cycles=CYCLES, period_ns=PERIOD_NS,
                     seed=SEED, jobs=JOBS, **case) for kit, cell, case in CASES.values()]
    return dict(zip(CASES, cl.seq_playbacks(plays, JOBS)))


def test_prediction_within_bound_of_the_transistor_run(played):
    for name, r in played.items():
        print("\n".join(f"{name}: {line}" for line in r.lines()))
        assert r.play.realised.cycles == CYCLES - cl.WARMUP_CYCLES - cl.TAIL_CYCLES
        assert r.sta["internal"] > 0 and r.sta["switching"] > 0 and r.sta["leakage"] > 0
        kinds = r.by_kind()
        assert kinds["clock pin"] > 0 and kinds["output arc"] > 0 and kinds["data pin"] > 0, name
    bad = [f"{name}: {r.line()}" for name, r in played.items() if not r.within()]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("aim, fails", [(cl.BOUND + 0.005, True), (cl.BOUND - 0.005, False)], ids=["past", "within"])
def test_clock_energies_scaled_to_the_gates_edges(played, side, aim, fails):
    """The prediction is linear in the clock energies: with them x0 and x1 it gives the rest and the
    whole, whence the factor that lands it at (1 + side x aim) x spice."""
    for name, r in played.items():
        cp, spice = r.play.cp, r.spice_w
        rest, whole = cl.total(r.play.predict(cl.scale_clock(cp, 0.0))), cl.total(r.play.predict(cp))
        factor = ((1 + side * aim) * spice - rest) / (whole - rest)
        error = r.error(cl.total(r.play.predict(cl.scale_clock(cp, factor))))
        print(f"{name}: clock energies x {factor:.4f}: error {error:+.3%} (aim {side * aim:+.1%})")
        assert abs(error - side * aim) < 1e-4, f"{name}: the plant landed at {error:+.3%}"
        assert act.within(error, cl.BOUND) is not fails, f"{name}: {error:+.2%} {'passed' if fails else 'failed'} the gate"


def test_prediction_is_opensta_report_power(played):
    """Each column of report_power's Total row (internal, switching, leakage, total) and every pin's
    activity as OpenSTA propagated it, against the prediction's."""
    for name, r in played.items():
        print(f"{name}: " + ", ".join(f"{k} {g:+.3e}" for k, g in r.sta_gaps().items()) + f" (bound {STA_BOUND:g})")
        mine = r.play.activities()
        for pin, (density, duty, _) in r.sta_activities.items():
            port = pin.split("/")[-1]
            if port in r.play.cp.inputs + r.play.cp.outputs:
                assert density == pytest.approx(mine[port].density, rel=1e-5), f"{name}: {pin} density"
                assert duty == pytest.approx(mine[port].duty, abs=1e-3), f"{name}: {pin} duty"
    bad = [f"{name} {k}: {g:+.3e}" for name, r in played.items() for k, g in r.sta_gaps().items()
           if abs(g) > STA_BOUND]
    assert not bad, f"prediction off OpenSTA's report_power by more than {STA_BOUND:g}: {bad}"


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _scale_leakage(text: str, factor: float) -> str:
    """Every leakage_power value and cell_leakage_power times factor."""
    scale = lambda m: m.group(1) + f"{float(m.group(2)) * factor:.9g}"
    text = re.sub(rf"(leakage_power\s*\(\s*\)\s*{{[^}}]*?value\s*:\s*)({_NUMBER})", scale, text)
    return re.sub(rf"(cell_leakage_power\s*:\s*)({_NUMBER})", scale, text)


@pytest.mark.parametrize("kind", ["internal", "switching", "leakage"])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("aim, fails", [(1.2 * STA_BOUND, True), (0.8 * STA_BOUND, False)], ids=["past", "within"])
def test_opensta_just_past_the_agreement_bound(played, tmp_path, kind, side, aim, fails):
    """OpenSTA fed a case whose column `kind` lands just off the prediction's: the internal energies
    or the leakage values of a Liberty copy scaled, or the load (switching) set off the played one."""
    name, r = next(iter(played.items()))
    factor = 1 / (1 + side * aim)   # OpenSTA's column times this puts the prediction `side * aim` off it
    p = r.play
    if kind == "switching":
        p, lib = replace(p, load=p.load * factor), p.lib
    else:
        lib = tmp_path / p.lib.name
        scaled = (_scale_energies if kind == "internal" else _scale_leakage)(p.lib.read_text(), factor)
        assert scaled != p.lib.read_text()
        lib.write_text(scaled)
    sta, _ = p.sta(lib)
    gap = r.sta_gaps(sta)[kind]
    print(f"{name}: OpenSTA's {kind} x {factor:.6f}: prediction against it {gap:+.3e} (aim {side * aim:+.3e})")
    assert abs(gap - side * aim) < 0.1 * STA_BOUND, f"the plant landed at {gap:+.3e}"
    assert (abs(gap) > STA_BOUND) is fails


@pytest.mark.parametrize("shift, fails", [(cl.SETTLED + 0.001, True), (cl.SETTLED - 0.001, False)],
                         ids=["past", "within"])
def test_output_check_just_past_settled(seq_sample, shift, fails):
    """A short play of dfxtp_1 whose expected levels are moved toward mid-rail: refused past SETTLED
    with cell, cycle and deck named, accepted within it."""
    kit, cell = "sky130", "sky130_fd_sc_hd__dfxtp_1"
    p = cl.plan(_lib(seq_sample, kit, cell), kit, "signoff-check", cell, cycles=12, jobs=JOBS)
    v = p.setup.vdd
    moved = {k: replace(e, checks=[(o, t, level + shift * v if level < v / 2 else level - shift * v)
                                   for o, t, level in e.checks]) for k, e in p.events.items()}
    sub = p.setup.kit.subckt(cell)
    d = cl.deck(p.setup, sub, p.cp, p.timing, p.runs, moved, p.stream, p.data, p.held, p.load)
    planted = replace(p, events=moved, deck=d)
    if fails:
        with pytest.raises(HapgemError, match=rf"cell {cell}, .* of cycle \d+ .*deck "):
            cl.seq_playbacks([planted], JOBS)
    else:
        (r,) = cl.seq_playbacks([planted], JOBS)
        print(r.line())


def test_period_just_short_of_the_settling_refused(seq_sample):
    kit, cell = "sky130", "sky130_fd_sc_hd__dfxtp_1"
    p = cl.plan(_lib(seq_sample, kit, cell), kit, "signoff-check", cell, cycles=12, jobs=JOBS)
    need = cl.settle_need(p.setup, p.cp, p.slew, p.load)
    # Equal ramps: the shortest window of phase high is a quarter period.
    assert p.timing.ramp_rise == pytest.approx(p.timing.ramp_fall)
    with pytest.raises(HapgemError, match="too short"):
        cl.timing(p.setup, p.cp, 4 * need * 0.99, "high", p.slew, p.load)
    tm = cl.timing(p.setup, p.cp, 4 * need * 1.01, "high", p.slew, p.load)
    print(f"need {need * 1e9:.4f} ns a window; windows at 1.01x: {tm.windows}")


def test_runs_split_within_alters_limit():
    for n in (12, 200, 201, 450, 1000):
        plays = cl.runs(n)
        measured = [g for r in plays for g in r.measured]
        assert measured == list(range(cl.WARMUP_CYCLES, n - cl.TAIL_CYCLES)), n
        assert all(r.cycles <= cl.RUN_CYCLES_MAX for r in plays), n
        edges = cl.WARMUP_CYCLES + cl.TAIL_CYCLES
        assert len(plays) == math.ceil((n - edges) / (cl.RUN_CYCLES_MAX - edges)), n
    # The densest stream, a toggle every cycle, over the longest run fits ngspice's alter.
    st = cl.stream("toggle", cl.RUN_CYCLES_MAX, 1.0, SEED)
    tm = cl.Timing(5e-9, 1e-11, 1e-11, 1.25e-9, ())
    (r,) = cl.runs(cl.RUN_CYCLES_MAX)
    assert len(cl.data_pwl(tm, r, st, 1.8).split()) <= act.ALTER_VALUES_MAX


def test_bad_input_is_one_line(sample, seq_sample, capsys):
    lib = str(_lib(seq_sample, "sky130", "sky130_fd_sc_hd__dfxtp_1"))
    _, results = sample
    comb = str(results["sky130", "merged"])
    flop = ["--cell", "sky130_fd_sc_hd__dfxtp_1"]
    cases = {"unknown cell": ([lib, "--cell", "sky130_fd_sc_hd__dfxtp_2"], "no cell"),
             "a combinational cell": ([comb, "--cell", "sky130_fd_sc_hd__inv_1"], "takes flip-flops, latches"),
             "rate above 1": ([lib, *flop, "--stream", "toggle", "--rate", "1.5"], "--rate must lie in"),
             "rate 0": ([lib, *flop, "--rate", "0"], "--rate must lie in"),
             "too few cycles": ([lib, *flop, "--cycles", "11"], "--cycles 11: at least 12"),
             "the clock as data": ([lib, *flop, "--data", "CLK"], "is not a data"),
             "a period too short": ([lib, *flop, "--period", "0.4"], "too short")}
    for what, (args, says) in cases.items():
        assert main(["seq-playback", args[0], "--kit", "sky130", "--corner", "signoff-check", *args[1:]]) == 1, what
        err = capsys.readouterr().err.strip()
        print(f"{what}: {err}")
        assert err.startswith("hapgem: error:") and "\n" not in err and says in err, f"{what}: {err}"
