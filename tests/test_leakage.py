"""Leakage per state against an independent DC simulation, split by source (issue 19, item 3).

hapgem/checks/leakage.py runs its own deck (one instance of the cell per state, sources at their DC
values, one `op`, gmin 1e-20 S) and its own reduction (the power every source delivers) on every
`leakage_power` state of the CI sample (tests/conftest.py), and holds our Liberty value to 2% of it.
The gate is fed, in memory, values just past its bound on each side; and the sky130 nor3_1 states with
C=1 are held to what issue 19 found: their leakage is the PMOS body current (VPB), and that current is
the gate-induced drain/source leakage (BSIM4 igidl + igisl) of the PMOS that C drives.
"""
import shutil

import pytest

from conftest import JOBS, VIEW
from hapgem import cli
from hapgem.characterize import pipeline as ch
from hapgem.checks import leakage

# Every combinational condition of the CI sample.
CONDITIONS = [("sky130", "signoff-check"), ("sg13g2", "signoff-check"), ("sg13g2", "sensor-sleep")]
NOR3 = "sky130_fd_sc_hd__nor3_1"
# What the nor3_1 states with C=1 are held to. Measured on the extracted netlist at tt, 25 C, 1.8 V
# (hapgem leakage, gmin 1e-20 S), in the four states: independent 2.701-2.708 pW, of which VPB
# 2.699-2.700 pW (a share of 0.9967-0.9997); the VPB current 1.4997-1.5002 pA against igidl + igisl
# 1.4991 pA (igisl of X4, the PMOS C drives, whose source is Y), so GIDL is within 0.02-0.07% of it;
# VPWR, the channel, 0.19-4.57 fA (4.57 with A = B = 0).
VPB_SHARE = 0.99     # VPB's part of the state's leakage, at least
GIDL_BOUND = 0.10    # |igidl + igisl - VPB current| / VPB current, at most


@pytest.fixture(scope="module")
def checked(sample):
    out, _ = sample
    return {(kit, corner): leakage.check([out / kit / corner], kit, corner, jobs=min(JOBS, 2))
            for kit, corner in CONDITIONS}


@pytest.mark.parametrize("kit,corner", CONDITIONS)
def test_every_leakage_state_within_2_percent_of_the_independent_run(checked, kit, corner):
    states, left_out = checked[kit, corner]
    assert states and not left_out
    w = leakage.worst(states)
    print(f"{kit} {corner}: {len(states)} states, worst {100 * leakage.error(w.ours, w.total):+.3f}% "
          f"({w.cell} {w.when}: ours {w.ours * 1e12:.5g} pW, independent {w.total * 1e12:.5g} pW), "
          f"bound {100 * leakage.BOUND:.0f}%")
    bad = leakage.failures(states)
    assert not bad, "\n".join(bad)


# The gate at its limit, fed in memory. Our values scaled past the bound must fail. Just inside the
# bound, the gate is fed the independent values scaled: our own values carry ngspice's floor on a
# source current (about 3e-17 A, 0.2% of the smallest sky130 state, nand2_1 !A&!B at 0.0176 pW), so a
# factor 1.019 or 0.981 on them can land past 2% on that state alone.
@pytest.mark.parametrize("factor", [1.021, 0.979])
@pytest.mark.parametrize("kit,corner", CONDITIONS)
def test_our_values_just_past_the_bound_fail(checked, kit, corner, factor):
    states, _ = checked[kit, corner]
    assert leakage.failures(states, {(s.cell, s.when): s.ours * factor for s in states})


@pytest.mark.parametrize("factor,fails", [(1.021, True), (0.979, True), (1.019, False), (0.981, False)])
@pytest.mark.parametrize("kit,corner", CONDITIONS)
def test_every_state_fails_just_past_the_bound_and_passes_just_inside(checked, kit, corner, factor, fails):
    states, _ = checked[kit, corner]
    bad = leakage.failures(states, {(s.cell, s.when): s.total * factor for s in states})
    assert len(bad) == (len(states) if fails else 0), "\n".join(bad)


