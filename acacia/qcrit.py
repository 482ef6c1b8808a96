# ----------------------------------------------------------------------------
# qcrit.py    critical-charge search on one column cell
# ----------------------------------------------------------------------------

import math
import pathlib

from acacia import ngspice, strike
from acacia.ngspice import SimulationError

ROWS = 16

# Every row sees the same lumped loads in the schematic column, and row 0 is
# the far end of the bitlines from the periphery once the column is drawn.
STRUCK_ROW = 0

SETTLE      = 1e-9             # s, .ic release to strike
WINDOWS     = (4e-9, 16e-9)    # s, strike to end, the long one after an undecided end
STEP        = 10e-12           # s, largest step outside the strike
STRIKE_STEP = 1e-12            # s, largest step during the strike
STRIKE_SPAN = 200e-12          # s, about 13 fall time constants
CHARGE_MAX  = 100.0            # fC
RESOLUTION  = 0.1              # fC
BAND        = 0.1              # fraction of vdd either side of vdd/2 that decides nothing


class Undecided(SimulationError):
    pass


# ============================================================================
# Cell states
# ============================================================================

def stored_pattern(site):
    """q high or low for every row, the struck row in the site's state."""
    pattern = [row % 2 == 1 for row in range(ROWS)]
    pattern[STRUCK_ROW] = site.q_high
    return pattern


def read_state(q, qb, vdd):
    """True for q high, False for q low; raises when the cell holds neither."""
    half = vdd / 2
    band = BAND * vdd
    if abs(q - half) < band or abs(qb - half) < band:
        raise Undecided(f"q at {q:.3f} V and qb at {qb:.3f} V are too near vdd/2 ({half:.3f} V)")
    if (q > half) == (qb > half):
        raise Undecided(f"q at {q:.3f} V and qb at {qb:.3f} V are on the same side of vdd/2")
    return q > half


def flipped(q, qb, vdd, q_high):
    """Whether the cell left its stored state q_high."""
    return read_state(q, qb, vdd) != q_high


# ============================================================================
# Deck
# ============================================================================

def cell_node(row, node):
    return f"v(xcol.xc{row}.{node})"


def deck(bench, site, netlist_copy, charge_fc, window):
    """Standby column with the struck cell of site, one charge, one window."""
    vdd = bench.vdd
    stop = SETTLE + window
    peak = strike.peak_for_charge(charge_fc * 1e-15)
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))

    lines = [f"qcrit {site.name} strike of {charge_fc:.4f} fC at {bench.corner}",
             f'.include "{pathlib.Path(bench.header).resolve()}"',
             f'.include "{pathlib.Path(netlist_copy).resolve()}"',
             f".param {strike.PEAK_PARAM}={peak:.6e}",
             f".param {strike.DELAY_PARAM}={SETTLE:g}",
             "",
             "* supplies",
             f"Vvdd vdd 0 {vdd:g}",
             "Vvss vss 0 0",
             "Vlow low 0 0",
             "",
             "* pins held in standby",
             "XBPRE pre_n low vdd vss sg13g2_buf_1",
             "XBWE  we    low vdd vss sg13g2_buf_1",
             "XBSAE sae   low vdd vss sg13g2_buf_1",
             "XBDIN din   low vdd vss sg13g2_buf_1"]
    for row in range(ROWS):
        lines.append(f"XBWL{row} wlin{row} low vdd vss sg13g2_buf_1")
        lines.append(f"XWLD{row} wlin{row} wl{row} vdd vss wordline_driver")

    lines += ["",
              "* column, wire loads and output load",
              f"XCOL {wordlines} pre_n we sae din dout bl blb vdd vss column",
              f"XWIRE {wordlines} bl blb vss column_wires",
              "XFF ffq ffqn vss dout vdd vdd vss sg13g2_dfrbp_1",
              "",
              "* stored pattern"]
    for row, q_high in enumerate(stored_pattern(site)):
        q, qb = (vdd, 0.0) if q_high else (0.0, vdd)
        lines.append(f".ic {cell_node(row, 'q')}={q:g} {cell_node(row, 'qb')}={qb:g}")

    struck_q = cell_node(STRUCK_ROW, "q")
    struck_qb = cell_node(STRUCK_ROW, "qb")
    # .tran has one largest step for the whole run, so the corners of a
    # dummy PWL source hold the step to STRIKE_STEP during the strike alone
    corners = round(STRIKE_SPAN / STRIKE_STEP)
    times = [SETTLE + index * STRIKE_STEP for index in range(corners + 1)]
    lines += ["", "* step guide", "Vguide guide 0 pwl(0 0"]
    for first in range(0, len(times), 10):
        lines.append("+ " + " ".join(f"{time:.6e} 0" for time in times[first:first + 10]))
    lines += ["+ )", "Rguide guide 0 1meg",
              "",
              "* strike and decision",
              f".save {struck_q} {struck_qb}",
              f".tran {STEP:g} {stop:g} 0 {STEP:g}",
              f".meas tran q_before  find {struck_q}  at={SETTLE - 10e-12:g}",
              f".meas tran qb_before find {struck_qb} at={SETTLE - 10e-12:g}",
              f".meas tran q_end     find {struck_q}  at={stop:g}",
              f".meas tran qb_end    find {struck_qb} at={stop:g}",
              ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Search
# ============================================================================

def bisect(flips, upper=CHARGE_MAX, resolution=RESOLUTION):
    """Least charge in (0, upper] found to flip, to within resolution. upper
    itself is returned when it does not flip, and the lowest charge tried
    when every charge flips."""
    if not flips(upper):
        return upper
    low, high = 0.0, upper
    for _ in range(math.ceil(math.log2(upper / resolution))):
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def strike_flips(bench, site, folder, netlist_copy, charge_fc, index, log=None, stop=None):
    """Run one strike and tell whether the cell flipped. An undecided end is
    run once more over the long window before it raises."""
    for attempt, window in enumerate(WINDOWS):
        if stop is not None and stop.is_set():
            raise SimulationError(f"site {site.name} stopped after a failure elsewhere")
        name = f"strike_{index:02d}" + ("" if attempt == 0 else f"_long{attempt}")
        values = ngspice.run(deck(bench, site, netlist_copy, charge_fc, window),
                             folder, name)
        try:
            before = read_state(values["q_before"], values["qb_before"], bench.vdd)
        except Undecided as error:
            raise SimulationError(f"{folder / name}: before the strike, {error}") from None
        if before != site.q_high:
            raise SimulationError(f"{folder / name}: the cell lost its stored state "
                                  "before the strike")
        try:
            result = flipped(values["q_end"], values["qb_end"], bench.vdd, site.q_high)
        except Undecided as error:
            if log:
                log(f"qcrit {site.name}: {charge_fc:.4f} fC undecided at the end, {error}")
            last_error = error
            continue
        if log:
            log(f"qcrit {site.name}: {charge_fc:.4f} fC " + ("flips" if result else "holds"))
        return result
    raise Undecided(f"{folder}: {charge_fc:.4f} fC at site {site.name}: {last_error}")


def search_site(bench, site, folder, log=None, stop=None):
    """Critical charge of site in fC."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_copy = strike.write_struck_netlist(bench.netlist, folder, site,
                                               instance=f"XC{STRUCK_ROW}")
    runs = []

    def flips(charge_fc):
        runs.append(charge_fc)
        return strike_flips(bench, site, folder, netlist_copy, charge_fc,
                            len(runs) - 1, log=log, stop=stop)

    return bisect(flips)
