# ----------------------------------------------------------------------------
# predictor.py    separatrix predictor of the asymmetric cell
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np

from acacia import ngspice, nodes, qcrit, strike, waveform
from acacia.ngspice import SimulationError

ROWS       = 16
STRUCK_ROW = qcrit.STRUCK_ROW

SWEEP_STEP = 1e-3             # V, DC sweep of q
FREQUENCY  = 100e6            # Hz, small-signal run
WINDOWS    = (2e-9, 8e-9)     # s, release to decision, the long one after an undecided end
STEP       = 10e-12           # s, largest step of a release run
RESOLUTION = 2e-3             # V, node-set bisection
CLAMP_SPAN = 200e-12          # s, strike to end of the clamp run

HEAVY_SITES = ("n2", "p2")
LIGHT_SITES = ("n1", "p1")

# states of the small-signal run: stored zero, stored one, metastable point
HOLD_Q0 = "hold_q0"
HOLD_Q1 = "hold_q1"
METASTABLE = "vm"


# ============================================================================
# Separatrix
# ============================================================================

# Equations follow Jeppson, Lieneweg and Buehler, "Single Event Upset
# Behavior of CMOS Static RAM Cells", sections on the dividing line and the
# critical charge, and its appendix on the mutual capacitance.

def effective_capacitances(c1, c2, cm=0.0):
    """C11 and C22 of the appendix (A3, A5)."""
    if not (c1 > 0 and c2 > 0 and cm >= 0):
        raise ValueError(f"C1 {c1}, C2 {c2} and Cm {cm} must be positive")
    return c1 + cm / (1 + cm / c2), c2 + cm / (1 + cm / c1)


def slope(c1, c2, cm=0.0):
    """Slope of the dividing line, sqrt(C11/C22), which is sqrt(C1/C2)
    without a mutual capacitance."""
    c11, c22 = effective_capacitances(c1, c2, cm)
    return math.sqrt(c11 / c22)


def dividing_line(v1, point, k):
    """V2 on the dividing line at V1. point is the metastable point (VM1,
    VM2), which is (VM, VM) for matched inverters."""
    vm1, vm2 = point
    return vm2 + k * (v1 - vm1)


def critical_voltage(name, point, k, vdd):
    """Heavy-node voltage on the dividing line with the light node held at
    its stored level. The paper prints its equation 21 with a plus sign,
    while the line gives VCn2 = VM (1 - K) at V1 = 0, which is used here."""
    if name == "p2":
        return dividing_line(vdd, point, k)
    if name == "n2":
        return dividing_line(0.0, point, k)
    raise ValueError(f"site {name} is not on the heavy node")


def critical_charge(name, voltage, c2, vdd):
    """QCp2 = C2 VCp2 and QCn2 = C2 (vdd - VCn2) (equations 24 and 25)."""
    if name == "p2":
        return c2 * voltage
    if name == "n2":
        return c2 * (vdd - voltage)
    raise ValueError(f"site {name} is not on the heavy node")


def hold_state(site):
    """Small-signal state of the cell as the site is struck."""
    return HOLD_Q1 if site.q_high else HOLD_Q0


def stored_state(site, vdd):
    """(V1, V2) of the state that the site is struck in."""
    return (vdd, 0.0) if site.q_high else (0.0, vdd)


def predicted_flip(site, v1, v2, point, k, vdd):
    """Whether the state (V1, V2) lies across the dividing line from the
    site's stored state."""
    stored = stored_state(site, vdd)
    above = v2 > dividing_line(v1, point, k)
    return above != (stored[1] > dividing_line(stored[0], point, k))


# ============================================================================
# Comparison
# ============================================================================

def error_pct(predicted, simulated):
    if not simulated > 0:
        raise SimulationError(f"simulated figure {simulated} is not positive")
    return 100.0 * abs(predicted - simulated) / simulated


def heavy_errors(predicted, simulated):
    """Error of the predicted critical charge at each heavy-node site."""
    missing = [name for name in HEAVY_SITES if name not in predicted or name not in simulated]
    if missing:
        raise SimulationError("no charge for site " + ", ".join(missing))
    return {name: error_pct(predicted[name], simulated[name]) for name in HEAVY_SITES}


def heavy_error(predicted, simulated):
    """Site and error of the worst heavy-node site."""
    return waveform.worst_of(heavy_errors(predicted, simulated))


def disagreements(predicted, simulated):
    """Light-node sites where the predictor and the simulation differ on
    flip or no flip."""
    missing = [name for name in LIGHT_SITES if name not in predicted or name not in simulated]
    if missing:
        raise SimulationError("no outcome for site " + ", ".join(missing))
    return sum(predicted[name] != simulated[name] for name in LIGHT_SITES)


