"""The six-point liberty-based figure, the cell mix, and the reference flow end to end."""
import math
from pathlib import Path

import numpy as np
import pytest

from hapgem import HapgemError, cli
from hapgem.estimate import design, report
from hapgem.estimate import figure as estimate
from hapgem.liberty import read as lr

CASES = Path(__file__).parent / "cases"
SIX = CASES / "six_point.lib"

# Expected figures of six_point.lib at S = 0.1, f = 1 MHz, V = 2 V, energies in pJ (s in ns, l in pF).
#
# hg_nand2. Slew grid = union of its tables' slew axes {0.1,0.2,0.4,0.8} u {0.1,0.3} u {0.1,0.4}
#   = {0.1,0.2,0.3,0.4,0.8}; max_transition = min(A 0.5, B 0.6) = 0.5 -> span {0.1,0.2,0.3,0.4}:
#   fast 0.1, mid = span[(4-1)//2] = 0.2, slow 0.4. Y loads {0.01,0.02,0.04} u {0.01,0.03},
#   max_capacitance 0.03 -> min 0.01, max 0.03.
#   arc A: rise 0.01+0.02s+l, fall 0.002          -> (r+f)/2 = 0.006+0.01s+0.5l
#   arc B: rise 0.004+0.04s+l (load-major table,  -> (r+f)/2 = 0.003+0.02s+0.5l
#          extrapolated past s=0.3), fall 0.002
#   Y = mean over related pins = 0.0045+0.015s+0.5l; input pin A adds 0.01s
#   internal = 0.0045+0.025s+0.5l; switching = 0.5*l*V^2 = 2l.
#   Six points: mean s = (0.1+0.2+0.4)/3 = 0.23333, mean l = 0.02
#   internal = 0.0045+0.0058333+0.01 = 0.0203333 pJ; switching = 0.04 pJ; total 0.0603333 pJ
#   figure = 0.0603333e-12 J * 0.1 * 1e6 /s per MHz = 6.03333e-9 W/MHz.
# hg_inv. Slews {0.1,0.5}, no pin max_transition -> default 0.3 -> fast = mid = slow = 0.1;
#   no max_capacitance anywhere -> loads 0.01, 0.05. internal 0.01, switching mean 2*0.03 = 0.06
#   -> 0.07 pJ -> 7.0e-9 W/MHz.
# hg_tie: no internal power, no figure.
# Mix six_point_mix.csv: (3*6.03333 + 1*7.0)/4 = 6.275e-9 W/MHz, hg_tie (2) excluded.
NAND2 = 6.0333333e-9
INV = 7.0e-9
MIX = 6.275e-9


def test_six_point_arithmetic():
    figs = estimate.library_figures(SIX, activity=0.1)
    nand = figs["hg_nand2"]
    assert nand.slews == (0.1, 0.2, 0.4)
    assert nand.loads == {"Y": (0.01, 0.03)}
    points = [(s, l) for s in (0.1, 0.2, 0.4) for l in (0.01, 0.03)]
    for (s, l), p_int, p_sw in zip(points, nand.internal_w, nand.switching_w):
        assert math.isclose(p_int, (0.0045 + 0.025 * s + 0.5 * l) * 1e-12 * 0.1e6, rel_tol=1e-9)
        assert math.isclose(p_sw, 2 * l * 1e-12 * 0.1e6, rel_tol=1e-9)
    assert math.isclose(nand.w_per_mhz, NAND2, rel_tol=1e-6)
    inv = figs["hg_inv"]
    assert inv.slews == (0.1, 0.1, 0.1)
    assert inv.loads == {"Y": (0.01, 0.05)}
    assert math.isclose(inv.w_per_mhz, INV, rel_tol=1e-9)
    assert figs["hg_tie"] is None


def test_figure_scales_with_activity():
    f1 = estimate.library_figures(SIX, cells=["hg_inv"], activity=0.1)["hg_inv"].w_per_mhz
    f2 = estimate.library_figures(SIX, cells=["hg_inv"], activity=0.2)["hg_inv"].w_per_mhz
    assert math.isclose(f2, 2 * f1, rel_tol=1e-12)


def test_bilinear_like_opensta():
    t = lr.Table((lr.SLEW, lr.LOAD), (np.array([0.0, 1.0]), np.array([0.0, 2.0])), np.array([[0.0, 1.0], [2.0, 4.0]]))
    at = lambda s, l: t.at({lr.SLEW: s, lr.LOAD: l})
    assert at(0.5, 1.0) == pytest.approx(1.75)             # centre: mean of the corners
    assert at(0.0, 4.0) == pytest.approx(2.0)              # extrapolated along load
    assert at(2.0, 0.0) == pytest.approx(4.0)              # extrapolated along slew
    assert estimate.bounding_slews([0.1, 0.2, 0.4, 0.8], 0.8) == (0.1, 0.2, 0.8)
    assert estimate.bounding_slews([0.1, 0.2, 0.4], 0.05) == (0.1, 0.1, 0.1)


