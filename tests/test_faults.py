"""Planted faults in the sequential CI sample (issue 6): each fault is planted in a copy of a written
Liberty (or, for the transistor fault, in a run-time copy of the kit's netlist, from which the cell is
characterised again), `hapgem verify` runs on it against the kit's pristine netlist, and the fault
must be caught as an out-of-tolerance line naming the cell and the arc it touches; a simulator or
parse error (HapgemError) fails the test.

The sample (tests/conftest.py `seq_sample`) is written on the first point of every grid, so the
verifier's grid decks are the characterisation's own and come from the session's result cache;
only the re-characterisation of the netlist fault runs ngspice here."""
import re
import subprocess
import sys
from pathlib import Path

from hapgem.characterize import pipeline as ch
from hapgem.checks import verify
from hapgem.kit.kit import load_kit
from hapgem.liberty import read as lr
from conftest import JOBS, VIEW

GATE_SKY, GATE_SG = "sky130_fd_sc_hd__dlclkp_1", "sg13g2_slgcp_1"
LATCH, FLOP = "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfxtp_1"


# --- editing a Liberty copy -------------------------------------------------------------------------

def _block(text: str, start: int) -> int:
    """The index just past the brace block that opens at or after `start`."""
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return k


def _group(text: str, pin: str, group: str, related: str, also: str = "") -> tuple[int, int]:
    """Span of the `group` (timing or internal_power) of `pin` whose related_pin is `related` (and
    that holds the text `also`)."""
    p0 = text.index(f'pin ("{pin}")')
    p1 = _block(text, p0)
    for m in re.finditer(rf"\b{group} \(\) \{{", text[p0:p1]):
        a = p0 + m.start()
        b = _block(text, a)
        if f'related_pin : "{related}";' in text[a:b] and also in text[a:b]:
            return a, b
    raise AssertionError(f"no {group} group of pin {pin} related to {related}")


def _values(text: str, span: tuple[int, int], table: str) -> tuple[int, int]:
    """Span of the values of `table` inside a group span."""
    k = text.index(f"{table} (", *span)
    a = text.index("values", k)
    return a, text.index(");", a)


NUMBER = r"-?\d+\.?\d*(?:e[-+]?\d+)?(?=[,\"])"


def _scale(text: str, span, factor: float, first_only: bool) -> str:
    a, b = span
    block = re.sub(NUMBER, lambda m: f"{float(m.group()) * factor:.6g}", text[a:b], count=1 if first_only else 0)
    return text[:a] + block + text[b:]


def swap_power(text, pin, related):
    g = _group(text, pin, "internal_power", related)
    (a, b), (c, d) = _values(text, g, "rise_power"), _values(text, g, "fall_power")
    return text[:a] + text[c:d] + text[b:c] + text[a:b] + text[d:]


def energy_x1000(text, pin, related):
    g = _group(text, pin, "internal_power", related)
    for table in ("rise_power", "fall_power"):
        text = _scale(text, _values(text, g, table), 1000, False)
    return text


def mark_negative_unate(text, pin, related):
    a, b = _group(text, pin, "timing", related)
    return text[:a] + text[a:b].replace("timing_sense : positive_unate;", "timing_sense : negative_unate;") + text[b:]


def setup_plus_3_steps(text, pin, related):
    """A setup value 3 bisection steps (3 ps) later: past the verifier's 2-step bound."""
    g = _group(text, pin, "timing", related, "timing_type : setup_falling;")
    a, b = _values(text, g, "rise_constraint")
    block = re.sub(NUMBER, lambda m: f"{float(m.group()) + 0.003:.6g}", text[a:b], count=1)   # ns
    return text[:a] + block + text[b:]


def one_value_x13(text, pin, related):
    return _scale(text, _values(text, _group(text, pin, "timing", related), "cell_rise"), 1.3, True)


# --- running the verifier -------------------------------------------------------------------------

def _plant(src: Path, dst: Path, edit, *args) -> Path:
    text = src.read_text()
    new = edit(text, *args)
    assert new != text, "the fault was not planted"
    dst.write_text(new)
    return dst


def _out_lines(lib: Path, kit: str, netlist=None) -> list[str]:
    """The verifier's out-of-tolerance lines; a HapgemError (simulator, parse) fails the test."""
    findings, _ = verify.verify(lib, kit, "signoff-check", jobs=JOBS, netlist=netlist)
    return [f.line() for f in findings if f.out]


