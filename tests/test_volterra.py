import math

import pytest

from sugiweave.analysis import devices, spice, taylor, volterra
from sugiweave.analysis.taylor import EXPONENTS
from sugiweave.measure import iip3
from sugiweave.measure.dft import read_table, spectrum

F1, F2 = 708e6, 720e6
EMF_30_DBM = 0.02
EMF_40_DBM = 0.0063246


def db(value):
    return 20 * math.log10(abs(value))


# NETWORK
def test_a_current_leaves_its_first_node():
    network = volterra.Network()
    network.resistor("n", "0", 200.0)
    into_n = network.solve(1e6, network.rhs_current("0", "n", 1e-3))
    out_of_n = network.solve(1e6, network.rhs_current("n", "0", 1e-3))
    assert network.voltage(into_n, "n") == pytest.approx(0.2)
    assert network.voltage(out_of_n, "n") == pytest.approx(-0.2)
    assert network.voltage(into_n, "0") == 0


def test_a_transconductance_pulls_current_out_of_its_first_node():
    network = volterra.Network()
    network.source("src", "0")
    network.transconductance("d", "0", "src", "0", 0.01)
    network.resistor("d", "0", 100.0)
    x = network.solve(1e9, network.rhs_source(0.5))
    assert network.voltage(x, "src") == pytest.approx(0.5)
    assert network.voltage(x, "d") == pytest.approx(-0.5)


# MEMORYLESS CUBIC
def cubic_stage(g1=0.02, g3=-0.05, load=200.0):
    """Common source from 50 ohm with a 50 ohm gate termination: v_gs is half the EMF."""
    network = volterra.Network()
    network.source("src", "0")
    network.resistor("src", "g", volterra.R_SOURCE)
    network.resistor("g", "0", volterra.R_SOURCE)
    network.transconductance("d", "0", "g", "0", g1)
    network.resistor("d", "0", load)
    return network, volterra.Device("M1", "d", "g", "0", "0", "nmos", {"gm": g1, "gm3": g3})


def test_cubic_stage_meets_the_textbook_intercept():
    g1, g3 = 0.02, -0.05
    network, device = cubic_stage(g1, g3)
    result = volterra.two_tone(network, [device], ("d", "0"), F1, F2)
    emf_at_intercept = 2 * math.sqrt(4 / 3 * abs(g1 / g3))
    expected = volterra.available_dbm(emf_at_intercept)
    for product in result.products.values():
        assert product.iip3_dbm == pytest.approx(expected, abs=0.1)
        assert product.solo["M1"] == pytest.approx(product.output_v)
    assert abs(result.second["2f1"]) < 1e-15
    assert result.tones["f1"] == pytest.approx(-g1 * 200 * volterra.EMF_V / 2)


# TWO DEVICES AGAINST NGSPICE
NMOS = {"gm": 0.02, "gds": 0.0013, "gmb": 0.0024, "gm2": 0.05, "gds2": -0.0008, "gmb2": 0.0015,
        "gm_gds": 0.0074, "gm_gmb": 0.013, "gds_gmb": 0.0006, "gm3": -0.02, "gds3": 0.0015,
        "gmb3": 0.0009, "gm2_gds": 0.016, "gm_gds2": -0.009, "gm2_gmb": 0.005,
        "gm_gmb2": 0.0048, "gds2_gmb": -0.001, "gds_gmb2": 0.0004, "gm_gds_gmb": 0.0035}
PMOS = {**{name: 1.1 * value for name, value in NMOS.items()}, "gm3": -0.009}
C_TANK = 2e-12
L_TANK = 1 / ((2 * math.pi * 900e6) ** 2 * C_TANK)


def polynomial(k, gate, drain, body):
    return " + ".join(f"({k[name]!r})*" + "*".join([gate] * a + [drain] * b + [body] * c)
                      for name, (a, b, c) in EXPONENTS.items())


def cascode():
    """A degenerated nmos into a common-gate pmos with a tank load, both polynomials about
    zero bias, so the second-order products mix back through v_ds and the body."""
    network = volterra.Network()
    network.source("src", "0")
    network.resistor("src", "g", 50)
    network.resistor("g", "0", 50)
    network.capacitor("g", "0", 1e-12)
    network.resistor("s", "0", 10)
    network.capacitor("s", "0", 10e-12)
    network.resistor("x", "0", 200)
    network.inductor("y", "0", L_TANK)
    network.capacitor("y", "0", C_TANK)
    network.resistor("y", "0", 300)
    network.mos("x", "g", "s", "0", "nmos", NMOS["gm"], NMOS["gds"], NMOS["gmb"])
    network.mos("y", "0", "x", "0", "pmos", PMOS["gm"], PMOS["gds"], PMOS["gmb"])
    devices = [volterra.Device("Ma", "x", "g", "s", "0", "nmos", NMOS),
               volterra.Device("Mb", "y", "0", "x", "0", "pmos", PMOS)]
    return network, devices


