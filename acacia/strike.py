# ----------------------------------------------------------------------------
# strike.py    double-exponential strike into a netlist copy
# ----------------------------------------------------------------------------

import dataclasses
import pathlib

import numpy

from acacia import nodes
from acacia.ngspice import SimulationError

RISE        = 2e-12             # s
FALL        = 15e-12            # s

STRUCK_CELL = "bitcell_struck"
STRIKE_NAME = "Istrike"
CELL_SUPPLY = "vdda"
PEAK_PARAM  = "strike_peak"
DELAY_PARAM = "strike_delay"


# ============================================================================
# Waveform
# ============================================================================

def peak_for_charge(charge, rise=RISE, fall=FALL):
    """Amplitude I0 of I0 (exp(-t/fall) - exp(-t/rise)) that carries charge."""
    if not fall > rise > 0:
        raise ValueError(f"fall ({fall}) must exceed rise ({rise}), both positive")
    return charge / (fall - rise)


def exp_source(t, i1, i2, td1, tau1, td2, tau2):
    """ngspice's EXP source at the times t."""
    t = numpy.asarray(t, dtype=float)
    rising = numpy.where(t >= td1, 1.0 - numpy.exp(-numpy.maximum(t - td1, 0.0) / tau1), 0.0)
    falling = numpy.where(t >= td2, 1.0 - numpy.exp(-numpy.maximum(t - td2, 0.0) / tau2), 0.0)
    return i1 + (i2 - i1) * rising + (i1 - i2) * falling


def source_arguments(peak, delay, rise=RISE, fall=FALL):
    """EXP arguments (i1 i2 td1 tau1 td2 tau2) of a strike at delay."""
    return (0.0, peak, delay, rise, delay, fall)


def peak_text(peak):
    """The one format of a peak, in .param lines and in alter commands, so
    that a session and a batch run see the same number."""
    return f"{peak:.6e}"


def alter_command(device, peak, delay):
    """ngspice command that sets the strike source's EXP arguments."""
    values = [peak_text(peak) if index == 1 else f"{value:g}"
              for index, value in enumerate(source_arguments(peak, delay))]
    return f"alter @{device}[exp] = [ {' '.join(values)} ]"


def source_device(column, flat, row=0):
    """ngspice's name of the strike source in a column instance: in the
    struck cell of the schematic, or in the body of the flat column."""
    path = [column.lower()] if flat else [column.lower(), nodes.cell_instance(row)]
    return ".".join(["i", *path, STRIKE_NAME.lower()])


# ============================================================================
# Sites
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Site:
    """One drain junction of the cell, struck in the state that reverses it."""
    name: str
    device: str
    node: str
    source_from: str
    source_to: str
    q_high: bool

    def __post_init__(self):
        if self.node not in ("q", "qb"):
            raise ValueError(f"site {self.name}: node {self.node} is not q or qb")
        node_high = self.q_high if self.node == "q" else not self.q_high
        if self.device.startswith("N"):
            reversed_junction = (node_high and self.source_from == self.node
                                 and self.source_to == "vss")
        elif self.device.startswith("P"):
            reversed_junction = (not node_high and self.source_from == "vdd"
                                 and self.source_to == self.node)
        else:
            raise ValueError(f"site {self.name}: device {self.device} is neither N nor P")
        if not reversed_junction:
            raise ValueError(f"site {self.name}: the strike does not reverse "
                             f"{self.device}'s drain junction")


# electrons leave an N drain for the substrate, holes leave a P drain for the well
SITES = (
    Site("n1", "N1", "q",  "q",   "vss", q_high=True),
    Site("p1", "P1", "q",  "vdd", "q",   q_high=False),
    Site("n2", "N2", "qb", "qb",  "vss", q_high=False),
    Site("p2", "P2", "qb", "vdd", "qb",  q_high=True),
)


def site_by_name(name):
    for site in SITES:
        if site.name == name:
            return site
    raise KeyError(name)


# ============================================================================
# Netlist copy
# ============================================================================

