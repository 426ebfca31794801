"""`hapgem design` (issues 14 and 20): one design mapped onto the kit's library, timed and powered by
OpenSTA with the kit's library and with ours, and (`--spice N`) played at transistor level in ngspice.

CI runs it on tests/cases/design_tiny.v (two flops and the logic between them) on sky130 and sg13g2 at
signoff-check: our library is the combinational CI sample's per-cell files (tests/conftest.py) where
the sample is in the kit's own netlist view (sky130), plus what the mapping uses beyond them,
characterised by the command itself in that view (sky130: the flop, the XOR; sg13g2: the flop, the
XOR, the NAND, schematic). Issue 14's timing target: worst arrival within 10% of the kit's library.
Issue 20's power target: OpenSTA on our library within 10% of the transistor-level run of the same
netlist (met on design_tiny today: sky130 +1.23%, sg13g2 -9.87%; GAPS.md `design-total-power` holds
the designs not yet measured); the kit's library's figure is reported beside, never the pass mark (the
kits' libraries are no reference for clock energy). The transistor-level run is itself checked: every register and output
level against a logic simulation (planted faults must fail it), and, with the clock stopped and no
input moving, its power against the sum of our Liberty's leakage states of every instance."""
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from hapgem import HapgemError
from hapgem.checks import flows
from hapgem.estimate import design_check, design_spice
from hapgem.estimate import playback as pb
from hapgem.kit.kit import load_corner, load_kit
from conftest import JOBS, VIEW

CASES = Path(__file__).parent / "cases"
LINE = re.compile(r"^(total_power|worst_arrival) kit=(\S+) ours=(\S+) error=([-+]\d+\.\d+)%$", re.M)
SPICE_LINE = re.compile(r"^total_power spice=(\S+) ours=(\S+) kit=(\S+) error=([-+]\d+\.\d+)%$", re.M)
FLOP = {"sky130": "sky130_fd_sc_hd__dfxtp_1", "sg13g2": "sg13g2_dfrbpq_1"}
# Cycles played in CI: 100 at 10 ns (2 warm-up, 98 measured), the seed fixed. The decks' ngspice time on
# this machine (8 cores shared with other runs): sky130 46 s, sg13g2 76 s. What the module costs is the
# characterisation the command does: sky130 dfxtp_1 + xor2_1 about 11 min, sg13g2 dfrbpq_1 + xor2_1
# 21.5 min (+ nand2_1), on 2 cores of a loaded machine (2026-12-17).
SPICE_CYCLES = 100
SEED = 1
# The transistor-level run with the clock stopped and no input moving against the sum of our Liberty's
# leakage_power state of every instance (each held within 2% of an independent DC run by
# tests/test_leakage.py): measured -0.02% (sky130, VPB 96% of it) and -0.01% (sg13g2).
LEAKAGE_BOUND = 0.01


