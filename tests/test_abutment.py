import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from sugiweave import catalog
from sugiweave.cell import FEED_NM, METALS, Cell
from sugiweave.cells.abutment import Abutment
from sugiweave.cells.mirror import Mirror
from sugiweave.cells.pair import Pair
from sugiweave.cells.res_array import ResArray
from sugiweave.kit import get

ROOT = Path(__file__).resolve().parents[1]
NAMES = list(catalog.cells())
KIT = get("ihp-sg13g2")
LEF_NAME = {m: KIT.lef_names[m] for m in METALS}


def read_lef(name):
    text = (ROOT / "build" / "lef" / f"{name}.lef").read_text()
    pins, obs, section, layer = {}, {}, None, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("  PIN "):
            section = pins.setdefault(words[1], {})
        elif line.strip() == "OBS":
            section = obs
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            box = tuple(round(float(v) * 1000) for v in words[1:5])
            section.setdefault(layer, []).append(box)
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M).groups()
    return pins, obs, tuple(round(float(v) * 1000) for v in size)


def region(boxes):
    import klayout.db as db
    out = db.Region()
    for b in boxes:
        out.insert(db.Box(*b))
    return out.merged()


def read_gds(name):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    return layout, layout.top_cell()


def drawn(layout, top, short):
    import klayout.db as db
    layer = KIT.layer(short)
    index = layout.find_layer(layer.layer, layer.datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


# EDGE MARGINS

@pytest.mark.parametrize("short, wide, nm", [
    ("NWell", False, 900), ("Activ", False, 105), ("pSD", False, 155), ("M1", False, 110),
    ("M1", True, 490), ("M3", False, 120), ("M5", True, 480), ("TM1", False, 820),
    ("TM1", True, 820), ("Substrate", False, 0)])
def test_edge_margin_is_half_the_space_rule(short, wide, nm):
    assert KIT.edge_margin_nm(short, wide) == nm


def test_narrow_and_wide_margins_add_up_to_the_wide_space():
    for metal, rule in (("M1", "M1.f"), ("M2", "Mn.f")):
        assert KIT.edge_margin_nm(metal, True) + KIT.edge_margin_nm(metal, False) \
            == KIT.rule(rule)


@pytest.mark.parametrize("name", NAMES)
def test_every_layer_keeps_its_margin_from_the_boundary(name):
    layout, top = read_gds(name)
    box = top.bbox()
    for short in KIT.edge_rules:
        shapes = drawn(layout, top, short)
        if shapes.is_empty():
            continue
        wide = not shapes.sized(-5000).is_empty()
        inner = box.enlarged(-KIT.edge_margin_nm(short, wide))
        assert inner.contains(shapes.bbox().p1) and inner.contains(shapes.bbox().p2), \
            f"{short} of {name} reaches into its edge margin"


# LEF PINS AND OBSTRUCTIONS

@pytest.mark.parametrize("name", NAMES)
def test_every_drawn_metal_is_blocked_but_above_the_pins(name):
    import klayout.db as db
    layout, top = read_gds(name)
    pins, obs, (width, height) = read_lef(name)
    whole = db.Region(db.Box(0, 0, width, height))
    access = db.Region()
    for metal in METALS:
        lef = LEF_NAME[metal]
        for port in pins.values():
            access += region(port.get(lef, []))
        if drawn(layout, top, metal).is_empty():
            continue
        uncovered = whole - region(obs.get(lef, [])) - access
        assert uncovered.is_empty(), f"{name}: {lef} is open at {uncovered.bbox()}"


@pytest.mark.parametrize("name", NAMES)
def test_resistor_bodies_and_mim_plates_block_metal1_to_metal4(name):
    layout, top = read_gds(name)
    pins, obs, _ = read_lef(name)
    bodies = drawn(layout, top, "PolyRes") + drawn(layout, top, "MIM").sized(KIT.rule("MIM.c"))
    for metal in ("M1", "M2", "M3", "M4"):
        lef = LEF_NAME[metal]
        own_pins = region([b for port in pins.values() for b in port.get(lef, [])])
        open_area = bodies - region(obs.get(lef, [])) - own_pins
        assert open_area.is_empty(), f"{name}: {metal} open over a body at {open_area.bbox()}"


@pytest.mark.parametrize("name", NAMES)
def test_pins_keep_clear_of_the_box_edge(name):
    pins, _, (width, height) = read_lef(name)
    short = {lef: metal for metal, lef in LEF_NAME.items()}
    for port, layers in pins.items():
        for lef, boxes in layers.items():
            margin = KIT.edge_margin_nm(short[lef], False)
            for x1, y1, x2, y2 in boxes:
                assert min(x1, y1, width - x2, height - y2) >= margin, \
                    f"{name}: {port} inside the {lef} edge margin"


FEED_CELLS = [n for n, c in catalog.cells().items() if isinstance(c, (Pair, Mirror, ResArray))]


@pytest.mark.parametrize("name", FEED_CELLS)
def test_current_buses_are_fed_at_their_centre(name):
    cell = catalog.get(name)
    layout, top = read_gds(name)
    pins, _, _ = read_lef(name)
    if isinstance(cell, ResArray):
        buses = ["a", "r"]
    else:
        buses = [net for net in cell.ports() if net not in ("b", "ga", "gb")]
    for net in buses:
        (lef, boxes), = pins[net].items()
        assert len(boxes) == 1
        x1, y1, x2, y2 = boxes[0]
        assert x2 - x1 == FEED_NM, f"{name}: the {net} pin is {x2 - x1} nm long, not the feed"
        metal = next(m for m, n in LEF_NAME.items() if n == lef)
        import klayout.db as db
        band = drawn(layout, top, metal) & db.Region(db.Box(-10**7, y1, 10**7, y2))
        bus = band.merged().interacting(db.Region(db.Box(x1, y1, x2, y2))).bbox()
        assert (bus.bottom, bus.top) == (y1, y2), f"{name}: {net} pin is not the bus's height"
        centre = (bus.left + bus.right) / 2
        assert abs((x1 + x2) / 2 - centre) <= KIT.grid_nm, f"{name}: {net} fed off centre"


# ABUTMENT CELLS

def test_abutment_joins_the_substrate_ports_only():
    cell = catalog.get("abut_mixed")
    ports = cell.ports()
    assert ports.count("sub") == 1
    assert "c_b" in ports and "s_b" in ports      # pmos wells stay apart
    assert "e_b" not in ports and "n_b" not in ports


def test_abutment_netlist_holds_each_child_once():
    text = catalog.get("abut_pairs").netlist()
    assert text.count(".subckt pair_p_w7p5_l0p13_f4_u4_sep ") == 1
    assert text.count(".subckt pair_n_w2_l0p13_f2_u4_sh ") == 1


@pytest.mark.parametrize("bad", [None, "pair_p_w7p5_l0p13_f4_u4_sep", 3])
def test_abutment_refuses_a_side_that_is_not_a_cell(bad):
    pair = catalog.get("pair_p_w7p5_l0p13_f4_u4_sep")
    with pytest.raises(ValueError, match="expected a cell"):
        Abutment(tag="t", c=pair, e=pair, n=pair, w=pair, s=bad)


def test_abutment_refuses_a_garbled_tag():
    pair = catalog.get("pair_p_w7p5_l0p13_f4_u4_sep")
    with pytest.raises(ValueError, match="tag"):
        Abutment(tag="two words", c=pair, e=pair, n=pair, w=pair, s=pair)


def test_abutted_cells_are_drawn_once_and_placed_by_their_boxes():
    layout, top = read_gds("abut_pairs")
    assert top.name == "abut_pairs"
    pair = layout.cell("pair_p_w7p5_l0p13_f4_u4_sep")
    small = layout.cell("pair_n_w2_l0p13_f2_u4_sh")
    assert [c.name for c in layout.each_cell()].count(pair.name) == 1
    placed = {}
    for inst in top.each_inst():
        box = inst.bbox()
        placed.setdefault(inst.cell.name, []).append((box.left, box.bottom, box.right, box.top))
    assert len(placed[pair.name]) == 3 and len(placed[small.name]) == 2
    centre = sorted(placed[pair.name])[1]
    width = pair.bbox().width()
    height = pair.bbox().height()
    assert (centre[2] - centre[0], centre[3] - centre[1]) == (width, height)
    east = [b for b in placed[small.name] if b[0] == centre[2]]
    north = [b for b in placed[small.name] if b[1] == centre[3]]
    assert len(east) == 1 and len(north) == 1


# DRAW CACHE

CALLS = []


@dataclass(frozen=True)
class Plate(Cell):
    side_nm: int = 1000

    def name(self):
        return f"plate_{self.side_nm}"

    def ports(self):
        return ("p",)

    def body(self):
        return []

    def draw_shapes(self, cv):
        from sugiweave.canvas import Box
        CALLS.append(self)
        cv.rect("M1", Box(0, 0, self.side_nm, self.side_nm))
        cv.label("M1", self.side_nm // 2, self.side_nm // 2, "p")


@dataclass(frozen=True)
class SameName(Plate):
    def name(self):
        return "plate_1000"


def test_a_cell_already_drawn_is_returned_not_redrawn():
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    CALLS.clear()
    first = Plate().draw(layout)
    second = Plate().draw(layout)
    assert first.cell_index() == second.cell_index() and CALLS == [Plate()], \
        f"the cell was drawn {len(CALLS)} times"
    assert layout.cells() == 1
    other = Plate(side_nm=2000).draw(layout)
    assert other.cell_index() != first.cell_index() and len(CALLS) == 2


def test_two_different_cells_of_one_name_raise():
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    Plate().draw(layout)
    with pytest.raises(ValueError, match="different cell of this name"):
        SameName(side_nm=2000).draw(layout)


def test_a_new_layout_draws_again():
    import klayout.db as db
    CALLS.clear()
    for _ in range(2):
        layout = db.Layout()
        layout.dbu = 0.001
        Plate().draw(layout)
    assert len(CALLS) == 2


def test_the_boundary_holds_each_layer_its_margin():
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Plate().draw(layout)
    box = cell.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == 1000 + 2 * KIT.edge_margin_nm("M1", False)
