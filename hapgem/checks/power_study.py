"""`hapgem power-study`: which internal-energy convention reproduces the kits' own tables.

On the combinational cells of both kits at signoff-check, every switching arc is run once more with
the study deck (hapgem/sim/decks/power_study_tran.sp.j2: the characterisation deck plus more integrals),
and the same results are reduced under each variant of measure.EnergyMethod:

- the supply-integration window (WINDOWS): ramp start or input threshold crossing, to the next ramp,
  the output settled within 2% or 10% of its rail, or the output crossing plus 3 output transitions;
  with and without leakage x window taken out;
- the load-energy convention: the share of C*V^2 taken out on a rising and a falling output, read
  from the slope of the shipped rise_power/fall_power against load (kit_slopes), or fixed;
- the input-pin energy (the input source's energy, which comes back through the cell's supplies),
  added, subtracted or left alone;
- VDD only, VSS only, or the mean of both.

Each variant's tables are compared with the shipped ones exactly as `hapgem compare` does (same
`when`, same floors), and the median and p90 of |relative error| are reported per kit.
"""
from __future__ import annotations

import copy
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

from hapgem import HapgemError
from hapgem.cells import logic
from hapgem.characterize import combinational
from hapgem.characterize import pipeline as ch
from hapgem.checks import compare
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty.write import atomic_write
from hapgem.sim import measure, spice
from hapgem.sim.measure import EnergyMethod

DEFAULT_CELLS = {
    "sky130": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1",
               "sky130_fd_sc_hd__o21ai_2", "sky130_fd_sc_hd__mux2_4", "sky130_fd_sc_hd__fa_1"],
    "sg13g2": ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1"],
}

# Study windows: tag -> what it integrates over. "full" (ramp start to the next ramp start) is the
# characterisation deck's own window.
WINDOWS = {
    "full": "input ramp start to next ramp start",
    "win": "input threshold crossing to next ramp start",
    "ws2": "input ramp start to output within 2% of its rail",
    "ws10": "input ramp start to output within 10% of its rail",
    "wis2": "input threshold crossing to output within 2% of its rail",
    "wk3": "input ramp start to output threshold crossing + 3 output transitions",
}
# Raw slope of each supply reading against load, per V^2, on a rising and a falling output: the
# powered supply delivers C*V^2 on a rising output, the ground takes C*V (times V) on a falling one.
RAW_SLOPE = {"power": (1.0, 0.0), "ground": (0.0, 1.0), "mean": (0.5, 0.5)}


def kit_slopes(shipped: dict[str, lr.CellInfo], voltage: float) -> tuple[float, float]:
    """Median slope of the shipped rise_power and fall_power against load, per V^2 (dimensionless).

    +0.5 / -0.5 means half of C*V^2 was taken out of each edge of a VDD-only reading; 0 / 0 means
    the load energy was taken out entirely (all of it on the rising edge of a VDD-only reading, or
    half on each edge of a VDD+VSS reading)."""
    slopes = {"rise_power": [], "fall_power": []}
    for info in shipped.values():
        for t in info.tables:
            if t.table in slopes and t.related_pin and len(t.variables) == 2:
                load = t.index[t.variables.index("total_output_net_capacitance")]
                rows = t.values if t.variables[1] == "total_output_net_capacitance" else t.values.T
                for row in rows:
                    slopes[t.table].append(np.polyfit(load, row, 1)[0] / voltage ** 2)
    if not slopes["rise_power"] or not slopes["fall_power"]:
        raise HapgemError("shipped Liberty has no 2-D rise_power/fall_power tables to read the load convention from")
    return float(np.median(slopes["rise_power"])), float(np.median(slopes["fall_power"]))


def matched_split(supplies: str, slopes: tuple[float, float]) -> tuple[float, float]:
    """The load shares (rise, fall) that give a supply reading the kit's slopes."""
    raw = RAW_SLOPE[supplies]
    return raw[0] - slopes[0], raw[1] - slopes[1]


