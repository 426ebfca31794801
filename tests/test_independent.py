"""Every entry type of the committed samples against the independent check (issue 21).

hapgem/checks/independent/ re-simulates a written Liberty with decks, stimulus, measurement and
reduction of its own (its docstrings state the conventions). Here it runs on samples/<kit>/<condition>/
(an inverter and a flop per kit at signoff-check and sensor-sleep; the flops' grids are one point):
every table at the first and last point of each index (`points=2`), leakage_power in two states per
cell (every state of the inverters, so their cell_leakage_power too; the flops' first and last: their
cell_leakage_power is the same states' mean, held in `hapgem independent` runs, not here, for time).

Each entry type is held to TOLERANCE, tight enough to catch a factor of 2, a swapped rise/fall table,
a flipped timing_sense and min for max (each planted into a copy of a sample below, and each bound
fed values just past it on both sides). The disagreement measured on the samples re-made with issue
21's fixes (`hapgem independent --points 2`, 2026-12-17; worst |error| over the eight files), and on
the samples before them (05f65c2), which the check was first run on and which it failed where noted:

| entry | tolerance | measured now | before the fixes (05f65c2) |
|---|---|---|---|
| cell_rise, cell_fall | 1.5% | 0.0-0.4% | sg13g2 dfrbpq_1 RESET_B->Q cell_fall -4.2% against the slowest state |
| rise_transition, fall_transition | 3% | 0.0-1.9% | 0.0-1.9%; RESET_B->Q fall_transition +8.9% against the slowest state |
| internal_power | 3% | 0.0-1.3% | sky130 inv_1 rise_power at the largest load -6.0% / -5.5% (window), dfxtp_1 Q fall_power +3.1% / +6.4% (preconditioning), sg13g2 RESET_B->Q fall_power -31% (error 5) |
| hidden_power | 3% | 0.0-0.5% (sky130 sensor-sleep dfxtp_1 within 0.07%) | sky130 sensor-sleep dfxtp_1 CLK fall -79%, D fall -77%, CLK rise -12% (error 1) |
| capacitance, rise_ / fall_capacitance | 2% | 0.0-1.2%, but sg13g2 dfrbpq_1 RESET_B rise_capacitance -2.9% / -2.7% (GAPS.md `sg13g2-reset-rise-capacitance`) | flops -16% to -33% (error 3) |
| leakage_power, cell_leakage_power | 2% | 0.0-0.5% | 0.0-0.5% |
| constraints (setup, hold, recovery, removal, min_pulse_width) | 5% of the value, floor 1 ps x the slew scale | 0.0-2.2% | min_pulse_width high pulse -24% to -35% (error 2); sky130 dfxtp_1 hold_rising rise_constraint +11.8% / +29.4% (preconditioning) |
| units, thresholds, timing_type, timing_sense, function | equal | equal | equal |
| default_max_*, max_transition, max_capacitance | 0.01% (six digits) | equal | the flops' default_max_transition -99%, sg13g2's default_max_capacitance / default_max_fanout missing (error 4) |

The floors (independent.floor) sit below what they guard: 0.01 fJ under energies of 0.2 fJ and up
(0 written where the header books a clock edge on the output's arc), 1 ps x the slew scale under
constraints of 20 ps and up.

ngspice work: 711 CPU s, 6 min 45 s on 2 cores (2026-12-17, the re-made samples, the machine's other
cores busy); 1100-1400 CPU s on the samples before the fixes with more of the machine busy.
"""
import dataclasses
import re
from pathlib import Path

import pytest

from hapgem import HapgemError, cli
from hapgem.checks import independent
from hapgem.checks.independent import arcs, library
from hapgem.kit.kit import liberty_view, load_corner, load_kit

from gaps import gap

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "samples"
CONDITIONS = [(k, c) for k in ("sky130", "sg13g2") for c in ("signoff-check", "sensor-sleep")]
CELLS = {"sky130": ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"),
         "sg13g2": ("sg13g2_inv_1", "sg13g2_dfrbpq_1")}
