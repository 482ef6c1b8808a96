# ----------------------------------------------------------------------------
# test_predictor.py    separatrix, readings, decks and node set
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys
import types

import pytest

from acacia import ngspice, predictor, strike

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
LATCH = CASES / "predictor_latch.spice"
VDD = 1.2


def site(name):
    return strike.site_by_name(name)


# ============================================================================
# Separatrix
# ============================================================================

def test_slope_is_root_of_capacitance_ratio():
    # C1/C2 of 2 fF over 18 fF
    assert predictor.slope(2e-15, 18e-15) == pytest.approx(1 / 3, rel=1e-12)


def test_slope_with_mutual_capacitance():
    # A3 and A5 with 1 fF between the nodes: C11/C22 = 3/19
    c11, c22 = predictor.effective_capacitances(2e-15, 18e-15, 1e-15)
    assert c11 == pytest.approx(56 / 19 * 1e-15, rel=1e-12)
    assert c22 == pytest.approx(56 / 3 * 1e-15, rel=1e-12)
    assert predictor.slope(2e-15, 18e-15, 1e-15) == pytest.approx(math.sqrt(3 / 19), rel=1e-12)


@pytest.mark.parametrize("c1, c2, cm", [(0.0, 18e-15, 0.0), (2e-15, -1e-15, 0.0),
                                        (2e-15, 18e-15, -1e-16)])
def test_slope_refuses_unphysical_capacitances(c1, c2, cm):
    with pytest.raises(ValueError):
        predictor.slope(c1, c2, cm)


def test_critical_voltages_of_matched_cell():
    # VM = 0.6 V, K = 1/3: VCn2 = VM (1 - K), VCp2 = VM + K (vdd - VM)
    point = (0.6, 0.6)
    assert predictor.critical_voltage("n2", point, 1 / 3, VDD) == pytest.approx(0.4, abs=1e-12)
    assert predictor.critical_voltage("p2", point, 1 / 3, VDD) == pytest.approx(0.8, abs=1e-12)


def test_critical_voltages_of_unmatched_cell():
    # metastable point (0.5, 0.55), K = 0.2
    point = (0.5, 0.55)
    assert predictor.critical_voltage("n2", point, 0.2, VDD) == pytest.approx(0.45, abs=1e-12)
    assert predictor.critical_voltage("p2", point, 0.2, VDD) == pytest.approx(0.69, abs=1e-12)
    with pytest.raises(ValueError):
        predictor.critical_voltage("p1", point, 0.2, VDD)


def test_critical_voltages_from_capacitances():
    # 2 fF over 18 fF through (0.6, 0.6): a doubled or inverted slope moves both
    point, k = (0.6, 0.6), predictor.slope(2e-15, 18e-15)
    assert predictor.critical_voltage("n2", point, k, VDD) == pytest.approx(0.4, abs=1e-12)
    assert predictor.critical_voltage("p2", point, k, VDD) == pytest.approx(0.8, abs=1e-12)


def test_hold_state_of_each_site():
    assert predictor.hold_state(site("n2")) == predictor.HOLD_Q0
    assert predictor.hold_state(site("p1")) == predictor.HOLD_Q0
    assert predictor.hold_state(site("p2")) == predictor.HOLD_Q1
    assert predictor.hold_state(site("n1")) == predictor.HOLD_Q1


def test_critical_charges():
    # 20 fF with VCn2 = 0.4 V and VCp2 = 0.64 V
    assert predictor.critical_charge("n2", 0.4, 20e-15, VDD) == pytest.approx(16e-15)
    assert predictor.critical_charge("p2", 0.64, 20e-15, VDD) == pytest.approx(12.8e-15)
    with pytest.raises(ValueError):
        predictor.critical_charge("n1", 0.4, 20e-15, VDD)


def test_light_node_at_its_clamp():
    # line through (0.5, 0.5): at K = 0.2 it stays above qb = 0 for q down to -2 V
    point = (0.5, 0.5)
    assert not predictor.predicted_flip(site("n1"), -0.9, 0.0, point, 0.2, VDD)
    assert predictor.predicted_flip(site("n1"), -0.9, 0.0, point, 0.4, VDD)
    assert not predictor.predicted_flip(site("p1"), 2.1, VDD, point, 0.2, VDD)
    assert predictor.predicted_flip(site("p1"), 2.1, VDD, point, 0.6, VDD)


