# ----------------------------------------------------------------------------
# qcrit.py    critical-charge search on one column cell
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import re

from acacia import nodes, session, strike
from acacia.ngspice import SimulationError

ROWS = 16

# Every row sees the same lumped loads in the schematic column, and row 0 is
# the far end of the bitlines from the periphery once the column is drawn.
STRUCK_ROW = 0

SETTLE      = 1e-9             # s, .ic release to strike
WINDOWS     = (4e-9, 16e-9)    # s, strike to end, the long one after an undecided end
STEP        = 100e-12          # s, largest step outside the strike
STRIKE_STEP = 1e-12            # s, largest step during the strike
STRIKE_SPAN = 60e-12           # s, rise and four fall time constants
CHARGE_MAX  = 100.0            # fC
RESOLUTION  = 0.1              # fC
GROWTH      = 1.5              # step of the bracket around the first estimate
BAND        = 0.1              # fraction of vdd either side of vdd/2 that decides nothing
CMIM        = 1.5              # fF/um2, cap_cmim at typical
COLUMN      = "xcol"
MEASURES    = ("q_before", "qb_before", "q_end", "qb_end")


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

@dataclasses.dataclass(frozen=True)
class Supplies:
    """Levels of the column's two domains. A sleeping column has its
    periphery off and its bitlines at 0 V, where the access devices' leakage
    pulls on every high node."""
    cells: float
    periphery: float
    bitlines_low: bool = False


def standby(vdd):
    return Supplies(vdd, vdd)


def sleeping(level):
    if not level > 0:
        raise ValueError(f"retention level {level} V must be positive")
    return Supplies(level, 0.0, bitlines_low=True)


def standby_lines(vdd):
    """Column in standby with its wordline drivers, pin buffers and output
    load."""
    return column_lines(standby(vdd))


def column_lines(supplies):
    """Column with its wordline drivers, pin buffers and output load, all
    pins low. The drivers, buffers and output load sit on the periphery's
    supply."""
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = ["* supplies",
             f"Vvdd vdd 0 {supplies.periphery:g}",
             f"Vvdda vdda 0 {supplies.cells:g}",
             "Vvss vss 0 0",
             "Vlow low 0 0",
             "",
             "* pins held in standby",
             "XBPRE pre_n low vdd vss sg13g2_buf_1",
             "XBWE  we    low vdd vss sg13g2_buf_1",
             "XBSAE sae   low vdd vss sg13g2_buf_1",
             "XBDIN din   low vdd vss sg13g2_buf_1",
             "XBWL  wlin  low vdd vss sg13g2_buf_1"]
    lines += [f"XWLD{row} wlin wl{row} vdd vss wordline_driver" for row in range(ROWS)]
    lines += ["",
              "* column and output load",
              f"XCOL {wordlines} pre_n we sae din dout bl blb vdda vdd vss column",
              "XFF ffq ffqn vss dout vdd vdd vss sg13g2_dfrbp_1",
              ""]
    if supplies.bitlines_low:
        lines += ["* bitlines at the end of a long hold", ".ic v(bl)=0 v(blb)=0", ""]
    return lines


def circuit_lines(bench, site, netlist_copy, charge_fc, flat=False, supplies=None, title=None):
    """Column with the struck cell of site and the stored pattern, up to the
    analysis."""
    supplies = supplies or standby(bench.vdd)
    level = supplies.cells
    peak = strike.peak_for_charge(charge_fc * 1e-15)
    column = nodes.Column(COLUMN, flat)

    def cell_node(row, node):
        return f"v({column.cell(row, node)})"

    title = title or f"qcrit {site.name} strike of {charge_fc:.4f} fC at {bench.corner}"
    lines = [title,
             f'.include "{pathlib.Path(bench.header).resolve()}"',
             f'.include "{pathlib.Path(netlist_copy).resolve()}"',
             f".param {strike.PEAK_PARAM}={strike.peak_text(peak)}",
             f".param {strike.DELAY_PARAM}={SETTLE:g}",
             ""]
    lines += column_lines(supplies)
    lines += ["* stored pattern"]
    for row, q_high in enumerate(stored_pattern(site)):
        q, qb = (level, 0.0) if q_high else (0.0, level)
        lines.append(f".ic {cell_node(row, 'q')}={q:g} {cell_node(row, 'qb')}={qb:g}")

    # .tran has one largest step for the whole run, so the corners of a
    # dummy PWL source hold the step to STRIKE_STEP during the strike alone
    corners = round(STRIKE_SPAN / STRIKE_STEP)
    times = [SETTLE + index * STRIKE_STEP for index in range(corners + 1)]
    lines += ["", "* step guide", "Vguide guide 0 pwl(0 0"]
    for first in range(0, len(times), 10):
        lines.append("+ " + " ".join(f"{time:.6e} 0" for time in times[first:first + 10]))
    lines += ["+ )", "Rguide guide 0 1meg", "",
              f".save {cell_node(STRUCK_ROW, 'q')} {cell_node(STRUCK_ROW, 'qb')}"]
    return lines


