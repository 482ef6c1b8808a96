#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# generate_sleep.py    types out the deep-sleep entry and exit decks
# ----------------------------------------------------------------------------

import pathlib
import sys

HERE = pathlib.Path(__file__).parent

sys.path.insert(0, str(HERE.parent))
from acacia import nodes, retention  # noqa: E402
from benches import generate  # noqa: E402
from benches.generate import (AWAKE, COLUMNS, METERED, PRECHARGE_END, ROWS,  # noqa: E402
                              SAMPLE, SENSE_ON, STANDBY, WORDLINE_OFF, WORDLINE_ON,
                              banner, bist_block, block_currents, checkerboard, macro_pins,
                              macro_supplies, pin_mux, pwl, sleep_state_ic, title, wrapped)

V_RET = retention.V_RET
SCRIPT = pathlib.Path(__file__).name

# sleep control just after power-up with sleep low: header on, clamps on
POWER_UP = tuple((node, 1 - level) if node in ("xslp.rc", "xslp.rc_n", "xslp.rc_ok", "clamp")
                 else (node, level) for node, level in AWAKE)

# Entry, ns: the macro wakes from power-up, reads one word so that half
# the outputs are high, then sleep rises with every pin at standby, and
# vdda falls to V_RET after tSLP
ENTRY_READ = 30.0
SLEEP_ON   = 40.0
T_SLP      = 20.0
VDDA_RAMP  = 10.0
ENTRY_STOP = SLEEP_ON + T_SLP + VDDA_RAMP + 8.0

# Exit, ns, from the hold's end state: the hold's current is taken first,
# then vdda returns to vdd, sleep falls and one word is read once tWAKE
# has passed at every corner
HOLD_FROM  = 20.0
HOLD_TO    = 100.0
VDDA_UP    = 100.0
SLEEP_OFF  = 120.0
T_WAKE     = 50.0
READ_START = SLEEP_OFF + T_WAKE + 5.0
EXIT_STOP  = READ_START + SAMPLE + 0.5
READ_ROW   = 5

# vddp ramps within 5 ns and ready rises after 8 ns at every corner
ISOLATION_SPAN = 6.0

# Load deck, ns: leakage before the step, capacitance from its charge
LOAD_START = 10.0
LOAD_STOP  = 30.0

# a window ends this far before a source edge or the end of the run
EDGE_GUARD = 0.1

# Hold end states: vddp, the periphery, the logic and the bitlines
STARTS = {"sleep_exit_zero": 0.0, "sleep_exit_low": 0.4}

DOUTS = [f"dout{column}" for column in range(COLUMNS)]

# The self-test's supply load on vddp, stood in for by kit decap cells.
# benches/vddp_load.sp measures both at every corner; 38 cells match the
# self-test's 1.34 pF at vdd and tt.
LOAD_CELLS = 38
LOAD_STEP  = 0.02                  # V, supply step that the capacitance is taken from
LOAD_LOW   = 0.4                   # V, the hold's second end state


def column_path(column):
    return nodes.Column(f"xmac.xcol{column}", flat=generate.FLAT)


def cells_ic(vdd):
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            path = column_path(column)
            high = checkerboard(row, column, 0)
            q, qb = (vdd, "0") if high else ("0", vdd)
            lines.append(f".ic v({path.cell(row, 'q')})={q} v({path.cell(row, 'qb')})={qb}")
    return lines


def nested(function, terms):
    text = terms[0]
    for term in terms[1:]:
        text = f"{function}({text}, {term})"
    return text


# ============================================================================
# Common parts
# ============================================================================

def supplies(vdda_points):
    out = title("Supplies")
    out.append("* The macro's vdd and vdda each pass a meter of their own, and the")
    out.append("* isolation of pass and done sits on the macro's vdd. vdda comes from")
    out.append("* the chip's regulator.")
    out += ["Vvdd vdd 0 {vdd}", "Vmac vdd vdd_mac 0",
            f"Vreg vdda_s 0 pwl({vdda_points})", "Vmac_a vdda_s vdda 0", "Vvss vss 0 0"]
    return out


