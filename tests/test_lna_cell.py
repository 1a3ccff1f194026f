import re
import tomllib
from pathlib import Path

import pytest

from sugiweave.cells.bias import Bias
from sugiweave.cells.lna import Lna, split_fingers
from sugiweave.cells.mim_array import MimArray
from sugiweave.cells.mos import Mos
from sugiweave.cells.pair import Pair
from sugiweave.cells.res_array import ResArray
from sugiweave.checks.symmetry import subcircuits
from sugiweave.units import Length

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "lna.toml"


@pytest.fixture(scope="module")
def lna():
    return Lna.from_design(DESIGN)


def width_um(pair):
    return pair.w.nm * pair.fingers * pair.units / 1000


def test_sizes_follow_the_design_point(lna):
    d = tomllib.loads(DESIGN.read_text())
    w1, w3 = (Length.parse(d[key]["w"], key).um for key in ("m1", "m3"))
    assert width_um(lna.input_pair) == pytest.approx(w1) and lna.input_pair.kind == "pmos"
    assert lna.input_pair.fingers * lna.input_pair.units == d["m1"]["fingers"]
    assert width_um(lna.gm_pair) == pytest.approx(w3) and lna.gm_pair.shared_source
    assert lna.gm_pair.fingers * lna.gm_pair.units == d["m3"]["fingers"]
    assert lna.load.value_ohm == pytest.approx(d["loads"]["r5_ohm"], rel=0.01)
    assert lna.gate_res_x.value_ohm == pytest.approx(d["gates"]["rx_kohm"] * 1e3, rel=0.01)
    assert lna.gate_res_y.value_ohm == pytest.approx(d["gates"]["ry_kohm"] * 1e3, rel=0.01)
    assert lna.cap_x.value.si == pytest.approx(d["gates"]["cx_pf"] * 1e-12, rel=0.01)
    assert lna.bias.pmos_replica.w.um == pytest.approx(w1 / 16)
    assert lna.bias.nmos_replica.w.um == pytest.approx(w3 / 16)
    assert (lna.bias.sink_ratio, lna.bias.source_ratio) == (d["bias"]["sink_ratio"],
                                                           d["bias"]["source_ratio"])


def test_netlist_holds_each_subcircuit_once_and_the_lna_last(lna):
    text = lna.netlist()
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert len(names) == len(set(names))
    assert names[-1] == "lna"
    assert re.search(r"^\.subckt lna vdd vss inp inn outp outn$", text, re.M)
    for child in lna.children():
        assert child.name() in names


def test_no_own_subcircuit_is_multiplied(lna):
    own = set(re.findall(r"^\.subckt (\S+)", lna.netlist(), re.M))
    for line in lna.netlist().splitlines():
        if line.startswith("X") and line.split()[-1] in own:
            assert "m=" not in line


def test_built_schematic_is_the_cells_netlist(lna):
    assert (ROOT / "build" / "spice" / "lna.spice").read_text() == lna.netlist()


def test_every_core_net_is_wired(lna):
    body = "\n".join(lna.body())
    for net in ("g1", "g2", "g3", "g4", "vbp", "vbn", "inp", "inn", "outp", "outn"):
        assert len(re.findall(rf"\b{net}\b", body)) >= 2, net


@pytest.mark.parametrize("fingers, expected", [(16, (4, 4)), (8, (4, 2)), (4, (2, 2)),
                                               (12, (2, 6)), (24, (4, 6))])
def test_fingers_split_into_units(fingers, expected):
    assert split_fingers(fingers, "m3.fingers") == expected


@pytest.mark.parametrize("fingers", [6, 2, 10])
def test_fingers_that_cannot_split_raise(fingers):
    with pytest.raises(ValueError, match="m3.fingers"):
        split_fingers(fingers, "m3.fingers")


def test_a_design_with_six_fingers_raises(tmp_path):
    path = tmp_path / "lna.toml"
    path.write_text(re.sub(r"(\[m3\][^\[]*?fingers = )\d+", r"\g<1>6", DESIGN.read_text()))
    with pytest.raises(ValueError, match="m3.fingers"):
        Lna.from_design(path)


@pytest.mark.parametrize("field, value, match", [
    ("input_pair", Pair(kind="nmos", w="7.5u", fingers=4, units=4), "pmos Pair"),
    ("gm_pair", Pair(kind="nmos", w="7.5u", fingers=2, units=4, shared_source=False),
     "shared source"),
    ("input_pair", Pair(kind="pmos", w="7.5u", fingers=4, units=4, shared_source=True),
     "separate sources"),
    ("load", MimArray(value="1.2p"), "ResArray"),
    ("cap_x", MimArray(value="0.6p", units=2, rows=1, matched=True), "unmatched"),
    ("bias", ResArray(value="50k"), "Bias"),
])
def test_wrong_parts_raise(field, value, match):
    with pytest.raises(ValueError, match=match):
        Lna(**{field: value})


@pytest.mark.parametrize("kwargs, match", [
    ({"k": 1}, "k"),
    ({"sink_ratio": 0}, "sink_ratio"),
    ({"source_ratio": -2}, "source_ratio"),
    ({"pmos_replica": Mos(kind="nmos", w="7.5u")}, "pmos and an nmos"),
    ({"nmos_replica": "3.75u"}, "expected a Mos"),
    ({"r_ref": 3900}, "bare number"),
    ({"r_ref": "1"}, "r_ref|value"),
])
def test_bad_bias_parameters_raise(kwargs, match):
    with pytest.raises(ValueError, match=match):
        Bias(**kwargs)


