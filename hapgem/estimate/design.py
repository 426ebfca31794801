"""The design flow of the estimate: a reference design mapped by Yosys and powered by OpenSTA.

Prediction: Plib-new * Pref-mat / Plib-mat, where Pref-mat is OpenSTA report_power
(internal + switching, no leakage) of a reference design mapped onto the mature library, per
mapped cell per MHz of clock, and Plib-mat the mature library's figure over that mapping's mix.
Plib-new is our library's figure over the mix of the same design mapped onto our library; the
prediction is set beside report_power of that mapping, per mapped cell per MHz (a comparison,
never a pass mark). `hapgem estimate --report` runs this for every kit at both operating
conditions (`study`) and writes the markdown and a plot of the per-cell figures.
"""
from __future__ import annotations

import fnmatch
from dataclasses import dataclass
from pathlib import Path

from hapgem import HapgemError, PACKAGE_DIR
from hapgem.checks import flows
from hapgem.estimate.figure import (DEFAULT_ACTIVITY, CellFigure, LibraryUnits, MixFigure, library_figures,
                                    library_units, mix_figure)
from hapgem.kit.kit import REFERENCE_CONDITION, load_corner, load_kit
from hapgem.liberty import read as lr

# The reference design and how the reference runs are set up.
REFERENCE_VERILOG = (PACKAGE_DIR.parent / "tests" / "cases" / "pe_mix.v",)
REFERENCE_TOP = "pe_mix"
REFERENCE_CLOCK = "clk"
REFERENCE_PERIOD_NS = 10.0   # 100 MHz

# Cells synthesis must not use, by glob, for both kits:
# - lpflow_*: power-gating cells (isolation, keep-alive buffers, level shifting) needing extra supplies;
# - probe*: observability probes; dlygate*/dlymetal*/clkdlybuf*/dlygate: hold-fixing delay cells;
# - clkbuf*/clkinv*: clock-tree cells, placed by CTS and not by synthesis;
# - clock gates (sky130 dlclkp/sdlclkp, sg13g2 slgcp/lgcp), inserted by a flow, not by mapping;
# - sg13g2 sighold (bus keeper), antennanp (antenna diode).
DEFAULT_DONT_USE = (
    "sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*", "sky130_fd_sc_hd__dlygate*",
    "sky130_fd_sc_hd__dlymetal*", "sky130_fd_sc_hd__clkdlybuf*", "sky130_fd_sc_hd__clkbuf_*",
    "sky130_fd_sc_hd__clkinv*", "sky130_fd_sc_hd__dlclkp_*", "sky130_fd_sc_hd__sdlclkp_*",
    "sg13g2_sighold", "sg13g2_slgcp_*", "sg13g2_lgcp_*", "sg13g2_dlygate*", "sg13g2_antennanp",
)


@dataclass
class DesignPower:
    """One design mapped onto one library: report_power per cell per MHz, and the Liberty figure."""
    libs: list[str]
    counts: dict[str, int]
    report: dict[str, float]          # W: internal, switching, leakage, total
    period_ns: float
    activity: float
    mix: MixFigure
    dont_used: dict[str, list[str]]   # dont_use pattern -> the libraries' cells it kept out

    @property
    def cells(self) -> int:
        return sum(self.counts.values())

    @property
    def pref_w_per_mhz(self) -> float:
        # Dynamic only: leakage does not scale with frequency and is not in the Liberty figure.
        f_mhz = 1e3 / self.period_ns
        return (self.report["internal"] + self.report["switching"]) / self.cells / f_mhz


