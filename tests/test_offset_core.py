# ------------------------------------------------------------------
# test_offset_core.py  the offset deck's core against calla_core
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
METER = re.compile(r"^vmeter(\d)$")


def joined(text):
    """Netlist lines with continuations joined and comments dropped"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def core_of_top(text):
    """calla_core's instances as {name: words}, with inn read as in"""
    lines = joined(text)
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "calla_core"])
    body = {}
    for line in lines[start + 1:]:
        words = line.split()
        if words[0] == ".ends":
            return body
        body[words[0]] = ["in" if word == "inn" else word for word in words[1:]]
    raise ValueError("calla_core has no .ends")


def core_of_deck(text):
    """The deck's core instances as {name: words}, each metered drain read as its unit net"""
    body, meters = {}, {}
    for line in joined(text)[1:]:
        words = line.split()
        if words[0][0] not in "xXcC" and not METER.match(words[0]):
            continue
        if METER.match(words[0]):
            meters[words[2]] = words[1]
            continue
        if words[0].startswith("xdut"):
            raise ValueError("the deck places calla_sink itself")
        body[words[0]] = words[1:]
    return {name: [meters.get(word, word) for word in words] for name, words in body.items()}


def compare(top, deck):
    expected, found = core_of_top(top), core_of_deck(deck)
    missing = sorted(set(expected) - set(found))
    extra = sorted(set(found) - set(expected))
    wrong = sorted(name for name in set(expected) & set(found) if expected[name] != found[name])
    return missing, extra, wrong


def test_offset_deck_wires_calla_core():
    top = (ROOT / "spice" / "calla_sink.spice").read_text()
    deck = (ROOT / "benches" / "offset.sp").read_text()
    assert compare(top, deck) == ([], [], [])


TOP = """.subckt calla_core vdd vss in inn out d0
xamp  vcm inn out vdd vss  tia_opamp
xarray  isink d0 vss  cancel_array
cw_in  in  vss  60f
.ends calla_core
"""
DECK = """offset deck title
xamp  vcm in out vdd vss  tia_opamp
xarray  isink a0 vss  cancel_array
vmeter0  d0  a0  0
cw_in  in  vss  60f
"""


def test_matching_core_passes():
    assert compare(TOP, DECK) == ([], [], [])


@pytest.mark.parametrize("old, new, verdict", [
    ("cw_in  in  vss  60f", "cw_in  in  vss  80f", ([], [], ["cw_in"])),
    ("vmeter0  d0  a0  0\n", "", ([], [], ["xarray"])),
    ("cw_in  in  vss  60f\n", "", (["cw_in"], [], [])),
    ("cw_in  in  vss  60f", "cw_in  in  vss  60f\ncw_out out vss 60f", ([], ["cw_out"], [])),
])
def test_diverging_core_is_found(old, new, verdict):
    assert compare(TOP, DECK.replace(old, new)) == verdict
