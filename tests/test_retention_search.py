# ----------------------------------------------------------------------------
# test_retention_search.py    DRV, V_Q8 and V_RET from recorded runs
# ----------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from acacia import retention, retention_search as search
from acacia.ngspice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, name, text=None, case=None):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    target = folder / "spec" / "values.csv"
    if case:
        shutil.copy(CASES / case, target)
    else:
        target.write_text(text)
    return folder


def sleep_rows(corner, vdda, charges):
    return "".join(f"sleep_qcrit_{site},{corner} vdd={vdda},{charge},fC,schematic\n"
                   for site, charge in zip(search.SITES, charges))


# ============================================================================
# Retention level
# ============================================================================

@pytest.mark.parametrize("drv, v_q8, level", [
    (0.16, 0.95, 1.03),     # 0.97 / 0.95 = 1.0211
    (0.16, 1.00, 1.08),     # 1.02 / 0.95 = 1.0737
    (0.16, 0.93, 1.00),     # exactly on the grid
    (0.95, 0.50, 1.11),     # the DRV bound: 1.05 / 0.95 = 1.1053
])
def test_retention_level(drv, v_q8, level):
    assert search.retention_level(drv, v_q8) == pytest.approx(level, abs=1e-9)
    assert retention.low_end(level) >= max(drv + 0.1, v_q8 + 0.02) - 1e-9
    assert retention.low_end(level - 0.01) < max(drv + 0.1, v_q8 + 0.02)


def test_retention_level_refuses_bad_input():
    with pytest.raises(ValueError):
        search.retention_level(0.2, 0.9, tolerance=1.5)
    with pytest.raises(ValueError):
        search.retention_level(-0.2, 0.9)


def test_retention_module_levels():
    assert retention.low_end(1.05) == pytest.approx(0.9975)
    assert retention.hold_level(1.05) == pytest.approx(0.8975)


# ============================================================================
# Data retention voltage
# ============================================================================

def test_drv_case_picks_the_highest_sample(tmp_path):
    folder = run_folder(tmp_path, "drv-tt", case="retention_drv_values.csv")
    by_corner = search.drv_by_corner(search.read_values(folder), samples=3)
    assert by_corner["tt"] == (0.1588, "tt sample 2")


@pytest.mark.parametrize("order", [(0.21, 0.17), (0.17, 0.21)])
def test_worst_drv_in_both_orders(tmp_path, order):
    text = HEADER + "".join(f"drv,{corner} sample 1,{value},V,schematic\n"
                            for corner, value in zip(("ss_cold", "ff_hot"), order))
    rows = search.read_values(run_folder(tmp_path, "drv", text))
    value, corner = search.worst_drv(search.drv_by_corner(rows, 1), ["ss_cold", "ff_hot"])
    assert value == 0.21
    assert corner == ("ss_cold" if order[0] > order[1] else "ff_hot")


def test_drv_needs_every_sample_and_corner(tmp_path):
    rows = search.read_values(run_folder(tmp_path, "drv", case="retention_drv_values.csv"))
    with pytest.raises(SimulationError, match="3 drv samples, not 30"):
        search.drv_by_corner(rows, samples=30)
    with pytest.raises(SimulationError, match="no drv at ff_hot"):
        search.worst_drv(search.drv_by_corner(rows, 3), ["tt", "ff_hot"])


# ============================================================================
# Critical charge against vdda
# ============================================================================

def test_qcrit_case_gives_v_q8(tmp_path):
    rows = search.read_values(run_folder(tmp_path, "q", case="retention_qcrit_values.csv"))
    table = search.qcrit_table(rows)
    assert table[("tt", 0.9)]["p1"] == 5.76
    assert search.worst_site(table, ["tt"], 0.9) == (5.76, "tt", "p1")
    assert search.lowest_level(table, ["tt"]) == 1.0


@pytest.mark.parametrize("first, second", [((9.0, 7.5), "sf_cold"), ((7.5, 9.0), "tt")])
def test_worst_site_in_both_orders(tmp_path, first, second):
    text = HEADER + sleep_rows("tt", 1.0, (100, first[1], 12, 13)) \
        + sleep_rows("sf_cold", 1.0, (100, first[0], 12, 13))
    table = search.qcrit_table(search.read_values(run_folder(tmp_path, "q", text)))
    charge, corner, site = search.worst_site(table, ["tt", "sf_cold"], 1.0)
    assert (charge, site) == (7.5, "p1")
    assert corner == ("tt" if first[1] < first[0] else "sf_cold")


def test_v_q8_holds_at_every_level_above(tmp_path):
    # 0.9 V passes, 0.95 V misses, so the lowest level is 1.0 V
    text = HEADER + sleep_rows("tt", 0.9, (100, 8.5, 12, 13)) \
        + sleep_rows("tt", 0.95, (100, 7.9, 12, 13)) \
        + sleep_rows("tt", 1.0, (100, 9.0, 12, 13))
    table = search.qcrit_table(search.read_values(run_folder(tmp_path, "q", text)))
    assert search.lowest_level(table, ["tt"]) == 1.0


