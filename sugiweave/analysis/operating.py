from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import devices
from . import spice
from ..cells.bias import Bias

V_STEP = 0.005


@dataclass(frozen=True)
class DcPoint:
    corner: str
    vdd: float
    vbp: float
    vbn: float
    vsg1: float
    vgs3: float
    outp: float
    i1_a: float
    i3_a: float
    r5_ohm: float          # at the corner
    bias_a: float          # bias cell supply current

    @property
    def idd_a(self) -> float:
        """The whole supply current: both halves through the centre tap, and the bias cell."""
        return 2 * self.i1_a + self.bias_a


@lru_cache(maxsize=None)
def bias_cell(bias: Bias, corner: str, vdd: float) -> dict:
    """vbp, vbn and the supply current of the bias cell alone at a corner and supply."""
    conditions = spice.corner(corner)
    deck = f"""* bias cell {bias.name()} at {corner}, {vdd:g} V
{spice.header(conditions)}
{bias.netlist()}
Vdd vdd 0 {vdd:g}
Xbias vdd 0 vbp vbn {bias.name()}
.control
set num_threads=1
op
let vbp = v(vbp)
let vbn = v(vbn)
let bias_a = -i(vdd)
echo vbp = $&vbp
echo vbn = $&vbn
echo bias_a = $&bias_a
.endc
.end
"""
    return spice.run(f"bias_{bias.name()}_{corner}_{vdd:g}V", deck, ("vbp", "vbn", "bias_a"))


def solve(m1: devices.Mos, m3: devices.Mos, r5_tt_ohm: float, r_factor: float, bias: Bias,
          corner: str, vdd: float | None = None) -> DcPoint:
    """The core's DC point: outp where I1(VSG1, vdd - outp) = I3(VGS3, outp) + outp / R5,
    interpolated between 5 mV points of the two devices' I-V curves."""
    vdd = spice.corner(corner).vdd if vdd is None else vdd

    # Take both gate voltages from the bias cell alone, because R1-R4 carry no DC current.
    # M1's source is the balun's centre tap at vdd.
    bias_point = bias_cell(bias, corner, vdd)
    vsg1 = round(vdd - bias_point["vbp"], 5)
    vgs3 = round(bias_point["vbn"], 5)
    r5 = r5_tt_ohm * r_factor

    # I-V curves
    voltages = [round(k * V_STEP, 4) for k in range(int(round(vdd / V_STEP)) + 1)]
    i1 = np.array(devices.iv(m1, corner, vsg1, [round(vdd - x, 4) for x in voltages]))
    i3 = np.array(devices.iv(m3, corner, vgs3, voltages))

    # crossing of the current balance
    excess = i1 - i3 - np.array(voltages) / r5
    if not excess[0] > 0 > excess[-1]:
        raise ValueError(f"dc point at {corner}: no outp between 0 V and vdd")
    k = int(np.argmax(excess < 0))
    fraction = excess[k - 1] / (excess[k - 1] - excess[k])
    outp = voltages[k - 1] + fraction * (voltages[k] - voltages[k - 1])
    i1_at = i1[k - 1] + fraction * (i1[k] - i1[k - 1])
    i3_at = i3[k - 1] + fraction * (i3[k] - i3[k - 1])
    return DcPoint(corner, vdd, bias_point["vbp"], bias_point["vbn"], vsg1, vgs3, outp,
                   float(i1_at), float(i3_at), r5, bias_point["bias_a"])
