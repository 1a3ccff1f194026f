import contextlib
import io
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sugiweave.analysis import nf_proof, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches" / "lna"
SCHEMATIC = ROOT / "build" / "spice" / "lna.spice"


# ARITHMETIC
@pytest.mark.parametrize("sim, hand, worst", [
    ({"170mhz": 3.4, "708mhz": 3.0}, {"170mhz": 3.2, "708mhz": 2.9}, "170mhz"),
    ({"170mhz": 3.4, "708mhz": 3.0}, {"170mhz": 3.3, "708mhz": 2.8}, "708mhz"),
])
def test_larger_deviation_is_taken_in_either_order(sim, hand, worst):
    out = nf_proof.compare(sim, hand)
    for tag in ("170mhz", "708mhz"):
        assert out[f"nf_dev_{tag}_db"] == pytest.approx(abs(sim[tag] - hand[tag]))
        assert out[f"nf_sim_{tag}_db"] == sim[tag]
        assert out[f"nf_hand_{tag}_db"] == hand[tag]
    assert out["nf_dev_db"] == pytest.approx(abs(sim[worst] - hand[worst]))


# just past the 0.3 dB row, with the hand figure above and below the simulated one
@pytest.mark.parametrize("tag", ["170mhz", "708mhz"])
@pytest.mark.parametrize("offset", [0.31, -0.31])
def test_deviation_just_past_the_bound_is_its_size(tag, offset):
    sim = {"170mhz": 3.4, "708mhz": 3.0}
    hand = dict(sim)
    hand[tag] += offset
    out = nf_proof.compare(sim, hand)
    assert out[f"nf_dev_{tag}_db"] == pytest.approx(0.31)
    assert out["nf_dev_db"] == pytest.approx(0.31)


# NETLIST READING
def test_units_and_passives_are_read_from_the_cell():
    cell = nf_proof.structure((CASES / "nf_proof_cell.spice").read_text())
    assert cell["units"] == {
        1: [("xa1", "nsg13_lv_pmos"), ("xa2", "nsg13_lv_pmos")],
        2: [("xb1", "nsg13_lv_pmos"), ("xb2", "nsg13_lv_pmos")],
        3: [("xa1", "nsg13_lv_nmos"), ("xa2", "nsg13_lv_nmos")],
        4: [("xb1", "nsg13_lv_nmos"), ("xb2", "nsg13_lv_nmos"), ("xb3", "nsg13_lv_nmos")],
    }
    assert cell["passives"]["xr5"] == (3, "load", [])
    assert cell["passives"]["xr4"] == (3, "gate", [])
    assert cell["passives"]["xc3"] == (2, "coupling", [])


def test_deck_sums_every_unit_and_copies_every_passive():
    cell = nf_proof.structure((CASES / "nf_proof_cell.spice").read_text())
    text = nf_proof.deck("header.spice", "cells.spice", "", cell)
    for k in range(1, 4):
        assert f"@n.xdut.xm34.xb{k}.nsg13_lv_nmos[gm]" in text
    assert text.count("let g_m4 = g_m4 + ") == 3
    assert "let v_th4 = v_th4 + abs(@n.xdut.xm34.xb3.nsg13_lv_nmos[vth]) / 3" in text
    assert "Xp_r5 p_r5 0 0 load" in text
    assert "Xp_c3 p_c3 0 coupling" in text
    assert "Rsrc src rfin 50 noisy=0" in text


def test_schematic_has_four_units_a_side():
    cell = nf_proof.structure(SCHEMATIC.read_text())
    for k, side in {1: "xa", 2: "xb", 3: "xa", 4: "xb"}.items():
        assert [unit for unit, _ in cell["units"][k]] == [f"{side}{n}" for n in range(1, 5)]


@pytest.mark.parametrize("change, says", [
    (("XR5 outp vss vss load\n", ""), "no instance xr5"),
    ((".subckt pair_n ", ".subckt pair_other "), "no subcircuit pair_n"),
    (("XM12 outp outn g1 g2 inp inn vdd pair_p\n", ""), "no instance xm12"),
    ((".subckt lna ", ".subckt amp "), "no subcircuit lna"),
    (("XC3 g1 inn coupling", "XC3 coupling"), "not understood"),
])
def test_netlist_lacking_a_part_fails(change, says):
    text = (CASES / "nf_proof_cell.spice").read_text()
    assert change[0] in text
    with pytest.raises(nf_proof.ProofError, match=says):
        nf_proof.structure(text.replace(*change))


# REFUSALS
def run_main(monkeypatch, folder, netlist, header=CASES / "op_proof_header.spice", path=None):
    folder.mkdir(exist_ok=True)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    if path is not None:
        monkeypatch.setenv("PATH", path)
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = nf_proof.main()
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", stdout.getvalue(), re.M)}
    return code, figures, stderr.getvalue()


