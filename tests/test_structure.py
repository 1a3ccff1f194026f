from pathlib import Path

import pytest

from sugiweave.checks import structure

ROOT = Path(__file__).resolve().parents[1]
CELLS = structure.catalog_cells()
PAIR = "pair_p_w7p5_l0p13_f4_u4_sep"
LNA_N = "pair_n_w5p5_l0p13_f4_u4_sh"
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
    assert PAIR in rows and MIRROR in rows and "mirror_n_w5_l2_f2_r1x4" in rows and len(rows) == 7
    assert LNA_N in rows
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


# A drain strip joins its bus through Via2, and a source strip of the LNA pair joins its own
# bus on Metal2, where the bus's whole Via2 array counts for each strip. A gate stub has one
# Via2, so a gate without it is a unit off its nets (below).
@pytest.mark.parametrize("bus,index,profile", [
    ("da", 0, "drain strips carry unequal cuts (Cont/Via1/Via2 per strip): A 22/5/1 x1, "
              "22/5/2 x7 against B 22/5/2 x8"),
    ("db", 1, "drain strips carry unequal cuts (Cont/Via1/Via2 per strip): A 22/5/2 x8 "
              "against B 22/5/1 x1, 22/5/2 x7"),
    ("sa", 3, "source strips carry unequal cuts (Cont/Via1/Via2 per strip): A 22/11/203 x12 "
              "against B 22/11/204 x12"),
    ("sb", 2, "source strips carry unequal cuts (Cont/Via1/Via2 per strip): A 22/11/204 x12 "
              "against B 22/11/203 x12"),
])
def test_one_via2_fewer_fails(tmp_path, bus, index, profile):
    reasons = structure.check(variant(tmp_path, PAIR, drop_via2(bus, index)), PAIR)
    assert reasons[0] == profile
    # a drain strip's two Via2 carry its 0.469 mA, one does not
    assert len(reasons) == (2 if bus.startswith("d") else 1)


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
    """Rewires the Via2 of every unit, or of unit `which` alone, from its source bus to its
    drain bus and back, so its even strips, the two ends among them, lie on the drain. Each
    rewired strip keeps one Via2, at its new bus's centre line, because the buses differ in
    height. left_end_only rewires only the unit's leftmost source strip."""
    def change(db, ly, top, idx):
        pattern, sides = structure.declaration(top.name)
        bars = db.Region(top.shapes(idx("M3"))).merged()
        bus = {}
        for shape in top.shapes(idx("M3.text")).each():
            at = db.Point(shape.text.x, shape.text.y)
            bus[shape.text.string] = [p for p in bars.each() if p.bbox().contains(at)][0].bbox()
        shapes = top.shapes(idx("V2"))
        cuts = [shape.bbox() for shape in shapes.each()]
        kept, added = [], {}
        for cut in cuts:
            keep = True
            for index, (letter, unit) in enumerate(zip(pattern, units_of(top))):
                span = unit.bbox()
                if (which is not None and index != which) or \
                        not span.left <= cut.center().x <= span.right:
                    continue
                source, drain = sides[letter][:2]
                for net, other in ((source, drain), (drain, source)):
                    if not bus[net].contains(cut.center()):
                        continue
                    if left_end_only and (net != source or cut.center().x != min(
                            c.center().x for c in cuts if span.left <= c.center().x
                            and bus[source].contains(c.center()))):
                        continue
                    keep = False
                    y = bus[other].center().y
                    added[cut.center().x] = db.Box(cut.left, y - cut.height() // 2, cut.right,
                                                   y - cut.height() // 2 + cut.height())
            if keep:
                kept.append(cut)
        assert added
        shapes.clear()
        for cut in kept + list(added.values()):
            shapes.insert(cut)
    return change


# The LNA pair joins its sources on Metal2, where moving Via2 changes no strip's net: its
# strip roles are held by fault pair_strip_roles_swapped in signoff/prims.toml.
ROWS = [name for name in CELLS if structure.cell_kind(name) == "row" and name != PAIR]


# Every unit swapped keeps both sides' cut counts equal, so the strip roles alone fail it.
@pytest.mark.parametrize("name", ROWS)
def test_every_unit_on_its_drain_fails(tmp_path, name):
    units = len(structure.declaration(name)[0])
    reasons = structure.check(variant(tmp_path, name, swap_strips()), name)
    assert len(reasons) == 1
    assert reasons[0].startswith(f"end strips off the source net in {units} of {units} units, "
                                 f"first the ")


# The LNA's nmos pair stands ABBABAAB and the nmos mirror OOROO.
@pytest.mark.parametrize("name,index,says", [
    (LNA_N, 0, "in 1 of 8 units, first the A unit at x = 1.875 um ends on da and da, not on "
               "its source s"),
    (LNA_N, 1, "in 1 of 8 units, first the B unit at x = 4.515 um ends on db and db, not on "
               "its source s"),
    (MIRROR, 2, "in 1 of 5 units, first the R unit at x = 5.115 um ends on iin and iin, not on "
                "its source s"),
])
def test_one_unit_on_its_drain_fails(tmp_path, name, index, says):
    reasons = structure.check(variant(tmp_path, name, swap_strips(index)), name)
    assert f"end strips off the source net {says}" in reasons


def test_one_end_strip_on_the_drain_fails(tmp_path):
    reasons = structure.check(variant(tmp_path, LNA_N, swap_strips(0, left_end_only=True)),
                              LNA_N)
    assert any(reason.startswith("end strips off the source net in 1 of 8 units")
               and reason.endswith("ends on da and s, not on its source s")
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
    by (dx, dy). moves maps a slot, 0 at the left, to its offset. The Metal5 joins between
    neighbouring plates of one capacitor are left out, so a moved unit shorts nothing."""
    def change(db, ly, top, idx):
        units = sorted(top.each_inst(), key=lambda i: i.bbox().left)
        pitch = units[1].bbox().left - units[0].bbox().left
        for short in ("TM1", "M5"):
            shapes = top.shapes(idx(short))
            boxes = []
            for shape in shapes.each():
                box = shape.bbox()
                spans = [unit.bbox() for unit in units]
                if box.width() < pitch and not any(span.left <= box.center().x <= span.right
                                                   for span in spans):
                    continue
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
    # ABBA at 15.89, 15.5 and 15.89 um: slots 1 and 3 swapped give AABB
    path = variant(tmp_path, MIM, move_mim_slot({1: (31390, 0), 3: (-31390, 0)}))
    assert structure.check(path, MIM) == [
        "units stand as AABB, not as the declared ABBA",
        "plate centroids of A and B differ by +31.390 um in x and +0.000 um in y"]
    assert structure.check(path, MIM, declared=("AABB", MIM_SIDES)) == [
        "plate centroids of A and B differ by +31.390 um in x and +0.000 um in y"]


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
    assert len(reasons) == 1 and reasons[0].startswith("the MIM unit at x = 16.970 um (top ")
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


# DC CAPACITY

def bus_of(db, top, idx, net):
    """The Metal3 shape under a net's in-row label."""
    labels = {s.text.string: s.text for s in top.shapes(idx("M3.text")).each() if s.is_text()}
    at = db.Point(labels[net].x, labels[net].y)
    return [s for s in top.shapes(idx("M3")).each() if s.bbox().contains(at)
            and s.bbox().width() > 10000]


def narrow_bus(net, nm):
    """Takes nm off the top edge of the net's in-row bus."""
    def change(db, ly, top, idx):
        shape, = bus_of(db, top, idx, net)
        box = shape.bbox()
        shape.box = db.Box(box.left, box.bottom, box.right, box.top - nm)
    return change


def test_declared_currents_come_from_the_catalog():
    from sugiweave import catalog
    lna = catalog.get(PAIR)
    assert structure.declared_currents(PAIR) == {"A": lna.current, "B": lna.current}
    assert structure.declared_currents(RES) is None


# The LNA pair's drain buses are drawn at their need: 1.878 mA beside the feed at 2 mA/um.
def test_a_bus_one_grid_step_under_its_need_fails(tmp_path):
    reasons = structure.check(variant(tmp_path, PAIR, narrow_bus("da", 5)), PAIR)
    assert reasons == ["the da bus is 0.935 um wide, under the 0.940 um that 1.878 mA beside "
                       "its feed takes on Metal3"]


def test_a_current_just_past_the_bus_fails_and_just_inside_passes():
    from sugiweave.units import Current
    # 0.940 um carries 1.880 mA beside the feed, half a side's current
    inside = {"A": Current(3.7599e-3), "B": Current(3.7599e-3)}
    past = {"A": Current(3.7601e-3), "B": Current(3.7601e-3)}
    assert not [r for r in structure.check(gds(PAIR), PAIR, currents=inside) if "bus" in r]
    reasons = [r for r in structure.check(gds(PAIR), PAIR, currents=past) if "bus is" in r]
    assert [r.split(" is ")[0] for r in reasons] == ["the da bus", "the db bus"]


@pytest.mark.parametrize("currents", [{}, None, {"A": None, "B": "x"}])
def test_a_missing_current_fails(currents):
    from sugiweave.units import Current
    if currents is None:
        currents = {"A": Current(3.7e-3)}
    reasons = structure.check(gds(PAIR), PAIR, currents=currents)
    assert reasons == ["no DC current declared, so the buses cannot be held to it"]


def drop_strip_via(layer, bus, index):
    """Deletes one cut of layer on the first drain strip of unit index, inside bus's band."""
    def change(db, ly, top, idx):
        band, = bus_of(db, top, idx, bus)
        span = units_of(top)[index].bbox()
        cuts = [s for s in top.shapes(idx(layer)).each()
                if band.bbox().bottom <= s.bbox().center().y <= band.bbox().top
                and span.left <= s.bbox().center().x <= span.right]
        first = min(s.bbox().center().x for s in cuts)
        top.shapes(idx(layer)).erase([s for s in cuts if s.bbox().center().x == first][0])
    return change


# A drain strip of the LNA pair carries two fingers, 0.469 mA: two Via2 at 0.4 mA a cut.
def test_a_via_stack_one_cut_short_fails(tmp_path):
    reasons = structure.check(variant(tmp_path, PAIR, drop_strip_via("V2", "da", 0)), PAIR)
    assert "a da strip of the A unit at x = 2.830 um has 1 Via2 for 0.469 mA, under the 2 it " \
           "takes" in reasons


def drop_top_via1(count):
    """Deletes the count topmost Via1 of the first unit's middle source strip."""
    def change(db, ly, top, idx):
        unit = units_of(top)[0].bbox()
        centre = unit.center().x
        cuts = [s for s in top.shapes(idx("V1")).each()
                if abs(s.bbox().center().x - centre) < 100 and unit.bottom <= s.bbox().bottom
                and s.bbox().top <= unit.top]
        cuts.sort(key=lambda s: -s.bbox().top)
        for cut in cuts[:count]:
            top.shapes(idx("V1")).erase(cut)
    return change


# Above the A strips' last Via1 the contacts under the sb bus feed Metal1 alone: 8 of the
# middle strip's 22 contacts, 0.171 mA. Four Via1 fewer leave 13 of 22 (0.277 mA), five leave
# 14 of 22 (0.299 mA), over the 0.290 mA of a 0.29 um strip.
@pytest.mark.parametrize("count,carried", [(0, None), (4, None), (5, "0.299")])
def test_metal1_past_the_last_via1(tmp_path, count, carried):
    reasons = structure.check(variant(tmp_path, PAIR, drop_top_via1(count)), PAIR)
    found = [r for r in reasons if "on Metal1 past its last Via1" in r]
    if carried is None:
        assert found == []
    else:
        assert found == [f"a sa strip of the A unit at x = 2.830 um carries {carried} mA on "
                         f"Metal1 past its last Via1, over the 0.290 mA that its 0.290 um take"]


def move_feed(net, dx):
    def change(db, ly, top, idx):
        band, = bus_of(db, top, idx, net)
        for shape in top.shapes(idx("M3.pin")).each():
            if band.bbox().contains(shape.bbox().center()):
                shape.box = shape.bbox().moved(dx, 0)
    return change


# Off centre, the longer half carries more: the need follows it either way.
@pytest.mark.parametrize("dx", [-6000, 6000])
def test_a_feed_off_centre_needs_the_larger_half(tmp_path, dx):
    reasons = structure.check(variant(tmp_path, PAIR, move_feed("da", dx)), PAIR)
    wide = [r for r in reasons if r.startswith("the da bus is 0.940 um wide, under the ")]
    assert len(wide) == 1
    assert float(wide[0].split("under the ")[1].split(" um")[0]) > 0.94


def shorten_feed(net, nm):
    def change(db, ly, top, idx):
        band, = bus_of(db, top, idx, net)
        for shape in top.shapes(idx("M3.pin")).each():
            if band.bbox().contains(shape.bbox().center()):
                box = shape.bbox()
                shape.box = db.Box(box.left + nm, box.bottom, box.right, box.top)
    return change


def test_a_feed_pin_short_of_via3_fails(tmp_path):
    # 2 um by 0.94 um holds 5 x 2 Via3, the 10 that 3.755 mA takes; 0.41 um less holds 8
    reasons = structure.check(variant(tmp_path, PAIR, shorten_feed("da", 410)), PAIR)
    assert reasons == ["the da feed pin holds 8 Via3 for 3.755 mA, under the 10 it takes"]


def test_a_bus_without_a_feed_pin_fails(tmp_path):
    def drop_feed(db, ly, top, idx):
        band, = bus_of(db, top, idx, "db")
        pins = [s for s in top.shapes(idx("M3.pin")).each()
                if band.bbox().contains(s.bbox().center())]
        top.shapes(idx("M3.pin")).erase(pins[0])
    reasons = structure.check(variant(tmp_path, PAIR, drop_feed), PAIR)
    assert reasons == ["the db bus has 0 feed pins, not one"]


def test_bus_table_reads_every_row(tmp_path, capsys):
    assert structure.main(["--buses", str(ROOT / "build" / "gds")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith(f"| {PAIR} | sa | 3.755 | 1.878 | 2.200 | 0.85 | 0.469 | 11 | "
                               f"on Metal2 | 20 of 10 |")
    rows = [name for name in CELLS if structure.cell_kind(name) == "row"]
    assert {line.split(" | ")[0][2:] for line in lines[2:]} == set(rows)
    assert structure.main(["--buses", str(tmp_path)]) == 1


def thin_band_via2(keep):
    """Keeps only `keep` Via2 of the sa bus's Metal2 to Metal3 array."""
    def change(db, ly, top, idx):
        band, = bus_of(db, top, idx, "sa")
        cuts = [s for s in top.shapes(idx("V2")).each()
                if band.bbox().contains(s.bbox().center())]
        for cut in cuts[keep:]:
            top.shapes(idx("V2")).erase(cut)
    return change


# The input pair's sa bus carries 3.755 mA from its Metal3 down to its Metal2: ten Via2.
@pytest.mark.parametrize("keep,fails", [(10, False), (9, True)])
def test_a_metal2_source_bus_short_of_via2(tmp_path, keep, fails):
    reasons = structure.check(variant(tmp_path, PAIR, thin_band_via2(keep)), PAIR)
    short = [r for r in reasons if r.startswith("the sa bus joins its Metal2")]
    if fails:
        assert short == ["the sa bus joins its Metal2 with 9 Via2 for 3.755 mA, under the 10 "
                         "it takes"]
    else:
        assert short == []