def analysis_lines(window, flat=False, command=False):
    """Transient and decision measures of one window, as deck lines or as
    session commands. The run goes one step past the decision time so that
    the final measures lie inside it."""
    column = nodes.Column(COLUMN, flat)
    q = f"v({column.cell(STRUCK_ROW, 'q')})"
    qb = f"v({column.cell(STRUCK_ROW, 'qb')})"
    stop = SETTLE + window
    dot = "" if command else "."
    return [f"{dot}tran {STEP:g} {stop + STEP:g}",
            f"{dot}meas tran q_before  find {q}  at={SETTLE - 10e-12:g}",
            f"{dot}meas tran qb_before find {qb} at={SETTLE - 10e-12:g}",
            f"{dot}meas tran q_end     find {q}  at={stop:g}",
            f"{dot}meas tran qb_end    find {qb} at={stop:g}"]


def deck(bench, site, netlist_copy, charge_fc, window, flat=False, supplies=None):
    """Standby column with the struck cell of site, one charge, one window."""
    lines = circuit_lines(bench, site, netlist_copy, charge_fc, flat, supplies)
    lines += ["", "* strike and decision", *analysis_lines(window, flat), ".end"]
    return "\n".join(lines) + "\n"


class StrikeSession:
    """One ngspice session on the struck copy of one site. The netlist is
    expanded once, and each strike sets the source's peak by alter and runs
    the transient again from the .ic state."""

    def __init__(self, bench, site, folder, netlist_copy, flat=False, supplies=None):
        supplies = supplies or standby(bench.vdd)
        self.level = supplies.cells
        self.flat = flat
        self.device = strike.source_device(COLUMN, flat, STRUCK_ROW)
        title = f"qcrit {site.name} strike session at {bench.corner}"
        lines = circuit_lines(bench, site, netlist_copy, CHARGE_MAX, flat, supplies, title)
        text = "\n".join([*lines, ".end"]) + "\n"
        self.session = session.Session(text, folder, f"session_{site.name}")

    def strike(self, charge_fc, window):
        """End state of one strike of charge_fc over one window."""
        peak = strike.peak_for_charge(charge_fc * 1e-15)
        commands = [strike.alter_command(self.device, peak, SETTLE),
                    *analysis_lines(window, self.flat, command=True),
                    "destroy all"]
        return self.session.command(commands, MEASURES)

    def close(self):
        self.session.close()

    def kill(self):
        self.session.kill()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False


# ============================================================================
# Search
# ============================================================================

def bracket(flips, estimate, upper=CHARGE_MAX, resolution=RESOLUTION, growth=GROWTH,
            known=None):
    """Least charge in (0, upper] found to flip, to within resolution. The
    charge steps by growth from the first estimate until the outcome turns,
    and the bracket found is then bisected. known holds outcomes already
    run, by charge. upper is returned when it does not flip, and the lowest
    charge tried when every charge flips."""
    if not estimate > 0 or not growth > 1:
        raise ValueError(f"estimate {estimate} and growth {growth} must be positive, growth above 1")
    outcomes = dict(known or {})

    def test(charge):
        if charge not in outcomes:
            outcomes[charge] = flips(charge)
        return outcomes[charge]

    low = max([0.0] + [charge for charge, flip in outcomes.items() if not flip])
    flipping = [charge for charge, flip in outcomes.items() if flip]
    high = min(flipping) if flipping else None

    charge = min(estimate, upper)
    if test(charge):
        high = charge
        while high - low > resolution:
            charge = max(high / growth, low)
            if charge <= resolution or charge == low:
                break
            if not test(charge):
                low = charge
                break
            high = charge
    else:
        low = charge
        while high is None:
            if low >= upper:
                return upper
            charge = min(low * growth, upper)
            if test(charge):
                high = charge
            else:
                low = charge

    while high - low > resolution:
        middle = (low + high) / 2
        if test(middle):
            high = middle
        else:
            low = middle
    return high


