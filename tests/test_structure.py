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
MIM = "mim_600f_u2x2"


def test_catalog_cells_checked():
    rows = [n for n in CELLS if structure.cell_kind(n) == "row"]
    rings = [n for n in CELLS if structure.cell_kind(n) == "ring"]
    assert PAIR in rows and MIRROR in rows and "mirror_n_w5_l2_f2_r1x4" in rows and len(rows) == 6
    assert RES in rings and "ring_ntap_mos_p_w2_l0p13_f2" in rings and len(rings) == 4
    assert [n for n in CELLS if structure.cell_kind(n) == "mim"] == [MIM]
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
    assert reasons == ["pair_unknown is no pair, mirror, matched MIM array, resistor array or "
                       "ring cell of the catalog"]
    assert structure.check(path, "pair_unknown", kind="row") == [
        "no declared row pattern for pair_unknown"]


# PLACEMENT: STRIP ROLES

def swap_strips(which=None, left_end_only=False):
    """Moves the Via2 cuts of every unit, or of unit `which` alone, from its source bus to
    its drain bus and back, so its even strips, the two ends among them, lie on the drain.
    left_end_only moves only the source cuts of the unit's leftmost strip."""
    def change(db, ly, top, idx):
        pattern, sides = structure.declaration(top.name)
        bars = db.Region(top.shapes(idx("M3"))).merged()
        bus = {}
        for shape in top.shapes(idx("M3.text")).each():
            at = db.Point(shape.text.x, shape.text.y)
            bus[shape.text.string] = [p for p in bars.each() if p.bbox().contains(at)][0].bbox()
        shapes = top.shapes(idx("V2"))
        cuts = [shape.bbox() for shape in shapes.each()]
        moved = 0
        for index, (letter, unit) in enumerate(zip(pattern, units_of(top))):
            if which is not None and index != which:
                continue
            span = unit.bbox()
            source, drain = sides[letter][:2]
            inside = [i for i, cut in enumerate(cuts)
                      if span.left <= cut.center().x <= span.right]
            if left_end_only:
                first = min(cuts[i].center().x for i in inside
                            if bus[source].contains(cuts[i].center()))
                inside = [i for i in inside if cuts[i].center().x == first]
            for i in inside:
                for net, other in ((source, drain), (drain, source)):
                    if bus[net].contains(cuts[i].center()):
                        cuts[i] = cuts[i].moved(0, bus[other].center().y - bus[net].center().y)
                        moved += 1
                        break
        assert moved
        shapes.clear()
        for cut in cuts:
            shapes.insert(cut)
    return change


ROWS = [name for name in CELLS if structure.cell_kind(name) == "row"]


# Every unit swapped keeps both sides' cut counts equal, so the strip roles alone fail it.
@pytest.mark.parametrize("name", ROWS)
def test_every_unit_on_its_drain_fails(tmp_path, name):
    units = len(structure.declaration(name)[0])
    reasons = structure.check(variant(tmp_path, name, swap_strips()), name)
    assert len(reasons) == 1
    assert reasons[0].startswith(f"end strips off the source net in {units} of {units} units, "
                                 f"first the ")


# The pair stands ABBABAAB and the nmos mirror OOROO.
@pytest.mark.parametrize("name,index,says", [
    (PAIR, 0, "in 1 of 8 units, first the A unit at x = 3.210 um ends on da and da, not on its "
              "source sa"),
    (PAIR, 1, "in 1 of 8 units, first the B unit at x = 5.850 um ends on db and db, not on its "
              "source sb"),
    (MIRROR, 2, "in 1 of 5 units, first the R unit at x = 5.465 um ends on iin and iin, not on "
                "its source s"),
])
def test_one_unit_on_its_drain_fails(tmp_path, name, index, says):
    reasons = structure.check(variant(tmp_path, name, swap_strips(index)), name)
    assert f"end strips off the source net {says}" in reasons


def test_one_end_strip_on_the_drain_fails(tmp_path):
    reasons = structure.check(variant(tmp_path, PAIR, swap_strips(0, left_end_only=True)), PAIR)
    assert any(reason.startswith("end strips off the source net in 1 of 8 units")
               and reason.endswith("ends on da and sa, not on its source sa")
               for reason in reasons)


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


# MATCHED MIM PLATES

