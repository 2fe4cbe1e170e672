"""The decks' instances of the macro: every one joins the divider's tap (fb) to the selector's input (fbs), except
the loop bench, which opens the loop there through its 0 V injection source."""

import re
from pathlib import Path

from ldomeas import trim_net

ROOT = Path(__file__).resolve().parents[1]
PORTS = trim_net.subckt_ports((ROOT / "spice/ldo_top.sp").read_text(), "ldo_top")


def instances(text, cells=("ldo_top", "ldo_top_tb")):
    """[(deck line's words)] of every instance of the macro in a deck's text."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and any(w.lower() in cells for w in words[1:]):
            found.append(words)
    return found


def nodes_at(words, port):
    return words[1:][PORTS.index(port)]


def test_the_macro_has_both_feedback_pins():
    assert PORTS[-2:] == ["fb", "fbs"]


def test_every_deck_joins_fb_to_fbs():
    decks = sorted((ROOT / "benches").rglob("*.sp"))
    seen = 0
    for deck in decks:
        if deck.name == "loop.sp":
            continue
        for words in instances(deck.read_text()):
            seen += 1
            cell = words[-1].lower()
            count = len(PORTS) + (len(trim_net.EXTRA_PORTS) if cell == "ldo_top_tb" else 0)
            assert len(words) - 2 == count, f"{deck.name}: {len(words) - 2} nodes for {count} ports"
            assert nodes_at(words, "fb") == nodes_at(words, "fbs"), f"{deck.name}: fb and fbs not joined"
    assert seen >= 9


def test_the_loop_bench_injects_between_fb_and_fbs():
    text = (ROOT / "benches/loop.sp").read_text()
    (words,) = instances(text)
    fb, fbs = nodes_at(words, "fb"), nodes_at(words, "fbs")
    assert fb != fbs
    assert re.search(rf"^vinj {fbs} {fb} dc 0", text, re.M)       # + on the side that feeds the amplifier
    assert re.search(rf"^iinj 0 {fb} ", text, re.M)               # the current goes into the loop-driven side
    assert f"let tv = -v({fb})/v({fbs})" in text
    # no block of the macro repeated in the deck: its only instances are the macro, the ties and kit buffers
    cells = {l.split()[-1].lower() for l in text.splitlines() if l[:1].lower() == "x"}
    assert cells == {"ldo_top", "run_ties", "sg13g2_buf_1"}