def cascode_deck(emf):
    return f"""* cascode of two polynomial B-sources, two tones
Vtone1 src mid dc 0 sin(0 {emf} {F1:g})
Vtone2 mid 0 dc 0 sin(0 {emf} {F2:g})
Rsrc src g 50
Rg g 0 50
Cg g 0 1p
Rs s 0 10
Cs s 0 10p
Rx x 0 200
Ly y 0 {L_TANK!r}
Cy y 0 {C_TANK!r}
Ry y 0 300
Ba x s I = {polynomial(NMOS, "v(g,s)", "v(x,s)", "v(0,s)")}
Bb x y I = {polynomial(PMOS, "v(x)", "v(x,y)", "v(x)")}
.option reltol=1e-6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5.2083333333p 183.3333333n 100n 5.2083333333p
linearize v(y) v(src)
wrdata tones.txt v(y) v(src)
let points = length(time)
print points
.endc
.end
"""


def test_cascode_matches_ngspice_two_tones():
    network, devices = cascode()
    result = volterra.two_tone(network, devices, ("y", "0"), F1, F2, emf_v=EMF_30_DBM)

    name = "volterra_test_cascode"
    spice.run(name, cascode_deck(EMF_30_DBM), ("points",))
    table = read_table(spice.ROOT / "build" / "runs" / name / "tones.txt",
                       ("time", "v(y)", "v(src)"))
    level = iip3.level(table["time"], table["v(y)"], table["v(src)"])
    out = spectrum(table["time"], table["v(y)"], 1 / iip3.GRID_HZ)

    assert level.margin_db > iip3.MIN_MARGIN_DB
    assert result.products["2f1-f2"].iip3_dbm == pytest.approx(level.iip3_dbm[696], abs=0.5)
    assert result.products["2f2-f1"].iip3_dbm == pytest.approx(level.iip3_dbm[732], abs=0.5)
    checks = [(result.tones["f1"], F1), (result.products["2f1-f2"].output_v, 2 * F1 - F2),
              (result.products["2f2-f1"].output_v, 2 * F2 - F1),
              (result.second["f1+f2"], F1 + F2), (result.second["f1-f2"], F2 - F1)]
    for predicted, f_hz in checks:
        assert db(predicted) == pytest.approx(db(out.at(f_hz)), abs=0.5), f"{f_hz / 1e6:g} MHz"


def test_shares_add_up_to_the_whole():
    network, devices = cascode()
    result = volterra.two_tone(network, devices, ("y", "0"), F1, F2)
    for product in result.products.values():
        assert sum(product.shares.values()) == pytest.approx(product.output_v, rel=1e-9)
        for device in ("Ma", "Mb"):
            assert sum(product.classes(device).values()) == pytest.approx(
                product.shares[device], rel=1e-9)
        # second order of one device mixing in the other
        assert abs(product.interaction_v) > 0.05 * abs(product.output_v)
        assert sum(product.solo.values()) + product.interaction_v == pytest.approx(
            product.output_v)