# ============================================================================
# Small-signal and DC readings
# ============================================================================

def metastable_point(v1, current, v2):
    """(VM1, VM2) where the current that holds q passes zero between its
    two extremes. The stable states at the ends of the sweep carry no
    current either, so only the crossing between the extremes counts."""
    v1, current, v2 = (np.asarray(values, dtype=float) for values in (v1, current, v2))
    if not (v1.shape == current.shape == v2.shape) or v1.size < 3:
        raise SimulationError("the DC sweep holds too few points")
    if not np.all(np.isfinite(np.concatenate([v1, current, v2]))):
        raise SimulationError("the DC sweep holds a value that is not finite")
    if np.any(np.diff(v1) <= 0):
        raise SimulationError("the DC sweep does not rise")
    first, last = sorted((int(np.argmax(current)), int(np.argmin(current))))
    if current[first] * current[last] >= 0:
        raise SimulationError("the holding current does not change sign in the sweep")
    segment = current[first:last + 1]
    changes = np.nonzero(np.sign(segment[:-1]) != np.sign(segment[1:]))[0]
    if len(changes) != 1:
        raise SimulationError(f"the holding current changes sign {len(changes)} times "
                              "between its extremes")
    index = first + int(changes[0])
    fraction = current[index] / (current[index] - current[index + 1])
    vm1 = v1[index] + fraction * (v1[index + 1] - v1[index])
    vm2 = v2[index] + fraction * (v2[index + 1] - v2[index])
    return float(vm1), float(vm2)


def node_capacitances(matrix):
    """C1, C2 and Cm from the small-signal capacitance matrix, with entry
    (x, y) the charge on node x per volt on node y. The MOS models' own
    capacitances are not reciprocal, so Cm is the mean of both couplings."""
    names = ("qq", "qqb", "qbq", "qbqb")
    missing = [name for name in names if name not in matrix]
    if missing:
        raise SimulationError("capacitance matrix lacks " + ", ".join(missing))
    cm = -(matrix["qqb"] + matrix["qbq"]) / 2
    c1 = matrix["qq"] - cm
    c2 = matrix["qbqb"] - cm
    if not (c1 > 0 and c2 > 0 and cm >= 0):
        raise SimulationError(f"capacitances C1 {c1:.4g} F, C2 {c2:.4g} F and Cm {cm:.4g} F "
                              "are not those of a cell")
    return c1, c2, cm


