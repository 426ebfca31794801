"""Power against the kits' tables (issues 11 and 19).

On the CI samples (tests/conftest.py: the combinational and the sequential cells together): the
medians of leakage_power, cell_leakage_power and hidden power (internal_power on input pins) within
issue 11's 25% of the shipped tables, per kit (sky130's leakage is held against an independent DC run
instead, tests/test_leakage.py), a figure listed in GAPS.md marked gap() with its row; the two
leakage readings issue 11 changed, each on the state that showed it. Issue 19: each kit's energy
reading checked against its own tables, not fitted; the gates of the internal-power bound, the
energy floor and the 1 fJ bound on xor2_1, each with cases just past it; --check failing an arc
type with no data."""
import dataclasses
import functools

import numpy as np
import pandas as pd
import pytest

from conftest import JOBS, SAMPLE
from hapgem import HapgemError
from gaps import gap
from hapgem.characterize import combinational
from hapgem.characterize import pipeline as ch
from hapgem.checks import compare, power_study
from hapgem.kit.kit import ENERGY_READINGS, load_corner, load_kit
from hapgem.kit import kit as kit_module
from hapgem.liberty import read as lr
from hapgem.liberty.write import load_input
from hapgem.sim import measure

# The figures of issue 11 the CI sample does not meet yet: their rows of GAPS.md.
LISTED = {"sg13g2-hidden-power"}
FIGURES = {f"{kit}-{group.replace('_', '-')}": (kit, group)
           for kit in ("sky130", "sg13g2") for group in compare.POWER_BOUNDS if group in compare.bounds(kit)}


@pytest.mark.parametrize("row", [pytest.param(r, marks=gap(r)) if r in LISTED else r for r in FIGURES])
def test_leakage_and_hidden_power_median_within_25_percent(sample_errors, row):
    kit, group = FIGURES[row]
    df = sample_errors[kit, "both"]
    e = compare.figures(df)[lambda d: d.arc_type == group].error.abs()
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


@functools.cache
def _kit_tables(name):
    kit = load_kit(name)
    corner = load_corner(kit, "signoff-check")
    path = kit.shipped_liberty(corner)
    return kit, corner, lr.read_tables(path, lr.cell_names(path))


# How far a kit's median slope of energy against load may sit from the one its stated reading gives
# (per V^2): measured sky130 +0.4961 / -0.4960 (359 gates), sg13g2 -0.0008 / -0.0009 (68 gates); the
# other reading lies 0.5 away.
SLOPE_TOLERANCE = 0.02


def slope_within(got: tuple[float, float], want: tuple[float, float]) -> bool:
    return max(abs(got[0] - want[0]), abs(got[1] - want[1])) <= SLOPE_TOLERANCE


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_the_kits_tables_book_energy_as_their_toml_says(name):
    """Issue 19: a convention is stated and checked, not calibrated. The kit's TOML names the reading
    ([energy]); less C*V^2/2 on each edge, its tables must then move with load by (the reading's share
    of C*V^2 on that edge) - 1/2 per V^2: the powered pins +1/2 rising and -1/2 falling, the mean 0 and 0.
    Every 2-D rise_power and fall_power table of every gate of the kit's library, median per edge. The
    other reading is held too: it must be off by more than the tolerance."""
    kit, corner, infos = _kit_tables(name)
    gates = {n: i for n, i in infos.items() if i.kind == "combinational"}
    got = power_study.kit_slopes(gates, corner.voltage)
    print(f"{name}: {len(gates)} gates, rise_power {got[0]:+.4f} V^2, fall_power {got[1]:+.4f} V^2, "
          f"reading {kit.energy_reading!r}")
    for reading in ENERGY_READINGS:
        raw = power_study.RAW_SLOPE[reading]
        want = (raw[0] - measure.LOAD_SHARE, raw[1] - measure.LOAD_SHARE)
        assert slope_within(got, want) == (reading == kit.energy_reading), \
            f"{name}: reading {reading} predicts {want}, the kit's tables give {got}"


@pytest.mark.parametrize("off,passes", [(0.021, False), (-0.021, False), (0.019, True), (-0.019, True)])
def test_the_slope_gate_fails_just_past_its_tolerance(off, passes):
    for edge in (0, 1):
        got = [0.5, -0.5]
        got[edge] += off
        assert slope_within(tuple(got), (0.5, -0.5)) == passes


