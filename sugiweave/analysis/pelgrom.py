from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .. import catalog
from .. import kit as kits
from ..cells.mim_array import MimArray
from ..cells.mirror import Mirror
from ..cells.pair import Pair

MOS_FILE = "sg13g2_moslv_mismatch.lib"
MIM_FILE = "capacitors_mod_mismatch.lib"
MOS_KEYS = ("delvto", "factuo", "dw", "dl")

# BENCH CURRENTS
BIAS_A = {                 # per side or reference unit
    "pair_p_w7p5_l0p13_f4_u4_sep": 3.4e-3,
    "pair_n_w5p5_l0p13_f4_u4_sh": 1.46e-3,
    "pair_n_w2_l0p13_f2_u4_sh": 0.2e-3,
    "mirror_p_w3p75_l0p13_f2_r2x2": 425e-6 / 2,
    "mirror_n_w5_l0p13_f2_r1x4": 133e-6,
    "mirror_n_w5_l2_f2_r1x4": 106.25e-6,
    "mirror_p_w5_l1_f2_r1x4": 33.25e-6,
}
STEP = 0.01             # relative L and W step


# KIT COEFFICIENTS
@dataclass(frozen=True)
class MosMismatch:
    """One kind's coefficients: A_VT in V um, A_beta as a fraction um, dW and dL in um."""
    a_vt: float
    a_beta: float
    dw_um: float
    dl_um: float


@dataclass(frozen=True)
class Sensitivity:
    """At fixed current: gm/Id in 1/V, and d ln Id / d ln L and d ln Id / d ln W at fixed VGS."""
    gm_id: float
    s_l: float
    s_w: float


def models_dir() -> Path:
    return Path(kits.get("ihp-sg13g2").root) / "libs.tech" / "ngspice" / "models"


def read_mos(text: str, kind: str) -> MosMismatch:
    """The four .param lines sg13g2_lv_<kind>_<key>_mm of the kit's MOS mismatch file."""
    found = {}
    for key in MOS_KEYS:
        name = f"sg13g2_lv_{kind}_{key}_mm"
        match = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not match:
            raise ValueError(f"mismatch: no .param {name} in {MOS_FILE}")
        try:
            found[key] = float(match.group(1))
        except ValueError:
            raise ValueError(f"mismatch: cannot read {name} = {match.group(1)!r}")

    # The kit divides delvto and factuo by sqrt(W L) in um2, but dw and dl are absolute
    # lengths in metres.
    return MosMismatch(found["delvto"], found["factuo"], found["dw"] * 1e6, found["dl"] * 1e6)


def read_mim(text: str) -> float:
    """A_C as a fraction um: cap_carea_mm = agauss(1, A_C, ...) scaled by 1 / sqrt(W L)."""
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", text)
    if not match:
        raise ValueError(f"mismatch: no cap_carea_mm agauss in {MIM_FILE}")
    try:
        return float(match.group(1))
    except ValueError:
        raise ValueError(f"mismatch: cannot read cap_carea_mm's spread {match.group(1)!r}")


# PELGROM SIGMA
def group_sigma(mismatch: MosMismatch, slopes: Sensitivity, w_um: float, l_um: float,
                devices: int) -> float:
    """Relative sigma of the current of `devices` equal devices in parallel, each W x L, at one
    gate voltage."""
    # The kit draws dW and dL once a device instance, not per area, and the extracted netlists
    # hold one instance a finger, so these terms fall with the device count only.
    area = devices * w_um * l_um
    vt = slopes.gm_id * mismatch.a_vt / math.sqrt(area)
    beta = mismatch.a_beta / math.sqrt(area)
    length = slopes.s_l * mismatch.dl_um / l_um / math.sqrt(devices)
    width = slopes.s_w * mismatch.dw_um / w_um / math.sqrt(devices)
    return math.sqrt(vt ** 2 + beta ** 2 + length ** 2 + width ** 2)


def pair_sigma(side: float) -> float:
    """(Id_a - Id_b) / mean of two sides of equal sigma."""
    return math.sqrt(2) * side


def mirror_sigma(ref: float, out: float) -> float:
    """Iout / (N Iin) - 1, where the reference's and the output's spread add."""
    return math.sqrt(ref ** 2 + out ** 2)


def mim_sigma(a_c: float, side_um: float, units: int) -> float:
    """(C_a - C_b) / mean of a matched pair of `units` squares a side."""
    return math.sqrt(2) * a_c / side_um / math.sqrt(units)


