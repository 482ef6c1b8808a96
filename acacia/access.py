# ----------------------------------------------------------------------------
# access.py    column read access time, decks and analysis
# ----------------------------------------------------------------------------

from acacia import nodes, waveform
from acacia.ngspice import SimulationError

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

SAVED = ["bl", "blb", "sae", "dout"]


def case_name(row, data):
    return f"row{row}_q{data}"


# ============================================================================
# Decks
# ============================================================================

def step_source(name, node, centre, vdd):
    """Source that steps from 0 to vdd at centre with a 100 ps edge."""
    return (f"{name} {node} 0 pwl(0 0 {centre - EDGE / 2:.4e} 0 "
            f"{centre + EDGE / 2:.4e} {vdd:g})")


def deck(preamble, vdd, row, data, sense_at, title, flat=False):
    """Read of one cell of the column. sense_at is the centre of the sae
    source edge."""
    column = nodes.Column("xcol", flat)
    if not 0 <= row < ROWS or data not in (0, 1):
        raise ValueError(f"no cell row {row} holding {data}")
    wordlines = " ".join(f"wl{index}" for index in range(ROWS))
    out = [f"acacia_latch access: {title}", preamble]

    out += ["* supplies and sources",
            f"Vvdd vdd 0 {vdd:g}",
            f"Vvdda vdda 0 {vdd:g}",
            "Vvss vss 0 0",
            "Vlow low 0 0",
            step_source("Vpre", "pre_s", PRECHARGE_OFF, vdd),
            step_source("Vwl", "wl_s", WORDLINE_ON, vdd),
            step_source("Vsae", "sae_s", sense_at, vdd),
            ""]

    out += ["* pin buffers",
            "XBpre pre_n pre_s vdd vss sg13g2_buf_1",
            "XBsae sae   sae_s vdd vss sg13g2_buf_1",
            "XBwe  we    low   vdd vss sg13g2_buf_1",
            "XBdin din   low   vdd vss sg13g2_buf_1",
            ""]

    out.append("* wordlines, the selected one rising and every other held low")
    for index in range(ROWS):
        source = "wl_s" if index == row else "low"
        out.append(f"XBwl{index} wlin{index} {source} vdd vss sg13g2_buf_1")
        out.append(f"XWD{index} wlin{index} wl{index} vdd vss wordline_driver")
    out.append("")

    out += ["* column and output load",
            f"Xcol {wordlines} pre_n we sae din dout bl blb vdda vdd vss column",
            "XFF ffq ffqn vss dout vdd vdd vss sg13g2_dfrbp_1",
            ""]

    # Every other cell holds the opposite value, so its leakage works
    # against the split.
    out.append("* cells")
    for index in range(ROWS):
        value = data if index == row else 1 - data
        q, qb = (vdd, 0) if value else (0, vdd)
        out.append(f".ic v({column.cell(index, 'q')})={q:g} v({column.cell(index, 'qb')})={qb:g}")
    out.append("")

    # dout is preset to the opposite of the data by .ic on the output latch
    # (lat, lat_n) and the output stage (dout_n, dout), because the latch
    # holds whatever it last read while sae is low.
    lat = vdd if not data else 0
    out += ["* dout preset",
            f".ic v({column.sense('lat')})={lat:g} v({column.sense('lat_n')})={vdd - lat:g}",
            f".ic v({column.sense('dout_n')})={vdd - lat:g} v(dout)={lat:g}",
            ""]

    vectors = " ".join(columns(row))
    out += ["* analysis",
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
    return "\n".join(out)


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


def buffer_delay(table, sense_at, vdd):
    """sae buffer delay, from its source centre to sae at 50 %."""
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
