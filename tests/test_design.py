"""`hapgem design` (issue 14): one design mapped onto the kit's library, then timed and powered by
OpenSTA with the kit's library and with ours.

CI runs it on tests/cases/design_tiny.v (two flops and the logic between them) on sky130 at
signoff-check: our library is the combinational CI sample's per-cell files (tests/conftest.py) plus
what the mapping uses beyond them, characterised by the command itself (the flop, the XOR). Issue 14's
targets: total power and worst arrival within 10% of the kit's library; total power is not met (the
flop's clock energy, GAPS.md `design-total-power`)."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hapgem import HapgemError
from hapgem.checks import flows
from hapgem.estimate import design_check
from hapgem.kit.kit import load_corner, load_kit
from conftest import JOBS
from gaps import gap

CASES = Path(__file__).parent / "cases"
LINE = re.compile(r"^(total_power|worst_arrival) kit=(\S+) ours=(\S+) error=([-+]\d+\.\d+)%$", re.M)


@pytest.fixture(scope="module")
def tiny(sample, tmp_path_factory):
    """design_tiny on sky130: the CI sample's gates linked into a fresh lib-dir, the rest characterised."""
    out, _ = sample
    lib_dir = tmp_path_factory.mktemp("design_lib")
    folder = lib_dir / "sky130" / "signoff-check"
    folder.mkdir(parents=True)
    for f in (out / "sky130" / "signoff-check").glob("*.lib"):
        (folder / f.name).symlink_to(f)
    work = tmp_path_factory.mktemp("design_work")
    r = subprocess.run([sys.executable, "-m", "hapgem", "design", str(CASES / "design_tiny.v"), "--top", "design_tiny",
                        "--kit", "sky130", "--corner", "tt_025C_1v80", "--lib-dir", str(lib_dir),
                        "--workdir", str(work), "--jobs", str(JOBS), "--report", str(work / "designs.md")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    return r, lib_dir, work


def test_design_prints_the_two_lines_and_the_table(tiny):
    r, lib_dir, work = tiny
    print(r.stdout)
    found = {m.group(1): m for m in LINE.finditer(r.stdout)}
    assert set(found) == {"total_power", "worst_arrival"}
    for m in found.values():
        kit, ours, err = float(m.group(2)), float(m.group(3)), float(m.group(4))
        assert kit > 0 and ours > 0
        assert err == pytest.approx(100 * (ours - kit) / kit, abs=0.01)
    # The cells the mapping needed beyond the sample were characterised into the lib-dir.
    made = {p.stem for p in (lib_dir / "sky130" / "signoff-check").glob("*.lib") if not p.is_symlink()}
    assert "sky130_fd_sc_hd__dfxtp_1" in made
    table = (work / "designs.md").read_text()
    assert "| sky130_fd_sc_hd__dfxtp_1 | 2 |" in table


def test_design_kit_side_is_report_power_of_the_same_netlist(tiny):
    """The kit's figures are OpenSTA's on the shipped library, the per-instance rows add up to the total."""
    _, _, work = tiny
    folder = work / "design_tiny_sky130_signoff-check"
    kit = load_kit("sky130")
    run = flows.design_sta([kit.shipped_liberty(load_corner(kit, "signoff-check"))], folder / "design_tiny.v",
                           "design_tiny", "clk", 10.0, 0.1)
    assert sum(v[3] for v in run["instances"].values()) == pytest.approx(run["power"]["total"], rel=1e-4)
    assert len(run["instances"]) == 4


@pytest.mark.parametrize("which", [pytest.param("total_power", marks=gap("design-total-power")), "worst_arrival"])
def test_design_within_ten_percent_of_the_kit(tiny, which):
    r, _, _ = tiny
    m = {m.group(1): m for m in LINE.finditer(r.stdout)}[which]
    print(m.group(0))
    assert abs(float(m.group(4))) <= 10.0


def test_design_needs_a_shipped_corner(tmp_path):
    with pytest.raises(HapgemError, match="sensor-sleep is not a shipped corner"):
        design_check.check_design([CASES / "design_tiny.v"], "design_tiny", "sky130", "sensor-sleep", tmp_path, tmp_path)
