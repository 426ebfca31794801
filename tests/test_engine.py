"""The characterisation engine on the CI sample: written from scratch (no cache), read back by
OpenSTA and Yosys without a warning, functions and senses right, cache and time step checked,
bad input refused with one line."""
import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.characterize import combinational
from hapgem.characterize import pipeline as ch
from hapgem.checks import flows
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import measure, spice

from conftest import JOBS, SAMPLE

CASES = Path(__file__).parent / "cases"
# --- logic --------------------------------------------------------------------------------------

def test_function_string_is_minimal_and_equivalent():
    ins = ("A1", "A2", "B1")
    truth = {b: int(not ((b[0] and b[1]) or b[2])) for b in np.ndindex(2, 2, 2)}
    f = logic.function_string(ins, truth)
    assert f == "(!A1&!B1) | (!A2&!B1)"
    for b, v in truth.items():
        assert logic.evaluate(f, dict(zip(ins, b))) == v


def test_arcs_come_from_the_function():
    ins = ("A", "B", "S")
    mux = {b: (b[1] if b[2] else b[0]) for b in np.ndindex(2, 2, 2)}
    arcs, hidden = logic.sensitisations(ins, ("X",), {"X": mux})
    s_arcs = [a for a in arcs if a.related_pin == "S"]
    assert {a.senses[0][1] for a in s_arcs} == {"positive_unate", "negative_unate"}
    assert logic.overall_sense(arcs, "X", "S") == "non_unate"
    assert logic.overall_sense(arcs, "X", "A") == "positive_unate"
    assert ("S", (("A", 0), ("B", 0))) in hidden


# --- the written libraries -------------------------------------------------------------------------

def test_every_written_liberty_reads_clean_in_opensta_and_yosys(sample):
    out, results = sample
    files = [p for r in results.values() if isinstance(r, ch.Result) for p in r.written]
    files += [r for r in results.values() if isinstance(r, Path)]
    assert len(files) == 4 + 4 + 1 + 3
    for f in files:
        assert flows.count_problems(flows.sta_read_liberty([f])) == [], f
        assert flows.count_problems(flows.yosys_read_liberty(f)) == [], f


def test_functions_and_senses_match_the_kit(sample):
    """Our function (found by DC simulation) is the kit's function; default-arc senses agree."""
    out, results = sample
    for kit_name, cells in SAMPLE.items():
        kit = load_kit(kit_name)
        ours = lr.read_library(results[kit_name, "merged"])
        shipped = lr.read_library(kit.shipped_liberty(load_corner(kit, "signoff-check")), cells)
        for cell in cells:
            oc, sc = ours.get_group("cell", cell), shipped.get_group("cell", cell)
            inputs = [str(p.args[0]).strip('"') for p in lr.pins(oc, "input")]
            for pin in lr.pins(oc, "output"):
                name = str(pin.args[0]).strip('"')
                spin = sc.get_group("pin", name)
                for bits in np.ndindex(*(2,) * len(inputs)):
                    values = dict(zip(inputs, bits))
                    assert logic.evaluate(lr.attr(pin, "function"), values) == \
                        logic.evaluate(lr.attr(spin, "function"), values), (cell, values)
                for t in pin.get_groups("timing"):
                    rel = lr.attr(t, "related_pin")
                    shipped_senses = {lr.attr(s, "timing_sense") for s in spin.get_groups("timing")
                                      if lr.attr(s, "related_pin") == rel}
                    assert lr.attr(t, "timing_sense") in shipped_senses, (cell, rel)


def test_library_holds_what_a_library_engineer_expects(sample):
    out, results = sample
    lib = lr.read_library(results["sky130", "merged"])
    cell = lib.get_group("cell", "sky130_fd_sc_hd__o21ai_2")
    assert {str(g.args[0]).strip('"') for g in cell.get_groups("pg_pin")} == {"VPWR", "VGND", "VPB", "VNB"}
    assert len(cell.get_groups("leakage_power")) == 8 and lr.attr(cell, "cell_leakage_power") > 0
    assert lr.attr(cell, "area") == pytest.approx(8.7584)
    b1 = cell.get_group("pin", "B1")
    assert [lr.attr(g, "when") for g in b1.get_groups("internal_power")] == ["!A1&!A2"]  # hidden power
    y = cell.get_group("pin", "Y")
    b1_arcs = [t for t in y.get_groups("timing") if lr.attr(t, "related_pin") == "B1"]
    assert len(b1_arcs) == 3 and sum(lr.attr(t, "when") is None for t in b1_arcs) == 1
    # The shipped 7x7 grid with the kit's [[refine]] points added (hapgem/kit/kits/sky130.toml).
    added = {v: sum(r["points"] * len(r["intervals"]) for r in load_kit("sky130").refine if r["variable"] == v)
             for v in ("input_net_transition", "total_output_net_capacitance")}
    refined = (7 + added["input_net_transition"], 7 + added["total_output_net_capacitance"])
    assert refined == (12, 13)
    tpl = lr.templates(lib)
    for t in y.get_groups("timing"):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            v = lr.first_table(t, kind, tpl).values
            assert v.shape == refined and np.all(np.isfinite(v))
            if kind.endswith("transition"):
                assert np.all(v > 0)
    for p in ("A1", "A2", "B1"):
        c = lr.attr(cell.get_group("pin", p), "capacitance")
        assert 0.001 < c < 0.02  # pF: a few fF per input, as the kit's gate areas give


