"""The conventions issue 21 fixed, held on their own, and on the sequential CI sample as written:

- every measured window's energy is checked settled (measure.check_settled): its bound, 5% of the
  window's energy or 0.03 fJ per volt of supply, with the cases just past it on each side;
- min_pulse_width is searched for each level the output can end at, and the larger is written;
- the library's limits are the kit's (default_max_transition x the slew grid's scale where it is
  scaled), each pin's max_transition and max_capacitance too;
- a clear or preset arc's internal_power names the one state it was measured in;
- pin capacitance is the settled input charge over the supply, whatever the cell.

The values themselves are held against an independent simulation in tests/test_independent.py."""
import re

import pytest

from hapgem.cells import seqarcs
from hapgem.cells.spec import Model, load_spec
from hapgem.characterize import pipeline as ch
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty import write
from hapgem.sim import constraint, measure

from conftest import SEQ


# --- the settling check ------------------------------------------------------------------------------

def _setup(kit="sky130"):
    k = load_kit(kit)
    shipped = lr.read_library(k.shipped_liberty(load_corner(k, "signoff-check")), [k.reference_inverter])
    return ch.make_setup(k, load_corner(k, "signoff-check"), shipped)


def _window(setup, whole_j: float, part_j: float, ws=0.0, we=10e-9, ramp=1e-9, out_v=(None, None)):
    """Measurement results of one window whose supplies' energy (the kit's reading) is whole_j to its
    end and part_j at its settling check, drawn from the first powered pin only, no settled current;
    out_v: output Y's voltage at the end and at the check, where Y switches."""
    res = {}
    first = setup.powered_sources()[0]
    v = setup.kit.pg_voltage(first, setup.corner)
    reading = {"power": 1.0, "mean": 0.5}[setup.kit.energy_reading]   # the mean halves one pin's charge
    for src in setup.kit.pg_pins:
        for q, il in (("q", "il"), ("qs", "is")):
            res[f"{q}_{src}_1".lower()] = 0.0
            res[f"{il}_{src}_1".lower()] = 0.0
    res[f"q_{first}_1".lower()] = -whole_j / v / reading
    res[f"qs_{first}_1".lower()] = -part_j / v / reading
    if out_v[0] is not None:
        res["v_y_1"], res["vs_y_1"] = out_v
        res["vt_y_1"] = out_v[1]   # not moving in the tail before the check
        res["vl_y_1"] = out_v[0]   # nor in the window's last tail
    return res, ws, we, ramp


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("energy_fj,part_share,settled", [
    (10.0, 1 - 0.99 * measure.SETTLE_SHARE, True),     # just inside 5% of the window's energy, below
    (10.0, 1 - 1.01 * measure.SETTLE_SHARE, False),    # just past it, below
    (10.0, 1 + 0.99 * measure.SETTLE_SHARE, True),     # just inside, above
    (10.0, 1 + 1.01 * measure.SETTLE_SHARE, False),    # just past, above
    (0.1, None, True),     # an energy near zero: the floor, 0.03 fJ per volt of supply, just inside
    (0.1, None, False),    # and just past it
])
def test_window_settling_bound_and_its_edges(kit, energy_fj, part_share, settled):
    setup = _setup(kit)
    whole = energy_fj * 1e-15
    if part_share is None:
        part_share = 1 - (0.99 if settled else 1.01) * measure.SETTLE_FLOOR_PER_VOLT * setup.vdd / whole
    res, ws, we, ramp = _window(setup, whole, whole * part_share)
    if settled:
        measure.check_settled(setup, res, 1, ws, we, ramp, [], {}, whole, whole, "test")
    else:
        with pytest.raises(measure.Unsettled, match="had not settled in window 1"):
            measure.check_settled(setup, res, 1, ws, we, ramp, [], {}, whole, whole, "test")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_an_output_edge_still_running_at_the_check_is_not_unsettled(kit):
    """A rising output half way at the check: the supplies still owe the load C*V*(V/2) of the kit's
    reading (sky130: all of it from the powered pins; sg13g2's mean: half); taken into account, the
    window has settled, and without it, it would not."""
    setup = _setup(kit)
    v, c = setup.vdd, 100e-15
    owed = {"power": 1.0, "mean": 0.5}[setup.kit.energy_reading] * c * v * v / 2
    whole = 200e-15
    res, ws, we, ramp = _window(setup, whole, whole - owed, out_v=(v, v / 2))
    measure.check_settled(setup, res, 1, ws, we, ramp, [("Y", "rise")], {"Y": c}, whole, whole, "test")
    with pytest.raises(measure.Unsettled):
        measure.check_settled(setup, res, 1, ws, we, ramp, [], {}, whole, whole, "test")


def test_settling_check_sits_three_quarters_through_the_settling():
    assert measure.settle_check_time(1e-9, 11e-9, 2e-9) == pytest.approx(9e-9)