MIM_SIDES = {"A": ("ta", "ba"), "B": ("tb", "bb")}


def move_mim_slot(moves):
    """Moves each listed MIM unit, with its own TopMetal1 and Metal5 connector to the strap,
    by (dx, dy). moves maps a slot, 0 at the left, to its offset."""
    def change(db, ly, top, idx):
        units = sorted(top.each_inst(), key=lambda i: i.bbox().left)
        pitch = units[1].bbox().left - units[0].bbox().left
        for short in ("TM1", "M5"):
            shapes = top.shapes(idx(short))
            boxes = []
            for shape in shapes.each():
                box = shape.bbox()
                for slot, (dx, dy) in moves.items():
                    span = units[slot].bbox()
                    if box.width() < pitch and span.left <= box.center().x <= span.right:
                        box = box.moved(dx, dy)
                        break
                boxes.append(box)
            assert len(boxes) == len(units) + 2           # a connector each and two straps
            shapes.clear()
            for box in boxes:
                shapes.insert(box)
        for slot, (dx, dy) in moves.items():
            units[slot].transform(db.Trans(dx, dy))
    return change


def test_mim_aabb_fails(tmp_path):
    # ABBA at a 15.5 um pitch: slots 1 and 3 swapped give AABB
    path = variant(tmp_path, MIM, move_mim_slot({1: (31000, 0), 3: (-31000, 0)}))
    assert structure.check(path, MIM) == [
        "units stand as AABB, not as the declared ABBA",
        "plate centroids of A and B differ by +31.000 um in x and +0.000 um in y"]
    assert structure.check(path, MIM, declared=("AABB", MIM_SIDES)) == [
        "plate centroids of A and B differ by +31.000 um in x and +0.000 um in y"]


# Slot 0 holds an A unit and slot 1 a B unit, two units a capacitor, so a unit moved by d
# shifts its capacitor's centroid by d / 2. A moves up and B down to keep their connectors
# on the straps.
@pytest.mark.parametrize("slot,dx,dy,gap", [
    (0, 12, 0, (-6, 0)), (0, -12, 0, (6, 0)), (1, 12, 0, (6, 0)), (1, -12, 0, (-6, 0)),
    (0, 0, 12, (0, -6)), (1, 0, -12, (0, -6)),
    (0, 8, 0, None), (1, -8, 0, None), (0, 0, 8, None),     # 4 nm: inside the 5 nm grid step
])
def test_mim_centroid_tolerance(tmp_path, slot, dx, dy, gap):
    reasons = structure.check(variant(tmp_path, MIM, move_mim_slot({slot: (dx, dy)})), MIM)
    if gap is None:
        assert reasons == []
    else:
        assert reasons == [f"plate centroids of A and B differ by {gap[0] / 1000:+.3f} um in x "
                           f"and {gap[1] / 1000:+.3f} um in y"]


def test_mim_unit_off_its_plates_fails(tmp_path):
    def drop_connector(db, ly, top, idx):
        slot = sorted(top.each_inst(), key=lambda i: i.bbox().left)[1].bbox()
        shapes = top.shapes(idx("TM1"))
        own = [shape for shape in shapes.each()
               if shape.bbox().left >= slot.left and shape.bbox().right <= slot.right]
        assert len(own) == 1
        shapes.erase(own[0])
    reasons = structure.check(variant(tmp_path, MIM, drop_connector), MIM)
    assert len(reasons) == 1 and reasons[0].startswith("the MIM unit at x = 16.580 um (top ")
    assert reasons[0].endswith(", bottom bb) belongs to no capacitor")


def test_mim_missing_inputs_fail(tmp_path):
    def drop_units(db, ly, top, idx):
        for inst in list(top.each_inst()):
            inst.delete()
    assert structure.check(variant(tmp_path, MIM, drop_units), MIM) == ["no capacitor (no MIM)"]
    assert "no GDS file" in structure.check(str(tmp_path / "none.gds"), MIM)[0]
    assert structure.check(gds(MIM), MIM, declared=("AAAA", MIM_SIDES))[0].startswith(
        "declared pattern 'AAAA' does not name two capacitors")

    def rename(db, ly, top, idx):
        top.name = "mim_unknown"
    path = variant(tmp_path, MIM, rename)
    assert structure.check(path, "mim_unknown", kind="mim") == [
        "no declared capacitors for mim_unknown"]