def variants(slopes: tuple[float, float], setup) -> list[tuple[str, str, EnergyMethod]]:
    """(name, what changes, method): the engine's method before and after the study, then one
    dimension at a time from the previous one (VDD only), then combinations with VDD and VSS."""
    split = lambda s: dict(zip(("load_split_rise", "load_split_fall"), matched_split(s, slopes)))
    base = EnergyMethod(supplies="power", **split("power"))
    out = [("issue 11 engine", "mean of VDD and VSS, load shares matched to the shipped slopes",
            EnergyMethod(supplies="mean", **split("mean"))),
           ("engine (issue 19)", f"the kit's reading ({setup.kit.energy_reading}), C*V^2/2 out of each edge",
            measure.DEFAULT_ENERGY)]
    out.append(("slopes", "VDD only, load shares matched to the median shipped rise and fall slopes", base))
    for tag, what in WINDOWS.items():
        if tag != "full":
            out.append((f"window {tag}", what, replace(base, window=tag)))
    out.append(("no leakage", "leakage x window left in", replace(base, subtract_leakage=False)))
    out.append(("no leakage, ws2", "leakage left in, window to output within 2%",
                replace(base, window="ws2", subtract_leakage=False)))
    out.append(("split 0.5/0.5", "half of C*V^2 out of each edge", replace(base, load_split_rise=0.5, load_split_fall=0.5)))
    out.append(("split 1/0", "all of C*V^2 out of the rising edge", replace(base, load_split_rise=1.0, load_split_fall=0.0)))
    out.append(("input -", "input source energy subtracted", replace(base, input_energy=-1.0)))
    out.append(("input +", "input source energy added", replace(base, input_energy=1.0)))
    for s in ("ground", "mean"):
        out.append((f"{s}", f"{'VSS' if s == 'ground' else 'mean of VDD and VSS'} with load shares matched",
                    EnergyMethod(supplies=s, **split(s))))
    both = EnergyMethod(supplies="mean", **split("mean"))
    out += [("both, input -", "mean of VDD and VSS, input source energy subtracted", replace(both, input_energy=-1.0)),
            ("both, input +", "mean of VDD and VSS, input source energy added", replace(both, input_energy=1.0)),
            ("both, win", "mean of VDD and VSS, from the input threshold crossing", replace(both, window="win")),
            ("both, ws2", "mean of VDD and VSS, to output within 2%", replace(both, window="ws2")),
            ("both, no leakage", "mean of VDD and VSS, leakage x window left in", replace(both, subtract_leakage=False)),
            ("both, split 0.5/0.5", "mean of VDD and VSS, half of C*V^2 out of each edge",
             replace(both, load_split_rise=0.5, load_split_fall=0.5))]
    return out


# --- decks ---------------------------------------------------------------------------------------------

