import re
from pathlib import Path

import pytest

from sugiweave.analysis import op_proof, spice
from sugiweave.cells.lna import Lna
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


def deck_params():
    text = DECK.read_text()
    params = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"^\.param (.*)$", text,
                                                                  re.M))))
    strings = re.search(r"^let load_strings = (\d+)$", text, re.M)
    return params, int(strings.group(1))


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
def test_probe_sizes_follow_the_design():
    lna = Lna.from_design(ROOT / "design" / "lna.toml")
    params, strings = deck_params()
    assert Length.parse(params["m1_finger_w"], "m1_finger_w") == lna.input_pair.w
    assert Length.parse(params["m1_l"], "m1_l") == lna.input_pair.l
    assert Length.parse(params["m3_finger_w"], "m3_finger_w") == lna.gm_pair.w
    assert Length.parse(params["m3_l"], "m3_l") == lna.gm_pair.l

    # one probe string stands for each of the load's strings
    ports, instances = subcircuits(lna.netlist())[lna.load.name()]
    assert lna.load.series == 1 and len(instances) == strings == lna.load.parallel
    for instance in instances:
        fields = dict(p.split("=") for p in instance.params)
        assert (fields["w"], fields["l"]) == (params["load_w"], params["load_l"])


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
    wide = DECK.read_text().replace("m1_finger_w=7.5u", "m1_finger_w=15u")
    wide = wide.replace("m3_finger_w=5.5u", "m3_finger_w=11u")
    f = run_op(tmp_path, "tt", ("m1_margin_v", "m1_margin_psp_v", "m3_margin_v",
                                "m3_margin_psp_v"), PSP, wide)
    assert abs(f["m1_margin_v"] - f["m1_margin_psp_v"]) > 1e-3
    assert abs(f["m3_margin_v"] - f["m3_margin_psp_v"]) > 1e-3


def test_probes_on_a_netlist_without_the_gate_nets_fail(tmp_path):
    # g1 to g4 must be nets of the LNA; without them the probes' gates float and op fails.
    text = re.sub(r"\bg([1-4])\b", r"gate\1",
                  Lna.from_design(ROOT / "design" / "lna.toml").netlist())
    assert run_op(tmp_path, "tt", ("idd_ma",))["idd_ma"] > 0
    with pytest.raises(spice.SpiceError):
        run_op(tmp_path, "tt", ("m1_margin_v", "m3_margin_v"), netlist=text)
