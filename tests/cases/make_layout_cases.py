"""Small GDS cases with known answers for tests/test_rules.py, drawn at test time (none committed).

Each case draws every layer that layout/rules.py reads; the ones a case does not exercise get
one narrow box far from the rest, so they change no answer.
"""

import klayout.db as db

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
FAR = 2000.0     # um: where the filler boxes sit


def _layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def _box(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))


def _write(layout, cell, path, used, leave_out=()):
    if not {"Activ", "pSD", "Cont"} <= used:
        tie(layout, cell, FAR - 10.0, FAR)          # a tie, so the filler is no N+ area
    for k, name in enumerate(LAYERS):
        if name not in used | {"Activ", "pSD", "Cont"}:
            _box(layout, cell, name, FAR + 10 * k, FAR, FAR + 10 * k + 0.2, FAR + 0.2)
    for name in leave_out:
        cell.shapes(layout.layer(*LAYERS[name])).clear()
    layout.write(str(path))
    return path


def tie(layout, cell, x, y):
    """A contacted P+ substrate tie, 1 x 1 um, lower left at x, y."""
    _box(layout, cell, "Activ", x, y, x + 1, y + 1)
    _box(layout, cell, "pSD", x - 0.03, y - 0.03, x + 1.03, y + 1.03)
    _box(layout, cell, "Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def latch_up(path, left, right, leave_out=()):
    """A tie at x = 0..1 with an N+ area of 1 x 1 um on each side whose far edge lies left and
    right um from the tie: the worst distance is max(left, right). An N+ tie in an NWell 40 um
    away (no substrate tie near it) is not counted."""
    layout, cell = _layout()
    tie(layout, cell, 0.0, 0.0)
    _box(layout, cell, "Activ", -left, 0.0, -left + 1.0, 1.0)
    _box(layout, cell, "Activ", 1.0 + right - 1.0, 0.0, 1.0 + right, 1.0)
    _box(layout, cell, "NWell", -0.5, 40.0, 2.5, 43.0)
    _box(layout, cell, "Activ", 0.5, 41.0, 1.5, 42.0)
    return _write(layout, cell, path, {"Activ", "pSD", "Cont", "NWell"}, leave_out)


def no_tie(path):
    """An N+ area and no substrate tie at all (the pSD is there, on a well's P+ only)."""
    layout, cell = _layout()
    _box(layout, cell, "Activ", 0.0, 0.0, 1.0, 1.0)
    _box(layout, cell, "NWell", 10.0, 0.0, 13.0, 3.0)
    _box(layout, cell, "Activ", 11.0, 1.0, 12.0, 2.0)
    _box(layout, cell, "pSD", 10.9, 0.9, 12.1, 2.1)
    _box(layout, cell, "Cont", 11.42, 1.42, 11.58, 1.58)
    return _write(layout, cell, path, {"Activ", "pSD", "Cont", "NWell"})


def wide_space(path, layer, width, run, space, wide_left=True, length=None):
    """A line width um wide and a 0.3 um neighbour (for TopMetal2 2 um) space um beside it,
    sharing a run of run um; the wide line is on the left or on the right."""
    layout, cell = _layout()
    length = length if length is not None else run + 2.0
    narrow = 2.0 if layer == "TopMetal2" else 0.3
    if wide_left:
        _box(layout, cell, layer, 0.0, 0.0, width, length)
        _box(layout, cell, layer, width + space, 1.0, width + space + narrow, 1.0 + run)
    else:
        _box(layout, cell, layer, 0.0, 1.0, narrow, 1.0 + run)
        _box(layout, cell, layer, narrow + space, 0.0, narrow + space + width, length)
    return _write(layout, cell, path, {layer})
