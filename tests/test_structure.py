"""The structure check on the built pair and mirror, and on copies with a part taken away."""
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


def test_catalog_has_pairs_and_mirrors():
    assert PAIR in CELLS and MIRROR in CELLS and len(CELLS) == 4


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
