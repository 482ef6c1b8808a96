#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sense_split.py    datasheet plot of sae to dout against the split
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import numpy as np
import matplotlib
import matplotlib.ticker
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from acacia import access, ngspice, nodes, waveform  # noqa: E402
from acacia.ngspice import SimulationError  # noqa: E402

BENCH = "access"
SMALLEST = 0.030         # V, split at the earliest sae
LARGEST  = 0.300         # V, split at the latest sae
STEPS    = 8             # sae times on each side of the bench's own
MARKER   = "* supplies"


# ============================================================================
# Run folder
# ============================================================================

def supply_of(deck_text):
    match = re.search(r"^Vvdd\s+vdd\s+0\s+([0-9.eE+-]+)\s*$", deck_text, re.M)
    if not match:
        raise SimulationError("the deck sets no Vvdd source")
    return float(match.group(1))


def sense_source(deck_text):
    """Centre of the sae source edge, from its pwl corners."""
    match = re.search(r"^Vsae\s+sae_s\s+0\s+pwl\(0 0 (\S+) 0 (\S+) \S+\)\s*$",
                      deck_text, re.M)
    if not match:
        raise SimulationError("the deck holds no sae step source")
    return (float(match.group(1)) + float(match.group(2))) / 2


def preamble_of(deck_text):
    lines = deck_text.splitlines()
    if MARKER not in lines:
        raise SimulationError(f"the deck lacks the line {MARKER!r}")
    return "\n".join(lines[1:lines.index(MARKER)])


class Case:
    """One read of the bench's run folder, its deck rebuilt through
    acacia.access so that only sae moves in the reruns."""

    def __init__(self, folder, row, data):
        self.folder = pathlib.Path(folder)
        self.row, self.data = row, data
        self.name = access.case_name(row, data)
        deck_path = self.folder / f"read_{self.name}.sp"
        cells_path = self.folder / "cells.spice"
        for path in (deck_path, cells_path):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

        text = deck_path.read_text()
        cells = cells_path.read_text()
        self.vdd = supply_of(text)
        self.sense_at = sense_source(text)
        self.preamble = preamble_of(text)
        self.flat = nodes.is_flat(cells)
        self.source = nodes.column_source(cells)
        self.loads = access.loads_from_logs(self.folder, self.vdd)
        self.wires = access.read_top_wires()

        # the rebuilt deck must be the bench's, byte for byte
        if self.deck(self.sense_at, f"read_{self.name}") != text:
            raise SimulationError(f"{deck_path} differs from the deck that "
                                  "acacia.access writes")

    def deck(self, sense_at, title):
        return access.deck(self.preamble, self.vdd, self.row, self.data, sense_at,
                           title, self.loads, self.wires, self.flat)

    def table(self, kind):
        return waveform.read_table(self.folder / f"{kind}_{self.name}.txt",
                                   access.columns(self.row))


def slowest_case(folder):
    cases = [Case(folder, row, data) for row, data in access.CASES]
    times = {case.name: access.access_time(case.table("read"), case.row, case.data,
                                           case.vdd)
             for case in cases}
    name, _ = waveform.worst_of(times)
    return next(case for case in cases if case.name == name), times


# ============================================================================
# Measurement
# ============================================================================

def reading(table, row, data, vdd):
    """Split |bl - blb| at sae's 50 % crossing in V, and the delay from there
    to dout at 50 % toward the data in s. The delay is None for a read that
    gives wrong or no data in the bench's window, or moves dout before sae."""
    time = table["time"]
    sense = access.sense_time(table, vdd)
    split = abs(waveform.value_at(time, table["v(bl)"], sense)
                - waveform.value_at(time, table["v(blb)"], sense))
    result = access.access_time(table, row, data, vdd)
    if result >= access.WINDOW:
        return split, None
    delay = access.wordline_time(table, row, vdd) + result - sense
    return split, delay if delay > 0 else None


def firing_times(table, row, vdd, targets):
    """Times at which the split run's |bl - blb| first reaches each target,
    inside the bench's window."""
    time = table["time"]
    end = access.wordline_time(table, row, vdd) + access.WINDOW
    split = abs(table["v(bl)"] - table["v(blb)"])
    times = []
    for target in targets:
        moment = waveform.first_crossing(time, split, target, "rise", before=end)
        if moment is None:
            raise SimulationError(f"the split never reaches {target * 1e3:.0f} mV "
                                  "within the window")
        times.append(moment)
    return times


