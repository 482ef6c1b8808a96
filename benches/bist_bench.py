#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bist_bench.py    self-test bench on figures from block runs
# ----------------------------------------------------------------------------

import sys
import threading
from concurrent.futures import ThreadPoolExecutor

from acacia import access, bist, ngspice, qcrit, strike
from acacia.ngspice import SimulationError
from benches import access as access_bench

WORKERS = 2


def log(text):
    print(text, file=sys.stderr, flush=True)


def read_case(bench, row, data, found):
    """Split run, then the timed read with sae at the 100 mV split, as the
    access bench makes them. Returns (t_access, t_sense) in seconds."""
    table = access_bench.timed_read(bench, row, data, found)
    if table is None:
        return access.WINDOW, access.WINDOW
    result = (access.access_time(table, row, data, bench.vdd),
              bist.sense_delay(table, row, data, bench.vdd))
    log(f"{access.case_name(row, data)}: access {result[0] * 1e9:.3f} ns, "
        f"sense {result[1] * 1e9:.3f} ns")
    return result


def block_figures(bench):
    """Critical charges and read timing at the bench's corner, with the
    Verilator build alongside."""
    stop = threading.Event()
    found = access_bench.loads(bench)
    with ThreadPoolExecutor(max_workers=1) as builder, \
            ThreadPoolExecutor(max_workers=WORKERS) as pool:
        binary = builder.submit(bist.build, bench.folder / "verilator")
        charges = {site.name: pool.submit(qcrit.search_site, bench, site,
                                          bench.folder / f"qcrit_{site.name}", log, stop)
                   for site in strike.SITES}
        reads = {access.case_name(row, data): pool.submit(read_case, bench, row, data, found)
                 for row, data in access.CASES}
        try:
            charges = {name: future.result() for name, future in charges.items()}
            reads = {name: future.result() for name, future in reads.items()}
            binary = binary.result()
        except BaseException:
            stop.set()
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    t_access, t_sense = bist.worst_timing(reads)
    figures = {"t_access_ns": t_access * 1e9, "t_sense_ns": t_sense * 1e9}
    figures.update({f"qcrit_{name}_fc": charge for name, charge in charges.items()})
    return binary, figures


def main():
    try:
        bench = ngspice.Bench()
        log(f"bist_bench at {bench.corner}, {bench.vdd:g} V, {bench.temp:g} C")
        ngspice.write_spiceinit(bench.folder)
        binary, figures = block_figures(bench)
        cases, failures, text = bist.run(binary, figures, bench.folder)
    except SimulationError as error:
        log(f"bist_bench failed: {error}")
        return 1
    for line in text.splitlines():
        if line.startswith("case ") or "acacia_latch_model" in line:
            log(line)

    for name in bist.FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
