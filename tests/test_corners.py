"""Operating conditions as data (issue 15).

hapgem/kit/corners.toml alone decides which conditions exist; a shipped corner is named as the kit
names it and compared with the kit's own tables exactly as signoff-check is; the low supply runs at
the slow section hot and the fast section cold; a cell that does not work at a condition is an error
naming cell and condition, and `hapgem function-check` says which cells fail where.

CI's extra corner: the combinational sample's inverter and NAND2 of sg13g2 at `slow_1p08V_125C` and of
sky130 at `ss_100C_1v60`, against the kit's tables of that corner with issue 15's bounds (delay and
slew median 10%, internal power 15%), each in the netlist view its kit's TOML names, the one `make`
characterises every condition from (sky130 extracted, sg13g2 schematic: sg13g2's extracted wiring
capacitance puts its rise_power 0.5-0.8 fJ above the kit's at every point, 52% median here, as at its
typical corner). Not met, each a GAPS.md row: sky130's ss delays (`sky130-ss-ff-tables`) and sg13g2's
rise_power at slow (`sg13g2-internal-rise-power`, as at its typical corner).
"""
import dataclasses
import subprocess
import sys

import pandas as pd
import pytest

from hapgem import HapgemError
from hapgem.characterize import combinational
from hapgem.characterize import pipeline as ch
from hapgem.checks import compare, flows, function_check
from hapgem.kit.kit import REFERENCE_CONDITION, corner_names, load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty.write import library_name
from conftest import JOBS
from gaps import gap

KITS = ("sky130", "sg13g2")
# The extra corner of CI, per kit: the sample's inverter and NAND2 on full grids.
EXTRA = {"sg13g2": ("slow_1p08V_125C", ["sg13g2_inv_1", "sg13g2_nand2_1"]),
         "sky130": ("ss_100C_1v60", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])}
# Issue 15: the same bounds as signoff-check on the extracted netlists.
BOUNDS = {"cell_rise": 0.10, "cell_fall": 0.10, "rise_transition": 0.10, "fall_transition": 0.10,
          "internal_power rise_power": 0.15, "internal_power fall_power": 0.15}
CORNER_GAPS = {**{("sky130", t): "sky130-ss-ff-tables" for t in ("cell_rise", "cell_fall", "fall_transition")},
               ("sg13g2", "internal_power rise_power"): "sg13g2-internal-rise-power"}


# --- the conditions themselves ----------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_shipped_corners_are_the_kits_own(kit_name):
    """Every condition with `shipped` has the kit's Liberty of that name, at the same supply and
    temperature; every condition's process section is in the kit's model include."""
    kit = load_kit(kit_name)
    names = corner_names(kit_name)
    shipped = [n for n in names if load_corner(kit, n).shipped]
    assert REFERENCE_CONDITION in shipped and len(shipped) >= 3, shipped   # typical, slow, fast
    for name in names:
        corner = load_corner(kit, name)
        assert kit.model_files(corner), name                  # the section's files are found
        head = lr.read_library(kit.shipped_liberty(corner), [])
        if corner.shipped:
            assert kit.shipped_liberty(corner).name.removesuffix(".lib").endswith(corner.shipped)
            assert lr.attr(head, "nom_voltage") == pytest.approx(corner.voltage), name
            assert lr.attr(head, "nom_temperature") == pytest.approx(corner.temperature), name
    # The low supply at the slow section hot and the fast section cold, beside the typical one.
    sleep = [load_corner(kit, n) for n in names if n.startswith("sensor-sleep")]
    assert {(c.section, c.voltage) for c in sleep} == {(s, sleep[0].voltage) for s in ("tt", "ss", "ff")}
    hot, cold = max(sleep, key=lambda c: c.temperature), min(sleep, key=lambda c: c.temperature)
    assert (hot.section, cold.section) == ("ss", "ff")


@pytest.mark.parametrize("kit_name", KITS)
def test_every_condition_names_its_library_by_pvt(kit_name):
    kit = load_kit(kit_name)
    names = {n: library_name(kit, load_corner(kit, n)) for n in corner_names(kit_name)}
    assert len(set(names.values())) == len(names), names
    if kit_name == "sky130":   # sky130 names its corners as we name libraries
        for n in names:
            corner = load_corner(kit, n)
            if corner.shipped:
                assert names[n].endswith(corner.shipped), (n, names[n])


def test_a_shipped_corner_by_the_kits_name():
    kit = load_kit("sky130")
    assert load_corner(kit, "tt_025C_1v80").name == "signoff-check"
    assert load_corner(kit, "ss_100C_1v60").section == "ss"
    sg = load_kit("sg13g2")
    assert load_corner(sg, "typ_1p20V_25C").name == "signoff-check"
    assert load_corner(sg, "fast_1p32V_m40C").temperature == -40