def _require(bad: list[str], cell: str, arc: str, what: str, only_arc: bool = True) -> list[str]:
    """The lines naming `cell` and `arc` and `what`; every line is on the cell (and on the arc, if only_arc)."""
    caught = [l for l in bad if l.startswith(f"{cell} {arc}") and what in l]
    for l in caught:
        print(f"CAUGHT {l}")
    assert caught, f"not caught on {cell} {arc} {what}:\n" + "\n".join(bad)
    assert all(l.startswith(cell) for l in bad), "\n".join(bad)
    if only_arc:
        assert all(l.startswith(f"{cell} {arc}") for l in bad), "\n".join(bad)
    return caught


def test_the_unplanted_sample_verifies_clean(seq_sample):
    """Without a fault nothing is out: so what the planted tests catch is the fault."""
    for kit, w in seq_sample.items():
        findings, _ = verify.verify(list(w["seq"].values()), kit, "signoff-check", jobs=JOBS)
        for _, r in verify.summary(findings).iterrows():
            worst = "" if r.worst != r.worst else f", worst {100 * r.worst:.3f}%"
            print(f"{kit} {r.arc_type} {r['where']}: {r.checked} checked, {r.out} out{worst}")
        kinds = {f.arc_type for f in findings}
        assert {"clock_to_q cell_rise", "enable_to_q cell_rise", "d_to_q cell_rise", "timing_sense",
                "internal_power rise_power", "hidden_power", "leakage_power", "pin capacitance",
                "setup_rising rise_constraint"} <= kinds, kinds
        assert not [f.line() for f in findings if f.out]


def test_rise_and_fall_power_swapped_on_the_clock_gate(seq_sample, tmp_path):
    src = seq_sample["sg13g2"]["seq"][GATE_SG]
    # First, from our own tables: rise and fall differ there by more than the tolerance.
    tabs = {t.table: t for t in lr.read_tables(src)[GATE_SG].tables
            if t.pin == "GCLK" and t.related_pin == "CLK" and t.table in ("rise_power", "fall_power")}
    rise, fall = tabs["rise_power"].values.ravel(), tabs["fall_power"].values.ravel()
    tol, floor = verify.TOLERANCES["internal_power rise_power"], verify.ABSOLUTE["energy"]
    for r, f in zip(rise, fall):
        bound = max(tol * max(abs(r), abs(f)), floor)
        print(f"{GATE_SG} GCLK/CLK: rise_power {r * 1e15:.4g} fJ, fall_power {f * 1e15:.4g} fJ, "
              f"|difference| {abs(r - f) * 1e15:.4g} fJ (must exceed {bound * 1e15:.3g} fJ)")
        assert abs(r - f) > bound
    lib = _plant(src, tmp_path / src.name, swap_power, "GCLK", "CLK")
    bad = _out_lines(lib, "sg13g2")
    arc = "pin GCLK related_pin CLK"
    _require(bad, GATE_SG, arc, "table rise_power")
    _require(bad, GATE_SG, arc, "table fall_power")


def test_internal_energy_off_by_1000(seq_sample, tmp_path):
    src = seq_sample["sky130"]["seq"][FLOP]
    lib = _plant(src, tmp_path / src.name, energy_x1000, "Q", "CLK")
    bad = _out_lines(lib, "sky130")
    for table in ("rise_power", "fall_power"):
        _require(bad, FLOP, "pin Q related_pin CLK", f"table {table}")


def test_clock_gate_arc_marked_negative_unate(seq_sample, tmp_path):
    src = seq_sample["sky130"]["seq"][GATE_SKY]
    lib = _plant(src, tmp_path / src.name, mark_negative_unate, "GCLK", "CLK")
    bad = _out_lines(lib, "sky130")
    (line,) = _require(bad, GATE_SKY, "pin GCLK related_pin CLK timing_type combinational timing_sense",
                       "written negative_unate, simulated positive_unate")


def test_one_latch_d_to_q_value_x13(seq_sample, tmp_path):
    src = seq_sample["sky130"]["seq"][LATCH]
    lib = _plant(src, tmp_path / src.name, one_value_x13, "Q", "D")
    bad = _out_lines(lib, "sky130")
    _require(bad, LATCH, "pin Q related_pin D timing_type combinational table cell_rise", "+30.0%")


def test_setup_value_off_by_3_bisection_steps(seq_sample, tmp_path):
    src = seq_sample["sky130"]["seq"][LATCH]
    assert 'time_unit : "1ns";' in src.read_text()
    lib = _plant(src, tmp_path / src.name, setup_plus_3_steps, "D", "GATE")
    bad = _out_lines(lib, "sky130")
    _require(bad, LATCH, "pin D related_pin GATE timing_type setup_falling table rise_constraint",
             "(difference +0.003, bound 0.002)")


