#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# access_macro.py    the access bench's reads on the whole macro
# ----------------------------------------------------------------------------

# The access bench holds column 0 in the macro's periphery with the other
# 15 columns and the self-test as lumped loads. This bench makes the same
# reads on the whole macro (spice/acacia_latch.spice with its 16 columns,
# header and sleep control, and the synthesised self-test in reset on its
# dout pins), with every column holding the access bench's pattern, and
# prints both access times. It runs outside CI (make access-macro).

import sys
from concurrent.futures import ThreadPoolExecutor

import benches.access as access_bench
from acacia import access, ngspice, nodes, waveform
from benches import generate

PARALLEL = 2
COLUMNS = access.COLUMNS

# vectors of the macro deck, in the order of access.columns(row)
def macro_vectors(row):
    return [f"v(xmac.wl{row})", "v(xmac.bl0)", "v(xmac.blb0)", "v(xmac.sae_col)", "v(dout0)",
            "v(xmac.sense0)", "v(sae)"]


def dout_vectors():
    return [f"v(dout{column})" for column in range(1, COLUMNS)]


def log(text):
    print(text, file=sys.stderr, flush=True)


def macro_deck(text, vdd, row, data, sense_at, title, flat):
    out = [f"acacia_latch access on the whole macro: {title}", text]
    out += access.supplies(vdd)
    out += ["* sources",
            access.step_source("Vpre", "pre_s", access.PRECHARGE_OFF, vdd),
            access.step_source("Vwl", "wl_s", access.WORDLINE_ON, vdd),
            access.step_source("Vsae", "sae_s", sense_at, vdd),
            "Vclk clk 0 0", "Vrst rst_n 0 0", "Vtest test 0 0",
            ""]
    out.append("* pin buffers on vdd")
    for bit in range(4):
        level = "high" if row >> bit & 1 else "low"
        out.append(f"XBa{bit} a{bit} {level} vdd vss sg13g2_buf_1")
    out += ["XBwl_en wl_en wl_s vdd vss sg13g2_buf_1",
            "XBpre pre_n pre_s vdd vss sg13g2_buf_1",
            "XBwe we low vdd vss sg13g2_buf_1",
            "XBsae sae sae_s vdd vss sg13g2_buf_1",
            "XBsleep sleep low vdd vss sg13g2_buf_1"]
    for column in range(COLUMNS):
        out.append(f"XBdin{column} din{column} low vdd vss sg13g2_buf_1")
    out.append("")
    out += generate.wrapped("Xmac", generate.macro_pins() + generate.macro_supplies()
                            + ["acacia_latch"])
    out.append("")
    out.append("* the self-test in reset on vddp, test low, its dout inputs on the pins")
    out += generate.bist_block("Xbist", "", "vdd", supply="vddp")
    out.append("* receiving flip-flops")
    for column in range(COLUMNS):
        out.append(f"XFF{column} ffq{column} ffqn{column} vss dout{column} vdd vdd vss "
                   "sg13g2_dfrbp_1")
    out.append("")
    out.append("* awake, header on, clamps released")
    out += generate.sleep_state_ic("xmac", "ready", generate.AWAKE, vdd=f"{vdd:g}")
    out.append("")
    for column in range(COLUMNS):
        path = nodes.Column(f"xmac.xcol{column}", flat)
        out += access.cell_lines(path, row, data, vdd)
        out += access.output_preset(path, data, vdd, isolation=f"xmac.xiso{column}",
                                    sense=f"xmac.sense{column}", dout=f"dout{column}")
    out += access.analysis(macro_vectors(row) + dout_vectors(), title)
    return "\n".join(out)


def simulate(bench, row, data, sense_at, kind, found=None):
    """A read on the whole macro, with the arguments of the access bench's
    simulate; the whole macro needs no lumped loads, so found is unused.
    The table carries the access bench's names for column 0 and dout1 to
    dout15 besides."""
    title = f"macro_{kind}_{access.case_name(row, data)}"
    flat = nodes.is_flat(bench.netlist.read_text())
    text = macro_deck(access_bench.preamble(bench, whole=True), bench.vdd, row, data, sense_at, title, flat)
    ngspice.run(text, bench.folder, title)
    raw = waveform.read_table(bench.folder / f"{title}.txt",
                              macro_vectors(row) + dout_vectors())
    table = {"time": raw["time"]}
    for name, vector in zip(access.columns(row), macro_vectors(row)):
        table[name] = raw[vector]
    for vector in dout_vectors():
        table[vector] = raw[vector]
    return table


def measure_macro(bench, row, data):
    """Split run and timed read, as the access bench makes them, with the
    access time of the last of the 16 dout pins."""
    table = access_bench.timed_read(bench, row, data, None, simulate, "macro ")
    if table is None:
        return access.WINDOW
    times = []
    for column in range(COLUMNS):
        copy = dict(table)
        if column:
            copy["v(dout)"] = table[f"v(dout{column})"]
        times.append(access.access_time(copy, row, data, bench.vdd))
    log(f"macro {access.case_name(row, data)}: access {min(times) * 1e9:.3f} to "
        f"{max(times) * 1e9:.3f} ns over the 16 pins")
    return max(times)


def main():
    try:
        bench = ngspice.Bench()
        log(f"access_macro at {bench.corner}, {bench.vdd:g} V, {bench.temp:g} C")
        ngspice.write_spiceinit(bench.folder)
        found = access_bench.loads(bench)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            standin = {access.case_name(row, data):
                       pool.submit(access_bench.measure, bench, row, data, found)
                       for row, data in access.CASES}
            macro = {access.case_name(row, data): pool.submit(measure_macro, bench, row, data)
                     for row, data in access.CASES}
            standin = {name: future.result() for name, future in standin.items()}
            macro = {name: future.result() for name, future in macro.items()}
    except ngspice.SimulationError as error:
        log(f"access_macro failed: {error}")
        return 1
    for name in standin:
        log(f"{name}: stand-in {standin[name] * 1e9:.4f} ns, macro {macro[name] * 1e9:.4f} ns")
    worst_standin, t_standin = waveform.worst_of(standin)
    worst_macro, t_macro = waveform.worst_of(macro)
    print(f"standin_access_ns = {t_standin * 1e9:.4f}")
    print(f"macro_access_ns = {t_macro * 1e9:.4f}")
    print(f"standin_error_pct = {100 * (t_standin - t_macro) / t_macro:.2f}")
    log(f"worst case: stand-in {worst_standin}, macro {worst_macro}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
