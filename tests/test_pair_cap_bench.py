import shutil
import subprocess
from pathlib import Path

import pytest

import extracted_driver

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "benches" / "prims" / "pair_cap.py"
CASES = ROOT / "tests" / "cases"
LNA = "pair_p_w7p5_l0p13_f4_u4_sep"
NMOS = "pair_n_w2_l0p13_f2_u4_sh"
PAIRS = {"lna": ("d", "g", "s"), "n": ("d", "g")}

BALANCED = dict(lna_da=47.0, lna_db=47.0, lna_ga=11.5, lna_gb=11.5, lna_sa=53.0, lna_sb=53.0,
                n_da=3.8, n_db=3.8, n_ga=2.8, n_gb=2.8)


def run(tmp_path, netlist, path=None):
    return extracted_driver.run(DRIVER, tmp_path, netlist, path)


def standin(tmp_path, caps):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "pair_cap_standin.spice").read_text().format(**caps))
    return netlist


def balance(caps, pair, port):
    a, b = caps[f"{pair}_{port}a"], caps[f"{pair}_{port}b"]
    return 100 * abs(a - b) / ((a + b) / 2)


def check_figures(figures, caps):
    for name, cap in caps.items():
        assert figures[f"cap_{name}_ff"] == pytest.approx(cap, rel=1e-4), name
    worst = 0
    for pair, ports in PAIRS.items():
        for port in ports:
            expected = balance(caps, pair, port)
            assert figures[f"balance_{pair}_{port}_pct"] == pytest.approx(expected, abs=1e-4)
            worst = max(worst, expected)
    assert figures["cap_balance_pct"] == pytest.approx(worst, abs=1e-4)


# KNOWN CAPACITANCES
def test_port_figures_equal_the_hand_values(tmp_path):
    caps = dict(lna_da=47.15, lna_db=47.16, lna_ga=11.62, lna_gb=11.42, lna_sa=54.57,
                lna_sb=52.81, n_da=3.74, n_db=3.84, n_ga=2.90, n_gb=2.76)
    out, figures = run(tmp_path, standin(tmp_path, caps))
    assert out.returncode == 0, out.stdout + out.stderr
    check_figures(figures, caps)


def test_coupling_counts_on_both_ports(tmp_path):
    out, figures = run(tmp_path, CASES / "pair_cap_coupled.spice")
    assert out.returncode == 0, out.stdout + out.stderr
    caps = dict(lna_da=41, lna_db=41, lna_ga=11, lna_gb=11, lna_sa=52, lna_sb=50,
                n_da=3.3, n_db=3.3, n_ga=3.1, n_gb=3.0)
    check_figures(figures, caps)
    assert figures["cap_balance_pct"] == pytest.approx(100 * 2 / 51, abs=1e-4)


# THE 1 % LIMIT
@pytest.mark.parametrize("a,b,expected", [(50.2525, 49.7475, 1.01), (49.7475, 50.2525, 1.01),
                                          (50.2475, 49.7525, 0.99), (49.7525, 50.2475, 0.99)])
def test_just_past_and_just_inside_the_limit(tmp_path, a, b, expected):
    caps = {**BALANCED, "lna_sa": a, "lna_sb": b}
    out, figures = run(tmp_path, standin(tmp_path, caps))
    assert out.returncode == 0, out.stdout + out.stderr
    assert figures["cap_balance_pct"] == pytest.approx(expected, abs=1e-4)
    assert (figures["cap_balance_pct"] > 1) == (expected > 1)


# WORST PORT PAIR
@pytest.mark.parametrize("skew,worst", [
    (dict(lna_ga=11.4, lna_sa=53.3, n_db=3.82), "balance_lna_g_pct"),     # lna, B larger
    (dict(lna_sa=54.6, lna_db=47.5, n_gb=2.82), "balance_lna_s_pct"),     # lna, A larger
    (dict(lna_db=47.2, lna_sb=53.4, n_da=3.9), "balance_n_d_pct"),        # nmos, A larger
    (dict(lna_gb=11.6, lna_da=47.3, n_gb=2.9), "balance_n_g_pct"),        # nmos, B larger
    (dict(lna_da=46.0, lna_gb=11.55, n_ga=2.81), "balance_lna_d_pct"),    # lna, B larger
])
def test_worst_port_pair_is_the_row_figure(tmp_path, skew, worst):
    caps = {**BALANCED, **skew}
    out, figures = run(tmp_path, standin(tmp_path, caps))
    assert out.returncode == 0, out.stdout + out.stderr
    check_figures(figures, caps)
    assert figures["cap_balance_pct"] == figures[worst]
    others = [v for k, v in figures.items() if k.startswith("balance_") and k.count("_") == 3
              and k != worst]
    assert all(v < figures[worst] for v in others)
    for pair in PAIRS:
        own = [figures[f"balance_{pair}_{port}_pct"] for port in PAIRS[pair]]
        assert figures[f"balance_{pair}_pct"] == max(own)


