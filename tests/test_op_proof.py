import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sugiweave.analysis import op_proof, spice
from sugiweave.cells.lna import Lna

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HAND = {"i1_ma": 3.4, "i3_ma": 2.5, "outp_v": 0.45, "r5_ohm": 500.0, "r_in_ohm": 37.33,
        "a_x": 0.8904, "a_y": 0.9378, "gain_db": 22.91, "s11_1700mhz_db": -12.0}


def sim_like(**changes):
    s = {"i1_ma": 3.4, "outp_v": 0.45, "r_in_ohm": 37.33, "a_x": 0.8904, "a_y": 0.9378,
         "gain_db": 22.91, "s11_1700mhz_db": -12.0}
    s.update(changes)
    return s


def test_equal_figures_give_zero_differences():
    out = op_proof.compare(HAND, sim_like())
    for name in ("i1_dev_pct", "i3_dev_pct", "r_in_dev_pct", "a_x_dev_pct", "a_y_dev_pct",
                 "outp_dev_mv", "gain_dev_db", "s11_dev_db"):
        assert out[name] == pytest.approx(0, abs=1e-9)


# just past each row's bound, from above and from below
@pytest.mark.parametrize("figure, sim, printed, expected", [
    ("r_in_ohm", 37.33 * 1.051, "r_in_dev_pct", 5.1),
    ("r_in_ohm", 37.33 * 0.949, "r_in_dev_pct", 5.1),
    ("a_x", 0.8904 * 0.949, "a_x_dev_pct", 5.1),
    ("a_y", 0.9378 * 1.051, "a_y_dev_pct", 5.1),
    ("i1_ma", 3.4 * 1.021, "i1_dev_pct", 2.1),
    ("outp_v", 0.4705, "outp_dev_mv", 20.5),
    ("outp_v", 0.4295, "outp_dev_mv", 20.5),
    ("gain_db", 22.91 + 0.51, "gain_dev_db", 0.51),
    ("gain_db", 22.91 - 0.51, "gain_dev_db", 0.51),
    ("s11_1700mhz_db", -12.0 + 0.51, "s11_dev_db", 0.51),
    ("s11_1700mhz_db", -12.0 - 0.51, "s11_dev_db", 0.51),
])
def test_difference_just_past_the_bound(figure, sim, printed, expected):
    out = op_proof.compare({**HAND, "r5_ohm": 0.45 / 0.9e-3}, sim_like(**{figure: sim}))
    assert out[printed] == pytest.approx(expected, rel=1e-6)


def test_m3_current_is_m1_less_the_load():
    # I1 3.4 mA and outp 0.45 V on 450 ohm: R5 takes 1.0 mA, M3 2.4 mA (4 % under 2.5)
    out = op_proof.compare({**HAND, "r5_ohm": 450.0}, sim_like())
    assert out["sim_i3_ma"] == pytest.approx(2.4)
    assert out["i3_dev_pct"] == pytest.approx(4.0)


def test_a_design_without_predictions_fails():
    design = tomllib.loads((CASES / "op_proof_no_prediction.toml").read_text())
    with pytest.raises(op_proof.ProofError, match=r"predicted\.tt"):
        op_proof.hand(design, "tt")


def test_a_corner_without_predictions_fails():
    design = tomllib.loads((ROOT / "design" / "lna.toml").read_text())
    with pytest.raises(op_proof.ProofError, match=r"predicted\.nocorner"):
        op_proof.hand(design, "nocorner")


def run_standin(tmp_path, netlist):
    text = op_proof.deck(str(CASES / "op_proof_header.spice"), str(netlist),
                         op_proof.FIXTURE.read_text())
    return op_proof.simulate(tmp_path, text)


