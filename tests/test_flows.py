"""The external-tool runners: real sta and yosys runs on small inputs."""
import math
from pathlib import Path

import pytest

from hapgem import HapgemError
from hapgem.checks import flows

CASES = Path(__file__).parent / "cases"
SG13G2 = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def test_count_problems_picks_warning_and_error_lines():
    log = "reading x\nWarning: a.lib line 3, odd\nfine\nERROR: bad\n  Error: worse\nno warnings here\n"
    assert flows.count_problems(log) == ["Warning: a.lib line 3, odd", "ERROR: bad", "Error: worse"]


def test_sta_and_yosys_read_clean_liberty():
    for lib in ("six_point.lib", "onecell_power.lib"):
        assert flows.count_problems(flows.sta_read_liberty([CASES / lib])) == []
        assert flows.count_problems(flows.yosys_read_liberty(CASES / lib)) == []


def test_tools_fail_loudly_on_broken_liberty():
    with pytest.raises(HapgemError, match="sta read_liberty: sta exited"):
        flows.sta_read_liberty([CASES / "broken.lib"])
    with pytest.raises(HapgemError, match="yosys read_liberty: yosys exited"):
        flows.yosys_read_liberty(CASES / "broken.lib")
    with pytest.raises(HapgemError, match="no such file"):
        flows.sta_read_liberty([CASES / "no_such.lib"])


def test_yosys_map_counts_cells(tmp_path):
    counts = flows.yosys_map(SG13G2, [CASES / "nand_not.v"], "nand_not", tmp_path / "nand_not.v")
    assert counts == {"sg13g2_inv_1": 1, "sg13g2_nand2_1": 1}
    assert "sg13g2_nand2_1" in (tmp_path / "nand_not.v").read_text()


def test_report_power_reproduces_the_opensta_guide():
    # docs/references/002: fall 1 fJ, rise 2 fJ at 0.1 ps slew and 0.1 fF load; a 1000 ps
    # clock and activity 0.1 give 1e8 transitions/s, so internal = 1.5 fJ * 1e8 = 1.50e-07 W;
    # switching = 0.5 * 0.1 fF * (1 V)^2 * 1e8 = 5.00e-09 W; leakage is the cell's 0.15 nW.
    power = flows.report_power([CASES / "onecell_power.lib"], CASES / "onecell_power.v", "one",
                               clock_port=None, period_ns=1.0, global_activity=0.1, input_activity=0.1,
                               input_transition_ns=0.0001, output_load_pf=0.0001)
    assert math.isclose(power["internal"], 1.50e-07, rel_tol=1e-5)
    assert math.isclose(power["switching"], 5.00e-09, rel_tol=1e-5)
    assert math.isclose(power["leakage"], 1.50e-10, rel_tol=1e-5)
    assert math.isclose(power["total"], 1.5515e-07, rel_tol=1e-5)


def test_parse_report_power_refuses_a_log_without_total():
    with pytest.raises(HapgemError, match="Total row"):
        flows.parse_report_power("Error: no design\n")
