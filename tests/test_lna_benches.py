import cmath
from math import exp, log, log10, pi

import pytest

from lna_standin import BENCHES, bench, both_sides, run

SWEEP = [170e6 + 10e6 * k for k in range(154)]
PAD = 300e-15
LOAD = 100e-15
VDD = 1.2


def capacitor(farads, freq):
    return 1 / (2j * pi * freq * farads)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def impedance(element, freq):
    kind, value = element
    return value if kind == "R" else capacitor(value, freq)


# AC: SERIES ELEMENT FROM INx TO OUTx, SHUNT ELEMENT FROM OUTx TO VDD
def two_port(series, shunt):
    return both_sides(f"{series[0]}s{{0}} in{{0}} out{{0}} {series[1]}",
                      f"{shunt[0]}h{{0}} out{{0}} vdd {shunt[1]}")


def gain_db(series, shunt, freq):
    load = parallel(impedance(shunt, freq), capacitor(LOAD, freq))
    return 20 * log10(abs(load / (impedance(series, freq) + load)))


@pytest.mark.parametrize("series,shunt,lowest", [
    (("R", 1e3), ("R", 1e3), 153),
    (("C", 0.2e-12), ("R", 1e3), 0),
    (("R", 1e3), ("C", 1e-12), 153),
], ids=["divider", "high-pass", "low-pass"])
def test_gain_figures_follow_the_stand_in(tmp_path, series, shunt, lowest):
    out, f = run(tmp_path, bench("ac.sp", *two_port(series, shunt)))
    assert out.returncode == 0, out.stdout + out.stderr
    gain = [gain_db(series, shunt, freq) for freq in SWEEP]
    assert gain.index(min(gain)) == lowest
    assert f["gain_min_db"] == pytest.approx(min(gain), abs=1e-4)
    assert f["gain_max_db"] == pytest.approx(max(gain), abs=1e-4)
    assert f["gain_700mhz_db"] == pytest.approx(gain[53], abs=1e-4)


def test_one_dead_side_reads_6_db_low(tmp_path):
    # A dead outp still leaves a finite differential gain, so the bench gives a figure.
    series, shunt = ("R", 1e3), ("R", 1e3)
    cell = [line for line in two_port(series, shunt) if "outn" in line]
    out, f = run(tmp_path, bench("ac.sp", *cell))
    assert out.returncode == 0, out.stdout + out.stderr
    gain = [gain_db(series, shunt, freq) - 20 * log10(2) for freq in SWEEP]
    assert f["gain_min_db"] == pytest.approx(min(gain), abs=1e-4)


# AC BALANCE: THE SAME DIVIDER A SIDE, ONE SIDE'S SHUNT CHANGED
def side_gain(series, shunt, freq):
    load = parallel(impedance(shunt, freq), capacitor(LOAD, freq))
    return load / (impedance(series, freq) + load)


@pytest.mark.parametrize("side_p, side_n", [
    (("R", 1e3), ("R", 1.2e3)),
    (("R", 1.2e3), ("R", 1e3)),
    (("R", 1e3), ("C", 0.5e-12)),
], ids=["outn-larger", "outp-larger", "capacitive-outn"])
def test_balance_figures_follow_the_stand_in(tmp_path, side_p, side_n):
    series = ("R", 1e3)
    cell = [f"Rsp inp outp {series[1]}", f"Rsn inn outn {series[1]}",
            f"{side_p[0]}hp outp vdd {side_p[1]}", f"{side_n[0]}hn outn vdd {side_n[1]}"]
    out, f = run(tmp_path, bench("ac.sp", *cell))
    assert out.returncode == 0, out.stdout + out.stderr
    # the balun drives inn with -v(rfin) / 2, so v(outp) / -v(outn) is the gains' ratio
    ratios = [side_gain(series, side_p, freq) / side_gain(series, side_n, freq)
              for freq in SWEEP]
    amp = max(abs(20 * log10(abs(r))) for r in ratios)
    phase = max(abs(cmath.phase(r)) for r in ratios) * 180 / pi
    assert f["balance_amp_db"] == pytest.approx(amp, abs=1e-4)
    assert f["balance_phase_deg"] == pytest.approx(phase, abs=1e-4)


