"""Accuracy on the CI sample (issue 3): against the kits' shipped tables (medians), against our own
direct runs at points the grid never saw (worst), over whole timed paths (worst); the verifier
catches planted faults on their arcs; the comparison reads conditions and units right.

The sample (tests/conftest.py) is characterised from scratch (an empty cache) once per session;
the verifier's grid points then re-run the same decks from that cache, its off-grid points run afresh."""
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from hapgem import HapgemError
from hapgem.characterize import pipeline as ch
from hapgem.checks import compare, paths, verify
from hapgem.liberty import read as lr
from conftest import JOBS, SAMPLE
from gaps import gap

CASES = Path(__file__).parent / "cases"
# Verified: the inverter and the NAND of the engine's CI sample (tests/conftest.py).
VERIFIED = {kit: [c for c in cells if "inv_1" in c or "nand2_1" in c] for kit, cells in SAMPLE.items()}
SKY130_SHIPPED = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")


@pytest.fixture(scope="module")
def verified(sample):
    """The verifier's findings on the sample's inverter and NAND: grid points come from the
    characterisation's cache, off-grid points run afresh."""
    out, _ = sample
    findings = {kit: verify.verify(out / kit / "signoff-check", kit, "signoff-check", cells=cells, jobs=JOBS)[0]
                for kit, cells in VERIFIED.items()}
    return out, findings


# --- section 1: against the shipped tables ------------------------------------------------------

@pytest.fixture(scope="module")
def compared(sample):
    """Per kit: the sample's combinational cells against the kit's shipped tables, and the
    tables that had no shipped counterpart."""
    out, _ = sample
    return {kit: compare.compare([out / kit / "signoff-check"], kit, "signoff-check") for kit in SAMPLE}


# The sky130 cell_rise median on extracted netlists is over issue 11's 10%, sg13g2's internal power
# on extracted netlists over issue 19's 15% (GAPS.md).
MEDIAN_GAPS = {("sky130", "cell_rise"): "sky130-extracted-cell-rise",
               ("sg13g2", "internal_power rise_power"): "sg13g2-extracted-internal-power",
               ("sg13g2", "internal_power fall_power"): "sg13g2-extracted-internal-power"}


@pytest.mark.parametrize("kit,arc_type", [
    pytest.param(k, t, id=f"{k}-{t.replace(' ', '-')}",
                 marks=[gap(MEDIAN_GAPS[k, t])] if (k, t) in MEDIAN_GAPS else [])
    for k in ("sky130", "sg13g2") for t in compare.MEDIAN_BOUNDS])
def test_median_error_against_the_shipped_tables(compared, kit, arc_type):
    df, _ = compared[kit]
    (line,) = [l for l in compare.check_bounds(df) if l.split(": ", 1)[1].startswith(f"{arc_type} median")]
    print(line)
    assert line.startswith("ok: ")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_bounded_arc_type_compared(compared, kit):
    df, unmatched = compared[kit]
    assert len(compare.check_bounds(df)) == len(compare.MEDIAN_BOUNDS)
    # Only hidden power may lack a shipped counterpart (sg13g2 ships none on these cells).
    assert all(t.table in compare.POWER_TABLES and not t.related_pin for t in unmatched)


