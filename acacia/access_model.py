# ----------------------------------------------------------------------------
# access_model.py    access time from bitline, cell and sense terms
# ----------------------------------------------------------------------------

import pathlib

from acacia import access, ngspice, nodes, qcrit, waveform
from acacia.ngspice import SimulationError

ROWS            = access.ROWS
DV_SENSE        = access.SPLIT   # V, split at which sae fires
SPLIT_TOLERANCE = 10e-3          # V, preset split against dV_sense as sae rises
FREQUENCY       = 100e6          # Hz, small-signal run of the bitline
SENSE_AT        = 0.3e-9         # s, centre of the sae source edge
SENSE_SPAN      = 3e-9           # s, sae edge to end of the sense run
STEP            = 5e-12          # s, largest step of the sense run
READ_SETTLE     = 1e-9           # s, .ic release to the read-current measure


# ============================================================================
# Model
# ============================================================================

def access_time(C_bl, dV_sense, I_read, t_sense):
    """Bitline split at the cell's read current, then the sense amplifier."""
    for name, value in (("C_bl", C_bl), ("dV_sense", dV_sense), ("I_read", I_read),
                        ("t_sense", t_sense)):
        if not value > 0:
            raise SimulationError(f"{name} of {value} is not positive")
    t_access = C_bl * dV_sense / I_read + t_sense
    return t_access


def error_pct(model, transistors):
    if not transistors > 0:
        raise SimulationError(f"transistor access time {transistors} is not positive")
    return 100.0 * abs(model - transistors) / transistors


def worst_case(results):
    """(row, data, time) of the slowest read, keyed by access.case_name."""
    names = {access.case_name(row, data): (row, data) for row, data in access.CASES}
    unknown = [name for name in results if name not in names]
    if unknown:
        raise SimulationError("no read case named " + ", ".join(unknown))
    name, value = waveform.worst_of(results)
    return (*names[name], value)


def discharged_bitline(data):
    """The cell pulls bl low when it holds 0 (q low) and blb when it holds 1."""
    if data not in (0, 1):
        raise ValueError(f"data {data} is neither 0 nor 1")
    return ("bl", "blb") if data == 0 else ("blb", "bl")


# ============================================================================
# Decks
# ============================================================================

def column_lines(vdd, row, data, flat, sense, wordline_on, keyword):
    """Column with precharge off, the pin buffers and the output load.
    sense is the sae source, wordline_on raises the wordline of row, and
    keyword (.ic or .nodeset) sets the stored pattern of the access bench."""
    if not 0 <= row < ROWS:
        raise ValueError(f"no row {row}")
    discharged_bitline(data)
    column = nodes.Column("xcol", flat)
    wordlines = " ".join(f"wl{index}" for index in range(ROWS))
    lines = ["* supplies and sources",
             f"Vvdd vdd 0 {vdd:g}",
             f"Vvdda vdda 0 {vdd:g}",
             "Vvss vss 0 0",
             "Vlow low 0 0",
             f"Vhigh high 0 {vdd:g}",
             sense,
             "",
             "* pin buffers, precharge off",
             "XBpre pre_n high  vdd vss sg13g2_buf_1",
             "XBsae sae   sae_s vdd vss sg13g2_buf_1",
             "XBwe  we    low   vdd vss sg13g2_buf_1",
             "XBdin din   low   vdd vss sg13g2_buf_1",
             ""]

    lines.append("* wordlines")
    for index in range(ROWS):
        source = "high" if wordline_on and index == row else "low"
        lines.append(f"XBwl{index} wlin{index} {source} vdd vss sg13g2_buf_1")
        lines.append(f"XWD{index} wlin{index} wl{index} vdd vss wordline_driver")
    lines.append("")

    lines += ["* column and output load",
              f"Xcol {wordlines} pre_n we sae din dout bl blb vdda vdd vss column",
              "XFF ffq ffqn vss dout vdd vdd vss sg13g2_dfrbp_1",
              ""]

    # every other cell holds the opposite value, as in the access bench
    lines.append("* cells")
    for index in range(ROWS):
        value = data if index == row else 1 - data
        q, qb = (vdd, 0) if value else (0, vdd)
        lines.append(f"{keyword} v({column.cell(index, 'q')})={q:g} "
                     f"v({column.cell(index, 'qb')})={qb:g}")
    lines.append("")
    return lines


def bitline_deck(preamble, vdd, row, data, flat, title):
    """Small-signal current into the discharged bitline, read-ready: both
    bitlines at vdd, precharge off, every wordline low. The device
    capacitance of the MOS models is inside the current."""
    line, other = discharged_bitline(data)
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += column_lines(vdd, row, data, flat, "Vsae sae_s 0 0", False, ".nodeset")
    out += ["* bitlines held at vdd, the discharged one driven",
            f"Vline  {line}  0 dc {vdd:g} ac 1",
            f"Vother {other} 0 dc {vdd:g} ac 0",
            "",
            ".control",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let c_bl = -imag(i(vline)) / (2 * pi * {FREQUENCY:g})",
            "print c_bl",
            ".endc",
            ".end"]
    return "\n".join(out) + "\n"