def pins(steps, sleep_levels, sleep_start):
    out = title("Pins through kit buffers")
    out.append("* user pins and test from the always-on domain")
    out += ["Vlow low_s 0 0"]
    for name, levels in steps.items():
        out += pwl(f"S_{name}", f"{name}_s", levels)
    out += pwl("S_sleep", "sleep_s", sleep_levels, start_level=sleep_start)
    out.append("")
    names = ["pre_n", "we", "wl_en", "sae"] + [f"a{bit}" for bit in range(4)]
    names += [f"din{column}" for column in range(COLUMNS)]
    for name in names:
        source = f"{name}_s" if name in steps else "low_s"
        out.append(f"XB_{name:<6} {name + '_pin':<10} {source:<9} vdd vss sg13g2_buf_1")
    out.append(f"XB_{'test':<6} {'test':<10} {'low_s':<9} vdd vss sg13g2_buf_1")
    out.append(f"XB_{'sleep':<6} {'sleep':<10} {'sleep_s':<9} vdd vss sg13g2_buf_1")
    out.append("")
    out.append("* dout into a flip-flop's D pin of the always-on domain, clock held low")
    for column in range(COLUMNS):
        out.append(f"XFF{column:<2} ffq{column} ffqn{column} vss dout{column} vdd vdd vss "
                   "sg13g2_dfrbp_1")
    return out


def self_test_load(supply, prefix=""):
    """Kit decap cells with the self-test's supply capacitance."""
    return [f"XLOAD_{prefix}{cell:<2} {supply} vss sg13g2_decap_8" for cell in range(LOAD_CELLS)]


def logic_and_macro():
    out = title("Pin multiplexer and gated outputs on vddp")
    out.append("* ngspice stalls with the synthesised self-test on a vddp that ramps from")
    out.append("* 0 V, so these decks hold the pin multiplexer alone, its self-test side")
    out.append("* tied low, and load vddp with kit decap cells of the self-test's supply")
    out.append("* capacitance (vddp_load.sp). Tie-high cells on vddp stand in for pass")
    out.append("* and done after a passing test, high at entry and following vddp down,")
    out.append("* into the isolation gates on vdd.")
    out.append("XTIE_low  bist_low  vddp vss sg13g2_tielo")
    out += pin_mux("Xmux", "test", lambda pin: f"{pin}_pin", lambda pin: "bist_low",
                   lambda pin: pin, "vddp")
    out.append("")
    for name in ("pass", "done"):
        out.append(f"XTIE_{name} {name}_hi vddp vss sg13g2_tiehi")
        out.append(f"XISO_{name} {name}_hi ready {name}_out vdd_mac vss isolation_gate")
    out.append("")
    out += self_test_load("vddp")
    out.append("")

    out += title("Macro")
    out.append(".include spice/acacia_latch.spice")
    out.append("")
    out += wrapped("Xmac", macro_pins() + macro_supplies(vdd="vdd_mac") + ["acacia_latch"])
    return out


def metered(lines):
    """Deck lines with the macro's top level swapped for its metered copy."""
    include = ".include spice/acacia_latch.spice"
    if lines.count(include) != 1:
        raise ValueError("the deck does not include the top level once")
    return [f".include benches/{METERED}" if line == include else line for line in lines]


def cell_checks(at):
    """Bit errors over every cell from its nodes at one time."""
    out = ["* every cell from its nodes"]
    rows = []
    for row in range(ROWS):
        wrong = []
        for column in range(COLUMNS):
            path = column_path(column)
            q, qb = f"q{row}_{column}", f"qb{row}_{column}"
            out.append(f".meas tran {q} find v({path.cell(row, 'q')}) at={at:g}n")
            out.append(f".meas tran {qb} find v({path.cell(row, 'qb')}) at={at:g}n")
            high = checkerboard(row, column, 0)
            wrong.append(f"({q} {'>' if high else '<'} {qb} ? 0 : 1)")
        out.append(f".meas tran r{row} param='" + " + ".join(wrong) + "'")
        rows.append(f"r{row}")
    out.append(".meas tran cell_errors param='" + " + ".join(rows) + "'")
    return out