def test_unknown_kit_raises():
    with pytest.raises(ValueError, match="nokit"):
        Bias(kit_name="nokit")


def test_bias_netlist_is_a_beta_multiplier():
    body = "\n".join(Bias().body())
    # the k-unit device's source sits on the reference resistor, the diode's on vss
    assert re.search(r"^XN1 nl nr rs vss ", body, re.M)
    assert re.search(r"^XRREF rs vss vss res_rppd_", body, re.M)
    assert re.search(r"^XMN nr vbp vss vss mirror_n_", body, re.M)
    assert re.search(r"^XMP nl vbn vdd vdd mirror_p_", body, re.M)


def test_bias_mirrors_have_the_design_points_output_units(lna):
    # the design point's sink and source ratios differ, so a swap shows as well as a slip
    d = tomllib.loads(DESIGN.read_text())["bias"]
    assert d["sink_ratio"] != d["source_ratio"]
    cells = subcircuits(lna.netlist())
    bias = {instance.name: instance.cell for instance in cells[lna.bias.name()][1]}
    for instance, kind, ratio in (("XMN", "nmos", d["sink_ratio"]),
                                  ("XMP", "pmos", d["source_ratio"])):
        units = cells[bias[instance]][1]
        outputs = [unit for unit in units if unit.nodes[:2] == ("iout", "iin")]
        assert [unit.cell for unit in outputs] == [f"sg13_lv_{kind}"] * ratio
        assert sum(unit.nodes[:2] == ("iin", "iin") for unit in units) == 1


def test_unknown_kit_raises_for_the_lna():
    with pytest.raises(ValueError, match="nokit"):
        Lna(kit_name="nokit")


@pytest.mark.parametrize("kwargs, match", [
    ({"unit_n": Mos(kind="pmos", w="10u", l="2u", fingers=2)}, "unit_p, unit_n"),
    ({"unit_p": Mos(kind="pmos", w="10u", l="1u", fingers=3)}, "even finger count"),
    ({"r_split": 0}, "r_split"),
])
def test_bad_reference_parameters_raise(kwargs, match):
    with pytest.raises(ValueError, match=match):
        Bias(**kwargs)


def test_bias_names_differ_with_every_parameter():
    names = {Bias().name(), Bias(r_split=2).name(), Bias(k=8).name(),
             Bias(unit_n=Mos(kind="nmos", w="10u", l="4u", fingers=2)).name(),
             Bias(unit_p=Mos(kind="pmos", w="20u", l="1u", fingers=4)).name(),
             Bias(pmos_replica=Mos(kind="pmos", w="15u", l="0.13u", fingers=2)).name(),
             Bias(pmos_replica=Mos(kind="pmos", w="7.5u", l="0.13u", fingers=2)).name(),
             Bias(sink_ratio=16).name(), Bias(r_ref="4.7k").name()}
    assert len(names) == 9


@pytest.mark.parametrize("scale", [1, 2])
def test_replica_scale_keeps_the_core_currents_ratios(scale):
    d = tomllib.loads(DESIGN.read_text())
    lna = Lna.from_design(DESIGN, scale)
    assert lna.bias.pmos_replica.fingers == scale
    assert lna.bias.pmos_replica.w.um == pytest.approx(
        Length.parse(d["bias"]["pmos_replica_w"], "w").um * scale)
    assert lna.bias.sink_ratio == d["bias"]["sink_ratio"] * scale
    assert lna.bias.source_ratio == d["bias"]["source_ratio"] * scale


def test_replica_scale_under_one_raises():
    with pytest.raises(ValueError, match="replica_scale"):
        Lna.from_design(DESIGN, 0)


# HIGHEST-CORNER CURRENTS
def with_corners(corners):
    design = tomllib.loads(DESIGN.read_text())
    design["predicted"] = {name: {"i1_ma": i1, "i3_ma": i3}
                           for name, (i1, i3) in corners.items()}
    return Lna.from_mapping(design)


@pytest.mark.parametrize("corners", [{"a": (3.0, 1.6), "b": (4.0, 1.2)},
                                     {"a": (4.0, 1.2), "b": (3.0, 1.6)}])
def test_pairs_take_the_highest_corner_in_either_order(corners):
    lna = with_corners(corners)
    assert lna.input_pair.current.si == pytest.approx(4.0e-3)
    assert lna.gm_pair.current.si == pytest.approx(1.6e-3)
    # The pmos replica is 7.5 of M1's 120 um, fed 8:1 by the reference: 4 / 16 / 8 mA.
    # The nmos one is 5.5 of 88 um, fed 4:1: 1.6 / 16 / 4 mA, the larger of the two.
    assert lna.bias.reference.si == pytest.approx(max(4.0 / 128, 1.6 / 64) * 1e-3)
    assert lna.bias.sink_mirror.current == lna.bias.reference


def test_the_design_point_declares_its_highest_currents(lna):
    design = tomllib.loads(DESIGN.read_text())
    corners = design["predicted"].values()
    assert lna.input_pair.current.si == pytest.approx(max(c["i1_ma"] for c in corners) * 1e-3)
    assert lna.gm_pair.current.si == pytest.approx(max(c["i3_ma"] for c in corners) * 1e-3)


def test_a_corner_without_a_current_fails():
    design = tomllib.loads(DESIGN.read_text())
    del design["predicted"]["sf"]["i1_ma"]
    with pytest.raises(ValueError, match=r"lacks a number i1_ma"):
        Lna.from_mapping(design)
    del design["predicted"]
    assert Lna.from_mapping(design).input_pair.current is None
