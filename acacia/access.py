# ----------------------------------------------------------------------------
# access.py    column read access time, decks and analysis
# ----------------------------------------------------------------------------

import pathlib
import re

from acacia import logic_ports, nodes, waveform
from acacia.ngspice import SimulationError, parse_measures, wrapped

ROWS            = 16
SPLIT           = 0.100       # dV_sense at which sae reaches 50 %
WINDOW          = 6e-9        # from the wordline at 50 %, past the 5 ns limit
EDGE            = 100e-12     # source edges
PRECHARGE_OFF   = 1.0e-9      # source centres
WORDLINE_ON     = 1.5e-9
PRINT_STEP      = 5e-12
STEP            = 10e-12      # largest step; the error control takes less at the edges
SENSE_TOLERANCE = 10e-12      # sae at 50 % against the split time

# The split run fires sae only after its window, to time the sae buffer on
# its real load without disturbing the split.
LATE_SENSE = WORDLINE_ON + WINDOW + 0.5e-9
STOP       = LATE_SENSE + 1.0e-9

# rows nearest and farthest from the sense amplifier, both stored values
CASES = [(15, 0), (15, 1), (0, 0), (0, 1)]

SAVED = ["bl", "blb", "sae", "dout", "sense", "sae_pin"]


def case_name(row, data):
    return f"row{row}_q{data}"


# ============================================================================
# The column in the macro's periphery
# ============================================================================

COLUMNS = 16
TOP = pathlib.Path(__file__).resolve().parent.parent / "spice" / "acacia_latch.spice"

# Pin wires of the top level that a read of column 0 passes, by the macro's
# pin name, and the deck's node each one sits on.
WIRED = {"a0": "a0", "a1": "a1", "a2": "a2", "a3": "a3", "wl_en": "wl_en",
         "pre_n": "pre_n", "we": "we", "sae": "sae_pin", "din0": "din",
         "dout0": "dout"}

# Loads of the other 15 columns and of the self-test, each the charge that
# a 0 to vdd edge draws, over vdd. we and din stay low through a read, so
# their loads are left out.
LOADS = ("pre_n", "wl", "sae", "dout")

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """Value of a SPICE number such as 5f or 2.5e-15."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise SimulationError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def top_wires(text):
    """Capacitance in F of each pin wire in WIRED, from the CW_ lines of the
    top level's netlist."""
    found = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) == 4 and fields[0].upper().startswith("CW_") and fields[2] == "vss":
            found[fields[1]] = spice_number(fields[3])
    missing = [pin for pin in WIRED if pin not in found]
    if missing:
        raise SimulationError("the top level has no wire on " + ", ".join(missing))
    return {pin: found[pin] for pin in WIRED}


def read_top_wires(path=TOP):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    return top_wires(path.read_text())


def check_loads(loads):
    missing = [name for name in LOADS if name not in loads]
    if missing:
        raise SimulationError("no load for " + ", ".join(missing))
    for name in LOADS:
        if not loads[name] > 0:
            raise SimulationError(f"load on {name} of {loads[name]} F is not positive")


