from math import log10, pi

import pytest

from lna_standin import BENCHES, run

SWEEP = [170e6 + 1e6 * k for k in range(1531)]
POINTS = {"nf_170mhz_db": 0, "nf_708mhz_db": 538, "nf_1700mhz_db": 1530}
R_HALF = 25.0            # each half of the balun sees half of the 50 ohm source
T0 = 290.0
FIGURES = ("nf_max_db", "nf_170mhz_db", "nf_708mhz_db", "nf_1700mhz_db")


def bench(lines, temp_c=None):
    cell = "\n.subckt lna vdd vss inp inn outp outn\n" + "".join(f"{line}\n" for line in lines)
    cell += ".ends\n"
    if temp_c is not None:
        cell += f".temp {temp_c}\n"
    return (BENCHES / "noise.sp").read_text().replace("\n.control", cell + ".control", 1)


# PASSIVE LADDER ON EACH SIDE
# shunt element from INx to VDD, series element from INx to OUTx, shunt element from OUTx to
# VDD; negative capacitors take out the fixture's pads and loads
def ladder(shunt_in, series, shunt_out):
    lines = []
    for side in "pn":
        lines += [f"{shunt_in[0]}a{side} in{side} vdd {shunt_in[1]}",
                  f"{series[0]}b{side} in{side} out{side} {series[1]}",
                  f"{shunt_out[0]}c{side} out{side} vdd {shunt_out[1]}",
                  f"Cxpad{side} in{side} vss -300f",
                  f"Cxload{side} out{side} vss -100f"]
    return lines


def impedance(element, freq):
    kind, value = element
    return value if kind == "R" else 1 / (2j * pi * freq * value)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def available_gain(shunt_in, series, shunt_out, freq):
    """One half of the differential circuit, fed from R_HALF, its output open."""
    za, zb, zc = (impedance(e, freq) for e in (shunt_in, series, shunt_out))
    z_source = parallel(R_HALF, za)
    v_open = za / (R_HALF + za) * zc / (z_source + zb + zc)
    z_out = parallel(zc, z_source + zb)
    return abs(v_open) ** 2 * R_HALF / z_out.real


def passive_nf_db(gain, temp_c):
    """A passive network at T from a source at T0: F = 1 + (T / T0) (1 / G_a - 1)."""
    return 10 * log10(1 + (temp_c + 273.15) / T0 * (1 / gain - 1))


ATTENUATOR = (("R", 100.0), ("R", 50.0), ("R", 200.0))


# NOISE FIGURE EQUALS LOSS AT 290 K
def test_attenuator_at_290_k_reads_its_loss(tmp_path):
    out, f = run(tmp_path, bench(ladder(*ATTENUATOR), temp_c=16.85))
    assert out.returncode == 0, out.stdout + out.stderr
    loss_db = -10 * log10(available_gain(*ATTENUATOR, 700e6))
    for name in FIGURES:
        assert f[name] == pytest.approx(loss_db, abs=1e-3), name


def test_attenuator_at_27_c_keeps_the_290_k_reference(tmp_path):
    # At 27 C the attenuator's own noise rises by T / 290 K, and the source's reference does not.
    out, f = run(tmp_path, bench(ladder(*ATTENUATOR)))
    assert out.returncode == 0, out.stdout + out.stderr
    gain = available_gain(*ATTENUATOR, 700e6)
    expected = passive_nf_db(gain, 27.0)
    assert expected - (-10 * log10(gain)) > 0.05
    for name in FIGURES:
        assert f[name] == pytest.approx(expected, abs=1e-3), name


# WORST POINT AT EITHER BAND EDGE
@pytest.mark.parametrize("network, worst", [
    ((("R", 100.0), ("C", 4e-12), ("R", 100.0)), 0),
    ((("C", 2e-12), ("R", 50.0), ("R", 100.0)), 1530),
], ids=["series capacitor, worst at 170 MHz", "input capacitor, worst at 1700 MHz"])
def test_highest_noise_figure_is_found_at_either_edge(tmp_path, network, worst):
    out, f = run(tmp_path, bench(ladder(*network)))
    assert out.returncode == 0, out.stdout + out.stderr
    nf = [passive_nf_db(available_gain(*network, freq), 27.0) for freq in SWEEP]
    assert nf.index(max(nf)) == worst
    assert max(nf) - min(nf) > 0.5
    assert f["nf_max_db"] == pytest.approx(max(nf), abs=1e-3)
    for name, point in POINTS.items():
        assert f[name] == pytest.approx(nf[point], abs=1e-3), name


# NO FIGURE
def test_outputs_carrying_only_their_own_noise_get_no_figure(tmp_path):
    # Terminated inputs and resistors on the outputs: noise out, no signal
    cell = ["Rp inp vdd 50", "Rn inn vdd 50", "Rop outp vss 1k", "Ron outn vss 1k"]
    out, f = run(tmp_path, bench(cell))
    assert not set(FIGURES) & set(f)
    assert "noise bench: the noise figure is not finite" in out.stdout


def test_empty_cell_gets_no_figure(tmp_path):
    out, f = run(tmp_path, bench([]))
    assert not set(FIGURES) & set(f)
    assert "noise bench: the noise figure is not finite" in out.stdout


def test_bench_without_the_cell_fails(tmp_path):
    out, f = run(tmp_path, (BENCHES / "noise.sp").read_text())
    assert out.returncode != 0
    assert not f