def sense_times(case):
    """Source centres for sae: the bench's own, and STEPS on each side that
    put sae's 50 % point at splits spread evenly on a log scale."""
    split_table = case.table("split")
    delay = access.buffer_delay(split_table, access.LATE_SENSE, case.vdd)
    below = np.geomspace(SMALLEST, access.SPLIT, STEPS + 1)[:-1]
    above = np.geomspace(access.SPLIT, LARGEST, STEPS + 1)[1:]
    early = firing_times(split_table, case.row, case.vdd, below)
    late = firing_times(split_table, case.row, case.vdd, above)
    return [moment - delay for moment in early] + [case.sense_at] + \
           [moment - delay for moment in late]


# ============================================================================
# Sweep
# ============================================================================

def sweep(case, scratch):
    scratch.mkdir(parents=True, exist_ok=True)
    ngspice.write_spiceinit(scratch)
    results = []
    for index, sense_at in enumerate(sense_times(case)):
        title = f"sense_{case.name}_{index:02d}"
        ngspice.run(case.deck(sense_at, title), scratch, title)
        table = waveform.read_table(scratch / f"{title}.txt", access.columns(case.row))
        split, delay = reading(table, case.row, case.data, case.vdd)
        results.append((sense_at, split, delay))
        state = "wrong or no data" if delay is None else f"{delay * 1e9:.4f} ns"
        print(f"sae source {sense_at * 1e9:.4f} ns   split {split * 1e3:6.1f} mV   {state}",
              flush=True)
    return results


# ============================================================================
# Plot
# ============================================================================

def plot(results, corner, source, own, png):
    right = [(split * 1e3, delay * 1e9) for _, split, delay in results if delay is not None]
    wrong = [split * 1e3 for _, split, delay in results if delay is None]
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)

    if right:
        splits, delays = zip(*right)
        axes.plot(splits, delays, marker="o", markersize=4, linewidth=1.2,
                  label="right data")
    axes.axvline(access.SPLIT * 1e3, color="C2", linestyle="--", linewidth=1.0,
                 label=f"bench firing split ({access.SPLIT * 1e3:.0f} mV in its split run)")
    _, split, delay = results[own]
    if delay is not None:
        axes.plot(split * 1e3, delay * 1e9, linestyle="none", marker="*", color="C2",
                  markersize=11, label="bench's own sae time")

    # failed reads sit on the top edge, so they are never lost from view
    if wrong:
        top = max(delays) * 1.15 if right else 1.0
        axes.plot(wrong, [top] * len(wrong), linestyle="none", marker="x", color="C3",
                  markersize=7, label="wrong or no data")
        axes.set_ylim(top=top * 1.05)

    axes.set_xscale("log")
    axes.set_xticks([30, 50, 100, 200, 300])
    axes.set_xticklabels(["30", "50", "100", "200", "300"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("bitline split at sae 50 % (mV)")
    axes.set_ylabel("sae to dout (ns)")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"sae to dout against the bitline split at {corner}, "
                   f"{source} column", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path,
                        help="signoff sim folder of the access bench")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--scratch", type=pathlib.Path, default=None)
    parser.add_argument("--png", type=pathlib.Path, default=None)
    options = parser.parse_args(arguments)
    scratch = options.scratch or ROOT / "build" / "plots" / f"sense_split-{options.corner}"
    png = options.png or HERE / f"sense_split_{options.corner}.png"

    try:
        case, times = slowest_case(options.run / "spec" / BENCH / options.corner)
        for name, value in times.items():
            print(f"bench read {name:10s} access {value * 1e9:.4f} ns")
        print(f"slowest {case.name}, {case.source} column, {case.vdd:g} V")
        results = sweep(case, scratch)
        if all(delay is None for _, _, delay in results):
            raise SimulationError("every read gave wrong or no data")
        plot(results, options.corner, case.source, STEPS, png)
    except SimulationError as error:
        print(f"sense_split.py: {error}", file=sys.stderr)
        return 1

    failed = sum(delay is None for _, _, delay in results)
    print(f"{len(results)} reads, {failed} with wrong or no data, {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
