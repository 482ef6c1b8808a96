# ----------------------------------------------------------------------------
# test_plots.py    readers of the datasheet plot script
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# critical charge per site and corner
def test_charges_per_site_and_corner():
    result = plots.charges(CASES / "plots_values.csv")
    assert result[("n2", "tt")] == pytest.approx(17.76)
    assert result[("n2", "ss_cold")] == pytest.approx(16.76)
    assert result[("p2", "fs_hot")] == pytest.approx(15.86)
    assert result[("n1", "sf_cold")] == pytest.approx(100.0)
    assert len(result) == 20


def test_charges_ignore_typical_rows():
    result = plots.charges(CASES / "plots_values.csv")
    assert all(site in plots.SITES for site, _ in result)


def test_charges_missing_corner_fails(tmp_path):
    lines = (CASES / "plots_values.csv").read_text().splitlines()
    cut = tmp_path / "values.csv"
    cut.write_text("\n".join(line for line in lines if ",fs_hot," not in line) + "\n")
    with pytest.raises(plots.MissingRun, match="fs_hot"):
        plots.charges(cut)


def test_charges_missing_file_fails(tmp_path):
    with pytest.raises(plots.MissingRun):
        plots.charges(tmp_path / "values.csv")


# critical charge without the capacitor
def write_nocap(folder, drop=None):
    for number, corner in enumerate(plots.CORNERS):
        log = folder / f"qcrit-{corner}" / "spec" / "qcrit" / corner / "command.log"
        log.parent.mkdir(parents=True)
        lines = ["qcrit p2: 2.88 fC after 8 strikes"]
        for site, value in zip(plots.SITES, (5.0, 6.5, 2.0, 3.0)):
            if (site, corner) != drop:
                lines.append(f"qcrit_{site}_fc = {value + number}")
        log.write_text("\n".join(lines) + "\n")


def test_nocap_charges(tmp_path):
    write_nocap(tmp_path)
    result = plots.nocap_charges(tmp_path)
    assert result[("n2", "tt")] == pytest.approx(2.0)
    assert result[("p1", "ff_hot")] == pytest.approx(8.5)


def test_nocap_missing_site_fails(tmp_path):
    write_nocap(tmp_path, drop=("p2", "sf_cold"))
    with pytest.raises(plots.MissingRun, match="qcrit_p2_fc"):
        plots.nocap_charges(tmp_path)


# measure lines of an ngspice log
def test_figures_of_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idd_q0_na           =  1.94000e+01\nidd_q1_na = 27.3\nnot a figure\n")
    figures = plots.figures_of(log)
    assert figures == {"idd_q0_na": pytest.approx(19.4), "idd_q1_na": pytest.approx(27.3)}


def test_figures_of_missing_log_fails(tmp_path):
    with pytest.raises(plots.MissingRun):
        plots.figures_of(tmp_path / "run.log")
