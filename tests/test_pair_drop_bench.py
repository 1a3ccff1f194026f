import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import extracted_driver

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "benches" / "prims" / "pair_drop.py"
CASES = ROOT / "tests" / "cases"
LNA = "pair_p_w7p5_l0p13_f4_u4_sep"
NMOS = "pair_n_w5p5_l0p13_f4_u4_sh"
DEFAULT = dict(r1=0.2, r2=0.3, r3=0.1, r4=0.15, r5=0.3)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def run(tmp_path, netlist, path=None, run_dir="run"):
    return extracted_driver.run(DRIVER, tmp_path, netlist, path, run_dir)


def standin_text(**values):
    # every value in milliohms, so that the suffix is read as well
    ohms = {**DEFAULT, **values}
    text = (CASES / "pair_drop_standin.spice").read_text()
    return text.format(**{name: f"{1000 * r:.12g}m" for name, r in ohms.items()})


def standin(tmp_path, **values):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(standin_text(**values))
    return netlist


def hand(r1, r2, r3, r4, r5):
    # With 1 A in all, a drop in volts reads as ohms. sa has three fingers at 1/3 A each, the
    # shared strip carries two of them. The sb ladder carries 3/3, 2/3 and 1/3 A down its rungs.
    sa = [r1 / 3, r2 * 2 / 3, r2 * 2 / 3]
    sb = [r3, r3 + r4 * 2 / 3, r3 + r4 * 2 / 3 + r5 / 3]
    return {"sa": (sum(sa) / 3, max(sa)), "sb": (sum(sb) / 3, max(sb))}


# KNOWN NETWORKS
def test_standin_figures_equal_the_hand_values(tmp_path):
    out, figures = run(tmp_path, standin(tmp_path))
    assert out.returncode == 0, out.stdout + out.stderr

    # sa: 0.2 / 3 at the single strip, 0.3 * 2/3 = 0.2 twice at the shared one
    # sb: 0.1, then 0.1 + 0.15 * 2/3 = 0.2, then 0.2 + 0.3 / 3 = 0.3
    # s: each strip sinks 0.5 A, so 20 v0 - 10 v1 = -0.5 and -10 v0 + 15 v1 = -0.5, which
    # give v0 = -0.0625 and v1 = -0.075, each counted for two fingers
    expected = dict(src_sa_ohm=(0.2 / 3 + 0.2 + 0.2) / 3, src_sa_worst_ohm=0.2,
                    src_sb_ohm=(0.1 + 0.2 + 0.3) / 3, src_sb_worst_ohm=0.3,
                    src_n_ohm=(2 * 0.0625 + 2 * 0.075) / 4, src_n_worst_ohm=0.075,
                    src_p_ohm=0.2, src_p_worst_ohm=0.3)
    for name, ohms in expected.items():
        assert figures[name] == pytest.approx(ohms, rel=1e-6), name
    assert (figures["fingers_sa"], figures["fingers_sb"], figures["fingers_s"]) == (3, 3, 4)
    assert figures["src_sa_worst_ohm"] > figures["src_sa_ohm"] * 1.2


def test_figures_are_printed_in_order(tmp_path):
    out, _ = run(tmp_path, standin(tmp_path))
    names = re.findall(r"^(\w+) = ", out.stdout, re.M)
    assert names == ["fingers_sa", "fingers_sb", "fingers_s",
                     "src_sa_ohm", "src_sa_worst_ohm", "src_sb_ohm", "src_sb_worst_ohm",
                     "src_n_ohm", "src_n_worst_ohm", "src_p_ohm", "src_p_worst_ohm"]


