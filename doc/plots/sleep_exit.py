#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sleep_exit.py    datasheet plot of the exit from deep sleep
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from acacia import ngspice, waveform  # noqa: E402
from acacia.nodes import column_source  # noqa: E402
from acacia.ngspice import SimulationError  # noqa: E402

BENCH = "sleep_exit_zero"
TABLE = "sleep_exit.txt"
SIGNALS = ["v(vddp)", "v(xmac.wl0)", "v(ready)", "v(sleep)", "i(vmac)"]
LABELS = {"v(vddp)": "vddp", "v(ready)": "ready", "v(sleep)": "sleep"}
START_NS = 110.0

CONTROL = f"""\
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {TABLE} {' '.join(SIGNALS)}
quit
.endc
.end
"""


# ============================================================================
# Run folder
# ============================================================================

def supply_of(deck_text):
    """vdd of the corner, from the deck's first .param vdd line."""
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", deck_text, re.M | re.I)
    if not match:
        raise SimulationError("the deck sets no .param vdd")
    return float(match.group(1))


def with_control(deck_text):
    """The deck with its closing .end replaced by the control block."""
    lines = deck_text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError("the deck does not close with .end")
    return "\n".join(lines[:-1]) + "\n" + CONTROL


# ============================================================================
# Simulation
# ============================================================================

def simulate(run, corner, scratch):
    source = run / "spec" / BENCH / corner
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise SimulationError(f"{source / name} does not exist")
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)

    shutil.copy(source / "cells.spice", scratch / "cells.spice")
    deck_text = (source / "run.sp").read_text()
    (scratch / "run.sp").write_text(with_control(deck_text))
    ngspice.write_spiceinit(scratch)

    log_path = scratch / "run.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    for line in log_path.read_text(errors="replace").splitlines():
        if ngspice.FATAL_LINE.search(line):
            raise SimulationError(f"{log_path}: {line.strip()}")

    return (supply_of(deck_text), column_source((source / "cells.spice").read_text()),
            scratch / TABLE)


# ============================================================================
# Figures
# ============================================================================

def read_exit(path):
    """The exit's signals from a wrdata table, time in ns and the header
    current in mA."""
    table = waveform.read_table(path, SIGNALS)
    result = {"time": table["time"] * 1e9, "i(vmac)": table["i(vmac)"] * 1e3}
    for name in SIGNALS[:-1]:
        result[name] = table[name]
    return result


def figures(table, vdd):
    """Wake figures of one exit, in ns, mA and mV. vddp's ramp runs from
    sleep falling through vdd/2 to vddp at 0.95 vdd, as in the deck."""
    time = table["time"]
    sleep_fall = waveform.first_crossing(time, table["v(sleep)"], vdd / 2, "fall")
    if sleep_fall is None:
        raise SimulationError("sleep never falls")
    vddp_up = waveform.first_crossing(time, table["v(vddp)"], 0.95 * vdd, "rise",
                                      after=sleep_fall)
    if vddp_up is None:
        raise SimulationError("vddp never reaches 0.95 vdd after sleep falls")
    ready_rise = waveform.first_crossing(time, table["v(ready)"], vdd / 2, "rise",
                                         after=sleep_fall)
    if ready_rise is None:
        raise SimulationError("ready never rises after sleep falls")

    # inrush between sleep falling and ready, before the read draws current
    inside = (time >= sleep_fall) & (time <= ready_rise)
    return {
        "sleep_fall_ns": sleep_fall,
        "vddp_ramp_ns": vddp_up - sleep_fall,
        "header_peak_ma": float(table["i(vmac)"][inside].max()),
        "wl0_peak_mv": 1000 * float(table["v(xmac.wl0)"].max()),
        "ready_rise_ns": ready_rise,
        "twake_ns": ready_rise - sleep_fall,
    }


# ============================================================================
# Plot
# ============================================================================

def plot(table, corner, source, png):
    time = table["time"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100,
                                          sharex=True, height_ratios=[3, 2])
    for name, label in LABELS.items():
        upper.plot(time, table[name], label=label, linewidth=1.2)
    upper.set_ylabel("voltage (V)")
    upper.grid(alpha=0.3)

    # wl0 moves by millivolts, so it gets its own scale
    wordline = upper.twinx()
    wordline.plot(time, 1000 * table["v(xmac.wl0)"], color="C3", linestyle="--",
                  linewidth=1.0, label="wl0 (right)")
    wordline.set_ylabel("wl0 (mV)")
    handles = upper.get_legend_handles_labels()
    extra = wordline.get_legend_handles_labels()
    upper.legend(handles[0] + extra[0], handles[1] + extra[1], loc="center right",
                 fontsize=8)
    upper.set_title(f"Exit from deep sleep with vddp from 0 V at {corner}, "
                    f"{source} column", fontsize=10)

    lower.plot(time, table["i(vmac)"], color="C4", linewidth=1.2)
    lower.set_ylabel("header current (mA)")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    lower.set_xlim(START_NS, time[-1])

    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=pathlib.Path,
                        help="signoff sim folder of the sleep_exit_zero bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--scratch", type=pathlib.Path, default=None)
    options = parser.parse_args(arguments)
    scratch = options.scratch or ROOT / "build" / "plots" / f"sleep_exit-{options.corner}"
    png = HERE / f"sleep_exit_{options.corner}.png"

    try:
        vdd, source, path = simulate(options.run, options.corner, scratch)
        table = read_exit(path)
        results = figures(table, vdd)
        plot(table, options.corner, source, png)
    except SimulationError as error:
        print(f"sleep_exit.py: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name:16s} = {value:.4g}")
    print(f"{source} column, {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
