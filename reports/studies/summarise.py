"""Tables and figures of the leakage and hidden-power studies from their CSVs.

    python reports/studies/summarise.py leakage PNG CSV ...
    python reports/studies/summarise.py hidden PNG SCHEMATIC_CSVS [--extracted CSV ...]

Relative error as `hapgem compare` counts it: (ours - shipped) / max(|shipped|, floor)."""
import sys

import matplotlib
import numpy as np
import pandas as pd

from hapgem.checks.compare import FLOORS

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def _err(ours, ref, quantity):
    return np.abs((ours - ref) / np.maximum(np.abs(ref), FLOORS[quantity]))


def _pct(e):
    return f"{100 * np.median(e):.1f}% | {100 * np.percentile(e, 90):.1f}%"


def leakage(png, files):
    df = pd.concat([pd.read_csv(f) for f in files])
    df["gmin"] = df.gmin.astype(str)
    print("| kit | gmin | currents | leakage_power n | median | p90 | cell_leakage_power n | median | p90 |")
    print("|---|---|---|---:|---:|---:|---:|---:|---:|")
    for (kit, gmin), d in df.groupby(["kit", "gmin"], sort=False):
        for col in ("primary_power", "pg_pins", "pg_and_inputs"):
            m = d.dropna(subset=["shipped"])
            cell = d.groupby("cell").agg(ours=(col, "mean"), ref=("cell_leakage_power_shipped", "first"))
            e, ec = _err(m[col], m.shipped, "leakage"), _err(cell.ours, cell.ref, "leakage")
            print(f"| {kit} | {gmin} | {col} | {len(e)} | {_pct(e)} | {len(ec)} | {_pct(ec)} |")
    df = df.dropna(subset=["shipped"])
    fig, axes = plt.subplots(1, 2, figsize=(9, 4.2))
    for ax, (kit, k) in zip(axes, df.groupby("kit", sort=False)):
        for gmin, col, label, mark in (("1e-12", "pg_pins", "before: gmin 1e-12, power pg_pins", "x"),
                                       ("1e-15", "pg_and_inputs", "after: gmin 1e-15, pg_pins + inputs held high", "o")):
            d = k[k.gmin == gmin]
            ax.loglog(d.shipped * 1e12, d[col] * 1e12, mark, ms=4, mfc="none", label=label)
        lo, hi = 0.01, 2e3
        ax.plot([lo, hi], [lo, hi], "k-", lw=0.7)
        for f in (1.25, 0.75):
            ax.plot([lo, hi], [lo * f, hi * f], "k:", lw=0.5)
        ax.axvspan(lo, FLOORS["leakage"] * 1e12, color="0.92", zorder=0)
        ax.set_xlim(lo, hi), ax.set_ylim(lo, hi)
        ax.set_title(f"{kit} signoff-check: leakage_power per state")
        ax.set_xlabel("shipped (pW)"), ax.set_ylabel("ours (pW)")
        ax.legend(fontsize=7, loc="upper left")
    axes[0].text(0.012, 0.015, "grey: under the 10 pW floor\n(error = difference / 10 pW)", fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def hidden(png, files, extracted):
    df = pd.concat([pd.read_csv(f) for f in files]).dropna(subset=["shipped"])
    ext = pd.concat([pd.read_csv(f) for f in extracted]).dropna(subset=["shipped"]) if extracted else None
    print("| kit | view | n | both | power | ground | weighted as the kit |")
    print("|---|---|---:|---:|---:|---:|---:|")
    for view, frame in (("schematic", df), ("extracted", ext)):
        for kit, d in ([] if frame is None else frame.groupby("kit", sort=False)):
            cols = " | ".join(_pct(_err(d[r], d.shipped, "energy")).split(" |")[0] for r in ("both", "power", "ground", "weighted"))
            print(f"| {kit} | {view} | {len(d)} | {cols} |")
    fig, axes = plt.subplots(1, 2, figsize=(9, 4.3))
    for ax, (kit, d) in zip(axes, df.groupby("kit", sort=False)):
        ax.plot(d.shipped * 1e15, d.both * 1e15, "x", ms=4, label="before: mean of power and ground reading")
        ax.plot(d.shipped * 1e15, d.weighted * 1e15, "o", ms=4, mfc="none", label="after: the kit's weighting (schematic)")
        if ext is not None and kit in set(ext.kit):
            e = ext[ext.kit == kit]
            ax.plot(e.shipped * 1e15, e.weighted * 1e15, "+", ms=5, label="after, extracted netlist (check)")
        ax.plot([-10, 30], [-10, 30], "k-", lw=0.7)
        ax.set_xlim(-10, 30), ax.set_ylim(-10, 30)
        ax.set_title(f"{kit}: hidden power per edge")
        ax.set_xlabel("shipped (fJ)"), ax.set_ylabel("ours (fJ)")
        ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    what, png, rest = sys.argv[1], sys.argv[2], sys.argv[3:]
    if what == "leakage":
        leakage(png, rest)
    else:
        cut = rest.index("--extracted") if "--extracted" in rest else len(rest)
        hidden(png, rest[:cut], rest[cut + 1:])
