import re
import tomllib
from functools import cache
from pathlib import Path

import pytest

from sugiweave import catalog
from sugiweave import kit as kits
from sugiweave.analysis import spice
from sugiweave.cells.mim_array import MimArray
from sugiweave.cells.res_array import ResArray

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.get("ihp-sg13g2")
TYPICAL = spice.Corner("typical", "tt", "typ", "typ", 1.2, 27.0)


@cache
def unit_sim(kind, w_nm, l_nm):
    """R of one straight unit in ngspice, 10 mV across it, body at 0 V."""
    deck = f"""* one {kind} unit, {w_nm} x {l_nm} nm
{spice.header(TYPICAL)}
V1 a 0 10m
XR1 a 0 0 {kind} w={w_nm}n l={l_nm}n b=0 m=1
.control
set num_threads=1
set numdgt=10
op
let r = 10m / abs(i(v1))
print r
.endc
.end
"""
    return spice.run(f"res_unit_{kind}_{w_nm}_{l_nm}", deck, ("r",))["r"]


# SIMULATED UNITS
@pytest.mark.parametrize("kind", ["rppd", "rsil"])
@pytest.mark.parametrize("w_nm,l_nm", [
    (500, 80000),           # long thin: the width bias weighs most
    (2000, 5000),
    (10000, 1000),          # wide short: the heads are a fifth (rppd) and over half (rsil) of R
])
def test_unit_formula_is_the_models(kind, w_nm, l_nm):
    assert KIT.resistor(kind).unit_ohm(w_nm, l_nm) == pytest.approx(
        unit_sim(kind, w_nm, l_nm), rel=1e-3)


@pytest.mark.parametrize("kind", ["rppd", "rsil"])
def test_unit_heads_are_rz_over_w(kind):
    # R at two lengths of a 10 um wide unit: the slope is the body, the intercept both heads
    res = KIT.resistor(kind)
    short, long = unit_sim(kind, 10000, 1000), unit_sim(kind, 10000, 3000)
    per_nm = (long - short) / 2000
    heads = res.unit_ohm(10000, 0)
    assert heads == pytest.approx(2 * res.rz_ohm_m / 10e-6)
    assert short - 1000 * per_nm == pytest.approx(heads, rel=1e-3)
    assert per_nm == pytest.approx((res.unit_ohm(10000, 1000) - heads) / 1000, rel=1e-3)


def test_unit_formula_counts_the_bias_twice():
    # The 50 kohm array's unit, 0.5 x 11.89 um: ngspice gives 6177.9 ohm. With the bias
    # counted once, as in the PCell's R, the formula would read 6249.5 ohm, 1.15 % high.
    res = KIT.resistor("rppd")
    sim = unit_sim("rppd", 500, 11890)
    once = res.rsh_ohm * 11890 / (500 + res.dw_nm) + 2 * res.rz_ohm_m / 500e-9
    assert sim == pytest.approx(6177.9, abs=0.1)
    assert 100 * (once - sim) / once == pytest.approx(1.15, abs=0.01)
    assert res.unit_ohm(500, 11890) == pytest.approx(sim, rel=1e-4)


def test_unit_formula_at_the_minimum_size():
    # ngspice gives 393.906 ohm (rppd) and 24.7308 ohm (rsil) for 0.5 x 0.5 um. The PCells
    # print 397 and 24.9 ohm for the same units, because they count the width bias once.
    assert KIT.resistor("rppd").unit_ohm(500, 500) == pytest.approx(393.906, rel=1e-5)
    assert KIT.resistor("rsil").unit_ohm(500, 500) == pytest.approx(24.7308, rel=1e-5)


def test_mim_formula_is_the_pcells():
    # the SG13_dev PCell prints C = 74.6 fF for a 6.99 um cmim
    assert KIT.mim.unit_f(6990, 6990) == pytest.approx(74.6e-15, rel=3e-3)


def test_res_array_states_its_value():
    r = ResArray(kind="rppd", value="50k", w="0.5u", series=8)
    assert r.value_ohm == pytest.approx(50e3, rel=0.01)
    assert r.name() == "res_rppd_50k_w0p5_s8_p1"
    lines = r.spice().splitlines()
    assert lines[2] == f"XR1 a n1_1 b rppd w=0.5u l={r.l} b=0 m=1"
    assert lines[9] == f"XR8 n1_7 r b rppd w=0.5u l={r.l} b=0 m=1"
    p = ResArray(kind="rppd", value="200", w="2u", parallel=4)
    assert [ln.split()[1:3] for ln in p.body()] == [["a", "r"]] * 4