def test_heavy_node_flip_either_side_of_its_critical_voltage():
    point, k = (0.5, 0.55), 0.2
    assert predictor.predicted_flip(site("n2"), 0.0, 0.44, point, k, VDD)
    assert not predictor.predicted_flip(site("n2"), 0.0, 0.46, point, k, VDD)
    assert predictor.predicted_flip(site("p2"), VDD, 0.70, point, k, VDD)
    assert not predictor.predicted_flip(site("p2"), VDD, 0.68, point, k, VDD)


# ============================================================================
# Comparison
# ============================================================================

def test_error_is_relative_to_simulation():
    assert predictor.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert predictor.error_pct(10.0, 11.0) == pytest.approx(100 / 11)
    with pytest.raises(ngspice.SimulationError):
        predictor.error_pct(1.0, 0.0)


@pytest.mark.parametrize("n2, p2, worst", [(11.0, 10.5, "n2"), (10.5, 11.0, "p2"),
                                           (9.0, 9.5, "n2"), (9.5, 9.0, "p2")])
def test_heavy_error_in_both_orders(n2, p2, worst):
    # an error below the simulation counts as much as one above
    found, value = predictor.heavy_error({"n2": n2, "p2": p2}, {"n2": 10.0, "p2": 10.0})
    assert found == worst
    assert value == pytest.approx(10.0)


def test_heavy_errors_need_both_sites():
    with pytest.raises(ngspice.SimulationError, match="p2"):
        predictor.heavy_error({"n2": 1.0}, {"n2": 1.0, "p2": 1.0})
    with pytest.raises(ngspice.SimulationError, match="n2"):
        predictor.heavy_error({"n2": 1.0, "p2": 1.0}, {"p2": 1.0})


def test_disagreements_counted():
    assert predictor.disagreements({"n1": False, "p1": False}, {"n1": False, "p1": False}) == 0
    assert predictor.disagreements({"n1": True, "p1": False}, {"n1": False, "p1": False}) == 1
    assert predictor.disagreements({"n1": False, "p1": True}, {"n1": False, "p1": False}) == 1
    assert predictor.disagreements({"n1": True, "p1": True}, {"n1": False, "p1": False}) == 2
    with pytest.raises(ngspice.SimulationError, match="n1"):
        predictor.disagreements({"p1": True}, {"n1": False, "p1": False})


# ============================================================================
# Readings
# ============================================================================

def test_metastable_point_of_the_sweep_case():
    # current crosses zero at 3/4 of the step from 0.4 V to 0.5 V
    table = predictor.read_sweep(CASES / "predictor_sweep.txt", ["i(vq)", "v(xcol.xc0_qb)"])
    vm1, vm2 = predictor.metastable_point(table["sweep"], table["i(vq)"],
                                          table["v(xcol.xc0_qb)"])
    assert vm1 == pytest.approx(0.475, abs=1e-9)
    assert vm2 == pytest.approx(0.5, abs=1e-9)


def test_metastable_point_with_the_opposite_current_sign():
    table = predictor.read_sweep(CASES / "predictor_sweep.txt", ["i(vq)", "v(xcol.xc0_qb)"])
    vm1, vm2 = predictor.metastable_point(table["sweep"], -table["i(vq)"],
                                          table["v(xcol.xc0_qb)"])
    assert (vm1, vm2) == pytest.approx((0.475, 0.5), abs=1e-9)


def test_metastable_point_needs_a_crossing():
    with pytest.raises(ngspice.SimulationError, match="sign"):
        predictor.metastable_point([0.0, 0.5, 1.0, 1.2], [0.0, 1e-5, 2e-5, 1e-5],
                                   [1.2, 1.0, 0.1, 0.0])


