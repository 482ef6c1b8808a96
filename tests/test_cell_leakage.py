# ----------------------------------------------------------------------------
# test_cell_leakage.py    cell leakage deck at the retention level
# ----------------------------------------------------------------------------

import pathlib
import re

from acacia import retention

DECK = pathlib.Path(__file__).parent.parent / "benches" / "cell_leakage.sp"


def test_deck_holds_cells_at_v_ret():
    found = re.findall(r"^\.param vcell=([0-9.]+)$", DECK.read_text(), re.MULTILINE)
    assert found == [f"{retention.V_RET:g}"]


def test_each_pair_holds_both_states():
    text = DECK.read_text()
    for pair in ("low", "high"):
        assert f".ic v(x{pair}0.q)=0 v(x{pair}0.qb)={{vcell}}" in text
        assert f"v(x{pair}1.q)={{vcell}} v(x{pair}1.qb)=0" in text
