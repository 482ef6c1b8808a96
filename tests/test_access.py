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

LOADS = {"pre_n": 2.0e-15, "wl": 3.0e-15, "sae": 10.0e-15, "dout": 6.0e-15}
WIRES = {pin: 4e-15 for pin in access.WIRED}


def read_deck(row, data, title, loads=LOADS):
    return access.deck("* preamble", VDD, row, data, 1.8e-9, title, loads, WIRES)


def test_deck_sets_cells_and_presets_dout():
    text = read_deck(0, 1, "read_row0_q1")
    assert ".ic v(xcol.xc0.q)=1.2 v(xcol.xc0.qb)=0" in text
    assert ".ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)=1.2" in text
    assert ".ic v(xcol.xsa.lat)=0 v(xcol.xsa.lat_n)=1.2" in text
    assert ".ic v(xiso.out_n)=1.2 v(dout)=0" in text
    assert ("wrdata read_row0_q1.txt v(wl0) v(bl) v(blb) v(sae) v(dout) v(sense) v(sae_pin)"
            in text)


def test_deck_addresses_the_selected_row():
    text = read_deck(13, 0, "read_row13_q0")
    lines = text.splitlines()
    address = [line for line in lines if line.startswith("XBa")]
    # 13 is 1101 in binary, a3 down to a0
    assert address == ["XBa0 a0 high vdd vss sg13g2_buf_1", "XBa1 a1 low vdd vss sg13g2_buf_1",
                       "XBa2 a2 high vdd vss sg13g2_buf_1", "XBa3 a3 high vdd vss sg13g2_buf_1"]
    assert "XBwl_en wl_en wl_s vdd vss sg13g2_buf_1" in lines
    assert len([line for line in lines if line.startswith("XWLD")]) == access.ROWS
    assert ".ic v(xcol.xsa.lat)=1.2 v(xcol.xsa.lat_n)=0" in text


def test_deck_loads_carry_the_other_fifteen_columns():
    lines = read_deck(15, 0, "read_row15_q0").splitlines()
    assert "CL_sae   sae       vss 1.5e-13" in lines
    assert "CL_pre_n pre_n_col vss 3e-14" in lines
    assert "CL_wl15 wl15 vss 4.5e-14" in lines
    assert "CL_dout dout vss 6e-15" in lines
    assert "XD_sae   sae_pin sae       vddp vss control_driver" in lines
    assert "XISO sense high dout vdd vss isolation_gate" in lines


def test_deck_without_a_load_fails():
    for name in access.LOADS:
        loads = dict(LOADS)
        del loads[name]
        with pytest.raises(SimulationError):
            read_deck(15, 0, "read", loads)
    with pytest.raises(SimulationError):
        read_deck(15, 0, "read", dict(LOADS, sae=0.0))


def test_deck_centres_the_sense_edge():
    text = read_deck(15, 0, "read_row15_q0")
    assert "Vsae sae_s 0 pwl(0 0 1.7500e-09 0 1.8500e-09 1.2)" in text


def test_deck_refuses_a_cell_outside_the_column():
    with pytest.raises(ValueError):
        read_deck(16, 0, "read")


# ============================================================================
# Top-level wires and loads
# ============================================================================

def test_spice_numbers():
    assert access.spice_number("5f") == pytest.approx(5e-15)
    assert access.spice_number("2.5e-15") == pytest.approx(2.5e-15)
    assert access.spice_number("24F") == pytest.approx(24e-15)
    with pytest.raises(SimulationError):
        access.spice_number("5 fF")


def test_top_wires_of_the_macro_netlist():
    wires = access.read_top_wires()
    assert wires["sae"] == pytest.approx(5e-15)
    assert wires["dout0"] == pytest.approx(4e-15)
    assert set(wires) == set(access.WIRED)


def test_top_level_without_a_wire_fails():
    text = access.TOP.read_text().replace("CW_sae ", "* CW_sae ")
    with pytest.raises(SimulationError):
        access.top_wires(text)
    with pytest.raises(SimulationError):
        access.read_top_wires(access.TOP.parent / "nokit.spice")


def test_loads_from_the_charges():
    values = {"q_pre_n": -2.4e-15, "q_wl": -3.6e-15, "q_sae": -12e-15}
    values.update({f"q_dout{bit}": -6e-15 for bit in range(access.COLUMNS)})
    values["q_dout7"] = -8.4e-15
    loads = access.loads_from(values, VDD)
    assert loads["pre_n"] == pytest.approx(2e-15)
    assert loads["wl"] == pytest.approx(3e-15)
    assert loads["sae"] == pytest.approx(10e-15)
    # the largest of the self-test's inputs, wherever it lies
    assert loads["dout"] == pytest.approx(7e-15)
    values["q_dout7"], values["q_dout0"] = values["q_dout0"], values["q_dout7"]
    assert access.loads_from(values, VDD)["dout"] == pytest.approx(7e-15)


def test_loads_of_the_wrong_sign_or_missing_fail():
    values = {"q_pre_n": -2.4e-15, "q_wl": -3.6e-15, "q_sae": 12e-15}
    values.update({f"q_dout{bit}": -6e-15 for bit in range(access.COLUMNS)})
    with pytest.raises(SimulationError):
        access.loads_from(values, VDD)
    values["q_sae"] = -12e-15
    del values["q_dout15"]
    with pytest.raises(SimulationError):
        access.loads_from(values, VDD)


def test_load_decks_measure_each_port_in_its_own_window():
    text = access.column_load_deck("* preamble", VDD, 0, 0, "loads_column")
    assert ".meas tran q_pre_n integ i(Vpre) from=1.5000e-10 to=6.5000e-10" in text
    assert ".meas tran q_wl integ i(Vwl) from=6.5000e-10 to=1.1500e-09" in text
    assert ".meas tran q_sae integ i(Vsae) from=1.1500e-09 to=1.6500e-09" in text
    assert "Vwl wl0 0 pwl(0 0 7.0000e-10 0 8.0000e-10 1.2)" in text
    selftest = access.selftest_load_deck("* preamble", VDD, "loads_selftest")
    assert selftest.count(" integ i(Vdout") == access.COLUMNS
    assert "Vdout15 bist_dout15 0 pwl(" in selftest
    # the 16 dout inputs share the first slot's window
    assert ".meas tran q_dout15 integ i(Vdout15) from=1.5000e-10 to=6.5000e-10" in selftest
    assert ".tran 5e-12 5.0000e-10 0 1e-11" in selftest
    assert ".tran 5e-12 1.5000e-09 0 1e-11" in text