def test_garbled_sweep_fails():
    with pytest.raises(ngspice.SimulationError, match="line 7"):
        predictor.read_sweep(CASES / "predictor_sweep_garbled.txt",
                             ["i(vq)", "v(xcol.xc0_qb)"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="does not exist"):
        predictor.read_sweep(tmp_path / "sweep.txt", ["i(vq)"])
    with pytest.raises(ngspice.SimulationError, match="lacks"):
        predictor.read_sweep(CASES / "predictor_sweep.txt", ["i(vq)", "v(xcol.xc0_q)"])


def test_capacitances_of_the_log_case():
    found = predictor.read_capacitances(CASES / "predictor_capacitance.log",
                                        (predictor.HOLD_Q0, predictor.METASTABLE))
    c1, c2, cm = found[predictor.HOLD_Q0]
    assert cm == pytest.approx(0.882244e-15, rel=1e-5)
    assert c1 == pytest.approx(2.746003e-15 - 0.882244e-15, rel=1e-5)
    assert c2 == pytest.approx(23.443203e-15 - 0.882244e-15, rel=1e-5)
    c1, c2, cm = found[predictor.METASTABLE]
    assert cm == pytest.approx((0.798847e-15 + 0.653602e-15) / 2, rel=1e-5)


def test_capacitance_entries_swapped_in_both_orders():
    matrix = {"qq": 3e-15, "qqb": -1e-15, "qbq": -0.5e-15, "qbqb": 20e-15}
    swapped = dict(matrix, qqb=-0.5e-15, qbq=-1e-15)
    assert predictor.node_capacitances(matrix) == pytest.approx(
        predictor.node_capacitances(swapped))
    assert predictor.node_capacitances(matrix) == pytest.approx((2.25e-15, 19.25e-15, 0.75e-15))


def test_capacitance_with_a_wrong_sign_fails():
    with pytest.raises(ngspice.SimulationError, match="not those of a cell"):
        predictor.node_capacitances({"qq": -3e-15, "qqb": -1e-15, "qbq": -1e-15,
                                     "qbqb": 20e-15})


def test_garbled_capacitance_log_fails():
    with pytest.raises(ngspice.SimulationError, match="c_qqb_vm"):
        predictor.read_capacitances(CASES / "predictor_capacitance_garbled.log",
                                    (predictor.HOLD_Q0, predictor.METASTABLE))


def test_capacitance_log_missing_a_state_fails():
    with pytest.raises(ngspice.SimulationError, match="c_qq_hold_q1 is missing"):
        predictor.read_capacitances(CASES / "predictor_capacitance.log")


# ============================================================================
# Decks
# ============================================================================

def test_column_decks_reach_the_struck_cell():
    deck = predictor.column_sweep_deck("* header\n", VDD, True, "sweep")
    assert "Vq xcol.xc0_q 0 0" in deck
    assert "wrdata sweep.txt i(vq) v(xcol.xc0_qb)" in deck
    assert len(re.findall(r"^\.nodeset ", deck, re.M)) == 15
    assert "xc0_q)" not in "".join(line for line in deck.splitlines()
                                   if line.startswith(".nodeset"))

    deck = predictor.column_capacitance_deck("* header\n", VDD, False, (0.48, 0.57), "c")
    assert "Vq  xcol.xc0.q  0" in deck and "Vqb xcol.xc0.qb 0" in deck
    assert "alter vq dc=0.48" in deck and "alter vqb dc=0.57" in deck


def test_release_deck_sets_the_cell():
    deck = predictor.release_deck("* header\n", VDD, True, 0.0, 0.47, 2e-9, "release")
    assert ".ic v(xcol.xc0_q)=0 v(xcol.xc0_qb)=0.47" in deck
    assert len(re.findall(r"^\.ic ", deck, re.M)) == 16
    assert ngspice.measure_names(deck) == ["q_end", "qb_end"]


def test_cell_nets_are_checked():
    flat = (CASES / "column_flat.spice").read_text()
    predictor.require_cell_nets(flat)
    with pytest.raises(ngspice.SimulationError, match="xc7"):
        predictor.require_cell_nets(flat, row=7)
    schematic = (CASES / "qcrit_cells.spice").read_text()
    predictor.require_cell_nets(schematic)
    with pytest.raises(ngspice.SimulationError, match="qb"):
        predictor.require_cell_nets(schematic.replace(" qb ", " qx "))


# ============================================================================
# Node set and release
# ============================================================================

@pytest.mark.parametrize("threshold", [0.4731, 0.1, 1.1])
def test_boundary_below(threshold):
    # N2: holds at vdd, flips below the threshold
    found = predictor.boundary(lambda voltage: voltage < threshold, VDD, 0.0)
    assert abs(found - threshold) <= predictor.RESOLUTION


@pytest.mark.parametrize("threshold", [0.7588, 0.05, 1.15])
def test_boundary_above(threshold):
    # P2: holds at 0, flips above the threshold
    found = predictor.boundary(lambda voltage: voltage > threshold, 0.0, VDD)
    assert abs(found - threshold) <= predictor.RESOLUTION


def test_boundary_checks_its_ends():
    with pytest.raises(ngspice.SimulationError, match="holding end"):
        predictor.boundary(lambda voltage: True, VDD, 0.0)
    with pytest.raises(ngspice.SimulationError, match="flipping end"):
        predictor.boundary(lambda voltage: False, VDD, 0.0)


def fake_bench(tmp_path):
    return types.SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "c",
                                 folder=tmp_path, corner="tt", vdd=VDD, temp=27.0)


