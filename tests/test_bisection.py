"""The constraint search (issue 13): a point started from its neighbours' answers and bracketed ends
where the plain bisection of the whole range ends, within the bisection step, in fewer trials; and so
does a deck split into parts of whole rows to run across workers.
(Before the verdict read the output at the delay limit interpolated, the two differed by up to
1.5 ps here: the first time step after the limit decided.)"""
import dataclasses

from hapgem.cells.spec import Model, load_spec
from hapgem.characterize import pipeline as ch
from hapgem.characterize import sequential
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.sim import constraint, spice


def test_neighbour_started_bracket_ends_where_plain_bisection_does():
    kit = load_kit("sg13g2")
    corner = load_corner(kit, "signoff-check")
    cell = "sg13g2_dfrbpq_1"
    shipped = lr.read_library(kit.shipped_liberty(corner), [cell, kit.reference_inverter])
    setup = ch.make_setup(kit, corner, shipped, 1.0)
    sub = kit.subckt(cell)
    model = Model(load_spec(cell, sub.inputs, sub.outputs), sub.inputs)
    grids, cgrids = sequential.cell_grids(setup, shipped, cell, 1.0)
    chk = constraint.find_check(model, "setup_rising", "D", "rise")
    small = sequential.loads_at(grids, sub.outputs, 0, setup)
    # A 2 x 3 grid: every kind of start (none, one neighbour, a line of two, the plane of three).
    points = constraint.check_points(setup, model, chk, cgrids.related[:2], cgrids.constrained[:3], small,
                                     grids.delay_slew[0])
    assert [len(p["guess"]) for p in points] == [0, 1, 2, 1, 3, 3]
    plain = [dict(p, guess=[]) for p in points]
    # The deck in two parts of whole rows (issue 13: long tables run across workers): each part starts
    # afresh, so every guess names a point of its own part.
    whole = constraint.render(setup, sub, model, chk, points)
    parts = spice.parts(whole, 2)
    assert [[p["id"] for p in part.values["points"]] for part in parts] == [["0_0", "0_1", "0_2"], ["1_0", "1_1", "1_2"]]
    assert [len(p["guess"]) for part in parts for p in part.values["points"]] == [0, 1, 2, 0, 1, 2]
    for part in parts:
        ids = [p["id"] for p in part.values["points"]]
        assert all(q in ids[:ids.index(p["id"])] for p in part.values["points"] for q, _ in p["guess"])
    tables = {}
    joined = spice.joined(whole, [spice.run(p, use_cache=False) for p in parts])
    tables["split"] = constraint.reduce(setup, cell, chk, joined.points, points, "split deck")
    for name, pts in (("started", points), ("plain", plain)):
        deck = constraint.render(setup, sub, model, chk, pts)
        deck = dataclasses.replace(deck, arc=f"{deck.arc}_{name}")   # both decks kept to read
        run = spice.run(deck, use_cache=False)
        tables[name] = constraint.reduce(setup, cell, chk, run.points, pts, str(deck.path))
    started, plain = tables["started"], tables["plain"]
    step = constraint.bisection_step(setup) / setup.conv.time
    diff = started.value.to_numpy() - plain.value.to_numpy()
    print(f"started - plain (ps): {[round(float(d) * setup.conv.time * 1e12, 2) for d in diff]}, "
          f"step {step * setup.conv.time * 1e12:g} ps; "
          f"trials started {list(started.trials)}, plain {list(plain.trials)}")
    assert (abs(diff) <= step).all()
    split_diff = tables["split"].value.to_numpy() - plain.value.to_numpy()
    print(f"split - plain (ps): {[round(float(d) * setup.conv.time * 1e12, 2) for d in split_diff]}; "
          f"trials split {list(tables['split'].trials)}")
    assert (abs(split_diff) <= step).all()
    assert started.trials.iloc[0] == plain.trials.iloc[0]
    assert (started.trials.iloc[1:] < plain.trials.iloc[1:]).all()