def periphery(row, loads, wires, wl_en, pre_n, sae):
    """Column 0 in the macro's own periphery, as spice/acacia_latch.spice
    drives and loads it. The pins enter through kit buffers on vdd and the
    top level's pin wires; the address selects row; wl_en, pre_n and sae
    are the nodes that feed their pin buffers. vddp comes through the
    power header, held on. The decoder and the 16 wordline drivers drive
    the wordlines, with their released clamps, and each wordline carries
    the other 15 columns as a lumped load. The control drivers carry the
    other 15 columns' sae and pre_n loads. The column's output passes its
    isolation gate, with ready high, into the pin wire, the self-test's
    inputs and a receiving flip-flop. sae is the column's sae and dout the
    pin; sae_pin and sense are the sae pin and the column's output."""
    if not 0 <= row < ROWS:
        raise ValueError(f"no row {row}")
    check_loads(loads)
    others = COLUMNS - 1
    wordlines = " ".join(f"wl{index}" for index in range(ROWS))
    prompts = " ".join(f"wlp{index}" for index in range(ROWS))
    lines = ["* pin buffers on vdd and the top level's pin wires"]
    for bit in range(4):
        level = "high" if row >> bit & 1 else "low"
        lines.append(f"XBa{bit} a{bit} {level} vdd vss sg13g2_buf_1")
    lines += [f"XBwl_en wl_en {wl_en} vdd vss sg13g2_buf_1",
              f"XBpre pre_n {pre_n} vdd vss sg13g2_buf_1",
              "XBwe we low vdd vss sg13g2_buf_1",
              f"XBsae sae_pin {sae} vdd vss sg13g2_buf_1",
              "XBdin din low vdd vss sg13g2_buf_1"]
    for pin, node in WIRED.items():
        lines.append(f"CW_{pin} {node} vss {wires[pin]:.4g}")
    lines += ["",
              "* periphery supply through the header, held on",
              "Vgate header_gate 0 0",
              "XHDR header_gate vddp vdd power_header",
              "",
              "* row periphery on vddp, clamps released",
              f"XDEC a0 a1 a2 a3 wl_en {prompts} vddp vss row_decoder"]
    for index in range(ROWS):
        lines.append(f"XWLD{index} wlp{index} wl{index} vddp vss wordline_driver")
        lines.append(f"XCLP{index} wl{index} low vss wordline_clamp")
        lines.append(f"CL_wl{index} wl{index} vss {others * loads['wl']:.4g}")
    lines += ["",
              "* control drivers on vddp, each carrying the other 15 columns",
              "XD_pre_n pre_n   pre_n_col vddp vss control_driver",
              "XD_we    we      we_col    vddp vss control_driver",
              "XD_sae   sae_pin sae       vddp vss control_driver",
              f"CL_pre_n pre_n_col vss {others * loads['pre_n']:.4g}",
              f"CL_sae   sae       vss {others * loads['sae']:.4g}",
              "",
              "* column 0, its isolation gate and the output pin's load",
              f"Xcol {wordlines} pre_n_col we_col sae din sense bl blb vdda vddp vss column",
              "XISO sense high dout vdd vss isolation_gate",
              f"CL_dout dout vss {loads['dout']:.4g}",
              "XFF ffq ffqn vss dout vdd vdd vss sg13g2_dfrbp_1",
              ""]
    return lines


def supplies(vdd):
    return ["* supplies",
            f"Vvdd vdd 0 {vdd:g}",
            f"Vvdda vdda 0 {vdd:g}",
            "Vvss vss 0 0",
            "Vlow low 0 0",
            f"Vhigh high 0 {vdd:g}",
            ""]


def cell_lines(column, row, data, vdd, keyword=".ic"):
    """The stored pattern: the read cell holds data and every other cell the
    opposite value, so its leakage works against the split."""
    lines = ["* cells"]
    for index in range(ROWS):
        value = data if index == row else 1 - data
        q, qb = (vdd, 0) if value else (0, vdd)
        lines.append(f"{keyword} v({column.cell(index, 'q')})={q:g} "
                     f"v({column.cell(index, 'qb')})={qb:g}")
    return lines + [""]


def output_preset(column, data, vdd, isolation="xiso", sense="sense", dout="dout"):
    """dout preset to the opposite of the data by .ic on the output latch
    (lat, lat_n), the output stage (dout_n and the column's output) and the
    isolation gate (out_n, dout), because the latch holds whatever it last
    read while sae is low."""
    lat = vdd if not data else 0
    return ["* dout preset",
            f".ic v({column.sense('lat')})={lat:g} v({column.sense('lat_n')})={vdd - lat:g}",
            f".ic v({column.sense('dout_n')})={vdd - lat:g} v({sense})={lat:g}",
            f".ic v({isolation}.out_n)={vdd - lat:g} v({dout})={lat:g}",
            ""]


# ============================================================================
# Decks
# ============================================================================

def step_source(name, node, centre, vdd):
    """Source that steps from 0 to vdd at centre with a 100 ps edge."""
    return (f"{name} {node} 0 pwl(0 0 {centre - EDGE / 2:.4e} 0 "
            f"{centre + EDGE / 2:.4e} {vdd:g})")


