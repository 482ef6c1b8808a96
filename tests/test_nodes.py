# ----------------------------------------------------------------------------
# test_nodes.py    node paths of schematic and extracted columns
# ----------------------------------------------------------------------------

import pathlib

import pytest

from acacia import ngspice, nodes, strike

CASES = pathlib.Path(__file__).parent / "cases"
SCHEMATIC = CASES / "qcrit_cells.spice"
FLAT = CASES / "column_flat.spice"


def test_schematic_paths():
    column = nodes.Column("XCOL", flat=False)
    assert column.cell(0, "q") == "xcol.xc0.q"
    assert column.cell(15, "qb") == "xcol.xc15.qb"
    assert column.sense("lat_n") == "xcol.xsa.lat_n"


def test_flat_paths():
    column = nodes.Column("xcol", flat=True)
    assert column.cell(0, "q") == "xcol.xc0_q"
    assert column.cell(15, "qb") == "xcol.xc15_qb"
    assert column.sense("dout_n") == "xcol.xsa_dout_n"
    assert column.local("xc3", "q") == "xc3_q"


def test_form_of_each_netlist():
    assert nodes.is_flat(SCHEMATIC.read_text()) is False
    assert nodes.is_flat(FLAT.read_text()) is True


def test_flat_column_without_cell_nets_fails():
    text = FLAT.read_text().replace("xc0_qb", "n17")
    with pytest.raises(ngspice.SimulationError, match="xc0_qb"):
        nodes.is_flat(text)


def test_netlist_without_column_fails():
    text = SCHEMATIC.read_text().replace(".subckt column ", ".subckt bitline ")
    with pytest.raises(ngspice.SimulationError, match="column 0 times"):
        nodes.is_flat(text)


# ============================================================================
# Strike in the flat column
# ============================================================================

@pytest.mark.parametrize("name, plus, minus", [
    ("n1", "xc0_q", "vss"), ("p1", "vdd", "xc0_q"),
    ("n2", "xc0_qb", "vss"), ("p2", "vdd", "xc0_qb"),
])
def test_flat_strike_goes_into_the_column_body(name, plus, minus):
    text = strike.struck_netlist(FLAT.read_text(), strike.site_by_name(name))
    assert strike.find_strikes(text) == [("column", plus, minus)]
    lines = text.splitlines()
    assert lines.index(next(line for line in lines if line.startswith("Istrike"))) == \
        lines.index(".ends column") - 1


def test_flat_strike_on_another_row():
    text = strike.struck_netlist(FLAT.read_text(), strike.site_by_name("n2"), row=1)
    assert strike.find_strikes(text) == [("column", "xc1_qb", "vss")]


def test_flat_strike_on_a_missing_row_fails():
    with pytest.raises(ngspice.SimulationError, match="no net xc7_qb"):
        strike.struck_netlist(FLAT.read_text(), strike.site_by_name("n2"), row=7)


def test_macro_decks_name_flat_cell_nets():
    benches = pathlib.Path(__file__).parent.parent / "benches"
    for deck in ("array.sp", "standby.sp", "sleep_entry.sp", "sleep_exit_zero.sp",
                 "sleep_exit_low.sp"):
        lines = [line for line in (benches / deck).read_text().splitlines()
                 if line.startswith(".ic") and ".xcol" in line and "xsa" not in line]
        assert lines, deck
        for line in lines:
            assert ".xc" in line and "_q" in line, line
            assert ".q)" not in line and ".qb)" not in line, line