# WORST SIDE
@pytest.mark.parametrize("values,larger,worse", [
    (dict(r1=0.9, r2=0.6), "sa", "sa"),                          # 0.367 / 0.4 against 0.2 / 0.3
    (dict(r1=0.05, r2=0.1), "sb", "sb"),                         # 0.05 / 0.067 against 0.2 / 0.3
    (dict(r1=0.9, r2=0.6, r3=0.05, r4=0.1, r5=2.0), "sa", "sb"), # 0.367 / 0.4 against 0.317 / 0.783
    (dict(r1=1.5, r2=0.05), "sb", "sa"),                         # 0.189 / 0.5 against 0.2 / 0.3
])
def test_larger_side_is_the_row_figure(tmp_path, values, larger, worse):
    out, figures = run(tmp_path, standin(tmp_path, **values))
    assert out.returncode == 0, out.stdout + out.stderr
    expected = hand(**{**DEFAULT, **values})
    for side, (mean, worst) in expected.items():
        assert figures[f"src_{side}_ohm"] == pytest.approx(mean, rel=1e-6), side
        assert figures[f"src_{side}_worst_ohm"] == pytest.approx(worst, rel=1e-6), side
        assert worst > mean

    other = {"sa": "sb", "sb": "sa"}
    assert figures["src_p_ohm"] == figures[f"src_{larger}_ohm"]
    assert figures[f"src_{larger}_ohm"] > figures[f"src_{other[larger]}_ohm"]
    assert figures["src_p_worst_ohm"] == figures[f"src_{worse}_worst_ohm"]
    assert figures[f"src_{worse}_worst_ohm"] > figures[f"src_{other[worse]}_worst_ohm"]


# REFUSALS
def refused(out):
    assert out.returncode != 0, out.stdout
    assert not re.search(r"^\w+ = ", out.stdout, re.M), out.stdout
    assert len(out.stderr.strip().splitlines()) == 1, out.stderr
    assert out.stderr.strip().endswith(", so no figure")


def test_missing_netlist(tmp_path):
    out, _ = run(tmp_path, tmp_path / "absent.spice")
    refused(out)
    assert "missing" in out.stderr


def test_unreadable_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_bytes(b"\xff\xfe\x00garbage\n")
    out, _ = run(tmp_path, netlist)
    refused(out)
    assert "unreadable" in out.stderr


@pytest.mark.parametrize("old,new,says", [
    ("Rw9 sb__label3xt0 sb__label3xt1 {r4}", "Rw9 sb__label3xt0 sb__label3xt1",
     "element not understood"),
    ("Rw9 sb__label3xt0 sb__label3xt1 {r4}", "Rw9 sb__label3xt0 sb__label3xt1 -{r4}",
     "element not understood"),
    ("Rw9 sb__label3xt0 sb__label3xt1 {r4}", "Rw9 sb__label3xt0 sb__label3xt1 {r4}ohm",
     "element not understood"),
    ("Rw9 sb__label3xt0 sb__label3xt1 {r4}", "Lw9 sb__label3xt0 sb__label3xt1 1n",
     "line not understood"),
    ("X5 db__label2xt1 gb__label5xt0 sb__label3xt2 b__label6xt0 sg13_lv_pmos",
     "X5 db__label2xt1 gb__label5xt0 sb__label3xt2 sg13_lv_pmos", "device line not understood"),
    (".ends pair_n_w5p5_l0p13_f4_u4_sh", "", "has no .ends"),
    ("pair_n_w5p5_l0p13_f4_u4_sh", "pair_n_w2_l0p13_f2_u4_sh",
     "subcircuit pair_n_w5p5_l0p13_f4_u4_sh missing"),
    ("ga gb sa sb b\n", "ga gb sa b\n", "port sb missing"),
    ("Rw8 sb sb__label3xt0 {r3}\n", "", "pin sb has no resistor wiring"),
    ("Rw8 sb sb__label3xt0", "Rw8 sb sb__label3xn9", "no device terminal on the sb net"),
    ("X1 da__label1xt0", "X1 sa__label0xt0", "device X1 has source and drain on the sa net"),
    # a finger whose strip lost its wiring would leave the sa count unseen
    ("X2 sa__label0xt1 ga__label4xt0", "X2 sa__label0xt9 ga__label4xt0",
     "device X2 has a source or drain on no port's net"),
    ("Rw11 b b__label6xt0 51.3\n", "Rw11 b b__label6xt0 51.3\nRw15 sa__label0xt1 sb__label3xt2 5\n",
     "pin sa is wired to port sb"),
])
def test_bad_netlist(tmp_path, old, new, says):
    text = (CASES / "pair_drop_standin.spice").read_text()
    assert old in text
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace(old, new).format(
        **{name: f"{1000 * r:.12g}m" for name, r in DEFAULT.items()}))
    out, _ = run(tmp_path, netlist)
    refused(out)
    assert says in out.stderr


@pytest.mark.parametrize("run_dir,says", [
    (None, "SIGNOFF_DIR must be set"),
    ("absent", "run folder"),
])
def test_run_folder(tmp_path, run_dir, says):
    out, _ = run(tmp_path, standin(tmp_path), run_dir=run_dir)
    refused(out)
    assert says in out.stderr