@pytest.fixture(scope="module")
def tiny(request, sample, tmp_path_factory):
    """design_tiny on one kit (request.param) with --spice: the CI sample's gates linked into a fresh
    lib-dir where the sample is in the kit's own netlist view (sky130; the command characterises in
    that view, and one library merges files of one header only), the rest characterised by the command."""
    kit = request.param
    out, _ = sample
    lib_dir = tmp_path_factory.mktemp(f"design_lib_{kit}")
    folder = lib_dir / kit / "signoff-check"
    folder.mkdir(parents=True)
    if load_kit(kit).view == VIEW:
        for f in (out / kit / "signoff-check").glob("*.lib"):
            (folder / f.name).symlink_to(f)
    work = tmp_path_factory.mktemp(f"design_work_{kit}")
    shipped = load_corner(load_kit(kit, view="schematic"), "signoff-check").shipped   # by the kit's own name
    r = subprocess.run([sys.executable, "-m", "hapgem", "design", str(CASES / "design_tiny.v"), "--top", "design_tiny",
                        "--kit", kit, "--corner", shipped, "--lib-dir", str(lib_dir), "--workdir", str(work),
                        "--jobs", str(JOBS), "--report", str(work / "designs.md"), "--spice", str(SPICE_CYCLES),
                        "--seed", str(SEED)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    return kit, r, lib_dir, work


def _folder(work: Path, kit: str) -> Path:
    return work / f"design_tiny_{kit}_signoff-check"


@pytest.fixture(scope="module")
def played(tiny):
    """The same play in this process (the ngspice results from the cache the command filled):
    (kit, DesignSpice, our merged library, cell -> our per-cell file)."""
    kit, _, _, work = tiny
    folder = _folder(work, kit)
    libs = {p.stem: p for p in (folder / "ours").glob("*.lib")}
    ours = folder / "ours.lib"
    return kit, design_spice.design_spice(folder / "design_tiny.v", "design_tiny", kit, "signoff-check", libs, ours,
                                          SPICE_CYCLES, SEED, 0.1, 10.0, "clk", folder / "again", JOBS), ours, libs


BOTH = pytest.mark.parametrize("tiny", ["sky130", "sg13g2"], indirect=True)


@BOTH
def test_design_prints_the_two_lines_and_the_table(tiny):
    kit, r, lib_dir, work = tiny
    print(r.stdout)
    found = {m.group(1): m for m in LINE.finditer(r.stdout)}
    assert set(found) == {"total_power", "worst_arrival"}
    for m in found.values():
        theirs, ours, err = float(m.group(2)), float(m.group(3)), float(m.group(4))
        assert theirs > 0 and ours > 0
        assert err == pytest.approx(100 * (ours - theirs) / theirs, abs=0.01)
    # The cells the mapping needed beyond the sample were characterised into the lib-dir.
    made = {p.stem for p in (lib_dir / kit / "signoff-check").glob("*.lib") if not p.is_symlink()}
    assert FLOP[kit] in made
    table = (work / "designs.md").read_text()
    assert f"| {FLOP[kit]} | 2 |" in table


@BOTH
def test_design_kit_side_is_report_power_of_the_same_netlist(tiny):
    """The kit's figures are OpenSTA's on the shipped library, the per-instance rows add up to the total."""
    kit_name, _, _, work = tiny
    kit = load_kit(kit_name, view="schematic")
    run = flows.design_sta([kit.shipped_liberty(load_corner(kit, "signoff-check"))],
                           _folder(work, kit_name) / "design_tiny.v", "design_tiny", "clk", 10.0, 0.1)
    assert sum(v[3] for v in run["instances"].values()) == pytest.approx(run["power"]["total"], rel=1e-4)
    assert len(run["instances"]) == 4


@BOTH
def test_design_worst_arrival_within_ten_percent_of_the_kit(tiny):
    _, r, _, _ = tiny
    m = {m.group(1): m for m in LINE.finditer(r.stdout)}["worst_arrival"]
    print(m.group(0))
    assert abs(float(m.group(4))) <= 10.0


def test_design_needs_a_shipped_corner(tmp_path):
    with pytest.raises(HapgemError, match="sensor-sleep is not a shipped corner"):
        design_check.check_design([CASES / "design_tiny.v"], "design_tiny", "sky130", "sensor-sleep", tmp_path, tmp_path)


# --- --spice: the transistor-level run against OpenSTA (issue 20) -------------------------------------------

def _spice_line(r):
    (m,) = SPICE_LINE.finditer(r.stdout)
    return m, float(m.group(1)), float(m.group(2)), float(m.group(3)), float(m.group(4))


@BOTH
def test_spice_line_is_printed_and_consistent(tiny):
    kit, r, _, work = tiny
    m, spice_w, ours, theirs, err = _spice_line(r)
    print(m.group(0))
    assert spice_w > 0 and ours > 0 and theirs > 0
    assert err == pytest.approx(100 * (ours - spice_w) / spice_w, abs=0.01)
    # The report's section holds the same three numbers.
    section = (work / "designs.md").read_text().split("Transistor-level playback")[1]
    for value in (spice_w, ours, theirs):
        assert f"{value:.4g}" in section
    assert f"{err:+.2f}%" in section


@BOTH
def test_spice_ours_within_ten_percent_of_the_transistor_level_run(tiny):
    """Issue 20's gate: OpenSTA on our library within 10% of ngspice on the same netlist; the kit's
    library's figure is printed beside, never the mark."""
    _, r, _, _ = tiny
    m, spice_w, ours, _, err = _spice_line(r)
    print(m.group(0), f"(bound {design_spice.BOUND:.0%})")
    assert design_spice.within(ours, spice_w)


@pytest.mark.parametrize("bound", [design_spice.BOUND, LEAKAGE_BOUND])
def test_spice_gates_fail_just_past_their_limits(bound):
    """The deciding function with numbers: just past the bound on either side fails, just within passes."""
    spice_w = 9.6e-6
    assert not design_spice.within(spice_w * (1 + 1.05 * bound), spice_w, bound)
    assert not design_spice.within(spice_w * (1 - 1.05 * bound), spice_w, bound)
    assert design_spice.within(spice_w * (1 + 0.95 * bound), spice_w, bound)
    assert design_spice.within(spice_w * (1 - 0.95 * bound), spice_w, bound)
    # The 10% gate at the numbers of issue 20: 10.5% above and below fail, 9.5% passes.
    if bound == design_spice.BOUND:
        assert not design_spice.within(1.105 * spice_w, spice_w) and not design_spice.within(0.895 * spice_w, spice_w)
        assert design_spice.within(1.095 * spice_w, spice_w) and design_spice.within(0.905 * spice_w, spice_w)


@BOTH
def test_spice_in_process_is_the_command(played, tiny):
    """The play rebuilt in this process (cache hits) gives the command's numbers."""
    _, d, _, _ = played
    _, r, _, _ = tiny
    _, spice_w, ours, theirs, _ = _spice_line(r)
    assert d.spice_w == pytest.approx(spice_w, rel=1e-5)
    assert d.ours["total"] == pytest.approx(ours, rel=1e-5) and d.kit["total"] == pytest.approx(theirs, rel=1e-5)
    # Every register and output level was held, at the operating point and at every cycle's end.
    assert d.played.checks == (SPICE_CYCLES + 1) * len(design_spice.checked_nets(d.played.design))
    # OpenSTA was given what the streams realised over the measured cycles.
    assert set(d.realised) == {"a", "b"}
    assert all(0 < a < 0.3 and 0 < duty < 1 for a, duty in d.realised.values())


@BOTH
def test_spice_with_nothing_moving_is_the_liberty_leakage(played):
    """An independent check of the spice number: the clock stopped and every input held, the run's
    power (powered pg_pins and the inputs held high) is the sum of our Liberty's leakage_power states
    of the instances in the state the operating point left."""
    kit, d, ours, libs = played
    p = d.played
    setup = pb.setup_for(ours, kit, "signoff-check", JOBS, True)
    for seed in (1, 2):
        still = design_spice.play(p.design, design_spice.kits_by_cell(kit, libs), setup, d.period_ns,
                                  d.slew_ns, d.load_pf, design_spice.LEAST_CYCLES, d.activity, seed, JOBS,
                                  stopped=True)
        spice_w = still.spice_w + sum(still.input_w.values())
        liberty = design_spice.leakage_w(still)
        print(f"{kit} seed {seed}: spice {spice_w:.5g} W, Liberty states {liberty:.5g} W, "
              f"{100 * design_spice.relative_error(liberty, spice_w):+.3f}% (bound {LEAKAGE_BOUND:.0%})")
        assert design_spice.within(liberty, spice_w, LEAKAGE_BOUND)
        # Leakage is a small part of the played power, and the clock's energy is not in it.
        assert spice_w < 0.01 * d.spice_w


def _planted_function(design: design_spice.Design, cell_part: str, function: str) -> design_spice.Design:
    cell = next(c for c in design.models if cell_part in c)
    m = design.models[cell]
    out = m.outputs[0]
    planted = replace(m, functions={**m.functions, out: design_spice.cell_spec.Expr(function)})
    return replace(design, models={**design.models, cell: planted})


@BOTH
def test_spice_check_catches_a_wrong_cell_function(played):
    """The NAND's function planted as AND in the logic simulation: the played levels no longer match."""
    _, d, _, _ = played
    design_spice.verify(d.played)   # the pristine one passes
    with pytest.raises(HapgemError, match=r"^design design_tiny, deck .*: net \S+ is .* V at the end of cycle \d+ "
                                          r"of run \S+; the logic simulation of the netlist gives"):
        design_spice.verify(d.played, _planted_function(d.played.design, "nand2", "A&B"))


@BOTH
def test_spice_check_catches_a_wrong_expected_level(played):
    """The output check fed one wrong expected level (the register r at the end of cycle 40)."""
    _, d, _, _ = played
    p = d.played
    seg = p.stim.segments[0]
    state = design_spice.initial_state(p.design, p.levels[seg.id][0], p.node, p.vdd, p.where)
    expected = design_spice.expected_levels(p.design, seg, state)
    assert design_spice.hold_levels(p.levels[seg.id], expected, p.node, p.vdd, p.where, seg.id) > 0
    expected[41] = {**expected[41], "r": 1 - expected[41]["r"]}
    with pytest.raises(HapgemError, match=r"^design design_tiny, deck .*: net r is .* V at the end of cycle 40 of run "):
        design_spice.hold_levels(p.levels[seg.id], expected, p.node, p.vdd, p.where, seg.id)


def test_spice_refuses_a_floating_net_and_a_loose_pin(tmp_path):
    kit = load_kit("sky130", view="schematic")
    lib = kit.shipped_liberty(load_corner(kit, "signoff-check"))
    models = {c: design_spice.cell_model(lib, c) for c in ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1")}
    body = ("module t (clk, a, q);\n  input clk;\n  input a;\n  output q;\n  wire n;\n  wire w;\n"
            "  sky130_fd_sc_hd__nand2_1 g (.A(a), .B({b}), .Y(n));\n"
            "  sky130_fd_sc_hd__dfxtp_1 f (.CLK(clk), .D(n), .Q(q));\nendmodule\n")
    good = tmp_path / "good.v"
    good.write_text(body.format(b="1'h1"))
    d = design_spice.design(design_spice.read_netlist(good, "t"), models, "clk")
    assert [g.name for g in d.gates] == ["g"] and design_spice.checked_nets(d) == ["q"]
    floating = tmp_path / "floating.v"
    floating.write_text(body.format(b="w"))
    with pytest.raises(HapgemError, match="net w, read by g/B, is driven by nothing"):
        design_spice.design(design_spice.read_netlist(floating, "t"), models, "clk")
    loose = tmp_path / "loose.v"
    loose.write_text(body.format(b="w").replace(", .B(w)", ""))
    with pytest.raises(HapgemError, match="instance g .* input B is not connected"):
        design_spice.design(design_spice.read_netlist(loose, "t"), models, "clk")


@pytest.mark.parametrize("args, message", [
    (["--spice", "5"], "--spice 5: at least 10 cycles"),
    (["--spice", "many"], "--spice must be a whole number, got 'many'"),
    (["--spice", "100", "--seed", "1.5"], "--seed must be a whole number, got '1.5'"),
    (["--spice", "100", "--seed", "-3"], "--seed -3: numpy's generator takes a seed of 0 or more"),
    (["--spice", "100", "--activity", "1.5"], "--activity 1.5: with --spice, a toggle probability"),
])
def test_spice_bad_options_are_one_line_and_write_nothing(tmp_path, args, message):
    report = tmp_path / "designs.md"
    r = subprocess.run([sys.executable, "-m", "hapgem", "design", str(CASES / "design_tiny.v"), "--top", "design_tiny",
                        "--kit", "sky130", "--lib-dir", str(tmp_path / "lib"), "--workdir", str(tmp_path / "work"),
                        "--report", str(report), *args], capture_output=True, text=True)
    assert r.returncode == 1
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("hapgem: error: ") and message in lines[0], r.stderr
    assert not report.exists() and not (tmp_path / "work").exists() and not (tmp_path / "lib").exists()


def test_without_spice_the_lines_are_unchanged():
    run = {"power": {"total": 2.0}, "arrival_ns": 1.0}
    d = design_check.DesignCheck("t", "sky130", "signoff-check", {}, run, {"power": {"total": 2.2}, "arrival_ns": 1.0},
                                 {}, [])
    assert design_check.lines_for_scripts(d) == ["total_power kit=2 ours=2.2 error=+10.00%",
                                                 "worst_arrival kit=1 ours=1 error=+0.00%"]
