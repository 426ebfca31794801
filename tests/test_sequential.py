"""Sequential cells (issue 4) on the CI sample: a flop, a latch and the clock gates of each kit, written
from scratch on the first point of every grid (fastest slews, smallest load; the header says so),
plus the engine's combinational sample, which the netlists and the mapping need (tests/conftest.py).

Checked: the spec's model and a planted wrong spec; the Liberty groups a library engineer expects;
OpenSTA borrowing through each written latch and clock-gating checks on each written gate; Yosys
mapping with each written library and read_liberty without -lib; the setup bisection re-simulated outside its deck."""
import os
import re
from pathlib import Path

import pytest

from hapgem import HapgemError
from hapgem.cells import logic, seqarcs
from hapgem.cells import spec as cell_spec
from hapgem.cells.seqarcs import Step
from hapgem.characterize import pipeline as ch
from hapgem.characterize import sequential
from hapgem.checks import flows
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import functional, spice, stimulus

from conftest import JOBS, SAMPLE, SEQ, VIEW

CASES = Path(__file__).parent / "cases"
SHIPPED = {"sky130": "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
           "sg13g2": "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"}


# --- the spec and its model ------------------------------------------------------------------------

def test_model_follows_liberty_semantics():
    kit = load_kit("sg13g2")
    sub = kit.subckt("sg13g2_sdfbbp_1")
    m = cell_spec.Model(cell_spec.load_spec(sub.cell, sub.inputs, sub.outputs), sub.inputs)
    rest = m.rest()
    assert rest == {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0, "SET_B": 1}
    # The scan mux at the capturing edge, then clear and preset together give H, L.
    seq = [{**rest, "SCE": 1, "SCD": 1}, {**rest, "SCE": 1, "SCD": 1, "CLK": 1}]
    assert m.run(seq)[-1] == ((1, 0), {"Q": 1, "Q_N": 0})
    both = {**rest, "RESET_B": 0, "SET_B": 0}
    assert m.run([both])[-1][1] == {"Q": 1, "Q_N": 0}
    # A state the inputs forbid is unreachable: Q=1 while RESET_B holds the flop clear.
    assert m.prepare({**rest, "RESET_B": 0}, 1) is None
    gate = load_kit("sky130").subckt("sky130_fd_sc_hd__sdlclkp_2")
    g = cell_spec.Model(cell_spec.load_spec(gate.cell, gate.inputs, gate.outputs), gate.inputs)
    # GCLK follows CLK only when GATE|SCE was high as CLK rose; GATE moving under a high CLK is held off.
    v = [{"CLK": 0, "GATE": 1, "SCE": 0}, {"CLK": 1, "GATE": 1, "SCE": 0}, {"CLK": 1, "GATE": 0, "SCE": 0}]
    assert [o["GCLK"] for _, o in g.run(v)] == [0, 1, 1]


def test_spec_must_name_every_netlist_pin(tmp_path):
    sub = load_kit("sky130").subckt("sky130_fd_sc_hd__sdfxtp_1")
    bad = tmp_path / "s.toml"
    bad.write_text('kind = "ff"\nclocked_on = "CLK"\nnext_state = "D"\n[outputs]\nQ = "IQ"\n')
    with pytest.raises(HapgemError, match="SCD, SCE are not in the spec"):
        cell_spec.load_spec(sub.cell, sub.inputs, sub.outputs, bad)


def test_a_spec_that_does_not_match_the_netlist_is_an_error(tmp_path):
    kit = load_kit("sky130")
    corner = load_corner(kit, "signoff-check")
    cell = "sky130_fd_sc_hd__dfxtp_1"
    shipped = lr.read_library(kit.shipped_liberty(corner), [cell, kit.reference_inverter])
    setup = ch.make_setup(kit, corner, shipped, 1.0)
    with pytest.raises(HapgemError, match=r"output Q is .* the spec says .*does not behave as its spec"):
        sequential.plan_cell(setup, shipped, cell, 1.0, use_cache=False, spec_path=CASES / "bad_spec_dfxtp.toml")


# --- how hidden power is grouped (issue 20) -----------------------------------------------------------

SPEC_CELLS = sorted(p.stem for p in cell_spec.SPECS_DIR.glob("*.toml"))


def when_probability(when: str | None, duty: dict) -> float:
    """OpenSTA's weight of an internal_power group of an input pin: 1 without `when`, else the
    probability of `when` with every pin independent at its duty (power/Power.cc, evalActivity)."""
    if not when:
        return 1.0
    pins = sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", when)))
    total = 0.0
    for bits in range(2 ** len(pins)):
        values = {p: (bits >> k) & 1 for k, p in enumerate(pins)}
        weight = 1.0
        for p, v in values.items():
            weight *= duty[p] if v else 1 - duty[p]
        total += weight * logic.evaluate(when, values)
    return total


