#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# generate.py    types out the co-simulation decks
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

HERE = pathlib.Path(__file__).parent

sys.path.insert(0, str(HERE.parent))
from acacia import nodes  # noqa: E402
from benches.generate import (AWAKE, COLUMNS, ROWS, banner, cell_ic,  # noqa: E402
                              macro_pins, macro_supplies, sleep_state_ic, title,
                              wrapped)

LIBRARY = "$ROOT/build/cosim/acacia_cosim.so"

# Self-test clock and start, ns. Clock edges rise at 1.25 + 2.5 k, and reset
# and test change halfway between them.
CLOCK      = 2.5
FIRST_EDGE = 1.25
RESET_OFF  = 5.0
TEST_ON    = 7.5
EDGE       = 0.1             # tR at the pin buffers' inputs and of the clock

# The test pin is synchronised in two clocks and the controller leaves idle
# at the third, which starts the first precharge. Each operation is four
# clocks.
FIRST_OPERATION = FIRST_EDGE + CLOCK * (math.ceil((TEST_ON - FIRST_EDGE) / CLOCK) + 2)
OPERATION       = 4 * CLOCK
OPERATIONS      = 160

# bits of the logic's vectors, most significant first
FROM_SPICE = (["clk", "rst_n", "ready", "test"]
              + [f"dout{column}" for column in reversed(range(COLUMNS))])
TO_SPICE = ([f"a{bit}" for bit in reversed(range(4))]
            + [f"din{column}" for column in reversed(range(COLUMNS))]
            + ["we", "pre_n", "wl_en", "sae", "done", "pass"])
PINS = set(macro_pins()) - {f"dout{column}" for column in range(COLUMNS)}


def sample_time(operation):
    """Middle of the precharge after a read, where dout holds its value."""
    return FIRST_OPERATION + OPERATION * (operation + 1) + CLOCK / 2