CHOICE = independent.Choice(points=2, whens=2)
JOBS = 2
# Constraint tables the samples write: setup and hold of D, both edges; recovery and removal of
# sg13g2's RESET_B, its release; min_pulse_width high and low (sg13g2's RESET_B: low).
CONSTRAINTS = [f"{c} {t}" for c in ("setup_rising", "hold_rising", "min_pulse_width")
               for t in ("rise_constraint", "fall_constraint")] + ["recovery_rising rise_constraint",
                                                                   "removal_rising rise_constraint"]
TOLERANCE = {"cell_rise": 0.015, "cell_fall": 0.015, "rise_transition": 0.03, "fall_transition": 0.03,
             "internal_power rise_power": 0.03, "internal_power fall_power": 0.03,
             "hidden_power rise_power": 0.03, "hidden_power fall_power": 0.03,
             "capacitance": 0.02, "rise_capacitance": 0.02, "fall_capacitance": 0.02,
             "leakage_power": 0.02, "cell_leakage_power": 0.02,
             **{c: 0.05 for c in CONSTRAINTS},
             **{n: 1e-4 for n in library.DEFAULT_LIMITS + ("max_transition", "max_capacitance")}}
EXACT = library.UNITS + library.THRESHOLDS + ("capacitive_load_unit", "timing_type", "timing_sense", "function")
SAMPLE_IDS = [(k, c, cell) for k, c in CONDITIONS for cell in CELLS[k]]


def sample_path(kit, condition, cell) -> Path:
    return SAMPLES / kit / condition / f"{cell}.lib"


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """One check per kit and condition (the inverter and the flop in one pool): {(kit, condition,
    cell): Check}."""
    work = tmp_path_factory.mktemp("independent")
    out = {}
    for kit, condition in CONDITIONS:
        files = [sample_path(kit, condition, c) for c in CELLS[kit]]
        for chk in independent.check(files, kit, condition, choice=CHOICE, jobs=JOBS, work=work, progress=False):
            out[(kit, condition, chk.path.stem)] = chk
    return out


def out_of_tolerance(df, entry: str):
    """Rows of one entry type past its tolerance (exact entries: any difference)."""
    rows = df[df["entry"] == entry]
    bound = 0.0 if entry in EXACT else TOLERANCE[entry]
    return rows[rows["error"].abs() > bound]


def written_entries(path: Path) -> set:
    """The entry types a file writes (as the check names its rows); cell_leakage_power only where
    CHOICE simulates every leakage state."""
    lib = library.open_library(path, *_kit_corner(path))
    out = set(EXACT) | set(library.DEFAULT_LIMITS) | {"max_transition", "max_capacitance"}
    for info in lib.cells.values():
        states = sum(t.table == "leakage_power" for t in info.tables)
        for t in info.tables:
            if t.table == "cell_leakage_power" and states > CHOICE.whens:
                continue
            if t.table in ("rise_power", "fall_power"):
                out.add(f"{'internal_power' if t.related_pin else 'hidden_power'} {t.table}")
            elif t.table.endswith("_constraint"):
                out.add(f"{t.timing_type} {t.table}")
            else:
                out.add(t.table)
    return out


def _kit_corner(path: Path):
    kit = load_kit(path.parent.parent.name, view=liberty_view(path))
    return kit, load_corner(kit, path.parent.name)


# --- every entry type, within its tolerance --------------------------------------------------------

@pytest.mark.parametrize("kit,condition,cell", SAMPLE_IDS)
def test_every_written_entry_type_is_compared(checked, kit, condition, cell):
    chk = checked[(kit, condition, cell)]
    written = written_entries(chk.path)
    compared = set(chk.rows["entry"])
    print(f"{kit} {condition} {cell}: {len(chk.rows)} rows, {len(compared)} entry types, "
          f"{chk.decks} decks, ngspice CPU {chk.cpu:.0f} s")
    assert written <= compared, f"not compared: {sorted(written - compared)}"


