# ----------------------------------------------------------------------------
# test_waveform.py    crossings, worst-case picks and wrdata tables
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from acacia import waveform
from acacia.ngspice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"

# rise from 2 to 4 ns, fall from 5 to 6 ns, on uneven points
TIME = np.array([0.0, 1.0, 2.0, 2.7, 4.0, 5.0, 5.2, 6.0, 8.0]) * 1e-9
RAMP = np.interp(TIME, np.array([0, 2, 4, 5, 6, 8]) * 1e-9, [0, 0, 1.2, 1.2, 0, 0])


# ============================================================================
# Crossings
# ============================================================================

def test_rising_crossing_of_a_ramp():
    assert waveform.crossings(TIME, RAMP, 0.6, "rise") == pytest.approx([3.0e-9])
    assert waveform.crossings(TIME, RAMP, 0.3, "rise") == pytest.approx([2.5e-9])


def test_falling_crossing_of_a_ramp():
    assert waveform.crossings(TIME, RAMP, 0.6, "fall") == pytest.approx([5.5e-9])
    assert waveform.crossings(TIME, RAMP, 0.9, "fall") == pytest.approx([5.25e-9])


def test_edges_of_the_inverted_ramp_swap():
    inverted = 1.2 - RAMP
    assert waveform.crossings(TIME, inverted, 0.6, "rise") == pytest.approx([5.5e-9])
    assert waveform.crossings(TIME, inverted, 0.6, "fall") == pytest.approx([3.0e-9])


def test_first_and_last_crossing_inside_limits():
    twice = np.concatenate([RAMP, RAMP[1:]])
    time = np.concatenate([TIME, TIME[1:] + TIME[-1]])
    assert waveform.first_crossing(time, twice, 0.6, "rise") == pytest.approx(3.0e-9)
    assert waveform.last_crossing(time, twice, 0.6, "rise") == pytest.approx(11.0e-9)
    assert waveform.first_crossing(time, twice, 0.6, "rise", after=3.5e-9) == \
        pytest.approx(11.0e-9)
    assert waveform.last_crossing(time, twice, 0.6, "rise", before=10e-9) == \
        pytest.approx(3.0e-9)
    assert waveform.first_crossing(time, twice, 0.6, "rise", after=4e-9, before=10e-9) is None


def test_no_crossing_above_the_signal():
    assert waveform.first_crossing(TIME, RAMP, 1.5, "rise") is None


def test_unknown_edge_is_refused():
    with pytest.raises(ValueError):
        waveform.crossings(TIME, RAMP, 0.6, "up")


def test_value_at_interpolates_and_refuses_outside():
    assert waveform.value_at(TIME, RAMP, 3.5e-9) == pytest.approx(0.9)
    with pytest.raises(SimulationError, match="outside"):
        waveform.value_at(TIME, RAMP, 9e-9)


# ============================================================================
# Worst cases
# ============================================================================

def test_worst_is_the_largest_in_either_order():
    assert waveform.worst_of({"row15_q0": 0.31, "row0_q1": 0.52}) == ("row0_q1", 0.52)
    assert waveform.worst_of({"row0_q1": 0.52, "row15_q0": 0.31}) == ("row0_q1", 0.52)


def test_worst_can_be_the_smallest_in_either_order():
    assert waveform.worst_of({"a": 210.0, "b": 180.0}, larger_is_worse=False) == ("b", 180.0)
    assert waveform.worst_of({"b": 180.0, "a": 210.0}, larger_is_worse=False) == ("b", 180.0)


def test_worst_refuses_nothing_or_no_number():
    with pytest.raises(SimulationError):
        waveform.worst_of({})
    with pytest.raises(SimulationError, match="nan"):
        waveform.worst_of({"a": 1.0, "b": float("nan")})
    with pytest.raises(SimulationError, match="None"):
        waveform.worst_of({"a": None})


# ============================================================================
# wrdata tables
# ============================================================================

NAMES = ["v(wl15)", "v(bl)", "v(blb)", "v(sae)", "v(dout)"]


def test_table_reads_columns_by_name():
    table = waveform.read_table(CASES / "access_read_q0.txt", ["v(dout)", "v(wl15)"])
    assert len(table["time"]) == 12
    assert table["time"][-1] == pytest.approx(12e-9)
    assert table["v(wl15)"][2] == pytest.approx(0.6)
    assert table["v(dout)"][7] == pytest.approx(0.6)


def test_table_fails_when_missing(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        waveform.read_table(tmp_path / "none.txt", NAMES)


def test_table_fails_when_truncated():
    with pytest.raises(SimulationError, match="fields"):
        waveform.read_table(CASES / "access_garbled.txt", NAMES)


def test_table_fails_without_a_column():
    with pytest.raises(SimulationError, match="lacks v\\(wl0\\)"):
        waveform.read_table(CASES / "access_read_q0.txt", ["v(wl0)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(bl) time\n1 0\n2 1\n", "time column"),
    ("time v(bl)\n0 1.2\n", "fewer than two"),
    ("time v(bl)\n0 1.2\n1e-9 nan\n", "not finite"),
    ("time v(bl)\n0 1.2\n1e-9 1.1x\n", "not numeric"),
    ("time v(bl)\n1e-9 1.2\n0 1.1\n", "backwards"),
])
def test_table_fails_on_garbled_text(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        waveform.read_table(path, ["v(bl)"])
