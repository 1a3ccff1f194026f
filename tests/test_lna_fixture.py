"""The LNA benches' balun fixture on ideal loads, against its circuit by hand."""
import os
import re
import shutil
import subprocess
from math import log10, pi
from pathlib import Path

import pytest

BALUN = Path(__file__).resolve().parents[1] / "benches" / "lna" / "balun.inc"
PAD = 300e-15

# Vcm sits in series with the centre tap, so vdd is AC ground unless cm is 1.
DECK = """* balun fixture check
Vdd supply 0 1.2
Vcm vdd supply dc 0 ac {cm}
Vrf src 0 dc 0 ac {rf}
Rsrc src rfin 50
.include balun.inc
{loads}
.control
set num_threads=1
set numdgt=15
set wr_singlescale
{commands}
.endc
.end
"""
ZIN = ("zin", "v(rfin) * 50 / (v(src) - v(rfin))")
GAMMA = ("gamma", "(zin - 50) / (zin + 50)")


def run(tmp_path, loads, commands, cm=0, rf=1):
    shutil.copy(BALUN, tmp_path / "balun.inc")
    (tmp_path / "fixture.sp").write_text(DECK.format(loads=loads, commands=commands, cm=cm, rf=rf))
    out = subprocess.run(["ngspice", "-b", "fixture.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60, env={**os.environ, "HOME": str(tmp_path)})
    assert out.returncode == 0, out.stdout + out.stderr
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


# complex vectors over 1 MHz to 1.7 GHz in 1 MHz steps, keyed by the frequency in MHz
def sweep(tmp_path, loads, *vectors, cm=0, rf=1):
    lets = "".join(f"let {name} = {expression}\n" for name, expression in vectors)
    names = " ".join(name for name, _ in vectors)
    run(tmp_path, loads, f"ac lin 1700 1e6 1700e6\n{lets}wrdata sweep.txt {names}", cm, rf)
    rows = {}
    for line in (tmp_path / "sweep.txt").read_text().splitlines():
        numbers = [float(word) for word in line.split()]
        values = [complex(re, im) for re, im in zip(numbers[1::2], numbers[2::2])]
        rows[round(numbers[0] / 1e6)] = (numbers[0], values)
    assert len(rows) == 1700
    return rows


def half_load(ohms, freq):
    return 1 / (1 / ohms + 2j * pi * freq * PAD)


def db(gamma):
    return 20 * log10(abs(gamma))


def resistors(ohms):
    return f"Rp inp vdd {ohms}\nRn inn vdd {ohms}"


# DC
def test_bias_through_the_centre_tap_puts_nothing_on_the_source(tmp_path):
    commands = ("op\nlet idd = -i(vdd)\nlet rfin_v = v(rfin)\nlet ia = i(va)\nlet ib = i(vb)\n"
                "echo idd = $&idd\necho rfin_v = $&rfin_v\necho ia = $&ia\necho ib = $&ib")
    f = run(tmp_path, "Isink_p inp 0 3m\nIsink_n inn 0 3m", commands)
    assert abs(f["rfin_v"]) < 1e-6
    assert f["ia"] == pytest.approx(3e-3, rel=1e-5)
    assert f["ib"] == pytest.approx(3e-3, rel=1e-5)
    assert f["idd"] == pytest.approx(6e-3, rel=1e-5)


# INPUT IMPEDANCE
@pytest.mark.parametrize("ohms", [25, 50])
def test_input_impedance_is_twice_one_side(tmp_path, ohms):
    rows = sweep(tmp_path, resistors(ohms), ZIN)
    for freq, (zin,) in rows.values():
        expected = 2 * half_load(ohms, freq)
        assert abs(zin - expected) < 1e-6 * abs(expected), freq


def test_25_ohm_per_side_is_matched(tmp_path):
    rows = sweep(tmp_path, resistors(25), ZIN, GAMMA)
    for mhz in (1, 170):
        _, (_, gamma) = rows[mhz]
        assert db(gamma) < -40, mhz


def test_50_ohm_per_side_reflects_a_third(tmp_path):
    rows = sweep(tmp_path, resistors(50), ZIN, GAMMA)
    _, (_, gamma) = rows[1]
    assert db(gamma) == pytest.approx(20 * log10(1 / 3), abs=0.01)
    for mhz in (170, 1700):
        freq, (_, gamma) = rows[mhz]
        zin = 2 * half_load(50, freq)
        assert db(gamma) == pytest.approx(db((zin - 50) / (zin + 50)), abs=1e-6), mhz


# COMMON MODE
# equal loads give 0 V, so there the bound is 1e-9 of the 1 V drive
@pytest.mark.parametrize("left,right", [(25, 25), (100, 100), (25, 50)])
def test_common_mode_on_the_centre_tap(tmp_path, left, right):
    rows = sweep(tmp_path, f"Rp inp 0 {left}\nRn inn 0 {right}", ("rfin", "v(rfin)"), cm=1, rf=0)
    for freq, (rfin,) in rows.values():
        # rfin's node: -v/50 = (ia - ib) / 2 with ia = (1 + v/2) ya, ib = (1 - v/2) yb
        ya, yb = 1 / half_load(left, freq), 1 / half_load(right, freq)
        expected = -0.5 * (ya - yb) / (1 / 50 + 0.25 * (ya + yb))
        assert abs(rfin - expected) < 1e-9 + 1e-6 * abs(expected), freq


# SECONDARY VOLTAGE
@pytest.mark.parametrize("loads", ["", resistors(25), "Rp inp vdd 25\nRn inn vdd 50"],
                         ids=["pads only", "25 ohm", "25 and 50 ohm"])
def test_secondary_voltage_equals_the_primary(tmp_path, loads):
    rows = sweep(tmp_path, loads, ("ratio", "v(inp, inn) / v(rfin)"))
    for freq, (ratio,) in rows.values():
        assert abs(ratio - 1) < 1e-9, freq
