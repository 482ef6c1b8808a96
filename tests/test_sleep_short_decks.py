# ----------------------------------------------------------------------------
# test_sleep_short_decks.py    short deep-sleep decks and their fault
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

from acacia import nodes, retention

ROOT = pathlib.Path(__file__).parent.parent
BENCHES = ROOT / "benches"


def deck(name):
    return (BENCHES / name).read_text()


def measures(text):
    return re.findall(r"^\.meas tran (\S+) ", text, flags=re.MULTILINE)


def instances(text, cell):
    return [line.split()[0] for line in nodes.logical_lines(text)
            if line.startswith("X") and line.split()[-1] == cell]


def test_every_wordline_and_cell_is_checked():
    text = deck("sleep_exit_short.sp")
    names = set(measures(text))
    assert {name for name in names if re.fullmatch(r"w\d+", name)} == \
        {f"w{row}" for row in range(16)}
    assert {name for name in names if re.fullmatch(r"q\d+", name)} == \
        {f"q{row}" for row in range(16)}
    assert "wl_excursion_mv" in names and "bit_errors" in names


def test_always_on_parts_are_whole():
    for name in ("sleep_exit_short.sp", "sleep_hold_short.sp"):
        text = deck(name)
        assert len(instances(text, "wordline_clamp")) == 16, name
        assert len(instances(text, "wordline_driver")) == 16, name
        assert len(instances(text, "isolation_gate")) == 18, name
        assert len(instances(text, "column")) == 1, name
        assert len(instances(text, "sleep_control")) == 1, name
        assert re.search(r"^XSLP .* vdd_on vss sleep_control$", text, flags=re.MULTILINE)
        assert re.search(r"^XHDR header_gate vddp vdd_on power_header$", text,
                         flags=re.MULTILINE)


def test_both_start_from_the_hold_state():
    for name in ("sleep_exit_short.sp", "sleep_hold_short.sp"):
        text = deck(name)
        assert ".ic v(vddp)=0 v(bl0)=0 v(blb0)=0\n" in text, name
        assert len(re.findall(rf"xcol0\.xc\d+\.q\)=(?:0|{retention.V_RET:g}) ", text)) == 16
        assert f"pwl(0 {retention.V_RET:g}" in text, name


def test_hold_never_wakes():
    text = deck("sleep_hold_short.sp")
    sleep = re.search(r"^VS_sleep sleep_s 0 pwl\(([^)]*)\)", text, flags=re.MULTILINE)
    assert sleep.group(1).strip() == "0 {vdd}"
    assert "sleep_current_na param='always_on_na + column_cells_na'" in text


def test_fault_patches_apply(tmp_path):
    for patch in ("clamp_early.patch", "header_stage.patch"):
        text = (ROOT / "tests/faults" / patch).read_text()
        assert text.lower().startswith("deliberate test bug"), patch
        result = subprocess.run(["patch", "-p1", "--dry-run", "--quiet", "-d", str(ROOT),
                                 "-i", str(ROOT / "tests/faults" / patch)],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