# The bound of issue 19 on the CI sample: sky130 fall_power median on the extracted netlists.
FALL_BOUND = compare.MEDIAN_BOUNDS["internal_power fall_power"]


def _scaled(info: lr.CellInfo, factor: float) -> lr.CellInfo:
    """The kit's own cell with every output energy table times factor, as if it were ours."""
    tables = [dataclasses.replace(t, values=t.values * factor)
              if t.table in ("rise_power", "fall_power") and t.related_pin else t for t in info.tables]
    return dataclasses.replace(info, tables=tables)


@pytest.mark.parametrize("factor,passes", [(1.16, False), (0.84, False), (1.14, True), (0.86, True)])
def test_fall_power_check_fails_just_past_its_bound(factor, passes):
    """The check of the CI sample's fall_power median, fed the kit's own tables of the sample's cells
    scaled by factor: 16% off on either side must fail the 15% bound, 14% off must pass."""
    _, _, infos = _kit_tables("sky130")
    df = pd.concat([compare.compare_cell(_scaled(infos[c], factor), infos[c])[0] for c in SAMPLE["sky130"]], ignore_index=True)
    (line,) = [l for l in compare.check_bounds(df, {"internal_power fall_power": FALL_BOUND})]
    print(f"x{factor}: {line}")
    assert line.startswith("ok") == passes


def test_when_states_do_not_depend_on_the_order_of_the_pins():
    # Our clock gates list the internal node M0 before GCLK, sky130's after: their leakage `when`s
    # were never matched, and the clock gates were left out of the leakage figures.
    ours = lr.CellInfo("g", ("CLK", "GATE"), ("M0", "GCLK"), {}, "statetable", [])
    kits = lr.CellInfo("g", ("GATE", "CLK"), ("GCLK", "M0"), {}, "statetable", [])
    for when in ("!CLK&!GATE&!GCLK", "CLK&GATE&GCLK", "CLK&!GATE"):
        assert compare.when_states(when, ours) == compare.when_states(when, kits)


# --- issue 19: the sensitisation a kit's table without `when` describes -----------------------------

XOR2 = "sky130_fd_sc_hd__xor2_1"
# Every point of xor2_1's tables of the sensitisation the kit's describe (its negative-unate arcs:
# the other input high) within this of the kit's, in fJ (issue 19).
XOR2_FJ = 1.0


@pytest.fixture(scope="module")
def xor2_rows(tmp_path_factory):
    """sky130 xor2_1 on the CI sample's grid (extracted), its measurement table beside the Liberty."""
    out = tmp_path_factory.mktemp("xor2")
    folder = out / "sky130" / "signoff-check"
    ch.characterize("sky130", "signoff-check", [XOR2], out, jobs=JOBS, sample=2, view="extracted", tables=folder)
    df, _ = compare.compare([folder], "sky130", "signoff-check")
    return df[df.arc_type.str.startswith("internal_power")]


def worst_fj(rows: pd.DataFrame) -> float:
    return float(rows["diff"].abs().max())


@gap("sky130-xor2-energy-1fj")
def test_xor2_energies_of_the_described_sensitisation_within_1fj(xor2_rows):
    held = xor2_rows[xor2_rows.matched == "sensitisation"]
    for arc, g in held.groupby("arc"):
        print(f"{arc}: worst {worst_fj(g):.3f} fJ, median {g['diff'].abs().median():.3f} fJ")
    # Both pins, rise and fall, the sample's 2 x 2 points: the `when` of the other input high only.
    assert len(held) == 2 * 2 * 4 and set(held.arc.str.extract(r'when "(\w+)"')[0]) == {"A", "B"}
    assert (xor2_rows.matched != "exact").all()   # our mean of both senses is held against nothing
    assert worst_fj(held) <= XOR2_FJ


@pytest.mark.parametrize("shift_fj,passes", [(1.01, False), (-1.01, False), (0.99, True), (-0.99, True)])
def test_the_1fj_bound_fails_just_past_it(shift_fj, passes):
    """The kit's own xor2_1 energies shifted by just over and just under 1 fJ, held against the kit."""
    _, _, infos = _kit_tables("sky130")
    kit = infos[XOR2]
    shifted = dataclasses.replace(kit, tables=[
        dataclasses.replace(t, values=t.values + shift_fj * 1e-15)
        if t.table in ("rise_power", "fall_power") and t.related_pin else t for t in kit.tables])
    df, _ = compare.compare_cell(shifted, kit)
    worst = worst_fj(df[df.arc_type.str.startswith("internal_power")])
    print(f"shift {shift_fj:+.2f} fJ: worst {worst:.4f} fJ")
    assert (worst <= XOR2_FJ) == passes


