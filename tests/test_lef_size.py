"""The LEF-against-GDS check: SIZE equal to the GDS box to under one 5 nm grid step."""
import re
from pathlib import Path

import pytest

from sugiweave.checks import lef_size

ROOT = Path(__file__).resolve().parents[1]
NAME = "ring_ntap_mos_p_w2_l0p13_f2"
GDS = str(ROOT / "build" / "gds" / f"{NAME}.gds")
LEF = (ROOT / "build" / "lef" / f"{NAME}.lef").read_text()


def with_size(tmp_path, change):
    m = re.search(r"SIZE (\S+) BY (\S+) ;", LEF)
    w, h = float(m.group(1)), float(m.group(2))
    text = LEF.replace(m.group(0), change(w, h))
    p = tmp_path / "x.lef"
    p.write_text(text)
    return str(p)


def test_clean_passes():
    assert lef_size.check(NAME, GDS, str(ROOT / "build" / "lef" / f"{NAME}.lef")) == []


@pytest.mark.parametrize("change,ok", [
    (lambda w, h: f"SIZE {w + 0.005:.3f} BY {h:.3f} ;", False),   # one grid step wider
    (lambda w, h: f"SIZE {w:.3f} BY {h + 0.005:.3f} ;", False),   # one grid step taller
    (lambda w, h: f"SIZE {w:.3f} BY {h - 0.005:.3f} ;", False),   # one step smaller
    (lambda w, h: f"SIZE {w + 0.004:.3f} BY {h:.3f} ;", True),    # under one step
    (lambda w, h: f"SIZE {round(w * 1000)} BY {round(h * 1000)} ;", False),  # database units
    (lambda w, h: "", False),                                      # SIZE missing
    (lambda w, h: f"SIZE {w:.3f} BY ;", False),                    # garbled
    (lambda w, h: f"SIZE {w:.3f} X {h:.3f} ;", False),             # garbled
])
def test_size_cases(tmp_path, change, ok):
    reasons = lef_size.check(NAME, GDS, with_size(tmp_path, change))
    assert (reasons == []) == ok, reasons


def test_gds_larger_fails(tmp_path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(GDS)
    top = ly.cell(NAME)
    box = top.bbox()
    # a 5 nm sliver of Metal1 beyond the right edge
    top.shapes(ly.layer(8, 0)).insert(db.Box(box.right, 0, box.right + 5, 200))
    out = tmp_path / "big.gds"
    ly.write(str(out))
    reasons = lef_size.check(NAME, str(out), str(ROOT / "build" / "lef" / f"{NAME}.lef"))
    assert reasons and "width" in reasons[0]


def test_database_units_give_the_ratio(tmp_path):
    lef = with_size(tmp_path, lambda w, h: f"SIZE {round(w * 1000)} BY {round(h * 1000)} ;")
    reasons = lef_size.check(NAME, GDS, lef)
    assert [r.split(" (")[0] for r in reasons] == [
        "SIZE width is 1000 times the GDS box", "SIZE height is 1000 times the GDS box"]


def test_empty_gds_cell_fails(tmp_path):
    import klayout.db as db
    ly = db.Layout()
    ly.create_cell(NAME)
    out = tmp_path / "empty.gds"
    ly.write(str(out))
    reasons = lef_size.check(NAME, str(out), str(ROOT / "build" / "lef" / f"{NAME}.lef"))
    assert len(reasons) == 2 and reasons[0].startswith("SIZE width ")


def test_missing_inputs_fail(tmp_path):
    assert "no file" in lef_size.check(NAME, GDS, str(tmp_path / "none.lef"))[0]
    assert "no file" in lef_size.check(NAME, str(tmp_path / "none.gds"),
                                       str(ROOT / "build" / "lef" / f"{NAME}.lef"))[0]
    other = tmp_path / "o.lef"
    other.write_text(LEF.replace(NAME, "another_cell"))
    assert "no MACRO" in lef_size.check(NAME, GDS, str(other))[0]