@pytest.mark.parametrize("cell", SPEC_CELLS)
@pytest.mark.parametrize("clocked", ["de-embedded", "whole"])
def test_hidden_groups_count_every_edge_once_in_report_power(cell, clocked):
    """Every input's hidden-power groups weigh 1 in all under OpenSTA's rule, whatever the pins'
    duties (no edge dropped, none counted twice), name no asynchronous pin (a pin tied inactive has
    duty 0 there), and a data pin's groups hold only toggles with its capturing latch open where
    it has any."""
    kit = load_kit("sky130" if cell.startswith("sky130") else "sg13g2")
    sub = kit.subckt(cell)
    model = cell_spec.Model(cell_spec.load_spec(cell, sub.inputs, sub.outputs), sub.inputs)
    spec = model.spec
    toggles = seqarcs.hidden_toggles(model)
    if clocked == "whole" and spec.kind == "clock_gate":   # its latch's state is no pin a `when` can name
        with pytest.raises(HapgemError, match="cannot book the whole edge"):
            seqarcs.hidden_groups(model, toggles, clocked)
        return
    groups = seqarcs.hidden_groups(model, toggles, clocked)
    names = set(sub.inputs) | set(spec.outputs)
    for duties in ({n: 0.5 for n in names}, {n: 0.1 + 0.8 * (k % 3) / 2 for k, n in enumerate(sorted(names))}):
        for pin in sub.inputs:
            assert sum(when_probability(g.when, duties) for g in groups[pin]) == pytest.approx(1.0), (pin, groups[pin])
    for pin, gs in groups.items():
        measured = {e.when: dict(e.cond) for e in toggles[pin]}
        for g in gs:
            assert not set(re.findall(r"\w+", g.when or "")) & set(spec.async_pins), g
            assert set(g.fall) <= set(measured) and set(g.rise or ()) <= set(measured), g
            if pin in model.data_pins() and any(c.get(spec.clock) == spec.open_level for c in measured.values()):
                assert all(measured[w][spec.clock] == spec.open_level for w in g.fall), (pin, g)
    # The clock: without `when` where the clock edge is de-embedded (a clock gate's always), else
    # rise_power 0 exactly in the states where the clock's rise moves an output.
    clock = groups[spec.clock]
    if clocked == "de-embedded":
        assert len(clock) == 1 and clock[0].when is None
    else:
        assert all(g.when for g in clock) and any(g.rise is None for g in clock)


def test_the_weight_check_fails_on_the_groups_written_before_issue_20():
    """The clock's hidden power as written before: a group per state in which the clock moves no
    output (dfxtp_1: D&Q and !D&!Q) weighs 0.5 at duty 0.5, half the clock energy dropped; with a group
    without `when` beside them, 1.5."""
    duty = {"D": 0.5, "Q": 0.5}
    old = sum(when_probability(w, duty) for w in ("D&Q", "!D&!Q"))
    assert old == pytest.approx(0.5) and old != pytest.approx(1.0)
    assert old + when_probability(None, duty) == pytest.approx(1.5)


# --- the written libraries ---------------------------------------------------------------------------

def test_written_sequential_liberty_reads_clean(seq_sample):
    for kit, w in seq_sample.items():
        for path in w["seq"].values():
            assert flows.count_problems(flows.sta_read_liberty([path])) == [], path
            assert flows.count_problems(flows.yosys_read_liberty(path)) == [], path
            assert "CI sample" in path.read_text()


def _cell_text(path: Path, cell: str) -> str:
    text, spans = lr.text_and_cells(path)
    return text[slice(*spans[cell])]


