import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna_standin import BENCHES, bench, run
from sugiweave.measure import iip3
from sugiweave.measure.dft import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 12e6
COUNT = 16000
EMF_35_DBM = 0.01124683
EMF_30_DBM = 0.02


def available(emf):
    return 10 * math.log10(emf ** 2 / 400 / 1e-3)


# SYNTHETIC WAVEFORMS
def wave(components, count=COUNT + 1, start=100e-9):
    """Time and the sum of cosines {f_hz: amplitude}, sampled as the bench writes them."""
    time = start + np.arange(count) * PERIOD / COUNT
    values = sum(a * np.cos(2 * np.pi * f * time + 0.3) for f, a in components.items())
    return time, values


def write(path, out, emf, header="time v(outp,outn) v(src)", **kwargs):
    time, out_v = wave(out, **kwargs)
    _, emf_v = wave(emf, **kwargs)
    rows = "".join(f" {t:.12e} {o:.12e} {e:.12e}\n" for t, o, e in zip(time, out_v, emf_v))
    path.write_text(f" {header}\n" + rows)


def two_tone(emf, fund, low, high):
    """Output with both tones at `fund` V and IM3 products of `low` and `high` V."""
    return {708e6: fund, 720e6: fund, 696e6: low, 732e6: high}, {708e6: emf, 720e6: emf}


def intercept(emf, fund, product):
    return available(emf) + 20 * math.log10(fund / product) / 2


def measure_files(tmp_path, first, second):
    for name, (out, emf) in zip(iip3.FILES, (first, second)):
        write(tmp_path / name, out, emf)
    return iip3.measure(tmp_path)


# INTERCEPT, SLOPE AND SPREAD
@pytest.mark.parametrize("low, high, worse", [(2e-5, 1e-5, 696), (1e-5, 2e-5, 732)],
                         ids=["696 larger", "732 larger"])
