import dataclasses
import re
from pathlib import Path

import pytest

from sugiweave.analysis import op_proof, spice
from sugiweave.cells.lna import Lna
from sugiweave.cells.res_array import ResArray
from sugiweave.checks.symmetry import subcircuits
from sugiweave.units import Length

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lna" / "op.sp"
CORNERS = [entry.name for entry in spice.corners()]

# The core devices' own figures, which only the schematic can name
PSP = """
let m1_margin_psp_v = v(inp) - v(outp) - abs(@n.xdut.xm12.xa1.nsg13_lv_pmos[vdss])
let m2_margin_psp_v = v(inn) - v(outn) - abs(@n.xdut.xm12.xb1.nsg13_lv_pmos[vdss])
let m3_margin_psp_v = v(outp) - abs(@n.xdut.xm34.xa1.nsg13_lv_nmos[vdss])
let m4_margin_psp_v = v(outn) - abs(@n.xdut.xm34.xb1.nsg13_lv_nmos[vdss])
echo m1_margin_psp_v = $&m1_margin_psp_v
echo m2_margin_psp_v = $&m2_margin_psp_v
echo m3_margin_psp_v = $&m3_margin_psp_v
echo m4_margin_psp_v = $&m4_margin_psp_v
"""


def probe_params(netlist: str) -> dict:
    line = re.search(r"^\.param (lna_.*)$", netlist, re.M)
    assert line, "the netlist states no probe parameters"
    return dict(re.findall(r"lna_(\w+)=(\S+)", line.group(1)))


def design_lna(**changes) -> Lna:
    lna = Lna.from_design(ROOT / "design" / "lna.toml")
    return dataclasses.replace(lna, **changes) if changes else lna


def psp_units(lna, side):
    units = range(1, lna.gm_pair.units + 1)
    return " + ".join(f"@n.xdut.xm34.x{side}{k}.nsg13_lv_nmos[ids]" for k in units)


def run_op(tmp_path, corner, names, extra="", deck=None, netlist=None):
    """Figures of the op bench at a corner on the design's schematic (or on netlist), extra
    lines closing its control block; the header sets the corner's supply."""
    path = tmp_path / "lna.spice"
    path.write_text(netlist or Lna.from_design(ROOT / "design" / "lna.toml").netlist())
    title, rest = (deck or DECK.read_text()).split("\n", 1)
    rest = rest.replace(".param vdd=1.2\n", "", 1)
    rest = rest.replace(".include balun.inc", f".include {op_proof.FIXTURE}", 1)
    rest = rest.replace("\n.endc", "\n" + extra + ".endc", 1)
    text = f"{title}\n{spice.header(spice.corner(corner))}\n.include {path}\n{rest}"
    return spice.run(f"op_probes_{tmp_path.name}", text, names)


# PROBE SIZES
def test_probe_sizes_follow_the_netlist():
    lna = design_lna()
    params = probe_params(lna.netlist())
    assert Length.parse(params["m1_finger_w"], "m1_finger_w") == lna.input_pair.w
    assert Length.parse(params["m1_l"], "m1_l") == lna.input_pair.l
    assert Length.parse(params["m3_finger_w"], "m3_finger_w") == lna.gm_pair.w
    assert Length.parse(params["m3_l"], "m3_l") == lna.gm_pair.l

    # one probe string stands for each of the load's strings
    ports, instances = subcircuits(lna.netlist())[lna.load.name()]
    assert lna.load.series == 1 and len(instances) == int(params["load_strings"])
    for instance in instances:
        fields = dict(p.split("=") for p in instance.params)
        assert (fields["w"], fields["l"]) == (params["load_w"], params["load_l"])


def test_the_deck_states_no_size_of_its_own():
    text = DECK.read_text()
    assert re.findall(r"^\.param (.*)$", text, re.M) == ["vdd=1.2"]
    assert not re.search(r"load_strings = \d", text)


def test_a_load_in_series_units_raises():
    lna = design_lna(load=ResArray(kind="rppd", value="450", w="2u", series=2, parallel=4))
    with pytest.raises(ValueError, match="in series"):
        lna.probe_params()


# PROBES AGAINST THE CORE DEVICES
@pytest.mark.parametrize("corner", CORNERS)
def test_probe_margins_match_the_core_devices(tmp_path, corner):
    """Each probe's margin within 1 mV of its PSP device's, and I3 from nets within 0.1 %
    of the sum of M3's units, on the schematic."""
    lna = Lna.from_design(ROOT / "design" / "lna.toml")
    currents = "".join(f"let i{n}_psp_ma = 1e3 * ({psp_units(lna, side)})\n"
                       f"echo i{n}_psp_ma = $&i{n}_psp_ma\n" for n, side in ((3, "a"), (4, "b")))
    names = [f"m{k}_margin_v" for k in range(1, 5)] + ["i3_ma", "i4_ma"]
    f = run_op(tmp_path, corner, tuple(names + [f"m{k}_margin_psp_v" for k in range(1, 5)]
                                       + ["i3_psp_ma", "i4_psp_ma"]), PSP + currents)
    for k in range(1, 5):
        assert abs(f[f"m{k}_margin_v"] - f[f"m{k}_margin_psp_v"]) < 1e-3, k
    for k in (3, 4):
        assert f[f"i{k}_ma"] == pytest.approx(f[f"i{k}_psp_ma"], rel=1e-3), k