def _study_lines(setup, pin: str, senses, pt: dict) -> tuple[list[str], list[list[str]]]:
    """Control lines and, per window, the extra result names of one point of the study deck."""
    c, v = setup.conv, setup.vdd
    lines = [f"let pin_p = v({pin})*i(V{pin})"]
    names = []
    spans = ((1, pt["t1"], pt["t2"], "rise", pt["ramp"]), (2, pt["t2"], pt["tstop"], "fall", pt["ramp_fall"]))
    for w, ws, we, in_edge, ramp in spans:
        mine = []
        tin = ws + ramp * getattr(c, f"input_threshold_pct_{in_edge}") / 100
        lines.append(f"meas tran ein_{w} integ pin_p from={ws:.9g} to={we:.9g}")
        mine.append(f"ein_{w}")
        ends = {}
        for o, sense in senses:
            rising = (in_edge == "rise") == (sense == "positive_unate")
            edge = "rise" if rising else "fall"
            for x in (2, 10):
                level = v * (1 - x / 100) if rising else v * x / 100
                n = f"ts{x}_{o}_{w}".lower()
                lines.append(f"meas tran {n} when v({o})={level:.6g} {edge}=1 td={ws:.9g}")
                ends.setdefault(f"s{x}", []).append(n)
            k = f"tk3_{o}_{w}".lower()
            lines.append(f"let {k} = {tin:.9g} + d_{o}_{w} + 3 * t_{o}_{w}".lower())
            ends.setdefault("k3", []).append(k)
        bounds = {"win": (f"{tin:.9g}", None), "ws2": (f"{ws:.9g}", "s2"), "ws10": (f"{ws:.9g}", "s10"),
                  "wis2": (f"{tin:.9g}", "s2"), "wk3": (f"{ws:.9g}", "k3")}
        for tag, (start, end) in bounds.items():
            a, b = f"a{tag}_{w}", f"b{tag}_{w}"
            lines.append(f"let {a} = {start}")
            if end is None:
                lines.append(f"let {b} = {we:.9g}")
            else:   # the latest of the switching outputs, never past the window
                first, *rest = ends[end]
                lines.append(f"let {b} = {first}")
                for n in rest:
                    lines += [f"if {n} > {b}", f"let {b} = {n}", "end"]
                lines += [f"if {b} > {we:.9g}", f"let {b} = {we:.9g}", "end"]
            for src in setup.kit.pg_pins:
                q = f"q{tag}_{src}_{w}".lower()
                lines.append(f"meas tran {q} integ i(V{src}) from=$&{a} to=$&{b}")
                mine.append(q)
            lines.append(f"meas tran ein{tag}_{w} integ pin_p from=$&{a} to=$&{b}")
            mine += [f"ein{tag}_{w}", a, b]
        names.append(mine)
    return lines, names


def study_deck(setup, sub, pin: str, senses, side: dict, points: list, tag: str) -> tuple[spice.Deck, list]:
    pts = copy.deepcopy(points)
    for pt in pts:
        pt["study"], extra = _study_lines(setup, pin, senses, pt)
        for win, names in zip(pt["windows"], extra):
            win["names"] = win["names"] + names
    v = setup.vdd
    deck = spice.render(setup.kit, setup.corner, sub.cell, f"study:{tag}", "power_study_tran.sp.j2",
                        title=f"{sub.cell} {tag} internal-power study", subckt_text=sub.text, pins=sub.pins,
                        supplies=setup.kit.supplies(setup.corner),
                        side=[(p, v * b) for p, b in side.items()], pin=pin, outputs=sub.outputs,
                        points=pts, vdd=v)
    return deck, pts


@dataclass
class KitStudy:
    kit: str
    setup: object
    slopes: tuple[float, float]
    shipped: dict
    plans: list
    runs: list        # [(plan, pin, senses, side, points, arc tag, spice.Run)]


def run_study(kit_name: str, cells: list[str], jobs: int, use_cache: bool = True) -> KitStudy:
    kit = load_kit(kit_name)
    corner = load_corner(kit, "signoff-check")
    shipped_lib = lr.read_library(kit.shipped_liberty(corner), sorted(set(cells) | {kit.reference_inverter}))
    setup = ch.make_setup(kit, corner, shipped_lib)
    plans = [combinational.plan_cell(setup, shipped_lib, c, 1.0, use_cache) for c in cells]
    jobs_list = []
    for plan in plans:
        for deck, pin, senses, side, pts in plan.decks:
            if senses:   # switching arcs: the study deck, with its extra windows
                sdeck, spts = study_deck(setup, plan.subckt, pin, senses, side, pts, deck.arc)
                jobs_list.append((plan, pin, senses, side, spts, deck.arc, sdeck))
            else:        # hidden power: the characterisation deck (supply readings of the full window)
                jobs_list.append((plan, pin, senses, side, pts, deck.arc, deck))
    print(f"{kit.name}: {len(jobs_list)} study decks, {sum(j[-1].n_points for j in jobs_list)} points",
          file=sys.stderr)
    done = ch.run_decks([j[-1] for j in jobs_list], jobs, use_cache)
    shipped = lr.read_tables(kit.shipped_liberty(corner), cells)
    slopes = kit_slopes(shipped, corner.voltage)
    return KitStudy(kit.name, setup, slopes, shipped, plans,
                    [j[:-1] + (r,) for j, r in zip(jobs_list, done)])