def test_library_groups_a_library_engineer_expects(seq_sample):
    sky = seq_sample["sky130"]["seq"]
    ff = _cell_text(sky["sky130_fd_sc_hd__dfxtp_1"], "sky130_fd_sc_hd__dfxtp_1")
    assert re.search(r'ff \("IQ", "IQN"\) \{\s+clocked_on : "CLK";\s+next_state : "D";', ff)
    for ttype in ("rising_edge", "setup_rising", "hold_rising", "min_pulse_width"):
        assert f"timing_type : {ttype};" in ff
    assert re.search(r'leakage_power \(\) \{\s+when : "CLK&D&Q";', ff)   # state in the `when`
    # sky130 de-embeds the clock edge from CLK -> Q: its CLK and D groups are one each, without `when`.
    for pin in ("CLK", "D"):
        body = re.search(rf'pin \("{pin}"\) \{{(.*?)\n    \}}', ff, re.S).group(1)
        assert body.count("internal_power ()") == 1 and "when :" not in body, pin
    latch = _cell_text(sky["sky130_fd_sc_hd__dlxtp_1"], "sky130_fd_sc_hd__dlxtp_1")
    assert re.search(r'latch \("IQ", "IQN"\) \{\s+enable : "GATE";\s+data_in : "D";', latch)
    for ttype in ("combinational", "rising_edge", "setup_falling", "hold_falling"):
        assert f"timing_type : {ttype};" in latch
    gate = _cell_text(sky["sky130_fd_sc_hd__dlclkp_1"], "sky130_fd_sc_hd__dlclkp_1")
    assert 'clock_gating_integrated_cell : "latch_posedge";' in gate
    for flag in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"):
        assert f"{flag} : true;" in gate
    assert 'statetable ("CLK GATE", "M0")' in gate and 'state_function : "CLK&M0";' in gate
    clk = re.search(r'pin \("CLK"\) \{(.*?)\n    \}', gate, re.S).group(1)
    assert clk.count("internal_power ()") == 1 and "when :" not in clk   # the disabled edge, counted in full
    sg = _cell_text(seq_sample["sg13g2"]["seq"]["sg13g2_slgcp_1"], "sg13g2_slgcp_1")
    assert 'clock_gating_integrated_cell : "latch_posedge_precontrol";' in sg
    assert "clock_gate_test_pin : true;" in sg
    flop = _cell_text(seq_sample["sg13g2"]["seq"]["sg13g2_dfrbpq_1"], "sg13g2_dfrbpq_1")
    assert 'clear : "!RESET_B";' in flop
    for ttype in ("clear", "recovery_rising", "removal_rising"):
        assert f"timing_type : {ttype};" in flop
    assert "pg_pin (\"VDD\")" in flop
    # sg13g2 keeps the whole clock edge on Q: a CLK group per D / Q state, rise_power 0 where Q switches.
    clk = re.search(r'pin \("CLK"\) \{(.*?)\n    \}', flop, re.S).group(1)
    whens = re.findall(r'when : "([^"]*)";', clk)
    assert sorted(whens) == ["!D&!Q", "!D&Q", "D&!Q", "D&Q"], whens
    for when in ("!D&Q", "D&!Q"):
        group = re.search(rf'when : "{when}";\s+rise_power \("[^"]*"\) \{{\s+index_1 \("[^"]*"\);\s+values \("([^"]*)"\)',
                          clk).group(1)
        assert all(float(v) == 0.0 for v in group.split(",")), (when, group)


def _sta(kit: str, check: str, kit_libs, tmp_path: Path, monkeypatch) -> str:
    files = [kit_libs["seq_lib"], kit_libs["comb_lib"]]
    monkeypatch.setenv("HAPGEM_LIBS", " ".join(str(f) for f in files))
    monkeypatch.setenv("HAPGEM_NETLIST", str(CASES / f"seq_{check}_{kit}.v"))
    monkeypatch.setenv("HAPGEM_TOP", f"seq_{check}")
    monkeypatch.setenv("HAPGEM_CHECK", check)
    log = flows.run_tool(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "seq_sta.tcl")], tmp_path,
                         f"sta {check} {kit}", log_path=tmp_path / f"{kit}_{check}.log")
    assert flows.count_problems(log) == [], log
    return log


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_opensta_borrows_time_through_the_written_latch(seq_sample, kit, tmp_path, monkeypatch):
    log = _sta(kit, "borrow", seq_sample[kit], tmp_path, monkeypatch)
    assert "Endpoint: l1 (positive level-sensitive latch clocked by clk)" in log
    borrowed = re.search(r"^\s+(\d+\.\d+)\s+\d+\.\d+\s+time borrowed from endpoint", log, re.M)
    assert borrowed and float(borrowed.group(1)) > 0, log
    assert "time given to startpoint" in log


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_opensta_checks_gating_on_the_written_clock_gate(seq_sample, kit, tmp_path, monkeypatch):
    log = _sta(kit, "gate", seq_sample[kit], tmp_path, monkeypatch)
    ends = re.findall(r"Endpoint: (icg\d) \(rising clock gating-check end-point clocked by clk\)", log)
    gates = sum(1 for c in SEQ[kit] if "clkp" in c or "lgcp" in c)   # every written clock gate
    assert sorted(ends) == sorted([f"icg{k + 1}" for k in range(gates)] * 2), log   # a max and a min each
    assert log.count("library setup time") == gates and log.count("library hold time") == gates, log


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_yosys_maps_a_sequential_design_on_the_written_library(seq_sample, kit, tmp_path):
    flop = SEQ[kit][0]
    files = [seq_sample[kit]["seq_lib"], seq_sample[kit]["comb_lib"]]
    counts = flows.yosys_map(files, [CASES / f"seq_small_{kit}.v"], "seq_small", tmp_path / "mapped.v")
    assert counts.get(flop) == 2, counts                  # both bits on the written plain flop
    assert set(counts) <= {flop, *SAMPLE[kit]}, counts      # the logic on the written gates only


