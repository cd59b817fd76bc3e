"""Oscillator tail cells in the decks"""

# Every tail cell with its emitter count Nx, the first of them also the tail's temperature probe
CELLS = tuple((f"xosc.xtail.{name}", nx) for name, nx in (
    ("xq0a", 4), ("xq0b", 4), ("xq0c", 4), ("xq1", 2), ("xq2", 2), ("xq3", 3), ("xq4", 3), ("xq5", 4),
    ("xq6a", 4), ("xq6b", 1), ("xq7a", 4), ("xq7b", 2)))


class TailError(Exception):
    pass


def substitute(deck, cells=CELLS):
    """Write the tail cells into a deck's TAIL_* placeholders.

    TAIL_HEATERS holds a heater into each cell's thermal node that gives it the rise {t_tail} until
    the tail is released, through the thermal resistance {rth4} of Nx=4 scaled by (4/Nx)^0.9.
    TAIL_COLLECTORS lists the saved collector currents, TAIL_CURRENT is their sum and TAIL_PROBE the
    first cell's thermal node.
    """
    if not cells:
        raise TailError("no tail cells")
    heaters = [f"iheat_{cell.rsplit('.', 1)[1]} 0 {cell}.t pwl(0 {{t_tail/(rth4*{4 / nx:.6g}**0.9)}} 100p 0)"
               for cell, nx in cells]
    words = {
        "TAIL_HEATERS": "\n".join(heaters),
        "TAIL_COLLECTORS": " ".join(f"@q.{cell}.qnpn13g2[ic]" for cell, _ in cells),
        "TAIL_CURRENT": " + ".join(f"@q.{cell}.qnpn13g2[ic]" for cell, _ in cells),
        "TAIL_PROBE": f"{cells[0][0]}.t",
    }
    for word, text in words.items():
        deck = deck.replace(word, text)
    return deck