FIGURES_AS_ONES = "sed -n 's/^print \\([a-z_]*\\)$/\\1 = 1.0/p' pair_drop.sp"


@pytest.mark.parametrize("stub,says", [
    (FIGURES_AS_ONES + "\nexit 1", "ngspice exited with 1"),
    (FIGURES_AS_ONES + " | sed 's/^src_p_ohm = .*/src_p_ohm = nan/'", "is not a number"),
    (FIGURES_AS_ONES + " | grep -v '^src_n_worst'", "printed 0 times"),
    (FIGURES_AS_ONES + "\necho 'Error: singular matrix'", "ngspice reported"),
    (None, "ngspice not found"),
])
def test_ngspice_failure(tmp_path, stub, says):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    if stub:
        (bin_dir / "ngspice").write_text("#!/bin/sh\n" + stub + "\n")
        (bin_dir / "ngspice").chmod(0o755)
    path = f"{bin_dir}:/usr/bin:/bin" if stub else str(bin_dir)
    out, _ = run(tmp_path, standin(tmp_path), path=path)
    refused(out)
    assert says in out.stderr


# EXTRACTED NETLISTS
def ohms(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(meg|[tgkmunpf])?", text.lower())
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def nodal_drops(netlist, cell, pin):
    resistors, devices = [], []
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif inside and words[0][0] in "Rr":
            resistors.append((words[1], words[2], ohms(words[3])))
        elif inside and words[0][0] in "Xx":
            devices.append((words[1], words[3]))

    net = {pin}
    grown = True
    while grown:
        grown = False
        for first, second, _ in resistors:
            if (first in net) != (second in net):
                net.update((first, second))
                grown = True

    # nodal solve with the pin at 0 V and 1 A shared among the finger terminals
    index = {node: k for k, node in enumerate(sorted(net - {pin}))}
    conductance = np.zeros((len(index), len(index)))
    for first, second, r in resistors:
        if first not in net:
            continue
        ends = [index.get(first), index.get(second)]
        for this, that in (ends, ends[::-1]):
            if this is not None:
                conductance[this, this] += 1 / r
                if that is not None:
                    conductance[this, that] -= 1 / r
    sinks = [node for terminals in devices for node in terminals if node in net]
    current = np.zeros(len(index))
    for node in sinks:
        if node != pin:
            current[index[node]] -= 1 / len(sinks)
    volts = np.linalg.solve(conductance, current)
    return np.array([0.0 if node == pin else -volts[index[node]] for node in sinks])


def only_cell(text, cell):
    start = text.index(f".subckt {cell} ")
    end = text.index(f".ends {cell}", start)
    return text[start:end] + f".ends {cell}\n"


@pytest.mark.parametrize("cell,pins,fingers", [
    (LNA, {"sa": "sa", "sb": "sb"}, 16),
    (NMOS, {"s": "n"}, 32),
])
def test_extracted_drops_equal_a_nodal_solve(tmp_path, cell, pins, fingers):
    # The extraction reads build/gds, so a failure there fails the test. The nmos pair is
    # skipped only while the catalog does not list it yet.
    done = subprocess.run(["signoff", "extract", "signoff/prims.toml", cell,
                           "--to", str(tmp_path / "extracted")], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    said = done.stdout + done.stderr
    if cell == NMOS and done.returncode != 0 and "not in library.cells" in said:
        pytest.skip(f"{NMOS} is not in the catalog yet")
    assert done.returncode == 0, said
    extracted = tmp_path / "extracted" / f"{cell}.spice"

    # the other pair from the stand-in
    other = NMOS if cell == LNA else LNA
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted.read_text() + "\n" + only_cell(standin_text(), other))

    out, figures = run(tmp_path, netlist)
    assert out.returncode == 0, out.stdout + out.stderr
    for pin, tag in pins.items():
        drops = nodal_drops(extracted, cell, pin)
        assert len(drops) == fingers
        assert figures[f"fingers_{pin}"] == fingers
        assert figures[f"src_{tag}_ohm"] == pytest.approx(drops.mean(), rel=1e-4), pin
        assert figures[f"src_{tag}_worst_ohm"] == pytest.approx(drops.max(), rel=1e-4), pin
