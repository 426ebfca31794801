"""`hapgem estimate`: per-cell figures of Liberty files, or (--report) the study of
hapgem/estimate/design.py for every kit at every operating condition as markdown and a plot."""
from __future__ import annotations

import os
from pathlib import Path

import numpy as np

from hapgem import HapgemError
from hapgem.checks.paths import default_libs
from hapgem.estimate.design import DesignPower, REFERENCE_CLOCK, REFERENCE_TOP, Study, shipped_reference, study
from hapgem.estimate.figure import DEFAULT_ACTIVITY, run_figures
from hapgem.kit.kit import REFERENCE_CONDITION, corner_names, load_corner, load_kit
from hapgem.liberty.write import atomic_write


def _nw(w: float) -> str:
    return f"{w * 1e9:.3g}"


def _short(cell: str) -> str:
    return cell.split("__", 1)[-1] if "__" in cell else cell.removeprefix("sg13g2_")


_TIME_UNITS = {1e-9: "ns", 1e-12: "ps"}
_CAP_UNITS = {1e-12: "pF", 1e-15: "fF"}


def _units_line(s: Study) -> str:
    """The time and load units of the libraries, e.g. "ns, pF"."""
    names = {(_TIME_UNITS.get(c.units.time_s, f"{c.units.time_s:g} s"), _CAP_UNITS.get(c.units.cap_f, f"{c.units.cap_f:g} F"))
             for c in s.conditions}
    return "; ".join(f"{t}, {cap}" for t, cap in sorted(names))


def _mix_line(design: DesignPower) -> str:
    return ", ".join(f"{_short(c)} {n}" for c, n in sorted(design.counts.items(), key=lambda kv: (-kv[1], kv[0])))


def _dont_use_lines(design: DesignPower) -> list[str]:
    if not design.dont_used:
        return ["- dont_use: no cell of the library matched"]
    return [f"- dont_use `{pat}`: {', '.join(_short(c) for c in cells)}" for pat, cells in design.dont_used.items()]


def _pvt(c) -> tuple[str, float, float]:
    """(process section, temperature C, supply V) of a condition, from corners.toml."""
    corner = load_corner(load_kit(c.kit), c.corner)
    return corner.section, corner.temperature, corner.voltage


def _scaling_lines(s: Study) -> list[str]:
    """Per kit, every condition over signoff-check, as the Liberty figure predicts it (the reference
    factor cancels) and as report_power gives it."""
    by = {(c.kit, c.corner): c.prediction for c in s.conditions}
    lines = []
    for c in s.conditions:
        high = by.get((c.kit, REFERENCE_CONDITION))
        if high and c.corner != REFERENCE_CONDITION:
            p = c.prediction
            lines.append(f"- {c.kit}, {c.corner} / {REFERENCE_CONDITION}: predicted "
                         f"{p.predicted_w_per_mhz / high.predicted_w_per_mhz:.3f}, report_power "
                         f"{p.measured_w_per_mhz / high.measured_w_per_mhz:.3f}")
    return [""] + lines if lines else []


