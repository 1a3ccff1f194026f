import re

import pytest

from sugiweave import catalog
from sugiweave.cells.guard_ring import GuardRing
from sugiweave.cells.mos import Mos
from sugiweave.cells.pair import Pair


def lna_pair(**kw):
    args = dict(kind="pmos", w="7.5u", l="0.13u", fingers=4, units=4)
    args.update(kw)
    return Pair(**args)


def test_pair_name_is_stable_and_readable():
    assert lna_pair().name() == "pair_p_w7p5_l0p13_f4_u4_sep"
    assert lna_pair(shared_source=True, kind="nmos").name() == "pair_n_w7p5_l0p13_f4_u4_sh"
    assert lna_pair(w=(7.5, "um")).name() == lna_pair().name()


def test_pair_netlist_sums_to_the_side_width():
    text = lna_pair().spice()
    assert text.splitlines()[1] == ".subckt pair_p_w7p5_l0p13_f4_u4_sep da db ga gb sa sb b"
    widths = {"a": 0.0, "b": 0.0}
    for line in text.splitlines():
        m = re.match(r"X([AB])\d+ d(\w) g\w s\w b sg13_lv_pmos w=([\d.]+)u l=0.13u ng=4 m=1", line)
        if m:
            widths[m.group(2)] += float(m.group(3))
    assert widths == {"a": 120.0, "b": 120.0}


def test_shared_source_netlist():
    text = lna_pair(kind="nmos", shared_source=True).spice()
    assert " s b sg13_lv_nmos" in text and " sa " not in text


@pytest.mark.parametrize("kw,field", [
    (dict(fingers=0), "fingers"), (dict(fingers=-2), "fingers"), (dict(fingers=3), "fingers"),
    (dict(fingers=2.0), "fingers"), (dict(units=0), "units"), (dict(units=3), "units"),
    (dict(units=-4), "units"), (dict(kind="jfet"), "kind"),
    (dict(w="0.14u"), "w"),            # just under the kit's 0.15 um
    (dict(l="0.125u"), "l"),           # just under the kit's 0.13 um
    (dict(w="10.01u"), "w"),           # just over the PCell's 10 um finger
    (dict(w=7.5), "w"), (dict(l="0.13"), "l"),
    (dict(ring_width="0.295u"), "ring_width"),   # just under Cnt.a + 2 Cnt.c = 0.30 um
    (dict(shared_source="yes"), "shared_source"),
])
def test_pair_bad_parameters_name_the_field(kw, field):
    with pytest.raises(ValueError, match=f"^{field}:"):
        lna_pair(**kw)


def test_pair_bounds_just_inside_pass():
    lna_pair(l="0.13u")
    lna_pair(w="10u")
    lna_pair(fingers=2, units=2)
    lna_pair(ring_width="0.3u")


def test_pair_bus_room_bound():
    # four buses of 0.29 um with three 0.3 um gaps need 2.06 um of strip: w >= 2.56 um
    lna_pair(w="2.56u")
    with pytest.raises(ValueError, match=r"^w: .*minimum finger width here is 2.56u"):
        lna_pair(w="2.555u")
    # three buses (shared source): w >= 1.97 um
    lna_pair(w="1.97u", shared_source=True)
    with pytest.raises(ValueError, match="^w:"):
        lna_pair(w="1.965u", shared_source=True)


def test_mos_checks_and_snaps():
    m = Mos(kind="nmos", w="0.51u", l="0.13u", fingers=2)
    assert m.w.nm == 520          # 255 nm fingers go to the 10 nm grid
    assert m.spice().splitlines()[2] == "XM1 d g s b sg13_lv_nmos w=0.52u l=0.13u ng=2 m=1"
    with pytest.raises(ValueError, match="^w:"):
        Mos(kind="nmos", w="0.28u", fingers=2)
    with pytest.raises(ValueError, match="^fingers:"):
        Mos(kind="nmos", w="1u", fingers=0)
    with pytest.raises(ValueError, match="^kind:"):
        Mos(kind="npn", w="1u")


def test_guard_ring():
    r = GuardRing(device=Mos(kind="pmos", w="2u", fingers=2))
    assert r.tap == "ntap" and r.name() == "ring_ntap_mos_p_w2_l0p13_f2"
    assert GuardRing(device=Mos(kind="nmos", w="2u", fingers=2)).tap == "ptap"
    with pytest.raises(ValueError, match="^width:"):
        GuardRing(width="0.295u")
    with pytest.raises(ValueError, match="^device:"):
        GuardRing(device="pmos")


def test_unknown_kit_name_in_a_cell():
    with pytest.raises(ValueError, match="nokit"):
        lna_pair(kit_name="nokit")


def test_catalog():
    names = list(catalog.cells())
    assert "pair_p_w7p5_l0p13_f4_u4_sep" in names
    with pytest.raises(ValueError, match="^cell:"):
        catalog.get("pair_nothing")


@pytest.mark.parametrize("units,order", [(2, "ABBA"), (4, "ABBABAAB"), (6, "ABBA" * 3),
                                         (8, "ABBABAAB" * 2)])
def test_pair_pattern_shares_the_centroid(units, order):
    from sugiweave.cells.pair import pattern
    assert pattern(units) == order
    a = [i for i, c in enumerate(order) if c == "A"]
    b = [i for i, c in enumerate(order) if c == "B"]
    assert len(a) == len(b) == units and sum(a) == sum(b)
    if units % 4 == 0:
        # one row end a side, and equal second moments (a quadratic gradient cancels)
        assert {order[0], order[-1]} == {"A", "B"}
        assert sum(i * i for i in a) == sum(i * i for i in b)