def strike_line(site, rename=None):
    """Current source of the struck cell, amplitude and delay as parameters.
    rename maps the cell's q and qb to the names they have where the source
    is placed."""
    rename = rename or {}
    arguments = source_arguments(f"{{{PEAK_PARAM}}}", f"{{{DELAY_PARAM}}}")
    text = " ".join(f"{value:g}" if isinstance(value, float) else value
                    for value in arguments)
    source_from = rename.get(site.source_from, site.source_from)
    source_to = rename.get(site.source_to, site.source_to)
    return f"{STRIKE_NAME} {source_from} {source_to} exp({text})"


def struck_netlist(text, site, row=0, cell="bitcell", parent="column"):
    """Netlist text with the strike of site on the cell of one row. In the
    schematic the cell's instance is replaced by a struck variant of the cell
    that carries the source. The extracted column is flat, so the source goes
    into the column's own body between that cell's named nets."""
    if nodes.is_flat(text, parent, cell):
        return _struck_flat(text, site, row, parent)
    return _struck_variant(text, site, nodes.cell_instance(row), cell, parent)


def _struck_flat(text, site, row, parent):
    lines = nodes.logical_lines(text)
    start, end = nodes.subckt_span(lines, parent)
    column = nodes.Column("", flat=True)
    rename = {node: column.local(nodes.cell_instance(row), node) for node in ("q", "qb")}
    known = nodes.body_nodes(lines, (start, end))
    # The cells' supply is vdda once the column has split supplies, and a
    # P-site strike must come from it, never from the periphery's vddp.
    ports = [name.lower() for name in lines[start].split()[2:]]
    if CELL_SUPPLY in ports:
        rename["vdd"] = CELL_SUPPLY
    line = strike_line(site, rename)
    for node in line.split()[1:3]:
        if node not in known:
            raise SimulationError(f"{parent} has no net {node}")
    lines.insert(end, line)
    return "\n".join(lines) + "\n"


def _struck_variant(text, site, instance, cell, parent):
    lines = nodes.logical_lines(text)

    cell_start, cell_end = nodes.subckt_span(lines, cell)
    header = lines[cell_start].split()
    ports = [name.lower() for name in header[2:]]
    for node in ("vdd", "vss"):
        if node not in ports:
            raise SimulationError(f"subcircuit {cell} has no port {node}")
    body = lines[cell_start + 1:cell_end]
    if site.node not in nodes.body_nodes(lines, (cell_start, cell_end)):
        raise SimulationError(f"subcircuit {cell} has no node {site.node}")

    struck = [" ".join([header[0], STRUCK_CELL] + header[2:]), *body,
              strike_line(site), f".ends {STRUCK_CELL}"]

    parent_start, parent_end = nodes.subckt_span(lines, parent)
    hits = [index for index in range(parent_start + 1, parent_end)
            if lines[index].split() and lines[index].split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise SimulationError(f"{parent} holds {len(hits)} instances named {instance}")
    fields = lines[hits[0]].split()
    if fields[-1].lower() != cell.lower():
        raise SimulationError(f"{parent}.{instance} is a {fields[-1]}, not a {cell}")
    lines[hits[0]] = " ".join(fields[:-1] + [STRUCK_CELL])

    # struck variant goes first so the parent finds it whatever the order
    return "\n".join(["* struck variant of " + cell, *struck, "", *lines]) + "\n"


def write_struck_netlist(netlist, folder, site, **where):
    """Copy the netlist into folder with the strike of site in the copy."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"netlist {netlist} does not exist")
    copy = pathlib.Path(folder) / f"cells_{site.name}.spice"
    if copy.resolve() == netlist.resolve():
        raise SimulationError(f"the copy would overwrite {netlist}")
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(struck_netlist(netlist.read_text(), site, **where))
    return copy


def find_strikes(text):
    """(subcircuit, n+, n-) of every strike source in a netlist text."""
    strikes = []
    subckt = None
    for line in nodes.logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            subckt = fields[1].lower()
        elif keyword == ".ends":
            subckt = None
        elif keyword == STRIKE_NAME.lower():
            strikes.append((subckt, fields[1].lower(), fields[2].lower()))
    return strikes