def test_unknown_condition_is_one_line(tmp_path):
    r = subprocess.run([sys.executable, "-m", "hapgem", "characterize", "--kit", "sky130", "--corner", "ss_200C_0v10",
                        "--cells", "sky130_fd_sc_hd__inv_1", "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert "unknown operating condition 'ss_200C_0v10'" in r.stderr and "sensor-sleep-ss-hot" in r.stderr
    assert not any(tmp_path.iterdir())


# --- a cell that does not work at a condition -------------------------------------------------------

def test_wrong_function_at_a_condition_is_an_error_naming_cell_and_condition():
    """A gate that settles to full rails but computes another function: the DC check alone would take
    it for that function; held against the kit's function, it is an error."""
    kit = load_kit("sg13g2")
    corner = load_corner(kit, "sensor-sleep-ss-hot")
    shipped = lr.read_library(kit.shipped_liberty(corner), ["sg13g2_nand2_1", kit.reference_inverter])
    setup = ch.make_setup(kit, corner, shipped)
    sub = kit.subckt("sg13g2_nand2_1")
    truth, _, run = combinational.dc_states(setup, sub, use_cache=True)
    combinational.kit_function_holds(setup, shipped, sub, truth, run.deck)   # the real one holds
    wrong = {o: {bits: 1 - v if bits == (1, 1) else v for bits, v in t.items()} for o, t in truth.items()}
    with pytest.raises(HapgemError, match=r"cell sg13g2_nand2_1 is not functional at sg13g2/sensor-sleep-ss-hot: "
                                          r"output Y is 1 in state A&B"):
        combinational.kit_function_holds(setup, shipped, sub, wrong, run.deck)


def test_function_check_says_which_cells_fail_where(monkeypatch):
    """The survey goes on past a cell that fails and names it with the reason; here the sg13g2
    inverter and NAND2 at the low supply hot and cold (both work), and at a supply of 0.12 V."""
    real = function_check.load_corner

    def with_a_dead_supply(kit, name):
        if name == "dead":
            return dataclasses.replace(real(kit, "sensor-sleep"), name="dead", voltage=0.12)
        return real(kit, name)

    monkeypatch.setattr(function_check, "load_corner", with_a_dead_supply)
    cells = ["sg13g2_inv_1", "sg13g2_nand2_1"]
    df = function_check.survey("sg13g2", ["sensor-sleep-ss-hot", "sensor-sleep-ff-cold", "dead"], cells, jobs=2)
    print(df[["condition", "cell", "functional"]].to_string())
    ok = df.set_index(["condition", "cell"]).functional
    assert ok["sensor-sleep-ss-hot"].all() and ok["sensor-sleep-ff-cold"].all()
    # At 0.12 V the inverter's DC states still reach the rails (its transient no longer settles),
    # the NAND2's stack does not.
    assert not ok["dead", "sg13g2_nand2_1"] and ok["dead", "sg13g2_inv_1"]
    (reason,) = df[~df.functional].reason
    assert reason.startswith("cell sg13g2_nand2_1 is not functional at sg13g2/dead: output Y sits at")
    text = function_check.markdown(df)
    assert "| sg13g2 | dead | tt | 25 | 0.12 | 2 | 1 |" in text and "- sg13g2 / dead: `sg13g2_nand2_1`" in text


# --- CI's extra corner against the kit's own tables ---------------------------------------------------

@pytest.fixture(scope="module")
def extra_corner(tmp_path_factory):
    out = tmp_path_factory.mktemp("corner")
    got = {}
    for kit, (corner, cells) in EXTRA.items():
        ch.characterize(kit, corner, cells, out, jobs=JOBS, use_cache=False)
        merged = ch.merge(out, kit, corner)
        got[kit] = (merged, compare.compare([out / kit / load_corner(load_kit(kit), corner).name], kit, corner)[0])
    return got


@pytest.mark.parametrize("kit", list(EXTRA))
def test_extra_corner_library_reads_clean_and_states_its_condition(extra_corner, kit):
    merged, _ = extra_corner[kit]
    corner = load_corner(load_kit(kit), EXTRA[kit][0])
    assert merged.name == f"{library_name(load_kit(kit), corner)}.lib"
    head = lr.read_library(merged, [])
    assert lr.attr(head, "nom_temperature") == corner.temperature
    assert lr.attr(head, "nom_voltage") == corner.voltage
    assert flows.count_problems(flows.sta_read_liberty([merged])) == []
    assert flows.count_problems(flows.yosys_read_liberty(merged)) == []


@pytest.mark.parametrize("kit, arc_type", [
    pytest.param(k, t, id=f"{k}-{EXTRA[k][0]}-{t}", marks=[gap(CORNER_GAPS[k, t])] if (k, t) in CORNER_GAPS else [])
    for k in EXTRA for t in BOUNDS])
def test_extra_corner_median_error_against_the_kits_tables(extra_corner, kit, arc_type):
    _, df = extra_corner[kit]
    (line,) = [l for l in compare.check_bounds(df, {arc_type: BOUNDS[arc_type]})]
    print(f"{kit} {EXTRA[kit][0]}: {line}")
    assert line.startswith("ok: ")
