from __future__ import annotations

import math
from dataclasses import dataclass

from .. import kit as kits
from ..units import Length
from . import spice

K_B = 1.380649e-23
SEARCH_STEPS = 12
FIGURES = ("vgs", "id", "gm", "gmb", "gds", "cgg", "cgd", "sid", "sfl", "vth", "vdsat", "cgs",
           "cgb", "cjs", "cjd")


# DEVICE AND OPERATING POINT
@dataclass(frozen=True)
class Mos:
    kind: str           # nmos or pmos
    w_um: float         # total width
    l_um: float
    ng: int


@dataclass(frozen=True)
class OpPoint:
    """PSP's own operating-point values. For a pmos, vgs, vds and id are |VSG|, |VSD|, |Id|."""
    corner: str
    temp: float
    vgs: float
    id: float
    gm: float
    gmb: float
    gds: float
    cgg: float          # intrinsic plus both overlaps
    cgd: float          # intrinsic plus overlap
    sid: float          # white drain noise current, A^2/Hz
    sfl: float          # flicker at 1 Hz, A^2
    vth: float
    vdsat: float
    cgs: float = math.nan    # gate row, intrinsic plus overlap
    cgb: float = math.nan    # gate row, intrinsic
    cjs: float = math.nan    # source junction
    cjd: float = math.nan    # drain junction

    @property
    def gamma(self) -> float:
        """Channel-noise factor of the white part, from S_id = 4 k T gamma g_m."""
        return self.sid / (4 * K_B * (self.temp + 273.15) * self.gm)

    def s_id(self, f_hz: float) -> float:
        """White plus flicker drain noise. Flicker is kept because the flicker corner of these
        short devices lies near the band, 170-1700 MHz."""
        return self.sid + self.sfl / f_hz

    def gamma_at(self, f_hz: float) -> float:
        return self.s_id(f_hz) / (4 * K_B * (self.temp + 273.15) * self.gm)


# DECK PARTS
def _line(mos: Mos) -> str:
    model = kits.get("ihp-sg13g2").device(mos.kind).model
    return (f"XM1 d g 0 0 {model} w={Length.parse((mos.w_um, 'um'), 'w')} "
            f"l={Length.parse((mos.l_um, 'um'), 'l')} ng={mos.ng} m=1")


def _figures(device: str) -> str:
    """Control lines that print FIGURES, all but vgs, from the PSP device's operating point."""
    return """let id = abs(i(vd))
let gm = {dev}[gm]
let gmb = {dev}[gmb]
let gds = {dev}[gds]
let cgg = {dev}[cgg] + {dev}[cgsol] + {dev}[cgdol]
let cgd = abs({dev}[cgd]) + {dev}[cgdol]
let sid = {dev}[sid]
let sfl = {dev}[sfl]
let vth = abs({dev}[vth])
let vdsat = abs({dev}[vdss])
let cgs = {dev}[cgs] + {dev}[cgsol]
let cgb = {dev}[cgb]
let cjs = {dev}[cjs]
let cjd = {dev}[cjd]
echo vgs = $&vgs
""".replace("{dev}", device) + "".join(f"echo {name} = $&{name}\n"
                                       for name in FIGURES if name != "vgs")