def test_mix_from_weights_and_cli(capsys):
    figs = estimate.library_figures(SIX, activity=0.1)
    counts = estimate.read_mix(CASES / "six_point_mix.csv", figs)
    mix = estimate.mix_figure(figs, counts)
    assert math.isclose(mix.w_per_mhz, MIX, rel_tol=1e-6)
    assert mix.excluded == {"hg_tie": 2}
    assert cli.main(["estimate", str(SIX), "--mix", str(CASES / "six_point_mix.csv")]) == 0
    out = capsys.readouterr().out
    assert "6.2750e-09 W/MHz over 4 instances" in out
    with pytest.raises(HapgemError, match="not in the library"):
        estimate.mix_figure(figs, {"hg_xor9": 1})


FLOPS = {"sky130": "sky130_fd_sc_hd__dfxtp_1", "sg13g2": "sg13g2_dfrbpq_1"}


def _finite_positive(*values):
    return all(math.isfinite(v) and v > 0 for v in values)


def test_prediction_end_to_end_on_the_ci_sample(seq_sample, tmp_path):
    # The CI sample (combinational cells and the sequential sample, signoff-check) stands in for the
    # libraries `make estimate` reads: pe_mix is mapped onto the shipped sky130 library and onto each
    # sample, report_power runs on every mapping, and the report and its plot are written.
    new = {(kit, "signoff-check"): [w["comb_lib"], w["seq_lib"]] for kit, w in seq_sample.items()}
    s = design.study(new, design.shipped_reference(), tmp_path / "work")
    ref = s.reference
    assert 300 <= ref.cells <= 5000
    assert not any("lpflow" in c or "clkbuf" in c for c in ref.counts)
    assert ref.dont_used["sky130_fd_sc_hd__lpflow_*"]          # the shipped library has them: kept out
    assert _finite_positive(ref.pref_w_per_mhz, ref.mix.w_per_mhz, *ref.report.values())
    assert len(s.conditions) == 2
    for c in s.conditions:
        p = c.prediction
        ours = {n for lib in c.libs for n in lr.cell_names(lib)}
        assert set(p.new.counts) <= ours and FLOPS[c.kit] in p.new.counts
        assert _finite_positive(p.new.pref_w_per_mhz, p.new.mix.w_per_mhz, p.predicted_w_per_mhz,
                                *p.new.report.values())
        assert math.isclose(p.predicted_w_per_mhz,
                            p.new.mix.w_per_mhz * ref.pref_w_per_mhz / ref.mix.w_per_mhz, rel_tol=1e-12)
        assert all(f is not None and _finite_positive(f.w_per_mhz) for f in c.figures.values())
        # The reference cut down to our cells: only sky130's cells are all in the reference library.
        assert (c.restricted is not None) == (c.kit == "sky130")
        if c.restricted is not None:
            assert set(c.restricted.reference.counts) <= ours
            assert _finite_positive(c.restricted.predicted_w_per_mhz)
    md, png = tmp_path / "report" / "power_estimate.md", tmp_path / "report" / "power_estimate.png"
    report.write_report(s, md, png)
    text = md.read_text()
    assert f"Pref-mat = {ref.pref_w_per_mhz:.4g} W/MHz" in text and f"Plib-mat = {ref.mix.w_per_mhz:.4g} W/MHz" in text
    for c in s.conditions:
        # Per gate per MHz against process, temperature and supply (issue 15).
        assert f"| {c.kit} | {c.corner} | tt | 25 C | {c.units.voltage:g} V |" in text
        assert f"{c.prediction.predicted_w_per_mhz:.4g}" in text
    assert "![per gate per MHz at every condition, and per cell](power_estimate.png)" in text
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_command_line_errors(tmp_path, capsys):
    assert cli.main(["estimate"]) == 1
    assert cli.main(["estimate", "--report", str(tmp_path / "r.md"), str(SIX)]) == 1
    assert cli.main(["estimate", "--report", str(tmp_path / "r.md"), "--lib-dir", str(tmp_path)]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 3 and all(line.startswith("hapgem: error: ") for line in err)
    assert "no merged library" in err[2]
    assert not (tmp_path / "r.md").exists()
