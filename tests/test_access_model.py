# ----------------------------------------------------------------------------
# test_access_model.py    access model terms, decks and readings
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from acacia import access, access_model, waveform
from acacia.ngspice import SimulationError

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2


# ============================================================================
# Model
# ============================================================================

def test_access_time_known_answer():
    # 100 ps of split, 0.5 ns of sensing, 0.1 ns more from the tracked
    # split and 0.2 ns through the isolation gate
    assert access_model.access_time(100e-12, 0.5e-9, 0.1e-9, 0.2e-9) == \
        pytest.approx(0.9e-9, rel=1e-12)
    assert access_model.access_time(200e-12, 0.5e-9, 0.1e-9, 0.2e-9) == \
        pytest.approx(1.0e-9, rel=1e-12)
    assert access_model.access_time(100e-12, 0.5e-9, -0.1e-9, 0.4e-9) == \
        pytest.approx(0.9e-9, rel=1e-12)


@pytest.mark.parametrize("terms", [(0.0, 0.5e-9, 0.0, 0.2e-9),
                                   (100e-12, 0.0, 0.1e-9, 0.2e-9),
                                   (100e-12, 0.5e-9, 0.0, 0.0),
                                   (100e-12, 0.5e-9, 0.0, -0.2e-9)])
def test_access_time_refuses_a_term_that_is_not_positive(terms):
    with pytest.raises(SimulationError):
        access_model.access_time(*terms)


@pytest.mark.parametrize("track", [-0.5e-9, -0.6e-9, float("nan"), float("inf")])
def test_access_time_refuses_a_track_term_that_leaves_no_sense_delay(track):
    with pytest.raises(SimulationError, match="t_track"):
        access_model.access_time(100e-12, 0.5e-9, track, 0.2e-9)


# 30 fF split by 100 mV at 30 uA takes 100 ps from a wordline step
LINEAR = ([0.0, VDD], [0.0, 1.0])


def wordline(points, stop=3e-9):
    """Wordline on a 1 ps grid from (ns, volts) points."""
    time = np.linspace(0, stop, int(round(stop / 1e-12)) + 1)
    times, levels = zip(*points)
    return time, np.interp(time, np.array(times) * 1e-9, levels)


def test_split_of_a_wordline_step_is_the_charge_over_the_current():
    time, volts = wordline([(0, 0), (1.0, 0), (1.001, VDD), (3, VDD)])
    split = access_model.bitline_split(30e-15, 0.1, 30e-6, time, volts, *LINEAR, VDD)
    assert split == pytest.approx(100e-12, abs=1e-12)
    split = access_model.bitline_split(60e-15, 0.1, 30e-6, time, volts, *LINEAR, VDD)
    assert split == pytest.approx(200e-12, abs=1e-12)


def test_split_of_a_linear_ramp_about_its_midpoint():
    # a current that ramps with the wordline over 100 ps, centred on its
    # 50 % point, has taken as much charge 50 ps later as a step would
    time, volts = wordline([(0, 0), (1.0, 0), (1.1, VDD), (3, VDD)])
    split = access_model.bitline_split(30e-15, 0.1, 30e-6, time, volts, *LINEAR, VDD)
    assert split == pytest.approx(100e-12, abs=1e-12)
    # a ramp over W = 400 ps has taken (W/2 + x)^2 / (2W) of step charge
    # x after its midpoint, which is 100 ps at x = (sqrt(8 W 100 ps) - W)/2
    time, volts = wordline([(0, 0), (1.0, 0), (1.4, VDD), (3, VDD)])
    split = access_model.bitline_split(30e-15, 0.1, 30e-6, time, volts, *LINEAR, VDD)
    assert split == pytest.approx((np.sqrt(8 * 400e-12 * 100e-12) - 400e-12) / 2, abs=1e-12)
    # and 50 ps of step charge at W/8 + x/2 + x^2/(2W) = 50 ps, x = 0
    split = access_model.bitline_split(15e-15, 0.1, 30e-6, time, volts, *LINEAR, VDD)
    assert split == pytest.approx(0.0, abs=1e-12)


def test_split_of_a_cell_with_a_threshold_lags_the_wordline():
    # no current below half the supply, then linear to I_read: on a 200 ps
    # ramp from 1.0 ns the current starts at 1.1 ns and is full at 1.2 ns,
    # 50 ps of step charge later than a step at 1.1 ns
    curve = ([0.0, VDD / 2, VDD], [0.0, 0.0, 1.0])
    time, volts = wordline([(0, 0), (1.0, 0), (1.2, VDD), (3, VDD)])
    split = access_model.bitline_split(30e-15, 0.1, 30e-6, time, volts, *curve, VDD)
    assert split == pytest.approx(150e-12, abs=1e-12)


