# ----------------------------------------------------------------------------
# test_session.py    ngspice sessions driven through a pipe
# ----------------------------------------------------------------------------

import shutil
import stat

import pytest

from acacia import ngspice, session, strike

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

# 13 fC into 1 pF takes the node to -13 mV
STRIKE_DECK = "\n".join([
    "strike into a capacitor",
    f".param {strike.PEAK_PARAM}={strike.peak_text(strike.peak_for_charge(13e-15))}",
    f".param {strike.DELAY_PARAM}=100p",
    "Vvdd vdd 0 0",
    "Cq q 0 1p",
    "Rq q 0 1e12",
    strike.strike_line(strike.SITES[0]).replace(" vss ", " 0 "),
    ".end", ""])

RUN = ["tran 0.1p 500p 0 0.5p", "meas tran vq find v(q) at=450p"]


def strike_of(charge_fc):
    return strike.alter_command("istrike", strike.peak_for_charge(charge_fc * 1e-15), 100e-12)


def silent_program(tmp_path):
    """A stand-in for ngspice that reads its input and never answers."""
    program = tmp_path / "silent"
    program.write_text("#!/bin/sh\nexec cat > /dev/null\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(program)


# ============================================================================
# Known answers
# ============================================================================

@needs_ngspice
def test_alter_sets_each_strike(tmp_path):
    with session.Session(STRIKE_DECK, tmp_path, "strike") as running:
        first = running.command([strike_of(13.0), *RUN], ["vq"])["vq"]
        second = running.command([strike_of(26.0), *RUN], ["vq"])["vq"]
        third = running.command([strike_of(6.5), *RUN], ["vq"])["vq"]
    assert first == pytest.approx(-13e-3, rel=2e-3)
    assert second == pytest.approx(-26e-3, rel=2e-3)
    assert third == pytest.approx(-6.5e-3, rel=2e-3)
    assert (tmp_path / "strike.log").read_text().count("vq") >= 3


@needs_ngspice
def test_session_matches_a_batch_run(tmp_path):
    batch_deck = STRIKE_DECK.replace(".end", "\n".join(["." + line for line in RUN]) + "\n.end")
    batch = ngspice.run(batch_deck, tmp_path / "batch", "strike")["vq"]
    with session.Session(STRIKE_DECK, tmp_path / "session", "strike") as running:
        running.command([strike_of(40.0), *RUN], ["vq"])
        held = running.command([strike_of(13.0), *RUN], ["vq"])["vq"]
    assert held == batch


# ============================================================================
# Failures
# ============================================================================

@needs_ngspice
@pytest.mark.parametrize("commands, message", [
    (["alter @inone[exp] = [ 0 1m 100p 2p 100p 15p ]", *RUN], "no such device"),
    (["tran 0.1p 500p 0 0.5p", "meas tran vq find v(q) at=900p"], "vq"),
    (["tran 0.1p 500p 0 0.5p", "meas tran vq find v(nowhere) at=450p"], "no such vector"),
    (["trun 0.1p 500p", "meas tran vq find v(q) at=450p"], "no such command"),
])
def test_bad_command_fails_and_stops(tmp_path, commands, message):
    running = session.Session(STRIKE_DECK, tmp_path, "strike")
    with pytest.raises(ngspice.SimulationError, match=message):
        running.command(commands, ["vq"])
    assert running.process.poll() is not None


@needs_ngspice
def test_bad_netlist_fails_at_start(tmp_path):
    deck = STRIKE_DECK.replace("Cq q 0 1p", "Xq q 0 nosuchcell")
    with pytest.raises(ngspice.SimulationError):
        session.Session(deck, tmp_path, "strike")


def test_exit_in_the_middle_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ended"):
        session.Session(STRIKE_DECK, tmp_path, "strike", program=shutil.which("true"))


def test_silence_times_out(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no answer"):
        session.Session(STRIKE_DECK, tmp_path, "strike", timeout=0.5,
                        program=silent_program(tmp_path))


def test_missing_program_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="did not start"):
        session.Session(STRIKE_DECK, tmp_path, "strike", program=str(tmp_path / "none"))