def test_a_probe_of_the_wrong_width_is_seen(tmp_path):
    # A probe at twice the finger width moves M1's margin by over 1 mV, so the test above
    # is tight enough to see a probe that does not copy its device.
    netlist = design_lna().netlist()
    wide = netlist.replace("lna_m1_finger_w=7.5u", "lna_m1_finger_w=15u")
    wide = wide.replace("lna_m3_finger_w=5.5u", "lna_m3_finger_w=11u")
    assert wide.count("=15u") == wide.count("=11u") == 1
    f = run_op(tmp_path, "tt", ("m1_margin_v", "m1_margin_psp_v", "m3_margin_v",
                                "m3_margin_psp_v"), PSP, netlist=wide)
    assert abs(f["m1_margin_v"] - f["m1_margin_psp_v"]) > 1e-3
    assert abs(f["m3_margin_v"] - f["m3_margin_psp_v"]) > 1e-3


def test_probes_on_a_netlist_without_the_gate_nets_fail(tmp_path):
    # g1 to g4 must be nets of the LNA; without them the probes' gates float and op fails.
    text = re.sub(r"\bg([1-4])\b", r"gate\1",
                  Lna.from_design(ROOT / "design" / "lna.toml").netlist())
    assert run_op(tmp_path, "tt", ("idd_ma",))["idd_ma"] > 0
    with pytest.raises(spice.SpiceError):
        run_op(tmp_path, "tt", ("m1_margin_v", "m3_margin_v"), netlist=text)


# LOAD STRINGS
@pytest.mark.parametrize("strings", [1, 4])
def test_m3_current_holds_with_the_netlists_string_count(tmp_path, strings):
    lna = design_lna(load=ResArray(kind="rppd", value="225", w="2u", parallel=strings))
    currents = f"let i3_psp_ma = 1e3 * ({psp_units(lna, 'a')})\necho i3_psp_ma = $&i3_psp_ma\n"
    f = run_op(tmp_path, "tt", ("i3_ma", "i3_psp_ma", "load_strings"), currents,
               netlist=lna.netlist())
    assert f["load_strings"] == strings
    assert f["i3_ma"] == pytest.approx(f["i3_psp_ma"], rel=1e-3)


@pytest.mark.parametrize("strings", [1, 4])
def test_load_density_hand_value(tmp_path, strings):
    # each string is strings x 225 ohm at tt, so it carries v(outp) / (strings x 225) over 2 um
    lna = design_lna(load=ResArray(kind="rppd", value="225", w="2u", parallel=strings))
    f = run_op(tmp_path, "tt", ("outp_v", "outn_v", "load_ma_per_um"), netlist=lna.netlist())
    by_hand = max(f["outp_v"], f["outn_v"]) / (strings * lna.load.value_ohm) * 1e3 / 2
    assert f["load_ma_per_um"] == pytest.approx(by_hand, rel=0.02)


@pytest.mark.parametrize("source, larger", [("Ep5 p5 0 outp 0", "side_p"),
                                            ("Ep6 p6 0 outn 0", "side_n")])
def test_the_larger_side_is_taken(tmp_path, source, larger):
    # one side's probe string held at 1.25 times its node
    extra = "".join(f"let side_{name} = abs(i(vp{k})) * 1e3 / v(load_w)\n"
                    f"echo side_{name} = $&side_{name}\n" for name, k in (("p", 5), ("n", 6)))
    deck = DECK.read_text().replace(f"{source} 1\n", f"{source} 1.25\n")
    assert deck != DECK.read_text()
    f = run_op(tmp_path, "tt", ("load_ma_per_um", "side_p", "side_n"), extra, deck)
    smaller = "side_n" if larger == "side_p" else "side_p"
    assert f[larger] > f[smaller] * 1.2
    assert f["load_ma_per_um"] == pytest.approx(f[larger], rel=1e-9)


def test_a_netlist_without_the_probe_parameters_fails(tmp_path):
    netlist = re.sub(r"^\.param lna_.*$", "", design_lna().netlist(), flags=re.M)
    with pytest.raises(spice.SpiceError):
        run_op(tmp_path, "tt", ("i3_ma", "load_ma_per_um"), netlist=netlist)
