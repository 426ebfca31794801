"""Leakage and hidden power against the kits' tables (issue 11, studies 2 and 3).

On the CI samples (tests/conftest.py: the combinational and the sequential cells together): the
medians of leakage_power, cell_leakage_power and hidden power (internal_power on input pins) within
issue 11's 25% of the shipped tables, per kit, a figure listed in GAPS.md marked gap() with its row;
and the two readings the studies changed, each on the state that showed it
(reports/leakage_study.md, reports/hidden_power_study.md)."""
import pytest

from gaps import gap
from hapgem.characterize import combinational
from hapgem.characterize import pipeline as ch
from hapgem.checks import compare
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import measure

# The figures of issue 11 the CI sample does not meet yet: their rows of GAPS.md.
LISTED = {"sky130-leakage-power", "sg13g2-hidden-power"}
FIGURES = {f"{kit}-{group.replace('_', '-')}": (kit, group)
           for kit in ("sky130", "sg13g2") for group in compare.POWER_BOUNDS}


@pytest.mark.parametrize("row", [pytest.param(r, marks=gap(r)) if r in LISTED else r for r in FIGURES])
def test_leakage_and_hidden_power_median_within_25_percent(sample_errors, row):
    kit, group = FIGURES[row]
    df = sample_errors[kit, "both"]
    e = df[(df.matched == "exact") & (df.arc_type == group)].error.abs()
    bound = compare.POWER_BOUNDS[group]
    print(f"{row}: n={len(e)} median {100 * e.median():.1f}% p90 {100 * e.quantile(0.9):.1f}% "
          f"(bound {100 * bound:.0f}%)")
    assert len(e), f"{kit} {group}: nothing matched on this sample"
    assert e.median() <= bound


def _leakage(df, cell, when):
    row = df[(df.cell == cell) & (df.arc_type == "leakage_power") & (df.arc.str.contains(f'when "{when}"', regex=False))]
    assert len(row) == 1, f"{cell} leakage_power when {when}: {len(row)} rows"
    return row.iloc[0]


def test_gmin_no_longer_sets_sky130_off_state_leakage(sample_errors):
    # inv_1 with A=0: 0.196 pW shipped; ngspice's default gmin made it 3.46 pW (+1670%).
    r = _leakage(sample_errors["sky130", "both"], "sky130_fd_sc_hd__inv_1", "!A")
    print(f"inv_1 when !A: ours {r.ours * 1e12:.3f} pW, shipped {r.shipped * 1e12:.3f} pW")
    assert r.ours < 2 * r.shipped


def test_sg13g2_leakage_counts_the_gate_current_of_inputs_held_high(sample_errors):
    # nand2_1 with A=B=1: the two inputs feed 2 x 21 pA of gate current; without it 108 pW of 165.
    r = _leakage(sample_errors["sg13g2", "both"], "sg13g2_nand2_1", "A&B")
    print(f"nand2_1 when A&B: ours {r.ours * 1e12:.1f} pW, shipped {r.shipped * 1e12:.1f} pW")
    assert abs(r.error) <= 0.10


def _setup(name):
    kit = load_kit(name)
    corner = load_corner(kit, "signoff-check")
    return kit, ch.make_setup(kit, corner, lr.read_library(kit.shipped_liberty(corner), [kit.reference_inverter]))


def test_leakage_decks_set_their_own_gmin():
    kit, setup = _setup("sky130")
    _, _, run = combinational.dc_states(setup, kit.subckt(kit.reference_inverter), use_cache=True)
    assert f".option gmin={measure.LEAKAGE_GMIN:g}" in run.deck.text
    assert measure.LEAKAGE_GMIN <= 1e-15


def test_hidden_power_reads_the_supplies_as_the_kit_does():
    """The weight of the powered pins' reading follows from the kit's load shares: sky130's tables read
    its power pins alone, sg13g2's the mean of power and ground; hidden windows use it, switching
    windows keep the mean less the load shares."""
    weights = {name: _setup(name)[1].power_weight for name in ("sky130", "sg13g2")}
    print(weights)
    assert weights["sky130"] == pytest.approx(1.0, abs=0.01)
    assert weights["sg13g2"] == pytest.approx(0.5, abs=0.01)
    m = measure.DEFAULT_ENERGY
    assert m.for_window(switching=True).supplies == "both"
    assert m.for_window(switching=False).supplies == "kit"


def test_when_states_do_not_depend_on_the_order_of_the_pins():
    # Our clock gates list the internal node M0 before GCLK, sky130's after: their leakage `when`s
    # were never matched, and the clock gates were left out of the leakage figures.
    ours = lr.CellInfo("g", ("CLK", "GATE"), ("M0", "GCLK"), {}, "statetable", [])
    kits = lr.CellInfo("g", ("GATE", "CLK"), ("GCLK", "M0"), {}, "statetable", [])
    for when in ("!CLK&!GATE&!GCLK", "CLK&GATE&GCLK", "CLK&!GATE"):
        assert compare.when_states(when, ours) == compare.when_states(when, kits)
