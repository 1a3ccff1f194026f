import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lna_standin import BENCHES, bench, run
from sugiweave.measure import tran_gain
from sugiweave.measure.dft import MeasureError

ROOT = Path(__file__).resolve().parents[1]
EMF_V = 6.3245553e-3           # the deck's -40 dBm
R_FILTER, C_OUT = 1e3, 100e-15


def matched(output):
    # 25 ohm a side matches the balun and the negative capacitors cancel the pads, so
    # v(inp,inn) = v(rfin) = EMF / 2; outn mirrors outp
    return ["Rp inp vdd 25", "Rn inn vdd 25", "Cxp inp vss -300f", "Cxn inn vss -300f",
            output, "Bn outn vss V = -v(outp)"]


def post(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    out = subprocess.run([sys.executable, "-m", "sugiweave.measure.tran_gain"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60, env=env)
    return out, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


def test_linear_cell_transient_gain_is_its_ac_gain(tmp_path):
    # 5 v(inp,inn) through 1 kohm into C_OUT and the fixture's 100 fF, on each side
    cell = matched("Bp y vss V = 5 * v(inp,inn)")
    cell += [f"Rf y outp {R_FILTER}", f"Co outp vss {C_OUT}"]
    out, _ = run(tmp_path, bench("tran.sp", *cell))
    assert out.returncode == 0, out.stdout + out.stderr
    done, f = post(tmp_path)
    assert done.returncode == 0, done.stderr
    w = 2 * math.pi * 708e6
    hand = 20 * math.log10(abs(10 / (1 + 1j * w * R_FILTER * (C_OUT + 100e-15))))
    assert f["gain_ac_708mhz_db"] == pytest.approx(hand, abs=1e-4)
    assert f["gain_tran_708mhz_db"] == pytest.approx(hand, abs=2e-3)
    assert f["gain_delta_db"] < 2e-3


@pytest.mark.parametrize("a3", [1.6e5, -1.6e5], ids=["expanding", "compressing"])
def test_cubic_cell_moves_the_transient_gain(tmp_path, a3):
    # y = 10 x + a3 x^3 with x of amplitude A: the fundamental is 10 A + 3/4 a3 A^3, while ac
    # sees the slope at the operating point, 10
    x = "v(inp,inn)"
    out, _ = run(tmp_path, bench("tran.sp", *matched(
        f"Bp outp vss V = 5 * {x} + {a3 / 2} * {x} * {x} * {x}")))
    assert out.returncode == 0, out.stdout + out.stderr
    done, f = post(tmp_path)
    assert done.returncode == 0, done.stderr
    amplitude = EMF_V / 2
    hand = 20 * math.log10(1 + 3 / 4 * a3 / 10 * amplitude ** 2)
    assert f["gain_ac_708mhz_db"] == pytest.approx(20, abs=1e-4)
    assert f["gain_tran_708mhz_db"] - f["gain_ac_708mhz_db"] == pytest.approx(hand, abs=2e-3)
    assert f["gain_delta_db"] == pytest.approx(abs(hand), abs=2e-3)


def test_deck_level_is_minus_40_dbm():
    text = (BENCHES / "tran.sp").read_text()
    emf = float(re.search(r"sin\(0 (\S+)m 708e6\)", text).group(1)) * 1e-3
    assert emf == pytest.approx(EMF_V, rel=1e-7)
    assert 10 * math.log10(emf ** 2 / 400 / 1e-3) == pytest.approx(-40, abs=1e-6)


# INPUTS THAT MUST FAIL
@pytest.fixture
def written(tmp_path):
    cell = matched("Bp outp vss V = 5 * v(inp,inn)")
    out, _ = run(tmp_path, bench("tran.sp", *cell))
    assert out.returncode == 0, out.stdout + out.stderr
    return tmp_path


@pytest.mark.parametrize("name", [tran_gain.AC_FILE, tran_gain.TRAN_FILE])
def test_a_missing_file_fails(written, name):
    (written / name).unlink()
    with pytest.raises(MeasureError, match=name):
        tran_gain.measure(written)
    done, f = post(written)
    assert done.returncode == 1 and not f


def test_ac_at_another_frequency_fails(written):
    path = written / tran_gain.AC_FILE
    path.write_text(path.read_text().replace("7.08000000", "7.00000000"))
    with pytest.raises(MeasureError, match="708 MHz"):
        tran_gain.measure(written)


def test_a_garbled_line_fails(written):
    path = written / tran_gain.TRAN_FILE
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 101 holds 2 values"):
        tran_gain.measure(written)


def test_deck_without_the_cell_fails(tmp_path):
    out, _ = run(tmp_path, (BENCHES / "tran.sp").read_text())
    assert out.returncode != 0
    assert not (tmp_path / tran_gain.TRAN_FILE).exists()
