from pathlib import Path

import pytest

from sugiweave import kit as kits
from sugiweave import canvas
from sugiweave.canvas import Box, Canvas

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.get("ihp-sg13g2")
GRID = KIT.grid_nm

# RULES OF EACH CUT LAYER
# width, space, space in a big array, the array size it must exceed (rows and columns), and
# the enclosures used here (endcap in x, side in y)
CUT_RULES = {
    "Cont": ("Cnt.a", "Cnt.b", "Cnt.b1", 4, "Cnt.c", "Cnt.c"),
    "V1": ("V1.a", "V1.b", "V1.b1", 3, "V1.c1", "V1.c"),
    "V2": ("Vn.a", "Vn.b", "Vn.b1", 3, "Vn.c1", "Vn.c"),
    "V3": ("Vn.a", "Vn.b", "Vn.b1", 3, "Vn.c1", "Vn.c"),
    "V4": ("Vn.a", "Vn.b", "Vn.b1", 3, "Vn.c1", "Vn.c"),
}
SHAPES = ["one", "inside", "step_past", "past", "wide", "tall"]


def rules(cut):
    width, space, big_space, limit, enc_x, enc_y = CUT_RULES[cut]
    return dict(a=KIT.rule(width), b=KIT.rule(space), b1=KIT.rule(big_space), limit=limit,
                enc_x=KIT.rule(enc_x), enc_y=KIT.rule(enc_y), b1_name=big_space)


def span(n, a, space):
    return n * a + (n - 1) * space


def room(shape, r):
    """Room inside the enclosure, x by y, for each test shape."""
    a, b, b1, n = r["a"], r["b"], r["b1"], r["limit"] + 1
    inside = span(n, a, b) - GRID        # one grid step short of n cuts at the plain space
    step_past = span(n, a, b)            # n cuts fit at the plain space, not at the big one
    past = span(n, a, b1)                # n cuts fit at the big space
    long = span(3 * n, a, b1)
    return {"one": (a, a), "inside": (inside, inside), "step_past": (step_past, step_past),
            "past": (past, past), "wide": (long, past), "tall": (past, long)}[shape]


def draw(cut, room_x, room_y, enc_x, enc_y):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    canvas = Canvas(layout, cell, KIT)
    box = Box(1000, 2000, 1000 + room_x + 2 * enc_x, 2000 + room_y + 2 * enc_y)
    count = canvas.cuts(cut, box, enc_x, enc_y)
    cuts = [s.box for s in cell.shapes(canvas.index(cut)).each()]
    return box, count, cuts


def measure(cuts):
    """Columns, rows and the smallest space between neighbours in x and in y (None for a
    single column or row), from the drawn squares alone."""
    lefts = sorted({c.left for c in cuts})
    bottoms = sorted({c.bottom for c in cuts})
    a = cuts[0].width()
    space_x = min((r - l - a for l, r in zip(lefts, lefts[1:])), default=None)
    space_y = min((t - b - a for b, t in zip(bottoms, bottoms[1:])), default=None)
    return lefts, bottoms, space_x, space_y


def test_imports_this_tree():
    # A run from a copy of the project must test the copy's canvas.py. The editable install
    # points at the original tree, so `pytest` started without `python -m` would import that.
    assert Path(canvas.__file__).resolve().parents[1] == ROOT


@pytest.mark.parametrize("shape", SHAPES)
@pytest.mark.parametrize("cut", list(CUT_RULES))
def test_cut_array(cut, shape):
    import klayout.db as db
    r = rules(cut)
    a, b, b1, limit = r["a"], r["b"], r["b1"], r["limit"]
    room_x, room_y = room(shape, r)
    box, count, cuts = draw(cut, room_x, room_y, r["enc_x"], r["enc_y"])

    # squares and count
    assert cuts, f"{cut}: nothing drawn"
    assert all(c.width() == a and c.height() == a for c in cuts), f"{cut}: not {a} nm squares"
    assert count == len(cuts)
    assert db.Region(cuts).merged().count() == len(cuts), f"{cut}: cuts overlap or touch"

    # full grid of columns and rows
    lefts, bottoms, space_x, space_y = measure(cuts)
    nx, ny = len(lefts), len(bottoms)
    assert {(c.left, c.bottom) for c in cuts} == {(x, y) for x in lefts for y in bottoms}

    # enclosure and centring
    x1, x2 = lefts[0], lefts[-1] + a
    y1, y2 = bottoms[0], bottoms[-1] + a
    assert x1 >= box.x1 + r["enc_x"] and x2 <= box.x2 - r["enc_x"], f"{cut}: enclosure in x"
    assert y1 >= box.y1 + r["enc_y"] and y2 <= box.y2 - r["enc_y"], f"{cut}: enclosure in y"
    assert abs((x1 - box.x1) - (box.x2 - x2)) <= GRID
    assert abs((y1 - box.y1) - (box.y2 - y2)) <= GRID

    # the room is filled at the drawn pitch
    for n, space, size in ((nx, space_x, room_x), (ny, space_y, room_y)):
        if n == 1:
            assert span(2, a, b) > size, f"{cut}: a second cut fits in {size} nm"
        else:
            assert span(n + 1, a, space) > size, f"{cut}: one more cut fits in {size} nm"

    # array sizes the rules fix
    expected = {"one": (1, 1), "inside": (limit, limit), "past": (limit + 1, limit + 1)}
    if shape in expected:
        assert (nx, ny) == expected[shape]
    if shape in ("wide", "tall"):
        assert nx > limit and ny > limit

    # spacing: plain space everywhere, big space in one direction past the limit
    assert db.Region(cuts).space_check(b).is_empty(), f"{cut}: under {b} nm apart"
    spaces = [s for s in (space_x, space_y) if s is not None]
    assert all(s >= b for s in spaces)
    if nx > limit and ny > limit:
        assert max(space_x, space_y) >= b1, (
            f"{cut}: {nx} x {ny} array at {space_x} / {space_y} nm, "
            f"{r['b1_name']} needs {b1} nm in one direction")


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("cut", list(CUT_RULES))
def test_no_room_for_a_cut_raises(cut, axis):
    r = rules(cut)
    short = r["a"] - GRID
    room_x, room_y = (short, r["a"]) if axis == "x" else (r["a"], short)
    with pytest.raises(ValueError, match=f"^{cut}: no room for a cut"):
        draw(cut, room_x, room_y, r["enc_x"], r["enc_y"])
