# ----------------------------------------------------------------------------
# waveform.py    crossing times and worst-case picks
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np

from acacia.ngspice import SimulationError


# ============================================================================
# Tables written by wrdata
# ============================================================================

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames. Every name asked for must be there, and every row must hold
    one number a column, with time rising."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise SimulationError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise SimulationError(f"{path} does not start with a time column")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SimulationError(f"{path} lacks " + ", ".join(missing))

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SimulationError(f"{path} line {number} has {len(fields)} fields, "
                                  f"not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path} line {number} is not numeric") from None
    if len(rows) < 2:
        raise SimulationError(f"{path} holds fewer than two points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path} has time running backwards")
    table = {"time": data[:, 0]}
    for name in names:
        table[name.lower()] = data[:, header.index(name.lower())]
    return table


# ============================================================================
# Crossings
# ============================================================================

def crossings(time, values, level, edge):
    """Times at which values pass level on a rising or a falling edge,
    interpolated linearly between points."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before, after = values[:-1], values[1:]
    if edge == "rise":
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    times = []
    for index in found:
        fraction = (level - before[index]) / (after[index] - before[index])
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return times


def first_crossing(time, values, level, edge, after=-math.inf, before=math.inf):
    """First crossing inside (after, before], or None."""
    inside = [t for t in crossings(time, values, level, edge) if after < t <= before]
    return inside[0] if inside else None


def last_crossing(time, values, level, edge, after=-math.inf, before=math.inf):
    """Last crossing inside (after, before], or None."""
    inside = [t for t in crossings(time, values, level, edge) if after < t <= before]
    return inside[-1] if inside else None


def value_at(time, values, moment):
    """Value interpolated at one moment inside the run."""
    if not time[0] <= moment <= time[-1]:
        raise SimulationError(f"{moment:.4g} s lies outside the run "
                              f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(moment, time, values))


# ============================================================================
# Worst cases
# ============================================================================

def worst_of(figures, larger_is_worse=True):
    """Key and value of the worst entry of a dict. A tie keeps the first."""
    if not figures:
        raise SimulationError("no figures to pick a worst from")
    for key, value in figures.items():
        if value is None or not math.isfinite(value):
            raise SimulationError(f"figure {key} is {value}")
    pick = max if larger_is_worse else min
    key = pick(figures, key=lambda name: figures[name])
    return key, figures[key]