def wordline_checks(start, stop):
    out = ["* largest wordline excursion while the row decoder selects no row"]
    for row in range(ROWS):
        out.append(f".meas tran w{row} max v(xmac.wl{row}) from={start:g}n to={stop:g}n")
    out.append(".meas tran wl_excursion_mv param='1000 * "
               + nested("max", [f"w{row}" for row in range(ROWS)]) + "'")
    return out


def read_checks(start):
    out = [f"* word {READ_ROW} read after ready"]
    wrong = []
    for column in range(COLUMNS):
        out.append(f".meas tran d{column} find v(dout{column}) at={start + SAMPLE:g}n")
        high = checkerboard(READ_ROW, column, 0)
        wrong.append(f"(d{column} {'<' if high else '>'} vdd / 2 ? 1 : 0)")
    out.append(".meas tran read_errors param='" + " + ".join(wrong) + "'")
    return out


def isolated_outputs(start, stop):
    """Highest isolated output pin in a window. Each pin has its own
    measure, because a behavioural max() of the pins has kinks that stopped
    the run with a time step too small."""
    out = []
    for name in DOUTS + ["pass_out", "done_out"]:
        out.append(f".meas tran o_{name} max v({name}) from={start:g}n to={stop:g}n")
    highest = nested("max", [f"o_{name}" for name in DOUTS + ["pass_out", "done_out"]])
    out.append(f".meas tran isolation_max_mv param='1000 * {highest}'")
    return out


# ============================================================================
# Entry deck
# ============================================================================

def entry_deck():
    out = ["acacia_latch sleep_entry: wake, one read, sleep, vdda to the retention level"]
    out += banner("sleep_entry.sp", "entry into deep sleep after a read", SCRIPT)

    vdda = (f"0 {{vdd}} {SLEEP_ON + T_SLP:g}n {{vdd}} "
            f"{SLEEP_ON + T_SLP + VDDA_RAMP:g}n {V_RET:g}")
    out += supplies(vdda)
    out += pins(read_steps(ENTRY_READ), [(SLEEP_ON, 1)], 0)
    out += logic_and_macro()

    out.append("")
    out.append("* The operating point of the awake macro ended in minutes of gmin")
    out.append("* stepping, so the run starts without one, as at power-up: vddp and the")
    out.append("* periphery at 0 V, the header on, the clamps on until the delay has run")
    out.append("* out, and the cells in the checkerboard.")
    out += sleep_state_ic("xmac", "ready", POWER_UP)
    out += cells_ic("{vdd}")

    out += title("Analysis")
    out.append("* KLU crawled at ff_hot on the extracted columns (over 11 minutes before")
    out.append("* the run was stopped), while the sparse solver ran the same deck in 38 s")
    out.append("* and gave the same figures at tt.")
    out.append(".options reltol=1e-3 sparse")
    out.append(f".tran 1n {ENTRY_STOP:g}n uic")

    out += title("Measures")
    out += read_checks(ENTRY_READ)
    out.append("")
    out += cell_checks(ENTRY_STOP - EDGE_GUARD)
    out.append(".meas tran bit_errors param='cell_errors + read_errors'")
    out.append("")
    out += wordline_checks(SLEEP_ON, ENTRY_STOP)
    out.append("")
    out.append("* outputs in the hold, from vdda's fall on")
    out += isolated_outputs(SLEEP_ON + T_SLP, ENTRY_STOP)
    out.append(f".meas tran clamp_on trig v(sleep) val='vdd / 2' rise=1 td={SLEEP_ON - 1:g}n "
               f"targ v(xmac.clamp) val='vdd / 2' rise=1 td={SLEEP_ON - 1:g}n")
    out.append(".meas tran clamp_on_ns param='1e9 * clamp_on'")
    out.append(f".meas tran isolate trig v(sleep) val='vdd / 2' rise=1 td={SLEEP_ON - 1:g}n "
               f"targ v(dout0) val='vdd / 2' fall=1 td={SLEEP_ON - 1:g}n")
    out.append(".meas tran isolate_ns param='1e9 * isolate'")
    out.append(f".meas tran vddp_end find v(vddp) at={ENTRY_STOP - EDGE_GUARD:g}n")
    out.append(".meas tran vddp_end_mv param='1000 * vddp_end'")
    out += ["", ".end", ""]
    return "\n".join(out)


