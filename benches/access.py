#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# access.py    read access time of the column
# ----------------------------------------------------------------------------

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from acacia import access, ngspice, nodes, waveform

PARALLEL = 2
DRIVER = pathlib.Path("spice/wordline_driver.spice")


def log(text):
    print(text, file=sys.stderr, flush=True)


def preamble(bench):
    """Header and cells from signoff, and the wordline driver from its own
    schematic where the configuration lists the column alone."""
    text = bench.preamble()
    if not re.search(r"^\s*\.subckt\s+wordline_driver\s", bench.netlist.read_text(),
                     re.MULTILINE | re.IGNORECASE):
        if not DRIVER.is_file():
            raise ngspice.SimulationError(f"{DRIVER} does not exist")
        text += f'.include "{DRIVER.resolve()}"\n'
    return text


def simulate(bench, row, data, sense_at, kind):
    title = f"{kind}_{access.case_name(row, data)}"
    flat = nodes.is_flat(bench.netlist.read_text())
    text = access.deck(preamble(bench), bench.vdd, row, data, sense_at, title, flat)
    ngspice.run(text, bench.folder, title)
    return waveform.read_table(bench.folder / f"{title}.txt", access.columns(row))


def measure(bench, row, data):
    """Split run, then the timed read with sae at the 100 mV split."""
    name = access.case_name(row, data)
    vdd = bench.vdd

    # split run
    table = simulate(bench, row, data, access.LATE_SENSE, "split")
    wordline = access.wordline_time(table, row, vdd)
    split = access.split_time(table, row, vdd)
    if split is None:
        log(f"{name}: no 100 mV split within the window, counted as a failed read")
        return access.WINDOW
    delay = access.buffer_delay(table, access.LATE_SENSE, vdd)
    log(f"{name}: wordline {wordline * 1e9:.3f} ns, split {split * 1e9:.3f} ns, "
        f"sae buffer {delay * 1e12:.1f} ps")

    # timed read
    table = simulate(bench, row, data, split - delay, "read")
    sense = access.sense_time(table, vdd)
    if abs(sense - split) > access.SENSE_TOLERANCE:
        raise ngspice.SimulationError(
            f"{name}: sae reached 50 % at {sense * 1e9:.3f} ns, "
            f"not at the split time {split * 1e9:.3f} ns")
    result = access.access_time(table, row, data, vdd)
    log(f"{name}: sae {sense * 1e9:.3f} ns, access {result * 1e9:.3f} ns"
        + (" (failed read)" if result >= access.WINDOW else ""))
    return result


def main():
    try:
        bench = ngspice.Bench()
        log(f"access at {bench.corner}, {bench.vdd:g} V, {bench.temp:g} C")
        ngspice.write_spiceinit(bench.folder)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {access.case_name(row, data): pool.submit(measure, bench, row, data)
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