def markdown(s: Study, plot_name: str | None) -> str:
    ref = s.reference
    f_mhz = 1e3 / ref.period_ns
    lines = [
        "# Early power estimate: liberty-based per-gate-per-MHz",
        "",
        "Written by `hapgem estimate --report` (`make estimate`); the method is issue 5 after Verma "
        "(`docs/references/001_418a34b13c863ade.txt`), the arithmetic in `hapgem/estimate/figure.py`'s docstring.",
        "",
        f"Design `{REFERENCE_TOP}` (`tests/cases/pe_mix.v`: counter, 8x8 multiply-accumulate, 16-bit ALU), "
        f"mapped by yosys (`hapgem/checks/templates/map.ys.j2`), clock `{REFERENCE_CLOCK}` at {ref.period_ns:g} ns "
        f"({f_mhz:g} MHz); OpenSTA `report_power` (`hapgem/checks/templates/report_power.tcl.j2`) with "
        f"`set_power_activity -global -activity {ref.activity:g}` and `-input -activity {ref.activity:g}`, "
        "no parasitics, no output load; the clock net toggles at its own rate. Liberty figure: six bounding "
        f"points, S = {ref.activity:g}, f = 1 MHz. Per-gate-per-MHz from report_power = (internal + "
        "switching) / mapped cells / clock MHz (leakage left out, as the Liberty figure has none).",
        "",
        f"## Mature reference: shipped `{Path(ref.libs[0]).name}`",
        "",
        f"- mapped cells: {ref.cells}; report_power: internal {ref.report['internal']:.4g} W, switching "
        f"{ref.report['switching']:.4g} W, leakage {ref.report['leakage']:.4g} W",
        f"- **Pref-mat = {ref.pref_w_per_mhz:.4g} W/MHz**, **Plib-mat = {ref.mix.w_per_mhz:.4g} W/MHz** "
        f"(over {ref.mix.counted} cells), Pref-mat / Plib-mat = {ref.pref_w_per_mhz / ref.mix.w_per_mhz:.4g}",
        f"- mix: {_mix_line(ref)}",
    ]
    if ref.mix.excluded:
        lines.append("- without a Liberty figure (not in Plib-mat): " +
                     ", ".join(f"{_short(c)} {n:g}" for c, n in ref.mix.excluded.items()))
    lines += _dont_use_lines(ref)
    lines += [
        "",
        "## Prediction against report_power, on our libraries",
        "",
        "Predicted = Plib-new x Pref-mat / Plib-mat; report_power is of the same design mapped onto our "
        "library, per mapped cell per MHz. The ratio is reported, not a pass mark. Our libraries hold only "
        "the characterised cells, so the design maps onto far fewer cell types than on the shipped library.",
        "",
        "Per gate per MHz against supply, process and temperature: every operating condition of "
        "`hapgem/kit/corners.toml` (issue 15).",
        "",
        "| kit | condition | process section | temperature | supply | mapped cells | Plib-new (W/MHz) "
        "| predicted (W/MHz) | report_power (W/MHz) | predicted / report_power |",
        "|---|---|---|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for c in s.conditions:
        p = c.prediction
        section, temperature, _ = _pvt(c)
        lines.append(f"| {c.kit} | {c.corner} | {section} | {temperature:g} C | {c.units.voltage:g} V | {p.new.cells} "
                     f"| {p.new.mix.w_per_mhz:.4g} | {p.predicted_w_per_mhz:.4g} | {p.measured_w_per_mhz:.4g} "
                     f"| {p.ratio:.3f} |")
    lines.append("")
    for c in s.conditions:
        new = c.prediction.new
        lines += [f"- {c.kit} {c.corner} (`{', '.join(p.name for p in c.libs)}`): report_power internal "
                  f"{new.report['internal']:.4g} W, switching {new.report['switching']:.4g} W, leakage "
                  f"{new.report['leakage']:.4g} W; mix: {_mix_line(new)}"]
        lines += ["  " + line for line in _dont_use_lines(new)]
    lines += _scaling_lines(s)
    cut = [c for c in s.conditions if c.restricted is not None]
    if cut:
        lines += [
            "",
            "For orientation, the mix difference taken out: the reference library cut down to the cells of "
            "our library (every other cell dont_use), so that both mappings use the same cells. Pref-mat' and "
            "Plib-mat' are that mapping's figures; predicted' = Plib-new x Pref-mat' / Plib-mat'.",
            "",
            "| kit | condition | mapped cells on the cut reference | Pref-mat' (W/MHz) | Plib-mat' (W/MHz) "
            "| predicted' (W/MHz) | report_power (W/MHz) | predicted' / report_power |",
            "|---|---|---:|---:|---:|---:|---:|---:|",
        ]
        for c in cut:
            p = c.restricted
            lines.append(f"| {c.kit} | {c.corner} | {p.reference.cells} | {p.reference.pref_w_per_mhz:.4g} | "
                         f"{p.reference.mix.w_per_mhz:.4g} | {p.predicted_w_per_mhz:.4g} | {p.measured_w_per_mhz:.4g} | "
                         f"{p.ratio:.3f} |")
    lines += [
        "",
        "## Per cell",
        "",
        "Slews fast / mid / slow in the library's time unit, loads min / max per output in its load unit "
        f"({_units_line(s)}); the six totals (internal + switching, nW at S and 1 MHz) in the "
        "order (fast, min), (fast, max), (mid, min), (mid, max), (slow, min), (slow, max); their mean is the "
        "figure. `in mix` counts the cell in the design mapped onto that library.",
        "",
        "| kit | cell | condition | slews | loads | six totals (nW) | figure (W/MHz) | in mix |",
        "|---|---|---|---|---|---|---:|---:|",
    ]
    for c in s.conditions:
        for cell, fig in c.figures.items():
            n = c.prediction.new.counts.get(cell, 0)
            if fig is None:
                lines.append(f"| {c.kit} | {_short(cell)} | {c.corner} | - | - | no output internal power | - | {n} |")
                continue
            slews = " / ".join("-" if v is None else f"{v:.4g}" for v in fig.slews)
            loads = "; ".join(f"{pin} {lo:.4g} / {hi:.4g}" for pin, (lo, hi) in fig.loads.items())
            lines.append(f"| {c.kit} | {_short(cell)} | {c.corner} | {slews} | {loads} | "
                         f"{' / '.join(_nw(w) for w in fig.total_w)} | {fig.w_per_mhz:.4g} | {n} |")
    if plot_name:
        lines += ["", f"![per gate per MHz at every condition, and per cell]({plot_name})"]
    return "\n".join(lines) + "\n"


def plot(s: Study, path: Path) -> None:
    """Top row: per gate per MHz (predicted and report_power) at every condition, one panel per kit,
    conditions by supply; bottom row: per-cell figures, one bar per condition."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    kits = list(dict.fromkeys(c.kit for c in s.conditions))
    fig, axes = plt.subplots(2, len(kits), figsize=(5.5 * len(kits), 6.4), squeeze=False)
    for ax, kit in zip(axes[0], kits):
        conds = sorted((c for c in s.conditions if c.kit == kit), key=lambda c: (c.units.voltage, _pvt(c)))
        x = range(len(conds))
        ax.plot(x, [c.prediction.predicted_w_per_mhz for c in conds], "o-", label="predicted")
        ax.plot(x, [c.prediction.measured_w_per_mhz for c in conds], "s--", label="report_power")
        labels = [f"{sec} {t:g}C\n{c.units.voltage:g} V" for c in conds for sec, t, _ in [_pvt(c)]]
        ax.set_xticks(list(x), labels, fontsize=6)
        ax.set_yscale("log")
        ax.tick_params(axis="y", labelsize=7)
        ax.set_ylabel("W/MHz per gate", fontsize=8)
        ax.set_title(f"{kit}: pe_mix per gate per MHz", fontsize=9)
        ax.legend(fontsize=7)
    for ax, kit in zip(axes[1], kits):
        conds = [c for c in s.conditions if c.kit == kit]
        cells = list(dict.fromkeys(cell for c in conds for cell, f in c.figures.items() if f is not None))
        width = 0.8 / len(conds)
        for k, c in enumerate(conds):
            x = [i + (k - (len(conds) - 1) / 2) * width for i in range(len(cells))]
            y = [c.figures[cell].w_per_mhz if c.figures.get(cell) else np.nan for cell in cells]
            ax.bar(x, y, width, label=f"{c.corner} ({c.units.voltage:g} V)")
        ax.legend(fontsize=5, ncol=2)
        ax.set_yscale("log")
        ax.set_xticks(range(len(cells)), [_short(cell) for cell in cells], rotation=60, fontsize=7)
        ax.tick_params(axis="y", labelsize=7)
        ax.set_ylabel("W/MHz (S = %g)" % s.reference.activity, fontsize=8)
        ax.set_title(f"{kit}: per cell", fontsize=9)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.stem}.tmp.png")
    fig.savefig(tmp, dpi=80)
    plt.close(fig)
    tmp.replace(path)


def write_report(s: Study, md_path, png_path=None) -> None:
    md_path = Path(md_path)
    if png_path is not None:
        plot(s, png_path)
    name = None if png_path is None else os.path.relpath(Path(png_path).resolve(), md_path.resolve().parent)
    atomic_write(md_path, markdown(s, name))


# ---------------------------------------------------------------- command line

KITS = ("sky130", "sg13g2")


def register(subparsers) -> None:
    p = subparsers.add_parser("estimate", help="liberty-based per-gate-per-MHz power figures (six bounding points)",
                              description="With LIB files: their cells' figures (and a mix). With --report: "
                                          "the prediction for the merged libraries in --lib-dir, as markdown.")
    p.add_argument("libs", nargs="*", metavar="LIB", help="Liberty file(s)")
    p.add_argument("--mix", help="mapped Verilog netlist (instance counts) or CSV `cell,weight`")
    p.add_argument("--cells", nargs="+", help="only these cells (default: all, or those of --mix)")
    p.add_argument("--activity", type=float, default=DEFAULT_ACTIVITY,
                   help=f"output switching activity S per cycle (default {DEFAULT_ACTIVITY})")
    p.add_argument("--report", type=Path, help="write the study (reference, prediction, per-cell figures) here")
    p.add_argument("--plot", type=Path, help="its PNG (default: beside the report, same name)")
    p.add_argument("--lib-dir", type=Path, default=Path("build/lib"), help="where the merged libraries are")
    p.add_argument("--kits", nargs="+", default=list(KITS), choices=KITS)
    p.add_argument("--corners", nargs="+", help="operating conditions (default: every one of corners.toml)")
    p.add_argument("--reference", type=Path, help="mature reference Liberty (default: shipped sky130 tt_025C_1v80)")
    p.add_argument("--workdir", type=Path, default=Path("build/estimate"), help="netlists and tool logs")
    p.set_defaults(func=run)


def run(args) -> None:
    if not args.activity > 0:
        raise HapgemError(f"--activity must be positive, got {args.activity}")
    if args.report:
        if args.libs or args.mix or args.cells:
            raise HapgemError("--report takes its libraries from --lib-dir, not LIB, --mix or --cells")
        run_report(args)
    elif not args.libs:
        raise HapgemError("give Liberty files, or --report")
    else:
        run_figures(args)


def run_report(args) -> None:
    new = {(k, c): default_libs(k, c, args.lib_dir) for k in args.kits for c in args.corners or corner_names(k)}
    s = study(new, args.reference or shipped_reference(), args.workdir, activity=args.activity)
    write_report(s, args.report, args.plot or args.report.with_suffix(".png"))
    ref = s.reference
    print(f"reference {Path(ref.libs[0]).name}: {ref.cells} cells, Pref-mat {ref.pref_w_per_mhz:.4e} W/MHz, "
          f"Plib-mat {ref.mix.w_per_mhz:.4e} W/MHz")
    for c in s.conditions:
        p = c.prediction
        print(f"{c.kit:7s} {c.corner:20s} Plib-new {p.new.mix.w_per_mhz:.4e}  predicted {p.predicted_w_per_mhz:.4e}  "
              f"report_power {p.measured_w_per_mhz:.4e} W/MHz  ratio {p.ratio:.3f}")
    print(f"wrote {args.report}")