@pytest.mark.parametrize("kw,field", [
    (dict(series=0), "series"), (dict(parallel=-1), "parallel"), (dict(series=2.0), "series"),
    (dict(w="0.495u"), "w"),                        # just under the kit's 0.5 um
    (dict(kind="rhigh"), "kind"), (dict(kind="nokit"), "kind"),
    (dict(value="-5k"), "value"), (dict(value=50e3), "value"), (dict(value="50kF"), "value"),
    (dict(value="390"), "value"),                    # a unit under the 0.5 um minimum length
    (dict(ring_width="0.295u"), "ring_width"),
])
def test_res_array_bad_parameters(kw, field):
    args = dict(kind="rppd", value="50k", w="0.5u", series=8)
    args.update(kw)
    with pytest.raises(ValueError, match=f"^{field}:"):
        ResArray(**args)


def test_res_array_length_bound():
    # one 0.5 x 0.5 um rppd unit states 393.9 ohm; 400 ohm needs l just over the minimum
    ResArray(kind="rppd", value="400", w="0.5u")
    with pytest.raises(ValueError, match="^value: .*minimum length"):
        ResArray(kind="rppd", value="385", w="0.5u")


def test_mim_array_states_its_value():
    m = MimArray(value="1.2p", units=4, rows=2)
    assert m.value_f == pytest.approx(1.2e-12, rel=0.01)
    assert m.spice().splitlines()[2] == f"XC1 top bot cap_cmim w={m.side} l={m.side} m=1"
    pair = MimArray(value="0.6p", units=2, rows=1, matched=True)
    assert pair.ports() == ("ta", "ba", "tb", "bb")
    assert [ln.split()[1:3] for ln in pair.body()] == [["ta", "ba"]] * 2 + [["tb", "bb"]] * 2


@pytest.mark.parametrize("kw,field", [
    (dict(units=0), "units"), (dict(units=3, rows=2), "rows"), (dict(rows=0), "rows"),
    (dict(units=3, rows=1, matched=True), "units"), (dict(units=2, rows=2, matched=True), "units"),
    (dict(value="1f", units=1, rows=1), "value"),          # a side under 1.14 um
    (dict(value="9p", units=1, rows=1), "value"),          # over 5625 um2 a unit
    (dict(value=1.2e-12), "value"), (dict(value="1.2pohm"), "value"),
    (dict(matched="yes"), "matched"),
])
def test_mim_array_bad_parameters(kw, field):
    args = dict(value="1.2p", units=4, rows=2)
    args.update(kw)
    with pytest.raises(ValueError, match=f"^{field}:"):
        MimArray(**args)


def test_mim_side_bounds():
    # 2.0 fF is the smallest value a 1.14 um unit reaches (MIM.a)
    MimArray(value="2.2f", units=1, rows=1)
    with pytest.raises(ValueError, match="MIM.a"):
        MimArray(value="1.9f", units=1, rows=1)


def stated(deck, name):
    m = re.search(rf"^let {name} = (\S+)$", (ROOT / "benches" / "prims" / deck).read_text(), re.M)
    return float(m.group(1))


def test_benches_state_the_cells_values():
    cells = catalog.cells()
    assert stated("res.sp", "r1_stated") == pytest.approx(
        cells["res_rppd_50k_w0p5_s8_p1"].value_ohm, rel=1e-6)
    assert stated("res.sp", "r2_stated") == pytest.approx(
        cells["res_rppd_200_w2_s1_p4"].value_ohm, rel=1e-6)
    assert stated("res.sp", "r3_stated") == pytest.approx(
        cells["res_rsil_25_w2_s1_p2"].value_ohm, rel=1e-6)
    assert stated("mim.sp", "c1_stated") == pytest.approx(cells["mim_1p2p_u4_r2"].value_f, rel=1e-6)
    assert stated("mim.sp", "c2_stated") == pytest.approx(cells["mim_600f_u2x2"].value_f, rel=1e-6)


def test_res_cells_take_rc_parasitics():
    # res_error_pct is taken only from a netlist with wiring resistance
    cfg = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())
    assert cfg["library"]["parasitics"] == "rc"
    for c in cfg.get("cell", []):
        assert c.get("parasitics", "rc") == "rc", c
    named = {c["name"]: c.get("parasitics") for c in cfg.get("cell", [])}
    for name, cell in catalog.cells().items():
        if isinstance(cell, ResArray):
            assert named.get(name) == "rc", name