def test_split_past_the_end_of_the_wordline_run():
    time, volts = wordline([(0, 0), (1.0, 0), (1.001, VDD), (3, VDD)])
    split = access_model.bitline_split(30e-15, 10.0, 30e-6, time, volts, *LINEAR, VDD)
    assert split == pytest.approx(10e-9, abs=1e-12)
    time, volts = wordline([(0, 0), (1.0, 0), (1.001, 0.8 * VDD), (3, 0.8 * VDD)])
    with pytest.raises(SimulationError, match="0.80 of I_read"):
        access_model.bitline_split(30e-15, 10.0, 30e-6, time, volts, *LINEAR, VDD)


def test_split_of_a_wordline_that_stays_low_fails():
    time, volts = wordline([(0, 0), (3, 0.4 * VDD)])
    with pytest.raises(SimulationError, match="never reaches 50 %"):
        access_model.bitline_split(30e-15, 0.1, 30e-6, time, volts, *LINEAR, VDD)


@pytest.mark.parametrize("terms", [(0.0, 0.1, 30e-6), (30e-15, 0.0, 30e-6),
                                   (30e-15, 0.1, -30e-6)])
def test_split_refuses_a_term_that_is_not_positive(terms):
    time, volts = wordline([(0, 0), (1.0, 0), (1.001, VDD), (3, VDD)])
    with pytest.raises(SimulationError, match="not positive"):
        access_model.bitline_split(*terms, time, volts, *LINEAR, VDD)


def cell_run(data=0, scale=40e-6, q_end=None):
    """Cell run of row 15 on a 10 ps grid: the wordline ramps from 0 at
    0.5 ns to vdd at 4.5 ns and holds, and the cell's current is scale x
    (V_wl / vdd)^2 out of the bitline's source."""
    time = np.linspace(0, 5.5e-9, 551)
    wl = np.interp(time, [0, 0.5e-9, 4.5e-9, 5.5e-9], [0, 0, VDD, VDD])
    low, high = (0.1, VDD) if data == 0 else (VDD, 0.1)
    if q_end is not None:
        low = q_end
    return {"time": time, "v(wl15)": wl, "i(vline)": -scale * (wl / VDD) ** 2,
            "v(xcol.xc15_q)": np.full_like(time, low),
            "v(xcol.xc15_qb)": np.full_like(time, high)}


def test_cell_curve_known_answer():
    volts, share, i_read = access_model.cell_curve(cell_run(), 15, 0, VDD, True)
    assert i_read == pytest.approx(40e-6, rel=1e-9)
    assert np.interp(VDD / 2, volts, share) == pytest.approx(0.25, abs=1e-3)
    assert share[-1] == pytest.approx(1.0, abs=1e-9)
    _, _, doubled = access_model.cell_curve(cell_run(scale=80e-6), 15, 0, VDD, True)
    assert doubled == pytest.approx(80e-6, rel=1e-9)


def test_cell_curve_of_a_one():
    table = cell_run(data=1)
    assert access_model.cell_curve(table, 15, 1, VDD, True)[2] == pytest.approx(40e-6)
    with pytest.raises(SimulationError, match="lost its data"):
        access_model.cell_curve(table, 15, 0, VDD, True)


def test_cell_curve_of_a_flipped_or_wrong_run_fails():
    with pytest.raises(SimulationError, match="no state"):
        access_model.cell_curve(cell_run(q_end=0.6), 15, 0, VDD, True)
    with pytest.raises(SimulationError, match="read current"):
        access_model.cell_curve(cell_run(scale=-40e-6), 15, 0, VDD, True)
    table = cell_run()
    table["v(wl15)"] = 0.5 * table["v(wl15)"]
    with pytest.raises(SimulationError, match="from 0 to vdd"):
        access_model.cell_curve(table, 15, 0, VDD, True)


def test_split_uses_the_access_bench_split():
    assert access_model.DV_SENSE == access.SPLIT == 0.1


