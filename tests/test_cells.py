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
    # At 0.1 mA every bus takes its least, one Via2 with its end enclosure (0.29 um): four
    # with three 0.24 um gaps need 1.88 um of strip, so w >= 2.38 um, and three need 1.85 um.
    lna_pair(w="2.38u", current="0.1m")
    with pytest.raises(ValueError, match=r"^w: .*minimum finger width here is 2.38u"):
        lna_pair(w="2.375u", current="0.1m")
    lna_pair(w="1.85u", shared_source=True, current="0.1m")
    with pytest.raises(ValueError, match="^w:"):
        lna_pair(w="1.845u", shared_source=True, current="0.1m")
    # without a current the schematic stands, and only drawing needs the buses
    lna_pair(w="1.5u")


# BUS SIZING
def test_lna_pair_buses_from_its_current():
    # 3.7551 mA a side: 1.878 mA beside the centre feed takes 0.94 um of Metal3, and a drain
    # strip's two fingers (0.469 mA) two Via2; the sources share the rest of the 7 um.
    pair = lna_pair(current="3.7551m")
    buses = pair.buses()
    heights = {net: y2 - y1 for net, (y1, y2) in buses.items()}
    assert heights["da"] == heights["db"] == 940
    assert heights["sa"] == heights["sb"] == (7000 - 3 * 240 - 2 * 940) // 2 // 5 * 5
    assert [net for net, _ in sorted(buses.items(), key=lambda item: item[1])] == \
        ["sa", "da", "db", "sb"]
    assert {net: round(i.si * 1e3, 4) for net, i in pair.bus_currents().items()} == \
        {"sa": 3.7551, "da": 3.7551, "db": 3.7551, "sb": 3.7551}


def test_shared_source_carries_both_sides():
    pair = lna_pair(kind="nmos", w="5.5u", shared_source=True, current="1.4727m")
    assert round(pair.bus_currents()["s"].si * 1e3, 4) == 2.9454
    heights = {net: y2 - y1 for net, (y1, y2) in pair.buses().items()}
    # 0.736 mA beside the feed: 0.37 um; the shared source takes the rest
    assert heights["da"] == heights["db"] == 370 and heights["s"] == 5000 - 2 * 240 - 740


@pytest.mark.parametrize("ma,drain_nm", [(3.76, 940), (3.7601, 945), (4.0, 1000)])
def test_a_current_just_past_a_width_step(ma, drain_nm):
    heights = {net: y2 - y1 for net, (y1, y2) in lna_pair(current=f"{ma}m").buses().items()}
    assert heights["da"] == drain_nm


def test_too_much_current_for_the_finger_raises():
    with pytest.raises(ValueError, match=r"^w: finger width 7.5u leaves 7u for the buses"):
        lna_pair(current="9m")


# The sb bus at 5.05 to 7.25 um stops an sa strip's Metal2 at 4.81 um, 2.69 um short of the
# 7.5 um finger's end: a strip of 0.8085 mA puts 0.29 mA on its 0.29 um Metal1 there.
@pytest.mark.parametrize("ma,fails", [(0.808, False), (0.809, True)])
def test_metal1_past_the_metal2_raises(ma, fails):
    from sugiweave import kit as kits
    from sugiweave.cells.row import check_strips
    from sugiweave.units import Length
    k = kits.get("ihp-sg13g2")
    stack = {"sa": (250, 2450), "da": (2690, 3630), "db": (3870, 4810), "sb": (5050, 7250)}
    loads = [("sa", ma * 1e-3), ("da", 1e-6), ("db", 1e-6), ("sb", 1e-6)]
    if fails:
        with pytest.raises(ValueError, match=r"^w: the sa strips carry 0.2902 mA on Metal1 "
                                             r"past their Metal2, over the 0.2900 mA"):
            check_strips(k, Length(7500), loads, stack, ("sa", "sb"))
    else:
        check_strips(k, Length(7500), loads, stack, ("sa", "sb"))


def test_drawing_needs_a_current():
    with pytest.raises(ValueError, match="^current: no DC current declared"):
        lna_pair().buses()
    with pytest.raises(ValueError, match="^current:"):
        lna_pair(current="-1m")
    with pytest.raises(ValueError, match="^current:"):
        lna_pair(current=3.4e-3)


@pytest.mark.parametrize("loads,left_heavy", [
    ([("s", 1.0), ("d", 2.0), ("s", 3.0), ("d", 2.0), ("s", 1.0)], None),
    ([("s", 2.0), ("d", 2.0), ("s", 1.0), ("d", 2.0), ("s", 1.0)], True),
    ([("s", 1.0), ("d", 2.0), ("s", 1.0), ("d", 2.0), ("s", 2.0)], False),
])
def test_feed_current_takes_the_larger_half(loads, left_heavy):
    from sugiweave.cells.row import feed_current
    # the middle strip counts in both halves
    left = sum(a for i, (n, a) in enumerate(loads) if n == "s" and i <= 2)
    right = sum(a for i, (n, a) in enumerate(loads) if n == "s" and i >= 2)
    assert feed_current(loads, "s") == max(left, right)
    if left_heavy is not None:
        assert (left > right) is left_heavy


def test_strip_loads_split_a_side_over_its_fingers():
    from sugiweave.cells.row import strip_loads
    from sugiweave.units import Current
    nets = {"A": ("sa", "da", "ga"), "B": ("sb", "db", "gb")}
    loads = strip_loads("AB", nets, 4, {"A": Current(4e-3), "B": Current(2e-3)})
    assert [n for n, _ in loads] == ["sa", "da", "sa", "da", "sa", "sb", "db", "sb", "db", "sb"]
    assert [round(amps * 1e3, 6) for _, amps in loads] == [1, 2, 2, 2, 1, 0.5, 1, 1, 1, 0.5]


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


# A 1.5 um finger's strip holds two Via1 from 0.3 to 1.2 um, 0.8 mA at 0.4 mA a cut.
@pytest.mark.parametrize("ma,fails", [(0.8, False), (0.8001, True)])
def test_a_via1_column_short_of_its_strip_raises(ma, fails):
    from sugiweave import kit as kits
    from sugiweave.cells.row import check_strips
    from sugiweave.units import Length
    k = kits.get("ihp-sg13g2")
    loads, stack = [("s", ma * 1e-3)], {"s": (250, 1250)}
    if fails:
        with pytest.raises(ValueError, match=r"^w: the s strips hold 2 Via1 for 0.8001 mA, "
                                             r"under the 3 it takes"):
            check_strips(k, Length(1500), loads, stack, ())
    else:
        check_strips(k, Length(1500), loads, stack, ())