def read_current_deck(preamble, vdd, row, data, flat, title):
    """Wordline of row high and both bitlines held at vdd, from the stored
    pattern by .ic. The current out of the discharged bitline's source once
    the cell has settled is the read current, and the cell's nodes show that
    it kept its data."""
    line, other = discharged_bitline(data)
    column = nodes.Column("xcol", flat)
    q, qb = column.cell(row, "q"), column.cell(row, "qb")
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += column_lines(vdd, row, data, flat, "Vsae sae_s 0 0", True, ".ic")

    # An operating point found the flipped cell through gmin stepping, so
    # the cell starts from .ic and settles in a short transient instead.
    out += ["* bitlines held at vdd",
            f"Vline  {line}  0 {vdd:g}",
            f"Vother {other} 0 {vdd:g}",
            "",
            f".save i(vline) v({q}) v({qb})",
            f".tran {STEP:.0e} {READ_SETTLE + STEP:.4e} 0 {10 * STEP:.0e}",
            f".meas tran i_line  find i(vline) at={READ_SETTLE:.4e}",
            f".meas tran q_cell  find v({q})   at={READ_SETTLE:.4e}",
            f".meas tran qb_cell find v({qb})  at={READ_SETTLE:.4e}",
            ".end"]
    return "\n".join(out) + "\n"


def sense_deck(preamble, vdd, row, data, flat, title):
    """Sense amplifier on the column with every wordline low and the split
    already on the bitlines. The discharged bitline and the latch node
    behind its isolation device start dV_sense below vdd by .ic, the other
    pair at vdd, and dout is preset to the opposite value. sae then rises
    through its pin buffer."""
    line, other = discharged_bitline(data)
    column = nodes.Column("xcol", flat)
    sense = access.step_source("Vsae", "sae_s", SENSE_AT, vdd)
    stop = SENSE_AT + SENSE_SPAN
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += column_lines(vdd, row, data, flat, sense, False, ".ic")

    low = vdd - DV_SENSE
    latch = latch_nodes(flat)
    lat = vdd if not data else 0
    out += ["* bitline split and dout preset",
            f".ic v({line})={low:.6g} v({latch[line]})={low:.6g}",
            f".ic v({other})={vdd:g} v({latch[other]})={vdd:g}",
            f".ic v({column.sense('lat')})={lat:g} v({column.sense('lat_n')})={vdd - lat:g}",
            f".ic v({column.sense('dout_n')})={vdd - lat:g} v(dout)={lat:g}",
            ""]

    vectors = " ".join(sense_columns(flat))
    out += ["* analysis",
            f".save {vectors}",
            f".tran {STEP:.0e} {stop:.4e} 0 {STEP:.0e}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            f"wrdata {title}.txt {vectors}",
            ".endc",
            ".end"]
    return "\n".join(out) + "\n"


def latch_nodes(flat):
    """Latch node behind the isolation device of each bitline."""
    column = nodes.Column("xcol", flat)
    return {"bl": column.sense("st"), "blb": column.sense("sc")}


def sense_columns(flat):
    latch = latch_nodes(flat)
    return ["v(sae)", "v(dout)", "v(bl)", "v(blb)", f"v({latch['bl']})", f"v({latch['blb']})"]


# ============================================================================
# Readings
# ============================================================================

def printed_values(log_path, names):
    log_path = pathlib.Path(log_path)
    if not log_path.is_file():
        raise SimulationError(f"{log_path} does not exist")
    return ngspice.parse_measures(log_path.read_text(errors="replace"), names)


def bitline_capacitance(log_path):
    value = printed_values(log_path, ["c_bl"])["c_bl"]
    if not value > 0:
        raise SimulationError(f"{log_path}: bitline capacitance of {value} F")
    return value


def read_current(values, data, vdd):
    """Read current in A from the measures of the read-current run, after
    checking that the cell kept its data."""
    try:
        held = qcrit.read_state(values["q_cell"], values["qb_cell"], vdd)
    except qcrit.Undecided as error:
        raise SimulationError(f"the read cell holds no state, {error}") from None
    except KeyError as error:
        raise SimulationError(f"the read-current run lacks {error}") from None
    if held != bool(data):
        raise SimulationError("the read cell lost its data")
    current = -values["i_line"]
    if not current > 0:
        raise SimulationError(f"read current of {current} A")
    return current


def preset_split(table, data, flat):
    """Split of the bitlines and of the latch nodes as sae starts to rise,
    counted positive toward the data. Each must be dV_sense within
    SPLIT_TOLERANCE, which shows that every .ic reached its net."""
    line, other = discharged_bitline(data)
    latch = latch_nodes(flat)
    time = table["time"]
    moment = SENSE_AT - access.EDGE / 2
    found = {}
    for name, (low, high) in (("bitline", (f"v({line})", f"v({other})")),
                              ("latch", (f"v({latch[line]})", f"v({latch[other]})"))):
        split = (waveform.value_at(time, table[high], moment)
                 - waveform.value_at(time, table[low], moment))
        if abs(split - DV_SENSE) > SPLIT_TOLERANCE:
            raise SimulationError(f"the {name} split is {split * 1e3:.1f} mV as sae rises, "
                                  f"not {DV_SENSE * 1e3:g} mV")
        found[name] = split
    return found


def sense_delay(table, data, vdd):
    """From sae at 50 % to dout passing 50 % toward the data. A wrong or
    missing output fails, since the model then has no sense term."""
    time = table["time"]
    start = access.sense_time(table, vdd)
    dout = table["v(dout)"]
    final = waveform.value_at(time, dout, time[-1])
    right = final > vdd / 2 if data else final < vdd / 2
    edge = "rise" if data else "fall"
    moment = waveform.last_crossing(time, dout, vdd / 2, edge, after=start)
    if not right or moment is None:
        raise SimulationError(f"the sense amplifier does not read {data} from a "
                              f"{DV_SENSE * 1e3:g} mV split")
    return moment - start
