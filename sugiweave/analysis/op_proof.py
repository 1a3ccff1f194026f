from __future__ import annotations

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "lna.toml"
FIXTURE = ROOT / "benches" / "lna" / "balun.inc"
F_HZ = 700e6
PAD_F = 300e-15          # fixture's Cpad_p
TIMEOUT_S = 300
F_S11_HZ = 1.7e9
SIMULATED = ("i1_ma", "outp_v", "r_in_ohm", "a_x", "a_y", "gain_db", "s11_1700mhz_db")
PREDICTED = ("i1_ma", "i3_ma", "outp_v", "r5_ohm", "r_in_ohm", "a_x", "a_y", "gain_db",
             "s11_1700mhz_db")


class ProofError(RuntimeError):
    pass


# HAND VALUES
def hand(design: dict, corner: str) -> dict:
    """The analysis's figures at a corner, as design/lna.toml states them."""
    try:
        table = design["predicted"][corner]
        return {name: float(table[name]) for name in PREDICTED}
    except (KeyError, TypeError, ValueError) as err:
        raise ProofError(f"design: no usable figure {err} under [predicted.{corner}]") from None


# NGSPICE RUN
def deck(header: str, netlist: str, fixture: str) -> str:
    w = 2 * math.pi * F_HZ
    return f"""* op_proof: the LNA's operating point, its figures at 700 MHz and S11 at 1.7 GHz
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}
Vrf src 0 dc 0 ac 1
Rsrc src rfin 50
{fixture}
Xdut vdd 0 inp inn outp outn lna

.control
set num_threads=1
op
let i1_ma = i(va) * 1e3
let outp_v = v(outp)
echo i1_ma = $&i1_ma
echo outp_v = $&outp_v

ac lin 1 {F_HZ:g} {F_HZ:g}
* one side's admittance into inp without the pad, M1's gate and M3's gate against inn
let y_in = (i(va) - j({w * PAD_F:.6e}) * v(inp)) / v(inp)
let r_in_ohm = 1 / real(y_in)
let a_x = abs(v(xdut.g1) / v(inn))
let a_y = abs(v(xdut.g3) / v(inn))
let gain_db = db(v(outp, outn) / v(rfin))
echo r_in_ohm = $&r_in_ohm
echo a_x = $&a_x
echo a_y = $&a_y
echo gain_db = $&gain_db

ac lin 1 {F_S11_HZ:g} {F_S11_HZ:g}
let zin = v(rfin) * 50 / (v(src) - v(rfin))
let s11_1700mhz_db = db((zin - 50) / (zin + 50))
echo s11_1700mhz_db = $&s11_1700mhz_db
.endc
.end
"""


def simulate(folder: Path, text: str, names: tuple[str, ...] = SIMULATED,
             stem: str = "op_proof") -> dict:
    """Runs the deck as STEM.sp in folder, its output kept in STEM.log."""
    (folder / f"{stem}.sp").write_text(text)
    env = {**os.environ, "HOME": str(folder)}
    try:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT_S, env=env)
    except FileNotFoundError:
        raise ProofError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ProofError(f"ngspice did not finish in {TIMEOUT_S} s") from None
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ProofError(f"ngspice exited with {result.returncode}; see {stem}.log")
    try:
        return spice.parse(result.stdout + result.stderr, names)
    except spice.SpiceError as err:
        raise ProofError(str(err)) from None


# HAND AGAINST SIMULATION
def compare(predicted: dict, simulated: dict) -> dict:
    """Simulated and hand values, and the differences the rows hold."""
    # M3's current is M1's less R5's, with R5 at the analysis's value for the corner, so that
    # it needs no device name from the netlist.
    i3 = simulated["i1_ma"] - simulated["outp_v"] / predicted["r5_ohm"] * 1e3

    # both values
    out = {}
    for name, sim in (("i1_ma", simulated["i1_ma"]), ("i3_ma", i3),
                      ("outp_v", simulated["outp_v"]), ("r_in_ohm", simulated["r_in_ohm"]),
                      ("a_x", simulated["a_x"]), ("a_y", simulated["a_y"]),
                      ("gain_db", simulated["gain_db"]),
                      ("s11_1700mhz_db", simulated["s11_1700mhz_db"])):
        out[f"sim_{name}"] = sim
        out[f"hand_{name}"] = predicted[name]

    # differences the rows hold
    for short, name in (("i1", "i1_ma"), ("i3", "i3_ma"), ("r_in", "r_in_ohm"), ("a_x", "a_x"),
                        ("a_y", "a_y")):
        out[f"{short}_dev_pct"] = 100 * abs(out[f"sim_{name}"] / predicted[name] - 1)
    out["outp_dev_mv"] = 1e3 * abs(simulated["outp_v"] - predicted["outp_v"])
    out["gain_dev_db"] = abs(simulated["gain_db"] - predicted["gain_db"])
    out["s11_dev_db"] = abs(simulated["s11_1700mhz_db"] - predicted["s11_1700mhz_db"])
    return out


def main() -> int:
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as err:
        print(f"op_proof: {err.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        design_path = Path(os.environ.get("OP_PROOF_DESIGN", DESIGN))
        design = tomllib.loads(design_path.read_text())
        predicted = hand(design, corner)
        for path in (header, netlist):
            if not Path(path).is_file():
                raise ProofError(f"{path} does not exist")
        simulated = simulate(folder, deck(header, netlist, FIXTURE.read_text()))
    except (ProofError, OSError, tomllib.TOMLDecodeError) as err:
        print(f"op_proof: {err}", file=sys.stderr)
        return 1

    for name, value in compare(predicted, simulated).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
