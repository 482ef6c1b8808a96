# ----------------------------------------------------------------------------
# test_access.py    access time analysis and read decks
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from acacia import access, waveform
from acacia.ngspice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2
ROW = 15


def read_case():
    """Read of q = 0 at row 15: wordline at 50 % at 1.1 ns, split of
    100 mV at 1.2 ns, sae at 50 % at 1.2 ns, dout at 50 % at 1.5 ns."""
    return waveform.read_table(CASES / "access_read_q0.txt", access.columns(ROW))


def with_dout(table, points):
    """Copy of a table on a 10 ps grid with dout redrawn from (ns, volts)
    points."""
    time = np.linspace(0, table["time"][-1], 1201)
    copy = {name: np.interp(time, table["time"], values) for name, values in table.items()}
    times, levels = zip(*points)
    copy["v(dout)"] = np.interp(time, np.array(times) * 1e-9, levels)
    return copy


# ============================================================================
# Timing of a read
# ============================================================================

def test_access_time_of_a_right_read():
    assert access.access_time(read_case(), ROW, 0, VDD) == pytest.approx(0.4e-9, abs=1e-12)


def test_split_and_sense_times():
    table = read_case()
    assert access.wordline_time(table, ROW, VDD) == pytest.approx(1.1e-9)
    assert access.split_time(table, ROW, VDD) == pytest.approx(1.2e-9)
    assert access.sense_time(table, VDD) == pytest.approx(1.2e-9)
    assert access.buffer_delay(table, 1.12e-9, VDD) == pytest.approx(80e-12)


def test_wrong_read_takes_the_window():
    assert access.access_time(read_case(), ROW, 1, VDD) == access.WINDOW


def test_missing_dout_edge_takes_the_window():
    held = with_dout(read_case(), [(0, VDD), (12, VDD)])
    assert access.access_time(held, ROW, 0, VDD) == access.WINDOW


def test_dout_already_right_takes_the_window():
    early = with_dout(read_case(), [(0, 0), (12, 0)])
    assert access.access_time(early, ROW, 0, VDD) == access.WINDOW


def test_dout_edge_after_the_window_takes_the_window():
    # the window ends 6 ns after the wordline, at 7.1 ns
    late = with_dout(read_case(), [(0, VDD), (7.5, VDD), (7.6, 0), (12, 0)])
    assert access.access_time(late, ROW, 0, VDD) == access.WINDOW


def test_dout_edge_at_the_end_of_the_window_counts():
    slow = with_dout(read_case(), [(0, VDD), (6.9, VDD), (7.0, 0), (12, 0)])
    assert access.access_time(slow, ROW, 0, VDD) == pytest.approx(5.85e-9, abs=1e-12)


def test_dout_that_falls_back_takes_the_window():
    glitch = with_dout(read_case(), [(0, VDD), (1.4, VDD), (1.6, 0), (3, 0), (3.2, VDD),
                                     (12, VDD)])
    assert access.access_time(glitch, ROW, 0, VDD) == access.WINDOW


def test_dout_that_settles_late_counts_from_its_last_edge():
    bounce = with_dout(read_case(), [(0, VDD), (1.4, VDD), (1.6, 0), (2, 0), (2.1, VDD),
                                     (2.4, VDD), (2.6, 0), (12, 0)])
    assert access.access_time(bounce, ROW, 0, VDD) == pytest.approx(1.4e-9, abs=1e-12)


def test_no_split_gives_none():
    table = dict(read_case())
    table["v(bl)"] = table["v(blb)"] - 0.05
    assert access.split_time(table, ROW, VDD) is None


def test_wordline_that_never_rises_fails():
    table = dict(read_case())
    table[f"v(wl{ROW})"] = np.zeros_like(table["time"])
    with pytest.raises(SimulationError, match="never reaches"):
        access.access_time(table, ROW, 0, VDD)


def test_run_shorter_than_the_window_fails():
    table = {name: values[:-1] for name, values in read_case().items()}
    with pytest.raises(SimulationError, match="window"):
        access.access_time(table, ROW, 0, VDD)


def test_truncated_output_fails():
    with pytest.raises(SimulationError):
        waveform.read_table(CASES / "access_garbled.txt", access.columns(ROW))


# ============================================================================
# Decks
# ============================================================================

def test_deck_sets_cells_and_presets_dout():
    text = access.deck("* preamble", VDD, 0, 1, 1.8e-9, "read_row0_q1")
    assert ".ic v(xcol.xc0.q)=1.2 v(xcol.xc0.qb)=0" in text
    assert ".ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)=1.2" in text
    assert ".ic v(xcol.xsa.lat)=0 v(xcol.xsa.lat_n)=1.2" in text
    assert "v(dout)=0" in text
    assert "wrdata read_row0_q1.txt v(wl0) v(bl) v(blb) v(sae) v(dout)" in text


def test_deck_drives_only_the_selected_wordline():
    text = access.deck("* preamble", VDD, 15, 0, 1.8e-9, "read_row15_q0")
    lines = text.splitlines()
    buffers = [line for line in lines if line.startswith("XBwl")]
    drivers = [line for line in lines if line.startswith("XWD")]
    assert len(buffers) == len(drivers) == access.ROWS
    assert [line for line in buffers if " wl_s " in line] == \
        ["XBwl15 wlin15 wl_s vdd vss sg13g2_buf_1"]
    assert ".ic v(xcol.xsa.lat)=1.2 v(xcol.xsa.lat_n)=0" in text


def test_deck_centres_the_sense_edge():
    text = access.deck("* preamble", VDD, 15, 0, 1.8e-9, "read_row15_q0")
    assert "Vsae sae_s 0 pwl(0 0 1.7500e-09 0 1.8500e-09 1.2)" in text


def test_deck_refuses_a_cell_outside_the_column():
    with pytest.raises(ValueError):
        access.deck("* preamble", VDD, 16, 0, 1.8e-9, "read")
