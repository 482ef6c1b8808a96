# ----------------------------------------------------------------------------
# test_ngspice.py    batch runner and measure reader
# ----------------------------------------------------------------------------

import pytest

from acacia import ngspice

RC_DECK = """rc step, tau of 1 ns
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 5n
.meas tran rise trig v(in) val=0.5 rise=1 targ v(out) val=0.632 rise=1
.meas tran late find v(out) at=4n
.end
"""


# ============================================================================
# Measure reader
# ============================================================================

def test_parse_reads_values_and_ignores_others():
    text = "Doing analysis at TEMP = 27\nrise = 1.0e-09 targ= 1e-9\nlate =  9.8e-01\n"
    values = ngspice.parse_measures(text, ["rise", "late"])
    assert values == {"rise": 1.0e-9, "late": 0.98}


def test_parse_fails_on_missing_measure():
    with pytest.raises(ngspice.SimulationError, match="late is missing"):
        ngspice.parse_measures("rise = 1e-9\n", ["rise", "late"])


def test_parse_fails_on_failed_measure():
    with pytest.raises(ngspice.SimulationError, match="reads 'failed'"):
        ngspice.parse_measures("rise = failed\n", ["rise"])


def test_measure_names_in_order():
    assert ngspice.measure_names(RC_DECK) == ["rise", "late"]


# ============================================================================
# Bench environment
# ============================================================================

def test_bench_fails_without_environment():
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        ngspice.Bench({"SIGNOFF_VDD": "1.2"})


def test_bench_fails_on_missing_file(tmp_path):
    environ = {"SIGNOFF_HEADER": str(tmp_path / "none.spice"),
               "SIGNOFF_NETLIST": str(tmp_path), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    with pytest.raises(ngspice.SimulationError, match="does not exist"):
        ngspice.Bench(environ)


# ============================================================================
# Runs
# ============================================================================

def test_run_rc_time_constant(tmp_path):
    values = ngspice.run(RC_DECK, tmp_path, "rc")
    assert values["rise"] == pytest.approx(1.0e-9, rel=0.02)
    assert values["late"] == pytest.approx(1 - 2.718281828 ** -4, rel=0.01)


def test_run_fails_on_bad_deck(tmp_path):
    deck = RC_DECK.replace("c1 out 0 1p", "c1 out 0 nosuchmodel")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "bad")


def test_spiceinit_fails_without_kit(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="does not exist"):
        ngspice.write_spiceinit(tmp_path, pdk_root=str(tmp_path / "nokit"))