# Figures GAPS.md lists (tests/gaps.py): their cases keep their bound and are marked.
LISTED = {("sg13g2", c, "sg13g2_dfrbpq_1", "rise_capacitance"): "sg13g2-reset-rise-capacitance"
          for c in ("signoff-check", "sensor-sleep")}
ENTRY_IDS = [pytest.param(k, c, cell, e, marks=gap(LISTED[k, c, cell, e]) if (k, c, cell, e) in LISTED else ())
             for k, c, cell in SAMPLE_IDS for e in sorted(TOLERANCE) + list(EXACT)]


@pytest.mark.parametrize("kit,condition,cell,entry", ENTRY_IDS)
def test_entry_within_tolerance(checked, kit, condition, cell, entry):
    df = checked[(kit, condition, cell)].rows
    rows = df[df["entry"] == entry]
    if rows.empty:
        assert entry not in written_entries(sample_path(kit, condition, cell))
        return
    bad = out_of_tolerance(df, entry)
    worst = rows.loc[rows["error"].abs().idxmax()]
    bound = "equal" if entry in EXACT else f"{100 * TOLERANCE[entry]:g}%"
    print(f"{kit} {condition} {cell} {entry}: n {len(rows)}, worst {100 * worst['error']:+.2f}% "
          f"(written {worst['written']}, independent {worst['independent']}), bound {bound}")
    assert bad.empty, "\n".join(
        f"{r.pin} {r.related_pin} {r.when} at {r.index_1}/{r.index_2}: written {r.written}, independent "
        f"{r.independent} ({100 * r.error:+.2f}%; {r.note}; {r.deck})" for r in bad.itertuples())


def test_ngspice_cpu(checked):
    cpu = sum(c.cpu for c in checked.values())
    decks = sum(c.decks for c in checked.values())
    print(f"the independent check of the eight samples: {decks} decks, ngspice CPU {cpu:.0f} s "
          f"({cpu / 60:.1f} min)")
    assert decks and cpu > 0


# --- each bound just past its limit, on both sides ---------------------------------------------------

@pytest.mark.parametrize("entry", sorted(TOLERANCE))
@pytest.mark.parametrize("side", [1, -1])
def test_bound_just_past_fails_and_just_inside_passes(checked, entry, side):
    """Every compared value of the entry type, written 1.05 x its tolerance away from the independent
    value (relative to the larger of |independent| and the entry's floor), fails; 0.95 x passes."""
    tol, n = TOLERANCE[entry], 0
    for chk in checked.values():
        floor = independent.floor(entry, chk.lib)
        rows = chk.rows[(chk.rows["entry"] == entry) & chk.rows["independent"].map(lambda x: isinstance(x, float))]
        for i in rows["independent"]:
            scale = max(abs(i), floor)
            if scale == 0:
                continue
            n += 1
            assert abs(independent.error(i + side * 1.05 * tol * scale, i, floor)) > tol
            assert abs(independent.error(i + side * 0.95 * tol * scale, i, floor)) <= tol
    print(f"{entry}: {n} values fed {side * 1.05:+.2f} and {side * 0.95:+.2f} x the {100 * tol:g}% bound")
    assert n


# --- planted faults: a copy of a sample, compared again with what was measured ------------------------

def planted(tmp_path, kit, condition, cell, edit) -> Path:
    src = sample_path(kit, condition, cell)
    dst = tmp_path / kit / condition / src.name
    dst.parent.mkdir(parents=True, exist_ok=True)
    text = src.read_text()
    new = edit(text)
    assert new != text, "the plant changed nothing"
    dst.write_text(new)
    return dst


def swap(text: str, a: str, b: str) -> str:
    """Every `a (` table group renamed `b (` and the other way round."""
    return re.sub(rf"\b({a}|{b}) \(", lambda m: f"{b if m.group(1) == a else a} (", text)