# BIAS SENSITIVITY
def sensitivity(kind: str, w_um: float, l_um: float, fingers: int, current: float,
                tag: str) -> Sensitivity:
    """At tt, VGS of the diode-connected device at `current`, then gm/Id and the L and W
    slopes with the gate and the drain held at that VGS."""
    conditions = spice.corner("tt")
    model = f"sg13_lv_{kind}"
    source = "0" if kind == "nmos" else "vdd"

    def device(name, drain, gate, w, l):
        return f"X{name} {drain} {gate} {source} {source} {model} w={w:.6g}u l={l:.6g}u " \
               f"ng={fingers} m=1"

    # VGS of the diode
    feed = "Ii vdd d" if kind == "nmos" else "Ii d 0"
    deck = "\n".join([
        f"* pelgrom diode {tag}", spice.header(conditions), "Vdd vdd 0 1.2",
        f"{feed} {current:.9g}", device("m", "d", "d", w_um, l_um), ".control",
        "set num_threads=1", "op",
        "let vd = v(d)", "echo vd = $&vd", ".endc", ".end", ""])
    vd = spice.run(f"pelgrom_{tag}_diode", deck, ("vd",))["vd"]
    vgs = vd if kind == "nmos" else 1.2 - vd

    def node(v):
        return f"{v:.9g}" if kind == "nmos" else f"{1.2 - v:.9g}"

    # five device copies
    gate_step = 2e-3
    lines = [f"* pelgrom slopes {tag}", spice.header(conditions), "Vdd vdd 0 1.2",
             f"Vg g 0 {node(vgs)}", f"Vgm gm 0 {node(vgs - gate_step)}",
             f"Vgp gp 0 {node(vgs + gate_step)}"]
    cases = {"n": ("g", w_um, l_um), "m": ("gm", w_um, l_um), "p": ("gp", w_um, l_um),
             "l": ("g", w_um, l_um * (1 + STEP)), "w": ("g", w_um * (1 + STEP), l_um)}
    for key, (gate, w, l) in cases.items():
        lines += [f"Vd{key} d{key} 0 {node(vgs)}", device(key, f"d{key}", gate, w, l)]
    lines += [".control", "set num_threads=1", "op"]
    for key in cases:
        lines += [f"let i{key} = abs(i(vd{key}))", f"echo i{key} = $&i{key}"]
    lines += [".endc", ".end", ""]
    names = tuple(f"i{key}" for key in cases)
    got = spice.run(f"pelgrom_{tag}_slopes", "\n".join(lines), names)

    # gm/Id, L and W slopes
    if not got["im"] < got["in"] < got["ip"]:
        raise ValueError(f"pelgrom: {tag}: the current does not rise with VGS")
    gm_id = math.log(got["ip"] / got["im"]) / (2 * gate_step)
    s_l = -math.log(got["il"] / got["in"]) / math.log(1 + STEP)
    s_w = math.log(got["iw"] / got["in"]) / math.log(1 + STEP)
    return Sensitivity(gm_id, abs(s_l), abs(s_w))


def estimate(cell, mos: dict, a_c: float) -> dict:
    """Pelgrom sigma (fraction) of one matched cell, with what it was made of."""
    name = cell.name()
    if isinstance(cell, MimArray):
        return {"cell": name, "sigma": mim_sigma(a_c, cell.side.um, cell.units),
                "what": f"{cell.units} x {cell.side.um:g} um squares a side, A_C {a_c:g} um"}

    w, l, fingers = cell.w.um, cell.l.um, cell.fingers
    mismatch = mos[cell.kind]
    if isinstance(cell, Pair):
        devices = cell.units * fingers
        slopes = sensitivity(cell.kind, devices * w, l, devices, BIAS_A[name], name)
        side = group_sigma(mismatch, slopes, w, l, devices)
        sigma = pair_sigma(side)
        what = f"{devices} fingers a side at {BIAS_A[name] * 1e3:g} mA"
    else:
        slopes = sensitivity(cell.kind, fingers * w, l, fingers, BIAS_A[name], name)
        ref = group_sigma(mismatch, slopes, w, l, cell.ref_units * fingers)
        out = group_sigma(mismatch, slopes, w, l, cell.ref_units * cell.ratio * fingers)
        sigma = mirror_sigma(ref, out)
        what = (f"{cell.ref_units * fingers} fingers in, "
                f"{cell.ref_units * cell.ratio * fingers} out, {BIAS_A[name] * 1e6:g} uA a unit")
    return {"cell": name, "sigma": sigma, "what": what, "gm_id": slopes.gm_id,
            "s_l": slopes.s_l, "s_w": slopes.s_w}


# MARKDOWN TABLE
def matched_cells() -> list:
    return [cell for cell in catalog.cells().values()
            if isinstance(cell, (Pair, Mirror)) or (isinstance(cell, MimArray) and cell.matched)]


def main(argv: list[str]) -> int:
    folder = models_dir()
    text = (folder / MOS_FILE).read_text()
    mos = {kind: read_mos(text, kind) for kind in ("nmos", "pmos")}
    a_c = read_mim((folder / MIM_FILE).read_text())
    print("| cell | devices and bias | gm/Id (1/V) | S_L | S_W | Pelgrom sigma (%) |")
    print("|---|---|---|---|---|---|")
    for cell in matched_cells():
        row = estimate(cell, mos, a_c)
        slopes = (f"{row['gm_id']:.2f} | {row['s_l']:.2f} | {row['s_w']:.2f}" if "gm_id" in row
                  else "- | - | -")
        print(f"| {row['cell']} | {row['what']} | {slopes} | {100 * row['sigma']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
