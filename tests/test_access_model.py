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
    # 30 fF split by 100 mV at 30 uA takes 100 ps, then 0.5 ns of sensing
    # and 0.1 ns more from the tracked split
    assert access_model.access_time(30e-15, 0.1, 30e-6, 0.5e-9, 0.1e-9) == \
        pytest.approx(0.7e-9, rel=1e-12)
    assert access_model.access_time(60e-15, 0.1, 30e-6, 0.5e-9, 0.1e-9) == \
        pytest.approx(0.8e-9, rel=1e-12)
    assert access_model.access_time(30e-15, 0.1, 60e-6, 0.5e-9, 0.1e-9) == \
        pytest.approx(0.65e-9, rel=1e-12)
    assert access_model.access_time(30e-15, 0.1, 30e-6, 0.5e-9, 0.2e-9) == \
        pytest.approx(0.8e-9, rel=1e-12)
    assert access_model.access_time(30e-15, 0.1, 30e-6, 0.5e-9, -0.1e-9) == \
        pytest.approx(0.5e-9, rel=1e-12)


@pytest.mark.parametrize("terms", [(0.0, 0.1, 30e-6, 0.5e-9, 0.0),
                                   (30e-15, 0.1, -30e-6, 0.5e-9, 0.0),
                                   (30e-15, 0.1, 30e-6, 0.0, 0.1e-9),
                                   (30e-15, 0.0, 30e-6, 0.5e-9, 0.0)])
def test_access_time_refuses_a_term_that_is_not_positive(terms):
    with pytest.raises(SimulationError):
        access_model.access_time(*terms)


@pytest.mark.parametrize("track", [-0.5e-9, -0.6e-9, float("nan"), float("inf")])
def test_access_time_refuses_a_track_term_that_leaves_no_sense_delay(track):
    with pytest.raises(SimulationError, match="t_track"):
        access_model.access_time(30e-15, 0.1, 30e-6, 0.5e-9, track)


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

@pytest.mark.parametrize("data, line, other", [(0, "bl", "blb"), (1, "blb", "bl")])
def test_bitline_deck_drives_the_discharged_line(data, line, other):
    deck = access_model.bitline_deck("* preamble", VDD, 15, data, True, "model_bitline")
    assert f"Vline  {line}  0 dc 1.2 ac 1" in deck
    assert f"Vother {other} 0 dc 1.2 ac 0" in deck
    assert "XBpre pre_n high  vdd vss sg13g2_buf_1" in deck
    assert not [line for line in deck.splitlines()
                if line.startswith("XBwl") and " high " in line]


def test_read_current_deck_raises_one_wordline():
    deck = access_model.read_current_deck("* preamble", VDD, 15, 0, True, "model_cell")
    raised = [line for line in deck.splitlines() if line.startswith("XBwl") and " high " in line]
    assert raised == ["XBwl15 wlin15 high vdd vss sg13g2_buf_1"]
    assert ".ic v(xcol.xc15_q)=0 v(xcol.xc15_qb)=1.2" in deck
    assert ".ic v(xcol.xc0_q)=1.2 v(xcol.xc0_qb)=0" in deck
    assert "Vline  bl  0 1.2" in deck


@pytest.mark.parametrize("data, line, other, lat", [(0, "bl", "blb", 1.2),
                                                    (1, "blb", "bl", 0)])
def test_sense_deck_presets_the_split_and_dout(data, line, other, lat):
    deck = access_model.sense_deck("* preamble", VDD, 0, data, False, "model_sense")
    latch = {"bl": "xcol.xsa.st", "blb": "xcol.xsa.sc"}
    assert f".ic v({line})=1.1 v({latch[line]})=1.1" in deck
    assert f".ic v({other})=1.2 v({latch[other]})=1.2" in deck
    assert f".ic v(xcol.xsa.lat)={lat:g}" in deck
    assert f"v(dout)={lat:g}" in deck
    assert "Icell" not in deck
    assert not [line for line in deck.splitlines()
                if line.startswith("XBwl") and " high " in line]
    assert "Vsae sae_s 0 pwl(0 0 2.5000e-10 0 3.5000e-10 1.2)" in deck
    assert ".tran 5e-12 3.3000e-09 0 5e-12" in deck


