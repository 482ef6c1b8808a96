# ----------------------------------------------------------------------------
# test_sense_split.py    split and delay of the sense-split plot
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

from acacia import access, waveform
from acacia.ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("sense_split",
                                              ROOT / "doc" / "plots" / "sense_split.py")
sense_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sense_split)

VDD = 1.2


def read_case(path=CASES / "sense_split_q1.txt"):
    """Read of q = 1 at row 0: wordline at 50 % at 1.1 ns, sae at 50 % at
    1.35 ns with blb at 1.08 V, dout rising through 50 % at 1.65 ns."""
    return waveform.read_table(path, access.columns(0))


# ============================================================================
# Split and delay
# ============================================================================

def test_split_and_delay_of_the_case():
    split, delay = sense_split.reading(read_case(), 0, 1, VDD)
    assert split == pytest.approx(0.120, abs=1e-6)
    assert delay == pytest.approx(0.30e-9, abs=1e-13)


def test_split_takes_either_bitline_low():
    table = read_case()
    table["v(bl)"], table["v(blb)"] = table["v(blb)"], table["v(bl)"]
    split, delay = sense_split.reading(table, 0, 1, VDD)
    assert split == pytest.approx(0.120, abs=1e-6)
    assert delay == pytest.approx(0.30e-9, abs=1e-13)


def test_wrong_data_has_no_delay():
    split, delay = sense_split.reading(read_case(), 0, 0, VDD)
    assert split == pytest.approx(0.120, abs=1e-6)
    assert delay is None


def test_dout_held_has_no_delay():
    table = read_case()
    table["v(dout)"] = np.zeros_like(table["v(dout)"])
    assert sense_split.reading(table, 0, 1, VDD)[1] is None


def test_dout_before_sae_has_no_delay():
    table = read_case()
    table["v(sae)"] = np.interp(table["time"], [0, 1.75e-9, 1.85e-9, 8e-9],
                                [0, 0, VDD, VDD])
    assert sense_split.reading(table, 0, 1, VDD)[1] is None