def stand_in(tmp_path, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    shutil.copy(CASES / script, bin_dir / "ngspice")
    (bin_dir / "ngspice").chmod(0o755)
    return f"{bin_dir}{os.pathsep}{os.environ['PATH']}"


def test_stand_in_with_every_figure_passes(tmp_path, monkeypatch):
    # the other stand-ins differ from this one in one figure only
    path = stand_in(tmp_path, "nf_proof_ngspice_ones.sh")
    code, f, err = run_main(monkeypatch, tmp_path / "run", CASES / "nf_proof_cell.spice",
                            path=path)
    assert code == 0, err
    assert f["nf_sim_170mhz_db"] == 1.0 and f["g_m4"] == 1.0
    assert math.isfinite(f["nf_dev_db"])


@pytest.mark.parametrize("script, says", [
    ("nf_proof_ngspice_missing.sh", "no value for nf_sim_708mhz_db"),
    ("nf_proof_ngspice_garbled.sh", "cannot read 'g_m3 = 2.0e-2.5'"),
    ("nf_proof_ngspice_nan.sh", "nf_sim_170mhz_db not finite"),
    ("nf_proof_ngspice_exits_1.sh", "ngspice exited with 1"),
])
def test_unreadable_ngspice_run_fails(tmp_path, monkeypatch, script, says):
    path = stand_in(tmp_path, script)
    code, f, err = run_main(monkeypatch, tmp_path / "run", CASES / "nf_proof_cell.spice",
                            path=path)
    assert code == 1
    assert says in err
    assert not f


def test_without_ngspice_fails(tmp_path, monkeypatch):
    dirs = [d for d in os.environ["PATH"].split(os.pathsep)
            if d and not (Path(d) / "ngspice").exists()]
    code, f, err = run_main(monkeypatch, tmp_path / "run", CASES / "nf_proof_cell.spice",
                            path=os.pathsep.join(dirs))
    assert code == 1 and "ngspice is not installed" in err
    assert not f


def test_netlist_without_the_lna_fails(tmp_path, monkeypatch):
    code, f, err = run_main(monkeypatch, tmp_path / "run", CASES / "op_proof_no_lna.spice")
    assert code == 1 and "no subcircuit lna" in err
    assert not f


def test_missing_netlist_fails(tmp_path, monkeypatch):
    code, f, err = run_main(monkeypatch, tmp_path / "run", tmp_path / "none.spice")
    assert code == 1 and "does not exist" in err
    assert not f


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER"])
def test_missing_signoff_variable_fails(tmp_path, missing):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_HEADER=str(CASES / "op_proof_header.spice"),
               SIGNOFF_NETLIST=str(CASES / "nf_proof_cell.spice"), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="tt")
    del env[missing]
    out = subprocess.run([sys.executable, "-m", "sugiweave.analysis.nf_proof"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)
    assert out.returncode == 2
    assert f"{missing} is not set" in out.stderr
    assert not re.search(r"^\w+ = ", out.stdout, re.M)


# THE SCHEMATIC AT TT
def kit_folder(folder):
    """A run folder that loads the kit's OSDI models, and a tt header there."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(spice.kits.get("ihp-sg13g2").root) / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi '{osdi}/{f}'\n" for f in spice.OSDI))
    header = folder / "header.spice"
    header.write_text(spice.header(spice.corner("tt")) + "\n")
    return header


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nf_proof_tt")
    header = kit_folder(folder)
    with pytest.MonkeyPatch.context() as monkeypatch:
        return run_main(monkeypatch, folder, SCHEMATIC, header=header)


def run_bench(folder, deck):
    """A bench of benches/lna on the schematic at tt, as signoff would run it."""
    header = kit_folder(folder)
    title, rest = (BENCHES / deck).read_text().split("\n", 1)
    shutil.copy(BENCHES / "balun.inc", folder / "balun.inc")
    (folder / deck).write_text(f"{title}\n.include {header}\n.include {SCHEMATIC}\n"
                               + rest.replace(".param vdd=1.2\n", "", 1))
    out = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                         timeout=120, env={**os.environ, "HOME": str(folder)})
    assert out.returncode == 0, out.stdout[-2000:]
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}


def test_schematic_prints_every_figure_finite(schematic_tt):
    code, f, err = schematic_tt
    assert code == 0, err
    names = set(nf_proof.figure_names(nf_proof.structure(SCHEMATIC.read_text())))
    names |= {f"nf_{kind}_{tag}_db" for kind in ("hand", "dev") for tag in ("170mhz", "708mhz")}
    names.add("nf_dev_db")
    assert names <= set(f)
    assert all(math.isfinite(f[n]) for n in names)
    assert f["temp_c"] == pytest.approx(27)
    assert 0 < f["nf_sim_708mhz_db"] < f["nf_sim_170mhz_db"] < 10


def test_simulated_nf_is_the_noise_bench_figure(schematic_tt, tmp_path):
    _, f, _ = schematic_tt
    bench = run_bench(tmp_path, "noise.sp")
    assert f["nf_sim_170mhz_db"] == pytest.approx(bench["nf_170mhz_db"], abs=0.01)
    assert f["nf_sim_708mhz_db"] == pytest.approx(bench["nf_708mhz_db"], abs=0.01)


def test_unit_sums_and_load_agree_with_the_op_bench(schematic_tt, tmp_path):
    # M1's and M2's units carry every current into inp and inn, and R5 takes M1's less M3's
    _, f, _ = schematic_tt
    bench = run_bench(tmp_path, "op.sp")
    assert f["i_d1"] * 1e3 == pytest.approx(bench["i1_ma"], rel=1e-4)
    assert f["i_d2"] * 1e3 == pytest.approx(bench["i2_ma"], rel=1e-4)
    assert f["r_5"] == pytest.approx(bench["outp_v"] / (f["i_d1"] - f["i_d3"]), rel=1e-3)
    assert f["r_6"] == pytest.approx(bench["outn_v"] / (f["i_d2"] - f["i_d4"]), rel=1e-3)
