#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet plots from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from acacia import waveform  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SITES = ["n1", "p1", "n2", "p2"]
READ_CORNER = "ss_cold"
STANDBY_CORNERS = ["tt", "ff_hot"]


class MissingRun(Exception):
    pass


def rows_of(values_csv):
    if not values_csv.is_file():
        raise MissingRun(f"{values_csv} does not exist")
    with open(values_csv, newline="") as handle:
        return list(csv.DictReader(handle))


def charges(values_csv):
    """qcrit per site and corner, fC."""
    result = {}
    for row in rows_of(values_csv):
        match = re.fullmatch(r"qcrit_(n1|p1|n2|p2)", row["row"])
        if match and row["where"] in CORNERS:
            result[(match.group(1), row["where"])] = float(row["value"])
    missing = [(site, corner) for site in SITES for corner in CORNERS
               if (site, corner) not in result]
    if missing:
        raise MissingRun(f"{values_csv}: no qcrit for {missing}")
    return result


def nocap_charges(folder):
    result = {}
    for corner in CORNERS:
        log = folder / f"qcrit-{corner}" / "spec" / "qcrit" / corner / "command.log"
        if not log.is_file():
            raise MissingRun(f"{log} does not exist, run make qcrit-nocap")
        figures = dict(re.findall(r"^qcrit_(\w+)_fc = (\S+)$", log.read_text(), re.M))
        for site in SITES:
            if site not in figures:
                raise MissingRun(f"{log}: no qcrit_{site}_fc")
            result[(site, corner)] = float(figures[site])
    return result


def figures_of(log):
    if not log.is_file():
        raise MissingRun(f"{log} does not exist")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log.read_text(), re.M)}


# ============================================================================
# Plots
# ============================================================================

def plot_read(run, png):
    folder = run / "spec" / "access" / READ_CORNER
    log = folder / "command.log"
    if not log.is_file():
        raise MissingRun(f"{log} does not exist")
    match = re.search(r"^worst case (row(\d+)_q\d)$", log.read_text(), re.M)
    if not match:
        raise MissingRun(f"{log}: no worst case")
    case, row = match.group(1), int(match.group(2))
    names = [f"v(wl{row})", "v(bl)", "v(blb)", "v(sae_pin)", "v(sae)", "v(sense)", "v(dout)"]
    labels = [f"wl{row}", "bl", "blb", "sae pin", "sae, column", "column output", "dout pin"]
    table = waveform.read_table(folder / f"read_{case}.txt", names)
    time = table["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in zip(names, labels):
        axis.plot(time, table[name], label=label, linewidth=1.2)
    axis.set_xlim(1.0, 4.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"Read of row {row} at {READ_CORNER}, column 0 in the macro's periphery "
                   f"({case})", fontsize=9)
    axis.legend(loc="center right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_qcrit(run, nocap, png):
    with_cap = charges(run / "spec" / "values.csv")
    without = nocap_charges(nocap)
    figure, axes = plt.subplots(1, 4, figsize=(9.6, 3.2), dpi=100, sharey=True)
    positions = range(len(CORNERS))
    for axis, site in zip(axes, SITES):
        axis.bar([p - 0.2 for p in positions], [with_cap[(site, c)] for c in CORNERS],
                 width=0.4, label="with cap_cmim, extracted")
        axis.bar([p + 0.2 for p in positions], [without[(site, c)] for c in CORNERS],
                 width=0.4, label="without, schematic")
        axis.axhline(8, color="k", linewidth=0.8, linestyle="--")
        axis.set_xticks(list(positions), CORNERS, rotation=60, fontsize=7)
        axis.set_title(site.upper())
        axis.set_yscale("log")
    axes[0].set_ylabel("critical charge (fC)")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_standby(run, png):
    states = []
    for corner in STANDBY_CORNERS:
        figures = figures_of(run / "spec" / "standby" / corner / "run.log")
        for state in ("q0", "q1"):
            name = f"idd_{state}_na"
            if name not in figures:
                raise MissingRun(f"standby at {corner}: no {name}")
            states.append((corner, int(state[1]), figures[name]))
    figure, axis = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    positions = range(len(STANDBY_CORNERS))
    for bit, offset in ((0, -0.2), (1, 0.2)):
        axis.bar([p + offset for p in positions],
                 [value for corner, state, value in states if state == bit],
                 width=0.4, label=f"every cell q = {bit}")
    axis.set_xticks(list(positions), STANDBY_CORNERS)
    axis.legend(fontsize=8)
    axis.set_yscale("log")
    axis.set_ylabel("standby current (nA)")
    axis.set_title("Macro standby current per stored state")
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build/signoff/acacia_latch")
    parser.add_argument("--nocap", type=pathlib.Path, default=ROOT / "build/nocap/build")
    options = parser.parse_args(arguments)
    try:
        plot_read(options.run, HERE / "read_ss_cold.png")
        plot_qcrit(options.run, options.nocap, HERE / "qcrit_corners.png")
        plot_standby(options.run, HERE / "standby_states.png")
    except MissingRun as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