def test_sense_deck_from_a_smaller_split():
    deck = access_model.sense_deck("* preamble", VDD, 0, 0, True, "model_sense_tracked",
                                   0.045)
    assert ".ic v(bl)=1.155 v(xcol.xsa_st)=1.155" in deck
    assert ".ic v(blb)=1.2 v(xcol.xsa_sc)=1.2" in deck
    for split in (0.0, -0.01, 1.3):
        with pytest.raises(ValueError):
            access_model.sense_deck("* preamble", VDD, 0, 0, True, "model_sense", split)


@pytest.mark.parametrize("data, line, other", [(0, "bl", "blb"), (1, "blb", "bl")])
def test_tracking_deck_opens_the_wordline_with_sae_low(data, line, other):
    deck = access_model.tracking_deck("* preamble", VDD, 15, data, True, "model_tracking")
    raised = [line for line in deck.splitlines() if line.startswith("XBwl") and " high " in line]
    assert raised == ["XBwl15 wlin15 high vdd vss sg13g2_buf_1"]
    assert "Vsae sae_s 0 0" in deck
    assert "XBpre pre_n high  vdd vss sg13g2_buf_1" in deck
    assert ".ic v(bl)=1.2 v(xcol.xsa_st)=1.2" in deck
    assert ".ic v(blb)=1.2 v(xcol.xsa_sc)=1.2" in deck
    assert "Vline" not in deck and "Vother" not in deck
    assert ".tran 5e-12 1.0000e-09 0 5e-12" in deck
    assert "wrdata model_tracking.txt v(bl) v(blb) v(xcol.xsa_st) v(xcol.xsa_sc)" in deck


def test_sense_deck_names_flat_latch_nodes():
    deck = access_model.sense_deck("* preamble", VDD, 15, 1, True, "model_sense")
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


def test_read_current_sign_and_state():
    # source current flows into the source's plus node, so the cell's pull reads negative
    assert access_model.read_current({"i_line": -53.8e-6, "q_cell": 0.16, "qb_cell": 1.2},
                                     0, VDD) == pytest.approx(53.8e-6)
    assert access_model.read_current({"i_line": -30e-6, "q_cell": 1.2, "qb_cell": 0.2},
                                     1, VDD) == pytest.approx(30e-6)
    with pytest.raises(SimulationError, match="read current"):
        access_model.read_current({"i_line": 53.8e-6, "q_cell": 0.16, "qb_cell": 1.2}, 0, VDD)


def test_read_current_of_a_flipped_cell_fails():
    with pytest.raises(SimulationError, match="lost its data"):
        access_model.read_current({"i_line": -53.8e-6, "q_cell": 1.2, "qb_cell": 0.2}, 0, VDD)
    with pytest.raises(SimulationError, match="no state"):
        access_model.read_current({"i_line": -53.8e-6, "q_cell": 0.6, "qb_cell": 0.6}, 0, VDD)
    with pytest.raises(SimulationError, match="lacks"):
        access_model.read_current({"i_line": -53.8e-6, "q_cell": 0.16}, 0, VDD)


def sense_case():
    """bl and st 100 mV below blb and sc, sae at 50 % at 0.5 ns, dout
    falling through 50 % at 0.9 ns."""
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


def test_sense_delay_of_a_rising_dout():
    table = dict(sense_case())
    table["v(dout)"] = VDD - table["v(dout)"]
    assert access_model.sense_delay(table, 1, VDD) == pytest.approx(0.4e-9, abs=1e-13)
    with pytest.raises(SimulationError, match="does not read 0"):
        access_model.sense_delay(table, 0, VDD)


def test_sense_delay_of_a_wrong_read_fails():
    with pytest.raises(SimulationError, match="does not read 1"):
        access_model.sense_delay(sense_case(), 1, VDD)


def test_sense_delay_without_a_dout_edge_fails():
    table = dict(sense_case())
    table["v(dout)"] = np.full_like(table["time"], VDD)
    with pytest.raises(SimulationError):
        access_model.sense_delay(table, 0, VDD)


def test_sense_delay_counts_from_the_last_dout_edge():
    table = dict(sense_case())
    time = table["time"]
    table["v(dout)"] = np.interp(time, [0, 0.8e-9, 0.85e-9, 0.9e-9, 0.95e-9, 1.0e-9, 4.5e-9],
                                 [VDD, VDD, 0.0, 0.0, VDD, 0.0, 0.0])
    later = access_model.sense_delay(table, 0, VDD)
    assert later == pytest.approx(0.475e-9, abs=1e-13)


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
