# ----------------------------------------------------------------------------
# test_verilog_spice.py    kit-cell netlist conversion
# ----------------------------------------------------------------------------

import os
import pathlib

import pytest

from acacia import logic_ports, verilog_spice
from acacia.verilog_spice import NetlistError, convert

CASES = pathlib.Path(__file__).parent / "cases"
SMALL = (CASES / "netlist_small.v").read_text()
ORDER = [("clk", 1), ("rst_n", 1), ("sel", 1), ("d", 2), ("q", 2)]
KIT = (pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref"
       / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")


@pytest.fixture(scope="module")
def library():
    return KIT.read_text()


# ============================================================================
# Known answer
# ============================================================================

def test_small_netlist(library):
    lines = convert(SMALL, library, "small", ORDER).splitlines()
    assert lines == [
        ".subckt small clk rst_n sel d0 d1 q0 q1 vdd vss",
        "X_1_ _0_ d0 d1 sel vdd vss sg13g2_mux2_1",
        "X_2_ held0 open__2__q_n clk _0_ rst_n vdd vss sg13g2_dfrbp_1",
        "X_3_ q1 held0 vdd vss sg13g2_inv_1",
        "X_4_ q0 held0 vdd vss sg13g2_buf_1",
        ".ends small",
    ]


def test_port_order_of_the_decks():
    ports = logic_ports.spice_ports("acacia_pin_mux")
    assert ports[:3] == ["test", "a_pin0", "a_pin1"]
    assert ports[-7:] == ["din15", "we", "pre_n", "wl_en", "sae", "vdd", "vss"]
    assert len(ports) == 1 + 2 * 24 + 24 + 2


# ============================================================================
# Garbled netlists
# ============================================================================

@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_inv_1 _3_", "sg13g2_inv_9 _3_", "not in the library"),
    (".A(\\held[0] ),\n    .Y(q[1])", ".Y(q[1])", "input A of _3_ is left open"),
    (".S(sel)", ".S(1'b0)", "constant"),
    ("  wire _0_;\n", "  wire _0_;\n  assign q[1] = sel;\n", "not supported"),
    (".D(_0_)", ".D(_9_)", "not declared"),
    (".D(_0_)", ".D(d)", "bus d connected to a single pin"),
    (".A1(d[1])", ".A1(d[2])", "outside its bus"),
    ("  input sel;\n", "", "no direction"),
    ("    .X(q[0])\n  );\nendmodule", "    .X(q[0])\n  ;\nendmodule", "expected"),
    ("endmodule", "", "ends early"),
    ("  wire _0_;", "  wire _0_ #;", "unexpected character"),
])
def test_garbled_netlist_fails(library, old, new, message):
    assert old in SMALL
    with pytest.raises(NetlistError, match=message):
        convert(SMALL.replace(old, new), library, "small", ORDER)


def test_shared_spice_name_fails(library):
    text = SMALL.replace("  wire _0_;", "  wire _0_;\n  wire held0;")
    text = text.replace(".A(\\held[0] ),\n    .X(q[0])", ".A(held0),\n    .X(q[0])")
    with pytest.raises(NetlistError, match="share the SPICE name held0"):
        convert(text, library, "small", ORDER)


def test_ports_must_match_the_order(library):
    with pytest.raises(NetlistError, match="differ"):
        convert(SMALL, library, "small", ORDER[:-1] + [("q", 3)])
    with pytest.raises(NetlistError, match="not small_top"):
        convert(SMALL, library, "small_top", ORDER)


def test_unused_port_fails(library):
    text = SMALL.replace(".A1(d[1])", ".A1(d[0])")
    with pytest.raises(NetlistError, match="port d1 reaches no cell"):
        convert(text, library, "small", ORDER)


def test_empty_library_fails():
    with pytest.raises(NetlistError, match="no .subckt"):
        convert(SMALL, "* nothing\n", "small", ORDER)


def test_command_fails_on_missing_input(tmp_path):
    output = tmp_path / "out.spice"
    status = verilog_spice.main([str(tmp_path / "missing.v"), str(KIT), "acacia_pin_mux",
                                 str(output)])
    assert status != 0
    assert not output.exists()
