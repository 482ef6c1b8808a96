# ----------------------------------------------------------------------------
# test_sleep_decks.py    deep-sleep decks cover every cell and wordline
# ----------------------------------------------------------------------------

import pathlib
import re

from acacia import retention

BENCHES = pathlib.Path(__file__).parent.parent / "benches"
DECKS = ("sleep_entry.sp", "sleep_exit_zero.sp", "sleep_exit_low.sp")


def measures(deck):
    text = (BENCHES / deck).read_text()
    return re.findall(r"^\.meas tran (\S+) ", text, flags=re.MULTILINE)


def test_every_cell_and_wordline_is_checked():
    for deck in DECKS:
        names = set(measures(deck))
        cells = {name for name in names if re.fullmatch(r"q\d+_\d+", name)}
        complements = {name for name in names if re.fullmatch(r"qb\d+_\d+", name)}
        wordlines = {name for name in names if re.fullmatch(r"w\d+", name)}
        assert len(cells) == 256 and len(complements) == 256, deck
        assert wordlines == {f"w{row}" for row in range(16)}, deck
        assert "bit_errors" in names and "wl_excursion_mv" in names, deck


def test_exit_starts_from_the_hold_state():
    for deck, level in (("sleep_exit_zero.sp", "0"), ("sleep_exit_low.sp", "0.4")):
        text = (BENCHES / deck).read_text()
        assert f".ic v(vddp)={level}\n" in text
        assert len(re.findall(rf"v\(xmac\.blb?\d+\)={re.escape(level)}\b", text)) == 32
        assert f"pwl(0 {retention.V_RET:g} " in text


def test_entry_lowers_vdda_to_the_retention_level():
    text = (BENCHES / "sleep_entry.sp").read_text()
    supply = re.search(r"^Vreg vdda_s 0 pwl\(([^)]*)\)", text, flags=re.MULTILINE).group(1)
    assert supply.split()[-1] == f"{retention.V_RET:g}"
