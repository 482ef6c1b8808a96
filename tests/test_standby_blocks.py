# ----------------------------------------------------------------------------
# test_standby_blocks.py    metered top level and current by block
# ----------------------------------------------------------------------------

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
sys.path.insert(0, str(ROOT))
from benches import generate  # noqa: E402

# meter currents in A, all unequal, with the header's KCL kept
# (vdd_header = vddp_header + gate)
CURRENTS = {
    "control": 1e-9, "header": 10e-9, "gate": 2e-9, "vddp": 8e-9,
    "periphery": 5e-9, "isolation": 3e-9,
}
BESIDE = 0.5e-9
CELLS = 7e-9
VDD = CURRENTS["control"] + CURRENTS["header"] + CURRENTS["isolation"] + BESIDE
FIGURES = ("cells", "periphery", "logic", "header_gate", "control", "isolation")


def evaluate(lines, instance, cells, beside):
    """Values of block_currents' measures for the meter currents above."""
    values = {}
    for line in lines:
        average = re.fullmatch(r"\.meas tran (\w+) avg i\(([^)]+)\) from=\S+ to=\S+", line)
        if average:
            name, source = average.groups()
            if source == cells:
                values[name] = CELLS
            elif source == beside:
                values[name] = beside_value(beside)
            else:
                prefix = f"v.{instance}.vm_"
                assert source.startswith(prefix), line
                values[name] = CURRENTS[source[len(prefix):]]
            continue
        param = re.fullmatch(r"\.meas tran (\w+) param='(.*)'", line)
        assert param, line
        values[param.group(1)] = eval(param.group(2), {}, dict(values))
    return values


def beside_value(meter):
    return VDD if meter == "Vmac" else BESIDE


def top_level():
    return generate.TOP.read_text()


# ============================================================================
# Block currents
# ============================================================================

@pytest.mark.parametrize("remainder, beside", [(False, "Vzero_o"), (True, "Vmac")])
def test_blocks_add_up_to_the_total(remainder, beside):
    lines = generate.block_currents("xmac", "s", "Vcells", beside, "from=1u to=2u",
                                    remainder=remainder)
    values = evaluate(lines, "xmac", "Vcells", beside)
    total = sum(values[f"{name}_s_na"] for name in FIGURES)
    assert total == pytest.approx(1e9 * (VDD + CELLS), rel=1e-9)


def test_each_block_reads_its_own_meter():
    lines = generate.block_currents("xmac", "s", "Vcells", "Vzero_o", "from=1u to=2u")
    values = evaluate(lines, "xmac", "Vcells", "Vzero_o")
    assert values["cells_s_na"] == pytest.approx(7.0)
    assert values["periphery_s_na"] == pytest.approx(5.0)
    assert values["logic_s_na"] == pytest.approx(3.0)
    assert values["header_gate_s_na"] == pytest.approx(2.0)
    assert values["control_s_na"] == pytest.approx(1.0)
    assert values["isolation_s_na"] == pytest.approx(3.5)


def test_remainder_gives_the_gates_beside_the_macro():
    lines = generate.block_currents("xmac", "s", "Vcells", "Vmac", "from=1u to=2u",
                                    remainder=True)
    values = evaluate(lines, "xmac", "Vcells", "Vmac")
    assert values["isolation_s_na"] == pytest.approx(3.5)


# ============================================================================
# Metered top level
# ============================================================================

def test_committed_copy_matches_the_generator():
    committed = (ROOT / "benches" / generate.METERED).read_text()
    assert committed == generate.metered_macro(top_level())


def unmetered(text):
    """The metered copy with its meters removed and their nets merged back."""
    merge = {"gate_header": "header_gate", "vddp_header": "vddp", "vddp_core": "vddp",
             "vdd_control": "vdd", "vdd_header": "vdd", "vdd_isolation": "vdd"}
    found = []
    for line in generate.logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower().startswith("vm_"):
            continue
        found.append(tuple(merge.get(word, word) for word in words))
    return found


