# ----------------------------------------------------------------------------
# test_bist.py    sense delay, model figures and bench output
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from acacia import access, bist, waveform
from acacia.ngspice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2
ROW = 15

FIGURES = {"t_access_ns": 0.583, "t_sense_ns": 0.25, "qcrit_n1_fc": 100.0,
           "qcrit_p1_fc": 56.6, "qcrit_n2_fc": 17.8, "qcrit_p2_fc": 19.9}


def read_case():
    """Read of q = 0 at row 15: wordline at 50 % at 1.1 ns, the sae pin at
    50 % at 1.05 ns, the column's sae at 1.2 ns, dout at 50 % at 1.5 ns."""
    return waveform.read_table(CASES / "access_read_q0.txt", access.columns(ROW))


def with_dout(table, points, name="v(dout)"):
    """Copy of a table on a 10 ps grid with dout, or the named trace,
    redrawn from (ns, volts) points."""
    time = np.linspace(0, table["time"][-1], 1201)
    copy = {key: np.interp(time, table["time"], values) for key, values in table.items()}
    times, levels = zip(*points)
    copy[name] = np.interp(time, np.array(times) * 1e-9, levels)
    return copy


# ============================================================================
# Sense delay
# ============================================================================

def test_sense_delay_of_a_right_read():
    assert bist.sense_delay(read_case(), ROW, 0, VDD) == pytest.approx(0.45e-9, abs=1e-12)


def test_sense_delay_counts_from_the_sae_pin_not_the_column():
    table = read_case()
    column = bist.sense_delay(dict(table, **{"v(sae_pin)": table["v(sae)"]}), ROW, 0, VDD)
    assert column == pytest.approx(0.3e-9, abs=1e-12)
    assert bist.sense_delay(table, ROW, 0, VDD) - column == pytest.approx(0.15e-9, abs=1e-12)


def test_sense_delay_counts_from_sae_not_the_wordline():
    # the sae pin rises 0.05 ns before the wordline reaches 50 %
    table = read_case()
    assert bist.sense_delay(table, ROW, 0, VDD) - 0.05e-9 == \
        pytest.approx(access.access_time(table, ROW, 0, VDD), abs=1e-12)


def test_sense_delay_of_a_rising_dout():
    rising = with_dout(read_case(), [(0, 0), (1.6, 0), (2.0, VDD), (12, VDD)])
    assert bist.sense_delay(rising, ROW, 1, VDD) == pytest.approx(0.75e-9, abs=1e-12)


def test_wrong_read_takes_the_window():
    assert bist.sense_delay(read_case(), ROW, 1, VDD) == access.WINDOW


def test_missing_dout_edge_takes_the_window():
    held = with_dout(read_case(), [(0, VDD), (12, VDD)])
    assert bist.sense_delay(held, ROW, 0, VDD) == access.WINDOW


def test_dout_before_sae_fails():
    # sae pin at 50 % at 1.45 ns, dout after the wordline but before it
    late_pin = with_dout(read_case(), [(0, 0), (1.4, 0), (1.5, VDD), (12, VDD)], "v(sae_pin)")
    early = with_dout(late_pin, [(0, VDD), (1.18, VDD), (1.22, 0), (12, 0)])
    with pytest.raises(SimulationError):
        bist.sense_delay(early, ROW, 0, VDD)


def test_garbled_read_fails():
    with pytest.raises(SimulationError):
        waveform.read_table(CASES / "access_garbled.txt", access.columns(ROW))


# ============================================================================
# Worst timing
# ============================================================================

def test_worst_timing_in_both_orders():
    slow_access = ("row0_q0", (0.9e-9, 0.2e-9))
    slow_sense = ("row15_q1", (0.5e-9, 0.4e-9))
    for order in ([slow_access, slow_sense], [slow_sense, slow_access]):
        assert bist.worst_timing(dict(order)) == (0.9e-9, 0.4e-9)


def test_worst_timing_of_nothing_fails():
    with pytest.raises(SimulationError):
        bist.worst_timing({})


def test_worst_timing_of_a_missing_value_fails():
    with pytest.raises(SimulationError):
        bist.worst_timing({"row0_q0": (0.5e-9, math.nan)})


# ============================================================================
# Model arguments
# ============================================================================

def test_plusargs_carry_every_figure():
    arguments = bist.plusargs(FIGURES)
    assert arguments[0] == "+t_access_ns=0.583"
    assert "+qcrit_n2_fc=17.8" in arguments
    assert len(arguments) == len(bist.FIGURES)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, 0.0, -7.65])
def test_plusargs_refuse_a_bad_value(value):
    with pytest.raises(SimulationError):
        bist.plusargs(dict(FIGURES, qcrit_n2_fc=value))


def test_plusargs_refuse_a_missing_figure():
    figures = dict(FIGURES)
    del figures["t_sense_ns"]
    with pytest.raises(SimulationError):
        bist.plusargs(figures)


def test_verilator_command_names_every_source():
    command = bist.verilator_command(pathlib.Path("/tmp/out"))
    assert command[0] == "verilator"
    for source in bist.SOURCES:
        assert any(word.endswith(source) for word in command)


# ============================================================================
# Bench output
# ============================================================================

def test_result_of_a_bench_log():
    assert bist.parse_result((CASES / "bist_bench_log.txt").read_text()) == (22, 0)


def test_failures_counted():
    assert bist.parse_result("case x FAILED\ncases = 3\nfailures = 2\n") == (3, 2)


@pytest.mark.parametrize("text", ["cases = 3\n",
                                  "failures = 0\n",
                                  "cases = 3\nfailures = two\n",
                                  "cases = 3\nfailures = -1\n",
                                  "cases = 3\nfailures =\n",
                                  "cases = 3\nfailures = 0\nfailures = 0\n",
                                  "cases = 0\nfailures = 0\n",
                                  "cases = 2\nfailures = 3\n"])
def test_garbled_result_fails(text):
    with pytest.raises(SimulationError):
        bist.parse_result(text)


def fake_bench(folder, text, status):
    script = pathlib.Path(folder) / "bench"
    script.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {status}\n")
    script.chmod(0o755)
    return script


def test_run_returns_the_failures(tmp_path):
    script = fake_bench(tmp_path, "cases = 5\\nfailures = 3\\n", 0)
    cases, failures, _ = bist.run(script, FIGURES, tmp_path)
    assert (cases, failures) == (5, 3)


def test_run_that_exits_non_zero_fails(tmp_path):
    with pytest.raises(SimulationError):
        bist.run(fake_bench(tmp_path, "cases = 5\\nfailures = 0\\n", 1), FIGURES, tmp_path)


def test_run_without_a_result_fails(tmp_path):
    with pytest.raises(SimulationError):
        bist.run(fake_bench(tmp_path, "case march_good ok\\n", 0), FIGURES, tmp_path)


def test_build_without_a_source_fails(tmp_path):
    with pytest.raises(SimulationError):
        bist.build(tmp_path / "out", root=tmp_path)
