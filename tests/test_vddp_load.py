# ----------------------------------------------------------------------------
# test_vddp_load.py    supply capacitance and leakage measures
# ----------------------------------------------------------------------------

import pytest

from acacia import ngspice
from benches import generate_sleep


def load_deck(cap_pf, leak_na, level=1.2, meter="Vload"):
    """An ideal capacitor and resistor on the stepped supply of the bench."""
    step = generate_sleep.LOAD_STEP
    start = generate_sleep.LOAD_START
    resistance = level / (leak_na * 1e-9)
    lines = ["load measures on a known capacitor and resistor",
             f"Vload supply 0 pwl(0 {level} {start:g}n {level} {start + 1:g}n {level + step})",
             f"C1 supply 0 {cap_pf}p", f"R1 supply 0 {resistance:g}",
             f".tran 0.05n {generate_sleep.LOAD_STOP:g}n"]
    lines += generate_sleep.load_measures(meter, "known")
    return "\n".join(lines + [".end", ""])


@pytest.mark.parametrize("cap_pf, leak_na", [(1.3, 20.0), (0.6, 700.0)])
def test_known_capacitor_and_leakage(tmp_path, cap_pf, leak_na):
    values = ngspice.run(load_deck(cap_pf, leak_na), tmp_path, "load")
    assert values["known_cap_pf"] == pytest.approx(cap_pf, rel=0.02)
    assert values["known_leak_na"] == pytest.approx(leak_na, rel=0.01)


def test_leakage_is_not_counted_as_capacitance(tmp_path):
    small = ngspice.run(load_deck(1.0, 1.0), tmp_path / "small", "load")
    large = ngspice.run(load_deck(1.0, 700.0), tmp_path / "large", "load")
    assert large["known_cap_pf"] == pytest.approx(small["known_cap_pf"], rel=0.02)


def test_missing_meter_fails(tmp_path):
    deck = load_deck(1.0, 10.0).replace("i(Vload)", "i(Vnone)")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "load")


def test_stand_in_loads_vddp_in_every_sleep_deck():
    decks = generate_sleep.decks()
    for name in ("sleep_entry.sp", "sleep_exit_zero.sp", "sleep_exit_low.sp"):
        cells = [line for line in decks[name].splitlines()
                 if line.startswith("XLOAD_") and line.split()[1:] == ["vddp", "vss",
                                                                       "sg13g2_decap_8"]]
        assert len(cells) == generate_sleep.LOAD_CELLS
