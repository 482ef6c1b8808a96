#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# access.py    read access time of column 0 in the macro's periphery
# ----------------------------------------------------------------------------

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from acacia import access, ngspice, nodes, waveform

PARALLEL = 2

# Blocks of the macro's periphery that a configuration may not list, and
# the file that holds each one.
BLOCKS = {
    "wordline_driver": "spice/wordline_driver.spice",
    "row_decoder":     "spice/row_decoder.spice",
    "wordline_clamp":  "spice/wordline_clamp.spice",
    "control_driver":  "spice/control_driver.spice",
    "power_header":    "spice/power_header.spice",
    "isolation_gate":  "spice/isolation_gate.spice",
    "acacia_bist":     "build/netlist/acacia_bist.spice",
}

# and those that only the whole macro holds
WHOLE = {
    "sleep_control": "spice/sleep_control.spice",
    "acacia_latch":  "spice/acacia_latch.spice",
}


def log(text):
    print(text, file=sys.stderr, flush=True)


def preamble(bench, whole=False):
    """Header and cells from signoff, and each block of the periphery, or
    of the whole macro, from its own file where the configuration does not
    list it."""
    text = bench.preamble()
    cells = bench.netlist.read_text()
    for name, path in (BLOCKS | WHOLE if whole else BLOCKS).items():
        if re.search(rf"^\s*\.subckt\s+{name}\s", cells, re.MULTILINE | re.IGNORECASE):
            continue
        path = pathlib.Path(path)
        if not path.is_file():
            raise ngspice.SimulationError(f"{path} does not exist")
        text += f'.include "{path.resolve()}"\n'
    return text


def loads(bench):
    """Loads of the other 15 columns and of the self-test, from runs of
    column 0 and of the self-test at this corner."""
    flat = nodes.is_flat(bench.netlist.read_text())
    text = preamble(bench)
    decks = {"loads_column": access.column_load_deck(text, bench.vdd, 0, 0, "loads_column",
                                                     flat),
             "loads_selftest": access.selftest_load_deck(text, bench.vdd, "loads_selftest")}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for run in [pool.submit(ngspice.run, deck, bench.folder, title)
                    for title, deck in decks.items()]:
            run.result()
    found = access.loads_from_logs(bench.folder, bench.vdd)
    log("loads: " + ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in found.items()))
    return found


def simulate(bench, row, data, sense_at, kind, found):
    title = f"{kind}_{access.case_name(row, data)}"
    flat = nodes.is_flat(bench.netlist.read_text())
    text = access.deck(preamble(bench), bench.vdd, row, data, sense_at, title, found,
                       access.read_top_wires(), flat)
    ngspice.run(text, bench.folder, title)
    return waveform.read_table(bench.folder / f"{title}.txt", access.columns(row))


def timed_read(bench, row, data, found, run=simulate, label=""):
    """Split run, then the timed read with the column's sae at 50 % when
    the bitlines are split by 100 mV. Returns the timed read's table, or
    None when the bitlines never split by 100 mV within the window. run
    makes one read, with simulate's arguments, and label leads the log."""
    name = label + access.case_name(row, data)
    vdd = bench.vdd

    # split run
    table = run(bench, row, data, access.LATE_SENSE, "split", found)
    wordline = access.wordline_time(table, row, vdd)
    split = access.split_time(table, row, vdd)
    if split is None:
        log(f"{name}: no 100 mV split within the window, counted as a failed read")
        return None
    delay = access.buffer_delay(table, access.LATE_SENSE, vdd)
    log(f"{name}: wordline {wordline * 1e9:.3f} ns, split {split * 1e9:.3f} ns, "
        f"sae source to column {delay * 1e12:.1f} ps")

    # timed read
    table = run(bench, row, data, split - delay, "read", found)
    sense = access.sense_time(table, vdd)
    if abs(sense - split) > access.SENSE_TOLERANCE:
        raise ngspice.SimulationError(
            f"{name}: sae reached 50 % at {sense * 1e9:.3f} ns, "
            f"not at the split time {split * 1e9:.3f} ns")
    return table


def measure(bench, row, data, found):
    """Access time of one read, the whole window for a failed one."""
    table = timed_read(bench, row, data, found)
    if table is None:
        return access.WINDOW
    result = access.access_time(table, row, data, bench.vdd)
    log(f"{access.case_name(row, data)}: access {result * 1e9:.3f} ns"
        + (" (failed read)" if result >= access.WINDOW else ""))
    return result


def main():
    try:
        bench = ngspice.Bench()
        log(f"access at {bench.corner}, {bench.vdd:g} V, {bench.temp:g} C")
        ngspice.write_spiceinit(bench.folder)
        found = loads(bench)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {access.case_name(row, data): pool.submit(measure, bench, row, data, found)
                       for row, data in access.CASES}
            results = {name: future.result() for name, future in futures.items()}
        worst, value = waveform.worst_of(results)
    except ngspice.SimulationError as error:
        log(f"access failed: {error}")
        return 1
    log(f"worst case {worst}")
    print(f"t_access_ns = {value * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