def test_yosys_read_liberty_without_lib(seq_sample, tmp_path):
    """Without -lib Yosys builds a behavioural module from each cell: it does for the flop and the
    latch (ff and latch groups), and stops on the clock gate, whose internal node and GCLK have a
    statetable and a state_function but no function (Yosys reads neither; the kit's own
    sky130_fd_sc_hd__dlclkp_1 stops the same way, on GCLK): the result this test holds."""
    sky = seq_sample["sky130"]["seq"]
    for cell, want in (("sky130_fd_sc_hd__dfxtp_1", "$_DFF_P_"), ("sky130_fd_sc_hd__dlxtp_1", "$_DLATCH_P_")):
        ys = tmp_path / f"{cell}.ys"
        ys.write_text(f"read_liberty {sky[cell]}\nhierarchy -top {cell}\nstat\n")
        log = flows.run_tool(["yosys", "-s", str(ys)], tmp_path, f"yosys read_liberty {cell}")
        assert want in log, log
    ys = tmp_path / "gate.ys"
    ys.write_text(f"read_liberty {sky['sky130_fd_sc_hd__dlclkp_1']}\n")
    with pytest.raises(HapgemError, match=r"Missing function on output (M0|GCLK) of cell sky130_fd_sc_hd__dlclkp_1"):
        flows.run_tool(["yosys", "-s", str(ys)], tmp_path, "yosys read_liberty clock gate")


# --- numbers ------------------------------------------------------------------------------------------

def _capture_delay(kit: str, flop: str, offset: float, tmp_path: Path):
    """Clock-to-Q delay (s) when D rises `offset` before CLK (input-threshold crossings), simulated
    outside the bisection deck; None where Q does not end high."""
    k = load_kit(kit, view=VIEW)    # the netlist view the sample was written from
    corner = load_corner(k, "signoff-check")
    shipped = lr.read_library(k.shipped_liberty(corner), [flop, k.reference_inverter])
    setup = ch.make_setup(k, corner, shipped, 1.0)
    sub = k.subckt(flop)
    model = cell_spec.Model(cell_spec.load_spec(flop, sub.inputs, sub.outputs), sub.inputs)
    grid = lr.cell_grids(shipped, flop)
    slew = grid.delay_slew[0]
    ramp = setup.ramp(slew, "rise")
    before = {**model.rest(), "D": 0}
    prep = model.prepare(before, 0)
    # D's step lasts (offset) between the two 50% crossings: equal ramps, so settle = offset - ramp.
    steps = [Step(v, slew) for v in prep]
    steps.append(Step({**before, "D": 1}, slew, settle=offset - ramp))
    steps.append(Step({**before, "D": 1, "CLK": 1}, slew, measure=True, settle=setup.settle))
    loads = {o: grid.delay_load[o][0] * setup.conv.cap for o in sub.outputs}
    pt = stimulus.sequence_point(setup, model, steps, loads, "0")
    pt["tmax"] = stimulus.tmax(setup, ramp)
    deck = functional.render(setup, sub, model, [pt], f"capture_{offset * 1e12:.1f}ps")
    w = len(steps) - 1
    try:
        res = spice.run(deck, use_cache=False).points["0"]
    except HapgemError as exc:
        if f"measurement d_q_{w} failed" in str(exc):   # Q never crossed: missed
            return None
        raise
    if abs(res[f"v_q_{w}"] - setup.vdd) > 0.02 * setup.vdd:
        return None
    return res[f"d_q_{w}"]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_setup_bisection_holds_up_outside_its_deck(seq_sample, kit, tmp_path):
    """The written setup (D rise, fastest slews) re-simulated in a plain transient: D 5 ps earlier
    captures within the 10% delay pushout, D 5 ps later does not (pushed out further, or missed).
    5 ps: the bisection step is 1 ps and the step cap moved answers by up to 3.3 ps."""
    flop = SEQ[kit][0]
    info = lr.read_tables(seq_sample[kit]["seq"][flop])[flop]
    (setup_t,) = [t for t in info.tables if t.pin == "D" and t.timing_type == "setup_rising"
                  and t.table == "rise_constraint"]
    value = float(setup_t.values.ravel()[0])
    relaxed = _capture_delay(kit, flop, value + 500e-12, tmp_path)
    early = _capture_delay(kit, flop, value + 5e-12, tmp_path)
    late = _capture_delay(kit, flop, value - 5e-12, tmp_path)
    assert relaxed is not None and early is not None
    assert early <= 1.1 * relaxed, (value, relaxed, early)
    assert late is None or late > 1.1 * relaxed, (value, relaxed, late)