def test_hidden_windows_scale_with_the_condition():
    """At sky130 sensor-sleep (edges 8.7x slower) a hidden-power window is 8.7x as long as at
    signoff-check: a fixed 2 ns wrote the clock's hidden fall_power 74-84% low (issue 21)."""
    setup = _setup("sky130")
    slow = setup.__class__(**{**setup.__dict__, "slew_scale": 8.7})
    assert slow.after_ramp(0.01) == pytest.approx(8.7 * setup.after_ramp(0.01))
    assert setup.after_ramp(0.01) == pytest.approx(measure.HIDDEN_SETTLE)
    assert setup.__class__(**{**setup.__dict__, "settle_stretch": 2.0}).after_ramp() == pytest.approx(2 * setup.settle)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_load_current_in_the_last_tail_is_not_leakage(kit):
    """An output still rising into its load in the window's last tail: the tail's supply current less
    that load current is the leakage taken out over the window (sky130 inv_1, 181 fF, fastest slew:
    282.7 fJ written in a 6 ns window, 301.1 fJ settled, before issue 21), and the swing still to come
    is added."""
    setup = _setup(kit)
    v, c, we, tail = setup.vdd, 100e-15, 10e-9, 1e-9
    res, ws, we, ramp = _window(setup, 0.0, 0.0, we=we)
    res.update({"v_y_1": 0.99 * v, "vl_y_1": 0.98 * v})
    k = {"power": 1.0, "mean": 0.5}[setup.kit.energy_reading]
    got = measure.settled_energy(setup, res, 1, ws, we, [("Y", "rise")], {"Y": c})
    want = k * c * v * (0.01 * v) + k * c * v * (0.01 * v) / tail * (we - ws)
    assert got == pytest.approx(want, rel=1e-9)
    assert measure.settled_energy(setup, res, 1, ws, we, [("Y", "fall")], {"Y": c}) == pytest.approx(
        {"power": 0.0, "mean": 0.5}[setup.kit.energy_reading] * c * v * (0.99 * v + 0.01 * v / tail * (we - ws)))


# --- min_pulse_width ---------------------------------------------------------------------------------

def _model(kit, cell):
    sub = load_kit(kit).subckt(cell)
    return Model(load_spec(cell, sub.inputs, sub.outputs), sub.inputs)


def test_min_pulse_width_is_searched_for_each_output_level():
    flop = _model("sky130", "sky130_fd_sc_hd__dfxtp_1")
    checks = constraint.min_pulse_widths(flop, "CLK", "rise")
    assert sorted(c.level for c in checks) == [0, 1] and {c.output for c in checks} == {"Q"}
    assert len({c.name for c in checks}) == 2
    gate = _model("sky130", "sky130_fd_sc_hd__dlclkp_1")
    assert len(constraint.min_pulse_widths(gate, "CLK", "rise")) == 1   # GCLK pulses one way only


def test_written_min_pulse_width_is_the_larger_search(seq_sample):
    """Against the sample's measurement table: each written min_pulse_width is the larger of its
    two searches, and the two differ (so taking the smaller would show)."""
    for kit, cells in SEQ.items():
        folder = seq_sample[kit]["seq_lib"].parent / kit / "signoff-check"
        for cell in cells:
            _, _, table = write.load_input(folder, cell)
            mpw = table[table.timing_type == "min_pulse_width"]
            info = lr.read_tables(seq_sample[kit]["seq"][cell], [cell])[cell]
            for (pin, kind), rows in mpw.groupby(["pin", "table"]):
                t = next(t for t in info.tables if t.timing_type == "min_pulse_width" and t.pin == pin
                         and t.table == kind)
                assert float(t.values.ravel()[0]) / info.units["time"] == pytest.approx(rows.value.max(), rel=1e-5)
                # The flops' high clock pulse needs 32-53% more with Q rising than falling (issue 21).
                if cell.endswith(("dfxtp_1", "dfrbpq_1")) and pin == "CLK" and kind == "rise_constraint":
                    assert len(rows) == 2 and rows.value.max() > 1.2 * rows.value.min(), (cell, rows.value.tolist())


# --- limits ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("scale", [1.0, 8.702])
def test_library_limits_are_the_kits(kit, scale):
    k = load_kit(kit)
    shipped = lr.read_library(k.shipped_liberty(load_corner(k, "signoff-check")), [k.reference_inverter])
    limits = dict(ch.library_limits(shipped, scale))
    want = {"sky130": {"default_max_transition": 1.5},
            "sg13g2": {"default_max_transition": 2.5074, "default_max_capacitance": 0.3, "default_max_fanout": 8}}[kit]
    assert set(limits) == set(want)
    for name, value in want.items():
        assert limits[name] == pytest.approx(value * (scale if name == "default_max_transition" else 1.0))


def test_sample_headers_carry_the_kits_limits(seq_sample):
    for kit in SEQ:
        text = seq_sample[kit]["seq_lib"].read_text()
        got = dict(re.findall(r"^\s*(default_max_\w+) : ([0-9.]+);", text, re.M))
        assert float(got["default_max_transition"]) == {"sky130": 1.5, "sg13g2": 2.5074}[kit], got
        if kit == "sg13g2":
            assert float(got["default_max_capacitance"]) == 0.3 and float(got["default_max_fanout"]) == 8
        assert "Limits as the kit's header and pins give them" in text


# --- clear and preset ----------------------------------------------------------------------------------

def test_clear_arc_names_its_state():
    model = _model("sg13g2", "sg13g2_dfrbpq_1")
    clear = next(a for a in seqarcs.delay_arcs(model) if a.related_pin == "RESET_B")
    assert clear.edges[0].when == "!CLK&!D"


def test_written_clear_power_has_a_when(seq_sample):
    text = seq_sample["sg13g2"]["seq"]["sg13g2_dfrbpq_1"].read_text()
    group = re.search(r'internal_power \(\) \{\s*related_pin : "RESET_B";\s*when : "([^"]+)";', text)
    assert group and group.group(1) == "!CLK&!D", "RESET_B -> Q internal_power must name its state"


# --- pin capacitance ---------------------------------------------------------------------------------

def test_pin_capacitance_is_the_settled_charge():
    assert measure.PIN_CAP_WINDOW == "edge"
    res = {"qin_1": -3e-15, "qramp_1": -1e-15}
    assert measure.pin_charge(res, 1) == pytest.approx(3e-15)
