import numpy as np
import pytest

from sugiweave.analysis import devices, taylor
from sugiweave.analysis.spice import SpiceError

KNOWN = {"gm": 0.02, "gds": 0.0013, "gmb": 0.0024, "gm2": 0.05, "gds2": -0.0008,
         "gmb2": 0.0015, "gm_gds": 0.0074, "gm_gmb": 0.013, "gds_gmb": 0.0006, "gm3": -0.02,
         "gds3": 0.0015, "gmb3": 0.0009, "gm2_gds": 0.016, "gm_gds2": -0.009, "gm2_gmb": 0.005,
         "gm_gmb2": 0.0048, "gds2_gmb": -0.001, "gds_gmb2": 0.0004, "gm_gds_gmb": 0.0035}
HIGHER = {(4, 0, 0): 0.3, (5, 0, 0): 2.0, (2, 2, 1): 0.1, (0, 1, 4): -0.2}
VGS, VDS, ID = 0.6, 0.5, 2.5e-3


def polynomial(gate, drain, body):
    terms = {**{taylor.EXPONENTS[name]: value for name, value in KNOWN.items()}, **HIGHER}
    return f"{ID!r} + " + " + ".join(
        f"({k!r})*" + "*".join([gate] * a + [drain] * b + [body] * c)
        for (a, b, c), k in terms.items())


# POLYNOMIAL SOURCE AS THE DEVICE
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_fit_recovers_a_polynomial_source(kind):
    if kind == "nmos":
        line = f"B1 d 0 I = {polynomial(f'(v(g)-{VGS})', f'(v(d)-{VDS})', 'v(b)')}"
    else:
        line = f"B1 0 d I = {polynomial(f'(-v(g)-{VGS})', f'(-v(d)-{VDS})', '(-v(b))')}"
    points, currents = taylor.sweep(line, kind, "tt", VGS, VDS, f"taylor_test_source_{kind}")
    fitted = taylor.from_fit(kind, "tt", VGS, VDS, taylor.fit(points, currents))

    assert fitted.id == pytest.approx(ID, rel=1e-9)
    for name, value in KNOWN.items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-5, abs=1e-8), name
    # a quartic fit takes the fifth-order term into the cubic
    assert taylor.fit(points, currents, 4)[(3, 0, 0)] != pytest.approx(KNOWN["gm3"], rel=0.05)


# KIT DEVICES
@pytest.mark.parametrize("m, id_a, vds", [
    (devices.Mos("nmos", 60, 0.13, 8), 2.5e-3, 0.45),
    (devices.Mos("pmos", 120, 0.13, 16), 3.4e-3, 0.75),
], ids=["M3", "M1"])
def test_kit_device_first_order_is_psp_and_higher_orders_match_differences(m, id_a, vds):
    op = devices.bias(m, "tt", id_a, vds)
    fitted = taylor.coefficients(m, "tt", id_a, vds)
    for name in ("gm", "gds", "gmb"):
        assert getattr(fitted, name) == pytest.approx(abs(getattr(op, name)), rel=0.01), name
    assert fitted.id == pytest.approx(id_a, rel=1e-3)

    points, currents = taylor.sweep(taylor.device_line(m), m.kind, "tt", op.vgs, vds,
                                    f"taylor_test_{m.kind}")
    assert taylor.residual(points, currents, taylor.fit(points, currents)) < 1e-6 * id_a
    for name in ("gm2", "gm_gds", "gm3", "gm2_gds", "gds3"):
        central = taylor.difference(points, currents, taylor.EXPONENTS[name], taylor.STEP_V)
        assert getattr(fitted, name) == pytest.approx(central, rel=0.03), name


def test_difference_of_a_known_cubic():
    steps = taylor.offsets(0.02, 0.01)
    points = np.array([(a, b, c) for a in steps for b in steps for c in steps])
    currents = 0.5 * points[:, 0] ** 3 - 0.2 * points[:, 0] * points[:, 1] * points[:, 2]
    assert taylor.difference(points, currents, (3, 0, 0), 0.01) == pytest.approx(0.5)
    assert taylor.difference(points, currents, (1, 1, 1), 0.01) == pytest.approx(-0.2)
    assert taylor.difference(points, currents, (2, 0, 0), 0.01) == pytest.approx(0, abs=1e-9)


# INPUTS THAT MUST FAIL
def test_a_non_finite_sweep_value_fails():
    steps = taylor.offsets()
    points = np.array([(a, b, c) for a in steps for b in steps for c in steps])
    currents = 1e-3 + 0.02 * points[:, 0]
    currents[100] = np.nan
    with pytest.raises(ValueError, match="1 sweep values are not finite"):
        taylor.fit(points, currents)
    with pytest.raises(ValueError, match="one current for each"):
        taylor.fit(points, currents[:-1])


def test_a_bad_sweep_fails():
    with pytest.raises(ValueError, match="neither nmos nor pmos"):
        taylor.sweep("B1 d 0 I = 0", "cmos", "tt", VGS, VDS, "taylor_test_kind")
    with pytest.raises(ValueError, match="at least two steps"):
        taylor.offsets(0.01, 0.01)
    with pytest.raises(SpiceError):
        taylor.sweep("XM1 d g 0 b no_such_model w=1u l=1u", "nmos", "tt", VGS, VDS,
                     "taylor_test_no_model")
