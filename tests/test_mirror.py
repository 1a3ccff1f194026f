import pytest

from sugiweave.cells.mirror import Mirror, mirror_pattern


@pytest.mark.parametrize("ref,n,pattern,cc", [
    (1, 4, "OOROO", True), (2, 2, "OROORO", True), (2, 3, "OOROOROO", True),
    (3, 2, "OOROROROO", True), (1, 1, "OR", False), (1, 3, "OORO", False),
    (3, 1, "OROROR", False),
])
def test_pattern_and_centroid(ref, n, pattern, cc):
    assert mirror_pattern(ref, n) == pattern
    m = Mirror(kind="nmos", w="5u", fingers=2, ref_units=ref, ratio=n)
    assert m.pattern.count("R") == ref and m.pattern.count("O") == ref * n
    assert m.common_centroid is cc


def test_netlist_reference_is_diode_connected():
    m = Mirror(kind="nmos", w="5u", l="0.13u", fingers=2, ref_units=1, ratio=4)
    assert m.name() == "mirror_n_w5_l0p13_f2_r1x4"
    lines = m.body()
    assert lines[0] == "XR1 iin iin s b sg13_lv_nmos w=10u l=0.13u ng=2 m=1"
    assert lines[1:] == [f"XO{i} iout iin s b sg13_lv_nmos w=10u l=0.13u ng=2 m=1"
                         for i in range(1, 5)]


@pytest.mark.parametrize("kw,field", [
    (dict(ratio=0), "ratio"), (dict(ratio=-1), "ratio"), (dict(ratio=1.5), "ratio"),
    (dict(ref_units=0), "ref_units"),
    (dict(fingers=3), "fingers"), (dict(fingers=0), "fingers"),   # the unit cannot place them
    (dict(kind="jfet"), "kind"), (dict(w="0.14u"), "w"), (dict(l="0.125u"), "l"),
    (dict(w="1.845u"), "w"),          # three buses need 1.85 um of finger at 133 uA
    (dict(ring_width="0.295u"), "ring_width"),
])
def test_bad_parameters(kw, field):
    args = dict(kind="nmos", w="5u", l="0.13u", fingers=2, ref_units=1, ratio=4, current="133u")
    args.update(kw)
    with pytest.raises(ValueError, match=f"^{field}:"):
        Mirror(**args)


def test_bounds_just_inside():
    Mirror(kind="pmos", w="1.85u", fingers=2, ref_units=1, ratio=1, current="133u")


def test_bus_currents_of_a_mirror():
    m = Mirror(kind="nmos", w="5u", fingers=2, ref_units=1, ratio=4, current="133u")
    assert {net: round(i.si * 1e6, 3) for net, i in m.bus_currents().items()} == \
        {"iin": 133.0, "s": 665.0, "iout": 532.0}
    # every bus at its least, the source taking what is left of the 4.5 um
    heights = {net: y2 - y1 for net, (y1, y2) in m.buses().items()}
    assert heights["iin"] == heights["iout"] == 290 and heights["s"] == 4500 - 480 - 580
