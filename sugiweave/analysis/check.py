from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import devices
from . import spice
from ..units import Length

ROOT = Path(__file__).resolve().parents[2]
TOL = {"gm": 0.03, "gds": 0.05, "gamma": 0.10}
DVGS, DVDS = 2e-3, 10e-3
R_LOAD = 100.0
F_NOISE = 100e6


# RESULT LINES
@dataclass(frozen=True)
class Result:
    device: str
    figure: str
    analysis: float
    reference: float
    tol: float

    # The error keeps its sign, so that a swapped sign fails as surely as a factor of 2.
    @property
    def error(self) -> float:
        if self.reference == 0:
            return float("inf")
        return (self.analysis - self.reference) / abs(self.reference)

    @property
    def ok(self) -> bool:
        return abs(self.error) <= self.tol

    def line(self) -> str:
        word = "PASS" if self.ok else "FAIL"
        return (f"{word} {self.device} {self.figure}: analysis {self.analysis:.5g}, "
                f"ngspice {self.reference:.5g}, {100 * self.error:+.2f} % (tolerance "
                f"{100 * self.tol:g} %)")


def compare(device: str, figure: str, analysis: float, reference: float) -> Result:
    return Result(device, figure, analysis, reference, TOL[figure])


# NGSPICE REFERENCES
def noise_sid(mos: devices.Mos, op: devices.OpPoint, vds: float) -> float:
    """S_id = S_v / (R_LOAD || r_o)^2 from .noise, the gate on an ideal source and the drain
    on a noiseless load."""
    conditions = spice.corner(op.corner)
    sign = 1 if mos.kind == "nmos" else -1
    supply = vds + op.id * R_LOAD          # drain sits at vds
    deck = f"""* .noise of one {mos.kind} with a noiseless {R_LOAD:g} ohm drain load
{spice.header(conditions)}
Vs dd 0 {sign * supply}
Rl dd d {R_LOAD} noisy=0
Vg g 0 dc {sign * op.vgs} ac 1
{devices._line(mos)}
.control
set num_threads=1
op
let vdrain = abs(v(d))
echo vdrain = $&vdrain
noise v(d) vg lin 1 {F_NOISE} {F_NOISE}
setplot noise1
let sv = onoise_spectrum^2
let s = sv
echo sv = $&s
.endc
.end
"""
    figures = spice.run(f"check_noise_{mos.kind}_{mos.w_um:g}", deck, ("vdrain", "sv"))
    if abs(figures["vdrain"] - vds) > 0.02:
        raise spice.SpiceError(f"noise run: drain at {figures['vdrain']:.3f} V, not {vds:.3f} V")
    load = 1 / (1 / R_LOAD + op.gds)
    return figures["sv"] / load ** 2


def check_device(name: str, mos: devices.Mos, id_a: float, vds: float) -> list[Result]:
    """g_m and g_ds from two DC points each, gamma at F_NOISE with PSP's white and flicker
    terms against .noise."""
    op = devices.bias(mos, "tt", id_a, vds)

    # g_m from VGS -+ DVGS
    low = devices.at_vgs(mos, "tt", op.vgs - DVGS, vds, "_chk")
    high = devices.at_vgs(mos, "tt", op.vgs + DVGS, vds, "_chk")
    gm_dc = (high.id - low.id) / (2 * DVGS)

    # g_ds from VDS -+ DVDS
    low = devices.at_vgs(mos, "tt", op.vgs, vds - DVDS, "_chk")
    high = devices.at_vgs(mos, "tt", op.vgs, vds + DVDS, "_chk")
    gds_dc = (high.id - low.id) / (2 * DVDS)

    # gamma from .noise
    sid = noise_sid(mos, op, vds)
    gamma_noise = sid / (4 * devices.K_B * (op.temp + 273.15) * op.gm)
    return [compare(name, "gm", op.gm, gm_dc), compare(name, "gds", op.gds, gds_dc),
            compare(name, "gamma", op.gamma_at(F_NOISE), gamma_noise)]


# DESIGN POINT
def design_devices(path: Path) -> list[tuple[str, devices.Mos, float, float]]:
    """M1 and M3 with their bias from the design point: (name, device, |Id|, |VDS|)."""
    try:
        design = tomllib.loads(path.read_text())
        vdd = spice.corner("tt").vdd
        outp = float(design["loads"]["outp_dc_v"])
        out = []
        for key, kind, vds in (("m1", "pmos", vdd - outp), ("m3", "nmos", outp)):
            table = design[key]
            mos = devices.Mos(kind, Length.parse(table["w"], f"{key}.w").um,
                              Length.parse(table["l"], f"{key}.l").um, int(table["fingers"]))
            out.append((key.upper(), mos, float(table["id_ma"]) * 1e-3, vds))
        return out
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as err:
        raise ValueError(f"check: cannot read the design point {path}: {err}")


def main(argv: list[str]) -> int:
    path = Path(argv[0]) if argv else ROOT / "design" / "lna.toml"
    try:
        results = [result for name, mos, id_a, vds in design_devices(path)
                   for result in check_device(name, mos, id_a, vds)]
    except (ValueError, spice.SpiceError) as err:
        print(f"FAIL single-device check: {err}")
        return 1
    for result in results:
        print(result.line())
    return 0 if all(result.ok for result in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
