#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    access model against the transistor read
# ----------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor

import benches.access as transistor_access
from acacia import access, access_model, ngspice, nodes, waveform

PARALLEL = 2


def log(text):
    print(text, file=sys.stderr, flush=True)


def bitline_term(bench, preamble, row, data, flat):
    title = "model_bitline"
    ngspice.run(access_model.bitline_deck(preamble, bench.vdd, row, data, flat, title),
                bench.folder, title)
    return access_model.bitline_capacitance(bench.folder / f"{title}.log")


def cell_term(bench, preamble, row, data, flat):
    title = "model_cell"
    values = ngspice.run(access_model.read_current_deck(preamble, bench.vdd, row, data,
                                                        flat, title),
                         bench.folder, title)
    return access_model.read_current(values, data, bench.vdd)


def sense_term(bench, preamble, row, data, flat):
    title = "model_sense"
    ngspice.run(access_model.sense_deck(preamble, bench.vdd, row, data, flat, title),
                bench.folder, title)
    table = waveform.read_table(bench.folder / f"{title}.txt",
                                access_model.sense_columns(flat))
    access_model.preset_split(table, data, flat)
    return access_model.sense_delay(table, data, bench.vdd)


def main():
    try:
        bench = ngspice.Bench()
        log(f"model at {bench.corner}, {bench.vdd:g} V, {bench.temp:g} C")
        ngspice.write_spiceinit(bench.folder)
        preamble = transistor_access.preamble(bench)
        flat = nodes.is_flat(bench.netlist.read_text())

        # transistor read, as the access bench
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {access.case_name(row, data):
                       pool.submit(transistor_access.measure, bench, row, data)
                       for row, data in access.CASES}
            results = {name: future.result() for name, future in futures.items()}
        row, data, t_transistor = access_model.worst_case(results)
        log(f"worst case {access.case_name(row, data)}, {t_transistor * 1e9:.4f} ns")

        # model terms of that case
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            terms = [pool.submit(term, bench, preamble, row, data, flat)
                     for term in (bitline_term, cell_term, sense_term)]
            c_bl, i_read, t_sense = (future.result() for future in terms)
        t_model = access_model.access_time(c_bl, access_model.DV_SENSE, i_read, t_sense)
        error = access_model.error_pct(t_model, t_transistor)
    except ngspice.SimulationError as failure:
        log(f"model failed: {failure}")
        return 1

    log(f"C_bl {c_bl * 1e15:.2f} fF, I_read {i_read * 1e6:.2f} uA, "
        f"split {c_bl * access_model.DV_SENSE / i_read * 1e12:.1f} ps, "
        f"t_sense {t_sense * 1e12:.1f} ps")
    print(f"access_error_pct = {error:.3f}")
    print(f"c_bl_ff = {c_bl * 1e15:.3f}")
    print(f"i_read_ua = {i_read * 1e6:.3f}")
    print(f"t_sense_ns = {t_sense * 1e9:.4f}")
    print(f"t_model_ns = {t_model * 1e9:.4f}")
    print(f"t_transistor_ns = {t_transistor * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
