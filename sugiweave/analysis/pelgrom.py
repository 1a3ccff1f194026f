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

# BENCH BIAS
# Current of one side (pair) or one reference unit (mirror), as in benches/prims.
BIAS_A = {
    "pair_p_w7p5_l0p13_f4_u4_sep": 3.4e-3,
    "pair_n_w2_l0p13_f2_u4_sh": 0.2e-3,
    "mirror_p_w3p75_l0p13_f2_r2x2": 425e-6 / 2,
    "mirror_n_w5_l0p13_f2_r1x4": 133e-6,
    "mirror_n_w5_l2_f2_r1x4": 106.25e-6,
    "mirror_p_w5_l1_f2_r1x4": 33.25e-6,
}
STEP = 0.01             # relative step of current, L and W for the sensitivities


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
        m = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not m:
            raise ValueError(f"mismatch: no .param {name} in {MOS_FILE}")
        try:
            found[key] = float(m.group(1))
        except ValueError:
            raise ValueError(f"mismatch: cannot read {name} = {m.group(1)!r}")
    # delvto and factuo are divided by sqrt(W L) in um2; dw and dl are absolute, in metres
    return MosMismatch(found["delvto"], found["factuo"], found["dw"] * 1e6, found["dl"] * 1e6)


def read_mim(text: str) -> float:
    """A_C as a fraction um: cap_carea_mm = agauss(1, A_C, ...) scaled by 1 / sqrt(W L)."""
    m = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", text)
    if not m:
        raise ValueError(f"mismatch: no cap_carea_mm agauss in {MIM_FILE}")
    try:
        return float(m.group(1))
    except ValueError:
        raise ValueError(f"mismatch: cannot read cap_carea_mm's spread {m.group(1)!r}")


def group_sigma(mm: MosMismatch, sens: Sensitivity, w_um: float, l_um: float,
                devices: int) -> float:
    """Relative sigma of the current of `devices` equal devices in parallel, each W x L, at one
    gate voltage. The kit draws dW and dL once a device instance, not per area, and the
    extracted netlists hold one instance a finger."""
    area = devices * w_um * l_um
    vt = sens.gm_id * mm.a_vt / math.sqrt(area)
    beta = mm.a_beta / math.sqrt(area)
    length = sens.s_l * mm.dl_um / l_um / math.sqrt(devices)
    width = sens.s_w * mm.dw_um / w_um / math.sqrt(devices)
    return math.sqrt(vt ** 2 + beta ** 2 + length ** 2 + width ** 2)


def pair_sigma(side: float) -> float:
    """(Id_a - Id_b) / mean of two sides of equal sigma."""
    return math.sqrt(2) * side


def mirror_sigma(ref: float, out: float) -> float:
    """Iout / (N Iin) - 1: the reference's and the output's spread add."""
    return math.sqrt(ref ** 2 + out ** 2)


def mim_sigma(a_c: float, side_um: float, units: int) -> float:
    """(C_a - C_b) / mean of a matched pair of `units` squares a side."""
    return math.sqrt(2) * a_c / side_um / math.sqrt(units)


def sensitivity(kind: str, w_um: float, l_um: float, fingers: int, current: float,
                tag: str) -> Sensitivity:
    """At the typical corner: VGS of the diode-connected device at `current`, then gm/Id and
    the L and W slopes with the gate and the drain held at that VGS."""
    c = spice.corner("tt")
    model = f"sg13_lv_{kind}"
    source = "0" if kind == "nmos" else "vdd"

    def device(name, drain, gate, w, l):
        return f"X{name} {drain} {gate} {source} {source} {model} w={w:.6g}u l={l:.6g}u " \
               f"ng={fingers} m=1"

    feed = "Ii vdd d" if kind == "nmos" else "Ii d 0"
    deck = "\n".join([
        f"* pelgrom diode {tag}", spice.header(c), "Vdd vdd 0 1.2", f"{feed} {current:.9g}",
        device("m", "d", "d", w_um, l_um), ".control", "set num_threads=1", "op",
        "let vd = v(d)", "echo vd = $&vd", ".endc", ".end", ""])
    vd = spice.run(f"pelgrom_{tag}_diode", deck, ("vd",))["vd"]
    vgs = vd if kind == "nmos" else 1.2 - vd

    def node(v):
        return f"{v:.9g}" if kind == "nmos" else f"{1.2 - v:.9g}"

    dv = 2e-3
    lines = [f"* pelgrom slopes {tag}", spice.header(c), "Vdd vdd 0 1.2",
             f"Vg g 0 {node(vgs)}", f"Vgm gm 0 {node(vgs - dv)}", f"Vgp gp 0 {node(vgs + dv)}"]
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
    if not got["im"] < got["in"] < got["ip"]:
        raise ValueError(f"pelgrom: {tag}: the current does not rise with VGS")
    gm_id = math.log(got["ip"] / got["im"]) / (2 * dv)
    s_l = -math.log(got["il"] / got["in"]) / math.log(1 + STEP)
    s_w = math.log(got["iw"] / got["in"]) / math.log(1 + STEP)
    return Sensitivity(gm_id, abs(s_l), abs(s_w))


def estimate(cell, mos: dict, a_c: float) -> dict:
    """Pelgrom sigma (fraction) of one matched cell, with what it was made of."""
    name = cell.name()
    if isinstance(cell, MimArray):
        return {"cell": name, "sigma": mim_sigma(a_c, cell.side.um, cell.units),
                "what": f"{cell.units} x {cell.side.um:g} um squares a side, A_C {a_c:g} um"}
    w, l, f = cell.w.um, cell.l.um, cell.fingers
    mm = mos[cell.kind]
    if isinstance(cell, Pair):
        devices = cell.units * f
        sens = sensitivity(cell.kind, devices * w, l, devices, BIAS_A[name], name)
        side = group_sigma(mm, sens, w, l, devices)
        sigma = pair_sigma(side)
        what = f"{devices} fingers a side at {BIAS_A[name] * 1e3:g} mA"
    else:
        sens = sensitivity(cell.kind, f * w, l, f, BIAS_A[name], name)
        ref = group_sigma(mm, sens, w, l, cell.ref_units * f)
        out = group_sigma(mm, sens, w, l, cell.ref_units * cell.ratio * f)
        sigma = mirror_sigma(ref, out)
        what = (f"{cell.ref_units * f} fingers in, {cell.ref_units * cell.ratio * f} out, "
                f"{BIAS_A[name] * 1e6:g} uA a unit")
    return {"cell": name, "sigma": sigma, "what": what, "gm_id": sens.gm_id,
            "s_l": sens.s_l, "s_w": sens.s_w}


def matched_cells() -> list:
    return [c for c in catalog.cells().values()
            if isinstance(c, (Pair, Mirror)) or (isinstance(c, MimArray) and c.matched)]


def main(argv: list[str]) -> int:
    folder = models_dir()
    text = (folder / MOS_FILE).read_text()
    mos = {kind: read_mos(text, kind) for kind in ("nmos", "pmos")}
    a_c = read_mim((folder / MIM_FILE).read_text())
    print("| cell | devices and bias | gm/Id (1/V) | S_L | S_W | Pelgrom sigma (%) |")
    print("|---|---|---|---|---|---|")
    for cell in matched_cells():
        e = estimate(cell, mos, a_c)
        sens = (f"{e['gm_id']:.2f} | {e['s_l']:.2f} | {e['s_w']:.2f}" if "gm_id" in e
                else "- | - | -")
        print(f"| {e['cell']} | {e['what']} | {sens} | {100 * e['sigma']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