def _hidden_tables(study: KitStudy, plan, method: EnergyMethod) -> list:
    """Hidden-power tables of one cell under a method that needs only the full window's readings."""
    c, tables = study.setup.conv, []
    for _, pin, senses, side, pts, tag, run in (x for x in study.runs if x[0] is plan and not x[2]):
        df = measure.reduce_arc(study.setup, plan.cell, pin, plan.subckt.outputs, (), side, run.points, pts,
                                f"cell {plan.cell}, deck {run.deck.path}", energy_method=method)
        for kind in ("rise_power", "fall_power"):
            d = df[df.table == kind].sort_values("index_1")
            tables.append(lr.Table(
                cell=plan.cell, pin=pin, related_pin="", timing_type="", when=logic.when_string(side),
                table=kind, quantity="energy", variables=("input_transition",),
                index=(d.index_1.to_numpy() * c.time,), values=d.value.to_numpy() * c.energy))
    return tables


def variant_tables(study: KitStudy, method: EnergyMethod) -> pd.DataFrame:
    """Every exactly matched internal-power point of one variant against the shipped tables (hidden
    power too, for the methods that read the characterisation window alone)."""
    c = study.setup.conv
    units = {"time": c.time, "cap": c.cap, "energy": c.energy}
    frames = []
    for plan in study.plans:
        tables = []
        if method.window == "full" and not method.input_energy:
            tables += _hidden_tables(study, plan, method)
        for pin, out in {(a.related_pin, o) for a in plan.arcs for o, _ in a.senses}:
            arcs = [a for a in plan.arcs if a.related_pin == pin and out in dict(a.senses)]
            for a in arcs:
                r = next(x for x in study.runs if x[0] is plan and x[5] == a.tag and x[2])
                _, _, senses, side, pts, tag, run = r
                df = measure.reduce_arc(study.setup, plan.cell, pin, plan.subckt.outputs, senses, side,
                                        run.points, pts, f"cell {plan.cell}, study deck {run.deck.path}",
                                        energy_method=method)
                when = logic.when_string(a.side_dict) if len(arcs) > 1 else ""
                tables += [compare.energy_table(plan.cell, out, pin, when, kind,
                                                df[(df.pin == out) & (df.table == kind)], units)
                           for kind in ("rise_power", "fall_power")]
        info = lr.CellInfo(plan.cell, plan.subckt.inputs, plan.subckt.outputs,
                           {o: logic.function_string(plan.subckt.inputs, plan.truth[o]) for o in plan.subckt.outputs},
                           "combinational", tables)
        df, _ = compare.compare_cell(info, study.shipped[plan.cell])
        frames.append(compare.figures(df))
    return pd.concat(frames, ignore_index=True)


def study_table(studies: list[KitStudy]) -> pd.DataFrame:
    rows = []
    names = None
    for st in studies:
        vs = variants(st.slopes, st.setup)
        names = names or [(n, what) for n, what, _ in vs]
        for name, what, method in vs:
            df = variant_tables(st, method)
            hidden = df[df.arc_type == "hidden_power"].error.abs()
            df = df[df.arc_type != "hidden_power"]
            e = df.error.abs()
            rise, fall = e[df.arc_type.str.endswith("rise_power")], e[df.arc_type.str.endswith("fall_power")]
            rows.append({"kit": st.kit, "variant": name, "what": what, "median": e.median(),
                         "p90": e.quantile(0.9), "median_rise": rise.median(), "median_fall": fall.median(),
                         "p90_rise": rise.quantile(0.9), "p90_fall": fall.quantile(0.9), "points": len(df),
                         "median_hidden": hidden.median() if len(hidden) else np.nan,
                         "floored": int(df.floored.sum())})
    return pd.DataFrame(rows)


