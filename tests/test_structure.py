"""The structure check on the built pairs and mirrors, and on copies with a part taken away
or moved."""
from pathlib import Path

import pytest

from sugiweave.checks import structure

ROOT = Path(__file__).resolve().parents[1]
CELLS = structure.catalog_cells()
PAIR = "pair_p_w7p5_l0p13_f4_u4_sep"
MIRROR = "mirror_n_w5_l0p13_f2_r1x4"


def gds(name):
    return str(ROOT / "build" / "gds" / f"{name}.gds")


def variant(tmp_path, name, change):
    import klayout.db as db
    from sugiweave import kit as kits
    k = kits.get("ihp-sg13g2")
    ly = db.Layout()
    ly.read(gds(name))
    top = ly.cell(name)

    def idx(short):
        lay = k.layer(short)
        return ly.find_layer(db.LayerInfo(lay.layer, lay.datatype))

    change(db, ly, top, idx)
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return str(out)


def units_of(top):
    """The row's unit instances left to right, the two dummies left out."""
    return sorted(top.each_inst(), key=lambda i: i.bbox().left)[1:-1]


RES = "res_rppd_50k_w0p5_s8_p1"


def test_catalog_cells_checked():
    rows = [n for n in CELLS if structure.cell_kind(n) == "row"]
    rings = [n for n in CELLS if structure.cell_kind(n) == "ring"]
    assert PAIR in rows and MIRROR in rows and "mirror_n_w5_l2_f2_r1x4" in rows and len(rows) == 6
    assert RES in rings and "ring_ntap_mos_p_w2_l0p13_f2" in rings and len(rings) == 4
    assert structure.cell_kind("mim_1p2p_u4_r2") is None


@pytest.mark.parametrize("name", CELLS)
def test_clean_cells_pass(name):
    assert structure.check(gds(name), name) == []


def drop_ring(db, ly, top, idx):
    top.shapes(idx("Activ")).clear()        # the ring is the top cell's only Activ


def cut_ring_right(db, ly, top, idx):
    box = top.bbox()
    cut = db.Region(db.Box(box.right - 1500, box.center().y - 500, box.right, box.center().y + 500))
    for short in ("Activ", "M1", "Cont"):
        shapes = top.shapes(idx(short))
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)


def drop_dummy(which):
    def change(db, ly, top, idx):
        insts = sorted(top.each_inst(), key=lambda i: i.bbox().left)
        for i in [insts[0], insts[-1]] if which == "both" else \
                 [insts[0] if which == "left" else insts[-1]]:
            i.delete()
    return change


@pytest.mark.parametrize("name", [PAIR, MIRROR])
@pytest.mark.parametrize("change,says", [
    (drop_ring, "guard ring missing"),
    (cut_ring_right, "guard ring not closed"),
    (drop_dummy("left"), "no dummy gate at the left end"),
    (drop_dummy("right"), "no dummy gate at the right end"),
    (drop_dummy("both"), "no dummy gate at the left and right ends"),
])
def test_missing_parts_fail(tmp_path, name, change, says):
    reasons = structure.check(variant(tmp_path, name, change), name)
    assert len(reasons) == 1 and says in reasons[0]


def test_strap_cut_alone_fails(tmp_path):
    def cut_strap(db, ly, top, idx):
        box = top.bbox()
        cut = db.Region(db.Box(box.right - 1500, box.center().y - 500, box.right,
                               box.center().y + 500))
        shapes = top.shapes(idx("M1"))
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    reasons = structure.check(variant(tmp_path, PAIR, cut_strap), PAIR)
    assert reasons and "Metal1 strap" in reasons[0]


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert "no GDS file" in structure.check(str(tmp_path / "none.gds"), PAIR)[0]
    assert "no cell" in structure.check(gds(PAIR), "pair_nothing")[0]
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 40)
    assert "cannot read" in structure.check(str(bad), PAIR)[0]
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert structure.check(str(empty), PAIR)


