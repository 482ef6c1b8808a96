# ----------------------------------------------------------------------------
# retention_search.py    DRV, V_Q8 and V_RET from recorded runs
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys

from acacia import retention
from acacia.ngspice import SimulationError

SITES  = ("n1", "p1", "n2", "p2")
LIMIT  = 8.0                # fC, the specification's critical charge
DRV_ROW = "drv"
SLEEP_ROW = "sleep_qcrit_{}"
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
    missing corner or site is a failed run there and counts as no charge."""
    worst = None
    for corner in corners:
        for site in SITES:
            charge = table.get((corner, vdda), {}).get(site)
            charge = 0.0 if charge is None else charge
            if worst is None or charge < worst[0]:
                worst = (charge, corner, site)
    return worst


def lowest_level(table, corners, limit=LIMIT):
    """Lowest vdda of the grid from which every higher level too keeps the
    limit at every site and corner."""
    levels = sorted({vdda for _, vdda in table})
    lowest = None
    for vdda in reversed(levels):
        if worst_site(table, corners, vdda)[0] < limit:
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
    rows = [row for folder in folders for row in read_values(folder)]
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
        lines.append(f"| {vdda:.3f} V | {charge:.2f} fC | {corner} | {site.upper()} |")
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
