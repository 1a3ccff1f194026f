"""Single-device check: for M1 and M3 at the design point's bias (design/lna.toml, tt), the
figures the analysis uses against a second way of getting each from ngspice.

  g_m    PSP's operating-point g_m  against dId/dVGS from two DC points, VGS -+ 2 mV    3 %
  g_ds   PSP's operating-point g_ds against dId/dVDS from two DC points, VDS -+ 10 mV   5 %
  gamma  S_id(f) / (4 k T g_m) at 100 MHz from PSP's white and flicker terms (the analysis's
         noise) against ngspice's .noise of the device with a noiseless 100 ohm drain load,
         S_id = S_v / (100 ohm || r_o)^2                                                  10 %
Each is compared with its sign, so a swapped sign fails as surely as a factor of 2.

    python3 -m sugiweave.analysis.check        one line a figure, exit 1 on any failure
"""
from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import devices as dv
from . import spice
from ..units import Length

ROOT = Path(__file__).resolve().parents[2]
TOL = {"gm": 0.03, "gds": 0.05, "gamma": 0.10}
DVGS, DVDS = 2e-3, 10e-3
R_LOAD = 100.0
F_NOISE = 100e6


@dataclass(frozen=True)
class Result:
    device: str
    figure: str
    analysis: float
    reference: float
    tol: float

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


def noise_sid(m: dv.Mos, op: dv.OpPoint, vds: float) -> float:
    """S_id from .noise: the device with its gate on an ideal source and a noiseless load."""
    c = spice.corner(op.corner)
    sign = 1 if m.kind == "nmos" else -1
    supply = vds + op.id * R_LOAD          # the load's drop, so that the drain sits at vds
    deck = f"""* .noise of one {m.kind} with a noiseless {R_LOAD:g} ohm drain load
{spice.header(c)}
Vs dd 0 {sign * supply}
Rl dd d {R_LOAD} noisy=0
Vg g 0 dc {sign * op.vgs} ac 1
{dv._line(m)}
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
    f = spice.run(f"check_noise_{m.kind}_{m.w_um:g}", deck, ("vdrain", "sv"))
    if abs(f["vdrain"] - vds) > 0.02:
        raise spice.SpiceError(f"noise run: drain at {f['vdrain']:.3f} V, not {vds:.3f} V")
    z = 1 / (1 / R_LOAD + op.gds)
    return f["sv"] / z ** 2


def check_device(name: str, m: dv.Mos, id_a: float, vds: float) -> list[Result]:
    op = dv.bias(m, "tt", id_a, vds)
    lo = dv.at_vgs(m, "tt", op.vgs - DVGS, vds, "_chk")
    hi = dv.at_vgs(m, "tt", op.vgs + DVGS, vds, "_chk")
    gm_fd = (hi.id - lo.id) / (2 * DVGS)
    lo = dv.at_vgs(m, "tt", op.vgs, vds - DVDS, "_chk")
    hi = dv.at_vgs(m, "tt", op.vgs, vds + DVDS, "_chk")
    gds_fd = (hi.id - lo.id) / (2 * DVDS)
    sid = noise_sid(m, op, vds)
    gamma_noise = sid / (4 * dv.K_B * (op.temp + 273.15) * op.gm)
    return [compare(name, "gm", op.gm, gm_fd), compare(name, "gds", op.gds, gds_fd),
            compare(name, "gamma", op.gamma_at(F_NOISE), gamma_noise)]


def design_devices(path: Path) -> list[tuple[str, dv.Mos, float, float]]:
    """M1 and M3 with their bias from the design point: (name, device, |Id|, |VDS|)."""
    try:
        dp = tomllib.loads(path.read_text())
        vdd = spice.corner("tt").vdd
        outp = float(dp["loads"]["outp_dc_v"])
        out = []
        for key, kind, vds in (("m1", "pmos", vdd - outp), ("m3", "nmos", outp)):
            s = dp[key]
            m = dv.Mos(kind, Length.parse(s["w"], f"{key}.w").um,
                       Length.parse(s["l"], f"{key}.l").um, int(s["fingers"]))
            out.append((key.upper(), m, float(s["id_ma"]) * 1e-3, vds))
        return out
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as err:
        raise ValueError(f"check: cannot read the design point {path}: {err}")


def main(argv: list[str]) -> int:
    path = Path(argv[0]) if argv else ROOT / "design" / "lna.toml"
    try:
        results = [r for name, m, i, v in design_devices(path) for r in check_device(name, m, i, v)]
    except (ValueError, spice.SpiceError) as err:
        print(f"FAIL single-device check: {err}")
        return 1
    for r in results:
        print(r.line())
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
