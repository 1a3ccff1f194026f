"""Sizing from the derivation, with device data from ngspice at tt.

Fixed first: M1/M2 at 3.4 mA each (architecture section 10; the balun's centre tap carries
both, 6.8 mA of the 8 mA budget), L = 0.13 um, outp's DC level 0.45 V (both devices in
saturation down to 1.08 V). Then for each candidate (W3, R5, C, R C^2), M3's current is what
R5 leaves at 0.45 V, I3 = I1 - 0.45 V / R5, and W1 is the 7.5 um step whose input resistance
lies in 35-40 ohm nearest 37.5 ohm. A candidate stands if, at tt, the mid-band gain is at least
20 dB (4 dB over the row for the band edges, which this mid-band model does not see) and the
noise figure at 170 MHz (where the gate-bias resistors weigh most) is at most 3.4 dB (see
NF_MAX_DB), the gain at most 23 dB (see GAIN_MAX_DB), and M1 and M3 keep 0.2 V and
0.15 V over their saturation voltage. Of those, the smallest area of
the four capacitors and four resistors wins (area per pF and per kohm from reports/prims.md),
then the lowest noise figure.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import model as m

I1_A = 3.4e-3
OUTP_V = 0.45
L_UM = 0.13
W1_STEP_UM = 7.5
RIN_LO, RIN_HI, RIN_AIM = 35.0, 40.0, 37.5
GAIN_MIN_DB = 20.0
GAIN_MAX_DB = 23.0     # more gain needs a larger R5, which costs S11 and gain at the upper band
                       # edge (architecture section 10a); the mid-band model cannot see that
NF_MAX_DB = 3.4       # 1.1 dB under the row: ss_hot adds about 0.5 dB, and this model leaves
                      # out the capacitances that raise NF toward 1.7 GHz
MARGIN_M1_V = 0.2      # VSD - Vdsat of M1 at tt: room for ss_hot's 1.08 V and the signal
MARGIN_M3_V = 0.15     # VDS - Vdsat of M3 at tt
F_LOW_HZ, F_MID_HZ = 170e6, 700e6
RC2_MIN = 7e-20                       # design review O2: each gate network R C^2 >= 7e-20
MIM_UM2_PER_PF = 779.0                # reports/prims.md, mim_1p2p_u4_r2
RPPD_UM2_PER_KOHM = 3.6               # reports/prims.md, res_rppd_50k_w0p5_s8_p1

W3_UM = (30, 45, 60, 90, 120, 180, 240, 360)
R5_OHM = (400, 500, 600, 800)
C_F = (1.2e-12, 1.6e-12)
RC2 = (7.2e-20, 1.44e-19, 2.88e-19)


def fingers(w_um: float, finger_um: float) -> int:
    """A multiple of 4, so that a pair cell can draw it as an even number of units of an even
    number of fingers."""
    return max(4, int(round(w_um / finger_um / 4)) * 4)


def design(w1: float, w3: float, r5: float, c: float, rc2: float) -> m.Design:
    r = rc2 / c ** 2
    return m.Design(I1_A, w1, L_UM, fingers(w1, 7.5), I1_A - OUTP_V / r5, w3, L_UM,
                    fingers(w3, 7.5), r5, c, r, c, r)


def area_um2(des: m.Design) -> float:
    caps = 2 * (des.cx_f + des.cy_f) * 1e12 * MIM_UM2_PER_PF
    res = 2 * (des.rx_ohm + des.ry_ohm) / 1e3 * RPPD_UM2_PER_KOHM
    return caps + res


@dataclass(frozen=True)
class Candidate:
    design: m.Design
    r_in: float
    gain_db: float
    nf_low_db: float
    nf_mid_db: float
    area_um2: float
    m1_margin: float
    m3_margin: float

    @property
    def ok(self) -> bool:
        return (RIN_LO <= self.r_in <= RIN_HI and GAIN_MIN_DB <= self.gain_db <= GAIN_MAX_DB
                and self.nf_low_db <= NF_MAX_DB and self.m1_margin >= MARGIN_M1_V
                and self.m3_margin >= MARGIN_M3_V)


def candidate(w3, r5, c, rc2) -> Candidate | None:
    """W1 on its 7.5 um steps, nearest to 37.5 ohm; None where none lies in 35-40 ohm."""
    best = None
    for k in range(4, 41):                      # 30 .. 300 um
        w1 = k * W1_STEP_UM
        des = design(w1, w3, r5, c, rc2)
        if des.i3_a <= 0:
            return None
        p = m.side(des, "tt")
        rin = m.r_in(p)
        if best is None or abs(rin - RIN_AIM) < abs(best[1] - RIN_AIM):
            best = (des, rin, p)
        if rin < RIN_LO:                          # R_IN falls as W1 grows
            break
    des, rin, p = best
    if not RIN_LO <= rin <= RIN_HI:
        return None
    low = m.evaluate(p, p, F_LOW_HZ, 27.0)
    mid = m.evaluate(p, p, F_MID_HZ, 27.0)
    v = m.dc(des, "tt")
    return Candidate(des, rin, mid["gain_db"], low["nf_db"], mid["nf_db"], area_um2(des),
                     v["vsd1"] - p.op1.vdsat, v["vds3"] - p.op3.vdsat)


def search() -> tuple[Candidate, list[Candidate]]:
    seen = []
    for w3 in W3_UM:
        for r5 in R5_OHM:
            for c in C_F:
                for rc2 in RC2:
                    cand = candidate(w3, r5, c, rc2)
                    if cand is not None:
                        seen.append(cand)
    good = [c for c in seen if c.ok]
    if not good:
        raise ValueError("sizing: no candidate meets R_IN, gain and NF at tt")
    return min(good, key=lambda c: (c.area_um2, c.nf_low_db)), seen
