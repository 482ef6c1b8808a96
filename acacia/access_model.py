# ----------------------------------------------------------------------------
# access_model.py    access time from bitline, cell and sense terms
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np

from acacia import access, ngspice, nodes, qcrit, waveform
from acacia.ngspice import SimulationError

ROWS            = access.ROWS
DV_SENSE        = access.SPLIT   # V, split at which sae fires
SPLIT_TOLERANCE = 10e-3          # V, preset split against dV_sense as sae rises
FREQUENCY       = 100e6          # Hz, small-signal run of the bitline
SENSE_AT        = 0.3e-9         # s, centre of the sae source edge
SENSE_SPAN      = 3e-9           # s, sae edge to end of the sense run
STEP            = 5e-12          # s, largest step of the transient runs
TRACK_SPAN      = 1e-9           # s, release to the end of the tracking run
CELL_SETTLE     = 0.5e-9         # s, .ic release to the wordline ramp
CELL_RAMP       = 4e-9           # s, wordline ramp from 0 to vdd in the cell run
CELL_HOLD       = 1e-9           # s, wordline at vdd to the read-current measure
WORDLINE_AT     = 0.5e-9         # s, centre of the wl_en source edge
WORDLINE_SPAN   = 2.5e-9         # s, wl_en edge to end of the wordline run
SETTLED         = 0.9            # least cell current, as a part of I_read, at
                                 # the end of the wordline run


# ============================================================================
# Model
# ============================================================================

def access_time(t_split, t_sense, t_track, t_iso):
    """Bitline split as the wordline rises, then the sense amplifier from a
    held split with the macro's sae edge, then its extra delay from the
    smaller split that the latch has tracked through the isolation devices,
    then the isolation gate on the dout pin's load."""
    for name, value in (("t_split", t_split), ("t_sense", t_sense), ("t_iso", t_iso)):
        if not value > 0:
            raise SimulationError(f"{name} of {value} is not positive")
    if not math.isfinite(t_track) or not t_sense + t_track > 0:
        raise SimulationError(f"t_track of {t_track} leaves no sense delay")
    t_access = t_split + t_sense + t_track + t_iso
    return t_access


def bitline_split(C_bl, dV_sense, I_read, time, wordline, curve_volts, curve_share, vdd):
    """Time from the wordline at 50 % to the moment the read cell has taken
    C_bl x dV_sense from its bitline. The cell's current follows its
    wordline: I_read x g(V_wl(t)), with g the cell's current at each
    wordline level as a part of I_read. The split comes when

        integral of I_read x g(V_wl(t)) dt = C_bl x dV_sense

    so for a wordline that steps at its 50 % point it is C_bl x dV_sense /
    I_read. Past the end of the wordline run the current stays at its last
    value, which must be SETTLED of I_read at least."""
    for name, value in (("C_bl", C_bl), ("dV_sense", dV_sense), ("I_read", I_read)):
        if not value > 0:
            raise SimulationError(f"{name} of {value} is not positive")
    time = np.asarray(time, dtype=float)
    wordline = np.asarray(wordline, dtype=float)
    start = waveform.first_crossing(time, wordline, vdd / 2, "rise")
    if start is None:
        raise SimulationError("the wordline never reaches 50 %")
    share = np.interp(wordline, curve_volts, curve_share)
    taken = np.concatenate(([0.0], np.cumsum(np.diff(time) * (share[1:] + share[:-1]) / 2)))
    needed = C_bl * dV_sense / I_read
    if taken[-1] >= needed:
        index = int(np.argmax(taken >= needed))
        if index == 0:
            raise SimulationError("the bitline splits before the wordline run starts")
        moment = np.interp(needed, taken[index - 1:index + 1], time[index - 1:index + 1])
    else:
        if not share[-1] >= SETTLED:
            raise SimulationError(f"the cell current ends the wordline run at "
                                  f"{share[-1]:.2f} of I_read")
        moment = time[-1] + (needed - taken[-1]) / share[-1]
    return moment - start


