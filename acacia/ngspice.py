# ----------------------------------------------------------------------------
# ngspice.py    batch ngspice runs for command benches
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FATAL_LINE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted",
                        re.IGNORECASE)
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


# ============================================================================
# Bench environment
# ============================================================================

class Bench:
    """Corner, files and folder handed to a command bench by signoff."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                 "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SimulationError("bench environment lacks " + ", ".join(missing))
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist, self.folder):
            if not path.exists():
                raise SimulationError(f"{path} does not exist")

    def preamble(self):
        """Header and netlist lines that open every deck of the bench."""
        return f'.include "{self.header}"\n.include "{self.netlist}"\n'


# ============================================================================
# Runs
# ============================================================================

def write_spiceinit(folder, pdk_root=None):
    """ngspice reads .spiceinit from its working folder. Command benches get
    none from signoff, so the compiled device models are loaded here."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in OSDI_MODELS:
        path = osdi / model
        if not path.exists():
            raise SimulationError(f"{path} does not exist")
        lines.append(f"osdi {path}")
    pathlib.Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name):
    """Run one deck in batch mode and return its measures by name."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if FATAL_LINE.search(line):
            raise SimulationError(f"{log_path}: {line.strip()}")
    return parse_measures(text, expected=measure_names(deck))


# ============================================================================
# Measures
# ============================================================================

def measure_names(deck):
    """Names of the .meas lines of a deck, in order."""
    names = []
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower() == ".meas":
            names.append(fields[2].lower())
    return names


def parse_measures(text, expected):
    """Values of the expected measures in an ngspice log. A measure that is
    missing, failed or not a number raises, so it never reads as zero."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in expected:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in expected:
        if name not in found:
            raise SimulationError(f"measure {name} is missing")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"measure {name} reads {found[name]!r}") from None
    return values


# ============================================================================
# Netlist lines
# ============================================================================

def wrapped(first, words):
    """An instance line from its first word and the rest, continued with +
    lines of at most 78 characters."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > 78:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]