# ============================================================================
# Exit decks
# ============================================================================

def read_steps(start):
    steps = {"pre_n": [(start + PRECHARGE_END, 1), (start + STANDBY, 0)],
             "wl_en": [(start + WORDLINE_ON, 1), (start + WORDLINE_OFF, 0)],
             "sae": [(start + SENSE_ON, 1), (start + STANDBY, 0)]}
    for bit in range(4):
        if (READ_ROW >> bit) & 1:
            steps[f"a{bit}"] = [(start + PRECHARGE_END, 1)]
    return steps


def exit_deck(name, level, metered_top=False):
    """An exit deck on the plain top level, or with metered_top on the
    metered copy with the deep-sleep current by block. The meters nearly
    triple the Newton iterations, so the rows run on the plain one."""
    out = [f"acacia_latch {name}: exit from deep sleep with vddp at {level:g} V, one read"]
    out += banner(f"{name}.sp", f"deep-sleep exit from {level:g} V and one read", SCRIPT)

    vdda = f"0 {V_RET:g} {VDDA_UP:g}n {V_RET:g} {VDDA_UP + 10:g}n {{vdd}}"
    out += supplies(vdda)
    out += pins(read_steps(READ_START), [(SLEEP_OFF, 0)], 1)
    out += metered(logic_and_macro()) if metered_top else logic_and_macro()

    out.append("")
    out.append("* End of a hold that lasts far longer than any run: the cells at V_RET,")
    out.append(f"* vddp and every bitline at {level:g} V. The operating point holds these")
    out.append("* nodes and settles the periphery and the logic on that vddp.")
    out += cells_ic(f"{V_RET:g}")
    out.append(f".ic v(vddp)={level:g}")
    for column in range(COLUMNS):
        out.append(f".ic v(xmac.bl{column})={level:g} v(xmac.blb{column})={level:g}")

    out += title("Analysis")
    if metered_top:
        out.append("* With the meters, the trapezoidal rule stopped at tt with a time step")
        out.append("* too small at the inner node of the pre_n pin buffer.")
        out.append(".options reltol=1e-3")
    else:
        out.append("* The trapezoidal rule took half the transient iterations of gear here,")
        out.append("* and its tWAKE and header peak lie as close to a reltol 1e-4 run.")
        out.append(".options reltol=1e-3 method=trap")
    out.append(f".tran 1n {EXIT_STOP:g}n")

    out += title("Measures")
    out.append("* deep-sleep current, vdd and vdda of the macro, self-test gated")
    out.append(f".meas tran hold_vdd  avg i(Vmac)   from={HOLD_FROM:g}n to={HOLD_TO:g}n")
    out.append(f".meas tran hold_vdda avg i(Vmac_a) from={HOLD_FROM:g}n to={HOLD_TO:g}n")
    out.append(".meas tran sleep_current_na param='1e9 * (hold_vdd + hold_vdda)'")
    if metered_top:
        out.append("* the same by block; the gates of pass and done are what the macro's")
        out.append("* meters leave of its vdd")
        out += block_currents("xmac", "hold", "Vmac_a", "Vmac",
                              f"from={HOLD_FROM:g}n to={HOLD_TO:g}n", remainder=True)
    out.append("")
    out.append("* wake; the macro's vdd feeds only the header, the sleep control and")
    out.append("* the isolation gates, so its peak after sleep falls is the header's")
    out.append(".meas tran wake trig v(sleep) val='vdd / 2' fall=1 targ v(ready) val='vdd / 2' rise=1")
    out.append(".meas tran twake_ns param='1e9 * wake'")
    out.append(".meas tran ramp trig v(sleep) val='vdd / 2' fall=1 "
               "targ v(vddp) val='0.95 * vdd' rise=1")
    out.append(".meas tran vddp_ramp_ns param='1e9 * ramp'")
    out.append(".meas tran clamp_margin_ns param='twake_ns - vddp_ramp_ns'")
    out.append(f".meas tran header_peak max i(Vmac) from={SLEEP_OFF:g}n to={READ_START:g}n")
    out.append(".meas tran header_peak_ma param='1000 * header_peak'")
    out.append("* outputs in the hold and through vddp's ramp, up to the earliest ready")
    out += isolated_outputs(0, SLEEP_OFF + ISOLATION_SPAN)
    out.append("")
    out += wordline_checks(0, READ_START + WORDLINE_ON - EDGE_GUARD)
    out.append("")
    out += read_checks(READ_START)
    out.append("")
    out += cell_checks(EXIT_STOP - EDGE_GUARD)
    out.append(".meas tran bit_errors param='cell_errors + read_errors'")
    out += ["", ".end", ""]
    return "\n".join(out)


