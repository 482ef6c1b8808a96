# ----------------------------------------------------------------------------
# test_hold_deck.py    deep-sleep hold and DRV decks
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import re

import pytest

from acacia import ngspice, retention

ROOT = pathlib.Path(__file__).parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("generate_hold",
                                                  ROOT / "benches" / "generate_hold.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def decks():
    module = generator()
    return {"hold": module.hold_deck(), "drv": module.drv_deck()}


def test_committed_decks_match_the_generator(decks):
    for name, text in decks.items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text, name


def test_hold_runs_at_the_hold_level(decks):
    level = float(re.search(r"^\.param vcell=(\S+)", decks["hold"], re.M).group(1))
    assert level == pytest.approx(retention.hold_level(), abs=1e-9)
    assert level == pytest.approx(0.95 * retention.V_RET - 0.1, abs=1e-9)


@pytest.mark.parametrize("name", ["hold", "drv"])
def test_periphery_off_and_bitlines_at_zero(decks, name):
    text = decks[name]
    assert re.search(r"^Vvdd +vdd +0 0$", text, re.M)
    assert re.search(r"^Vvdda +vdda +0 \{vcell\}$", text, re.M)
    for column in range(2):
        for line in (f"bl{column}", f"blb{column}"):
            assert re.search(rf"^V{line} +{line} +0 0$", text, re.M)
    drivers = re.findall(r"^XWD\d+ +wlin wl\d+ +vdd vss wordline_driver", text, re.M)
    assert len(drivers) == 16


@pytest.mark.parametrize("name", ["hold", "drv"])
def test_every_cell_in_both_states(decks, name):
    nodesets = re.findall(r"^\.nodeset v\(xcol(\d)\.xc(\d+)\.q\)=(\S+) "
                          r"v\(xcol\d\.xc\d+\.qb\)=(\S+)$", decks[name], re.M)
    assert len(nodesets) == 32
    states = {(int(column), int(row)): q == "{vcell}" for column, row, q, qb in nodesets}
    assert all((q == "{vcell}") != (qb == "{vcell}") for _, _, q, qb in nodesets)
    for row in range(16):
        assert states[(0, row)] != states[(1, row)]
        assert states[(0, row)] != states[(0, (row + 1) % 16)]


@pytest.mark.parametrize("name", ["hold", "drv"])
def test_flags_read_the_stored_high_node(decks, name):
    text = decks[name]
    for column, row, q in re.findall(r"^\.nodeset v\(xcol(\d)\.xc(\d+)\.q\)=(\S+)", text, re.M):
        high, low = ("q", "qb") if q == "{vcell}" else ("qb", "q")
        flag = re.search(rf"^Bflag_c{column}_r{row} .*$", text, re.M).group(0)
        assert f"v(xcol{column}.xc{row}.{high}) > 0.6*v(vdda)" in flag
        assert f"v(xcol{column}.xc{row}.{low}) < 0.4*v(vdda)" in flag
        assert flag.endswith("? 0 : 1'")
    total = re.search(r"^Bcells_lost .*?'$", text, re.M | re.S).group(0)
    assert len(re.findall(r"v\(flag_c\d_r\d+\)", total)) == 32


def test_hold_measures(decks):
    names = ngspice.measure_names(decks["hold"])
    assert names[-1] == "hold_cells_lost"
    # an analog figure beside the count shows that mismatch acts
    assert "hold_idda_na" in names and "hold_split_mv" in names
    assert "-1e9 * vdda_current" in decks["hold"]
    assert len([name for name in names if name.startswith("lost_c")]) == 32
    assert re.search(r"^\.dc Vlow 0 0 1$", decks["hold"], re.M)
    assert not re.search(r"^\.(tran|op)\b", decks["hold"], re.M)


def test_drv_sweeps_down(decks):
    sweep = re.search(r"^\.dc Vvdda (\S+) (\S+) (\S+)$", decks["drv"], re.M)
    top, bottom, step = (float(value) for value in sweep.groups())
    assert top == 1.2 and bottom < 0.1 and step < 0
    assert "drv_v" in ngspice.measure_names(decks["drv"])


def test_least_split_reads_every_cell_high_minus_low(decks):
    text = decks["hold"]
    least = re.search(r"^Bleast_split .*?'$", text, re.M | re.S).group(0)
    assert len(re.findall(r"v\(split_c\d_r\d+\)", least)) == 32
    for column, row, q in re.findall(r"^\.nodeset v\(xcol(\d)\.xc(\d+)\.q\)=(\S+)", text, re.M):
        high, low = ("q", "qb") if q == "{vcell}" else ("qb", "q")
        line = re.search(rf"^Bsplit_c{column}_r{row} .*$", text, re.M).group(0)
        assert line.endswith(f"v='v(xcol{column}.xc{row}.{high}) - v(xcol{column}.xc{row}.{low})'")
