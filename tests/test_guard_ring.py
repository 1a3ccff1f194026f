import klayout.db as db
import pytest

from sugiweave import kit as kits
from sugiweave.canvas import Box, Canvas
from sugiweave.cells.guard_ring import draw_ring, keep_out, psd_reach

KIT = kits.get("ihp-sg13g2")
WIDTH = 360
ZONE = Box(0, 0, 4000, 2000)


def canvas_with(shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, layout.create_cell("top"), KIT)
    for short, box in shapes:
        canvas.rect(short, box)
    return canvas


def inner(tap, shapes):
    return draw_ring(canvas_with(shapes), ZONE, tap, WIDTH)["inner"]


# ONE SHAPE PAST THE ZONE ON ONE SIDE
# Each stand-in reaches 200 nm past the zone on the right and stays 800 nm inside it
# elsewhere, so the ring's inner Activ edge lies its rule's space beyond the shape on the
# right and on the zone on the other sides.
REACH = Box(3000, 800, 4200, 1200)
NTAP = [("Activ", "Act.b"), ("pSD", "pSD.d1"), ("GatPoly", "Gat.d"), ("M1", "M1.e")]
PTAP = [("GatPoly", "Gat.d"), ("M1", "M1.e"), ("EXTBlock", "EXTB.c"), ("pSD", "pSD.b")]


@pytest.mark.parametrize("short, rule", NTAP)
def test_ntap_ring_keeps_each_rule(short, rule):
    box = inner("ntap", [(short, REACH)])
    assert box.x2 == REACH.x2 + KIT.rule(rule)
    assert (box.x1, box.y1, box.y2) == (ZONE.x1, ZONE.y1, ZONE.y2)


@pytest.mark.parametrize("short, rule", PTAP)
def test_ptap_ring_keeps_each_rule(short, rule):
    reach = psd_reach(KIT) if short in ("EXTBlock", "pSD") else 0
    box = inner("ptap", [(short, REACH)])
    assert box.x2 == REACH.x2 + KIT.rule(rule) + reach


def test_ptap_ring_keeps_its_psd_from_n_activ_and_nfet_gates():
    reach = psd_reach(KIT)
    # N+ Activ alone: pSD.d from the ring's pSD beats Act.b
    assert inner("ptap", [("Activ", REACH)]).x2 == REACH.x2 + KIT.rule("pSD.d") + reach
    # a gate (poly over Activ) out there: pSD.j
    gate = [("Activ", REACH), ("GatPoly", Box(4000, 800, 4200, 1200))]
    assert inner("ptap", gate).x2 == REACH.x2 + KIT.rule("pSD.j") + reach
    # P+ Activ under pSD is no N+ Activ, so only Act.b and pSD.b hold it
    covered = [("Activ", REACH), ("pSD", REACH)]
    assert inner("ptap", covered).x2 == REACH.x2 + KIT.rule("pSD.b") + reach


def test_the_larger_space_binds_in_either_order():
    # pSD 200 nm out asks 230 nm to the ring (pSD.d1); Metal1 100 nm out asks 320 nm (M1.e)
    psd, metal = ("pSD", REACH), ("M1", Box(3000, 800, 4100, 1200))
    for shapes in ([psd, metal], [metal, psd]):
        assert inner("ntap", shapes).x2 == max(REACH.x2 + KIT.rule("pSD.d1"),
                                               4100 + KIT.rule("M1.e"))


def test_a_narrow_ring_keeps_the_plain_metal_space():
    rules = [rule for rule, _, _ in keep_out(canvas_with([]), "ntap", 300)]
    assert "M1.b" in rules and "M1.e" not in rules
    rules = [rule for rule, _, _ in keep_out(canvas_with([]), "ntap", 305)]
    assert "M1.e" in rules


def test_an_empty_canvas_keeps_the_zone():
    assert inner("ntap", []) == ZONE and inner("ptap", []) == ZONE


def test_off_grid_reach_rounds_outward():
    # a PCell shape off the 5 nm grid: 4203 + 30 = 4233 rounds to 4235, -33 to -35
    canvas = canvas_with([])
    canvas.cell.shapes(canvas.index("pSD")).insert(db.Box(-3, 800, 4203, 1200))
    box = draw_ring(canvas, ZONE, "ntap", WIDTH)["inner"]
    assert (box.x1, box.x2) == (-35, 4235)


def test_unknown_tap_fails():
    with pytest.raises(ValueError, match="ring kind"):
        draw_ring(canvas_with([]), ZONE, "nwell", WIDTH)