def test_check_fails_an_arc_type_with_no_data():
    """compare --check: an arc type with no point compared fails (it used to pass); inv_1 has no
    hidden-power toggle, so its hidden_power figure is not measured."""
    _, _, infos = _kit_tables("sky130")
    inv = infos["sky130_fd_sc_hd__inv_1"]
    df, _ = compare.compare_cell(inv, inv)
    lines = compare.check_bounds(df, {"hidden_power": 0.25, "internal_power rise_power": 0.15})
    print("\n".join(lines))
    assert lines[0].startswith("FAIL: hidden_power") and "not measured" in lines[0]
    assert lines[1].startswith("ok: internal_power rise_power")


# At most this share of the kit's values may lie under a floor (issue 19: a floor sits below the
# quantity it guards).
FLOOR_SHARE = 0.01


def _kit_values(name: str) -> dict[str, np.ndarray]:
    _, _, infos = _kit_tables(name)
    values = {q: [] for q in compare.FLOORS}
    for info in infos.values():
        if info.kind == "combinational":
            for t in info.tables:
                if t.quantity in values:
                    values[t.quantity] += list(abs(t.values.ravel()))
    return {q: np.array(v) for q, v in values.items()}


def floor_guards(values: np.ndarray, floor: float) -> bool:
    return float((values < floor).mean()) <= FLOOR_SHARE


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_floors_sit_below_the_quantities_they_guard(name):
    """Each floor of compare under at most 1% of the values of the kit's gate tables (measured:
    sky130 leakage 0.08% of 4889 states, the few fW ones; sg13g2 leakage 0.79% of 509, cells that
    book 0; energy 0.01% / 0.22%). The gate, per quantity, fed a floor with 1.1% of the values under
    it (must fail) and one with 0.9% (must pass); and sky130's old 10 pW leakage floor must fail."""
    values = _kit_values(name)
    for quantity, floor in compare.FLOORS.items():
        v = values[quantity]
        print(f"{name} {quantity}: floor {floor:g}, smallest {v.min():.3g}, median {np.median(v):.3g}, "
              f"{100 * (v < floor).mean():.2f}% of {len(v)} values under it")
        assert floor_guards(v, floor)
        ranked = np.sort(v)
        just_past = np.nextafter(ranked[int(0.011 * len(v))], np.inf)   # over 1.1% of the values under it
        assert not floor_guards(v, just_past) and floor_guards(v, ranked[int(0.009 * len(v))])
    if name == "sky130":   # the 10 pW floor issue 19 replaced sat above most of sky130's states
        assert not floor_guards(values["leakage"], 10e-12)


# --- sequential cells (issue 20) ----------------------------------------------------------------------

# Issue 20's bounds on the sequential CI sample (a flop, a latch and the clock gates of each kit, first
# grid point): the clocked output arcs' internal_power as each kit books them, median per edge 15%;
# hidden power per measured state against the kit's table of that state, 25%.
SEQ_BOUNDS = {"internal_power rise_power": 0.15, "internal_power fall_power": 0.15, "hidden_power": 0.25}
# Not met on the sample (GAPS.md; the default cells on full grids, sg13g2 from its schematic view as
# `make` characterises it, meet them): sky130's fall_power at the first grid point; sg13g2 from the
# extracted netlists, whose wiring capacitance the kit's tables do not hold.
SEQ_LISTED = {("sky130", "internal_power fall_power"): "sky130-sequential-fall-power-sample",
              ("sg13g2", "internal_power rise_power"): "sg13g2-extracted-internal-power",
              ("sg13g2", "internal_power fall_power"): "sg13g2-extracted-internal-power",
              ("sg13g2", "hidden_power"): "sg13g2-hidden-power"}


@pytest.mark.parametrize("kit,group", [
    pytest.param(k, g, id=f"{k}-{g.replace(' ', '-')}", marks=[gap(SEQ_LISTED[k, g])] if (k, g) in SEQ_LISTED else [])
    for k in ("sky130", "sg13g2") for g in SEQ_BOUNDS])