def test_sensor_sleep_grid_is_scaled_and_the_header_says_by_what(sample):
    out, results = sample
    text = results["sleep", "merged"].read_text()
    assert "slew grid = shipped typ_1p20V_25C grid x" in text
    lib = lr.read_library(results["sleep", "merged"])
    assert lr.attr(lib, "nom_voltage") == pytest.approx(0.8)
    t = lib.get_group("cell", "sg13g2_nand2_1").get_group("pin", "Y").get_groups("timing")[0]
    idx1 = lr.first_table(t, "cell_rise", lr.templates(lib)).index[0]
    ratio = float(text.split("grid x ")[1].split(",")[0])
    assert ratio > 1.2
    assert idx1[0] == pytest.approx(0.0186 * ratio, rel=1e-4)


def test_yosys_maps_a_small_design_on_each_written_library(sample, tmp_path):
    out, results = sample
    for kit in SAMPLE:
        counts = flows.yosys_map(results[kit, "merged"], [CASES / "comb_small.v"], "comb_small",
                                 tmp_path / f"{kit}.v")
        assert sum(counts.values()) > 10 and set(counts) <= set(SAMPLE[kit])


# --- cache --------------------------------------------------------------------------------------

def test_rerun_is_served_from_the_cache(sample):
    out, results = sample
    again = ch.characterize("sky130", "signoff-check", SAMPLE["sky130"], out, jobs=JOBS)
    assert again.cache_misses == 0 and again.cache_hits == results["sky130"].cache_misses


def test_an_arc_deck_in_parts_measures_what_the_whole_deck_does():
    """The pool splits long decks into parts (issue 13); a part is the same transients over fewer
    points, so every measurement is the whole deck's, to the digit ngspice prints."""
    kit = load_kit("sg13g2")
    corner = load_corner(kit, "signoff-check")
    cell = "sg13g2_nand2_1"
    shipped = lr.read_library(kit.shipped_liberty(corner), [cell, kit.reference_inverter])
    setup = ch.make_setup(kit, corner, shipped)
    sub = kit.subckt(cell)
    grids = lr.cell_grids(shipped, cell)
    pts = measure.arc_points(setup, "A", sub.outputs, (("Y", "negative_unate"),), grids.delay_slew[:2],
                             {"Y": grids.delay_load["Y"][:2]})
    whole = combinational.arc_deck(setup, sub, "A", {"B": 1}, pts, "A__B1")
    parts = spice.parts(whole, 3)
    assert [p.n_points for p in parts] == [1, 2, 1] and len({p.key for p in parts} | {whole.key}) == 4
    joined = spice.joined(whole, [spice.run(p, use_cache=False) for p in parts])
    assert joined.parts == 3 and joined.points == spice.run(whole, use_cache=False).points


def test_changing_a_model_file_invalidates_its_results(tmp_path, sample):
    """A run-time copy of the sg13g2 models: edit one file and exactly the decks that read it miss."""
    kit = load_kit("sg13g2")
    models = tmp_path / "models"
    shutil.copytree(kit.model_path, models)
    copy = dataclasses.replace(kit, model_path=models)
    corner = load_corner(copy, "signoff-check")
    sky = load_kit("sky130")
    decks = []
    for k in (copy, sky):
        c = load_corner(k, "signoff-check")
        sub = k.subckt(k.reference_inverter)
        setup = measure.Setup(k, c, None, 2e-9)
        decks.append(spice.render(k, c, sub.cell, "dc_states", "dc_states.sp.j2", title="t",
                                  subckt_text=sub.text, pins=sub.pins, supplies=k.supplies(c),
                                  inputs=sub.inputs, outputs=sub.outputs, gmin=measure.LEAKAGE_GMIN,
                                  states=[{"id": "0", "levels": [(sub.inputs[0], 0.0)]}]))
    keys = [d.key for d in decks]
    for d in decks:
        spice.run(d)
    assert all(spice.run(d).cache_hit for d in decks)
    with open(models / "sg13g2_moslv_mod.lib", "a") as f:
        f.write("\n* edited\n")
    assert decks[0].key != keys[0] and decks[1].key == keys[1]
    assert not spice.run(decks[0]).cache_hit and spice.run(decks[1]).cache_hit


