# ----------------------------------------------------------------------------
# retention_search.py    DRV, V_Q8 and V_RET from recorded runs
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys

from acacia import nodes, retention
from acacia.ngspice import SimulationError

SITES  = ("n1", "p1", "n2", "p2")
LIMIT  = 8.0                # fC, the specification's critical charge
DRV_ROW = "drv"
SLEEP_ROW = "sleep_qcrit_{}"
SLEEP_BENCH = "qcrit_sleep"
FIGURE = re.compile(r"^qcrit_(n1|p1|n2|p2)_fc = (\S+)$", re.M)
RUN_NAME = re.compile(r"(\w+?)_vdd_([0-9.]+)")
RESOLUTION = 0.01           # V, step of V_RET
FIELDS = ["row", "where", "value", "unit", "netlist"]


# ============================================================================
# Run folders
# ============================================================================

def read_values(folder):
    """Rows of one signoff run's spec/values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != FIELDS:
            raise SimulationError(f"{path}: columns {reader.fieldnames}, not {FIELDS}")
        rows = list(reader)
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise SimulationError(f"{path}: {row['row']} at {row['where']} reads "
                                  f"{row['value']!r}") from None
    return rows


def corner_of(where):
    return where.split()[0]


def vdda_of(where):
    match = re.search(r"\bvdd=([0-9.]+)\b", where)
    if not match:
        raise SimulationError(f"no vdd= in {where!r}")
    return float(match.group(1))


def views(rows):
    return sorted({row["netlist"] for row in rows})


def read_sleep_runs(folder):
    """Rows of every level of one qcrit_sleep sweep, read from each run's
    own folder. signoff leaves a row out of values.csv when one of its runs
    fails, so a run that printed no figures is simply absent here."""
    runs = pathlib.Path(folder) / "spec" / SLEEP_BENCH
    if not runs.is_dir():
        raise SimulationError(f"{runs} does not exist")
    rows = []
    for run in sorted(runs.iterdir()):
        match = RUN_NAME.fullmatch(run.name)
        if not run.is_dir() or not match:
            continue
        log = run / "command.log"
        netlist = run / "cells.spice"
        if not log.is_file() or not netlist.is_file():
            raise SimulationError(f"{run} lacks its command.log or cells.spice")
        view = "extracted" if nodes.is_flat(netlist.read_text()) else "schematic"
        for site, text in FIGURE.findall(log.read_text()):
            try:
                value = float(text)
            except ValueError:
                raise SimulationError(f"{log}: qcrit_{site}_fc reads {text!r}") from None
            rows.append({"row": SLEEP_ROW.format(site), "value": value, "unit": "fC",
                         "where": f"{match.group(1)} vdd={match.group(2)}", "netlist": view})
    if not rows:
        raise SimulationError(f"{runs}: no run printed a critical charge")
    return rows


# ============================================================================
# Data retention voltage
# ============================================================================

def drv_by_corner(rows, samples):
    """Highest DRV over the samples at each corner, with its sample. Every
    corner must hold exactly the expected number of samples."""
    found = {}
    for row in rows:
        if row["row"] != DRV_ROW:
            continue
        corner = corner_of(row["where"])
        found.setdefault(corner, []).append((row["value"], row["where"]))
    if not found:
        raise SimulationError("no drv values")
    for corner, values in found.items():
        if len(values) != samples:
            raise SimulationError(f"{corner}: {len(values)} drv samples, not {samples}")
    return {corner: max(values) for corner, values in found.items()}


def worst_drv(by_corner, corners):
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise SimulationError("no drv at " + ", ".join(missing))
    corner = max(corners, key=lambda name: by_corner[name][0])
    return by_corner[corner][0], corner


# ============================================================================
# Critical charge against vdda
# ============================================================================

def qcrit_table(rows):
    """Critical charge by (corner, vdda) and site."""
    table = {}
    for row in rows:
        match = re.fullmatch(SLEEP_ROW.format(r"(\w+)"), row["row"])
        if not match or match.group(1) not in SITES:
            continue
        key = (corner_of(row["where"]), vdda_of(row["where"]))
        table.setdefault(key, {})[match.group(1)] = row["value"]
    if not table:
        raise SimulationError("no sleep_qcrit values")
    return table


def worst_site(table, corners, vdda):
    """(charge, corner, site) of the least critical charge at one vdda. A
    missing corner or site is a failed run there, which counts below every
    charge and reads None."""
    worst = None
    for corner in corners:
        for site in SITES:
            charge = table.get((corner, vdda), {}).get(site)
            rank = -math.inf if charge is None else charge
            if worst is None or rank < worst[0]:
                worst = (rank, charge, corner, site)
    return worst[1:]


def worst_by_site(table, corners):
    """Least charge over the corners at every level, by site, with its
    corner. A level that lacks a corner is left out of that site."""
    curves = {site: [] for site in SITES}
    for vdda in sorted({vdda for _, vdda in table}):
        for site in SITES:
            charges = [(table.get((corner, vdda), {}).get(site), corner) for corner in corners]
            if any(charge is None for charge, _ in charges):
                continue
            charge, corner = min(charges)
            curves[site].append((vdda, charge, corner))
    return curves


def lowest_level(table, corners, limit=LIMIT):
    """Lowest vdda of the grid from which every higher level too keeps the
    limit at every site and corner."""
    levels = sorted({vdda for _, vdda in table})
    lowest = None
    for vdda in reversed(levels):
        charge = worst_site(table, corners, vdda)[0]
        if charge is None or charge < limit:
            break
        lowest = vdda
    if lowest is None:
        raise SimulationError(f"no level of the grid keeps {limit:g} fC at every site and corner")
    return lowest


# ============================================================================
# Retention level
# ============================================================================

def retention_level(drv, v_q8, tolerance=retention.TOLERANCE, hold_step=retention.HOLD_STEP,
                    qcrit_step=retention.QCRIT_STEP, resolution=RESOLUTION):
    """Lowest V_RET on the resolution grid whose low end lies hold_step
    above the DRV and qcrit_step above V_Q8."""
    if not 0 < tolerance < 1 or drv < 0 or v_q8 < 0:
        raise ValueError(f"tolerance {tolerance}, drv {drv}, v_q8 {v_q8}")
    need = max(drv + hold_step, v_q8 + qcrit_step) / (1.0 - tolerance)
    level = math.ceil(round(need / resolution, 6)) * resolution
    return round(level, 6)


# ============================================================================
# Records
# ============================================================================

def drv_record(folders, corners, samples):
    rows = [row for folder in folders for row in read_values(folder)]
    by_corner = drv_by_corner(rows, samples)
    value, corner = worst_drv(by_corner, corners)
    lines = ["| corner | DRV, worst of the samples | sample |", "|---|---|---|"]
    lines += [f"| {name} | {by_corner[name][0] * 1e3:.1f} mV | {by_corner[name][1]} |"
              for name in corners]
    lines += ["", f"DRV = {value * 1e3:.1f} mV at {corner}, on the " + ", ".join(views(rows))
              + " column"]
    return value, lines


def qcrit_record(folders, corners):
    rows = [row for folder in folders for row in read_sleep_runs(folder)]
    table = qcrit_table(rows)
    levels = sorted({vdda for _, vdda in table})
    lines = ["| vdda | corner | N1 | P1 | N2 | P2 |", "|---|---|---|---|---|---|"]
    for vdda in levels:
        for corner in corners:
            charges = table.get((corner, vdda), {})
            cells = [f"{charges[site]:.2f}" if site in charges else "no value" for site in SITES]
            lines.append(f"| {vdda:.3f} V | {corner} | " + " | ".join(cells) + " |")
    lines += ["", "| vdda | least charge | corner | site |", "|---|---|---|---|"]
    for vdda in levels:
        charge, corner, site = worst_site(table, corners, vdda)
        text = "no value (the run failed)" if charge is None else f"{charge:.2f} fC"
        lines.append(f"| {vdda:.3f} V | {text} | {corner} | {site.upper()} |")
    v_q8 = lowest_level(table, corners)
    lines += ["", f"V_Q8 = {v_q8:.3f} V, on the " + ", ".join(views(rows)) + " column"]
    return v_q8, lines


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("search", choices=["drv", "qcrit"])
    parser.add_argument("folders", nargs="+", type=pathlib.Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, default=30)
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    if options.search == "drv":
        _, lines = drv_record(options.folders, corners, options.samples)
    else:
        _, lines = qcrit_record(options.folders, corners)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"retention_search: {error}", file=sys.stderr)
        sys.exit(1)