def test_verify_command_line_on_a_sequential_liberty(seq_sample, tmp_path):
    """`hapgem verify` from the command line: the planted line printed, exit status 1."""
    src = seq_sample["sky130"]["seq"][GATE_SKY]
    lib = _plant(src, tmp_path / src.name, mark_negative_unate, "GCLK", "CLK")
    proc = subprocess.run([sys.executable, "-m", "hapgem", "verify", str(lib), "--kit", "sky130",
                           "--corner", "signoff-check", "--jobs", str(JOBS), "--out", str(tmp_path / "v")],
                          capture_output=True, text=True)
    out = [l for l in proc.stdout.splitlines() if l.startswith("OUT ")]
    print("\n".join(out + [proc.stdout.splitlines()[-1], proc.stderr.splitlines()[-1]]))
    assert proc.returncode == 1
    assert out == [f"OUT {GATE_SKY} pin GCLK related_pin CLK timing_type combinational timing_sense: "
                   "written negative_unate, simulated positive_unate"]
    assert (tmp_path / "v" / "verify_sky130_signoff-check.csv").is_file()


# --- a transistor fault: the GCLK pull-up twice as long ------------------------------------------------

def _pull_up(kit, cell: str, output: str) -> str:
    """The one PMOS of the cell's netlist with a drain/source on `output` and the other on the supply."""
    vdd = kit.pg_pin("primary_power")
    found = [l for l in kit.subckt(cell).text.splitlines()[1:]
             if l.split() and l.split()[0][0] in "Xx" and "pfet" in l.split()[5]
             and {l.split()[1], l.split()[3]} == {output, vdd}]
    assert len(found) == 1, found
    return found[0]


def test_gclk_pull_up_twice_as_long_is_caught(seq_sample, tmp_path):
    """Planted in the extracted netlist the CI sample runs on, where sizes are in the units of the
    model include's `.option scale` (microns, no suffix) and the layout's parasitics stay."""
    kit = load_kit("sky130", view=VIEW)
    line = _pull_up(kit, GATE_SKY, "GCLK")
    length = re.search(r"\bl=(\d+(?:\.\d+)?)(u?)(?=\s|$)", line)
    longer = line.replace(length.group(0), f"l={2 * float(length.group(1)):g}{length.group(2)}")
    text = kit.netlist.read_text()
    start = text.index(f".subckt {GATE_SKY} ")
    k = text.index(line, start)
    assert k < text.index(".ends", start)
    netlist = tmp_path / kit.netlist.name       # a run-time copy, never committed
    netlist.write_text(text[:k] + longer + text[k + len(line):])
    print(f"planted in {netlist}:\n  {line}\n  {longer}")
    written = ch.characterize("sky130", "signoff-check", [GATE_SKY], tmp_path / "lib", jobs=JOBS,
                                   use_cache=False, sample=True, netlist=netlist, view=VIEW).written
    assert len(written) == 1
    bad = _out_lines(written[0], "sky130")          # against the pristine netlist
    arc = "pin GCLK related_pin CLK timing_type combinational"
    _require(bad, GATE_SKY, arc, "table cell_rise", only_arc=False)
    _require(bad, GATE_SKY, arc, "table rise_transition", only_arc=False)


# --- off the grid: the verifier re-simulates points no grid holds ------------------------------------

def test_latch_off_grid_points_within_tolerance(tmp_path):
    """The latch on the first two points of each delay, power and hidden-power index (the sample's
    single point leaves nothing off the grid): midpoints and random points of D->Q and GATE->Q,
    run afresh, against the bilinear lookup of the written tables."""
    written = ch.characterize("sky130", "signoff-check", [LATCH], tmp_path / "lib", jobs=JOBS,
                                   use_cache=False, sample=2).written
    findings, _ = verify.verify(written, "sky130", "signoff-check", jobs=JOBS)
    off = [f for f in findings if f.where in ("midpoint", "random")]
    for arc_type in ("d_to_q cell_rise", "d_to_q cell_fall", "d_to_q rise_transition", "d_to_q fall_transition",
                     "internal_power rise_power", "internal_power fall_power", "enable_to_q cell_rise",
                     "enable_to_q cell_fall", "enable_to_q rise_transition", "enable_to_q fall_transition",
                     "hidden_power"):
        mine = [f for f in off if f.arc_type == arc_type]
        worst = max(mine, key=lambda f: abs(f.error))
        print(f"{LATCH} {arc_type}: {len(mine)} off-grid values, worst {100 * abs(worst.error):.2f}% "
              f"(bound {100 * worst.tolerance:.0f}% or {worst.absolute}): {worst.line()}")
        assert len(mine) >= 5          # 1 midpoint + 4 random points per table
    assert {f.arc.split(" table ")[0] for f in off if f.arc_type == "d_to_q cell_rise"} == \
        {"pin Q related_pin D timing_type combinational"}
    bad = [f.line() for f in findings if f.out]
    assert not bad, "\n".join(bad)