def test_error_in_both_directions():
    assert access_model.error_pct(0.66e-9, 0.6e-9) == pytest.approx(10.0)
    assert access_model.error_pct(0.54e-9, 0.6e-9) == pytest.approx(10.0)
    assert access_model.error_pct(0.6e-9, 0.66e-9) == pytest.approx(100 / 11)
    with pytest.raises(SimulationError):
        access_model.error_pct(0.6e-9, 0.0)


@pytest.mark.parametrize("slow", ["row0_q0", "row15_q1", "row0_q1", "row15_q0"])
def test_worst_case_in_every_order(slow):
    results = {name: 0.5e-9 for name in ("row15_q0", "row15_q1", "row0_q0", "row0_q1")}
    results[slow] = 0.6e-9
    row, data, value = access_model.worst_case(results)
    assert access.case_name(row, data) == slow
    assert value == 0.6e-9


def test_worst_case_of_an_unknown_read_fails():
    with pytest.raises(SimulationError, match="row3_q0"):
        access_model.worst_case({"row3_q0": 1e-9})


def test_discharged_bitline():
    assert access_model.discharged_bitline(0) == ("bl", "blb")
    assert access_model.discharged_bitline(1) == ("blb", "bl")
    with pytest.raises(ValueError):
        access_model.discharged_bitline(2)


# ============================================================================
# Decks
# ============================================================================

LOADS = {"pre_n": 2.0e-15, "wl": 3.0e-15, "sae": 10.0e-15, "dout": 6.0e-15}
WIRES = {pin: 4e-15 for pin in access.WIRED}


def pin_buffers(deck):
    """Pin buffer of wl_en, pre_n and sae, by pin, with the node feeding it."""
    found = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0] in ("XBwl_en", "XBpre", "XBsae"):
            found[fields[0][2:]] = fields[2]
    return found


@pytest.mark.parametrize("data, line, other", [(0, "bl", "blb"), (1, "blb", "bl")])
def test_bitline_deck_drives_the_discharged_line(data, line, other):
    deck = access_model.bitline_deck("* preamble", VDD, 15, data, True, "model_bitline",
                                     LOADS, WIRES)
    assert f"Vline  {line}  0 dc 1.2 ac 1" in deck
    assert f"Vother {other} 0 dc 1.2 ac 0" in deck
    assert pin_buffers(deck) == {"wl_en": "low", "pre": "high", "sae": "low"}
    assert "CL_sae   sae       vss 1.5e-13" in deck


def test_read_current_deck_ramps_one_wordline():
    deck = access_model.read_current_deck("* preamble", VDD, 15, 0, True, "model_cell")
    lines = deck.splitlines()
    assert "Vwl wl15 0 pwl(0 0 5.0000e-10 0 4.5000e-09 1.2)" in lines
    assert [line for line in lines if line.startswith("Vwl")][1:] == \
        [f"Vwl{index} wl{index} 0 0" for index in range(15)]
    assert ".ic v(xcol.xc15_q)=0 v(xcol.xc15_qb)=1.2" in deck
    assert ".ic v(xcol.xc0_q)=1.2 v(xcol.xc0_qb)=0" in deck
    assert "Vline  bl  0 1.2" in deck and "Vpre pre_n 0 1.2" in deck
    assert ".tran 5e-12 5.5000e-09 0 5e-12" in deck
    assert "wrdata model_cell.txt v(wl15) i(vline) v(xcol.xc15_q) v(xcol.xc15_qb)" in deck
    assert "XWLD" not in deck


def test_wordline_deck_raises_wl_en_with_the_macro_loads():
    deck = access_model.wordline_deck("* preamble", VDD, 6, 1, True, "model_wordline",
                                      LOADS, WIRES)
    assert pin_buffers(deck) == {"wl_en": "wl_s", "pre": "high", "sae": "low"}
    assert "Vwl wl_s 0 pwl(0 0 4.5000e-10 0 5.5000e-10 1.2)" in deck
    assert "CL_wl6 wl6 vss 4.5e-14" in deck
    assert "XBa1 a1 high vdd vss sg13g2_buf_1" in deck
    assert "XBa0 a0 low vdd vss sg13g2_buf_1" in deck
    assert "wrdata model_wordline.txt v(wl6)" in deck
    assert ".tran 5e-12 3.0000e-09 0 5e-12" in deck


@pytest.mark.parametrize("data, line, other, lat", [(0, "bl", "blb", 1.2),
                                                    (1, "blb", "bl", 0)])
