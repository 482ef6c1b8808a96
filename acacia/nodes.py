# ----------------------------------------------------------------------------
# nodes.py    node paths into a schematic or extracted column
# ----------------------------------------------------------------------------

import re

from acacia.ngspice import SimulationError

COLUMN = "column"
BITCELL = "bitcell"
SENSE = "xsa"


def cell_instance(row):
    return f"xc{row}"


class Column:
    """Paths to the named nets of one column instance. The schematic column
    holds bitcell and sense_amp instances (xcol.xc0.q), while the extracted
    one is flat and keeps the same nets as xc0_q inside its own body."""

    def __init__(self, instance, flat):
        self.instance = instance.lower()
        self.flat = flat

    def local(self, inner, node):
        """Name of a net of an inner instance, as seen from the column's body."""
        return f"{inner}_{node}" if self.flat else f"{inner}.{node}"

    def cell(self, row, node):
        return f"{self.instance}.{self.local(cell_instance(row), node)}"

    def sense(self, node):
        return f"{self.instance}.{self.local(SENSE, node)}"


def logical_lines(text):
    """Netlist lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt_span(lines, name):
    """First and last line index of one .subckt, which must be defined once."""
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line + " ", re.IGNORECASE)]
    if len(starts) != 1:
        raise SimulationError(f"netlist defines subcircuit {name} {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        fields = lines[index].split()
        if fields and fields[0].lower() == ".subckt":
            break
        if fields and fields[0].lower() == ".ends":
            return starts[0], index
    raise SimulationError(f"subcircuit {name} has no .ends")


def body_instances(lines, span):
    """(name, subcircuit) of every instance line in a subcircuit body."""
    found = []
    for line in lines[span[0] + 1:span[1]]:
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0][0].lower() == "x":
            found.append((fields[0].lower(), fields[-1].lower()))
    return found


def body_nodes(lines, span):
    return {token.lower() for line in lines[span[0] + 1:span[1]]
            for token in line.split()[1:] if "=" not in token}


def is_flat(text, parent=COLUMN, child=BITCELL):
    """True for a column with no bitcell instance and every cell's nets in
    its own body, False for the schematic hierarchy. Anything in between
    raises, so a bench never probes nets that the netlist lacks."""
    lines = logical_lines(text)
    span = subckt_span(lines, parent)
    cells = [name for name, model in body_instances(lines, span) if model == child.lower()]
    if cells:
        return False
    nodes = body_nodes(lines, span)
    missing = [name for name in (f"{cell_instance(0)}_q", f"{cell_instance(0)}_qb")
               if name not in nodes]
    if missing:
        raise SimulationError(f"{parent} holds no {child} instance and no net "
                              + ", ".join(missing))
    return True


def column_source(cells_text):
    """'extracted' when the run's column is Magic's extraction, else
    'schematic'."""
    if not re.search(r"^\.subckt\s+column\b", cells_text, re.M | re.I):
        raise SimulationError("cells.spice holds no column subcircuit")
    return "extracted" if re.search(r"^\*\s*column, extracted by Magic", cells_text,
                                    re.M) else "schematic"
