"""The extraction stage (issue 11): the kits' layouts through magic, checked against the schematics.

The session's cache folder starts empty (conftest), so the first load of an extracted kit here or in
the CI sample runs magic once per library."""
import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from hapgem import HapgemError
from hapgem.kit import extract
from hapgem.kit.kit import load_corner, load_kit
from conftest import VIEW

DEFAULT = {"sky130": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1",
                      "sky130_fd_sc_hd__o21ai_2", "sky130_fd_sc_hd__mux2_4", "sky130_fd_sc_hd__fa_1",
                      "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__sdlclkp_2", "sky130_fd_sc_hd__dlxtp_1",
                      "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__dfxtp_1"],
           "sg13g2": ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1",
                      "sg13g2_slgcp_1", "sg13g2_dlhq_1", "sg13g2_sdfbbp_1", "sg13g2_dfrbpq_1"]}


def _report(kit_name):
    kit = load_kit(kit_name, view="extracted")
    return kit, extract.check_report(kit)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_every_layout_extracted_and_checked(kit_name):
    kit, rep = _report(kit_name)
    cells = {c["cell"]: c for c in rep["cells"]}
    bad = {c: "; ".join(v["problems"]) for c, v in cells.items() if v["problems"]}
    print(f"{kit_name}: {len(cells)} cells extracted in one magic run of {rep['seconds']:.1f} s, "
          f"{len(cells) - len(bad)} pass the check; failing: {bad}")
    assert kit.netlist.is_relative_to(extract.folder(kit))
    # One netlist per cell, each checked; the library netlist holds exactly the cells that passed.
    assert len(list((extract.folder(kit) / "cells").glob("*.spice"))) == len(cells)
    held = set(re.findall(r"^\.subckt (\S+)", kit.netlist.read_text(), re.M))
    assert held == set(cells) - set(bad)
    for cell in DEFAULT[kit_name]:
        assert cell not in bad, bad.get(cell)
        assert cells[cell]["capacitors"] > 0
    # sky130's failures are the kit's own schematic faults (the Q/Q_N pins missing from the
    # sdfbbn/sdfbbp .subckt lines, X missing from lpflow_isobufsrckapwr_16), the one hierarchical
    # layout (macro_sparecell) and the probe cells' metal-5 resistors, which magic writes with
    # sizes that change from run to run; sg13g2 has none.
    assert len(bad) <= (7 if kit_name == "sky130" else 0)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_nothing_written_beside_the_layouts(kit_name):
    kit, _ = _report(kit_name)
    layouts = Path(kit.extract["layouts"])
    where = layouts if layouts.is_dir() else layouts.parent
    assert not list(where.glob("*.ext"))
    assert not list(where.glob("*.spice"))


def test_extraction_is_the_same_every_run(tmp_path, monkeypatch):
    """Magic writes capacitors in a different order each run; the decks inline the netlist, so the
    stage fixes the order, and the result cache hits after a re-extraction."""
    kit, _ = _report("sg13g2")
    monkeypatch.setenv("HAPGEM_CACHE", str(tmp_path))
    again = extract.extracted_netlist(kit, _scale(kit))
    assert again != kit.netlist and again.read_text() == kit.netlist.read_text()


def test_same_inputs_same_key_and_no_second_run(monkeypatch):
    kit, _ = _report("sg13g2")
    first = kit.netlist
    monkeypatch.setattr(extract, "_run_magic", lambda *a: pytest.fail("magic ran on a cached extraction"))
    assert extract.extracted_netlist(kit, _scale(kit)) == first


def test_key_follows_contents(tmp_path):
    """A run-time copy of the layout gives the same key; an edit to what the check reads a new one."""
    kit = load_kit("sg13g2", view="schematic")
    layout = tmp_path / Path(kit.extract["layouts"]).name
    shutil.copy(kit.extract["layouts"], layout)
    copy = dataclasses.replace(kit, extract={**kit.extract, "layouts": str(layout)})
    assert extract.key(copy) == extract.key(kit)
    schematic = tmp_path / kit.schematic.name
    schematic.write_text(kit.schematic.read_text() + "\n* edited\n")
    assert extract.key(dataclasses.replace(kit, schematic=schematic)) != extract.key(kit)


def _scale(kit):
    return extract.model_scale(kit.model_files(load_corner(kit, "signoff-check")))


def _check(kit, cell, text, scale=None):
    sch = load_kit(kit.name, view="schematic").subckt(cell)
    return extract.check_cell(kit, cell, text, (sch.pins, sch.text), _scale(kit) if scale is None else scale)


def test_check_catches_what_goes_wrong_silently():
    kit = load_kit("sky130", view="extracted")
    cell = "sky130_fd_sc_hd__nand2_1"
    good = kit.subckt(cell).text
    assert _check(kit, cell, good)["problems"] == []
    # A wrong command order gives devices and no capacitors.
    no_caps = "\n".join(l for l in good.splitlines() if not l.startswith("C"))
    assert _check(kit, cell, no_caps)["problems"] == ["no capacitors extracted"]
    # The deck without sky130's .option scale=1e-6: W of 0.65 read as metres.
    (p,) = _check(kit, cell, good, scale=1.0)["problems"]
    assert "units or .option scale wrong" in p
    # A pin lost, a device narrower.
    lost = good.replace(" B ", " B_lost ", 1)
    assert any(p.startswith("pins ") for p in _check(kit, cell, lost)["problems"])
    narrower = re.sub(r"\bw=(\S+)", lambda m: f"w={float(m.group(1)) / 2:g}", good, count=1)
    assert any("total W" in p for p in _check(kit, cell, narrower)["problems"])


def test_model_scale_read_from_the_model_include():
    assert _scale(load_kit("sky130", view="schematic")) == pytest.approx(1e-6)
    assert _scale(load_kit("sg13g2", view="schematic")) == 1.0


def test_pins_mapped_by_name():
    """sg13g2's extracted .subckt lines order the pins otherwise than its schematic; inputs and
    outputs keep the schematic's order, the instance the extracted subcircuit's."""
    ext, sch = load_kit("sg13g2", view="extracted"), load_kit("sg13g2", view="schematic")
    cells = [c["cell"] for c in extract.check_report(ext)["cells"]]
    differ = [c for c in cells if ext.subckt(c).pins != sch.subckt(c).pins]
    print(f"sg13g2: extracted pin order differs from the schematic's in {len(differ)} of {len(cells)} cells")
    assert len(differ) > len(cells) // 2
    for c in cells:
        e, s = ext.subckt(c), sch.subckt(c)
        assert (e.inputs, e.outputs, set(e.pins)) == (s.inputs, s.outputs, set(s.pins)), c


def test_a_cell_that_failed_the_check_is_named():
    kit = load_kit("sky130", view="extracted")
    with pytest.raises(HapgemError, match=r"sdfbbn_1' is not in the extracted view .*: pins "):
        kit.subckt("sky130_fd_sc_hd__sdfbbn_1")
    with pytest.raises(HapgemError, match="unknown netlist view 'layout'"):
        load_kit("sky130", view="layout")


def test_header_states_view_and_extractor(sample, seq_sample):
    _, results = sample
    libs = [*results["sky130"].written, *results["sg13g2"].written, results["sky130", "merged"],
            *seq_sample["sg13g2"]["seq"].values()]
    want = f"netlist view: {VIEW} from the kit's layouts by magic {extract.magic_version()}"
    for lib in libs:
        assert want in lib.read_text(), lib
