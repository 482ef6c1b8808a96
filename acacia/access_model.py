# ----------------------------------------------------------------------------
# access_model.py    access time from bitline, cell and sense terms
# ----------------------------------------------------------------------------

import math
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
TRACK_SPAN      = 1e-9           # s, release to the end of the tracking run


# ============================================================================
# Model
# ============================================================================

def access_time(C_bl, dV_sense, I_read, t_sense, t_track):
    """Bitline split at the cell's read current, then the sense amplifier
    from a held split, then its extra delay from the smaller split that the
    latch has tracked through the isolation devices."""
    for name, value in (("C_bl", C_bl), ("dV_sense", dV_sense), ("I_read", I_read),
                        ("t_sense", t_sense)):
        if not value > 0:
            raise SimulationError(f"{name} of {value} is not positive")
    if not math.isfinite(t_track) or not t_sense + t_track > 0:
        raise SimulationError(f"t_track of {t_track} leaves no sense delay")
    t_access = C_bl * dV_sense / I_read + t_sense + t_track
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


def sense_deck(preamble, vdd, row, data, flat, title, split=DV_SENSE):
    """Sense amplifier on the column with every wordline low and the split
    held on the bitlines. The discharged bitline and the latch node behind
    its isolation device start split below vdd by .ic, the other pair at
    vdd, and dout is preset to the opposite value. sae then rises through
    its pin buffer."""
    if not 0 < split <= vdd:
        raise ValueError(f"no sense run from a split of {split} V")
    line, other = discharged_bitline(data)
    column = nodes.Column("xcol", flat)
    sense = access.step_source("Vsae", "sae_s", SENSE_AT, vdd)
    stop = SENSE_AT + SENSE_SPAN
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += column_lines(vdd, row, data, flat, sense, False, ".ic")

    low = vdd - split
    latch = latch_nodes(flat)
    lat = vdd if not data else 0
    out += ["* bitline split and dout preset",
            f".ic v({line})={low:.6g} v({latch[line]})={low:.6g}",
            f".ic v({other})={vdd:g} v({latch[other]})={vdd:g}",
            f".ic v({column.sense('lat')})={lat:g} v({column.sense('lat_n')})={vdd - lat:g}",
            f".ic v({column.sense('dout_n')})={vdd - lat:g} v(dout)={lat:g}",
            ""]

    out += analysis(sense_columns(flat), stop, title)
    return "\n".join(out) + "\n"


def tracking_deck(preamble, vdd, row, data, flat, title):
    """The read cell pulling its bitline through the open wordline, from
    both bitlines and latch nodes at vdd by .ic, with sae held low so that
    the latch nodes follow the bitlines through the isolation devices."""
    column = nodes.Column("xcol", flat)
    latch = latch_nodes(flat)
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += column_lines(vdd, row, data, flat, "Vsae sae_s 0 0", True, ".ic")

    lat = vdd if not data else 0
    out += ["* precharged bitlines and dout preset",
            f".ic v(bl)={vdd:g} v({latch['bl']})={vdd:g}",
            f".ic v(blb)={vdd:g} v({latch['blb']})={vdd:g}",
            f".ic v({column.sense('lat')})={lat:g} v({column.sense('lat_n')})={vdd - lat:g}",
            ""]

    out += analysis(tracking_columns(flat), TRACK_SPAN, title)
    return "\n".join(out) + "\n"


def analysis(vectors, stop, title):
    """Transient to stop at steps of STEP at most, with vectors written to
    title.txt."""
    vectors = " ".join(vectors)
    return ["* analysis",
            f".save {vectors}",
            f".tran {STEP:.0e} {stop:.4e} 0 {STEP:.0e}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            f"wrdata {title}.txt {vectors}",
            ".endc",
            ".end"]


def latch_nodes(flat):
    """Latch node behind the isolation device of each bitline."""
    column = nodes.Column("xcol", flat)
    return {"bl": column.sense("st"), "blb": column.sense("sc")}


def sense_columns(flat):
    latch = latch_nodes(flat)
    return ["v(sae)", "v(dout)", "v(bl)", "v(blb)", f"v({latch['bl']})", f"v({latch['blb']})"]


def tracking_columns(flat):
    latch = latch_nodes(flat)
    return ["v(bl)", "v(blb)", f"v({latch['bl']})", f"v({latch['blb']})"]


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


def preset_split(table, data, flat, target=DV_SENSE):
    """Split of the bitlines and of the latch nodes as sae starts to rise,
    counted positive toward the data. Each must be the preset split within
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
        if abs(split - target) > SPLIT_TOLERANCE:
            raise SimulationError(f"the {name} split is {split * 1e3:.1f} mV as sae rises, "
                                  f"not {target * 1e3:g} mV")
        found[name] = split
    return found


def tracked_split(table, data, flat):
    """Split of the latch nodes, counted toward the data, at the moment
    the bitline split first reaches dV_sense in the tracking run. The latch
    lags the falling bitline, so anything outside (0, dV_sense] within
    SPLIT_TOLERANCE means a wrong net or a wrong data."""
    line, other = discharged_bitline(data)
    latch = latch_nodes(flat)
    time = table["time"]
    bitline = table[f"v({other})"] - table[f"v({line})"]
    moment = waveform.first_crossing(time, bitline, DV_SENSE, "rise")
    if moment is None:
        raise SimulationError(f"the bitline split never reaches {DV_SENSE * 1e3:g} mV "
                              "in the tracking run")
    split = (waveform.value_at(time, table[f"v({latch[other]})"], moment)
             - waveform.value_at(time, table[f"v({latch[line]})"], moment))
    if not 0 < split <= DV_SENSE + SPLIT_TOLERANCE:
        raise SimulationError(f"the latch split is {split * 1e3:.1f} mV as the bitline "
                              f"split reaches {DV_SENSE * 1e3:g} mV")
    return split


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


def transistor_intervals(split_table, read_table, row, data, vdd):
    """The split interval (wordline at 50 % to the 100 mV split) of the
    access bench's split run, which fires sae late so that its edge leaves
    the split alone, and the sense interval (sae at 50 % to dout at 50 %)
    of its timed read. These are the intervals of the model's split and
    sense terms."""
    wordline = access.wordline_time(split_table, row, vdd)
    split = access.split_time(split_table, row, vdd)
    if split is None:
        raise SimulationError("the read never splits the bitlines by "
                              f"{DV_SENSE * 1e3:g} mV")
    if not wordline < split:
        raise SimulationError("the split comes before the wordline")

    start = access.wordline_time(read_table, row, vdd)
    result = access.access_time(read_table, row, data, vdd)
    if result >= access.WINDOW:
        raise SimulationError(f"the read of {data} gives no valid dout")
    sense = access.sense_time(read_table, vdd)
    dout = start + result
    if not start < sense < dout:
        raise SimulationError("the wordline, sae and dout are out of order")
    return split - wordline, dout - sense