def cosim_deck(name, stop, checks, ones=True):
    """Self-test on the transistor macro up to stop ns. checks holds
    (operation, expected bit) for reads measured in the deck itself."""
    out = [f"acacia_latch cosim: March C- self-test through d_cosim, {name}"]
    out += banner(f"{name}.sp", "self-test logic on the transistor array")

    out += title("Supplies, clock, reset and test pin")
    out.append("* The clock is a sawtooth. Its falls are slow, to halve the breakpoints")
    out.append("* that a pulse puts in every period, because the logic uses rising edges alone.")
    out += ["Vvdd vdd 0 {vdd}", "Vvdda vdda 0 {vdd}", "Vvss vss 0 0", "Vlow low_s 0 0",
            f"Vclk  clk_s   0 pwl(0 0 {EDGE:g}n {{vdd}} {CLOCK:g}n 0 r=0 "
            f"td={FIRST_EDGE - EDGE / 2:g}n)",
            f"Vrst  rst_n_s 0 pwl(0 0 {RESET_OFF - EDGE / 2:g}n 0 {RESET_OFF + EDGE / 2:g}n {{vdd}})",
            f"Vtest test_s  0 pwl(0 0 {TEST_ON - EDGE / 2:g}n 0 {TEST_ON + EDGE / 2:g}n {{vdd}})"]

    out += title("Logic")
    out.append("* XSPICE bridges and d_cosim default to 1 ns delays, so every one is set")
    out += [".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} "
            "rise_delay=10p fall_delay=10p",
            ".model to_pins dac_bridge out_low=0 out_high={vdd} out_undef=0 "
            f"t_rise={EDGE:g}n t_fall={EDGE:g}n",
            f'.model self_test d_cosim simulation="{LIBRARY}" delay=10p',
            ""]
    out.append("* Every logic input comes from an analog node. Events that the logic makes")
    out.append("* itself, such as a digital clock, can be undone by a rejected analog step,")
    out.append("* and Verilator cannot step back.")
    analog_in = [name if name.startswith("dout") or name == "ready" else f"{name}_s"
                 for name in FROM_SPICE]
    out += wrapped("Ain [", analog_in + ["]", "[", *(f"{name}_d" for name in FROM_SPICE),
                                         "]", "to_logic"])
    out += wrapped("Abist [", [f"{name}_d" for name in FROM_SPICE] + ["]", "["]
                   + [f"{name}_q" for name in TO_SPICE] + ["]", "self_test"])
    out += wrapped("Aout [", [f"{name}_q" for name in TO_SPICE] + ["]", "["]
                   + [f"{name}_s" for name in TO_SPICE] + ["]", "to_pins"])

    out += title("Pin drivers and output loads")
    out.append("* kit buffers give every pin a real source impedance and edge")
    for name in macro_pins():
        if name in PINS:
            out.append(f"XB_{name:<6} {name:<6} {name}_s vdd vss sg13g2_buf_1")
    out.append(f"XB_{'sleep':<6} {'sleep':<6} low_s vdd vss sg13g2_buf_1")
    out.append("")
    out.append("* dout into a flip-flop's D pin, clock held low")
    for column in range(COLUMNS):
        out.append(f"XFF{column:<2} ffq{column} ffqn{column} vss dout{column} vdd vdd vss "
                   "sg13g2_dfrbp_1")

    out += title("Macro")
    out.append(".include spice/acacia_latch.spice")
    out.append("")
    out += wrapped("Xmac", macro_pins() + macro_supplies() + ["acacia_latch"])
    out.append("")
    out.append("* awake, with the header on and the clamps released")
    out += sleep_state_ic("xmac", "ready", AWAKE)
    out.append("")
    value = 1 if ones else 0
    out.append(f"* every cell starts at {value}, so the first March element must write it")
    for row in range(ROWS):
        for column in range(COLUMNS):
            out.append(cell_ic("xmac", row, column, value))
    out.append("")
    out.append(f"* output latches start at {value} too, so the first read of 0 must turn dout over")
    for column in range(COLUMNS):
        sense = nodes.Column(f"xmac.xcol{column}", flat=True)
        high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
        out.append(f".ic v({sense.sense('lat')})={high} v({sense.sense('lat_n')})={low}")

    out += title("Analysis")
    out.append("* step left to the error control at reltol 1e-3, as in the array deck")
    out += [".options reltol=1e-3", f".tran 1n {stop:g}n"]

    out += title("Measures")
    for number, (operation, bit) in enumerate(checks):
        wrong = []
        for column in range(COLUMNS):
            out.append(f".meas tran d{number}_{column} find v(dout{column}) "
                       f"at={sample_time(operation):g}n")
            wrong.append(f"(d{number}_{column} {'<' if bit else '>'} vdd/2 ? 1 : 0)")
        out.append(f".meas tran e{number} param='" + " + ".join(wrong) + "'")
    if checks:
        total = " + ".join(f"e{number}" for number in range(len(checks)))
        out.append(f".meas tran bit_errors param='{total}'")
    out += [f".meas tran done_v find v(done_s) at={stop - 0.5:g}n",
            f".meas tran pass_v find v(pass_s) at={stop - 0.5:g}n",
            ".meas tran done param='done_v > vdd/2 ? 1 : 0'",
            ".meas tran pass param='pass_v > vdd/2 ? 1 : 0'"]
    out += ["", ".end", ""]
    return "\n".join(out)


def whole():
    """All 160 operations, to the sample after the last read and the
    clock that raises done and pass."""
    stop = FIRST_OPERATION + OPERATION * OPERATIONS + 4 * CLOCK
    return cosim_deck("cosim", stop, [])


def short():
    """First March element, which writes 0 over the ones of every cell,
    and the first two reads of the second, which must give 0."""
    checks = [(16, 0), (18, 0)]
    stop = sample_time(18) + CLOCK
    return cosim_deck("cosim_short", stop, checks)


if __name__ == "__main__":
    (HERE / "cosim.sp").write_text(whole())
    (HERE / "cosim_short.sp").write_text(short())