def test_command_line_check_catches_one_state_3_percent_off(sample, tmp_path):
    # sg13g2 inv_1: ours and the independent run agree to 1e-5, so one value x1.03 is the one line.
    out, _ = sample
    src = out / "sg13g2" / "signoff-check" / "sg13g2_inv_1.lib"
    args = ["leakage", "--kit", "sg13g2", "--corner", "signoff-check", "--check", "--jobs", "1"]
    assert cli.main(args[:1] + [str(src)] + args[1:]) == 0
    text = src.read_text()
    at = text.index("value :", text.index("leakage_power ()"))
    end = text.index(";", at)
    for factor, rc in ((1.03, 1), (1.01, 0)):
        planted = tmp_path / f"x{factor}" / src.name
        planted.parent.mkdir()
        value = float(text[at + len("value :"):end])
        planted.write_text(text[:at] + f"value : {value * factor:.6g}" + text[end:])
        assert cli.main(args[:1] + [str(planted)] + args[1:]) == rc, factor


def body_findings(s: leakage.Held, vpb_power: float | None = None, gidl: float | None = None) -> list[str]:
    """What a nor3_1 state with C=1 is held to; vpb_power (W) and gidl (A) stand in for the measured
    ones where given (the gate's own test)."""
    vpb_power = s.delivered("VPB") if vpb_power is None else vpb_power
    gidl = s.gidl if gidl is None else gidl
    vpb_current = vpb_power / s.volts["VPB"]
    out = []
    if vpb_power / s.total < VPB_SHARE:
        out.append(f"{s.when}: VPB {vpb_power * 1e12:.4g} pW of {s.total * 1e12:.4g} pW")
    if abs(gidl - vpb_current) > GIDL_BOUND * vpb_current:
        out.append(f"{s.when}: igidl + igisl {gidl * 1e12:.4g} pA against VPB {vpb_current * 1e12:.4g} pA")
    return out


@pytest.fixture(scope="module")
def nor3_c_states(tmp_path_factory):
    """sky130 nor3_1 alone, characterised afresh on the first grid point, its states with C=1."""
    out = tmp_path_factory.mktemp("nor3")
    ch.characterize("sky130", "signoff-check", [NOR3], out, jobs=min(JOBS, 2), sample=1, view=VIEW)
    states, _ = leakage.check([out / "sky130" / "signoff-check"], "sky130", "signoff-check", jobs=1)
    shutil.rmtree(out)
    c = [s for s in states if s.inputs["C"] == 1]
    assert len(c) == 4
    return c


def test_nor3_leakage_with_c_high_is_the_gidl_of_the_pmos_c_drives(nor3_c_states):
    for s in nor3_c_states:
        x4 = next(d for d in s.devices if d[0] == "X4")
        print(f"nor3_1 {s.when}: {s.total * 1e12:.4f} pW, VPB {s.delivered('VPB') * 1e12:.4f} pW "
              f"({-s.current['VPB'] * 1e12:.4f} pA), igidl + igisl {s.gidl * 1e12:.4f} pA (X4 {x4[3] * 1e12:.4f} pA), "
              f"VPWR {-s.current['VPWR'] * 1e15:.2f} fA, ours {s.ours * 1e12:.4f} pW")
        assert not body_findings(s)
        assert x4[3] > 0.99 * s.gidl   # X4's source-side GIDL (its source is Y) is nearly all of it


@pytest.mark.parametrize("share,fails", [(VPB_SHARE - 0.001, True), (VPB_SHARE + 0.001, False)])
def test_vpb_share_gate_at_its_limit(nor3_c_states, share, fails):
    for s in nor3_c_states:
        vpb = share * s.total
        # The GIDL held against the VPB current this stands for, so only the share is at its limit.
        assert bool(body_findings(s, vpb_power=vpb, gidl=vpb / s.volts["VPB"])) == fails


@pytest.mark.parametrize("factor,fails", [(1.11, True), (0.89, True), (1.09, False), (0.91, False)])
def test_gidl_gate_at_its_limit(nor3_c_states, factor, fails):
    for s in nor3_c_states:
        assert bool(body_findings(s, gidl=s.gidl * factor)) == fails