def cell_curve(table, row, data, vdd, flat):
    """(wordline volts, current as a part of I_read) over the wordline
    ramp of the cell run, and I_read in A at the wordline's full level
    after the ramp, once the cell has kept its data."""
    discharged_bitline(data)
    column = nodes.Column("xcol", flat)
    time = table["time"]
    end = time[-1]
    try:
        held = qcrit.read_state(
            waveform.value_at(time, table[f"v({column.cell(row, 'q')})"], end),
            waveform.value_at(time, table[f"v({column.cell(row, 'qb')})"], end), vdd)
    except qcrit.Undecided as error:
        raise SimulationError(f"the read cell holds no state, {error}") from None
    if held != bool(data):
        raise SimulationError("the read cell lost its data")
    current = -table["i(vline)"]
    i_read = waveform.value_at(time, current, end)
    if not i_read > 0:
        raise SimulationError(f"read current of {i_read} A")
    ramp = (time >= CELL_SETTLE) & (time <= CELL_SETTLE + CELL_RAMP)
    volts = table[f"v(wl{row})"][ramp]
    if volts.size < 2 or not np.all(np.diff(volts) > 0):
        raise SimulationError("the wordline does not rise through the cell run's ramp")
    if abs(volts[0]) > 0.01 * vdd or abs(volts[-1] - vdd) > 0.01 * vdd:
        raise SimulationError("the cell run's ramp does not run from 0 to vdd")
    return volts, current[ramp] / i_read, i_read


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

def macro_lines(vdd, row, data, flat, loads, wires, wl_en, pre_n, sae, keyword,
                sources=()):
    """Column 0 in the macro's periphery (access.periphery), with the
    supplies and the stored pattern of the access bench. wl_en, pre_n and
    sae are the nodes that feed those pin buffers, sources the lines of any
    source on them, and keyword (.ic or .nodeset) sets the pattern."""
    discharged_bitline(data)
    column = nodes.Column("xcol", flat)
    lines = access.supplies(vdd) + list(sources)
    lines += access.periphery(row, loads, wires, wl_en, pre_n, sae)
    lines += access.cell_lines(column, row, data, vdd, keyword)
    return lines


def bitline_deck(preamble, vdd, row, data, flat, title, loads, wires):
    """Small-signal current into the discharged bitline, read-ready: both
    bitlines at vdd, precharge off, every wordline low. The device
    capacitance of the MOS models is inside the current."""
    line, other = discharged_bitline(data)
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += macro_lines(vdd, row, data, flat, loads, wires, "low", "high", "low", ".nodeset")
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


def cell_columns(row, flat):
    column = nodes.Column("xcol", flat)
    return [f"v(wl{row})", "i(vline)", f"v({column.cell(row, 'q')})",
            f"v({column.cell(row, 'qb')})"]


def read_current_deck(preamble, vdd, row, data, flat, title):
    """The read cell's current against its wordline level: column 0 alone
    with ideal sources on its ports, both bitlines held at vdd, precharge
    off and sae low. The cells start from the stored pattern by .ic with
    every wordline low; the read row's wordline then ramps slowly from 0 to
    vdd and stays there, so the current out of the discharged bitline's
    source follows the wordline level and ends at the read current."""
    line, other = discharged_bitline(data)
    column = nodes.Column("xcol", flat)
    ramp_end = CELL_SETTLE + CELL_RAMP
    stop = ramp_end + CELL_HOLD
    wordlines = " ".join(f"wl{index}" for index in range(ROWS))
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += access.supplies(vdd)
    out += ["* column 0 with ideal sources on its ports",
            f"Vwl wl{row} 0 pwl(0 0 {CELL_SETTLE:.4e} 0 {ramp_end:.4e} {vdd:g})"]
    for index in range(ROWS):
        if index != row:
            out.append(f"Vwl{index} wl{index} 0 0")
    out += [f"Vpre pre_n 0 {vdd:g}",
            "Vwe we 0 0",
            "Vsae sae 0 0",
            "Vdin din 0 0",
            f"Vline  {line}  0 {vdd:g}",
            f"Vother {other} 0 {vdd:g}",
            f"Xcol {wordlines} pre_n we sae din sense bl blb vdda vdd vss column",
            ""]
    out += access.cell_lines(column, row, data, vdd)
    out += analysis(cell_columns(row, flat), stop, title)
    return "\n".join(out) + "\n"


