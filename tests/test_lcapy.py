import cmath
import math

import lcapy
import pytest
import sympy as sp


def test_pinned_version():
    assert lcapy.__version__ == "1.26"


def test_rc_low_pass_at_its_corner():
    # 1 kohm into 1 nF, driven by a unit step, so s V_out(s) is the transfer function
    r_ohm, c_f = 1e3, 1e-9
    circuit = lcapy.Circuit(f"""V1 in 0 step 1
R1 in out {r_ohm:g}
C1 out 0 {c_f:g}""")
    transfer = (circuit.out.V(lcapy.s) * lcapy.s).sympy
    s = sp.Symbol("s")
    transfer = sp.cancel(transfer.subs({symbol: s for symbol in transfer.free_symbols}))

    value = complex(transfer.subs(s, 1j / (r_ohm * c_f)))
    assert abs(value) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-45, rel=1e-9)
    assert complex(transfer.subs(s, 0)) == pytest.approx(1, rel=1e-12)
