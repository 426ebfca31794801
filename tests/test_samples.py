"""The committed Liberty samples (`make samples`): every kit and operating condition has one
combinational and one sequential cell, each says in its header how it was made, and OpenSTA and
Yosys read each with no warning (the reader check of test_engine.py)."""
import re
from pathlib import Path

from hapgem.checks import flows
from hapgem.liberty import read as lr

SAMPLES = Path(__file__).resolve().parent.parent / "samples"
KITS = {"sky130": ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"),
        "sg13g2": ("sg13g2_inv_1", "sg13g2_dfrbpq_1")}
CONDITIONS = ("signoff-check", "sensor-sleep")


def _files():
    return [SAMPLES / kit / c / f"{cell}.lib" for kit, cells in KITS.items() for c in CONDITIONS for cell in cells]


def test_every_kit_and_condition_has_its_samples():
    assert sorted(SAMPLES.rglob("*.lib")) == sorted(_files())


def test_samples_say_how_they_were_made():
    for f in _files():
        text = f.read_text()
        head = text[: re.search(r"^\s*cell\s*\(", text, re.M).start()]
        assert "Hapgem" in head and "slew grid" in head, f
        if "dfxtp" in f.name or "dfrbpq" in f.name:
            assert "CI sample" in head, f
        assert lr.cell_names(f) == [f.stem]


def test_samples_read_clean_in_opensta_and_yosys():
    for f in _files():
        assert flows.count_problems(flows.sta_read_liberty([f])) == [], f
        assert flows.count_problems(flows.yosys_read_liberty(f)) == [], f