def test_command_line_fails_on_a_bad_cell(tmp_path, capsys):
    assert structure.main(["--cell", PAIR, str(tmp_path / "none.gds")]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL {PAIR}: no GDS file")
    assert structure.main(["--cell", PAIR, gds(PAIR)]) == 0
    assert structure.main([]) == 2


# PLACEMENT: ORDER AND CENTROIDS

PAIR_SIDES = {"A": ("sa", "da", "ga"), "B": ("sb", "db", "gb")}
MIRROR_SIDES = {"R": ("s", "iin", "iin"), "O": ("s", "iout", "iin")}


def test_declared_order_must_match():
    # the drawn pair is ABBABAAB and the drawn nmos mirror OOROO
    reasons = structure.check(gds(PAIR), PAIR, declared=("ABBAABBA", PAIR_SIDES))
    assert reasons == ["units stand as ABBABAAB, not as the declared ABBAABBA"]
    reasons = structure.check(gds(MIRROR), MIRROR, declared=("ROOOO", MIRROR_SIDES))
    assert reasons == ["units stand as OOROO, not as the declared ROOOO"]


def shift_unit(index, dx, dy=0):
    def change(db, ly, top, idx):
        units_of(top)[index].transform(db.Trans(dx, dy))
    return change


# The pair's units stand ABBABAAB: index 0 is an A unit, index 1 a B unit. A unit moved by
# d shifts its side's centroid by d / 4; the contacts and strips still overlap its wiring.
@pytest.mark.parametrize("index,dx,dy,fails", [
    (0, 24, 0, True), (0, -24, 0, True), (1, 24, 0, True), (1, -24, 0, True),
    (0, 0, 24, True), (1, 0, -24, True),
    (0, 16, 0, False), (1, 0, 16, False),         # 4 nm: inside the 5 nm grid step
])
def test_centroid_tolerance(tmp_path, index, dx, dy, fails):
    reasons = structure.check(variant(tmp_path, PAIR, shift_unit(index, dx, dy)), PAIR)
    if fails:
        assert len(reasons) == 1 and reasons[0].startswith("gate centroids of A and B differ")
        gap = (dx if index else -dx, dy if index else -dy)   # B minus A, in nm
        assert f"{gap[0] / 4000:+.3f} um in x and {gap[1] / 4000:+.3f} um in y" in reasons[0]
    else:
        assert reasons == []


@pytest.mark.parametrize("first,second,gap", [
    ([(0, 0, 100, 100)], [(6, 0, 106, 100)], (6, 0)),
    ([(6, 0, 106, 100)], [(0, 0, 100, 100)], (-6, 0)),
    ([(0, 0, 100, 100), (200, 0, 300, 100)], [(100, 0, 200, 100), (100, 6, 200, 106)], (0, 3)),
])
def test_centroid_gap_by_hand(first, second, gap):
    import klayout.db as db
    boxes = [[db.Box(*b) for b in side] for side in (first, second)]
    assert structure.centroid_gap(*boxes) == pytest.approx(gap)


# PLACEMENT: CUTS PER STRIP

def drop_via2(bus, index):
    """Deletes one Via2 on bus within the x span of unit index."""
    def change(db, ly, top, idx):
        labels = {s.text.string: s.text for s in top.shapes(idx("M3.text")).each() if s.is_text()}
        at = labels[bus]
        bars = db.Region(top.shapes(idx("M3"))).merged()
        bar = [p for p in bars.each() if p.bbox().contains(db.Point(at.x, at.y))][0].bbox()
        span = units_of(top)[index].bbox()
        vias = [s for s in top.shapes(idx("V2")).each()
                if bar.contains(s.bbox().center()) and span.left <= s.bbox().center().x <= span.right]
        assert vias
        top.shapes(idx("V2")).erase(vias[0])
    return change


# a gate stub has one Via2, so a gate without it is a unit off its nets (below)
@pytest.mark.parametrize("bus,index,role,side", [
    ("da", 0, "drain", "A"), ("db", 1, "drain", "B"), ("sa", 3, "source", "A"),
    ("sb", 2, "source", "B"),
])
def test_one_via2_fewer_fails(tmp_path, bus, index, role, side):
    reasons = structure.check(variant(tmp_path, PAIR, drop_via2(bus, index)), PAIR)
    full, short = (8, 7) if role == "drain" else (12, 11)     # strips a side of that role
    profile = {side: f"{side} 22/17/3 x1, 22/17/4 x{short}",
               "B" if side == "A" else "A": f"{'B' if side == 'A' else 'A'} 22/17/4 x{full}"}
    assert reasons == [f"{role} strips carry unequal cuts (Cont/Via1/Via2 per strip): "
                       f"{profile['A']} against {profile['B']}"]


def test_cut_profile_compares_per_unit():
    ref = [("R", "unit", ()), ("R", "drain", (3, 2, 1))]
    out = [("O", "unit", ())] * 2 + [("O", "drain", (3, 2, 1))] * 2
    assert structure.cut_profile(ref + out, ("R", "O")) == []
    short = out[:-1] + [("O", "drain", (3, 2, 0))]
    assert "drain strips" in structure.cut_profile(ref + short, ("R", "O"))[0]
    assert "drain strips" in structure.cut_profile(ref + short, ("O", "R"))[0]
    assert "drain strips" in structure.cut_profile([ref[0], ("R", "drain", (3, 1, 1))] + out,
                                                   ("R", "O"))[0]


# PLACEMENT: DIODE STRAPS AND NETS

def drop_right_strap(db, ly, top, idx):
    shapes = top.shapes(idx("M4"))
    top_strap = max(shapes.each(), key=lambda s: s.bbox().left)
    shapes.erase(top_strap)


@pytest.mark.parametrize("name", ["mirror_n_w5_l0p13_f2_r1x4", "mirror_p_w3p75_l0p13_f2_r2x2"])
def test_one_ended_diode_strap_fails(tmp_path, name):
    reasons = structure.check(variant(tmp_path, name, drop_right_strap), name)
    assert len(reasons) == 1 and reasons[0].startswith("the Metal4 diode straps (1) sit -")


def test_a_unit_off_its_nets_fails(tmp_path):
    def cut_gate_stub(db, ly, top, idx):
        drop_via2("gb", 1)(db, ly, top, idx)
    reasons = structure.check(variant(tmp_path, PAIR, cut_gate_stub), PAIR)
    assert len(reasons) == 1 and "belongs to no side" in reasons[0]


def test_a_cell_without_a_declaration_fails(tmp_path):
    def rename(db, ly, top, idx):
        top.name = "pair_unknown"
    path = variant(tmp_path, PAIR, rename)
    reasons = structure.check(path, "pair_unknown")
    assert reasons == ["pair_unknown is no pair, mirror, resistor array or ring cell of the "
                       "catalog"]
    assert structure.check(path, "pair_unknown", kind="row") == [
        "no declared row pattern for pair_unknown"]


# RING CONTACTS

def drop_ring_contacts(side, count=None):
    """Deletes the top cell's contacts on one ring side: all of them, or the count nearest
    the side's middle."""
    def change(db, ly, top, idx):
        activ = db.Region(top.shapes(idx("Activ"))).merged()
        ring = [p for p in activ.each() if p.holes()][0]
        outer = ring.bbox()
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        box = {"bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
               "top": db.Box(outer.left, hole.top, outer.right, outer.top),
               "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
               "right": db.Box(hole.right, hole.bottom, outer.right, hole.top)}[side]
        shapes = top.shapes(idx("Cont"))
        gone = [s for s in shapes.each() if box.contains(s.bbox().center())]
        assert gone
        if count is not None:
            middle = box.center()
            gone = sorted(gone, key=lambda s: s.bbox().center().distance(middle))[:count]
        for s in gone:
            shapes.erase(s)
    return change


@pytest.mark.parametrize("name", [PAIR, RES, "ring_ntap_mos_p_w2_l0p13_f2"])
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_a_ring_side_without_contacts_fails(tmp_path, name, side):
    reasons = structure.check(variant(tmp_path, name, drop_ring_contacts(side)), name)
    assert reasons == [f"the guard ring's {side} side carries no contact"]


# The contacts stand at a 0.34 um pitch: two taken out leave 1.02 um between their
# neighbours, one leaves 0.68 um.
@pytest.mark.parametrize("count,fails", [(2, True), (1, False)])
def test_a_gap_in_the_ring_contacts(tmp_path, count, fails):
    reasons = structure.check(variant(tmp_path, RES, drop_ring_contacts("top", count)), RES)
    if fails:
        assert reasons == ["the guard ring's top side has 1.020 um without a contact (at most "
                           "1 um)"]
    else:
        assert reasons == []
