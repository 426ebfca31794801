"""One result cache and one deck folder for the whole test session, set before any worker starts.

joblib's workers copy the environment when they are spawned and are reused across calls, so a
cache folder changed between test modules would be seen by some workers and not others."""
import os

import pytest


@pytest.fixture(scope="session", autouse=True)
def session_cache(tmp_path_factory):
    root = tmp_path_factory.mktemp("hapgem")
    saved = {k: os.environ.get(k) for k in ("HAPGEM_CACHE", "HAPGEM_WORK")}
    os.environ["HAPGEM_CACHE"] = str(root / "cache")
    os.environ["HAPGEM_WORK"] = str(root / "decks")
    yield root
    for k, v in saved.items():
        if v is None:
            os.environ.pop(k, None)
        else:
            os.environ[k] = v


from hapgem.characterize import pipeline as ch
from hapgem.checks import compare


JOBS = max(2, len(os.sched_getaffinity(0)))
# The fixed CI sample per kit: what abc needs to map (an inverter, a buffer, a NAND) and a gate
# with several sensitising side states (hence `when` arcs). Characterised once per session with
# an empty cache, from the netlists magic extracts from the kits' layouts (issue 11: the CI bound
# for extracted netlists is 10%); every test module reads these files.
VIEW = "extracted"
SAMPLE = {
    "sky130": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1",
               "sky130_fd_sc_hd__o21ai_2"],
    "sg13g2": ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"],
}


@pytest.fixture(scope="session")
def sample(tmp_path_factory):
    """The sample at signoff-check (plus one cell at sensor-sleep), written with an empty cache."""
    out = tmp_path_factory.mktemp("engine") / "lib"
    results = {}
    for kit, cells in SAMPLE.items():
        # The measurement tables beside the Liberty files: compare holds the kits' per-sensitisation
        # energy tables against them (compare.with_measured_sensitisations).
        results[kit] = ch.characterize(kit, "signoff-check", cells, out, jobs=JOBS, use_cache=False,
                                       view=VIEW, tables=out / kit / "signoff-check")
        results[kit, "merged"] = ch.merge(out, kit, "signoff-check")
    results["sleep"] = ch.characterize("sg13g2", "sensor-sleep", ["sg13g2_nand2_1"], out, jobs=JOBS,
                                      view=VIEW)
    results["sleep", "merged"] = ch.merge(out, "sg13g2", "sensor-sleep")
    return out, results


# The sequential CI sample: a flop, a latch and the clock gates of each kit, on the first point
# of every grid (fastest slews, smallest load; the header says so).
SEQ = {"sky130": ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1",
                  "sky130_fd_sc_hd__sdlclkp_2"],
       "sg13g2": ["sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"]}


@pytest.fixture(scope="session")
def seq_sample(tmp_path_factory, sample):
    """The sequential sample of each kit, written afresh and merged into its own library, beside the
    merged combinational sample above, which the netlists and abc need."""
    root = tmp_path_factory.mktemp("sequential")
    _, results = sample
    written = {}
    for kit in SEQ:
        # The measurement tables beside the files: compare holds the kit's hidden-power tables against
        # our energy per measured state (compare.with_measured_states).
        seq = ch.characterize(kit, "signoff-check", SEQ[kit], root / "seq", jobs=JOBS, use_cache=False,
                              sample=True, view=VIEW, tables=root / "seq" / kit / "signoff-check").written
        written[kit] = {"seq": dict(zip(SEQ[kit], seq)), "seq_lib": ch.merge(root / "seq", kit, "signoff-check"),
                        "comb_lib": results[kit, "merged"]}
    return written


@pytest.fixture(scope="session")
def sample_errors(sample, seq_sample):
    """compare's rows against the kit's shipped tables (signoff-check) per (kit, which): 'seq' the
    sequential sample alone, 'both' the combinational and sequential samples together."""
    out, _ = sample
    got = {}
    for kit in SEQ:
        libs = {"seq": list(seq_sample[kit]["seq"].values())}
        libs["both"] = [out / kit / "signoff-check"] + libs["seq"]
        for which, files in libs.items():
            got[kit, which] = compare.compare(files, kit, "signoff-check")[0]
    return got