def markdown(table: pd.DataFrame, studies: list[KitStudy], png: str | None) -> str:
    pct = lambda x: f"{100 * x:.1f}%"
    kits = [s.kit for s in studies]
    lines = ["| variant | what changes | " + " | ".join(
        f"{k} median (rise / fall) | {k} p90 | {k} hidden median" for k in kits) + " |",
             "|---|---|" + "---:|---:|---:|" * len(kits)]
    for name in dict.fromkeys(table.variant):
        cells = []
        what = table[table.variant == name].what.iloc[0]
        for k in kits:
            r = table[(table.variant == name) & (table.kit == k)].iloc[0]
            hid = "-" if pd.isna(r.median_hidden) else pct(r.median_hidden)
            cells.append(f"{pct(r['median'])} ({pct(r.median_rise)} / {pct(r.median_fall)}) | {pct(r.p90)} | {hid}")
        lines.append(f"| {name} | {what} | " + " | ".join(cells) + " |")
    lines += ["", "Shipped slope of energy against load, per V^2 (median over every row of every "
                  "2-D internal-power table of the cells studied):", ""]
    for s in studies:
        lines.append(f"- {s.kit}: rise_power {s.slopes[0]:+.3f}, fall_power {s.slopes[1]:+.3f}; the engine reads "
                     f"'{s.setup.kit.energy_reading}' (the kit's TOML) less C*V^2/2 on each edge")
    n = table.groupby("kit").points.first()
    lines += ["", "Points per kit (exactly matched arcs, every grid point): " +
              ", ".join(f"{k} {n[k]}" for k in kits) + "."]
    if png:
        lines += ["", f"![internal-power study]({png})"]
    return "\n".join(lines) + "\n"


def plot(table: pd.DataFrame, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = list(dict.fromkeys(table.variant))
    kits = list(dict.fromkeys(table.kit))
    fig, ax = plt.subplots(figsize=(9, 3.2))
    width = 0.8 / len(kits)
    for k, kit in enumerate(kits):
        t = table[table.kit == kit].set_index("variant").loc[names]
        x = np.arange(len(names)) + k * width
        ax.bar(x, 100 * t["median"], width, label=f"{kit} median")
        ax.scatter(x, 100 * t["p90"], marker="_", color="k", s=40, zorder=3)
    ax.axhline(35, color="r", lw=0.8, ls="--", label="35% bound")
    ax.set_xticks(np.arange(len(names)) + width * (len(kits) - 1) / 2)
    ax.set_xticklabels(names, rotation=40, ha="right", fontsize=7)
    ax.set_ylabel("|error| vs shipped, % (bar median, dash p90)", fontsize=7)
    ax.set_ylim(0, 250)
    ax.legend(fontsize=7)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.stem}.tmp.png")
    fig.savefig(tmp, dpi=70)
    plt.close(fig)
    tmp.replace(path)
    return path


def run(args) -> None:
    studies = [run_study(k, args.cells or DEFAULT_CELLS[k], args.jobs, not args.no_cache) for k in args.kits]
    table = study_table(studies)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    table.to_csv(out / "power_study.csv", index=False)
    png = None
    if args.report:
        report = Path(args.report)
        png = plot(table, report.parent / "internal_power_study.png").relative_to(report.parent).as_posix()
        atomic_write(report.with_name(report.stem + "_table.md"), markdown(table, studies, png))
    for _, r in table.iterrows():
        print(f"{r.kit:7s} {r.variant:18s} median {100 * r['median']:6.1f}% (rise {100 * r.median_rise:6.1f}%, "
              f"fall {100 * r.median_fall:6.1f}%)  p90 {100 * r.p90:6.1f}%  hidden {100 * r.median_hidden:6.1f}%")


def register(sub):
    p = sub.add_parser("power-study", help="internal-energy conventions against the kits' shipped tables")
    p.add_argument("--kits", nargs="+", default=["sky130", "sg13g2"], choices=["sky130", "sg13g2"])
    p.add_argument("--cells", nargs="+", help="cells to study (default: the default cells of each kit)")
    p.add_argument("--jobs", type=int, default=4)
    p.add_argument("--out", default="build/power_study")
    p.add_argument("--report", help="markdown report; the variant table goes to <report>_table.md")
    p.add_argument("--no-cache", action="store_true")
    p.set_defaults(func=run)
