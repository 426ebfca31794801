"""The six-point liberty-based figure, the cell mix, and the reference flow end to end."""
import math
from pathlib import Path

import numpy as np
import pytest

from hapgem import HapgemError, cli, estimate, pdk_root

CASES = Path(__file__).parent / "cases"
SIX = CASES / "six_point.lib"
SKY130 = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SG13G2 = pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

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
    t = estimate.Table((0.0, 1.0), (0.0, 2.0), np.array([[0.0, 1.0], [2.0, 4.0]]))
    assert t.at(0.5, 1.0) == pytest.approx(1.75)             # centre: mean of the corners
    assert t.at(0.0, 4.0) == pytest.approx(2.0)              # extrapolated along load
    assert t.at(2.0, 0.0) == pytest.approx(4.0)              # extrapolated along slew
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


def test_reference_flow_end_to_end(tmp_path):
    # The mature reference (pe_mix on shipped sky130) and, standing in for our library until it
    # exists, shipped sg13g2: exercises the prediction as one call. Not a result of ours.
    pred = estimate.predict([SG13G2], SKY130, tmp_path)
    for design in (pred.reference, pred.new):
        assert 300 <= design.cells <= 5000
        for key in ("internal", "switching", "leakage", "total"):
            assert math.isfinite(design.report[key]) and design.report[key] > 0
        assert math.isfinite(design.pref_w_per_mhz) and design.pref_w_per_mhz > 0
        assert math.isfinite(design.mix.w_per_mhz) and design.mix.w_per_mhz > 0
    assert not any("lpflow" in c for c in pred.reference.counts)
    assert math.isfinite(pred.predicted_w_per_mhz) and pred.predicted_w_per_mhz > 0
    print(f"reference: {pred.reference.cells} cells, {pred.reference.report}, "
          f"Pref-mat {pred.reference.pref_w_per_mhz:.4e} W/MHz, Plib-mat {pred.reference.mix.w_per_mhz:.4e} W/MHz")
