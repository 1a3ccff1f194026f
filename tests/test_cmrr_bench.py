from math import log10, pi

import pytest

from lna_standin import bench, run

SWEEP = [170e6 + 10e6 * k for k in range(154)]


def cmrr_db(gain_p, gain_n):
    return 20 * log10(abs(gain_p + gain_n) / 2 / abs(gain_p - gain_n))


# IDEAL GAINS FROM EACH INPUT TO ITS OUTPUT
@pytest.mark.parametrize("gain_p, gain_n", [(1.0, 0.9), (0.9, 1.0), (3.0, 2.0)],
                         ids=["outp-larger", "outn-larger", "large-mismatch"])
def test_unequal_gains_give_their_rejection(tmp_path, gain_p, gain_n):
    cell = [f"Ep outp 0 inp vdd {gain_p}", f"En outn 0 inn vdd {gain_n}"]
    out, f = run(tmp_path, bench("cmrr.sp", *cell))
    assert out.returncode == 0, out.stdout + out.stderr
    assert f["cmrr_min_db"] == pytest.approx(cmrr_db(gain_p, gain_n), abs=1e-3)
    assert f["a_cm_to_dm_max_db"] == pytest.approx(20 * log10(abs(gain_p - gain_n)), abs=1e-3)


def test_balanced_stand_in_reads_the_floor(tmp_path):
    cell = ["Ep outp 0 inp vdd 2", "En outn 0 inn vdd 2"]
    out, f = run(tmp_path, bench("cmrr.sp", *cell))
    assert out.returncode == 0, out.stdout + out.stderr
    assert f["a_cm_to_dm_max_db"] == pytest.approx(-180, abs=1e-6)
    assert f["cmrr_min_db"] == pytest.approx(180 + 20 * log10(2), abs=1e-3)


# ONE SIDE THROUGH A FIRST-ORDER FILTER, SO THE MISMATCH GROWS AT ONE BAND EDGE
# The filter is 1 kohm and 50 fF, and the fixture's 100 fF load sits on outn as well.
R_FILTER = 1e3
C_FILTER = 50e-15
C_LOAD = 100e-15


def filtered(freq, kind):
    jw = 2j * pi * freq
    lowpass = 1 / (1 + jw * R_FILTER * (C_FILTER + C_LOAD))
    return lowpass * (jw * R_FILTER * C_FILTER if kind == "high" else 1)


@pytest.mark.parametrize("kind, worst", [("low", 153), ("high", 0)],
                         ids=["worst-at-top", "worst-at-bottom"])
def test_lowest_rejection_over_the_band(tmp_path, kind, worst):
    filter_lines = (["Rf fin outn 1k", "Cf outn 0 50f"] if kind == "low"
                    else ["Cf fin outn 50f", "Rf outn 0 1k"])
    cell = ["Ep outp 0 inp vdd 1", "En fin 0 inn vdd 1"] + filter_lines
    out, f = run(tmp_path, bench("cmrr.sp", *cell))
    assert out.returncode == 0, out.stdout + out.stderr
    figures = [20 * log10(abs(1 + filtered(freq, kind)) / 2 / abs(1 - filtered(freq, kind)))
               for freq in SWEEP]
    assert figures.index(min(figures)) == worst
    assert f["cmrr_min_db"] == pytest.approx(min(figures), abs=1e-3)


def test_dead_outputs_get_no_figure(tmp_path):
    cell = ["Rp outp 0 1k", "Rn outn 0 1k"]
    out, f = run(tmp_path, bench("cmrr.sp", *cell))
    assert "cmrr_min_db" not in f
    assert "gets no figure" in out.stdout


def test_the_common_mode_drive_leaves_the_supply_quiet(tmp_path):
    # outp copies the cell's supply pin, outn its input, so only the centre tap may move.
    cell = ["Ep outp 0 vdd 0 1", "En outn 0 inn 0 1"]
    out, f = run(tmp_path, bench("cmrr.sp", *cell))
    assert out.returncode == 0, out.stdout + out.stderr
    # a_dm is 1/2 from inn alone; a_cm_to_dm is 1 from inn alone
    assert f["a_cm_to_dm_max_db"] == pytest.approx(0, abs=1e-6)
    assert f["cmrr_min_db"] == pytest.approx(20 * log10(0.5), abs=1e-3)