def test_release_undecided_runs_long_then_raises(tmp_path, monkeypatch):
    names = []

    def run(deck, folder, name):
        names.append(name)
        return {"q_end": 0.6, "qb_end": 0.61}
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError):
        predictor.release_flips(fake_bench(tmp_path), "* p\n", site("n2"), 0.0, 0.5,
                                "release", True)
    assert names == ["release", "release_long"]


def test_release_outcome_read_from_the_site_state(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name:
                        {"q_end": VDD, "qb_end": 0.0})
    bench = fake_bench(tmp_path)
    assert predictor.release_flips(bench, "* p\n", site("n2"), 0.0, 0.4, "r", True)
    assert not predictor.release_flips(bench, "* p\n", site("p2"), VDD, 0.6, "r", True)


def test_simulated_critical_voltage_on_a_stand_in(tmp_path, monkeypatch):
    def run(deck, folder, name):
        qb = float(re.search(r"v\(xcol\.xc0_qb\)=(\S+)", deck).group(1))
        return {"q_end": VDD, "qb_end": 0.0} if qb < 0.4731 else {"q_end": 0.0, "qb_end": VDD}
    monkeypatch.setattr(ngspice, "run", run)
    found = predictor.simulated_critical_voltage(fake_bench(tmp_path), "* p\n", site("n2"), True)
    assert abs(found - 0.4731) <= predictor.RESOLUTION


# ============================================================================
# Small-signal and DC runs on a small latch
# ============================================================================

def kit_header(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    models = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return (f".lib {models / 'cornerMOSlv.lib'} mos_tt\n"
            f'.include "{LATCH}"\n')


def latch_capacitances(tmp_path, name, added):
    circuit = ["Vvdd vdd 0 1.2", "Vvss vss 0 0", "Xlatch q qb vdd vss latch", *added, ""]
    states = [(predictor.HOLD_Q0, 0.0, VDD), (predictor.METASTABLE, 0.5, 0.55)]
    deck = predictor.capacitance_deck(kit_header(tmp_path), circuit, "q", "qb", states, name)
    ngspice.run(deck, tmp_path, name)
    return predictor.read_capacitances(tmp_path / f"{name}.log",
                                       (predictor.HOLD_Q0, predictor.METASTABLE))


def test_added_capacitance_moves_c1_c2_and_cm(tmp_path):
    plain = latch_capacitances(tmp_path, "plain", [])
    added = latch_capacitances(tmp_path, "added", ["Cq q 0 1f", "Cqb qb 0 4f", "Cm q qb 0.5f"])
    for state in (predictor.HOLD_Q0, predictor.METASTABLE):
        c1, c2, cm = plain[state]
        # device capacitance lives in the models, and the latch has no other on q
        assert c1 > 0.5e-15
        assert c2 > 15e-15
        moved = [after - before for after, before in zip(added[state], plain[state])]
        assert moved == pytest.approx([1e-15, 4e-15, 0.5e-15], abs=1e-18)


def test_symmetric_latch_has_its_metastable_point_on_the_diagonal(tmp_path):
    circuit = ["Vvdd vdd 0 1.2", "Vvss vss 0 0", "Xlatch q qb vdd vss symmetric", ""]
    deck = predictor.sweep_deck(kit_header(tmp_path), circuit, "q", "qb", VDD, "sweep")
    ngspice.run(deck, tmp_path, "sweep")
    names = predictor.sweep_columns("qb")
    table = predictor.read_sweep(tmp_path / "sweep.txt", names)
    vm1, vm2 = predictor.metastable_point(table["sweep"], table[names[0]], table[names[1]])
    assert vm1 == pytest.approx(vm2, abs=2e-3)
    assert 0.3 < vm1 < 0.9


# ============================================================================
# Bench
# ============================================================================

def test_bench_script_exits_nonzero_without_environment():
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_")}
    environ["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "benches/predictor.py"], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
