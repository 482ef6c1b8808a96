#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# retention.py    critical charge against vdda in deep sleep
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from acacia import retention, retention_search as search  # noqa: E402
from acacia.ngspice import SimulationError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def plot(folders, png):
    rows = [row for folder in folders for row in search.read_sleep_runs(folder)]
    table = search.qcrit_table(rows)
    curves = search.worst_by_site(table, CORNERS)
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    for site in search.SITES:
        if not curves[site]:
            continue
        levels = [vdda for vdda, _, _ in curves[site]]
        charges = [charge for _, charge, _ in curves[site]]
        axes.plot(levels, charges, marker="o", markersize=3, label=site.upper())
    axes.axhline(search.LIMIT, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(retention.low_end(), color="grey", linewidth=0.8, linestyle=":")
    axes.text(retention.low_end(), 60, " 0.95 V_RET", color="grey", fontsize=8)
    axes.set_yscale("log")
    axes.set_xlabel("vdda (V), periphery off, bitlines at 0 V")
    axes.set_ylabel("critical charge, worst corner (fC)")
    axes.set_title("Critical charge in deep sleep, " + ", ".join(search.views(rows)) + " column",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "retention")
    options = parser.parse_args()
    try:
        plot(sorted(path for path in options.run.glob("qcrit-*") if path.is_dir()),
             HERE / "retention_qcrit.png")
    except SimulationError as error:
        print(f"retention plot: {error}", file=sys.stderr)
        sys.exit(1)
