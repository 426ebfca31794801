"""GAPS.md: the one list of figures not yet met (issue 10).

The list is well formed, every test that names a row names one that exists, nothing else in tests/
is skipped or expected to fail, `make release` refuses while the list holds a row, and the figures
that the CI sample can measure are measured here with their real bounds, marked through gaps.gap()."""
import re
import subprocess
from pathlib import Path

import pytest

from gaps import COLUMNS, FORBIDDEN, gap, gap_rows
from hapgem.checks import compare

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent



def test_no_skip_or_expected_failure_outside_the_gaps_function():
    found = []
    for path in sorted(TESTS.rglob("*.py")):
        if path == TESTS / "gaps.py":
            continue
        for n, line in enumerate(path.read_text().splitlines(), 1):
            if FORBIDDEN.search(line):
                found.append(f"{path.relative_to(ROOT)}:{n}: {line.strip()}")
    assert not found, "skip or xfail outside tests/gaps.py (list the figure in GAPS.md and use gap()):\n" + "\n".join(found)


def test_the_check_finds_a_planted_skip(tmp_path):
    """The pattern above catches what a scratch test would plant."""
    # Spelt in capitals here, so that this file holds none of them.
    planted = ["@pytest.mark.SKIP(reason='later')", "@pytest.mark.SKIPIF(True, reason='x')", "pytest.SKIP('x')",
               "@pytest.mark.XFAIL", "np = pytest.IMPORTORSKIP('numpy')", "@mark.XFAIL(strict=False)",
               "from pytest import mark"]
    lowered = [re.sub(r"SKIPIF|SKIP|XFAIL|IMPORTORSKIP", lambda m: m.group(0).lower(), p) for p in planted]
    assert all(FORBIDDEN.search(p) for p in lowered)
    assert not FORBIDDEN.search("def test_skipped_cells_are_named():")


def test_gaps_rows_are_complete():
    rows = gap_rows()
    assert rows, "GAPS.md holds no row: then this test and gap() have nothing to read; remove the marks"
    for row_id, row in rows.items():
        print(f"{row_id}: {row['figure']}: bound {row['bound']}, measured {row['measured now']}")
        assert row["cells"] == len(COLUMNS), f"GAPS.md `{row_id}` has {row['cells']} columns, not {len(COLUMNS)}"
        assert all(row[c] for c in COLUMNS[1:]), f"GAPS.md `{row_id}` has an empty column"
        assert re.search(r"\d", row["measured now"]), f"GAPS.md `{row_id}` has no measured value"
        assert "`" in row["command that measures it"], f"GAPS.md `{row_id}` names no command"


def test_rows_and_their_ci_tests_agree():
    """Every figure tested here is a row; every row that names a CI test (`pytest tests/<file> -k <id>`)
    names a test file that names it (gap() itself refuses an unknown row when the tests are collected)."""
    rows = gap_rows()
    claimed = {}
    for r, row in rows.items():
        m = re.search(rf"pytest (tests/\S+\.py) -k {re.escape(r)}`", row["command that measures it"])
        if m:
            claimed[r] = m.group(1)
    assert set(FIGURES) <= set(claimed), sorted(set(FIGURES) - set(claimed))
    unnamed = [f"{r} ({f})" for r, f in claimed.items() if f'"{r}"' not in (ROOT / f).read_text()]
    assert not unnamed, f"rows naming a CI test whose file does not name them: {unnamed}"


def test_release_refuses_while_gaps_holds_a_row():
    r = subprocess.run(["make", "-s", "release", "VERSION=0.1.0"], cwd=ROOT, capture_output=True, text=True)
    print(r.stderr.strip())
    assert r.returncode != 0 and r.stdout == ""
    assert r.stderr.strip().splitlines() == [
        f"Makefile:{_line_of('release:') + 1}: *** make release refused: GAPS.md holds {len(gap_rows())} "
        "figures not yet met.  Stop."]
    tags = subprocess.run(["git", "tag", "--list", "v0.1.0"], cwd=ROOT, capture_output=True, text=True).stdout
    assert tags == ""


def _line_of(text: str) -> int:
    return next(n for n, l in enumerate((ROOT / "Makefile").read_text().splitlines(), 1) if l.startswith(text))


# --- the figures the CI sample measures -------------------------------------------------------------
# Median |error| against the kit's shipped tables (exactly matched arcs, as compare --check) at
# signoff-check. Sequential arcs on the sequential CI sample (first grid point of every grid); pin
# capacitance on both samples' cells. Row id: (kit, arc types, bound, which). Leakage and hidden power
# (issue 11) are held in tests/test_power.py.

FIGURES = {
    "sg13g2-pin-capacitance": ("sg13g2", ("pin capacitance",), 0.10, "both"),
}
# Figures that were rows until the CI sample ran on extracted netlists (issue 11): met there, held
# with the same bounds, unmarked.
MET = {
    "sky130-clock-to-q": ("sky130", ("clock_to_q cell_rise", "clock_to_q cell_fall"), 0.25, "seq"),
    "sky130-enable-to-q": ("sky130", ("enable_to_q cell_rise", "enable_to_q cell_fall"), 0.25, "seq"),
    "sky130-d-to-q": ("sky130", ("d_to_q cell_rise", "d_to_q cell_fall"), 0.25, "seq"),
    "sky130-pin-capacitance": ("sky130", ("pin capacitance",), 0.10, "both"),
}


@pytest.fixture(scope="module")
def medians(sample_errors):
    """{(kit, 'seq' or 'both'): {arc type: median |error|}} over the CI samples."""
    return {key: compare.summarise(compare.figures(df), ["arc_type"]).set_index("arc_type")["median"].to_dict()
            for key, df in sample_errors.items()}


def _median_within_bound(medians, row, figures):
    kit, arc_types, bound, which = figures[row]
    got = {a: medians[kit, which][a] for a in arc_types}
    print(f"{row}: " + ", ".join(f"{a} median {100 * m:.1f}%" for a, m in got.items()) + f" (bound {100 * bound:.0f}%)")
    assert max(got.values()) <= bound


@pytest.mark.parametrize("row", [pytest.param(r, marks=gap(r)) for r in FIGURES])
def test_listed_figure(medians, row):
    _median_within_bound(medians, row, FIGURES)


@pytest.mark.parametrize("row", MET)
def test_figure_met_on_extracted_netlists(medians, row):
    assert row not in gap_rows()
    _median_within_bound(medians, row, MET)