def test_sense_deck_presets_the_split_and_dout(data, line, other, lat):
    deck = access_model.sense_deck("* preamble", VDD, 0, data, False, "model_sense",
                                   LOADS, WIRES)
    latch = {"bl": "xcol.xsa.st", "blb": "xcol.xsa.sc"}
    assert f".ic v({line})=1.1 v({latch[line]})=1.1" in deck
    assert f".ic v({other})=1.2 v({latch[other]})=1.2" in deck
    assert f".ic v(xcol.xsa.lat)={lat:g}" in deck
    assert f"v(sense)={lat:g}" in deck and f"v(dout)={lat:g}" in deck
    assert pin_buffers(deck) == {"wl_en": "low", "pre": "high", "sae": "sae_s"}
    assert "XD_sae   sae_pin sae       vddp vss control_driver" in deck
    assert "XISO sense high dout vdd vss isolation_gate" in deck
    assert "Vsae sae_s 0 pwl(0 0 2.5000e-10 0 3.5000e-10 1.2)" in deck
    assert ".tran 5e-12 3.3000e-09 0 5e-12" in deck


def test_sense_deck_from_a_smaller_split():
    deck = access_model.sense_deck("* preamble", VDD, 0, 0, True, "model_sense_tracked",
                                   LOADS, WIRES, 0.045)
    assert ".ic v(bl)=1.155 v(xcol.xsa_st)=1.155" in deck
    assert ".ic v(blb)=1.2 v(xcol.xsa_sc)=1.2" in deck
    for split in (0.0, -0.01, 1.3):
        with pytest.raises(ValueError):
            access_model.sense_deck("* preamble", VDD, 0, 0, True, "model_sense", LOADS,
                                    WIRES, split)


@pytest.mark.parametrize("data, line, other", [(0, "bl", "blb"), (1, "blb", "bl")])
def test_tracking_deck_opens_the_wordline_with_sae_low(data, line, other):
    deck = access_model.tracking_deck("* preamble", VDD, 15, data, True, "model_tracking",
                                      LOADS, WIRES)
    assert pin_buffers(deck) == {"wl_en": "high", "pre": "high", "sae": "low"}
    assert ".ic v(bl)=1.2 v(xcol.xsa_st)=1.2" in deck
    assert ".ic v(blb)=1.2 v(xcol.xsa_sc)=1.2" in deck
    assert "Vline" not in deck and "Vother" not in deck
    assert ".tran 5e-12 1.0000e-09 0 5e-12" in deck
    assert "wrdata model_tracking.txt v(bl) v(blb) v(xcol.xsa_st) v(xcol.xsa_sc)" in deck


def test_sense_deck_names_flat_latch_nodes():
    deck = access_model.sense_deck("* preamble", VDD, 15, 1, True, "model_sense", LOADS,
                                   WIRES)
    assert ".ic v(blb)=1.1 v(xcol.xsa_sc)=1.1" in deck
    assert "v(xcol.xsa_st) v(xcol.xsa_sc)" in deck


# ============================================================================
# Readings
# ============================================================================

def test_bitline_capacitance_from_the_log_case():
    assert access_model.bitline_capacitance(CASES / "model_bitline.log") == \
        pytest.approx(35.009241725e-15, rel=1e-9)


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="c_bl"):
        access_model.bitline_capacitance(CASES / "model_bitline_garbled.log")
    with pytest.raises(SimulationError, match="does not exist"):
        access_model.bitline_capacitance(tmp_path / "model_bitline.log")


def sense_case():
    """bl and st 100 mV below blb and sc, sae at 50 % at 0.5 ns, the
    column's output falling through 50 % at 0.9 ns and the dout pin at
    1.05 ns."""
    return waveform.read_table(CASES / "model_sense_q0.txt", access_model.sense_columns(True))


def test_preset_split_known_answer():
    found = access_model.preset_split(sense_case(), 0, True)
    assert found == pytest.approx({"bitline": 0.1, "latch": 0.1}, abs=1e-9)


def test_preset_split_toward_the_other_data_fails():
    with pytest.raises(SimulationError, match="bitline split is -100.0 mV"):
        access_model.preset_split(sense_case(), 1, True)


@pytest.mark.parametrize("name, column, value", [("bitline", "v(bl)", 1.05),
                                                 ("bitline", "v(blb)", 1.3),
                                                 ("latch", "v(xcol.xsa_st)", 1.2),
                                                 ("latch", "v(xcol.xsa_sc)", 1.1)])
