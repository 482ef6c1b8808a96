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


def bitline_term(bench, text, row, data, flat, found, wires):
    title = "model_bitline"
    ngspice.run(access_model.bitline_deck(text, bench.vdd, row, data, flat, title, found,
                                          wires),
                bench.folder, title)
    return access_model.bitline_capacitance(bench.folder / f"{title}.log")


def cell_term(bench, text, row, data, flat, found, wires):
    title = "model_cell"
    ngspice.run(access_model.read_current_deck(text, bench.vdd, row, data, flat, title),
                bench.folder, title)
    table = waveform.read_table(bench.folder / f"{title}.txt",
                                access_model.cell_columns(row, flat))
    return access_model.cell_curve(table, row, data, bench.vdd, flat)


def wordline_term(bench, text, row, data, flat, found, wires):
    title = "model_wordline"
    ngspice.run(access_model.wordline_deck(text, bench.vdd, row, data, flat, title, found,
                                           wires),
                bench.folder, title)
    table = waveform.read_table(bench.folder / f"{title}.txt", [f"v(wl{row})"])
    return table["time"], table[f"v(wl{row})"]


def held_sense(bench, text, row, data, flat, found, wires, title, split):
    """Sense delay and isolation-gate delay from a held split."""
    deck = access_model.sense_deck(text, bench.vdd, row, data, flat, title, found, wires,
                                   split)
    ngspice.run(deck, bench.folder, title)
    table = waveform.read_table(bench.folder / f"{title}.txt",
                                access_model.sense_columns(flat))
    access_model.preset_split(table, data, flat, split)
    return (access_model.sense_delay(table, data, bench.vdd),
            access_model.isolation_delay(table, data, bench.vdd))


def sense_term(bench, text, row, data, flat, found, wires):
    return held_sense(bench, text, row, data, flat, found, wires, "model_sense",
                      access_model.DV_SENSE)


def tracking_term(bench, text, row, data, flat, found, wires):
    title = "model_tracking"
    ngspice.run(access_model.tracking_deck(text, bench.vdd, row, data, flat, title, found,
                                           wires),
                bench.folder, title)
    table = waveform.read_table(bench.folder / f"{title}.txt",
                                access_model.tracking_columns(flat))
    return access_model.tracked_split(table, data, flat)


def transistor_terms(bench, row, data):
    name = access.case_name(row, data)
    split, read = (waveform.read_table(bench.folder / f"{kind}_{name}.txt",
                                       access.columns(row))
                   for kind in ("split", "read"))
    return access_model.transistor_intervals(split, read, row, data, bench.vdd)


def main():
    try:
        bench = ngspice.Bench()
        log(f"model at {bench.corner}, {bench.vdd:g} V, {bench.temp:g} C")
        ngspice.write_spiceinit(bench.folder)
        text = transistor_access.preamble(bench)
        flat = nodes.is_flat(bench.netlist.read_text())
        wires = access.read_top_wires()
        found = transistor_access.loads(bench)

        # transistor read, as the access bench
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {access.case_name(row, data):
                       pool.submit(transistor_access.measure, bench, row, data, found)
                       for row, data in access.CASES}
            results = {name: future.result() for name, future in futures.items()}
        row, data, t_transistor = access_model.worst_case(results)
        log(f"worst case {access.case_name(row, data)}, {t_transistor * 1e9:.4f} ns")

        split_transistor, sense_transistor = transistor_terms(bench, row, data)

        # model terms of that case, then the sense run from the tracked split
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            terms = [pool.submit(term, bench, text, row, data, flat, found, wires)
                     for term in (bitline_term, cell_term, wordline_term, sense_term,
                                  tracking_term)]
            c_bl, cell, wordline, sense, latch_split = (future.result() for future in terms)
        volts, share, i_read = cell
        t_sense, t_iso = sense
        t_tracked, _ = held_sense(bench, text, row, data, flat, found, wires,
                                  "model_sense_tracked", latch_split)
        t_track = t_tracked - t_sense
        t_split = access_model.bitline_split(c_bl, access_model.DV_SENSE, i_read, *wordline,
                                             volts, share, bench.vdd)
        t_model = access_model.access_time(t_split, t_sense, t_track, t_iso)
        error = access_model.error_pct(t_model, t_transistor)
    except ngspice.SimulationError as failure:
        log(f"model failed: {failure}")
        return 1

    t_step = c_bl * access_model.DV_SENSE / i_read
    log(f"C_bl {c_bl * 1e15:.2f} fF, I_read {i_read * 1e6:.2f} uA, "
        f"split {t_split * 1e12:.1f} ps ({t_step * 1e12:.1f} ps from a wordline step), "
        f"t_sense {t_sense * 1e12:.1f} ps, latch split {latch_split * 1e3:.1f} mV, "
        f"t_track {t_track * 1e12:.1f} ps, t_iso {t_iso * 1e12:.1f} ps")
    print(f"access_error_pct = {error:.3f}")
    print(f"c_bl_ff = {c_bl * 1e15:.3f}")
    print(f"i_read_ua = {i_read * 1e6:.3f}")
    print(f"t_wl_ps = {(t_split - t_step) * 1e12:.1f}")
    print(f"t_sense_ns = {t_sense * 1e9:.4f}")
    print(f"latch_split_mv = {latch_split * 1e3:.2f}")
    print(f"t_track_ns = {t_track * 1e9:.4f}")
    print(f"t_iso_ns = {t_iso * 1e9:.4f}")
    print(f"t_model_ns = {t_model * 1e9:.4f}")
    print(f"t_transistor_ns = {t_transistor * 1e9:.4f}")
    print(f"split_model_ps = {t_split * 1e12:.1f}")
    print(f"split_transistor_ps = {split_transistor * 1e12:.1f}")
    print(f"sense_model_ps = {(t_sense + t_track + t_iso) * 1e12:.1f}")
    print(f"sense_transistor_ps = {sense_transistor * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