def test_equal_sides_read_balanced(tmp_path):
    out, f = run(tmp_path, bench("ac.sp", *two_port(("R", 1e3), ("R", 1e3))))
    assert f["balance_amp_db"] == pytest.approx(0, abs=1e-9)
    assert f["balance_phase_deg"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("lines", [
    [],
    ["Bout outp vss V = sqrt(v(inp, inn))", "Rout outn vss 100"],
], ids=["dead outputs", "unbounded gain"])
def test_gain_that_is_not_finite_gets_no_figure(tmp_path, lines):
    out, f = run(tmp_path, bench("ac.sp", *lines))
    assert "gain_min_db" not in f and "gain_700mhz_db" not in f
    assert "ac bench: the gain is not finite" in out.stdout


# SP: TERMINATION FROM INx TO VDD
TERMINATIONS = {
    "25 ohm": (["Rt{0} in{0} vdd 25"], lambda freq: 25, 153),
    "50 ohm": (["Rt{0} in{0} vdd 50"], lambda freq: 50, 153),
    "25 ohm across 1 pF": (["Rt{0} in{0} vdd 25", "Ct{0} in{0} vdd 1p"],
                           lambda freq: parallel(25, capacitor(1e-12, freq)), 153),
    "25 ohm and 10 pF in series": (["Rt{0} in{0} mid{0} 25", "Ct{0} mid{0} vdd 10p"],
                                   lambda freq: 25 + capacitor(10e-12, freq), 0),
}


def s11_db(termination, freq):
    zin = 2 * parallel(termination(freq), capacitor(PAD, freq))
    return 20 * log10(abs((zin - 50) / (zin + 50)))


@pytest.mark.parametrize("name", TERMINATIONS)
def test_s11_figures_follow_the_termination(tmp_path, name):
    lines, termination, worst = TERMINATIONS[name]
    out, f = run(tmp_path, bench("sp.sp", *both_sides(*lines)))
    assert out.returncode == 0, out.stdout + out.stderr
    s11 = [s11_db(termination, freq) for freq in SWEEP]
    assert s11.index(max(s11)) == worst
    assert f["s11_max_db"] == pytest.approx(max(s11), abs=1e-4)
    assert f["s11_700mhz_db"] == pytest.approx(s11[53], abs=1e-4)
    assert f["s11_1700mhz_db"] == pytest.approx(s11[153], abs=1e-4)


def test_s11_that_is_not_finite_gets_no_figure(tmp_path):
    # Negative capacitors cancel the pads, so rfin draws no current and Z_in is a division by 0.
    out, f = run(tmp_path, bench("sp.sp", *both_sides("Cx{0} in{0} vss -300f")))
    assert "s11_max_db" not in f and "s11_700mhz_db" not in f
    assert "sp bench: S11 is not finite" in out.stdout


# OP: CURRENT SINKS AND DIVIDERS
SINKS = {"inp": 3.0e-3, "inn": 2.9e-3}
BIAS = 0.4e-3
DIVIDERS = {"outp": (1e3, 2e3), "outn": (2e3, 1e3), "vbp": (1e3, 3e3), "vbn": (3e3, 1e3)}
SUPPLY_CELL = [f"I{node} {node} vss {amps}" for node, amps in SINKS.items()]
SUPPLY_CELL += [f"Ibias vdd vss {BIAS}"]
for node, (top, bottom) in DIVIDERS.items():
    SUPPLY_CELL += [f"R{node}_top vdd {node} {top}", f"R{node}_bottom {node} vss {bottom}"]


def op_without_devices():
    # The stand-in has no kit devices, so the copy loses the probes and the figures they give.
    text = bench("op.sp", *SUPPLY_CELL)
    head, _, probes = text.partition("* PROBE DEVICES")
    text = head + probes[probes.index("\n.subckt lna"):]
    head, _, figures = text.partition("* PROBE FIGURES")
    return head + figures[figures.index(".endc"):]


def test_supply_and_bias_figures(tmp_path):
    out, f = run(tmp_path, op_without_devices())
    assert out.returncode == 0, out.stdout + out.stderr
    bias = BIAS + sum(VDD / (top + bottom) for top, bottom in DIVIDERS.values())
    assert f["i1_ma"] == pytest.approx(SINKS["inp"] * 1e3, rel=1e-5)
    assert f["i2_ma"] == pytest.approx(SINKS["inn"] * 1e3, rel=1e-5)
    assert f["bias_ma"] == pytest.approx(bias * 1e3, rel=1e-5)
    assert f["idd_ma"] == pytest.approx((sum(SINKS.values()) + bias) * 1e3, rel=1e-5)
    for node, (top, bottom) in DIVIDERS.items():
        assert f[f"{node}_v"] == pytest.approx(VDD * bottom / (top + bottom), rel=1e-5), node


@pytest.mark.parametrize("swap", [False, True], ids=["outp-high", "outn-high"])
def test_offset_is_the_size_of_the_difference(tmp_path, swap):
    text = op_without_devices()
    if swap:
        text = text.replace("outp_top vdd outp 1000.0", "outp_top vdd outp 2000.0")
        text = text.replace("outp_bottom outp vss 2000.0", "outp_bottom outp vss 1000.0")
        text = text.replace("outn_top vdd outn 2000.0", "outn_top vdd outn 1000.0")
        text = text.replace("outn_bottom outn vss 1000.0", "outn_bottom outn vss 2000.0")
    out, f = run(tmp_path, text)
    assert out.returncode == 0, out.stdout + out.stderr
    assert (f["outp_v"] < f["outn_v"]) == swap
    assert f["offset_mv"] == pytest.approx(VDD * (2 / 3 - 1 / 3) * 1e3, rel=1e-5)


def test_probe_figures_need_the_kit_devices(tmp_path):
    # Without the kit the probes cannot be built, so the run gives no figure at all.
    out, f = run(tmp_path, bench("op.sp", *SUPPLY_CELL))
    assert not {"i3_ma", "i4_ma", "m1_margin_v", "m4_margin_v"} & set(f)
    assert not f


# START-UP: A STAND-IN LOOP WITH THE BENCH'S HELD NODES
# The bench holds xdut.xbias.nl at the supply until the ramp ends. M1's current follows
# vdd - v(nl), and nl then falls to vss with the time constant of Rdown and Chold.
RAMPS = ("startup", "startup_slow")
STARTUP_FIGURES = {f"{ramp}_{figure}" for ramp in RAMPS for figure in ("time_us", "error_pct")}


def loop_cell(r_down, c_hold, *extra):
    return [".subckt loop vdd vss gate", f"Rdown nl vss {r_down}", f"Chold nl vdd {c_hold}",
            "Rnr nr vss 100k", "Egate gate vss nl vss 1", ".ends loop",
            "Xbias vdd vss gate loop", "Bm1 inp vss I = 1m * v(vdd, gate)",
            "Bm2 inn vss I = 1m * v(vdd, gate)", "Rop outp vss 1k", "Ron outn vss 1k", *extra]


@pytest.mark.parametrize("c_hold", [2e-12, 5e-12], ids=["0.2 us", "0.5 us"])
def test_startup_figures_follow_the_loop(tmp_path, c_hold):
    # The switch lets go 0.5 ns after the ramp's end.
    tau = 100e3 * c_hold
    out, f = run(tmp_path, bench("startup.sp", *loop_cell("100k", c_hold)))
    assert out.returncode == 0, out.stdout + out.stderr
    assert f["i1_op_ma"] == pytest.approx(VDD, rel=1e-5)
    for ramp in RAMPS:
        assert f[f"{ramp}_time_us"] == pytest.approx(tau * log(10) * 1e6 + 0.5e-3, abs=2e-3)
        assert f[f"{ramp}_error_pct"] == pytest.approx(100 * exp(-3e-6 / tau), rel=0.02,
                                                       abs=1e-4)


def test_a_loop_that_stays_off_gets_no_time_figure(tmp_path):
    # Rdown of 1 Gohm gives 0.2 s: the loop is still off 3 us after each ramp.
    out, f = run(tmp_path, bench("startup.sp", *loop_cell("1g", 200e-12)))
    assert out.returncode == 0, out.stdout + out.stderr
    assert not {"startup_time_us", "startup_slow_time_us"} & set(f)
    assert f["startup_error_pct"] > 99 and f["startup_slow_error_pct"] > 99
    assert out.stdout.count("stays under 90 %") == 2


@pytest.mark.parametrize("r_leak,held", [("110.1k", True), ("89.9k", False)],
                         ids=["0.9 % held", "1.1 % held"])
def test_m1_held_under_one_percent(tmp_path, r_leak, held):
    # Rleak carries vdd / Rleak past the hold, against 1.2 mA + vdd / Rleak at the operating point.
    # The pad's charging current adds 0.03 % at the fast ramp's end.
    cell = loop_cell("100k", 2e-12, f"Rleak inp vss {r_leak}")
    out, f = run(tmp_path, bench("startup.sp", *cell))
    assert out.returncode == 0, out.stdout + out.stderr
    if held:
        assert STARTUP_FIGURES <= set(f)
    else:
        assert not STARTUP_FIGURES & set(f)
        assert out.stdout.count("is not held off") == 2


def test_a_cell_without_the_held_nodes_gets_no_figure(tmp_path):
    # The switches make dangling nodes of their own, and M1 follows the ramp.
    cell = ["Rp inp vss 400", "Rn inn vss 400", "Rop outp vss 1k", "Ron outn vss 1k"]
    out, f = run(tmp_path, bench("startup.sp", *cell))
    assert f["i1_op_ma"] == pytest.approx(VDD / 400 * 1e3, rel=1e-5)
    assert not STARTUP_FIGURES & set(f)
    assert out.stdout.count("is not held off") == 2


@pytest.mark.parametrize("cell", [
    ["Rp inp vdd 400", "Rn inn vdd 400", "Rop outp vss 1k", "Ron outn vss 1k"],
    ["Rop outp vss 1k", "Ron outn vss 1k"],
])
def test_startup_without_current_at_the_operating_point_gets_no_figure(tmp_path, cell):
    # inp to vdd draws nothing at the operating point, so there is no current to reach
    out, f = run(tmp_path, bench("startup.sp", *cell))
    assert not (STARTUP_FIGURES | {"i1_op_ma"}) & set(f)
    assert "gets no figure" in out.stdout


# NO CELL
@pytest.mark.parametrize("deck", ["op.sp", "ac.sp", "sp.sp", "startup.sp"])
def test_bench_without_the_cell_fails(tmp_path, deck):
    out, f = run(tmp_path, (BENCHES / deck).read_text())
    assert out.returncode != 0
    assert not f
