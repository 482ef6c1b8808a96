# ----------------------------------------------------------------------------
# test_strike.py    strike waveform, sites and netlist copy
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil

import numpy
import pytest
import scipy.integrate

from acacia import ngspice, strike

CASES = pathlib.Path(__file__).parent / "cases"
NETLIST = CASES / "qcrit_cells.spice"


def exp_arguments(line, values):
    """Numbers of the EXP arguments of a source line, parameters filled in."""
    inner = re.search(r"exp\((.*)\)", line, re.IGNORECASE).group(1).split()
    return [float(values[token.strip("{}")]) if token.startswith("{") else float(token)
            for token in inner]


def integrate_fc(arguments, stop=2e-9, points=400001):
    """Charge of an EXP source in fC, so that pytest.approx compares it
    relative to its size rather than within its default 1e-12 absolute."""
    t = numpy.linspace(0.0, stop, points)
    return scipy.integrate.trapezoid(strike.exp_source(t, *arguments), t) * 1e15


# ============================================================================
# Waveform
# ============================================================================

def test_peak_for_charge_is_charge_over_13_ps():
    assert strike.peak_for_charge(13e-15) == pytest.approx(1e-3, rel=1e-12)
    assert strike.peak_for_charge(100e-15) == pytest.approx(7.6923e-3, rel=1e-4)


def test_peak_for_charge_refuses_swapped_constants():
    with pytest.raises(ValueError):
        strike.peak_for_charge(10e-15, rise=15e-12, fall=2e-12)


def test_exp_source_is_the_double_exponential():
    t = numpy.array([0.0, 50e-12, 52e-12, 60e-12, 100e-12])
    peak = 2e-3
    current = strike.exp_source(t, 0.0, peak, 50e-12, 2e-12, 50e-12, 15e-12)
    age = numpy.maximum(t - 50e-12, 0.0)
    expected = peak * (numpy.exp(-age / 15e-12) - numpy.exp(-age / 2e-12))
    assert current == pytest.approx(expected, abs=1e-12)
    assert current[0] == 0.0
    assert current[3] > current[4] > 0.0


@pytest.mark.parametrize("charge_fc", [0.1, 8.0, 100.0])
def test_strike_line_carries_its_charge(charge_fc):
    line = strike.strike_line(strike.SITES[0])
    values = {strike.PEAK_PARAM: strike.peak_for_charge(charge_fc * 1e-15),
              strike.DELAY_PARAM: 100e-12}
    arguments = exp_arguments(line, values)
    assert arguments[2] == arguments[4] == 100e-12
    assert arguments[3] == 2e-12 and arguments[5] == 15e-12
    assert integrate_fc(arguments) == pytest.approx(charge_fc, rel=1e-4)


def test_integral_catches_slips():
    values = {strike.PEAK_PARAM: strike.peak_for_charge(10e-15),
              strike.DELAY_PARAM: 100e-12}
    good = exp_arguments(strike.strike_line(strike.SITES[0]), values)
    swapped = good[:3] + [good[5], good[4], good[3]]
    doubled = [good[0], 2 * good[1]] + good[2:]
    assert integrate_fc(good) == pytest.approx(10.0, rel=1e-4)
    assert integrate_fc(swapped) == pytest.approx(-10.0, rel=1e-4)
    assert integrate_fc(doubled) == pytest.approx(20.0, rel=1e-4)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_ngspice_source_delivers_the_charge(tmp_path):
    site = strike.SITES[0]
    deck = "\n".join([
        "strike into a capacitor",
        f".param {strike.PEAK_PARAM}={strike.peak_for_charge(13e-15):g}",
        f".param {strike.DELAY_PARAM}=100p",
        "Vvdd vdd 0 0",
        "Cq q 0 1p",
        "Rq q 0 1e12",
        strike.strike_line(site).replace(" vss ", " 0 "),
        ".tran 0.1p 500p 0 0.5p",
        ".meas tran vq find v(q) at=450p",
        ".end", ""])
    values = ngspice.run(deck, tmp_path, "charge")
    assert values["vq"] == pytest.approx(-13e-3, rel=2e-3)


# ============================================================================
# Sites
# ============================================================================

# (node struck, n+, n-, q stored high) written out apart from the product table
EXPECTED = {
    "n1": ("q",  "q",   "vss", True),
    "p1": ("q",  "vdd", "q",   False),
    "n2": ("qb", "qb",  "vss", False),
    "p2": ("qb", "vdd", "qb",  True),
}


def test_sites_match_reversed_junctions():
    assert [site.name for site in strike.SITES] == ["n1", "p1", "n2", "p2"]
    for site in strike.SITES:
        node, plus, minus, q_high = EXPECTED[site.name]
        assert (site.node, site.source_from, site.source_to, site.q_high) == \
            (node, plus, minus, q_high)
        node_high = q_high if node == "q" else not q_high
        if site.name.startswith("n"):
            assert node_high and plus == node
        else:
            assert not node_high and minus == node


