import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "prims" / "pair.sp"

STANDIN = """
.subckt pair_p_w7p5_l0p13_f4_u4_sep da db ga gb sa sb b
Ba sa da I = 0.02 * max(v(sa, ga) - 0.4, 0) * (1 + {ea})
Bb sb db I = 0.02 * max(v(sb, gb) - 0.4, 0) * (1 + {eb})
.ends
.subckt pair_n_w2_l0p13_f2_u4_sh da db ga gb s b
Ba da s I = 1e-3 * max(v(ga, s) - 0.4, 0) * (1 + {na})
Bb db s I = 1e-3 * max(v(gb, s) - 0.4, 0) * (1 + {nb})
.ends
.subckt pair_n_w5p5_l0p13_f4_u4_sh da db ga gb s b
Ba da s I = 0.01 * max(v(ga, s) - 0.4, 0) * (1 + {ma})
Bb db s I = 0.01 * max(v(gb, s) - 0.4, 0) * (1 + {mb})
.ends
"""


def run(tmp_path, ea, eb, na, nb, ma=0.0, mb=0.0):
    text = DECK.read_text()
    text = text.replace("\n.control", STANDIN.format(ea=ea, eb=eb, na=na, nb=nb, ma=ma, mb=mb)
                        + "\n.control", 1)
    deck = tmp_path / "bench.sp"
    deck.write_text(text)
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60, env={**os.environ, "HOME": str(tmp_path)})
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
    assert out.returncode == 0, out.stdout + out.stderr
    return {k: float(v) for k, v in figures.items()}


def pct(a, b):
    return 100 * abs(a - b) / ((2 + a + b) / 2)


@pytest.mark.parametrize("p,n,m", [
    ((0.003, 0.0), (0.006, 0.0), (0.001, 0.0)),     # small nmos pair worst
    ((0.006, 0.0), (0.0, 0.003), (0.0, 0.001)),     # pmos pair worst
    ((0.0, 0.004), (0.001, 0.0), (0.002, 0.0)),     # B side high on the pmos
    ((0.001, 0.0), (0.002, 0.0), (0.0, 0.005)),     # M3/M4 pair worst, B high
    ((0.002, 0.0), (0.001, 0.0), (0.005, 0.0)),     # M3/M4 pair worst, A high
])
def test_worst_pair_is_the_row_figure(tmp_path, p, n, m):
    f = run(tmp_path, *p, *n, *m)
    assert f["mismatch_lna_pct"] == pytest.approx(pct(*p), rel=1e-3)
    assert f["mismatch_n_pct"] == pytest.approx(pct(*n), rel=1e-3)
    assert f["mismatch_lna_n_pct"] == pytest.approx(pct(*m), rel=1e-3)
    assert f["id_mismatch_pct"] == pytest.approx(max(pct(*p), pct(*n), pct(*m)), rel=1e-3)
    assert f["id_dev_lna_n_pct"] == pytest.approx(pct(*m) * (1 if m[0] > m[1] else -1),
                                                  rel=1e-3)
    # the signed figures that the mismatch samples' sigma is taken of: A - B
    assert f["id_dev_lna_pct"] == pytest.approx(pct(*p) * (1 if p[0] > p[1] else -1), rel=1e-3)
    assert f["id_dev_n_pct"] == pytest.approx(pct(*n) * (1 if n[0] > n[1] else -1), rel=1e-3)


def test_search_lands_on_the_bias(tmp_path):
    f = run(tmp_path, 0.0, 0.0, 0.0, 0.0)
    # 0.02 A/V * (vsg - 0.4 V) = 3.4 mA -> vsg = 0.57 V; 1 mA/V * (vgs - 0.4) = 0.2 mA -> 0.6 V
    assert f["vsg_lna_v"] == pytest.approx(0.57, abs=1e-4)
    assert f["vgs_n_v"] == pytest.approx(0.6, abs=1e-4)
    # 10 mA/V * (vgs - 0.4 V) = 1.46 mA -> vgs = 0.546 V
    assert f["vgs_lna_n_v"] == pytest.approx(0.546, abs=1e-4)
    assert f["id_a_lna_n_ma"] == pytest.approx(1.46, rel=1e-4)
    assert f["id_a_lna_ma"] == pytest.approx(3.4, rel=1e-4)
    assert f["id_a_n_ua"] == pytest.approx(200, rel=1e-4)
    assert f["id_mismatch_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("dead", ["p", "n", "m"])
def test_a_pair_off_its_bias_prints_no_figure(tmp_path, dead):
    # a stand-in that draws no current cannot reach the bias: the row must get no value
    args = dict(ea=0, eb=0, na=0, nb=0, ma=0, mb=0)
    args.update({"p": dict(ea=-1, eb=-1), "n": dict(na=-1, nb=-1), "m": dict(ma=-1, mb=-1)}[dead])
    text = DECK.read_text().replace("\n.control", STANDIN.format(**args) + "\n.control", 1)
    (tmp_path / "bench.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60, env={**os.environ, "HOME": str(tmp_path)})
    assert "id_mismatch_pct" not in out.stdout
    assert "missed the bias" in out.stdout