# REFUSALS
def refused(out):
    assert out.returncode != 0, out.stdout
    assert "cap_balance_pct" not in out.stdout
    assert "no figure" in out.stderr


def test_missing_netlist(tmp_path):
    out, _ = run(tmp_path, tmp_path / "absent.spice")
    refused(out)
    assert "missing" in out.stderr


@pytest.mark.parametrize("case,says", [
    ("pair_cap_garbled.spice", "element not understood"),
    ("pair_cap_no_port.spice", "port gb missing"),
    ("pair_cap_unwired.spice", "port gb has no wiring"),
])
def test_bad_netlist(tmp_path, case, says):
    out, _ = run(tmp_path, CASES / case)
    refused(out)
    assert says in out.stderr


@pytest.mark.parametrize("line", [
    "Lw0 da__label1xt0 da 1n",
    "Bw0 da 0 I = 0",
    "X9 da ga sa b sg13_hv_pmos w=7.5u l=0.45u",
    "X9 da ga sa sg13_lv_pmos w=7.5u l=0.13u",
    "Cw99 da__label1xt0 untied_substrate -1f",
    "+ 1f",
    ".include other.spice",
])
def test_foreign_line(tmp_path, line):
    text = (CASES / "pair_cap_coupled.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace(f".subckt {LNA} da db ga gb sa sb b\n",
                                    f".subckt {LNA} da db ga gb sa sb b\n{line}\n", 1))
    out, _ = run(tmp_path, netlist)
    refused(out)
    assert "not understood" in out.stderr


@pytest.mark.parametrize("stub,says", [
    ("ngspice_exits_1.sh", "ngspice exited with 1"),
    ("ngspice_nan.sh", "is not a number"),
    ("ngspice_short.sh", "printed 0 times"),
    (None, "ngspice not found"),
])
def test_ngspice_failure(tmp_path, stub, says):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    if stub:
        shutil.copy(CASES / stub, bin_dir / "ngspice")
        (bin_dir / "ngspice").chmod(0o755)
    path = f"{bin_dir}:/usr/bin:/bin" if stub else str(bin_dir)
    out, _ = run(tmp_path, CASES / "pair_cap_coupled.spice", path=path)
    refused(out)
    assert says in out.stderr


# EXTRACTED NETLISTS
def net_sums(netlist):
    sums = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("C"):
            continue
        ends = {node.split("__")[0] for node in words[1:3]}
        if len(ends) == 2:
            for net in ends:
                sums[net] = sums.get(net, 0.0) + float(words[3]) * 1e15
    return sums


def test_extracted_port_equals_the_sum_of_its_capacitors(tmp_path):
    # The extraction reads build/gds (make views). If it fails, the test fails with it.
    done = subprocess.run(["signoff", "extract", "signoff/prims.toml", LNA, NMOS], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in (LNA, NMOS)]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in extracted))

    out, figures = run(tmp_path, netlist)
    assert out.returncode == 0, out.stdout + out.stderr
    lna, nmos = net_sums(extracted[0]), net_sums(extracted[1])
    assert figures["cap_lna_sa_ff"] == pytest.approx(lna["sa"], rel=5e-3)
    for port in ("da", "db", "ga", "gb", "sb"):
        assert figures[f"cap_lna_{port}_ff"] == pytest.approx(lna[port], rel=5e-3), port
    for port in ("da", "db", "ga", "gb"):
        assert figures[f"cap_n_{port}_ff"] == pytest.approx(nmos[port], rel=5e-3), port
