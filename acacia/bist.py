# ----------------------------------------------------------------------------
# bist.py    model figures and the Verilator self-test bench
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

from acacia import access, waveform
from acacia.ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent

TOP = "bist_bench_tb"
SOURCES = ("tests/rtl/bist_bench_pkg.sv",
           "rtl/acacia_latch_model.sv",
           "rtl/acacia_bist.sv",
           "rtl/acacia_pin_mux.sv",
           "tests/rtl/bist_fault_shim.sv",
           "tests/rtl/bist_bench_tb.sv")

FIGURES = ("t_access_ns", "t_sense_ns",
           "qcrit_n1_fc", "qcrit_p1_fc", "qcrit_n2_fc", "qcrit_p2_fc")

COUNT_LINE = r"^\s*{}\s*=\s*(\S*)\s*$"


# ============================================================================
# Read timing
# ============================================================================

def sense_delay(table, row, data, vdd):
    """From the sae pin at 50 % to the dout pin passing 50 % toward the
    data, in the timed read of the access bench, which is the delay that
    the pin model waits after sae. A wrong read, or no dout edge in the
    window, takes the whole window, as the access time does."""
    time = table["time"]
    start = access.wordline_time(table, row, vdd)
    end = start + access.WINDOW
    sense = access.pin_sense_time(table, vdd)
    dout = table["v(dout)"]
    final = waveform.value_at(time, dout, end)
    right = final > vdd / 2 if data else final < vdd / 2
    edge = "rise" if data else "fall"
    moment = waveform.last_crossing(time, dout, vdd / 2, edge, after=start, before=end)
    if not right or moment is None:
        return access.WINDOW
    if moment < sense:
        raise SimulationError(f"dout passed 50 % at {moment * 1e9:.3f} ns, "
                              f"before sae at {sense * 1e9:.3f} ns")
    return moment - sense


def worst_timing(results):
    """Worst access time and worst sense delay, each over every case, from
    a dict of case name to (t_access, t_sense) in seconds."""
    if not results:
        raise SimulationError("no read cases")
    _, access_time = waveform.worst_of({name: pair[0] for name, pair in results.items()})
    _, sense = waveform.worst_of({name: pair[1] for name, pair in results.items()})
    return access_time, sense


# ============================================================================
# Verilator bench
# ============================================================================

def plusargs(figures):
    """Run-time arguments of the model, one for each block figure."""
    arguments = []
    for name in FIGURES:
        if name not in figures:
            raise SimulationError(f"model figure {name} is missing")
        value = figures[name]
        if value is None or not math.isfinite(value) or value <= 0:
            raise SimulationError(f"model figure {name} is {value}")
        arguments.append(f"+{name}={value:.6g}")
    return arguments


def verilator_command(folder, root=ROOT):
    """Build of the bench into folder. The timing checks use run-time
    delays, none of them zero."""
    sources = [str(pathlib.Path(root) / source) for source in SOURCES]
    return ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
            "--top-module", TOP, "--Mdir", str(folder), "-o", TOP, *sources]


def build(folder, root=ROOT):
    """Compile the bench and return the path of its binary."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not (pathlib.Path(root) / source).is_file():
            raise SimulationError(f"bench source {source} does not exist")
    log_path = folder / "build.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(verilator_command(folder, root), cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("verilator is not installed") from None
    binary = folder / TOP
    if result.returncode != 0 or not binary.is_file():
        raise SimulationError(f"Verilator build failed with {result.returncode}, see {log_path}")
    return binary


def parse_count(text, name):
    """One count printed by the bench as "name = N", exactly once."""
    lines = re.findall(COUNT_LINE.format(re.escape(name)), text, re.MULTILINE)
    if len(lines) != 1:
        raise SimulationError(f"bench printed {len(lines)} {name} lines, not one")
    if not re.fullmatch(r"\d+", lines[0]):
        raise SimulationError(f"{name} reads {lines[0]!r}")
    return int(lines[0])


def parse_result(text):
    """Cases run and cases failed. A bench that ran no case has no result."""
    cases = parse_count(text, "cases")
    failures = parse_count(text, "failures")
    if cases == 0 or failures > cases:
        raise SimulationError(f"{failures} failures in {cases} cases")
    return cases, failures


def run(binary, figures, folder):
    """Run the bench with the block figures; returns the cases run, the
    cases failed and the bench's output."""
    folder = pathlib.Path(folder)
    log_path = folder / "bench.log"
    with open(log_path, "w") as log:
        result = subprocess.run([str(binary), *plusargs(figures)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"bench exited with {result.returncode}, see {log_path}")
    return (*parse_result(text), text)