# ============================================================================
# Self-test load on vddp
# ============================================================================

def load_measures(meter, label):
    """Leakage before the supply step, and capacitance from the step's
    charge less that leakage. ngspice counts a source's current into its
    positive node, so a load's current is negative."""
    span = LOAD_STOP - LOAD_START
    return [f".meas tran {label}_i avg i({meter}) from={LOAD_START / 2:g}n to={LOAD_START:g}n",
            f".meas tran {label}_q integ i({meter}) from={LOAD_START:g}n to={LOAD_STOP:g}n",
            f".meas tran {label}_cap_pf param='-1e12 * ({label}_q - {label}_i * {span:g}e-9) "
            f"/ {LOAD_STEP:g}'",
            f".meas tran {label}_leak_na param='-1e9 * {label}_i'"]


def load_deck():
    out = ["acacia_latch vddp_load: the self-test's supply load and its stand-in"]
    out += banner("vddp_load.sp", "self-test supply capacitance and leakage on vddp", SCRIPT)

    out += title("Supplies")
    out.append("* Each load has its own supply and meter, held at vdd or at the hold's")
    out.append(f"* {LOAD_LOW:g} V and stepped by {LOAD_STEP * 1000:g} mV. The capacitance is the charge of the")
    out.append("* step less the leakage, over the step.")
    out += ["Vvdd vdd 0 {vdd}", "Vvss vss 0 0", "Vlow low_s 0 0"]
    levels = {"high": "vdd", "low": f"{LOAD_LOW:g}"}
    for load in ("test", "load"):
        for name, level in levels.items():
            out.append(f"V{load}_{name} {load}_{name} 0 pwl(0 {{{level}}} {LOAD_START:g}n {{{level}}} "
                       f"{LOAD_START + 1:g}n {{{level} + {LOAD_STEP:g}}})")

    out += title("Self-test held in reset")
    out.append("* every input low through a kit buffer, ready low as in the hold and")
    out.append("* until ready rises at exit")
    out.append("XB_low in_low low_s vdd vss sg13g2_buf_1")
    for name in levels:
        out += bist_block(f"Xbist_{name}", f"{name}_", "vdd", supply=f"test_{name}",
                          inputs="in_low")
    out += title("Stand-in of kit decap cells")
    for name in levels:
        out += self_test_load(f"load_{name}", f"{name}_")

    out += title("Analysis")
    out.append(".options reltol=1e-4")
    out.append(f".tran 0.1n {LOAD_STOP:g}n 0 0.5n")

    out += title("Measures")
    for load, label in (("test", "self_test"), ("load", "stand_in")):
        for name in levels:
            out += load_measures(f"V{load}_{name}", label + ("" if name == "high" else "_low"))
    out += ["", ".end", ""]
    return "\n".join(out)


def decks():
    found = {"sleep_entry.sp": entry_deck(), "vddp_load.sp": load_deck()}
    for name, level in STARTS.items():
        found[f"{name}.sp"] = exit_deck(name, level)
    found["sleep_exit_blocks.sp"] = exit_deck("sleep_exit_blocks", STARTS["sleep_exit_zero"],
                                              metered_top=True)
    return found


if __name__ == "__main__":
    for name, text in decks().items():
        (HERE / name).write_text(text)