def test_sae_never_rising_fails():
    table = read_case()
    table["v(sae)"] = np.zeros_like(table["v(sae)"])
    with pytest.raises(SimulationError, match="sae never"):
        sense_split.reading(table, 0, 1, VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not exist"):
        read_case(tmp_path / "sense.txt")


def test_garbled_table_fails():
    with pytest.raises(SimulationError, match="fields"):
        read_case(CASES / "sense_split_garbled.txt")


# ============================================================================
# Firing times
# ============================================================================

def test_firing_times_at_the_splits():
    times = sense_split.firing_times(read_case(), 0, VDD, [0.060, 0.120])
    assert times == pytest.approx([1.25e-9, 1.35e-9], abs=1e-14)


def test_split_out_of_reach_fails():
    with pytest.raises(SimulationError, match="1500 mV"):
        sense_split.firing_times(read_case(), 0, VDD, [1.5])


# ============================================================================
# Run folder
# ============================================================================

PREAMBLE = '.include "header.spice"\n.include "cells.spice"\n'


def write_table(path, table, row):
    names = access.columns(row)
    lines = ["time " + " ".join(names)]
    for index, moment in enumerate(table["time"]):
        values = [table[name.replace(f"wl{row}", "wl0")][index] for name in names]
        lines.append(" ".join(f"{value:.10e}" for value in [moment] + values))
    path.write_text("\n".join(lines) + "\n")


def write_loads(folder):
    """Logs of the two loads runs: 2.4, 3.6 and 12 fC on the column's
    ports and 7.2 fC on each of the self-test's dout inputs."""
    charges = {"q_pre_n": 2.4e-15, "q_wl": 3.6e-15, "q_sae": 12e-15}
    for title, names in access.LOAD_RUNS.items():
        lines = [f"{name} = {-charges.get(name, 7.2e-15):.5e}" for name in names]
        (folder / f"{title}.log").write_text("\n".join(lines) + "\n")
    return access.loads_from_logs(folder, VDD)


def write_run(folder, sense_at=1.6931e-9, tables=None):
    """Bench folder with read decks from acacia.access and, unless given,
    the case table as every read's table."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("* column, extracted by Magic\n"
                                        + (CASES / "column_flat.spice").read_text())
    loads = write_loads(folder)
    for row, data in access.CASES:
        name = access.case_name(row, data)
        deck = access.deck(PREAMBLE, VDD, row, data, sense_at, f"read_{name}", loads,
                           access.read_top_wires(), True)
        (folder / f"read_{name}.sp").write_text(deck)
        table = (tables or {}).get(name, read_case())
        write_table(folder / f"read_{name}.txt", table, row)
    return folder


def right_reads(slow):
    """Tables in which every case reads right in 0.55 ns, and the slow one
    0.1 ns later."""
    tables = {}
    for row, data in access.CASES:
        table = read_case()
        if not data:
            table["v(dout)"] = VDD - table["v(dout)"]
        if access.case_name(row, data) == slow:
            table["v(dout)"] = np.interp(table["time"] - 0.1e-9, table["time"],
                                         table["v(dout)"])
        tables[access.case_name(row, data)] = table
    return tables


def test_case_rebuilds_the_bench_deck(tmp_path):
    case = sense_split.Case(write_run(tmp_path), 0, 0)
    assert case.vdd == pytest.approx(VDD)
    assert case.sense_at == pytest.approx(1.6931e-9, abs=1e-15)
    assert case.preamble == PREAMBLE
    assert case.flat is True
    assert case.source == "extracted"


def test_changed_deck_fails(tmp_path):
    folder = write_run(tmp_path)
    deck = folder / "read_row0_q0.sp"
    deck.write_text(deck.read_text().replace("Vvdda vdda 0 1.2", "Vvdda vdda 0 1.08"))
    with pytest.raises(SimulationError, match="differs"):
        sense_split.Case(folder, 0, 0)


def test_missing_deck_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "read_row15_q1.sp").unlink()
    with pytest.raises(SimulationError, match="does not exist"):
        sense_split.slowest_case(folder)


# the case table reads q = 1 right in 0.55 ns and q = 0 wrong
def test_slowest_case_is_the_wrong_read(tmp_path):
    case, times = sense_split.slowest_case(write_run(tmp_path))
    assert case.name == "row15_q0"
    assert times["row15_q0"] == access.WINDOW
    assert times["row0_q1"] == pytest.approx(0.55e-9, abs=1e-13)


@pytest.mark.parametrize("slow", ["row15_q0", "row0_q1"])
def test_slowest_case_in_either_place(tmp_path, slow):
    case, times = sense_split.slowest_case(write_run(tmp_path, tables=right_reads(slow)))
    assert case.name == slow
    assert times[slow] == pytest.approx(0.65e-9, abs=1e-13)
    assert times["row0_q0"] == pytest.approx(0.55e-9, abs=1e-13)


def test_missing_run_fails(tmp_path):
    assert sense_split.main([str(tmp_path / "run"), "--scratch", str(tmp_path / "s")]) == 1


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    def fail(deck, folder, name):
        raise SimulationError(f"ngspice exited with 1, see {name}.log")

    write_run(tmp_path / "run" / "spec" / "access" / "ss_cold")
    monkeypatch.setattr(sense_split, "sense_times", lambda case: [1.6e-9, 1.7e-9])
    monkeypatch.setattr(sense_split.ngspice, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(sense_split.ngspice, "run", fail)
    assert sense_split.main([str(tmp_path / "run"), "--scratch", str(tmp_path / "scratch"),
                             "--png", str(tmp_path / "sense.png")]) == 1
    assert not (tmp_path / "sense.png").exists()


def test_every_read_wrong_fails(tmp_path, monkeypatch):
    def wrong(deck, folder, name):
        write_table(pathlib.Path(folder, f"{name}.txt"), read_case(), 15)
        return {}

    write_run(tmp_path / "run" / "spec" / "access" / "ss_cold")
    monkeypatch.setattr(sense_split, "sense_times", lambda case: [1.6e-9, 1.7e-9])
    monkeypatch.setattr(sense_split.ngspice, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(sense_split.ngspice, "run", wrong)
    assert sense_split.main([str(tmp_path / "run"), "--scratch", str(tmp_path / "scratch"),
                             "--png", str(tmp_path / "sense.png")]) == 1
    assert not (tmp_path / "sense.png").exists()


# ============================================================================
# Plot
# ============================================================================

def test_plot_keeps_a_wrong_read(tmp_path):
    results = [(1.60e-9, 0.031, None), (1.65e-9, 0.060, 1.1e-9), (1.69e-9, 0.114, 0.95e-9)]
    sense_split.plot(results, "ss_cold", "extracted", 2, tmp_path / "sense.png")
    assert (tmp_path / "sense.png").stat().st_size > 0
    sense_split.plot(results[:1], "ss_cold", "extracted", 0, tmp_path / "wrong.png")
    assert (tmp_path / "wrong.png").stat().st_size > 0