def wordline_deck(preamble, vdd, row, data, flat, title, loads, wires):
    """The read row's wordline in the macro's periphery: wl_en rises
    through its pin buffer, the decoder and the row's wordline driver, which
    carries this column and the other 15 columns' load. Precharge is off
    and sae low, with the bitlines at vdd by .ic."""
    source = access.step_source("Vwl", "wl_s", WORDLINE_AT, vdd)
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += macro_lines(vdd, row, data, flat, loads, wires, "wl_s", "high", "low", ".ic",
                       [source, ""])
    out += ["* precharged bitlines",
            f".ic v(bl)={vdd:g} v(blb)={vdd:g}",
            ""]
    out += analysis([f"v(wl{row})"], WORDLINE_AT + WORDLINE_SPAN, title)
    return "\n".join(out) + "\n"


def sense_deck(preamble, vdd, row, data, flat, title, loads, wires, split=DV_SENSE):
    """Sense amplifier of column 0 in the macro's periphery with every
    wordline low and the split held on the bitlines. The discharged
    bitline and the latch node behind its isolation device start split
    below vdd by .ic, the other pair at vdd, and dout is preset to the
    opposite value. sae then rises through its pin buffer and the control
    driver carrying the other 15 columns, and the column's output passes
    its isolation gate onto the dout pin's load."""
    if not 0 < split <= vdd:
        raise ValueError(f"no sense run from a split of {split} V")
    line, other = discharged_bitline(data)
    column = nodes.Column("xcol", flat)
    stop = SENSE_AT + SENSE_SPAN
    source = access.step_source("Vsae", "sae_s", SENSE_AT, vdd)
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += macro_lines(vdd, row, data, flat, loads, wires, "low", "high", "sae_s", ".ic",
                       [source, ""])

    low = vdd - split
    latch = latch_nodes(flat)
    out += ["* bitline split",
            f".ic v({line})={low:.6g} v({latch[line]})={low:.6g}",
            f".ic v({other})={vdd:g} v({latch[other]})={vdd:g}",
            ""]
    out += access.output_preset(column, data, vdd)
    out += analysis(sense_columns(flat), stop, title)
    return "\n".join(out) + "\n"


def tracking_deck(preamble, vdd, row, data, flat, title, loads, wires):
    """The read cell pulling its bitline through the open wordline, from
    both bitlines and latch nodes at vdd by .ic, with sae held low so that
    the latch nodes follow the bitlines through the isolation devices."""
    column = nodes.Column("xcol", flat)
    latch = latch_nodes(flat)
    out = [f"acacia_latch model: {title}", preamble.rstrip("\n"), ""]
    out += macro_lines(vdd, row, data, flat, loads, wires, "high", "high", "low", ".ic")
    out += ["* precharged bitlines",
            f".ic v(bl)={vdd:g} v({latch['bl']})={vdd:g}",
            f".ic v(blb)={vdd:g} v({latch['blb']})={vdd:g}",
            ""]
    out += access.output_preset(column, data, vdd)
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
    return ["v(sae)", "v(sense)", "v(dout)", "v(bl)", "v(blb)", f"v({latch['bl']})",
            f"v({latch['blb']})"]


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


def output_edge(table, node, data, vdd, after):
    """Last moment after after that node passes 50 % toward the data,
    which it must hold at the end of the run; None otherwise."""
    time = table["time"]
    values = table[f"v({node})"]
    final = waveform.value_at(time, values, time[-1])
    right = final > vdd / 2 if data else final < vdd / 2
    edge = "rise" if data else "fall"
    moment = waveform.last_crossing(time, values, vdd / 2, edge, after=after)
    return moment if right else None


def sense_delay(table, data, vdd):
    """From the column's sae at 50 % to the column's output passing 50 %
    toward the data. A wrong or missing output fails, since the model then
    has no sense term."""
    start = access.sense_time(table, vdd)
    moment = output_edge(table, "sense", data, vdd, start)
    if moment is None:
        raise SimulationError(f"the sense amplifier does not read {data} from a "
                              f"{DV_SENSE * 1e3:g} mV split")
    return moment - start


def isolation_delay(table, data, vdd):
    """From the column's output at 50 % to the dout pin at 50 %, both
    toward the data, through the isolation gate on the pin's load."""
    start = access.sense_time(table, vdd)
    column = output_edge(table, "sense", data, vdd, start)
    if column is None:
        raise SimulationError(f"the column's output does not read {data}")
    pin = output_edge(table, "dout", data, vdd, start)
    if pin is None:
        raise SimulationError(f"the dout pin does not read {data}")
    if not pin > column:
        raise SimulationError("the dout pin passes 50 % before the column's output")
    return pin - column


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