# sg13g2 dfrbpq_1's CLK->Q rise and fall energies lie 1.4% apart (0.0240 / 0.0244 pJ at signoff), under
# any bound its energies could be held to: a swap of them is harmless and not planted there.
SWAPS = [(k, c, cell, a, b) for k, c, cell in SAMPLE_IDS
         for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power"))
         if not (cell.endswith("dfrbpq_1") and a == "rise_power")]


@pytest.mark.parametrize("kit,condition,cell,a,b", SWAPS)
def test_swapped_rise_and_fall_tables_fail(checked, tmp_path, kit, condition, cell, a, b):
    chk = checked[(kit, condition, cell)]
    df = independent.recheck(chk, planted(tmp_path, kit, condition, cell, lambda t: swap(t, a, b)), CHOICE)
    entries = [e for e in df["entry"].unique() if e.endswith(a) or e.endswith(b)]
    caught = [e for e in entries if not out_of_tolerance(df, e).empty]
    print(f"{kit} {condition} {cell}: {a} <-> {b} caught on {caught}")
    assert caught


@pytest.mark.parametrize("kit,condition,cell", SAMPLE_IDS)
def test_flipped_timing_sense_fails(checked, tmp_path, kit, condition, cell):
    chk = checked[(kit, condition, cell)]
    flip = {"negative_unate": "positive_unate", "positive_unate": "negative_unate", "non_unate": "positive_unate"}
    path = planted(tmp_path, kit, condition, cell,
                   lambda t: re.sub(r"timing_sense : (\w+);", lambda m: f"timing_sense : {flip[m.group(1)]};", t, 1))
    df = independent.recheck(chk, path, CHOICE)
    assert not out_of_tolerance(df, "timing_sense").empty


def mpw_ways(chk, cell: str, table: str) -> list[float]:
    """The measured min_pulse_width values (s) of one table, one per output polarity."""
    return [m[0] for (c, k), m in chk.measured.items()
            if c == cell and isinstance(k, tuple) and k[0] == "search" and k[2] == "min_pulse_width"
            and k[3] == table and k[1].first[0] == "CLK"]


def with_mpw(text: str, table: str, value_ns: float) -> str:
    """The CLK min_pulse_width `table` value replaced."""
    at = text.index("timing_type : min_pulse_width;")
    at = text.index(f"{table} (", at)
    m = re.compile(r'values \("([^"]+)"\)').search(text, at)
    return text[:m.start(1)] + f"{value_ns:.6g}" + text[m.end(1):]


@pytest.mark.parametrize("kit,condition,cell", [s for s in SAMPLE_IDS if "inv" not in s[2]])
def test_min_pulse_width_min_for_max_fails(checked, tmp_path, kit, condition, cell):
    chk = checked[(kit, condition, cell)]
    values = mpw_ways(chk, cell, "rise_constraint")
    assert len(values) == 2, "the high pulse is judged with Q rising and with Q falling"
    entry = "min_pulse_width rise_constraint"
    for name, value, fails in (("min", min(values), True), ("max", max(values), False)):
        path = planted(tmp_path / name, kit, condition, cell,
                       lambda t: with_mpw(t, "rise_constraint", value / chk.lib.conv.time))
        df = independent.recheck(chk, path, CHOICE)
        print(f"{kit} {condition}: the high pulse written as the {name} polarity, "
              f"{value / chk.lib.conv.time:.5g} ns: {'fails' if fails else 'passes'}")
        assert out_of_tolerance(df, entry).empty != fails


@pytest.mark.parametrize("kit,condition,cell", [s for s in SAMPLE_IDS if "inv" in s[2]])
def test_default_max_transition_min_for_max_fails(checked, tmp_path, kit, condition, cell):
    # The first slew index point written for the limit, as issue 21 found on the flops.
    chk = checked[(kit, condition, cell)]
    first = min(t.axis("input_transition")[0] for info in chk.lib.cells.values() for t in info.tables
                if t.axis("input_transition")) / chk.lib.conv.time
    path = planted(tmp_path, kit, condition, cell,
                   lambda t: re.sub(r"default_max_transition : [^;]+;", f"default_max_transition : {first:g};", t))
    assert not out_of_tolerance(independent.recheck(chk, path, CHOICE), "default_max_transition").empty


