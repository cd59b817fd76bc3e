"""Oscillator tail cells in the decks"""

# Every tail cell, the first of them also the tail's temperature probe
CELLS = tuple(f"xosc.xtail.{name}" for name in (
    "xq0a", "xq0b", "xq0c", "xq1", "xq2", "xq3", "xq4", "xq5", "xq6a", "xq6b", "xq7a", "xq7b"))


class TailError(Exception):
    pass


def substitute(deck, cells=CELLS):
    """Write the tail cells into a deck's TAIL_* placeholders.

    TAIL_TEMPERATURES is an .ic list of their thermal nodes at {t_tail}, TAIL_COLLECTORS the saved
    collector currents, TAIL_CURRENT their sum and TAIL_PROBE the first cell's thermal node.
    """
    if not cells:
        raise TailError("no tail cells")
    words = {
        "TAIL_TEMPERATURES": " ".join(f"v({cell}.t)={{t_tail}}" for cell in cells),
        "TAIL_COLLECTORS": " ".join(f"@q.{cell}.qnpn13g2[ic]" for cell in cells),
        "TAIL_CURRENT": " + ".join(f"@q.{cell}.qnpn13g2[ic]" for cell in cells),
        "TAIL_PROBE": f"{cells[0]}.t",
    }
    for word, text in words.items():
        deck = deck.replace(word, text)
    return deck
