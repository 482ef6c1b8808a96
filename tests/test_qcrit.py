# ----------------------------------------------------------------------------
# test_qcrit.py    critical-charge search, decision and bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import pathlib
import re
import subprocess
import sys
import types

import pytest

from acacia import ngspice, qcrit, session, strike

ROOT = pathlib.Path(__file__).parent.parent
NETLIST = ROOT / "tests" / "cases" / "qcrit_cells.spice"
VDD = 1.2


def fake_bench(tmp_path, netlist=NETLIST):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return types.SimpleNamespace(header=header, netlist=netlist, folder=tmp_path,
                                 corner="tt", vdd=VDD, temp=27.0)


def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(NETLIST),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
               "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1"}
    environ.update(changes)
    return {name: value for name, value in environ.items() if value is not None}


def load_bench_script():
    spec = importlib.util.spec_from_file_location("qcrit_bench", ROOT / "benches" / "qcrit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def charge_of(deck):
    peak = float(re.search(rf"\.param {strike.PEAK_PARAM}=(\S+)", deck).group(1))
    return peak * 13e-12 * 1e15


def altered_charge(commands):
    """Charge in fC set by the alter command of one strike."""
    line = next(line for line in commands if line.startswith("alter "))
    values = re.search(r"\[ (.*) \]", line).group(1).split()
    return float(values[1]) * 13e-12 * 1e15


def window_of(commands):
    line = next(line for line in commands if line.startswith("tran "))
    return float(line.split()[2])


class FakeSession:
    """Stand-in for an ngspice session: answer(site, commands) gives the
    measures of one strike. Every deck and batch of commands is kept."""
    answer = None
    started = []

    def __init__(self, deck, folder, name, **options):
        self.site = pathlib.Path(folder).name
        self.deck = deck
        self.batches = []
        self.closed = False
        FakeSession.started.append(self)

    def command(self, commands, expected):
        self.batches.append(list(commands))
        values = type(self).answer(self.site, commands)
        assert sorted(values) == sorted(expected)
        return values

    def close(self):
        self.closed = True

    def kill(self):
        self.closed = True


@pytest.fixture
def fake_session(monkeypatch):
    FakeSession.started = []
    monkeypatch.setattr(session, "Session", FakeSession)
    return FakeSession


def threshold_answer(thresholds, level=VDD):
    """The cell flips at or above a charge per site."""
    def answer(site, commands):
        q_high = strike.site_by_name(site).q_high
        flips = altered_charge(commands) >= thresholds[site]
        q_end = q_high != flips
        state = {True: (level, 0.0), False: (0.0, level)}
        q_before, qb_before = state[q_high]
        q_after, qb_after = state[q_end]
        return {"q_before": q_before, "qb_before": qb_before,
                "q_end": q_after, "qb_end": qb_after}
    return answer


# ============================================================================
# Decision
# ============================================================================

@pytest.mark.parametrize("q, qb, expected", [(1.2, 0.0, True), (0.0, 1.2, False),
                                              (0.9, 0.2, True), (0.2, 0.9, False)])
def test_read_state(q, qb, expected):
    assert qcrit.read_state(q, qb, VDD) is expected


def test_flip_seen_in_both_orders():
    assert qcrit.flipped(0.0, 1.2, VDD, q_high=True)
    assert qcrit.flipped(1.2, 0.0, VDD, q_high=False)
    assert not qcrit.flipped(1.2, 0.0, VDD, q_high=True)
    assert not qcrit.flipped(0.0, 1.2, VDD, q_high=False)


@pytest.mark.parametrize("q, qb", [(0.6, 0.6), (0.62, 0.0), (1.2, 0.55),
                                   (1.1, 1.0), (0.05, 0.1)])
def test_undecided_state_raises(q, qb):
    with pytest.raises(qcrit.Undecided):
        qcrit.flipped(q, qb, VDD, q_high=True)


def test_undecided_is_a_simulation_error():
    assert issubclass(qcrit.Undecided, ngspice.SimulationError)


# ============================================================================
# Bracket search
# ============================================================================

def counted(threshold):
    tried = []

    def flips(charge):
        tried.append(charge)
        return charge >= threshold
    return flips, tried


@pytest.mark.parametrize("threshold", [7.33, 12.0, 0.35, 50.0, 63.1, 14.06])
def test_bracket_finds_threshold(threshold):
    flips, tried = counted(threshold)
    found = qcrit.bracket(flips, 9.4)
    assert threshold <= found <= threshold + 0.1
    assert len(tried) <= 16


@pytest.mark.parametrize("estimate", [2.0, 13.0, 30.0, 100.0])
def test_bracket_result_does_not_hang_on_the_estimate(estimate):
    flips, _ = counted(14.06)
    assert 14.06 <= qcrit.bracket(flips, estimate) <= 14.16


def test_bracket_near_a_good_estimate_needs_few_strikes():
    # heavy node at tt: first estimate C2 vdd / 2 of 10.2 fC, charge 14.06 fC
    flips, tried = counted(14.06)
    qcrit.bracket(flips, 10.2)
    assert len(tried) <= 8
    flips, bisected = counted(14.06)
    qcrit.bracket(flips, 50.0, growth=2.0)
    assert len(tried) < len(bisected)


def test_bracket_never_flipping_gives_upper_bound():
    flips, tried = counted(1e9)
    assert qcrit.bracket(flips, 9.4) == 100.0
    assert tried[-1] == 100.0
    assert tried == sorted(tried)


def test_bracket_at_low_end_reports_lowest_charge_tried():
    flips, tried = counted(0.0)
    found = qcrit.bracket(flips, 9.4)
    assert found == min(tried)
    assert 0.0 < found <= 0.1


def test_bracket_at_high_end():
    flips, _ = counted(99.97)
    assert 99.97 <= qcrit.bracket(flips, 9.4) <= 100.0


def test_bracket_uses_known_outcomes():
    flips, tried = counted(39.84)
    found = qcrit.bracket(flips, 9.4, known={100.0: True})
    assert 39.84 <= found <= 39.94
    assert 100.0 not in tried


def test_bracket_refuses_a_bad_estimate():
    flips, _ = counted(5.0)
    for estimate, growth in ((0.0, 1.5), (-1.0, 1.5), (5.0, 1.0)):
        with pytest.raises(ValueError):
            qcrit.bracket(flips, estimate, growth=growth)


def test_bracket_passes_errors_on():
    def flips(charge):
        raise ngspice.SimulationError("ngspice failed")
    with pytest.raises(ngspice.SimulationError):
        qcrit.bracket(flips, 9.4)


# ============================================================================
# First estimate
# ============================================================================

def test_storage_capacitance_of_the_schematic_cell():
    # 3.16 um x 3.60 um of 1.5 fF/um2
    assert qcrit.storage_capacitance(NETLIST.read_text()) == pytest.approx(17.064e-15, rel=1e-9)


def test_storage_capacitance_of_the_flat_column():
    text = (ROOT / "tests" / "cases" / "column_flat.spice").read_text()
    assert qcrit.storage_capacitance(text, row=0) == pytest.approx(1.5e-15 * 3.16 * 3.60, rel=1e-9)
    assert qcrit.storage_capacitance(text, row=1) == pytest.approx(1.5e-15 * 1.58 * 1.80, rel=1e-9)


def test_storage_capacitance_needs_a_cap():
    text = NETLIST.read_text().replace("XC2 vss qb cap_cmim", "XC2 vss q cap_cmim")
    with pytest.raises(ngspice.SimulationError, match="no cap_cmim"):
        qcrit.storage_capacitance(text)
    text = NETLIST.read_text().replace("w=3.16u l=3.60u", "w=3.16x l=3.60u")
    with pytest.raises(ngspice.SimulationError, match="readable"):
        qcrit.storage_capacitance(text)


def test_first_estimate():
    # 17 fF at vdd / 2 of 1.2 V
    assert qcrit.first_estimate(17e-15, 1.2) == pytest.approx(10.2)
    assert qcrit.first_estimate(17e-15, 1.08) == pytest.approx(9.18)


# ============================================================================
# Deck
# ============================================================================

@pytest.mark.parametrize("name", ["n1", "p1", "n2", "p2"])
def test_deck_sets_state_and_leaves_strike_to_copy(tmp_path, name):
    site = strike.site_by_name(name)
    bench = fake_bench(tmp_path)
    copy = strike.write_struck_netlist(NETLIST, tmp_path, site)
    deck = qcrit.deck(bench, site, copy, 10.0, 4e-9)

    assert strike.find_strikes(deck) == []
    assert strike.STRIKE_NAME.lower() not in deck.lower()
    assert f'.include "{copy.resolve()}"' in deck
    assert str(NETLIST) not in deck

    q, qb = (VDD, 0.0) if site.q_high else (0.0, VDD)
    assert f".ic v(xcol.xc0.q)={q:g} v(xcol.xc0.qb)={qb:g}" in deck
    assert len(re.findall(r"^\.ic ", deck, re.MULTILINE)) == 16

    peak = float(re.search(r"\.param strike_peak=(\S+)", deck).group(1))
    assert peak * 13e-12 * 1e15 == pytest.approx(10.0, rel=1e-5)


def test_deck_holds_macro_in_standby(tmp_path):
    deck = qcrit.deck(fake_bench(tmp_path), strike.SITES[0], tmp_path / "c.spice", 5.0, 4e-9)
    assert len(re.findall(r"^XWLD\d+ wlin wl\d+ vdd vss wordline_driver", deck, re.M)) == 16
    assert re.search(r"^XBWL +wlin +low vdd vss sg13g2_buf_1", deck, re.M)
    for pin in ("pre_n", "we", "sae", "din"):
        assert re.search(rf"^XB\w+ +{pin} +low vdd vss sg13g2_buf_1", deck, re.M)
    assert "XFF ffq ffqn vss dout vdd vdd vss sg13g2_dfrbp_1" in deck
    assert "column_wires" not in deck
    assert ngspice.measure_names(deck) == ["q_before", "qb_before", "q_end", "qb_end"]


def test_deck_other_cells_keep_pattern(tmp_path):
    first = qcrit.deck(fake_bench(tmp_path), strike.site_by_name("n1"), tmp_path / "c", 5.0, 4e-9)
    second = qcrit.deck(fake_bench(tmp_path), strike.site_by_name("p1"), tmp_path / "c", 5.0, 4e-9)
    rest = [line for line in first.splitlines()
            if line.startswith(".ic") and "xc0." not in line]
    assert rest == [line for line in second.splitlines()
                    if line.startswith(".ic") and "xc0." not in line]


# ============================================================================
# Strike commands
# ============================================================================

@pytest.mark.parametrize("flat, device", [(False, "i.xcol.xc0.istrike"),
                                          (True, "i.xcol.istrike")])
def test_session_commands_alter_the_peak_and_rerun(tmp_path, fake_session, flat, device):
    fake_session.answer = threshold_answer({"n2": 12.3})
    bench = fake_bench(tmp_path)
    site = strike.site_by_name("n2")
    copy = strike.write_struck_netlist(NETLIST, tmp_path, site)
    runner = qcrit.StrikeSession(bench, site, tmp_path / "n2", copy, flat)
    runner.strike(10.0, 4e-9)
    runner.strike(20.0, 16e-9)

    commands = fake_session.started[0].batches
    assert [altered_charge(batch) for batch in commands] == pytest.approx([10.0, 20.0], rel=1e-5)
    assert all(batch[0].startswith(f"alter @{device}[exp] = [ 0 ") for batch in commands)
    assert [window_of(batch) for batch in commands] == pytest.approx([5.1e-9, 17.1e-9])
    assert all(batch[-1] == "destroy all" for batch in commands)
    node = "xcol.xc0_q" if flat else "xcol.xc0.q"
    assert f"meas tran q_end     find v({node})  at=5e-09" in commands[0]


def test_session_deck_has_no_analysis(tmp_path, fake_session):
    fake_session.answer = threshold_answer({"n1": 1e9})
    bench = fake_bench(tmp_path)
    site = strike.site_by_name("n1")
    copy = strike.write_struck_netlist(NETLIST, tmp_path, site)
    qcrit.StrikeSession(bench, site, tmp_path / "n1", copy)
    deck = fake_session.started[0].deck
    assert not re.search(r"^\.(tran|meas)", deck, re.M)
    assert deck.rstrip().endswith(".end")
    assert len(re.findall(r"^\.ic ", deck, re.M)) == 16


def test_session_and_batch_decks_hold_one_circuit(tmp_path, fake_session):
    fake_session.answer = threshold_answer({"p1": 1e9})
    bench = fake_bench(tmp_path)
    site = strike.site_by_name("p1")
    copy = strike.write_struck_netlist(NETLIST, tmp_path, site)
    qcrit.StrikeSession(bench, site, tmp_path / "p1", copy)
    analysis = re.compile(r"\.(tran|meas|param strike_peak|end$)|\*|$")

    def circuit(deck):
        return [line for line in deck.splitlines()[1:] if not analysis.match(line)]
    batch = circuit(qcrit.deck(bench, site, copy, 37.0, 4e-9))
    assert batch == circuit(fake_session.started[0].deck)
    assert len(batch) > 40


# ============================================================================
# Runs on a stand-in simulator
# ============================================================================

def test_search_finds_thresholds(tmp_path, fake_session):
    thresholds = {"n1": 1e9, "p1": 5.96, "n2": 12.3, "p2": 0.02}
    fake_session.answer = threshold_answer(thresholds)
    bench = fake_bench(tmp_path)
    original = NETLIST.read_text()

    found = {site.name: qcrit.search_site(bench, site, tmp_path / site.name)
             for site in strike.SITES}

    assert found["n1"] == 100.0
    assert 5.96 <= found["p1"] <= 6.06
    assert 12.3 <= found["n2"] <= 12.4
    assert 0.02 <= found["p2"] <= 0.1
    assert NETLIST.read_text() == original
    for site in strike.SITES:
        copy = tmp_path / site.name / f"cells_{site.name}.spice"
        assert strike.find_strikes(copy.read_text()) == \
            [(strike.STRUCK_CELL, site.source_from, site.source_to)]
    # one session a site, each closed, none carrying the source itself
    assert [started.site for started in fake_session.started] == ["n1", "p1", "n2", "p2"]
    assert all(started.closed for started in fake_session.started)
    assert all(strike.STRIKE_NAME not in started.deck for started in fake_session.started)
    assert len(fake_session.started[0].batches) == 1


def test_state_lost_before_strike_raises(tmp_path, fake_session):
    fake_session.answer = lambda site, commands: {
        "q_before": 0.0, "qb_before": VDD, "q_end": 0.0, "qb_end": VDD}
    with pytest.raises(ngspice.SimulationError, match="before the strike"):
        qcrit.search_site(fake_bench(tmp_path), strike.site_by_name("n1"), tmp_path / "n1")
    assert fake_session.started[0].closed


def test_undecided_end_is_run_long_then_raises(tmp_path, fake_session):
    windows = []

    def answer(site, commands):
        windows.append(window_of(commands))
        return {"q_before": VDD, "qb_before": 0.0, "q_end": 0.6, "qb_end": 0.61}
    fake_session.answer = answer
    with pytest.raises(qcrit.Undecided):
        qcrit.search_site(fake_bench(tmp_path), strike.site_by_name("n1"), tmp_path / "n1")
    assert windows == pytest.approx([5.1e-9, 17.1e-9])


def test_undecided_end_settled_by_long_run(tmp_path, fake_session):
    windows = []

    def answer(site, commands):
        windows.append(window_of(commands))
        end = (0.6, 0.6) if len(windows) == 1 else (0.0, VDD)
        return {"q_before": VDD, "qb_before": 0.0, "q_end": end[0], "qb_end": end[1]}
    fake_session.answer = answer
    bench = fake_bench(tmp_path)
    copy = strike.write_struck_netlist(NETLIST, tmp_path, strike.SITES[0])
    runner = qcrit.StrikeSession(bench, strike.SITES[0], tmp_path, copy)
    assert qcrit.strike_flips(runner, strike.SITES[0], 50.0)
    assert windows[1] > windows[0]


def test_session_error_fails_the_search(tmp_path, fake_session):
    def answer(site, commands):
        raise ngspice.SimulationError("ngspice ended with -9 in the middle of a run")
    fake_session.answer = answer
    with pytest.raises(ngspice.SimulationError, match="middle of a run"):
        qcrit.search_site(fake_bench(tmp_path), strike.site_by_name("n2"), tmp_path / "n2")
    assert fake_session.started[0].closed


# ============================================================================
# Deep sleep
# ============================================================================

def test_sleeping_column_has_periphery_off_and_bitlines_low():
    lines = qcrit.column_lines(qcrit.sleeping(0.9975))
    assert "Vvdd vdd 0 0" in lines
    assert "Vvdda vdda 0 0.9975" in lines
    assert ".ic v(bl)=0 v(blb)=0" in lines
    standby = qcrit.standby_lines(1.2)
    assert "Vvdd vdd 0 1.2" in standby and "Vvdda vdda 0 1.2" in standby
    assert not any(line.startswith(".ic") for line in standby)


def test_sleeping_level_must_be_positive():
    for level in (0.0, -1.0):
        with pytest.raises(ValueError):
            qcrit.sleeping(level)


def test_sleeping_pattern_and_decision_use_vdda(tmp_path, fake_session):
    level = 0.9
    # a flip judged against the corner's 1.2 V would read 0.9 V as undecided
    fake_session.answer = threshold_answer({"p2": 7.7}, level=level)
    bench = fake_bench(tmp_path)
    site = strike.site_by_name("p2")
    found = qcrit.search_site(bench, site, tmp_path / "p2", supplies=qcrit.sleeping(level))
    assert 7.7 <= found <= 7.8
    deck = fake_session.started[0].deck
    assert ".ic v(xcol.xc0.q)=0.9 v(xcol.xc0.qb)=0" in deck
    # first strike at C2 vdda / 2
    first = altered_charge(fake_session.started[0].batches[0])
    assert first == pytest.approx(qcrit.first_estimate(17.064e-15, level), rel=1e-5)


# ============================================================================
# Bench
# ============================================================================

def test_bench_prints_four_figures(tmp_path, fake_session, capsys):
    fake_session.answer = threshold_answer({"n1": 1e9, "p1": 5.96, "n2": 12.3, "p2": 15.9})
    load_bench_script().main(environment(tmp_path))
    out = capsys.readouterr().out
    figures = re.findall(r"^(\w+) = (\S+)$", out, re.M)
    assert [name for name, _ in figures] == \
        ["qcrit_n1_fc", "qcrit_p1_fc", "qcrit_n2_fc", "qcrit_p2_fc"]
    assert float(figures[0][1]) == 100.0
    assert len(re.findall(r"\w+\s*=", out)) == 4


def test_given_estimate_starts_the_search(tmp_path, fake_session):
    charges = []

    def answer(site, commands):
        charges.append(altered_charge(commands))
        return {"q_before": 0.0, "qb_before": VDD, "q_end": VDD, "qb_end": 0.0}
    fake_session.answer = answer
    site = strike.site_by_name("n2")
    qcrit.search_site(fake_bench(tmp_path), site, tmp_path / "a", estimate=1.0)
    first_given = charges[0]
    charges.clear()
    qcrit.search_site(fake_bench(tmp_path), site, tmp_path / "b")
    assert charges[0] == pytest.approx(first_given * qcrit.first_estimate(17.064e-15, VDD),
                                       rel=1e-6)


@pytest.mark.parametrize("value", ["0", "-2"])
def test_bench_refuses_a_non_positive_estimate(tmp_path, value):
    with pytest.raises(SystemExit):
        load_bench_script().main(environment(tmp_path), ["--estimate", value])


@pytest.mark.parametrize("arguments", [["--vdda", "0"], ["--vdda", "-0.9"], ["--vdda", "12"],
                                       ["--vdda", "0.9", "--retention"]])
def test_bench_refuses_a_bad_sleep_level(tmp_path, arguments):
    with pytest.raises(SystemExit):
        load_bench_script().main(environment(tmp_path), arguments)


def test_retention_bench_strikes_at_the_low_end(tmp_path, fake_session, capsys):
    from acacia import retention
    level = retention.low_end()
    fake_session.answer = threshold_answer({"n1": 1e9, "p1": 30.0, "n2": 9.1, "p2": 10.4},
                                           level=level)
    load_bench_script().main(environment(tmp_path), ["--retention"])
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert 9.1 <= float(figures["qcrit_n2_fc"]) <= 9.2
    assert 30.0 <= float(figures["qcrit_p1_fc"]) <= 30.1
    deck = fake_session.started[0].deck
    assert f"Vvdda vdda 0 {level:g}" in deck and "Vvdd vdd 0 0" in deck


def test_bench_prints_nothing_on_failure(tmp_path, fake_session, capsys):
    def answer(site, commands):
        raise ngspice.SimulationError("timestep too small")
    fake_session.answer = answer
    with pytest.raises(ngspice.SimulationError):
        load_bench_script().main(environment(tmp_path))
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "does not exist"),
])
def test_bench_fails_on_missing_input(tmp_path, changes, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        load_bench_script().main(environment(tmp_path, **changes))


def test_bench_script_exits_nonzero_without_environment(tmp_path):
    environ = {name: value for name, value in os.environ.items()
               if not name.startswith("SIGNOFF_")}
    environ["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "benches/qcrit.py"], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_sleep_bench_takes_vdda_from_the_corner(tmp_path, fake_session, capsys):
    fake_session.answer = threshold_answer({"n1": 1e9, "p1": 8.8, "n2": 9.1, "p2": 10.4},
                                           level=0.95)
    load_bench_script().main(environment(tmp_path, SIGNOFF_VDD="0.95"), ["--sleep"])
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert 8.8 <= float(figures["qcrit_p1_fc"]) <= 8.9
    deck = fake_session.started[0].deck
    assert "Vvdda vdda 0 0.95" in deck and "Vvdd vdd 0 0" in deck
