"""The mirror bench's arithmetic on stand-in mirrors with a known ratio (no models)."""
import os
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "prims" / "mirror.sp"

# stand-ins: the reference is a 1 kohm "diode" to the rail, the output copies the reference
# current times the ratio and (1 + error); k = -1 turns an output round
STANDIN = """
.subckt mirror_p_w3p75_l0p13_f2_r2x2 iin iout s b
Rd s iin 1k
Bo 0 iout I = {k[0]} * 2 * (1 + {e[0]}) * v(s, iin) / 1k
.ends
.subckt mirror_n_w5_l0p13_f2_r1x4 iin iout s b
Rd iin s 1k
Bo iout s I = {k[1]} * 4 * (1 + {e[1]}) * v(iin, s) / 1k
.ends
.subckt mirror_n_w5_l2_f2_r1x4 iin iout s b
Rd iin s 1k
Bo iout s I = {k[2]} * 4 * (1 + {e[2]}) * v(iin, s) / 1k
.ends
.subckt mirror_p_w5_l1_f2_r1x4 iin iout s b
Rd s iin 1k
Bo 0 iout I = {k[3]} * 4 * (1 + {e[3]}) * v(s, iin) / 1k
.ends
"""
NAMES = ("p", "n", "ln", "lp")
IOUT_UA = (850, 532, 425, 133)


def run(tmp_path, e, k=(1, 1, 1, 1)):
    text = DECK.read_text().replace("\n.control", STANDIN.format(e=e, k=k) + "\n.control", 1)
    (tmp_path / "bench.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60, env={**os.environ, "HOME": str(tmp_path)})
    assert out.returncode == 0, out.stdout + out.stderr
    return out.stdout, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


@pytest.mark.parametrize("e", [(0.004, -0.007, 0.001, 0.002), (-0.007, 0.004, 0.001, 0.002),
                               (0.001, 0.002, -0.009, 0.004), (0.001, 0.002, 0.004, -0.009),
                               (0.002, 0.0, 0.0, 0.0)])
def test_worst_mirror_is_the_row_figure(tmp_path, e):
    _, f = run(tmp_path, e)
    for name, err, iout in zip(NAMES, e, IOUT_UA):
        assert f[f"ratio_error_{name}_pct"] == pytest.approx(100 * abs(err), abs=1e-5)
        assert f[f"ratio_dev_{name}_pct"] == pytest.approx(100 * err, abs=1e-5)
        assert f[f"iout_{name}_ua"] == pytest.approx(iout * (1 + err), rel=1e-3)
    assert f["ratio_error_pct"] == pytest.approx(100 * max(map(abs, e)), rel=1e-3)


@pytest.mark.parametrize("which", range(4))
def test_an_output_running_backwards_gets_no_figure(tmp_path, which):
    k = [1, 1, 1, 1]
    k[which] = -1
    text, f = run(tmp_path, (0, 0, 0, 0), tuple(k))
    assert "ratio_error_pct" not in f and "no figure" in text
