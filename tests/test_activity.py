"""Issue 19, item 2: what keeps OpenSTA's report_power right on a one-cell netlist, held against a
transistor-level run with random inputs (hapgem/estimate/activity.py, `hapgem power-playback`).

sky130 xor2_1 (extracted netlist, as tests/conftest.py characterises) and sg13g2 xor2_1 (its kit's
view), non-unate, so that each output group holds the mean of both senses' sensitisations, are
characterised on the sample grid (sample=2) into this module's folder, in the session's empty cache,
and played for 200 clock periods at the sample's second slew and second load: OpenSTA's total with
our Liberty within BOUND of the supplies' energy. The gate has a case just past it on each side: the
Liberty's internal energies scaled in memory so that report_power lands 5.5% high and 5.5% low
(the scale computed from the measured parts: internal scales, switching and leakage do not), and
both must fail."""
import pytest

from conftest import JOBS
from test_playback import _scale_energies

from hapgem import HapgemError
from hapgem.characterize import pipeline as ch
from hapgem.cli import main
from hapgem.estimate import activity as act

CASES = {"sky130": ("sky130_fd_sc_hd__xor2_1", "extracted"), "sg13g2": ("sg13g2_xor2_1", None)}
CYCLES, ACTIVITY, SEED = 200, 0.3, 1
PAST = act.BOUND + 0.005


@pytest.fixture(scope="module")
def played(tmp_path_factory):
    out = tmp_path_factory.mktemp("activity")
    got = {}
    for kit, (cell, view) in CASES.items():
        (lib,) = ch.characterize(kit, "signoff-check", [cell], out, jobs=JOBS, view=view, sample=2).written
        slew, load = act.grid_point(lib, cell, 1, 1)
        got[kit] = act.power_playback(lib, kit, "signoff-check", cell, CYCLES, ACTIVITY, SEED, slew, load, JOBS)
    return got


def test_report_power_within_bound_of_the_transistor_run(played):
    for kit, r in played.items():
        print("\n".join(f"{kit}: {line}" for line in r.lines()))
        assert r.stim.measured_cycles == CYCLES - 4 * act.WARMUP_CYCLES   # 4 balanced runs of 50
        assert r.sta["internal"] > 0 and r.sta["switching"] > 0
    bad = [f"{kit}: {r.line()}" for kit, r in played.items() if not r.within()]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_prediction_just_past_the_bound_fails(played, tmp_path, side):
    for kit, r in played.items():
        aim = side * PAST
        scale = ((1 + aim) * r.spice_w - r.sta["switching"] - r.sta["leakage"]) / r.sta["internal"]
        planted = tmp_path / f"{kit}_{side:+d}.lib"
        planted.write_text(_scale_energies(r.lib.read_text(), scale))
        sta = r.report_power(planted)
        error = r.error(sta)
        print(f"{kit}: internal energies x {scale:.4f}: sta {sta['total']:.6e} W, error {error:+.2%}")
        assert abs(error - aim) < 0.001, f"{kit}: the plant landed at {error:+.2%}, not {aim:+.2%}"
        assert not act.within(error), f"{kit}: report_power {error:+.2%} off passed the {act.BOUND:.0%} gate"


def test_bad_input_is_one_line(played, capsys):
    lib = played["sky130"].lib
    cases = {"unknown cell": ["--cell", "sky130_fd_sc_hd__nor2_1"],
             "too few cycles": ["--cell", CASES["sky130"][0], "--cycles", "30"],
             "activity above 1": ["--cell", CASES["sky130"][0], "--activity", "1.5"]}
    for what, extra in cases.items():
        assert main(["power-playback", str(lib), "--kit", "sky130", "--corner", "signoff-check", *extra]) == 1, what
        err = capsys.readouterr().err.strip()
        assert err.startswith("hapgem: error:") and "\n" not in err, f"{what}: {err}"
    with pytest.raises(HapgemError, match="no group|no output internal_power"):
        act.whenless_copy(lib.read_text().replace('when : "', 'sdf_cond : "'), CASES["sky130"][0])