def test_missing_value_counts_as_a_miss(tmp_path):
    text = HEADER + sleep_rows("tt", 0.9, (100, 9, 12, 13)) \
        + sleep_rows("tt", 1.0, (100, 9, 12, 13)) \
        + sleep_rows("ss_cold", 1.0, (100, 9, 12, 13))
    table = search.qcrit_table(search.read_values(run_folder(tmp_path, "q", text)))
    assert search.worst_site(table, ["tt", "ss_cold"], 0.9) == (None, "ss_cold", "n1")
    assert search.lowest_level(table, ["tt", "ss_cold"]) == 1.0


def test_no_level_keeps_the_limit(tmp_path):
    text = HEADER + sleep_rows("tt", 1.2, (100, 7.9, 12, 13))
    table = search.qcrit_table(search.read_values(run_folder(tmp_path, "q", text)))
    with pytest.raises(SimulationError, match="no level"):
        search.lowest_level(table, ["tt"])


# ============================================================================
# Garbled input
# ============================================================================

@pytest.mark.parametrize("text, message", [
    ("row,where,value\ndrv,tt sample 1,0.15\n", "columns"),
    (HEADER + "drv,tt sample 1,failed,V,schematic\n", "reads 'failed'"),
    (HEADER + "sleep_qcrit_p1,tt,9.0,fC,schematic\n", "no vdd="),
])
def test_garbled_values_fail(tmp_path, text, message):
    folder = run_folder(tmp_path, "bad", text)
    with pytest.raises(SimulationError, match=message):
        search.qcrit_table(search.read_values(folder))


def test_missing_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        search.read_values(tmp_path / "none")


def test_record_from_the_command_line(tmp_path, capsys):
    text = (CASES / "retention_sleep_command.log").read_text()
    sweep = sleep_run(tmp_path, "coarse", "tt_vdd_0.9", text)
    sleep_run(tmp_path, "coarse", "tt_vdd_1.0", text.replace("5.76", "11.6"))
    search.main(["qcrit", str(sweep), "--corners", "tt"])
    out = capsys.readouterr().out
    assert "V_Q8 = 1.000 V, on the schematic column" in out
    assert "| 0.900 V | 5.76 fC | tt | P1 |" in out


@pytest.mark.parametrize("low", ["tt", "sf_cold"])
def test_worst_by_site_takes_the_least_corner(tmp_path, low):
    charges = {"tt": (100, 12.0, 13, 14), "sf_cold": (100, 12.0, 13, 14)}
    charges[low] = (100, 9.5, 11, 14)
    text = HEADER + sleep_rows("tt", 1.0, charges["tt"]) + \
        sleep_rows("sf_cold", 1.0, charges["sf_cold"]) + sleep_rows("tt", 1.1, (100, 20, 13, 14))
    table = search.qcrit_table(search.read_values(run_folder(tmp_path, "q", text)))
    curves = search.worst_by_site(table, ["tt", "sf_cold"])
    assert curves["p1"] == [(1.0, 9.5, low)]
    assert curves["n2"] == [(1.0, 11.0, low)]


# ============================================================================
# Sweep folders
# ============================================================================

def sleep_run(tmp_path, sweep, name, log_text, netlist="qcrit_cells.spice"):
    run = tmp_path / sweep / "spec" / "qcrit_sleep" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(log_text)
    shutil.copy(CASES / netlist, run / "cells.spice")
    return tmp_path / sweep


def test_sweep_folders_give_every_level(tmp_path):
    text = (CASES / "retention_sleep_command.log").read_text()
    sweep = sleep_run(tmp_path, "coarse", "tt_vdd_0.9", text)
    sleep_run(tmp_path, "coarse", "ss_cold_vdd_0.9", text.replace("5.76", "4.43"))
    # a failed level prints no figures and is simply absent
    sleep_run(tmp_path, "coarse", "ss_cold_vdd_0.8", "qcrit: undecided\n")
    table = search.qcrit_table(search.read_sleep_runs(sweep))
    assert table[("tt", 0.9)] == {"n1": 100.0, "p1": 5.76, "n2": 11.28, "p2": 13.23}
    assert table[("ss_cold", 0.9)]["p1"] == 4.43
    assert ("ss_cold", 0.8) not in table
    assert search.views(search.read_sleep_runs(sweep)) == ["schematic"]


def test_sweep_of_the_flat_column_reads_as_extracted(tmp_path):
    text = (CASES / "retention_sleep_command.log").read_text()
    sweep = sleep_run(tmp_path, "coarse", "tt_vdd_0.9", text, netlist="column_flat.spice")
    assert search.views(search.read_sleep_runs(sweep)) == ["extracted"]


def test_garbled_sweep_fails(tmp_path):
    text = (CASES / "retention_sleep_command.log").read_text()
    sweep = sleep_run(tmp_path, "bad", "tt_vdd_0.9", text.replace("= 5.76", "= 5.7.6"))
    with pytest.raises(SimulationError, match="reads '5.7.6'"):
        search.read_sleep_runs(sweep)
    with pytest.raises(SimulationError, match="does not exist"):
        search.read_sleep_runs(tmp_path / "none")
    empty = sleep_run(tmp_path, "empty", "tt_vdd_0.9", "qcrit: undecided\n")
    with pytest.raises(SimulationError, match="no run printed"):
        search.read_sleep_runs(empty)
