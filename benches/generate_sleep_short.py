#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# generate_sleep_short.py    types out the short deep-sleep decks
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import sys

HERE = pathlib.Path(__file__).parent
ROOT = HERE.parent

sys.path.insert(0, str(ROOT))
from acacia import retention  # noqa: E402
from benches.generate import ROWS, banner, checkerboard, pwl, title, wrapped  # noqa: E402


def top_level():
    spec = importlib.util.spec_from_file_location("acacia_latch", ROOT / "spice/acacia_latch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


V_RET = retention.V_RET
WIRES = {net: value for net, value, _ in top_level().WIRES}
CONTROLS = ("pre_n", "we", "sae")
ISOLATED = [f"dout{column}" for column in range(16)] + ["pass_out", "done_out"]

# Exit, ns: vdda returns to vdd, then sleep falls, and the run lasts the
# whole tWAKE budget after it
VDDA_UP   = 5.0
SLEEP_OFF = 20.0
T_WAKE    = 50.0
EXIT_STOP = SLEEP_OFF + T_WAKE + 5.0

# Hold, ns: the same averaging window as the full exit decks
HOLD_FROM = 20.0
HOLD_TO   = 100.0


def cell(row, node):
    return f"xcol0.xc{row}.{node}"


# ============================================================================
# Circuit
# ============================================================================

def supplies(vdda_points):
    out = title("Supplies")
    out.append("* The always-on parts pass one meter, as the macro's vdd does.")
    out += ["Vvdd vdd 0 {vdd}", "Vmac vdd vdd_on 0",
            f"Vreg vdda_s 0 pwl({vdda_points})", "Vmac_a vdda_s vdda 0", "Vvss vss 0 0"]
    return out


def pins(sleep_levels, sleep_start):
    out = title("Pins through kit buffers")
    out.append("Vlow low_s 0 0")
    out += pwl("S_sleep", "sleep_s", sleep_levels, start_level=sleep_start)
    out.append("")
    for name in ["pre_n", "we", "wl_en", "sae", "din0"] + [f"a{bit}" for bit in range(4)]:
        out.append(f"XB_{name:<6} {name:<6} low_s   vdd vss sg13g2_buf_1")
    out.append(f"XB_{'sleep':<6} {'sleep':<6} sleep_s vdd vss sg13g2_buf_1")
    return out


def circuit():
    """The macro's always-on parts and row periphery whole, with one
    extracted column on the wordlines."""
    out = title("Sleep control and header")
    out.append("XSLP sleep header_gate clamp ready vdd_on vss sleep_control")
    out.append("XHDR header_gate vddp vdd_on power_header")

    out += title("Row select on vddp")
    decoder = ["a0", "a1", "a2", "a3", "wl_en"] + [f"wlp{row}" for row in range(ROWS)]
    out += wrapped("XDEC", decoder + ["vddp", "vss", "row_decoder"])
    out.append("")
    out += [f"XWLD{row:<2} wlp{row:<2} wl{row:<2} vddp vss wordline_driver" for row in range(ROWS)]
    out.append("")
    out += [f"XCLP{row:<2} wl{row:<2} clamp vss wordline_clamp" for row in range(ROWS)]

    out += title("Control drivers on vddp")
    out += [f"XD_{name:<5} {name:<5} {name}_col vddp vss control_driver" for name in CONTROLS]

    out += title("Column")
    wordlines = [f"wl{row}" for row in range(ROWS)]
    out += wrapped("Xcol0", wordlines + [f"{name}_col" for name in CONTROLS]
                   + "din0 sense0 bl0 blb0 vdda vddp vss column".split())

    out += title("Output isolation on vdd")
    out.append("* Every gate of the macro is placed, so that the always-on current and")
    out.append("* ready's load are whole. The sixteen output gates share the one column's")
    out.append("* sense output, and tie cells on vddp stand in for pass and done.")
    for column in range(16):
        out.append(f"XISO{column:<2} sense0 ready dout{column:<2} vdd_on vss isolation_gate")
    for name in ("pass", "done"):
        out.append(f"XTIE_{name} {name}_hi vddp vss sg13g2_tiehi")
        out.append(f"XISO_{name} {name}_hi ready {name}_out vdd_on vss isolation_gate")

    out += title("Top-level wires")
    for net in ("clamp", "ready", "sleep", "wl_en", "pre_n", "we", "sae"):
        out.append(f"CW_{net:<6} {net:<6} vss {WIRES[net]}")
    return out


def hold_state(level):
    """End of a long hold: the cells at V_RET in a checkerboard, vddp and
    both bitlines at level."""
    out = []
    for row in range(ROWS):
        q, qb = (f"{V_RET:g}", "0") if checkerboard(row, 0, 0) else ("0", f"{V_RET:g}")
        out.append(f".ic v({cell(row, 'q')})={q} v({cell(row, 'qb')})={qb}")
    out.append(f".ic v(vddp)={level:g} v(bl0)={level:g} v(blb0)={level:g}")
    return out


def nested(function, terms):
    text = terms[0]
    for term in terms[1:]:
        text = f"{function}({text}, {term})"
    return text


def cell_checks(at):
    out = ["* every cell of the column from its nodes"]
    wrong = []
    for row in range(ROWS):
        out.append(f".meas tran q{row} find v({cell(row, 'q')}) at={at:g}n")
        out.append(f".meas tran qb{row} find v({cell(row, 'qb')}) at={at:g}n")
        wrong.append(f"(q{row} {'>' if checkerboard(row, 0, 0) else '<'} qb{row} ? 0 : 1)")
    out.append(".meas tran bit_errors param='" + " + ".join(wrong) + "'")
    return out


# ============================================================================
# Exit deck
# ============================================================================

def exit_deck():
    out = ["acacia_latch sleep_exit_short: exit from 0 V, row periphery and one column"]
    out += banner("sleep_exit_short.sp", "short deep-sleep exit from 0 V")
    out[-2] = "* Generated by generate_sleep_short.py beside this file; edit the script."

    out += supplies(f"0 {V_RET:g} {VDDA_UP:g}n {V_RET:g} {VDDA_UP + 10:g}n {{vdd}}")
    out += pins([(SLEEP_OFF, 0)], 1)
    out += circuit()

    out += title("Hold end state")
    out += hold_state(0.0)

    out += title("Analysis")
    out.append("* KLU took 15563 Newton iterations at ss_cold once the release delay's")
    out.append("* rhigh carried current, against 552 with the sparse solver.")
    out.append(".options reltol=1e-3 sparse")
    out.append(f".tran 1n {EXIT_STOP:g}n")

    out += title("Measures")
    out.append("* largest wordline excursion with no row selected")
    for row in range(ROWS):
        out.append(f".meas tran w{row} max v(wl{row}) from=0n to={EXIT_STOP - 0.1:g}n")
    out.append(".meas tran wl_excursion_mv param='1000 * "
               + nested("max", [f"w{row}" for row in range(ROWS)]) + "'")
    out.append("")
    out.append(".meas tran wake trig v(sleep) val='vdd / 2' fall=1 targ v(ready) val='vdd / 2' rise=1")
    out.append(".meas tran twake_ns param='1e9 * wake'")
    out.append(".meas tran ramp trig v(sleep) val='vdd / 2' fall=1 "
               "targ v(vddp) val='0.95 * vdd' rise=1")
    out.append(".meas tran vddp_ramp_ns param='1e9 * ramp'")
    out.append("")
    out += cell_checks(EXIT_STOP - 0.1)
    out += ["", ".end", ""]
    return "\n".join(out)


# ============================================================================
# Hold deck
# ============================================================================

def hold_deck():
    out = ["acacia_latch sleep_hold_short: deep-sleep current, row periphery and one column"]
    out += banner("sleep_hold_short.sp", "short deep-sleep hold from 0 V")
    out[-2] = "* Generated by generate_sleep_short.py beside this file; edit the script."

    out += supplies(f"0 {V_RET:g}")
    out += pins([], 1)
    out += circuit()

    out += title("Hold end state")
    out += hold_state(0.0)

    out += title("Analysis")
    out.append(".options reltol=1e-3 sparse")
    out.append(f".tran 1n {HOLD_TO:g}n")

    out += title("Measures")
    out.append("* vdd of the always-on parts, the macro's whole share, and one column's")
    out.append("* sixteen cells on vdda")
    out.append(f".meas tran hold_vdd  avg i(Vmac)   from={HOLD_FROM:g}n to={HOLD_TO:g}n")
    out.append(f".meas tran hold_vdda avg i(Vmac_a) from={HOLD_FROM:g}n to={HOLD_TO:g}n")
    out.append(".meas tran always_on_na param='1e9 * hold_vdd'")
    out.append(".meas tran column_cells_na param='1e9 * hold_vdda'")
    out.append(".meas tran sleep_current_na param='always_on_na + column_cells_na'")
    out.append(f".meas tran vddp_end find v(vddp) at={HOLD_TO - 0.1:g}n")
    out.append(".meas tran vddp_end_mv param='1000 * vddp_end'")
    out += ["", ".end", ""]
    return "\n".join(out)


def decks():
    return {"sleep_exit_short.sp": exit_deck(), "sleep_hold_short.sp": hold_deck()}


if __name__ == "__main__":
    for name, text in decks().items():
        (HERE / name).write_text(text)
