"""Issue 6, item 4: a model neither OpenSTA nor Yosys reads, the power estimate's per-cell figures
(hapgem/estimate/figure.py), played back in ngspice against the kits' transistor netlists
(hapgem/estimate/playback.py): the inverter and the NAND2 of each kit at signoff-check, and sg13g2's NAND2 at
sensor-sleep, from the CI sample's merged libraries. Every deck runs afresh in the session's
empty cache; the planted copy (energies x1.3) plays back the same decks, from that cache."""
import re
from pathlib import Path

import pytest

from hapgem.estimate import playback as pb
from conftest import JOBS, SAMPLE

PLAYED = [(kit, "signoff-check", kit, [c for c in cells if "inv_1" in c or "nand2_1" in c])
          for kit, cells in SAMPLE.items()] + [("sg13g2", "sensor-sleep", "sleep", ["sg13g2_nand2_1"])]


def _lib(sample, key):
    _, results = sample
    return Path(results[key, "merged"])


@pytest.fixture(scope="module")
def played(sample):
    out = {}
    for kit, corner, key, cells in PLAYED:
        setup = pb.setup_for(_lib(sample, key), kit, corner, JOBS)
        out[kit, corner] = (setup, pb.playback(_lib(sample, key), setup, cells, JOBS))
    return out


def test_estimate_figures_play_back_within_bound(played):
    for (kit, corner), (_, results) in played.items():
        for r in results:
            print(f"{kit}/{corner} {r.line()}")
    bad = [r.line() for _, results in played.values() for r in results if not r.within()]
    assert not bad, "\n".join(bad)


def _scale_energies(text: str, factor: float) -> str:
    """Every rise_power and fall_power value times factor (index rows untouched)."""
    def values(m):
        body = re.sub(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?",
                      lambda n: f"{float(n.group()) * factor:.6g}", m.group(2))
        return m.group(1) + body + m.group(3)
    return re.sub(r"((?:rise|fall)_power\s*\([^)]*\)\s*\{[^}]*?values\s*\()([^)]*)(\))", values, text)


def test_energies_x13_are_caught(sample, played, tmp_path):
    """The same playback must reject a library whose internal energies are all 30% high."""
    for kit, corner, key, cells in PLAYED:
        planted = tmp_path / f"{kit}_{corner}_x13.lib"
        text = _lib(sample, key).read_text()
        scaled = _scale_energies(text, 1.3)
        assert scaled != text
        planted.write_text(scaled)
        setup, clean = played[kit, corner]
        for r, c in zip(pb.playback(planted, setup, cells, JOBS), clean):
            print(f"{kit}/{corner} energies x1.3: {r.line()}")
            assert r.figure.internal_w != c.figure.internal_w   # the plant took
            assert not r.within(), f"{r.cell}: energies x1.3 not caught by playback"