def design_power(lib_paths, workdir, verilog=REFERENCE_VERILOG, top=REFERENCE_TOP,
                 clock_port=REFERENCE_CLOCK, period_ns=REFERENCE_PERIOD_NS,
                 activity=DEFAULT_ACTIVITY, dont_use=DEFAULT_DONT_USE) -> DesignPower:
    """Map the design onto the libraries, run report_power, and take the Liberty figure over its mix."""
    libs = [str(p) for p in ([lib_paths] if isinstance(lib_paths, (str, Path)) else lib_paths)]
    workdir = Path(workdir)
    netlist = workdir / f"{top}.v"
    counts = flows.yosys_map(libs, list(verilog), top, netlist, dont_use=dont_use)
    report = flows.report_power(libs, netlist, top, clock_port, period_ns, activity, activity,
                                workdir=workdir / "sta")
    if not (report["internal"] + report["switching"]) > 0:
        raise HapgemError(f"report_power of {top} on {libs[0]} gave no dynamic power")
    figures = library_figures(libs, cells=list(counts), activity=activity)
    names = [n for path in libs for n in lr.cell_names(path)]
    dont_used = {pat: sorted(fnmatch.filter(names, pat)) for pat in dont_use}
    return DesignPower(libs, counts, report, period_ns, activity, mix_figure(figures, counts),
                       {pat: cells for pat, cells in dont_used.items() if cells})


@dataclass
class Prediction:
    reference: DesignPower            # the design on the mature library
    new: DesignPower                  # the same design on the new library

    @property
    def predicted_w_per_mhz(self) -> float:
        """Plib-new * Pref-mat / Plib-mat."""
        return self.new.mix.w_per_mhz * self.reference.pref_w_per_mhz / self.reference.mix.w_per_mhz

    @property
    def measured_w_per_mhz(self) -> float:
        return self.new.pref_w_per_mhz

    @property
    def ratio(self) -> float:
        """predicted / report_power's figure."""
        return self.predicted_w_per_mhz / self.measured_w_per_mhz


def predict(new_libs, reference: DesignPower, workdir, **design) -> Prediction:
    """The early estimate for `new_libs`, scaled from the design on the mature library, and its check
    by report_power. `design` passes verilog/top/clock_port/period_ns/activity/dont_use to
    design_power and must be what `reference` was made with."""
    return Prediction(reference, design_power(new_libs, workdir, **design))


# ---------------------------------------------------------------- the study and its report

@dataclass
class Condition:
    """One of our libraries (a kit at an operating condition): its cells' figures and its prediction."""
    kit: str
    corner: str
    libs: list[Path]
    units: LibraryUnits
    figures: dict[str, CellFigure | None]
    prediction: Prediction
    # The same, scaled from the reference library cut down to this library's cells (when it has them
    # all): the method with the mix difference taken out, for orientation.
    restricted: Prediction | None = None


@dataclass
class Study:
    reference: DesignPower
    conditions: list[Condition]


def read_units(path) -> LibraryUnits:
    return library_units(lr.read_library(path, []))


def shipped_reference() -> Path:
    """The mature reference: the shipped sky130 library at tt 25 C 1.80 V."""
    kit = load_kit("sky130")
    return kit.shipped_liberty(load_corner(kit, REFERENCE_CONDITION))


def study(new: dict[tuple[str, str], list], reference_lib, workdir, activity: float = DEFAULT_ACTIVITY,
          **design) -> Study:
    """The reference design on `reference_lib`, then every (kit, corner) -> libraries of `new`."""
    workdir = Path(workdir)
    design["activity"] = activity
    reference = design_power(reference_lib, workdir / "reference", **design)
    ref_cells = lr.cell_names(reference_lib)
    restricted: dict[frozenset, DesignPower] = {}
    conditions = []
    for (kit, corner), libs in new.items():
        libs = [Path(p) for p in libs]
        ours = frozenset(n for p in libs for n in lr.cell_names(p))
        if ours <= set(ref_cells) and ours not in restricted:
            cut = dict(design, dont_use=[*design.get("dont_use", DEFAULT_DONT_USE),
                                         *(n for n in ref_cells if n not in ours)])
            restricted[ours] = design_power(reference_lib, workdir / f"reference_{kit}_cells", **cut)
        prediction = predict(libs, reference, workdir / f"{kit}_{corner}", **design)
        conditions.append(Condition(
            kit, corner, libs, read_units(libs[0]), library_figures(libs, activity=activity), prediction,
            Prediction(restricted[ours], prediction.new) if ours in restricted else None))
    return Study(reference, conditions)
