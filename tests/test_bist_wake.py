# ----------------------------------------------------------------------------
# test_bist_wake.py    outputs of the wake testbench
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parent.parent
BENCH = ROOT / "tests" / "rtl" / "bist_wake_tb.sv"
BIST = ROOT / "rtl" / "acacia_bist.sv"
MUX = ROOT / "rtl" / "acacia_pin_mux.sv"

RESET = "assign reset_n = rst_n && ready;"


def run_bench(tmp_path, bist=None):
    """Output of the wake testbench on copies of the sources."""
    sources = []
    for path, text in ((BENCH, None), (BIST, bist), (MUX, None)):
        copy = tmp_path / path.name
        copy.write_text(path.read_text() if text is None else text)
        sources.append(str(copy))
    image = tmp_path / "bench"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True,
                   capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True).stdout


def count(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    assert len(found) == 1
    return int(found[0])


# ============================================================================
# Known answers
# ============================================================================

def test_design_wakes_known_and_idle(tmp_path):
    text = run_bench(tmp_path)
    assert count(text, "unknown_outputs") == 0
    assert count(text, "done_high") == 0


def test_reset_without_ready_stays_unknown(tmp_path):
    # with rst_n high and no pulse, nothing clears the flip-flops
    text = BIST.read_text()
    assert RESET in text
    output = run_bench(tmp_path, bist=text.replace(RESET, "assign reset_n = rst_n;"))
    assert count(output, "unknown_outputs") > 0
    assert count(output, "done_high") > 0


def test_ready_of_wrong_sense_fails(tmp_path):
    # released while ready is low, the registers are unknown in that window
    output = run_bench(tmp_path, bist=BIST.read_text().replace(
        RESET, "assign reset_n = rst_n && !ready;"))
    assert count(output, "unknown_outputs") > 0


# ============================================================================
# Broken inputs
# ============================================================================

def test_missing_module_fails(tmp_path):
    text = BIST.read_text().replace("module acacia_bist", "module acacia_other")
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(tmp_path, bist=text)


def test_make_target_fails_without_sources(tmp_path):
    status = subprocess.run(["make", "-s", "-C", str(ROOT), "bist-wake",
                             "RTL=" + str(tmp_path / "missing.sv")],
                            capture_output=True, text=True).returncode
    assert status != 0
