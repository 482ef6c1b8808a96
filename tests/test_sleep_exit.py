# ----------------------------------------------------------------------------
# test_sleep_exit.py    table reader and figures of the deep-sleep exit plot
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

from acacia.ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("sleep_exit",
                                              ROOT / "doc" / "plots" / "sleep_exit.py")
sleep_exit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sleep_exit)


# ============================================================================
# Table
# ============================================================================

def test_table_in_ns_and_ma():
    table = sleep_exit.read_exit(CASES / "sleep_exit_table.txt")
    assert table["time"][0] == pytest.approx(100.0)
    assert table["time"][-1] == pytest.approx(150.0)
    assert table["i(vmac)"][4] == pytest.approx(2.5)
    assert table["v(vddp)"][5] == pytest.approx(0.6)
    assert table["v(xmac.wl0)"][5] == pytest.approx(0.045)


def test_table_missing_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        sleep_exit.read_exit(tmp_path / "sleep_exit.txt")


def test_table_garbled_fails():
    with pytest.raises(SimulationError, match="fields"):
        sleep_exit.read_exit(CASES / "sleep_exit_garbled.txt")


def test_table_without_header_current_fails(tmp_path):
    lines = (CASES / "sleep_exit_table.txt").read_text().splitlines()
    cut = tmp_path / "sleep_exit.txt"
    cut.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(SimulationError, match="lacks i\\(vmac\\)"):
        sleep_exit.read_exit(cut)


# ============================================================================
# Figures
# ============================================================================

def test_figures_of_the_case():
    table = sleep_exit.read_exit(CASES / "sleep_exit_table.txt")
    results = sleep_exit.figures(table, 1.2)
    assert results["sleep_fall_ns"] == pytest.approx(120.5)
    assert results["vddp_ramp_ns"] == pytest.approx(4.3)
    assert results["ready_rise_ns"] == pytest.approx(125.5)
    assert results["twake_ns"] == pytest.approx(5.0)
    assert results["wl0_peak_mv"] == pytest.approx(45.0)


def test_header_peak_leaves_out_the_read():
    table = sleep_exit.read_exit(CASES / "sleep_exit_table.txt")
    assert sleep_exit.figures(table, 1.2)["header_peak_ma"] == pytest.approx(2.5)


# sleep at 0.5 V near 120.583 ns, vddp at 0.95 V near 124.167 ns
def test_levels_follow_the_supply():
    table = sleep_exit.read_exit(CASES / "sleep_exit_table.txt")
    results = sleep_exit.figures(table, 1.0)
    assert results["sleep_fall_ns"] == pytest.approx(120 + 7 / 12)
    assert results["vddp_ramp_ns"] == pytest.approx(124 + 1 / 6 - 120 - 7 / 12)


def test_swapped_sleep_edge_fails():
    table = sleep_exit.read_exit(CASES / "sleep_exit_table.txt")
    table["v(sleep)"] = 1.2 - table["v(sleep)"]
    with pytest.raises(SimulationError, match="sleep never falls"):
        sleep_exit.figures(table, 1.2)


def test_ready_low_fails():
    table = sleep_exit.read_exit(CASES / "sleep_exit_table.txt")
    table["v(ready)"] = np.zeros_like(table["v(ready)"])
    with pytest.raises(SimulationError, match="ready never rises"):
        sleep_exit.figures(table, 1.2)


# ============================================================================
# Run folder
# ============================================================================

DECK = """* run at tt, 1.2 V, 27 C
.param vdd=1.2
.include cells.spice
.tran 1n 10n
.param vdd=1.2
.end
"""


def test_supply_of_the_deck():
    assert sleep_exit.supply_of(DECK.replace("1.2", "1.08")) == pytest.approx(1.08)
    with pytest.raises(SimulationError, match="vdd"):
        sleep_exit.supply_of(".param vdda=1.2\n.end\n")


def test_control_block_replaces_end():
    deck = sleep_exit.with_control(DECK)
    assert deck.count(".end\n") == 1
    assert deck.rstrip().endswith(".endc\n.end")
    assert deck.index(".tran") < deck.index(".control") < deck.index("wrdata")
    with pytest.raises(SimulationError, match=".end"):
        sleep_exit.with_control(DECK.replace(".end\n", ""))


def test_column_source():
    extracted = "* column, extracted by Magic\n.subckt column wl0 vss\n.ends\n"
    schematic = ".subckt column wl0 vss\nX0 a b c\n.ends\n"
    assert sleep_exit.column_source(extracted) == "extracted"
    assert sleep_exit.column_source(schematic) == "schematic"
    with pytest.raises(SimulationError, match="no column"):
        sleep_exit.column_source(".subckt bitcell bl blb wl vdd vss\n.ends\n")


def write_run(folder, deck):
    source = folder / "run" / "spec" / "sleep_exit_zero" / "tt"
    source.mkdir(parents=True)
    (source / "run.sp").write_text(deck)
    (source / "cells.spice").write_text("* column, extracted by Magic\n"
                                        ".subckt column a vss\nR1 a vss 1k\n.ends\n")
    return folder / "run"


def test_missing_run_fails(tmp_path):
    assert sleep_exit.main([str(tmp_path / "run"), "--scratch", str(tmp_path / "s")]) == 1


def test_failed_ngspice_run_fails(tmp_path):
    run = write_run(tmp_path, DECK.replace(".tran", "X1 a b nosuchcell\n.tran"))
    assert sleep_exit.main([str(run), "--scratch", str(tmp_path / "scratch")]) == 1
    assert (tmp_path / "scratch" / "run.log").is_file()


def test_run_without_the_signals_fails(tmp_path):
    run = write_run(tmp_path, DECK.replace(".tran", "V1 a 0 1.2\nR1 a 0 1k\n.tran"))
    with pytest.raises(SimulationError, match="no such vector"):
        sleep_exit.simulate(run, "tt", tmp_path / "scratch")