# --- numerics ------------------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_adaptive_step_agrees_with_a_fine_fixed_step(sample, kit_name):
    """The chosen step (TMAX_CAP) against a 0.5 ps fixed step, on the points where it is hardest:
    fast output edges under slow input ramps at the smallest load; per kit (issue 13)."""
    kit = load_kit(kit_name)
    corner = load_corner(kit, "signoff-check")
    shipped = lr.read_library(kit.shipped_liberty(corner), [kit.reference_inverter])
    setup = ch.make_setup(kit, corner, shipped)
    sub = kit.subckt(kit.reference_inverter)
    grids = lr.cell_grids(shipped, kit.reference_inverter)
    (pin,), (out,) = sub.inputs, sub.outputs
    senses = ((out, "negative_unate"),)
    pts = measure.arc_points(setup, pin, sub.outputs, senses, grids.delay_slew[2:6], {out: grids.delay_load[out][:2]})
    fine = [dict(p, tstep=0.5e-12, tmax=0.5e-12) for p in pts]
    runs = [spice.run(combinational.arc_deck(setup, sub, pin, {}, p, f"step_{k}")) for k, p in enumerate((pts, fine))]
    errors = []
    for pid in runs[1].points:
        for name in (f"{q}_{out.lower()}_{e}" for q in "dt" for e in (1, 2)):
            a, b = runs[0].points[pid][name], runs[1].points[pid][name]
            errors.append(abs(a - b) / max(abs(b), 5e-12))
    print(f"{kit_name}: adaptive vs 0.5 ps fixed step: median {np.median(errors):.2%}, worst {max(errors):.2%}")
    # Bound from the measurement in measure.TMAX_CAP (worst 3.4% at 5 ps on sky130 inv_1).
    assert np.median(errors) < 0.005 and max(errors) < 0.04


# --- bad input -------------------------------------------------------------------------------------

def _cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "hapgem", *args], capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})))


def test_unknown_cell_is_one_line_and_writes_nothing(tmp_path):
    keep = tmp_path / "sky130" / "signoff-check" / "sky130_fd_sc_hd__inv_1.lib"
    keep.parent.mkdir(parents=True)
    keep.write_text("earlier result\n")
    r = _cli("characterize", "--kit", "sky130", "--corner", "signoff-check", "--cells",
             "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nosuch_1", "--out", str(tmp_path))
    assert r.returncode == 1
    assert r.stderr.strip().splitlines() == [
        "hapgem: error: kit sky130: unknown cell 'sky130_fd_sc_hd__nosuch_1' "
        f"(not in {load_kit('sky130').netlist})"]
    assert keep.read_text() == "earlier result\n"
    assert sorted(p.name for p in tmp_path.rglob("*") if p.is_file()) == ["sky130_fd_sc_hd__inv_1.lib"]


def test_missing_kit_is_one_line(tmp_path):
    r = _cli("characterize", "--kit", "sg13g2", "--corner", "signoff-check", "--cells", "sg13g2_inv_1",
             "--out", str(tmp_path), env={"PDK_ROOT": str(tmp_path / "nowhere")})
    assert r.returncode == 1 and len(r.stderr.strip().splitlines()) == 1
    assert "cell netlist" in r.stderr and "is missing" in r.stderr


def test_malformed_liberty_header_is_one_line():
    with pytest.raises(HapgemError) as exc:
        lr.read_library(CASES / "malformed_header.lib")
    assert str(exc.value).startswith("malformed Liberty") and "\n" not in str(exc.value)


def test_cell_that_does_not_switch_at_a_corner_is_an_error():
    kit = load_kit("sg13g2")
    corner = dataclasses.replace(load_corner(kit, "sensor-sleep"), voltage=0.12)
    shipped = lr.read_library(kit.shipped_liberty(corner), ["sg13g2_nand2_1", kit.reference_inverter])
    setup = ch.make_setup(kit, corner, shipped)
    with pytest.raises(HapgemError, match=r"cell sg13g2_nand2_1 is not functional at sg13g2/sensor-sleep"):
        combinational.dc_states(setup, kit.subckt("sg13g2_nand2_1"), use_cache=False)
