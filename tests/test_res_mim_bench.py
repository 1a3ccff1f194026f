"""The res and mim benches' arithmetic on ideal stand-in cells with known errors (no models).
The check that their stated values equal the cells' is in test_res_mim.py."""
import os
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches" / "prims"
R_STATED = (49991.88, 200.0025, 25.0)
C_STATED = (1.2001862e-12, 6.000931e-13)


def run(tmp_path, deck, standin):
    text = (BENCHES / deck).read_text().replace("\n.control", standin + "\n.control", 1)
    (tmp_path / "bench.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60, env={**os.environ, "HOME": str(tmp_path)})
    assert out.returncode == 0, out.stdout + out.stderr
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


def res_standin(e):
    names = ("res_rppd_50k_w0p5_s8_p1", "res_rppd_200_w2_s1_p4", "res_rsil_25_w2_s1_p2")
    return "".join(f"\n.subckt {n} a r b\nR1 a r {r * (1 + x)}\n.ends\n"
                   for n, r, x in zip(names, R_STATED, e))


@pytest.mark.parametrize("e", [(0.015, -0.005, 0.001), (0.001, -0.018, 0.004),
                               (0.0, 0.004, -0.012), (-0.012, 0.0, 0.012)])
def test_res_worst_of_three(tmp_path, e):
    f = run(tmp_path, "res.sp", res_standin(e))
    assert f["r_200_ohm"] == pytest.approx(R_STATED[1] * (1 + e[1]), rel=1e-5)
    assert f["error_25_rsil_pct"] == pytest.approx(100 * abs(e[2]), abs=1e-4)
    assert f["value_error_pct"] == pytest.approx(100 * max(map(abs, e)), rel=1e-4)


def mim_standin(e1, ea, eb):
    return (f"\n.subckt mim_1p2p_u4_r2 top bot\nC1 top bot {C_STATED[0] * (1 + e1)}\n.ends\n"
            f".subckt mim_600f_u2x2 ta ba tb bb\nCA ta ba {C_STATED[1] * (1 + ea)}\n"
            f"CB tb bb {C_STATED[1] * (1 + eb)}\n.ends\n")


@pytest.mark.parametrize("e", [(0.04, 0.01, -0.02), (0.01, 0.045, 0.0), (0.0, -0.01, 0.03)])
def test_mim_worst_of_three(tmp_path, e):
    f = run(tmp_path, "mim.sp", mim_standin(*e))
    # 1.2 pF at 10 MHz: |I| = 2 pi f C = 75.4 uA; the bench gives back C (echo prints 6 digits)
    assert f["c_1p2_pf"] == pytest.approx(1.2001862 * (1 + e[0]), rel=1e-5)
    assert f["c_a_pf"] == pytest.approx(0.6000931 * (1 + e[1]), rel=1e-5)
    assert f["c_b_pf"] == pytest.approx(0.6000931 * (1 + e[2]), rel=1e-5)
    assert f["value_error_pct"] == pytest.approx(100 * max(map(abs, e)), rel=1e-4)
    ca, cb = 1 + e[1], 1 + e[2]
    assert f["match_ab_pct"] == pytest.approx(100 * abs(ca - cb) / ((ca + cb) / 2), rel=1e-4)
    # one pair's A and B with its sign, from the bench's second run
    assert f["match_dev_ab_pct"] == pytest.approx(100 * (ca - cb) / ((ca + cb) / 2), rel=1e-4)