def deck(preamble, vdd, row, data, sense_at, title, loads, wires, flat=False):
    """Read of one cell of column 0 in the macro's periphery. sense_at is
    the centre of the sae source edge."""
    if not 0 <= row < ROWS or data not in (0, 1):
        raise ValueError(f"no cell row {row} holding {data}")
    column = nodes.Column("xcol", flat)
    out = [f"acacia_latch access: {title}", preamble]
    out += supplies(vdd)
    out += ["* sources",
            step_source("Vpre", "pre_s", PRECHARGE_OFF, vdd),
            step_source("Vwl", "wl_s", WORDLINE_ON, vdd),
            step_source("Vsae", "sae_s", sense_at, vdd),
            ""]
    out += periphery(row, loads, wires, "wl_s", "pre_s", "sae_s")
    out += cell_lines(column, row, data, vdd)
    out += output_preset(column, data, vdd)
    out += analysis(columns(row), title)
    return "\n".join(out)


def analysis(vectors, title):
    vectors = " ".join(vectors)
    return ["* analysis",
            f".save {vectors}",
            f".tran {PRINT_STEP:.0e} {STOP:.4e} 0 {STEP:.0e}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            f"wrdata {title}.txt {vectors}",
            ".endc",
            ".end",
            ""]


# The loads runs hold column 0 alone with ideal sources on its ports, and the
# self-test alone in reset. In the first, pre_n, then the wordline of the
# read row, then sae rise in turn, as in a read, one edge a slot; in the
# second, the self-test's 16 dout inputs rise together in one slot. Each
# source's charge over its slot's window is the port's load.
LOAD_SLOT = 0.5e-9
LOAD_ORDER = ("pre_n", "wl", "sae")
LOAD_SOURCES = {"pre_n": "Vpre", "wl": "Vwl", "sae": "Vsae"}


def load_window(index):
    """(start, end) of the index-th edge's window in a loads run."""
    start = (index + 0.5) * LOAD_SLOT
    return start - EDGE, start + LOAD_SLOT - EDGE


def load_analysis(windows):
    """Transient through the last slot, with the charge of each (measure,
    source, slot) in that slot's window."""
    stop = (max(slot for _, _, slot in windows) + 1) * LOAD_SLOT
    lines = ["* analysis", f".tran {PRINT_STEP:.0e} {stop:.4e} 0 {STEP:.0e}"]
    for name, source, slot in windows:
        start, end = load_window(slot)
        lines.append(f".meas tran {name} integ i({source}) from={start:.4e} to={end:.4e}")
    return lines + [".end", ""]


def column_load_deck(preamble, vdd, row, data, title, flat=False):
    if not 0 <= row < ROWS or data not in (0, 1):
        raise ValueError(f"no cell row {row} holding {data}")
    column = nodes.Column("xcol", flat)
    moment = {name: (index + 0.5) * LOAD_SLOT for index, name in enumerate(LOAD_ORDER)}
    ports = " ".join(f"wl{index}" for index in range(ROWS))
    out = [f"acacia_latch access: {title}", preamble]
    out += supplies(vdd)
    out += ["* column 0 with ideal sources on its ports",
            step_source("Vpre", "pre_n", moment["pre_n"], vdd),
            step_source("Vwl", f"wl{row}", moment["wl"], vdd),
            step_source("Vsae", "sae", moment["sae"], vdd)]
    for index in range(ROWS):
        if index != row:
            out.append(f"Vwl{index} wl{index} 0 0")
    out += ["Vwe we 0 0",
            "Vdin din 0 0",
            f"Xcol {ports} pre_n we sae din sense bl blb vdda vdd vss column",
            ""]
    out += cell_lines(column, row, data, vdd)
    out += load_analysis([(f"q_{name}", LOAD_SOURCES[name], slot)
                          for slot, name in enumerate(LOAD_ORDER)])
    return "\n".join(out)