def test_standin_figures_are_the_hand_values(tmp_path):
    s = run_standin(tmp_path, CASES / "op_proof_standin.spice")
    w = 2 * math.pi * op_proof.F_HZ
    z_load = 1 / (1 / 500 + 1j * w * 100e-15)
    assert s["i1_ma"] == pytest.approx(3.4, rel=1e-6)
    assert s["outp_v"] == pytest.approx(0.45, rel=1e-6)
    assert s["r_in_ohm"] == pytest.approx(40.0, rel=1e-6)
    assert s["a_x"] == pytest.approx(0.5, rel=1e-6)
    assert s["a_y"] == pytest.approx(0.7, rel=1e-6)
    assert s["gain_db"] == pytest.approx(20 * math.log10(abs(2 * 0.02 * z_load)), abs=1e-4)
    # the primary sees both sides in series through the 1:1 balun
    w_top = 2 * math.pi * op_proof.F_S11_HZ
    z_primary = 2 / (1 / 40 + 1j * w_top * 300e-15)
    s11 = 20 * math.log10(abs((z_primary - 50) / (z_primary + 50)))
    assert s["s11_1700mhz_db"] == pytest.approx(s11, abs=1e-3)


def test_a_netlist_without_the_lna_fails(tmp_path):
    with pytest.raises(op_proof.ProofError):
        run_standin(tmp_path, CASES / "op_proof_no_lna.spice")


def run_main(tmp_path, **env):
    base = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "sugiweave.analysis.op_proof"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120,
                          env={**base, **env})


def test_main_without_the_signoff_variables_fails(tmp_path):
    out = run_main(tmp_path)
    assert out.returncode == 2 and "is not set" in out.stderr


def test_main_with_a_missing_netlist_fails(tmp_path):
    out = run_main(tmp_path, SIGNOFF_HEADER=str(CASES / "op_proof_header.spice"),
                   SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_DIR=str(tmp_path),
                   SIGNOFF_CORNER="tt")
    assert out.returncode == 1 and "does not exist" in out.stderr
    assert not re.search(r"^\w+ = ", out.stdout, re.M)


def test_main_with_a_design_lacking_predictions_fails(tmp_path):
    out = run_main(tmp_path, SIGNOFF_HEADER=str(CASES / "op_proof_header.spice"),
                   SIGNOFF_NETLIST=str(CASES / "op_proof_standin.spice"),
                   SIGNOFF_DIR=str(tmp_path),
                   OP_PROOF_DESIGN=str(CASES / "op_proof_no_prediction.toml"),
                   SIGNOFF_CORNER="tt")
    assert out.returncode == 1 and "predicted.tt" in out.stderr


def test_m3_current_agrees_with_the_devices_own(tmp_path):
    """Second route to M3's current: the PSP figure of each of M3's units at tt."""
    netlist = ROOT / "build" / "spice" / "lna.spice"
    lna = Lna.from_design(ROOT / "design" / "lna.toml")
    units = lna.gm_pair.units
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner("tt")) + "\n")
    text = op_proof.deck(str(header), str(netlist), op_proof.FIXTURE.read_text())
    probe = "".join(f"let u{k} = @n.xdut.xm34.xa{k}.nsg13_lv_nmos[ids]\n" for k in range(1, units + 1))
    total = " + ".join(f"u{k}" for k in range(1, units + 1))
    text = text.replace("echo outp_v = $&outp_v\n", "echo outp_v = $&outp_v\n" + probe
                        + f"let i3_dev_ma = ({total}) * 1e3\necho i3_dev_ma = $&i3_dev_ma\n")
    osdi = Path(spice.kits.get("ihp-sg13g2").root) / "libs.tech" / "ngspice" / "osdi"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi '{osdi}/{f}'\n" for f in spice.OSDI))
    (tmp_path / "op_proof.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "op_proof.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120, env={**os.environ, "HOME": str(tmp_path)})
    assert out.returncode == 0, out.stdout[-2000:]
    f = spice.parse(out.stdout, ("i1_ma", "outp_v", "i3_dev_ma") + op_proof.SIMULATED[2:])
    design = tomllib.loads((ROOT / "design" / "lna.toml").read_text())
    proof = op_proof.compare(op_proof.hand(design, "tt"), f)
    assert proof["sim_i3_ma"] == pytest.approx(f["i3_dev_ma"], rel=1e-3)