def test_preset_split_that_missed_its_net_fails(name, column, value):
    table = dict(sense_case())
    table[column] = np.full_like(table["time"], value)
    with pytest.raises(SimulationError, match=f"the {name} split"):
        access_model.preset_split(table, 0, True)


def test_sense_case_missing_a_column_fails(tmp_path):
    garbled = tmp_path / "sense.txt"
    garbled.write_text((CASES / "model_sense_q0.txt").read_text().replace("xsa_sc", "xsa_sx"))
    with pytest.raises(SimulationError, match="lacks"):
        waveform.read_table(garbled, access_model.sense_columns(True))


def test_preset_split_of_a_smaller_split():
    table = dict(sense_case())
    for name in ("v(bl)", "v(xcol.xsa_st)"):
        table[name] = table[name] + 0.055
    found = access_model.preset_split(table, 0, True, 0.045)
    assert found == pytest.approx({"bitline": 0.045, "latch": 0.045}, abs=1e-9)
    with pytest.raises(SimulationError, match="not 100 mV"):
        access_model.preset_split(table, 0, True)


def tracking_case():
    """bl falls 1 mV/ps from 1.2 V, st follows it 50 ps late, blb and sc
    stay at 1.2 V: the bitline split reaches 100 mV at 100 ps, when the
    latch split is 50 mV."""
    return waveform.read_table(CASES / "model_tracking_q0.txt",
                               access_model.tracking_columns(True))


def test_tracked_split_known_answer():
    assert access_model.tracked_split(tracking_case(), 0, True) == pytest.approx(0.05,
                                                                                 abs=1e-6)


def test_tracked_split_of_a_one():
    table = dict(tracking_case())
    table["v(bl)"], table["v(blb)"] = table["v(blb)"], table["v(bl)"]
    table["v(xcol.xsa_st)"], table["v(xcol.xsa_sc)"] = (table["v(xcol.xsa_sc)"],
                                                        table["v(xcol.xsa_st)"])
    assert access_model.tracked_split(table, 1, True) == pytest.approx(0.05, abs=1e-6)


def test_tracked_split_toward_the_other_data_fails():
    with pytest.raises(SimulationError, match="never reaches"):
        access_model.tracked_split(tracking_case(), 1, True)


def test_tracked_split_with_latch_and_bitline_swapped_fails():
    table = dict(tracking_case())
    table["v(bl)"], table["v(xcol.xsa_st)"] = table["v(xcol.xsa_st)"], table["v(bl)"]
    with pytest.raises(SimulationError, match="latch split is 150.0 mV"):
        access_model.tracked_split(table, 0, True)


def test_tracked_split_with_the_latch_the_wrong_way_fails():
    table = dict(tracking_case())
    table["v(xcol.xsa_sc)"] = table["v(xcol.xsa_st)"] - 0.01
    with pytest.raises(SimulationError, match="latch split is -10.0 mV"):
        access_model.tracked_split(table, 0, True)


def test_tracking_case_missing_a_column_fails(tmp_path):
    garbled = tmp_path / "tracking.txt"
    garbled.write_text((CASES / "model_tracking_q0.txt").read_text().replace("xsa_st", "xsa_s"))
    with pytest.raises(SimulationError, match="lacks"):
        waveform.read_table(garbled, access_model.tracking_columns(True))
    with pytest.raises(SimulationError, match="does not exist"):
        waveform.read_table(tmp_path / "none.txt", access_model.tracking_columns(True))


def test_sense_delay_known_answer():
    assert access_model.sense_delay(sense_case(), 0, VDD) == pytest.approx(0.4e-9, abs=1e-13)


def test_sense_delay_of_a_rising_output():
    table = dict(sense_case())
    table["v(sense)"] = VDD - table["v(sense)"]
    assert access_model.sense_delay(table, 1, VDD) == pytest.approx(0.4e-9, abs=1e-13)
    with pytest.raises(SimulationError, match="does not read 0"):
        access_model.sense_delay(table, 0, VDD)


def test_sense_delay_of_a_wrong_read_fails():
    with pytest.raises(SimulationError, match="does not read 1"):
        access_model.sense_delay(sense_case(), 1, VDD)


def test_sense_delay_without_an_output_edge_fails():
    table = dict(sense_case())
    table["v(sense)"] = np.full_like(table["time"], VDD)
    with pytest.raises(SimulationError):
        access_model.sense_delay(table, 0, VDD)