def original(text):
    found = []
    started = False
    for line in generate.logical_lines(text):
        words = line.split()
        started = started or (words[:1] == [".subckt"])
        if started and words and not words[0].startswith("*"):
            found.append(tuple(words))
    return found


def test_copy_is_the_top_level_with_meters():
    text = top_level()
    assert unmetered(generate.metered_macro(text)) == original(text)


def test_every_block_on_vdd_is_metered():
    for line in generate.logical_lines(generate.metered_macro(top_level())):
        words = line.split()
        if words and words[0][0] in "Xx":
            assert "vdd" not in words[1:-1], line


def test_header_and_meters_are_connected():
    text = generate.metered_macro(top_level())
    assert "XHDR gate_header vddp_header vdd_header power_header" in text
    for name, first, second in generate.METERS:
        assert re.search(rf"^{name}\s+{first}\s+{second}\s+0$", text, re.M), name


def test_unmetered_block_on_vdd_fails():
    text = top_level().replace(".ends acacia_latch",
                               "XEXTRA a0 b0 vdd vss isolation_gate\n.ends acacia_latch")
    with pytest.raises(ValueError, match="XEXTRA"):
        generate.metered_macro(text)


def test_missing_header_fails():
    text = "\n".join(line for line in top_level().splitlines()
                     if not line.startswith("XHDR"))
    with pytest.raises(ValueError, match="xhdr"):
        generate.metered_macro(text)


def test_unknown_element_fails():
    text = top_level().replace(".ends acacia_latch", "R1 vdd vss 1k\n.ends acacia_latch")
    with pytest.raises(ValueError, match="R1"):
        generate.metered_macro(text)


# ============================================================================
# Decks
# ============================================================================

def test_decks_read_meters_of_their_macros():
    meters = {name.lower() for name, _, _ in generate.METERS}
    for deck, instances in (("standby_blocks.sp", {"xmac_zero", "xmac_one"}),
                            ("sleep_exit_blocks.sp", {"xmac"})):
        text = (ROOT / "benches" / deck).read_text()
        assert f".include benches/{generate.METERED}" in text, deck
        assert ".include spice/acacia_latch.spice" not in text, deck
        used = set(re.findall(r"i\(v\.(\w+)\.(\w+)\)", text))
        assert {instance for instance, _ in used} == instances, deck
        assert {meter for _, meter in used} == meters, deck
        for figure in FIGURES:
            assert re.search(rf"^\.meas tran {figure}_\w+_na param=", text, re.M), deck


def test_row_decks_hold_the_plain_top_level():
    """The rows' decks run without meters, which nearly triple the exit
    decks' Newton iterations; each differs from its metered copy only in
    its name, the top level it includes, the block measures and the
    analysis options."""
    for deck, blocks in (("standby.sp", "standby_blocks.sp"),
                         ("sleep_exit_zero.sp", "sleep_exit_blocks.sp")):
        text = (ROOT / "benches" / deck).read_text()
        assert ".include spice/acacia_latch.spice" in text, deck
        assert generate.METERED not in text, deck
        assert not re.search(r"i\(v\.\w+\.vm_", text), deck
        # the analysis options may differ, the circuit and its states not
        plain = [line for line in text.splitlines()
                 if not line.startswith(("*", ".options"))]
        metered = (ROOT / "benches" / blocks).read_text().splitlines()
        metered = [line for line in metered if not line.startswith(("*", ".options"))]
        name = deck[:-3]
        metered = [line.replace(blocks[:-3], name).replace(
            f".include benches/{generate.METERED}", ".include spice/acacia_latch.spice")
            for line in metered]
        extra = [line for line in metered if line not in plain]
        assert extra and all(re.match(r"\.meas tran \w+ (avg i\(|param=)", line)
                             for line in extra), deck
        assert [line for line in plain if line not in metered] == [], deck