def selftest_load_deck(preamble, vdd, title):
    """The self-test in reset with test low, as in normal use, with its 16
    dout inputs rising together, as a read of all ones drives them, each
    from its own source."""
    pins = []
    for name, width in logic_ports.PORTS["acacia_bist"]:
        for bit in range(width):
            pin = logic_ports.bit_name(name, bit, width)
            if name in ("clk", "rst_n", "test"):
                pins.append("low")
            elif name == "ready":
                pins.append("high")
            else:
                pins.append(f"bist_{pin}")
    out = [f"acacia_latch access: {title}", preamble]
    out += supplies(vdd)
    out.append("* dout inputs")
    for bit in range(COLUMNS):
        out.append(step_source(f"Vdout{bit}", f"bist_dout{bit}", 0.5 * LOAD_SLOT, vdd))
    out += wrapped("Xbist", pins + ["vdd", "vss", "acacia_bist"])
    out.append("")
    out += load_analysis([(f"q_dout{bit}", f"Vdout{bit}", 0) for bit in range(COLUMNS)])
    return "\n".join(out)


LOAD_RUNS = {"loads_column": [f"q_{name}" for name in LOAD_ORDER],
             "loads_selftest": [f"q_dout{bit}" for bit in range(COLUMNS)]}


def loads_from_logs(folder, vdd):
    """Loads from the logs of the two loads runs in a bench's folder."""
    values = {}
    for title, names in LOAD_RUNS.items():
        path = pathlib.Path(folder) / f"{title}.log"
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
        values.update(parse_measures(path.read_text(errors="replace"), names))
    return loads_from(values, vdd)


def loads_from(values, vdd):
    """Load in F of each port from the measures of the loads run: the
    charge that its source gave over its window, over vdd, times one for a
    column port and the largest of the self-test's 16 dout inputs."""
    def charge(name):
        if name not in values:
            raise SimulationError(f"the loads run lacks {name}")
        drawn = -values[name]
        if not drawn > 0:
            raise SimulationError(f"{name} drew {drawn} C, not a positive charge")
        return drawn
    loads = {name: charge(f"q_{name}") / vdd for name in LOAD_ORDER}
    loads["dout"] = max(charge(f"q_dout{bit}") for bit in range(COLUMNS)) / vdd
    return loads


def columns(row):
    return [f"v(wl{row})"] + [f"v({name})" for name in SAVED]


# ============================================================================
# Analysis
# ============================================================================

def wordline_time(table, row, vdd):
    time = table["time"]
    moment = waveform.first_crossing(time, table[f"v(wl{row})"], vdd / 2, "rise")
    if moment is None:
        raise SimulationError(f"wordline {row} never reaches 50 %")
    if time[-1] < moment + WINDOW:
        raise SimulationError("the run stops before the read window ends")
    return moment


def split_time(table, row, vdd):
    """When abs(bl - blb) first reaches 100 mV, or None if it does not
    within the window."""
    time = table["time"]
    end = wordline_time(table, row, vdd) + WINDOW
    split = abs(table["v(bl)"] - table["v(blb)"])
    return waveform.first_crossing(time, split, SPLIT, "rise", before=end)


def sense_time(table, vdd):
    moment = waveform.first_crossing(table["time"], table["v(sae)"], vdd / 2, "rise")
    if moment is None:
        raise SimulationError("sae never reaches 50 %")
    return moment


def pin_sense_time(table, vdd):
    moment = waveform.first_crossing(table["time"], table["v(sae_pin)"], vdd / 2, "rise")
    if moment is None:
        raise SimulationError("the sae pin never reaches 50 %")
    return moment


def buffer_delay(table, sense_at, vdd):
    """Delay from the sae source's centre through the pin buffer and the
    control driver to the column's sae at 50 %."""
    moment = sense_time(table, vdd)
    if moment < sense_at:
        raise SimulationError("sae rises before its source")
    return moment - sense_at


def access_time(table, row, data, vdd):
    """From the wordline at 50 % to dout passing 50 % toward the data. A
    wrong read, or no dout edge in the window, takes the whole window."""
    time = table["time"]
    start = wordline_time(table, row, vdd)
    end = start + WINDOW
    dout = table["v(dout)"]
    final = waveform.value_at(time, dout, end)
    right = final > vdd / 2 if data else final < vdd / 2
    edge = "rise" if data else "fall"
    moment = waveform.last_crossing(time, dout, vdd / 2, edge, after=start, before=end)
    if not right or moment is None:
        return WINDOW
    return moment - start