def read_sweep(path, names):
    """Columns of a wrdata file of a DC sweep, the sweep first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} does not exist")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines()]
    rows = [fields for fields in rows if fields]
    if len(rows) < 4:
        raise SimulationError(f"{path} holds too few lines")
    header = [name.lower() for name in rows[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SimulationError(f"{path} lacks " + ", ".join(missing))
    data = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise SimulationError(f"{path} line {number} has {len(fields)} fields, "
                                  f"not {len(header)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path} line {number} is not numeric") from None
    data = np.array(data)
    table = {"sweep": data[:, 0]}
    for name in names:
        table[name.lower()] = data[:, header.index(name.lower())]
    return table


def printed_values(log_path, names):
    """Values printed by name in an ngspice log."""
    log_path = pathlib.Path(log_path)
    if not log_path.is_file():
        raise SimulationError(f"{log_path} does not exist")
    return ngspice.parse_measures(log_path.read_text(errors="replace"), names)


# ============================================================================
# Decks
# ============================================================================

def require_cell_nets(text, row=STRUCK_ROW):
    """Raise unless the column holds the q and qb of one row. ngspice makes
    a new node for a mistyped hierarchical name, so a source on it would
    probe nothing."""
    lines = nodes.logical_lines(text)
    span = nodes.subckt_span(lines, nodes.COLUMN)
    instance = nodes.cell_instance(row)
    if nodes.is_flat(text):
        known = nodes.body_nodes(lines, span)
        missing = [f"{instance}_{node}" for node in ("q", "qb")
                   if f"{instance}_{node}" not in known]
    else:
        if (instance, nodes.BITCELL) not in nodes.body_instances(lines, span):
            raise SimulationError(f"{nodes.COLUMN} holds no {nodes.BITCELL} {instance}")
        known = nodes.body_nodes(lines, nodes.subckt_span(lines, nodes.BITCELL))
        missing = [node for node in ("q", "qb") if node not in known]
    if missing:
        raise SimulationError(f"{nodes.COLUMN} has no net " + ", ".join(missing))


def stored_pattern():
    """q high or low for every other row, as in the critical-charge runs."""
    return [row % 2 == 1 for row in range(ROWS)]


def other_cells(column, vdd, keyword):
    """.ic or .nodeset lines of every row but the struck one."""
    lines = []
    for row, q_high in enumerate(stored_pattern()):
        if row == STRUCK_ROW:
            continue
        q, qb = (vdd, 0.0) if q_high else (0.0, vdd)
        lines.append(f"{keyword} v({column.cell(row, 'q')})={q:g} "
                     f"v({column.cell(row, 'qb')})={qb:g}")
    return lines


def sweep_deck(preamble, circuit, q, qb, vdd, title):
    """DC sweep of q by a source, with qb left to follow. The source
    current is the current that the cell's own inverter drives into q."""
    lines = [f"acacia_latch predictor: {title}", preamble.rstrip("\n"), "", *circuit,
             "* struck cell held at q",
             f"Vq {q} 0 0",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"dc vq 0 {vdd:g} {SWEEP_STEP:g}",
             f"wrdata {title}.txt {' '.join(sweep_columns(qb))}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def sweep_columns(qb):
    return ["i(vq)", f"v({qb})"]


def column_circuit(vdd, flat):
    """Standby column, with the stored pattern as .nodeset on every row
    but the struck one."""
    column = nodes.Column("xcol", flat)
    return [*qcrit.standby_lines(vdd), "* other cells", *other_cells(column, vdd, ".nodeset"), ""]


def struck_nodes(flat):
    column = nodes.Column("xcol", flat)
    return column.cell(STRUCK_ROW, "q"), column.cell(STRUCK_ROW, "qb")


def column_sweep_deck(preamble, vdd, flat, title):
    return sweep_deck(preamble, column_circuit(vdd, flat), *struck_nodes(flat), vdd, title)


def capacitance_names(state):
    return [f"c_{pair}_{state}" for pair in ("qq", "qbq", "qqb", "qbqb")]


def capacitance_deck(preamble, circuit, q, qb, states, title):
    """Small-signal run with q and qb held by sources at each state's
    voltages, each node driven in turn. Every entry is the imaginary part of
    a source current over omega, so conductance drops out."""
    lines = [f"acacia_latch predictor: {title}", preamble.rstrip("\n"), "", *circuit,
             "* struck cell held at the first state",
             f"Vq  {q}  0 dc {states[0][1]:.6g} ac 1",
             f"Vqb {qb} 0 dc {states[0][2]:.6g} ac 0",
             "",
             ".control"]
    omega = f"(2 * pi * {FREQUENCY:g})"
    for name, v1, v2 in states:
        lines += [f"alter vq dc={v1:.6g}",
                  f"alter vqb dc={v2:.6g}"]
        for driven, (first, second) in (("q", ("qq", "qbq")), ("qb", ("qqb", "qbqb"))):
            lines += [f"alter vq acmag={1 if driven == 'q' else 0}",
                      f"alter vqb acmag={1 if driven == 'qb' else 0}",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let c_{first}_{name} = -imag(i(vq)) / {omega}",
                      f"let c_{second}_{name} = -imag(i(vqb)) / {omega}",
                      f"print c_{first}_{name}",
                      f"print c_{second}_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def column_capacitance_deck(preamble, vdd, flat, point, title):
    """Small-signal run of the struck cell in the standby column, at both
    stored states and at the metastable point."""
    states = [(HOLD_Q0, 0.0, vdd), (HOLD_Q1, vdd, 0.0), (METASTABLE, *point)]
    return capacitance_deck(preamble, column_circuit(vdd, flat), *struck_nodes(flat),
                            states, title)


def read_capacitances(log_path, states=(HOLD_Q0, HOLD_Q1, METASTABLE)):
    """(C1, C2, Cm) of each state from the small-signal run's log."""
    names = [name for state in states for name in capacitance_names(state)]
    values = printed_values(log_path, names)
    result = {}
    for state in states:
        matrix = {pair: values[f"c_{pair}_{state}"] for pair in ("qq", "qbq", "qqb", "qbqb")}
        result[state] = node_capacitances(matrix)
    return result


def release_deck(preamble, vdd, flat, q, qb, window, title):
    """Node set and release: the struck cell starts at (q, qb) by .ic, the
    rest of the column in standby."""
    column = nodes.Column("xcol", flat)
    struck_q = column.cell(STRUCK_ROW, "q")
    struck_qb = column.cell(STRUCK_ROW, "qb")
    stop = window
    lines = [f"acacia_latch predictor: {title}", preamble.rstrip("\n"), ""]
    lines += qcrit.standby_lines(vdd)
    lines += ["* set cell and stored pattern",
              f".ic v({struck_q})={q:.6g} v({struck_qb})={qb:.6g}",
              *other_cells(column, vdd, ".ic"),
              "",
              "* release, decision one step before the end",
              f".save v({struck_q}) v({struck_qb})",
              f".tran {STEP:g} {stop + STEP:g} 0 {STEP:g}",
              f".meas tran q_end  find v({struck_q})  at={stop:g}",
              f".meas tran qb_end find v({struck_qb}) at={stop:g}",
              ".end"]
    return "\n".join(lines) + "\n"


def clamp_deck(bench, site, netlist_copy, flat):
    """Strike of the largest charge at a light-node site, with the extreme
    of q during the strike."""
    text = qcrit.deck(bench, site, netlist_copy, qcrit.CHARGE_MAX, CLAMP_SPAN, flat)
    head, tail = text.rsplit(".end", 1)
    if tail.strip():
        raise SimulationError("the strike deck does not end with .end")
    q = nodes.Column("xcol", flat).cell(STRUCK_ROW, "q")
    extreme = "max" if site.source_to == "q" else "min"
    start = qcrit.SETTLE
    return (head + f".meas tran q_clamp {extreme} v({q}) from={start:g} "
            f"to={start + CLAMP_SPAN:g}\n.end\n")


# ============================================================================
# Runs
# ============================================================================

def boundary(flips, holding, flipping, resolution=RESOLUTION):
    """Voltage between holding and flipping where the outcome turns, to
    within resolution. Both ends are run first, and must hold and flip."""
    if not resolution > 0 or holding == flipping:
        raise ValueError(f"no bracket from {holding} to {flipping} at {resolution}")
    if flips(holding):
        raise SimulationError(f"the cell flips at its holding end, {holding:.4f} V")
    if not flips(flipping):
        raise SimulationError(f"the cell holds at its flipping end, {flipping:.4f} V")
    while abs(flipping - holding) > resolution:
        middle = (holding + flipping) / 2
        if flips(middle):
            flipping = middle
        else:
            holding = middle
    return (holding + flipping) / 2


def release_flips(bench, preamble, site, q, qb, name, flat, log=None):
    """Run one node set and release and tell whether the cell left the
    site's stored state. An undecided end is run once more, longer."""
    error = None
    for attempt, window in enumerate(WINDOWS):
        title = name if attempt == 0 else f"{name}_long"
        values = ngspice.run(release_deck(preamble, bench.vdd, flat, q, qb, window, title),
                             bench.folder, title)
        try:
            result = qcrit.flipped(values["q_end"], values["qb_end"], bench.vdd, site.q_high)
        except qcrit.Undecided as undecided:
            error = undecided
            continue
        if log:
            log(f"{site.name}: set q {q:.4f} V, qb {qb:.4f} V, "
                + ("flips" if result else "holds"))
        return result
    raise qcrit.Undecided(f"{bench.folder / name}: {error}")


def simulated_critical_voltage(bench, preamble, site, flat, log=None):
    """Heavy-node voltage at which the released cell flips, with the light
    node at its stored level."""
    if site.node != "qb":
        raise ValueError(f"site {site.name} is not on the heavy node")
    vdd = bench.vdd
    q = vdd if site.q_high else 0.0
    runs = []

    def flips(voltage):
        runs.append(voltage)
        return release_flips(bench, preamble, site, q, voltage,
                             f"release_{site.name}_{len(runs) - 1:02d}", flat, log)

    # qb is stored high at N2 and low at P2
    holding = 0.0 if site.q_high else vdd
    return boundary(flips, holding, vdd - holding)


def clamp_voltage(bench, site, flat, log=None):
    """Extreme of the light node during the largest strike, where its
    junctions clamp it."""
    folder = bench.folder / f"clamp_{site.name}"
    folder.mkdir(parents=True, exist_ok=True)
    copy = strike.write_struck_netlist(bench.netlist, folder, site, row=STRUCK_ROW)
    values = ngspice.run(clamp_deck(bench, site, copy, flat), folder, f"clamp_{site.name}")
    clamp = values["q_clamp"]
    vdd = bench.vdd
    beyond = clamp > vdd if site.source_to == "q" else clamp < 0.0
    if not beyond:
        raise SimulationError(f"{site.name}: q reaches only {clamp:.4f} V in a "
                              f"{qcrit.CHARGE_MAX:g} fC strike, not past its rail")
    if log:
        log(f"{site.name}: q clamped at {clamp:.4f} V")
    return clamp


def light_outcome(bench, preamble, site, flat, log=None):
    """Clamp voltage of a light-node site and whether the released cell
    flips from it, with qb at its stored level."""
    if site.node != "q":
        raise ValueError(f"site {site.name} is not on the light node")
    clamp = clamp_voltage(bench, site, flat, log)
    qb = stored_state(site, bench.vdd)[1]
    return clamp, release_flips(bench, preamble, site, clamp, qb,
                                f"release_{site.name}", flat, log)
