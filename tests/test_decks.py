# ------------------------------------------------------------------
# test_decks.py  every deck stops at a failed operating point
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"
ANALYSES = re.compile(r"^\s*(op|ac|dc|tran|noise|run)\b", re.I)


def deselects_transient_op(deck):
    """True when the deck's control block deselects optran before its first analysis"""
    control = deck.split("\n.control\n", 1)
    if len(control) != 2:
        return False
    for line in control[1].splitlines():
        words = line.split()
        if words[:1] == ["optran"]:
            return len(words) == 7 and re.fullmatch(r"0+(\.0*)?", words[4]) is not None
        if ANALYSES.match(line):
            return False
    return False


@pytest.mark.parametrize("deck", sorted(BENCHES.glob("*.sp")), ids=lambda path: path.name)
def test_deck_deselects_the_transient_operating_point(deck):
    assert deselects_transient_op(deck.read_text())


@pytest.mark.parametrize("text", [
    "t\n.control\nop\n.endc\n",
    "t\n.control\nop\noptran 1 1 1 0 10u 0\n.endc\n",
    "t\n.control\noptran 1 1 1 100n 10u 0\nop\n.endc\n",
    "t\noptran 1 1 1 0 10u 0\n",
])
def test_a_deck_that_keeps_the_fallback_is_refused(text):
    assert not deselects_transient_op(text)
