"""Golden files for written Liberty, as OpenSTA's test/*.ok: the writer's saved input (measurement
table, cell description, header: tests/cases/golden/<kit>/, saved by `hapgem characterize --tables`
from our own runs of the CI sample) rendered without ngspice and diffed against tests/golden/<cell>.lib,
which is the per-cell file that run wrote. A change of format shows here as a diff; where it is meant,
HAPGEM_UPDATE_GOLDEN=1 rewrites the golden files (and the diff goes into the commit)."""
import difflib
import os
from pathlib import Path

import pytest

from hapgem.liberty import write

CASES = Path(__file__).parent / "cases" / "golden"
GOLDEN = Path(__file__).parent / "golden"
CELLS = sorted((p.parent.name, p.name.removesuffix(".cell.json")) for p in CASES.glob("*/*.cell.json"))


def test_golden_cases_cover_both_kinds_and_both_kits():
    kinds = {json_kind(kit, cell) for kit, cell in CELLS}
    assert {kit for kit, _ in CELLS} == {"sky130", "sg13g2"}
    assert {"combinational", "ff", "statetable"} <= kinds, kinds


def json_kind(kit: str, cell: str) -> str:
    _, description, _ = write.load_input(CASES / kit, cell)
    if description.get("statetable"):
        return "statetable"
    return description["seq"]["group"] if description.get("seq") else "combinational"


@pytest.mark.parametrize("kit,cell", CELLS)
def test_rendered_liberty_matches_its_golden_file(kit, cell):
    header, description, table = write.load_input(CASES / kit, cell)
    text = write.library_text(header, [(description, table)])
    golden = GOLDEN / f"{cell}.lib"
    if os.environ.get("HAPGEM_UPDATE_GOLDEN") == "1":
        write.atomic_write(golden, text)
    want = golden.read_text()
    diff = "".join(difflib.unified_diff(want.splitlines(True), text.splitlines(True), str(golden), "rendered", n=2))
    print(f"{cell}: {len(text.splitlines())} lines rendered, {len(diff.splitlines())} diff lines")
    assert text == want, diff[:4000]