def storage_capacitance(text, row=STRUCK_ROW):
    """cap_cmim on the heavy node of one row in F, from the cell subcircuit
    of the schematic or from the flat column."""
    lines = nodes.logical_lines(text)
    if nodes.is_flat(text):
        span = nodes.subckt_span(lines, nodes.COLUMN)
        node = nodes.Column("", flat=True).local(nodes.cell_instance(row), "qb")
    else:
        span = nodes.subckt_span(lines, nodes.BITCELL)
        node = "qb"
    area = 0.0
    for line in lines[span[0] + 1:span[1]]:
        fields = line.split()
        words = [field.lower() for field in fields if "=" not in field]
        if "cap_cmim" not in words or node not in words[1:words.index("cap_cmim")]:
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        try:
            area += _micron(sizes["w"]) * _micron(sizes["l"])
        except (KeyError, ValueError):
            raise SimulationError(f"cap_cmim line without a readable w and l: {line}") from None
    if area == 0.0:
        raise SimulationError(f"no cap_cmim on {node}")
    return CMIM * area * 1e-15


def _micron(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u?)", text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def first_estimate(capacitance, vdd):
    """C2 min(VM, vdd - VM) in fC with VM at vdd/2, the charge that takes
    the heavy node to the switching point if the light node follows it."""
    switching = vdd / 2
    return capacitance * min(switching, vdd - switching) * 1e15


def strike_flips(runner, site, charge_fc, log=None, stop=None):
    """Run one strike and tell whether the cell flipped. An undecided end is
    run once more over the long window before it raises. runner is a
    StrikeSession or anything with its strike method and level."""
    level = runner.level
    for attempt, window in enumerate(WINDOWS):
        if stop is not None and stop.is_set():
            raise SimulationError(f"site {site.name} stopped after a failure elsewhere")
        values = runner.strike(charge_fc, window)
        where = f"{site.name} at {charge_fc:.4f} fC" + ("" if attempt == 0 else ", long window")
        try:
            before = read_state(values["q_before"], values["qb_before"], level)
        except Undecided as error:
            raise SimulationError(f"{where}: before the strike, {error}") from None
        if before != site.q_high:
            raise SimulationError(f"{where}: the cell lost its stored state before the strike")
        try:
            result = flipped(values["q_end"], values["qb_end"], level, site.q_high)
        except Undecided as error:
            if log:
                log(f"qcrit {site.name}: {charge_fc:.4f} fC undecided at the end, {error}")
            last_error = error
            continue
        if log:
            log(f"qcrit {site.name}: {charge_fc:.4f} fC " + ("flips" if result else "holds"))
        return result
    raise Undecided(f"{charge_fc:.4f} fC at site {site.name}: {last_error}")


def search_site(bench, site, folder, log=None, stop=None, estimate=None, supplies=None):
    """Critical charge of site in fC. A light-node site is struck at the
    upper charge first, since it often holds there and needs no search.
    estimate, in fC, replaces the one from the cap_cmim for a cell without it.
    supplies default to standby at the bench's vdd."""
    supplies = supplies or standby(bench.vdd)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(bench.netlist).read_text()
    flat = nodes.is_flat(text)
    if estimate is None:
        estimate = first_estimate(storage_capacitance(text), supplies.cells)
    netlist_copy = strike.write_struck_netlist(bench.netlist, folder, site, row=STRUCK_ROW)
    runs = []

    with StrikeSession(bench, site, folder, netlist_copy, flat, supplies) as runner:
        def flips(charge_fc):
            runs.append(charge_fc)
            return strike_flips(runner, site, charge_fc, log=log, stop=stop)

        known = {}
        if site.node == "q":
            known[CHARGE_MAX] = flips(CHARGE_MAX)
            if not known[CHARGE_MAX]:
                if log:
                    log(f"qcrit {site.name}: holds at {CHARGE_MAX:g} fC after 1 strike")
                return CHARGE_MAX
        result = bracket(flips, estimate, known=known)
    if log:
        log(f"qcrit {site.name}: {result:.2f} fC after {len(runs)} strikes "
            f"from a first estimate of {estimate:.2f} fC")
    return result