# --- section 3: against direct runs at points the grid never saw ---------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_off_grid_points_within_tolerance(verified, kit):
    _, findings = verified
    off = [f for f in findings[kit] if f.where in ("midpoint", "random")]
    timing = [f for f in off if f.arc_type in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    worst = max(abs(f.error) for f in timing)
    print(f"{kit}: {len(timing)} off-grid delay/slew values, worst {100 * worst:.2f}% (bound 5%)")
    assert len(timing) >= 4 * 2 * 40        # four tables, at least two arcs, 36 midpoints + 4 random
    assert worst <= 0.05
    bad = [f.line() for f in findings[kit] if f.out]
    assert not bad, "\n".join(bad[:20])


def test_grid_points_reproduce_exactly(verified):
    _, findings = verified
    grid = [f for f in findings["sky130"] if f.where == "grid" and f.error is not None]
    assert grid and max(abs(f.error) for f in grid) < 1e-4   # six significant digits written


# --- section 4: whole timed paths ----------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_timed_path_arrival_within_10_percent(sample, kit):
    out, _ = sample
    case = CASES / f"ci_path_{kit}.v"
    libs = paths.default_libs(kit, "signoff-check", out)
    rows = paths.check_paths(kit, "signoff-check", libs, cases=[(case, case.with_suffix(".tcl"))])
    for r in rows:
        print(f"{kit} {r['edge']}: OpenSTA {r['sta']:.4f} ns, ngspice {r['ngspice']:.4f} ns, {100 * r['error']:+.2f}%")
    assert {r["edge"] for r in rows} == {"rise", "fall"}
    assert all(r["stages"] >= 6 for r in rows)
    assert max(abs(r["error"]) for r in rows) <= paths.BOUND


# --- the verifier catches planted faults on their arcs --------------------------------------------

def _plant(src: Path, dst: Path, edit) -> Path:
    text = src.read_text()
    new = edit(text)
    assert new != text, "the fault was not planted"
    dst.write_text(new)
    return dst


def _table_span(text: str, pin_related: str, kind: str) -> tuple[int, int]:
    """Character span of the values of the first `kind` table after `related_pin : "<pin>"`."""
    start = text.index(f'related_pin : "{pin_related}"')
    k = text.index(f"{kind} (", start)
    v0 = text.index("values", k)
    return v0, text.index(");", v0)


def _scale_one_value(text: str, kind: str, factor: float) -> str:
    a, b = _table_span(text, "A", kind)
    block = text[a:b]
    nums = list(re.finditer(r"-?\d+\.?\d*(?:e-?\d+)?", block))
    m = nums[len(nums) // 2]            # a value inside the table, not on its edge
    new = f"{float(m.group()) * factor:.6g}"
    return text[:a] + block[:m.start()] + new + block[m.end():] + text[b:]


def _energy_in_wrong_unit(text: str) -> str:
    """Every internal-power value of the A arc x1000: energies in fJ under a pJ unit."""
    for kind in ("rise_power", "fall_power"):
        a, b = _table_span(text, "A", kind)
        block = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?(?=[,\"])", lambda m: f"{float(m.group()) * 1000:.6g}", text[a:b])
        text = text[:a] + block + text[b:]
    return text


def _swap_rise_fall_power(text: str) -> str:
    a, b = _table_span(text, "A", "rise_power")
    c, d = _table_span(text, "A", "fall_power")
    return text[:a] + text[c:d] + text[b:c] + text[a:b] + text[d:]


FAULTS = {
    "one cell_rise value x1.3": (lambda t: _scale_one_value(t, "cell_rise", 1.3), "table cell_rise"),
    "rise and fall power swapped": (_swap_rise_fall_power, "table rise_power"),
    "energy unit off by 1000": (_energy_in_wrong_unit, "table fall_power"),
    "timing_sense flipped": (lambda t: t.replace("timing_sense : negative_unate;", "timing_sense : positive_unate;", 1),
                             "timing_sense"),
    "function changed": (lambda t: t.replace('function : "!A | !B";', 'function : "!A & !B";'), "function"),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_verifier_catches_a_planted_fault_on_its_arc(sample, tmp_path, fault):
    out, _ = sample
    edit, what = FAULTS[fault]
    cell = "sky130_fd_sc_hd__nand2_1"
    lib = _plant(out / "sky130" / "signoff-check" / f"{cell}.lib", tmp_path / f"{cell}.lib", edit)
    findings, _ = verify.verify(lib, "sky130", "signoff-check", jobs=JOBS)   # no HapgemError
    bad = [f.line() for f in findings if f.out]
    assert bad, f"{fault} not caught"
    assert all(l.startswith(cell) for l in bad)
    assert any(what in l and ("related_pin A" in l or what == "function") for l in bad), "\n".join(bad)


# --- the comparison's reading of conditions, units and tables ---------------------------------------

def test_when_conditions_match_as_sets_of_states():
    info = lr.CellInfo("x", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1*A2)+B1)"}, "combinational", [])
    assert compare.when_states("!A1&A2", info) == compare.when_states("(!A1 * A2)", info)
    # a leakage `when` may name the output: "!A1&!A2&!B1&Y" is the state !A1&!A2&!B1
    assert compare.when_states("!A1&!A2&!B1&Y", info) == compare.when_states("!A1&!A2&!B1", info)
    assert compare.when_states("", info) == frozenset(np.ndindex(2, 2, 2))


def test_shipped_tables_read_in_si_and_looked_up_as_opensta_does():
    info = lr.read_tables(SKY130_SHIPPED, ["sky130_fd_sc_hd__nand2_1"])["sky130_fd_sc_hd__nand2_1"]
    t = next(t for t in info.tables if t.table == "cell_rise" and t.related_pin == "A")
    assert t.variables == ("input_transition", "total_output_net_capacitance")
    assert t.index[0][0] == pytest.approx(0.01e-9) and t.index[1][0] == pytest.approx(0.0005e-12)
    for k in range(3):   # on the grid the lookup is the table
        point = {"input_transition": t.index[0][k], "total_output_net_capacitance": t.index[1][k + 1]}
        assert t.at(point) == pytest.approx(t.values[k, k + 1])
    x, y = 0.07e-9, 0.005e-12    # off the grid: bilinear, as estimate's OpenSTA lookup
    want = lr.interp_axis(tuple(t.index[1]), y, lr.interp_axis(tuple(t.index[0]), x, t.values, 0), 0)
    assert t.at({"input_transition": x, "total_output_net_capacitance": y}) == pytest.approx(float(want))
    e = next(t for t in info.tables if t.table == "rise_power" and t.related_pin == "A")
    assert e.quantity == "energy" and 1e-16 < abs(e.values).max() < 1e-12     # pJ read as J


def test_compare_refuses_a_corner_the_kit_does_not_ship(tmp_path):
    with pytest.raises(HapgemError, match="not a shipped corner"):
        compare.compare([tmp_path], "sky130", "sensor-sleep")