def test_sense_delay_counts_from_the_last_output_edge():
    table = dict(sense_case())
    time = table["time"]
    table["v(sense)"] = np.interp(time, [0, 0.8e-9, 0.85e-9, 0.9e-9, 0.95e-9, 1.0e-9, 4.5e-9],
                                  [VDD, VDD, 0.0, 0.0, VDD, 0.0, 0.0])
    later = access_model.sense_delay(table, 0, VDD)
    assert later == pytest.approx(0.475e-9, abs=1e-13)


def test_isolation_delay_known_answer():
    assert access_model.isolation_delay(sense_case(), 0, VDD) == \
        pytest.approx(0.15e-9, abs=1e-13)
    table = dict(sense_case())
    table["v(sense)"], table["v(dout)"] = VDD - table["v(sense)"], VDD - table["v(dout)"]
    assert access_model.isolation_delay(table, 1, VDD) == pytest.approx(0.15e-9, abs=1e-13)


def test_isolation_delay_with_the_pin_first_or_wrong_fails():
    table = dict(sense_case())
    table["v(sense)"], table["v(dout)"] = table["v(dout)"], table["v(sense)"]
    with pytest.raises(SimulationError, match="before"):
        access_model.isolation_delay(table, 0, VDD)
    table = dict(sense_case())
    table["v(dout)"] = np.full_like(table["time"], VDD)
    with pytest.raises(SimulationError, match="dout pin does not read 0"):
        access_model.isolation_delay(table, 0, VDD)


def read_case():
    """Read of q = 0 at row 15: wordline at 50 % at 1.1 ns, split of
    100 mV at 1.2 ns, sae at 50 % at 1.2 ns, dout at 50 % at 1.5 ns."""
    return waveform.read_table(CASES / "access_read_q0.txt", access.columns(15))


def with_sae(table, points):
    """Copy of a table on a 10 ps grid with sae redrawn from (ns, volts)
    points."""
    time = np.linspace(0, table["time"][-1], 1201)
    copy = {name: np.interp(time, table["time"], values) for name, values in table.items()}
    times, levels = zip(*points)
    copy["v(sae)"] = np.interp(time, np.array(times) * 1e-9, levels)
    return copy


def test_transistor_intervals_known_answer():
    split, sense = access_model.transistor_intervals(read_case(), read_case(), 15, 0, VDD)
    assert split == pytest.approx(100e-12, abs=1e-15)
    assert sense == pytest.approx(300e-12, abs=1e-15)


def test_transistor_intervals_take_the_split_from_the_split_run():
    # in the split run bl reaches the 100 mV split 50 ps later, at 1.25 ns
    early = read_case()
    late = dict(early)
    late["v(bl)"] = np.interp(early["time"], early["time"] + 50e-12, early["v(bl)"])
    split, sense = access_model.transistor_intervals(late, early, 15, 0, VDD)
    assert split == pytest.approx(150e-12, abs=1e-15)
    assert sense == pytest.approx(300e-12, abs=1e-15)
    split, sense = access_model.transistor_intervals(early, late, 15, 0, VDD)
    assert split == pytest.approx(100e-12, abs=1e-15)


def test_transistor_intervals_with_a_later_sae():
    table = with_sae(read_case(), [(0, 0), (1.25, 0), (1.35, VDD), (12, VDD)])
    split, sense = access_model.transistor_intervals(read_case(), table, 15, 0, VDD)
    assert split == pytest.approx(100e-12, abs=1e-15)
    assert sense == pytest.approx(200e-12, abs=1e-15)


def test_transistor_intervals_of_a_wrong_read_fail():
    with pytest.raises(SimulationError, match="no valid dout"):
        access_model.transistor_intervals(read_case(), read_case(), 15, 1, VDD)


def test_transistor_intervals_without_a_split_fail():
    table = dict(read_case())
    table["v(bl)"] = table["v(blb)"] - 0.05
    with pytest.raises(SimulationError, match="never splits"):
        access_model.transistor_intervals(table, read_case(), 15, 0, VDD)


def test_transistor_intervals_with_sae_after_dout_fail():
    table = with_sae(read_case(), [(0, 0), (1.55, 0), (1.65, VDD), (12, VDD)])
    with pytest.raises(SimulationError, match="out of order"):
        access_model.transistor_intervals(read_case(), table, 15, 0, VDD)


# ============================================================================
# Bench
# ============================================================================

def test_bench_script_exits_nonzero_without_environment():
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_")}
    environ["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not re.search(r"^\w+ = ", result.stdout, re.M)