@pytest.mark.parametrize("arguments", [
    ("n1", "N1", "q", "vss", "q", True),
    ("p1", "P1", "q", "q", "vdd", False),
    ("n2", "N2", "qb", "qb", "vss", True),
    ("p2", "P2", "qb", "vdd", "qb", False),
    ("n1", "N1", "q", "q", "vdd", True),
])
def test_site_refuses_forward_junction(arguments):
    with pytest.raises(ValueError, match="does not reverse"):
        strike.Site(*arguments)


# ============================================================================
# Netlist copy
# ============================================================================

@pytest.mark.parametrize("name", ["n1", "p1", "n2", "p2"])
def test_copy_holds_one_strike_at_the_site(tmp_path, name):
    site = strike.site_by_name(name)
    original = NETLIST.read_text()
    copy = strike.write_struck_netlist(NETLIST, tmp_path, site)

    assert NETLIST.read_text() == original
    assert strike.find_strikes(original) == []
    node, plus, minus, _ = EXPECTED[name]
    assert strike.find_strikes(copy.read_text()) == [(strike.STRUCK_CELL, plus, minus)]

    text = copy.read_text()
    instances = [line.split() for line in text.splitlines()
                 if line.lower().startswith("x")
                 and line.split()[-1] in ("bitcell", strike.STRUCK_CELL)]
    struck = [fields[0] for fields in instances if fields[-1] == strike.STRUCK_CELL]
    assert struck == ["XC0"]
    assert len(instances) == 16


def test_copy_catches_swapped_polarity(tmp_path):
    site = strike.site_by_name("n2")
    text = strike.write_struck_netlist(NETLIST, tmp_path, site).read_text()
    swapped = text.replace("Istrike qb vss", "Istrike vss qb")
    assert strike.find_strikes(swapped) != [(strike.STRUCK_CELL, "qb", "vss")]


def test_copy_of_other_row(tmp_path):
    copy = strike.write_struck_netlist(NETLIST, tmp_path, strike.SITES[0], row=5)
    lines = [line for line in copy.read_text().splitlines() if strike.STRUCK_CELL in line]
    assert any(line.startswith("XC5 ") for line in lines)
    assert not any(line.startswith("XC0 ") for line in lines)


def test_copy_never_overwrites_the_netlist(tmp_path):
    netlist = tmp_path / "cells_n1.spice"
    netlist.write_text(NETLIST.read_text())
    with pytest.raises(ngspice.SimulationError, match="overwrite"):
        strike.write_struck_netlist(netlist, tmp_path, strike.SITES[0])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="does not exist"):
        strike.write_struck_netlist(tmp_path / "none.spice", tmp_path, strike.SITES[0])


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".subckt bitcell ", ".subckt cell6t "), "bitcell 0 times"),
    (lambda text: text.replace("XC0 ", "XC00 "), "0 instances"),
    (lambda text: text.replace(" qb ", " qn "), "no node qb"),
    (lambda text: text.replace(".ends bitcell", "* no end", 1), "no .ends"),
])
def test_garbled_netlist_fails(damage, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        strike.struck_netlist(damage(NETLIST.read_text()), strike.site_by_name("n2"))


# ============================================================================
# Session commands
# ============================================================================

def test_alter_command_carries_the_charge():
    peak = strike.peak_for_charge(20e-15)
    line = strike.alter_command("i.xcol.xc0.istrike", peak, 1e-9)
    assert line.startswith("alter @i.xcol.xc0.istrike[exp] = [ ")
    values = [float(value) for value in line.split("[ ")[1].rstrip(" ]").split()]
    assert values == [0.0, float(strike.peak_text(peak)), 1e-9, 2e-12, 1e-9, 15e-12]
    assert integrate_fc(values) == pytest.approx(20.0, rel=1e-4)


def test_alter_and_param_give_one_number():
    peak = strike.peak_for_charge(14.0778e-15)
    line = strike.alter_command("i.xcol.istrike", peak, 1e-9)
    assert f" {strike.peak_text(peak)} " in line
    assert float(strike.peak_text(peak)) == pytest.approx(peak, rel=1e-6)


def test_source_device_in_both_netlists():
    assert strike.source_device("XCOL", flat=False) == "i.xcol.xc0.istrike"
    assert strike.source_device("xcol", flat=False, row=5) == "i.xcol.xc5.istrike"
    assert strike.source_device("xcol", flat=True) == "i.xcol.istrike"


@pytest.mark.parametrize("name, plus, minus", [
    ("n1", "xc0_q", "vss"), ("p1", "vdda", "xc0_q"),
    ("n2", "xc0_qb", "vss"), ("p2", "vdda", "xc0_qb"),
])
def test_flat_strike_on_split_supplies_comes_from_vdda(name, plus, minus):
    # the column with its cells on vdda and its periphery on vddp
    text = (CASES / "column_flat.spice").read_text()
    text = text.replace("+ pre_n we sae din dout bl blb vdd vss",
                        "+ pre_n we sae din dout bl blb vdda vddp vss")
    text = text.replace(" vdd vdd sg13_lv_pmos", " vdda vdda sg13_lv_pmos")
    assert "vdda" in text
    struck = strike.struck_netlist(text, strike.site_by_name(name))
    assert strike.find_strikes(struck) == [("column", plus, minus)]