# KIT DEVICES AGAINST NGSPICE
TWO_TONES = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5.2083333333p 183.3333333n 100n 5.2083333333p
let emf = v(src) - {dc}
linearize v(d) emf
wrdata tones.txt v(d) emf
let points = length(time)
print points
.endc
.end
"""


def kit_stage(kind):
    """M3 as a common source from 50 ohm, or M1 as a common gate with its body on the supply,
    each with a resistor load that sets the design's drain voltage."""
    corner = spice.corner("tt")
    if kind == "nmos":
        m, current, vds = devices.Mos("nmos", 60, 0.13, 8), 2.5e-3, 0.45
    else:
        m, current, vds = devices.Mos("pmos", 120, 0.13, 16), 3.4e-3, 0.75
    op = devices.bias(m, "tt", current, vds)
    fitted = taylor.coefficients(m, "tt", current, vds)
    network = volterra.Network()
    network.source("src", "0")
    if kind == "nmos":
        load = 500.0
        dc = op.vgs
        network.resistor("src", "g", 50)
        network.mos("d", "g", "0", "0", "nmos", fitted.gm, fitted.gds, fitted.gmb)
        network.capacitor("g", "0", op.cgg - op.cgd)
        network.capacitor("g", "d", op.cgd)
        device = volterra.Device("M3", "d", "g", "0", "0", "nmos", fitted)
        circuit = (f"Rsrc src g 50\nVdd vdd 0 {vds + current * load!r}\nRl vdd d {load}\n"
                   f"{devices._line(m)}")
    else:
        load = (corner.vdd - vds) / current
        dc = corner.vdd + 50 * current
        network.resistor("src", "s", 50)
        network.mos("d", "0", "s", "0", "pmos", fitted.gm, fitted.gds, fitted.gmb)
        network.capacitor("s", "0", op.cgg - op.cgd)
        network.capacitor("0", "d", op.cgd)
        device = volterra.Device("M1", "d", "0", "s", "0", "pmos", fitted)
        circuit = (f"Rsrc src s 50\nVb b 0 {corner.vdd}\nVg g 0 {corner.vdd - op.vgs!r}\n"
                   f"Rl d 0 {load!r}\n"
                   + taylor.device_line(m).replace("XM1 d g 0 b", "XM1 d g s b"))
    network.resistor("d", "0", load)
    deck = (f"* {kind} stage, two tones\n{spice.header(corner)}\n"
            f"Vbias mid2 0 {dc!r}\nVtone1 src mid dc 0 sin(0 {EMF_40_DBM} {F1:g})\n"
            f"Vtone2 mid mid2 dc 0 sin(0 {EMF_40_DBM} {F2:g})\n{circuit}\n"
            + TWO_TONES.format(dc=repr(dc)))
    return network, device, deck


@pytest.mark.parametrize("kind", ["nmos", "pmos"], ids=["M3 common source", "M1 common gate"])
def test_kit_stage_matches_ngspice_two_tones(kind):
    network, device, deck = kit_stage(kind)
    result = volterra.two_tone(network, [device], ("d", "0"), F1, F2, emf_v=EMF_40_DBM)

    name = f"volterra_test_{kind}_stage"
    spice.run(name, deck, ("points",))
    table = read_table(spice.ROOT / "build" / "runs" / name / "tones.txt",
                       ("time", "v(d)", "emf"))
    level = iip3.level(table["time"], table["v(d)"], table["emf"])
    assert level.margin_db > iip3.MIN_MARGIN_DB
    assert result.products["2f1-f2"].iip3_dbm == pytest.approx(level.iip3_dbm[696], abs=0.5)
    assert result.products["2f2-f1"].iip3_dbm == pytest.approx(level.iip3_dbm[732], abs=0.5)


# INPUTS THAT MUST FAIL
def test_an_unknown_node_fails():
    network, device = cubic_stage()
    stray = volterra.Device("M1", "d", "gate", "0", "0", "nmos", {"gm3": -0.05})
    with pytest.raises(ValueError, match="'gate' is not in the network"):
        volterra.two_tone(network, [stray], ("d", "0"), F1, F2)
    with pytest.raises(ValueError, match="output node 'out'"):
        volterra.two_tone(network, [device], ("out", "0"), F1, F2)


@pytest.mark.parametrize("coefficients, message", [
    (None, "no Taylor coefficients"),
    ({}, "no Taylor coefficients"),
    ({"gm3": -0.05, "gm4": 1.0}, "unknown coefficients gm4"),
    ({"gm3": float("nan")}, "gm3 are not finite"),
], ids=["none", "empty", "unknown name", "nan"])
def test_a_device_without_usable_coefficients_fails(coefficients, message):
    with pytest.raises(ValueError, match=message):
        volterra.Device("M1", "d", "g", "0", "0", "nmos", coefficients)


def test_a_bad_polarity_or_tone_order_fails():
    network, device = cubic_stage()
    with pytest.raises(ValueError, match="neither nmos nor pmos"):
        volterra.Device("M1", "d", "g", "0", "0", "cmos", {"gm3": -0.05})
    nmos = taylor.from_fit("nmos", "tt", 0.6, 0.5, {(0, 0, 0): 1e-3, (3, 0, 0): -0.05})
    with pytest.raises(ValueError, match="nmos coefficients on a pmos"):
        volterra.Device("M1", "d", "g", "0", "0", "pmos", nmos)
    with pytest.raises(ValueError, match="0 < f1 < f2"):
        volterra.two_tone(network, [device], ("d", "0"), F2, F1)
