# ----------------------------------------------------------------------------
# test_read_mismatch.py    generated read_mismatch deck
# ----------------------------------------------------------------------------

import importlib.util
import pathlib
import re

import pytest

BENCHES = pathlib.Path(__file__).parent.parent / "benches"
DECK = BENCHES / "read_mismatch.sp"
ROWS = 16
PERIOD = 5.0
PHASE = 1.25


def load_generator():
    spec = importlib.util.spec_from_file_location(
        "generate_read_mismatch", BENCHES / "generate_read_mismatch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def statements(text):
    """Deck lines with continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines()[1:]:
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def level(word):
    return {"{vdd}": 1, "0": 0}[word]


def sources(lines):
    """Pin sources as (time ns, level 0/1) points, by node."""
    found = {}
    for line in lines:
        fields = line.split()
        if not fields[0].startswith("VS_"):
            continue
        if fields[3] == "0":
            found[fields[1]] = [(0.0, 0)]
            continue
        words = " ".join(fields[3:]).replace("pwl(", "").replace(")", "").split()
        points = [(float(time.rstrip("n")), level(value))
                  for time, value in zip(words[0::2], words[1::2])]
        found[fields[1]] = points
    return found


def at(points, moment):
    """Level of a source at a moment away from its edges."""
    value = points[0][1]
    for time, new in points:
        if time <= moment:
            value = new
    return value


def initial_cells(lines):
    cells = {}
    for line in lines:
        match = re.fullmatch(r"\.ic v\(xcol\.xc(\d+)\.q\)=(\S+) v\(xcol\.xc\d+\.qb\)=(\S+)",
                             line)
        if match:
            q, qb = level(match.group(2)), level(match.group(3))
            assert q != qb
            cells[int(match.group(1))] = q
    return cells


def modelled_reads(lines):
    """Reads of a behavioural column driven by the deck's own sources: start
    of the operation in ns, row and the data that it must return."""
    pins = sources(lines)
    stop = float(re.search(r"\.tran \S+ (\S+)n", "\n".join(lines)).group(1))
    cells = initial_cells(lines)
    reads = []
    for index in range(int(stop // PERIOD)):
        start = index * PERIOD
        # last phase of the operation: wordline, and sae or we, all high
        late = start + 3.5 * PHASE
        high = [row for row in range(ROWS) if at(pins[f"wl{row}_s"], late)]
        assert len(high) == 1, f"operation {index} raises wordlines {high}"
        row = high[0]
        assert at(pins["pre_n_s"], start + 0.5 * PHASE) == 0
        assert at(pins["pre_n_s"], late) == 1
        writing = at(pins["we_s"], late)
        sensing = at(pins["sae_s"], late)
        assert writing != sensing
        if writing:
            cells[row] = at(pins["din_s"], late)
        else:
            reads.append((start, row, cells[row]))
    return reads


def deck_reads(lines):
    """Reads as the deck measures them: sample time, row of the pair
    window, its limits and the data that err counts as right."""
    measures = {}
    for line in lines:
        match = re.match(r"\.meas tran (\w+) (.*)", line)
        if match:
            measures[match.group(1)] = match.group(2)
    reads = []
    number = 1
    while f"dout{number}" in measures:
        sample = re.fullmatch(r"find v\(dout\) at=(\S+)n", measures[f"dout{number}"])
        pair = re.fullmatch(r"min v\(qqb(\d+)\) from=(\S+)n to=(\S+)n",
                            measures[f"pair{number}"])
        error = re.fullmatch(rf"param='\(dout{number} ([<>]) vdd/2 \? 1 : 0\)'",
                             measures[f"err{number}"])
        assert sample and pair and error, f"read {number} is malformed"
        reads.append((float(sample.group(1)), int(pair.group(1)), float(pair.group(2)),
                      float(pair.group(3)), 1 if error.group(1) == "<" else 0))
        number += 1
    return reads, measures


@pytest.fixture(scope="module")
def text():
    return DECK.read_text()


@pytest.fixture(scope="module")
def lines(text):
    return statements(text)


# ============================================================================
# Generator
# ============================================================================

def test_committed_deck_matches_its_generator(text):
    assert load_generator().deck() == text


def test_deck_opens_with_a_title_and_names_its_generator(text):
    first, second = text.splitlines()[:2]
    assert first.startswith("acacia_latch read_mismatch")
    assert second.startswith("*")
    assert "generate_read_mismatch.py" in text


# ============================================================================
# Cells and reads
# ============================================================================

def test_cells_start_as_a_checkerboard_along_the_column(lines):
    assert initial_cells(lines) == {row: row % 2 for row in range(ROWS)}


def test_deck_reads_32_times(lines):
    assert len(modelled_reads(lines)) == 32
    assert len(deck_reads(lines)[0]) == 32


def test_every_cell_is_read_in_both_states(lines):
    seen = {(row, data) for _, row, data in modelled_reads(lines)}
    assert seen == {(row, data) for row in range(ROWS) for data in (0, 1)}


def test_expected_data_follows_the_cells(lines):
    modelled = modelled_reads(lines)
    measured, _ = deck_reads(lines)
    for (start, row, data), (sample, pair_row, begin, end, expected) in zip(modelled, measured):
        assert sample == pytest.approx(start + PERIOD + 0.5 * PHASE)
        assert pair_row == row
        assert begin <= start + 2 * PHASE and end >= start + PERIOD + 0.1
        assert end < start + PERIOD + 2 * PHASE
        assert expected == data


def test_figures_cover_every_read(lines):
    _, measures = deck_reads(lines)
    total = re.fullmatch(r"param='(.*)'", measures["read_errors"]).group(1)
    assert sorted(total.split(" + ")) == sorted(f"err{number}" for number in range(1, 33))
    halves = measures["pair_half1"] + measures["pair_half2"]
    assert sorted(re.findall(r"pair\d+", halves)) == \
        sorted(f"pair{number}" for number in range(1, 33))
    assert measures["qqb_min_mv"] == "param='1000 * min(pair_half1, pair_half2)'"


def test_pair_nodes_probe_each_cell(lines):
    for row in range(ROWS):
        assert f"Bqqb{row} qqb{row} 0 v=abs(v(xcol.xc{row}.q)-v(xcol.xc{row}.qb))" in \
            [" ".join(line.split()) for line in lines]


def test_cells_come_from_signoff_not_from_spice_files(lines):
    assert not any(line.lower().startswith(".include") for line in lines)
    names = [line.split()[-1] for line in lines if line.startswith("X")]
    assert names.count("column") == 1 and "column_wires" not in names
    assert names.count("wordline_driver") == ROWS