@pytest.mark.parametrize("kit,condition,cell", SAMPLE_IDS)
def test_a_factor_of_2_fails(checked, tmp_path, kit, condition, cell):
    chk = checked[(kit, condition, cell)]

    def doubled(text):      # every number of the first cell_rise values, and the cell's leakage
        at = text.index("values (", text.index("cell_rise ("))
        end = text.index(");", at)
        inner = re.sub(r"-?[0-9.]+(e-?[0-9]+)?", lambda m: f"{2 * float(m.group(0)):g}", text[at + 7:end])
        text = text[:at + 7] + inner + text[end:]
        return re.sub(r"cell_leakage_power : ([^;]+);", lambda m: f"cell_leakage_power : {2 * float(m.group(1)):g};", text)
    df = independent.recheck(chk, planted(tmp_path, kit, condition, cell, doubled), CHOICE)
    assert not out_of_tolerance(df, "cell_rise").empty
    if (df["entry"] == "cell_leakage_power").any():
        assert not out_of_tolerance(df, "cell_leakage_power").empty


# --- the command line ------------------------------------------------------------------------------

def test_command_line_writes_the_table_and_the_report(tmp_path, capsys):
    src = sample_path("sg13g2", "signoff-check", "sg13g2_inv_1")
    csv, report = tmp_path / "t.csv", tmp_path / "r.md"
    rc = cli.main(["independent", str(src), "--kit", "sg13g2", "--corner", "signoff-check", "--points", "1",
                   "--jobs", "1", "--csv", str(csv), "--report", str(report), "--work", str(tmp_path / "work")])
    out = capsys.readouterr().out
    assert rc == 0
    assert "cell_rise" in out and "worst" in out
    header = csv.read_text().splitlines()[0].split(",")
    assert header[:len(independent.COLUMNS)] == independent.COLUMNS
    assert "# Independent check" in report.read_text()


@pytest.mark.parametrize("argv,message", [
    (["samples/sg13g2/signoff-check/nothing.lib", "--kit", "sg13g2", "--corner", "signoff-check"], "no such Liberty file"),
    (["samples/sg13g2/signoff-check/sg13g2_inv_1.lib", "--kit", "nokit", "--corner", "signoff-check"], "unknown kit"),
    (["samples/sg13g2/signoff-check/sg13g2_inv_1.lib", "--kit", "sg13g2", "--corner", "sensor-sleep"], "nom_voltage"),
    (["samples/sg13g2/signoff-check/sg13g2_inv_1.lib", "--kit", "sg13g2", "--corner", "signoff-check",
      "--points", "0"], "--points"),
    (["samples/sg13g2/signoff-check/sg13g2_inv_1.lib", "--kit", "sg13g2", "--corner", "signoff-check",
      "--cells", "sg13g2_nand2_1"], "sg13g2_nand2_1"),
])
def test_bad_input_is_one_line_and_exit_1(argv, message, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["independent", *argv]) == 1
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and message in err, err


def test_a_failed_ngspice_run_names_cell_entry_point_and_deck(tmp_path):
    path = sample_path("sg13g2", "signoff-check", "sg13g2_inv_1")
    kit, corner = _kit_corner(path)
    lib = library.open_library(path, kit, corner)
    broken = dataclasses.replace(lib, kit=dataclasses.replace(kit, models=".lib nothing_here.lib mos_tt"))
    b = library.behaviour(kit, lib, "sg13g2_inv_1")
    request = arcs.timing_requests(lib, b, 1)[0]
    with pytest.raises(HapgemError) as exc:
        independent.simulate(broken, b, request.toggles[0], tmp_path, request.what)
    text = str(exc.value)
    print(text)
    assert "cell_rise of sg13g2_inv_1" in text and "input_transition" in text
    assert "cell sg13g2_inv_1" in text and str(tmp_path) in text and ".sp" in text