# SINGLE-DEVICE RUNS
def bias(mos: Mos, corner: str, id_a: float, vds: float, tag: str = "") -> OpPoint:
    """The device at |Id| = id_a and |VDS| = vds, its gate found by a secant search."""
    conditions = spice.corner(corner)
    sign = 1 if mos.kind == "nmos" else -1
    device = f"@n.xm1.nsg13_lv_{mos.kind}"
    deck = f"""* {mos.kind} w={mos.w_um}u l={mos.l_um}u ng={mos.ng} at {id_a} A, vds {vds} V
{spice.header(conditions)}
Vd d 0 {sign * vds}
Vg g 0 {sign * 0.6}
{_line(mos)}
.control
set num_threads=1
set x0 = 0.45
set x1 = 0.75
alter vg dc = {sign} * $x0
op
let f = abs(i(vd)) - {id_a}
set f0 = $&f
set k = 0
while $k < {SEARCH_STEPS}
  alter vg dc = {sign} * $x1
  op
  let f = abs(i(vd)) - {id_a}
  set f1 = $&f
  let dd = $f1 - $f0
  if abs(dd) > 1e-15
    let x = $x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)
    set x0 = $x1
    set f0 = $f1
    set x1 = $&x
  end
  let kk = $k + 1
  set k = $&kk
end
alter vg dc = {sign} * $x1
op
let vgs = $x1
{_figures(device)}.endc
.end
"""
    name = f"dev_{mos.kind}_{mos.w_um:g}_{mos.l_um:g}_{corner}_{id_a * 1e3:.4g}mA_{vds:g}V{tag}"
    figures = spice.run(name, deck, FIGURES)

    # The search runs a fixed number of steps, so check where it ended.
    if abs(figures["id"] - id_a) > 1e-3 * id_a:
        raise spice.SpiceError(f"{name}: the gate search reached {figures['id']:.4g} A, "
                               f"not {id_a:.4g}")
    return OpPoint(corner, conditions.temp, **figures)


def at_vgs(mos: Mos, corner: str, vgs: float, vds: float, tag: str = "") -> OpPoint:
    """The device at fixed |VGS| and |VDS|, as a DC solve or a fault leaves it."""
    conditions = spice.corner(corner)
    sign = 1 if mos.kind == "nmos" else -1
    device = f"@n.xm1.nsg13_lv_{mos.kind}"
    deck = f"""* {mos.kind} w={mos.w_um}u l={mos.l_um}u at vgs {vgs} V, vds {vds} V
{spice.header(conditions)}
Vd d 0 {sign * vds}
Vg g 0 {sign * vgs}
{_line(mos)}
.control
set num_threads=1
op
let vgs = {vgs}
{_figures(device)}.endc
.end
"""
    name = f"dev_{mos.kind}_{mos.w_um:g}_{mos.l_um:g}_{corner}_vgs{vgs:.4f}_{vds:.4f}V{tag}"
    return OpPoint(corner, conditions.temp, **spice.run(name, deck, FIGURES))


def iv(mos: Mos, corner: str, vgs: float, vds_list: list[float]) -> list[float]:
    """|Id| at fixed |VGS| over a list of |VDS|, one op each."""
    conditions = spice.corner(corner)
    sign = 1 if mos.kind == "nmos" else -1
    names = tuple(f"i{k}" for k in range(len(vds_list)))
    steps = "\n".join(f"alter vd dc = {sign * v}\nop\nlet i{k} = abs(i(vd))\necho i{k} = $&i{k}"
                      for k, v in enumerate(vds_list))
    deck = f"""* {mos.kind} w={mos.w_um}u l={mos.l_um}u, id over vds at vgs {vgs} V
{spice.header(conditions)}
Vd d 0 0
Vg g 0 {sign * vgs}
{_line(mos)}
.control
set num_threads=1
{steps}
.endc
.end
"""
    name = f"iv_{mos.kind}_{mos.w_um:g}_{mos.l_um:g}_{corner}_vgs{vgs:.4f}"
    figures = spice.run(name, deck, names)
    return [figures[key] for key in names]


def rppd_factor(corner: str) -> float:
    """R of an rppd unit at a corner over R at tt, sheet and temperature together."""
    resistance = {}
    for name in ("tt", corner):
        conditions = spice.corner(name)
        deck = f"""* rppd 1 x 10 um at {name}
{spice.header(conditions)}
V1 a 0 0.1
XR1 a 0 0 rppd w=1u l=10u b=0 m=1
.control
set num_threads=1
op
let r = 0.1 / abs(i(v1))
echo r = $&r
.endc
.end
"""
        resistance[name] = spice.run(f"rppd_{name}", deck, ("r",))["r"]
    return resistance[corner] / resistance["tt"]
