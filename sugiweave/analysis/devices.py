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


@dataclass(frozen=True)
class Mos:
    kind: str           # nmos / pmos
    w_um: float         # total width
    l_um: float
    ng: int


@dataclass(frozen=True)
class OpPoint:
    """PSP's own operating-point values; for a pmos vgs, vds and id are |VSG|, |VSD|, |Id|.
    gamma is defined by the drain noise current, S_id = 4 k T gamma g_m."""
    corner: str
    temp: float
    vgs: float
    id: float
    gm: float
    gmb: float
    gds: float
    cgg: float          # intrinsic gate capacitance plus both overlaps
    cgd: float          # intrinsic gate-drain plus overlap
    sid: float          # white (channel) drain noise current, A^2/Hz
    sfl: float          # flicker drain noise current at 1 Hz, A^2 (S = sfl / f)
    vth: float
    vdsat: float
    cgs: float = math.nan    # gate row: intrinsic gate-source plus overlap
    cgb: float = math.nan    # gate row: intrinsic gate-bulk (cgg = cgs + cgb + signed gate-drain)
    cjs: float = math.nan    # source junction to bulk
    cjd: float = math.nan    # drain junction to bulk

    @property
    def gamma(self) -> float:
        """Channel-noise factor of the white part."""
        return self.sid / (4 * K_B * (self.temp + 273.15) * self.gm)

    def s_id(self, f_hz: float) -> float:
        """Drain noise current at f: white plus flicker (PSP's own op values; the flicker
        corner of these short devices lies near the band, 170-1700 MHz)."""
        return self.sid + self.sfl / f_hz

    def gamma_at(self, f_hz: float) -> float:
        return self.s_id(f_hz) / (4 * K_B * (self.temp + 273.15) * self.gm)


def _line(m: Mos) -> str:
    model = kits.get("ihp-sg13g2").device(m.kind).model
    return (f"XM1 d g 0 0 {model} w={Length.parse((m.w_um, 'um'), 'w')} "
            f"l={Length.parse((m.l_um, 'um'), 'l')} ng={m.ng} m=1")


def _figures(dev: str) -> str:
    """Control lines that print FIGURES (but vgs) from the PSP device's operating point."""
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
""".replace("{dev}", dev) + "".join(f"echo {n} = $&{n}\n" for n in FIGURES if n != "vgs")


def bias(m: Mos, corner: str, id_a: float, vds: float, tag: str = "") -> OpPoint:
    """The device at |Id| = id_a and |VDS| = vds (gate searched), at a corner."""
    c = spice.corner(corner)
    sign = 1 if m.kind == "nmos" else -1
    dev = f"@n.xm1.nsg13_lv_{m.kind}"
    deck = f"""* {m.kind} w={m.w_um}u l={m.l_um}u ng={m.ng} at {id_a} A, vds {vds} V
{spice.header(c)}
Vd d 0 {sign * vds}
Vg g 0 {sign * 0.6}
{_line(m)}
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
{_figures(dev)}.endc
.end
"""
    name = f"dev_{m.kind}_{m.w_um:g}_{m.l_um:g}_{corner}_{id_a * 1e3:.4g}mA_{vds:g}V{tag}"
    f = spice.run(name, deck, FIGURES)
    if abs(f["id"] - id_a) > 1e-3 * id_a:
        raise spice.SpiceError(f"{name}: the gate search reached {f['id']:.4g} A, not {id_a:.4g}")
    return OpPoint(corner, c.temp, **f)


def at_vgs(m: Mos, corner: str, vgs: float, vds: float, tag: str = "") -> OpPoint:
    """The device at fixed |VGS| and |VDS| (no search): a DC point under a fault."""
    c = spice.corner(corner)
    sign = 1 if m.kind == "nmos" else -1
    dev = f"@n.xm1.nsg13_lv_{m.kind}"
    deck = f"""* {m.kind} w={m.w_um}u l={m.l_um}u at vgs {vgs} V, vds {vds} V
{spice.header(c)}
Vd d 0 {sign * vds}
Vg g 0 {sign * vgs}
{_line(m)}
.control
set num_threads=1
op
let vgs = {vgs}
{_figures(dev)}.endc
.end
"""
    name = f"dev_{m.kind}_{m.w_um:g}_{m.l_um:g}_{corner}_vgs{vgs:.4f}_{vds:.4f}V{tag}"
    return OpPoint(corner, c.temp, **spice.run(name, deck, FIGURES))


def iv(m: Mos, corner: str, vgs: float, vds_list: list[float]) -> list[float]:
    """|Id| at fixed |VGS| over |VDS| values (a DC sweep), for DC solves."""
    c = spice.corner(corner)
    sign = 1 if m.kind == "nmos" else -1
    names = tuple(f"i{k}" for k in range(len(vds_list)))
    steps = "\n".join(f"alter vd dc = {sign * v}\nop\nlet i{k} = abs(i(vd))\necho i{k} = $&i{k}"
                      for k, v in enumerate(vds_list))
    deck = f"""* {m.kind} w={m.w_um}u l={m.l_um}u, id over vds at vgs {vgs} V
{spice.header(c)}
Vd d 0 0
Vg g 0 {sign * vgs}
{_line(m)}
.control
set num_threads=1
{steps}
.endc
.end
"""
    name = f"iv_{m.kind}_{m.w_um:g}_{m.l_um:g}_{corner}_vgs{vgs:.4f}"
    f = spice.run(name, deck, names)
    return [f[n] for n in names]


def rppd_factor(corner: str) -> float:
    """R of an rppd unit at a corner over R at tt (sheet and temperature), from ngspice."""
    vals = {}
    for cn in ("tt", corner):
        c = spice.corner(cn)
        deck = f"""* rppd 1 x 10 um at {cn}
{spice.header(c)}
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
        vals[cn] = spice.run(f"rppd_{cn}", deck, ("r",))["r"]
    return vals[corner] / vals["tt"]
