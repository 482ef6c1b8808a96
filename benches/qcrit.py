# ----------------------------------------------------------------------------
# qcrit.py    critical charge of a standby cell, four sites
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import sys
import threading

from acacia import qcrit, retention, strike
from acacia.ngspice import Bench, SimulationError

WORKERS = 2


def progress(text):
    print(text, file=sys.stderr, flush=True)


def main(environ=None, arguments=()):
    parser = argparse.ArgumentParser()
    parser.add_argument("--estimate", type=float,
                        help="first estimate in fC, for a cell without its cap_cmim")
    sleep = parser.add_mutually_exclusive_group()
    sleep.add_argument("--retention", action="store_true",
                       help="deep sleep with vdda at the low end of V_RET")
    sleep.add_argument("--vdda", type=float,
                       help="deep sleep with vdda at this level in V")
    sleep.add_argument("--sleep", action="store_true",
                       help="deep sleep with vdda at the corner's supply")
    options = parser.parse_args(arguments)
    if options.estimate is not None and not options.estimate > 0:
        parser.error("--estimate must be positive")
    if options.vdda is not None and not 0 < options.vdda < 2:
        parser.error("--vdda must lie between 0 and 2 V")
    bench = Bench(environ)
    if options.retention:
        supplies = qcrit.sleeping(retention.low_end())
    elif options.vdda is not None:
        supplies = qcrit.sleeping(options.vdda)
    elif options.sleep:
        supplies = qcrit.sleeping(bench.vdd)
    else:
        supplies = qcrit.standby(bench.vdd)
    mode = ("deep sleep, periphery off, bitlines at 0 V" if supplies.bitlines_low
            else "standby")
    progress(f"qcrit: corner {bench.corner}, vdd {bench.vdd:g} V, vdda {supplies.cells:g} V, "
             f"{bench.temp:g} C, {mode}, row {qcrit.STRUCK_ROW} struck")
    stop = threading.Event()

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {site.name: pool.submit(qcrit.search_site, bench, site,
                                          bench.folder / site.name, progress, stop,
                                          options.estimate, supplies)
                   for site in strike.SITES}
        try:
            charges = {name: future.result() for name, future in futures.items()}
        except BaseException:
            stop.set()
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # figures only after every site has finished
    for site in strike.SITES:
        print(f"qcrit_{site.name}_fc = {charges[site.name]:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main(arguments=sys.argv[1:])
    except SimulationError as error:
        progress(f"qcrit: {error}")
        sys.exit(1)
