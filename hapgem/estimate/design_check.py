"""`hapgem design` (issue 14): one design timed and powered on the kit's library and on ours.

RTL -> Yosys maps it onto the kit's shipped library at a shipped corner (the estimate's dont_use list)
-> every cell kind the netlist uses that has no per-cell file of ours at that condition is
characterised (hapgem characterize, through the result cache, so a second run is quick) -> OpenSTA
times and powers that same netlist twice, with the kit's library and with ours (the used cells' files
merged), under one clock with every other port constrained to it at 0 and one switching activity on
every net (checks/templates/design_sta.tcl.j2). Besides the table (power per cell kind, where the
difference sits) it prints two lines for scripts:
    total_power kit=<W> ours=<W> error=<signed %>%
    worst_arrival kit=<ns> ours=<ns> error=<signed %>%

With `--spice N [--seed S]` the same netlist is then played for N clock cycles at transistor level in
ngspice and powered by OpenSTA as played, on our library and on the kit's (estimate/design_spice.py:
the kits' libraries are no reference for clock energy, issue 20), and a third line follows:
    total_power spice=<W> ours=<W> kit=<W> error=<signed %>%      (error: ours against spice)
Its options are checked before anything runs, and the --report section is written only once every
run has passed.
"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from hapgem import HapgemError
from hapgem.characterize import pipeline as ch
from hapgem.checks import flows
from hapgem.estimate import design_spice
from hapgem.estimate.design import DEFAULT_DONT_USE
from hapgem.estimate.figure import DEFAULT_ACTIVITY
from hapgem.kit.kit import load_corner, load_kit
from hapgem.liberty import merge as liberty_merge
from hapgem.liberty.write import atomic_write

_INSTANCE = re.compile(r"^\s*(\S+)\s+(\S+)\s*\(\s*$", re.M)


@dataclass
class DesignCheck:
    top: str
    kit: str
    corner: str
    counts: dict[str, int]                 # cell kind -> instances
    kit_run: dict                          # flows.design_sta on the kit's library
    ours_run: dict                         # ... and on ours
    kind_of_instance: dict[str, str]
    characterised: list[str]               # cell kinds this run characterised
    netlist: Path | None = None            # the mapped netlist
    cell_libs: dict | None = None          # cell kind -> our per-cell Liberty file
    ours: Path | None = None               # those merged
    workdir: Path | None = None
    spice: design_spice.DesignSpice | None = None   # --spice: the transistor-level run and its OpenSTA

    def by_kind(self) -> dict[str, tuple[float, float]]:
        """Cell kind -> (total power on the kit's library, on ours), W."""
        out = defaultdict(lambda: [0.0, 0.0])
        for k, run in enumerate((self.kit_run, self.ours_run)):
            for inst, (_, _, _, total) in run["instances"].items():
                out[self.kind_of_instance.get(inst, "?")][k] += total
        return {kind: tuple(v) for kind, v in out.items()}


def _error(ours: float, theirs: float) -> float:
    return (ours - theirs) / theirs


def lines_for_scripts(d: DesignCheck) -> list[str]:
    pk, po = d.kit_run["power"]["total"], d.ours_run["power"]["total"]
    ak, ao = d.kit_run["arrival_ns"], d.ours_run["arrival_ns"]
    return [f"total_power kit={pk:.6g} ours={po:.6g} error={100 * _error(po, pk):+.2f}%",
            f"worst_arrival kit={ak:.6g} ours={ao:.6g} error={100 * _error(ao, ak):+.2f}%"] + \
        ([d.spice.line()] if d.spice else [])


def markdown(d: DesignCheck) -> str:
    pk, po = d.kit_run["power"], d.ours_run["power"]
    lines = [f"### `{d.top}` on {d.kit} at {d.corner}", "",
             f"{sum(d.counts.values())} cells of {len(d.counts)} kinds; characterised by this run: "
             f"{', '.join(d.characterised) or 'none (all from earlier runs)'}.", "",
             "| | kit's library | ours | error |", "|---|---:|---:|---:|"]
    for what in ("internal", "switching", "leakage", "total"):
        lines.append(f"| {what} power (W) | {pk[what]:.4g} | {po[what]:.4g} | {100 * _error(po[what], pk[what]):+.1f}% |")
    ak, ao = d.kit_run["arrival_ns"], d.ours_run["arrival_ns"]
    lines += [f"| worst path arrival (ns) | {ak:.4g} | {ao:.4g} | {100 * _error(ao, ak):+.1f}% |", "",
              "Where the power difference sits, by cell kind (total power of its instances; share: of the "
              "whole difference ours - kit's):", "",
              "| cell kind | instances | kit's (W) | ours (W) | error | share of the difference |",
              "|---|---:|---:|---:|---:|---:|"]
    kinds = d.by_kind()
    diff = po["total"] - pk["total"]
    for kind, (k, o) in sorted(kinds.items(), key=lambda kv: -abs(kv[1][1] - kv[1][0])):
        err = f"{100 * _error(o, k):+.1f}%" if k else "-"
        share = f"{100 * (o - k) / diff:+.0f}%" if diff else "-"
        lines.append(f"| {kind} | {d.counts.get(kind, 0)} | {k:.4g} | {o:.4g} | {err} | {share} |")
    if d.spice:
        lines += ["", d.spice.markdown()]
    return "\n".join(lines) + "\n"


def check_design(verilog: list[Path], top: str, kit_name: str, corner_name: str, lib_dir: Path,
                 workdir: Path, clock_port: str = "clk", period_ns: float = 10.0,
                 activity: float = DEFAULT_ACTIVITY, jobs: int = 1, dont_use: tuple = ()) -> DesignCheck:
    kit = load_kit(kit_name)
    corner = load_corner(kit, corner_name)
    if not corner.shipped:
        raise HapgemError(f"{kit.name}/{corner.name} is not a shipped corner: the kit has no library to "
                          f"compare the design with")
    shipped = kit.shipped_liberty(corner)
    workdir = Path(workdir) / f"{top}_{kit.name}_{corner.name}"
    netlist = workdir / f"{top}.v"
    counts = flows.yosys_map(shipped, verilog, top, netlist, dont_use=DEFAULT_DONT_USE + tuple(dont_use))
    folder = Path(lib_dir) / kit.name / corner.name
    missing = [c for c in sorted(counts) if not (folder / f"{c}.lib").is_file()]
    if missing:
        print(f"{top}: characterising {len(missing)} cell kinds not yet in {folder}: {', '.join(missing)}",
              file=sys.stderr)
        ch.characterize(kit.name, corner.name, missing, Path(lib_dir), jobs=jobs)
    # Our library: the used cells' files, merged (they share the header of the runs that wrote them).
    cells_dir = workdir / "ours"
    cells_dir.mkdir(parents=True, exist_ok=True)
    for old in cells_dir.glob("*.lib"):
        old.unlink()
    for c in counts:
        (cells_dir / f"{c}.lib").symlink_to((folder / f"{c}.lib").resolve())
    ours = liberty_merge.merge(cells_dir, workdir / "ours.lib")
    runs = [flows.design_sta([lib], netlist, top, clock_port, period_ns, activity, workdir=workdir / name)
            for name, lib in (("sta_kit", shipped), ("sta_ours", ours))]
    kinds = {inst: cell for cell, inst in _INSTANCE.findall(netlist.read_text()) if cell in counts}
    return DesignCheck(top, kit.name, corner.name, counts, runs[0], runs[1], kinds, missing, netlist,
                       {c: cells_dir / f"{c}.lib" for c in counts}, ours, workdir)


def add_spice(d: DesignCheck, cycles: int, seed: int, activity: float, period_ns: float, clock_port: str = "clk",
              jobs: int = 1) -> DesignCheck:
    """The design of a check played in ngspice for `cycles` clock periods and powered by OpenSTA as
    played, on our library and the kit's (estimate/design_spice.py)."""
    d.spice = design_spice.design_spice(d.netlist, d.top, d.kit, d.corner, d.cell_libs, d.ours, cycles, seed,
                                        activity, period_ns, clock_port, d.workdir, jobs)
    return d


def _whole(text: str, option: str) -> int:
    """An option's value as a whole number, or a one-line error naming it."""
    try:
        return int(text)
    except ValueError:
        raise HapgemError(f"{option} must be a whole number, got '{text}'") from None


def register(sub):
    p = sub.add_parser("design", help="one design timed and powered on the kit's library and on ours")
    p.add_argument("rtl", nargs="+", type=Path, help="Verilog source(s)")
    p.add_argument("--top", required=True)
    p.add_argument("--kit", required=True, choices=["sky130", "sg13g2"])
    p.add_argument("--corner", default="signoff-check", help="a shipped corner of corners.toml")
    p.add_argument("--clock-port", default="clk")
    p.add_argument("--clock-period", type=float, default=10.0, help="ns (default 10)")
    p.add_argument("--activity", type=float, default=DEFAULT_ACTIVITY,
                   help=f"switching activity of every net per clock period (default {DEFAULT_ACTIVITY})")
    p.add_argument("--lib-dir", type=Path, default=Path("build/lib"), help="our per-cell files (<kit>/<corner>/)")
    p.add_argument("--workdir", type=Path, default=Path("build/designs"))
    p.add_argument("--dont-use", nargs="+", default=[], metavar="PATTERN",
                   help="cells (globs) the mapping must not use, beside the estimate's list")
    p.add_argument("--report", type=Path, help="also append the markdown table to this file")
    p.add_argument("--spice", metavar="N",
                   help=f"also play the mapped netlist for N clock cycles in ngspice (at least "
                        f"{design_spice.LEAST_CYCLES}: {design_spice.WARMUP} are warm-up) against OpenSTA")
    p.add_argument("--seed", metavar="S", default=str(design_spice.DEFAULT_SEED),
                   help=f"seed of the played input streams (default {design_spice.DEFAULT_SEED})")
    p.add_argument("--jobs", type=int, default=1)

    def run(a):
        if not a.clock_period > 0 or not a.activity > 0:
            raise HapgemError("--clock-period and --activity must be positive")
        cycles, seed = None, _whole(a.seed, "--seed")
        if a.spice is not None:
            cycles = _whole(a.spice, "--spice")
            design_spice.check_play(cycles, a.activity, seed)
        d = check_design(a.rtl, a.top, a.kit, a.corner, a.lib_dir, a.workdir, a.clock_port, a.clock_period,
                         a.activity, a.jobs, tuple(a.dont_use))
        if cycles is not None:
            add_spice(d, cycles, seed, a.activity, a.clock_period, a.clock_port, a.jobs)
        text = markdown(d)
        if a.report:   # only once every run has passed: nothing half written
            atomic_write(a.report, (a.report.read_text() if a.report.is_file() else "") + "\n" + text)
        print(text)
        print("\n".join(lines_for_scripts(d)))
    p.set_defaults(func=run)