def test_lowest_intercept_over_both_products(tmp_path, low, high, worse):
    # IM3 rises 3 dB/dB: 15 dB from -35 to -30 dBm
    rise = 10 ** (15 / 20)
    f = measure_files(tmp_path, two_tone(EMF_35_DBM, 0.1, low, high),
                      two_tone(EMF_30_DBM, 0.1 * 10 ** (5 / 20), low * rise, high * rise))
    expected = intercept(EMF_35_DBM, 0.1, max(low, high))
    assert f["iip3_696mhz_l1_dbm"] == pytest.approx(intercept(EMF_35_DBM, 0.1, low), abs=1e-4)
    assert f["iip3_732mhz_l1_dbm"] == pytest.approx(intercept(EMF_35_DBM, 0.1, high), abs=1e-4)
    assert f["iip3_dbm"] == pytest.approx(expected, abs=1e-4)
    assert min(f[f"iip3_{p}mhz_l1_dbm"] for p in (696, 732)) == f[f"iip3_{worse}mhz_l1_dbm"]
    assert f["im3_slope"] == pytest.approx(3.0, abs=1e-4)
    assert f["iip3_delta_db"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("rise_696, rise_732, slope", [(12, 16, 16 / 5), (16, 12, 16 / 5),
                                                       (14, 13, 14 / 5)],
                         ids=["732 larger at -30", "696 larger at -30", "larger product slower"])
def test_slope_follows_the_larger_product_at_the_higher_level(tmp_path, rise_696, rise_732,
                                                              slope):
    fund = 0.1
    f = measure_files(tmp_path, two_tone(EMF_35_DBM, fund, 1e-5, 1e-5),
                      two_tone(EMF_30_DBM, fund * 10 ** (5 / 20), 1e-5 * 10 ** (rise_696 / 20),
                               1e-5 * 10 ** (rise_732 / 20)))
    assert f["im3_slope"] == pytest.approx(slope, abs=1e-4)


@pytest.mark.parametrize("rise_db", [16.0, 14.0], ids=["intercept falls", "intercept rises"])
def test_spread_is_printed_as_its_size(tmp_path, rise_db):
    # 1 dB more or less IM3 than the cubic's 15 dB moves the intercept at -30 dBm by -/+ 0.5 dB
    fund = 0.1
    f = measure_files(tmp_path, two_tone(EMF_35_DBM, fund, 1e-5, 1e-5),
                      two_tone(EMF_30_DBM, fund * 10 ** (5 / 20), 1e-5 * 10 ** (rise_db / 20),
                               1e-5 * 10 ** (rise_db / 20)))
    assert f["iip3_delta_db"] == pytest.approx(0.5, abs=1e-4)
    assert f["iip3_dbm"] == pytest.approx(min(intercept(EMF_35_DBM, fund, 1e-5),
                                              intercept(EMF_35_DBM, fund, 1e-5) + 15 / 2
                                              - rise_db / 2), abs=1e-4)


def test_levels_are_sorted_by_their_power(tmp_path):
    low = two_tone(EMF_35_DBM, 0.1, 1e-5, 1e-5)
    high = two_tone(EMF_30_DBM, 0.1 * 10 ** (5 / 20), 1e-5 * 10 ** (16 / 20),
                    1e-5 * 10 ** (16 / 20))
    assert measure_files(tmp_path, high, low) == measure_files(tmp_path, low, high)


# NUMERICAL FLOOR
def test_orders_of_the_grid_bins():
    assert iip3.lowest_order(58, 59, 60, 21) == 3
    assert iip3.lowest_order(61, 59, 60, 21) == 3
    assert iip3.lowest_order(57, 59, 60, 21) == 5
    assert iip3.lowest_order(1, 59, 60, 21) == 2
    assert iip3.lowest_order(49, 59, 60, 21) == 21
    assert iip3.floor_bins() == list(range(38, 50)) + list(range(70, 82))


def floor_case(tmp_path, margin_db):
    """Products 1e-5 V with a component at a floor bin (492 MHz) margin_db under them."""
    rise = 10 ** (15 / 20)
    floor = 1e-5 * 10 ** (-margin_db / 20)
    first = two_tone(EMF_35_DBM, 0.1, 1e-5, 1e-5)
    first[0][492e6] = floor
    second = two_tone(EMF_30_DBM, 0.1 * 10 ** (5 / 20), 1e-5 * rise, 1e-5 * rise)
    second[0][492e6] = floor
    for name, (out, emf) in zip(iip3.FILES, (first, second)):
        write(tmp_path / name, out, emf)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    out = subprocess.run([sys.executable, "-m", "sugiweave.measure.iip3"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60, env=env)
    return out, {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


def test_products_over_the_floor_get_an_intercept(tmp_path):
    out, f = floor_case(tmp_path, 30.5)
    assert out.returncode == 0, out.stderr
    assert f["im3_floor_margin_db"] == pytest.approx(30.5, abs=1e-3)
    assert f["floor_margin_l2_db"] == pytest.approx(45.5, abs=1e-3)
    assert "iip3_dbm" in f


def test_products_near_the_floor_get_none(tmp_path):
    out, f = floor_case(tmp_path, 29.5)
    assert out.returncode == 1
    assert f["im3_floor_margin_db"] == pytest.approx(29.5, abs=1e-3)
    assert not {"iip3_dbm", "im3_slope", "iip3_delta_db"} & set(f)
    assert "under 30 dB" in out.stderr


# INPUTS THAT MUST FAIL
def test_a_missing_file_fails(tmp_path):
    write(tmp_path / iip3.FILES[0], *two_tone(EMF_35_DBM, 0.1, 1e-5, 1e-5))
    with pytest.raises(MeasureError, match="iip3_2.txt"):
        iip3.measure(tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("v(src)", "v(rfin)"), "columns"),
    (lambda text: text.replace("\n", "\n 1.0e-07 garbage 0.0\n", 2), "not numbers"),
    (lambda text: text.replace("\n", "\n 1.0e-07 nan 0.0\n", 2), "not finite"),
    (lambda text: "\n".join(text.splitlines()[:8001]), "cover less"),
    (lambda text: "\n".join(line for k, line in enumerate(text.splitlines()) if k != 500),
     "evenly spaced"),
], ids=["wrong column", "garbled line", "nan", "short window", "a sample missing"])
def test_a_damaged_file_fails(tmp_path, damage, message):
    write(tmp_path / iip3.FILES[0], *two_tone(EMF_35_DBM, 0.1, 1e-5, 1e-5))
    write(tmp_path / iip3.FILES[1], *two_tone(EMF_30_DBM, 0.18, 5e-5, 5e-5))
    path = tmp_path / iip3.FILES[0]
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        iip3.measure(tmp_path)


def test_unequal_tones_fail(tmp_path):
    out, _ = two_tone(EMF_35_DBM, 0.1, 1e-5, 1e-5)
    write(tmp_path / iip3.FILES[0], out, {708e6: EMF_35_DBM, 720e6: EMF_35_DBM * 1.05})
    write(tmp_path / iip3.FILES[1], *two_tone(EMF_30_DBM, 0.18, 5e-5, 5e-5))
    with pytest.raises(MeasureError, match="tones differ"):
        iip3.measure(tmp_path)


def test_levels_too_close_fail(tmp_path):
    with pytest.raises(MeasureError, match="apart"):
        measure_files(tmp_path, two_tone(EMF_35_DBM, 0.1, 1e-5, 1e-5),
                      two_tone(EMF_35_DBM * 1.1, 0.11, 1.3e-5, 1.3e-5))


def test_no_folder_exits_2():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    out = subprocess.run([sys.executable, "-m", "sugiweave.measure.iip3"], cwd=ROOT,
                         capture_output=True, text=True, timeout=60, env=env)
    assert out.returncode == 2 and not out.stdout


# THE DECK ON A POLYNOMIAL STAND-IN
def test_deck_levels_are_minus_35_and_minus_30_dbm():
    text = (BENCHES / "iip3.sp").read_text()
    first = float(re.search(r"^\.param tone_v=(\S+)$", text, re.M).group(1))
    second = float(re.search(r"^alterparam tone_v=(\S+)$", text, re.M).group(1))
    assert available(first) == pytest.approx(-35, abs=1e-5)
    assert available(second) == pytest.approx(-30, abs=1e-5)


A1, A3 = 10.0, -133.3                # memoryless IIP3 near 0 dBm
R_FILTER, C_TANK = 1e3, 0.9e-12      # C_TANK with the fixture's 100 fF load on outp


def tank_gain(freq, l_h):
    w = 2 * math.pi * freq
    tank = 1 / (1 / (1j * w * l_h) + 1j * w * (C_TANK + 100e-15))
    return abs(tank / (R_FILTER + tank))


def polynomial_cell(l_h):
    # 25 ohm a side matches the balun; the negative capacitors cancel the pads, so v(inp,inn)
    # is half the EMF. The tank after the cubic weighs the two IM3 products differently.
    x = "v(inp,inn)"
    return ["Rp inp vdd 25", "Rn inn vdd 25", "Cxp inp vss -300f", "Cxn inn vss -300f",
            f"Bnl y vss V = {A1} * {x} + {A3} * {x} * {x} * {x}",
            f"Rf y outp {R_FILTER}", f"Lt outp vss {l_h}", f"Ct outp vss {C_TANK}",
            "Bn outn vss V = -v(outp)"]


def hand_intercepts(emf, l_h):
    amplitude = emf / 2
    fund = abs(A1 * amplitude + 9 / 4 * A3 * amplitude ** 3)
    product = 3 / 4 * abs(A3) * amplitude ** 3
    return {
        696: available(emf) + 10 * math.log10(tank_gain(708e6, l_h) * fund
                                              / (tank_gain(696e6, l_h) * product)),
        732: available(emf) + 10 * math.log10(tank_gain(720e6, l_h) * fund
                                              / (tank_gain(732e6, l_h) * product)),
    }


@pytest.mark.parametrize("f_tank_hz, worse", [(800e6, 732), (620e6, 696)],
                         ids=["tank above the tones", "tank below the tones"])
def test_polynomial_cell_intercept(tmp_path, f_tank_hz, worse):
    l_h = 1 / ((2 * math.pi * f_tank_hz) ** 2 * (C_TANK + 100e-15))
    out, _ = run(tmp_path, bench("iip3.sp", *polynomial_cell(l_h)), timeout=300)
    assert out.returncode == 0, out.stdout + out.stderr
    f = iip3.measure(tmp_path)

    # the deck's levels, -35 and -30 dBm a tone
    low, high = hand_intercepts(EMF_35_DBM, l_h), hand_intercepts(EMF_30_DBM, l_h)
    for name in (696, 732):
        assert f[f"iip3_{name}mhz_l1_dbm"] == pytest.approx(low[name], abs=0.02)
        assert f[f"iip3_{name}mhz_l2_dbm"] == pytest.approx(high[name], abs=0.02)
    assert f["iip3_dbm"] == pytest.approx(min(high.values()), abs=0.02)
    assert min(high, key=high.get) == worse
    assert f["iip3_dbm"] == pytest.approx(f[f"iip3_{worse}mhz_l2_dbm"], abs=1e-9)
    # the cubic's IM3 holds no higher term, so the slope is 3 and the spread is compression
    assert f["im3_slope"] == pytest.approx(3.0, abs=0.005)
    assert f["iip3_delta_db"] == pytest.approx(abs(min(low.values()) - min(high.values())),
                                               abs=0.01)
    assert f["im3_floor_margin_db"] > iip3.MIN_MARGIN_DB


def test_deck_without_the_cell_fails(tmp_path):
    out, f = run(tmp_path, (BENCHES / "iip3.sp").read_text())
    assert out.returncode != 0
    assert not (tmp_path / iip3.FILES[0]).exists()
