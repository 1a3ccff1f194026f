"""The mirror bench's arithmetic on stand-in mirrors with a known ratio (no models)."""
import os
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "prims" / "mirror.sp"

# stand-ins: the reference is a 1 kohm "diode" to the rail, the output copies the reference
# current times the ratio and (1 + error)
STANDIN = """
.subckt mirror_p_w3p75_l0p13_f2_r2x2 iin iout s b
Rd s iin 1k
Bo 0 iout I = {kp} * 2 * (1 + {ep}) * v(s, iin) / 1k
.ends
.subckt mirror_n_w5_l0p13_f2_r1x4 iin iout s b
Rd iin s 1k
Bo iout s I = {kn} * 4 * (1 + {en}) * v(iin, s) / 1k
.ends
"""


def run(tmp_path, ep, en, kp=1, kn=1):
    text = DECK.read_text().replace("\n.control", STANDIN.format(ep=ep, en=en, kp=kp, kn=kn)
                                    + "\n.control", 1)
    (tmp_path / "bench.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60, env={**os.environ, "HOME": str(tmp_path)})
    assert out.returncode == 0, out.stdout + out.stderr
    return out.stdout, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


@pytest.mark.parametrize("ep,en", [(0.004, -0.007), (-0.007, 0.004), (0.002, 0.0)])
def test_worse_mirror_is_the_row_figure(tmp_path, ep, en):
    _, f = run(tmp_path, ep, en)
    assert f["ratio_error_p_pct"] == pytest.approx(100 * abs(ep), rel=1e-3)
    assert f["ratio_error_n_pct"] == pytest.approx(100 * abs(en), abs=1e-6)
    assert f["ratio_error_pct"] == pytest.approx(100 * max(abs(ep), abs(en)), rel=1e-3)
    # the reference current through 1 kohm: 425 uA and 133 uA
    assert f["iout_p_ua"] == pytest.approx(850 * (1 + ep), rel=1e-4)
    assert f["iout_n_ua"] == pytest.approx(532 * (1 + en), rel=1e-4)


@pytest.mark.parametrize("kp,kn", [(-1, 1), (1, -1)])
def test_an_output_running_backwards_gets_no_figure(tmp_path, kp, kn):
    text, f = run(tmp_path, 0, 0, kp, kn)
    assert "ratio_error_pct" not in f and "no figure" in text