def test_sequential_power_median_against_the_kits_tables(sample_errors, kit, group):
    df = compare.figures(sample_errors[kit, "seq"])
    e = df[df.arc_type == group]
    print(compare.summarise(e, ["cell"]).to_string() if len(e) else "nothing compared")
    assert len(e), f"{kit} {group}: nothing compared on the sequential sample"
    assert e.error.abs().median() <= SEQ_BOUNDS[group]


@pytest.mark.parametrize("edit,message", [
    (('clock_gate = "de-embedded"', 'clock_gate = "whole"'), "clock_gate must be de-embedded"),
    (('latch = "de-embedded"\n', ''), r"must name ff, latch, clock_gate"),
    (('ff = "de-embedded"', 'ff = "halved"'), "ff = 'halved' is not one of de-embedded, whole"),
])
def test_a_kit_toml_with_a_wrong_clocked_convention_is_refused(tmp_path, monkeypatch, edit, message):
    """[energy.clocked] names how each sequential kind books the clock's edge; a missing kind, an
    unknown value, or a clock gate booking the whole edge (its state is no pin a `when` could name)
    is a one-line error."""
    text = (kit_module.KITS_DIR / "sky130.toml").read_text()
    assert edit[0] in text
    (tmp_path / "sky130.toml").write_text(text.replace(edit[0], edit[1], 1))
    monkeypatch.setattr(kit_module, "KITS_DIR", tmp_path)
    with pytest.raises(HapgemError, match=message):
        kit_module.load_kit("sky130")


def clocked_errors(lib_path, cell: str, shipped: lr.CellInfo) -> pd.DataFrame:
    """Per point of a written cell's clocked output arcs (the measurement table beside the file):
    |error| against the kit's table of the energy as written and as the other convention would book
    it (the holding edge's share, column clock_edge, added back or taken out)."""
    header, _, table = load_input(lib_path.parent, cell)
    units = lr.read_tables(lib_path, [cell])[cell].units
    de_embedded = load_kit(header["kit"]["name"]).clocked_energy
    rows = table[table.clock_edge.notna() & table.table.isin(["rise_power", "fall_power"])] \
        if "clock_edge" in table else table.iloc[:0]
    out = []
    for _, r in rows.iterrows():
        (kit_t,) = [t for t in shipped.tables if (t.pin, t.related_pin, t.table, t.when) == (r.pin, r.related_pin, r.table, "")]
        ref = kit_t.at({lr.SLEW: r.index_1 * units["time"], "related_pin_transition": r.index_1 * units["time"],
                        lr.LOAD: r.index_2 * units["cap"]})
        kind = {"ff": "ff", "latch": "latch", "statetable": "clock_gate"}[shipped.kind]
        sign = 1 if de_embedded[kind] == "de-embedded" else -1
        written, other = r.value * units["energy"], (r.value + sign * r.clock_edge) * units["energy"]
        out.append({"cell": cell, "kind": kind, "stated": de_embedded[kind],
                    "written": abs(written - ref) / abs(ref), "other": abs(other - ref) / abs(ref)})
    return pd.DataFrame(out)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_each_kind_books_the_clock_edge_as_the_kits_tables_do(seq_sample, kit_name):
    """Issue 20: each kit's TOML says per sequential kind whether a clocked output arc books the whole
    clock edge or the edge less the same edge with the output holding; checked, not fitted: on the
    sequential sample, per kind, the stated convention's median |error| against the kit's tables must
    be below the other's (measured at the first grid point: sky130 dfxtp_1 +14.6% de-embedded against
    +115% whole; sg13g2 dfrbpq_1 -4.3% whole against -45%, dlhq_1 -3.6% de-embedded against +62%,
    slgcp_1 -6.0% against +75%)."""
    kit = load_kit(kit_name)
    shipped_path = kit.shipped_liberty(load_corner(kit, "signoff-check"))
    frames = [clocked_errors(path, cell, lr.read_tables(shipped_path, [cell])[cell])
              for cell, path in seq_sample[kit_name]["seq"].items()]
    df = pd.concat(frames, ignore_index=True)
    summary = df.groupby(["kind", "stated"])[["written", "other"]].median()
    print(summary.to_string())
    assert set(summary.index.get_level_values("kind")) == {"ff", "latch", "clock_gate"}
    assert (summary.written < summary.other).all()
