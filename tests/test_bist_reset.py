# ----------------------------------------------------------------------------
# test_bist_reset.py    unknown-output count of the reset testbench
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parent.parent
BENCH = ROOT / "tests" / "rtl" / "bist_reset_tb.sv"
BIST = ROOT / "rtl" / "acacia_bist.sv"
MUX = ROOT / "rtl" / "acacia_pin_mux.sv"


def run_bench(tmp_path, bist=None, bench=None):
    """Output of the reset testbench on copies of the sources."""
    sources = []
    for path, text in ((BENCH, bench), (BIST, bist), (MUX, None)):
        copy = tmp_path / path.name
        copy.write_text(path.read_text() if text is None else text)
        sources.append(str(copy))
    image = tmp_path / "bench"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True,
                   capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True).stdout


def unknown_outputs(text):
    counts = re.findall(r"^unknown_outputs = (\d+)$", text, flags=re.MULTILINE)
    assert len(counts) == 1
    return int(counts[0])


def without_reset(text, line):
    """The RTL with one register left out of the asynchronous reset only."""
    reset = text.index("if (!reset_n) begin\n            state ")
    start = text.index(line, reset)
    return text[:start] + text[start + len(line):]


# ============================================================================
# Known answers
# ============================================================================

def test_design_has_no_unknown_output(tmp_path):
    assert unknown_outputs(run_bench(tmp_path)) == 0


def test_one_register_out_of_reset(tmp_path):
    # pass is set again on the first clock with test low, but it was unknown
    # through reset
    text = without_reset(BIST.read_text(), "            pass          <= 1'b0;\n")
    assert unknown_outputs(run_bench(tmp_path, bist=text)) == 1


def test_data_bus_out_of_reset(tmp_path):
    # din reaches the macro pins only while test is high in reset, and the
    # self-test side stays unknown until the first clock
    text = without_reset(BIST.read_text(), "            din           <= 16'd0;\n")
    assert unknown_outputs(run_bench(tmp_path, bist=text)) == 32


def test_floating_output_counts(tmp_path):
    text = BIST.read_text().replace("output logic        done,", "output wire         done,")
    text = re.sub(r"\n\s*done\s*<= 1'b[01];", "", text)
    assert "done<=" not in text.replace(" ", "")
    assert unknown_outputs(run_bench(tmp_path, bist=text)) == 1


# ============================================================================
# Broken inputs
# ============================================================================

def test_missing_module_fails(tmp_path):
    text = BIST.read_text().replace("module acacia_bist", "module acacia_other")
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(tmp_path, bist=text)


def test_make_target_fails_without_sources(tmp_path):
    status = subprocess.run(["make", "-s", "-C", str(ROOT), "bist-reset",
                             "RTL=" + str(tmp_path / "missing.sv")],
                            capture_output=True, text=True).returncode
    assert status != 0
