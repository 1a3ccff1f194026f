"""The characterisation cells that signoff/prims.toml lists, by name.

`python3 -m sugiweave.catalog names` prints them; `... spice NAME` prints one subcircuit.
"""
from __future__ import annotations

import sys

from .cells.abutment import Abutment
from .cells.guard_ring import GuardRing
from .cells.mim_array import MimArray
from .cells.mirror import Mirror
from .cells.mos import Mos
from .cells.pair import Pair
from .cells.res_array import ResArray


def cells() -> dict:
    out = [
        # the LNA's input pair M1/M2, about 120 um a side at L = 0.13 um
        Pair(kind="pmos", w="7.5u", l="0.13u", fingers=4, units=4, shared_source=False),
        # a small nmos pair with a shared source; four units a side give each side a row end
        Pair(kind="nmos", w="2u", l="0.13u", fingers=2, units=4, shared_source=True),
        # a pmos mirror of 7.5 um units at M1's current density (3.4 mA / 120 um),
        # reference 2 units (15 um, 425 uA), 1:2
        Mirror(kind="pmos", w="3.75u", l="0.13u", fingers=2, ref_units=2, ratio=2),
        # an nmos mirror of 10 um units at 133 uA a unit, 1:4
        Mirror(kind="nmos", w="5u", l="0.13u", fingers=2, ref_units=1, ratio=4),
        # long-channel mirrors at the units of the LNA's bias mirrors (cells/bias.py), for a
        # ratio spread under 1 % sigma where the 0.13 um mirrors spread 2 to 5 %
        Mirror(kind="nmos", w="5u", l="2u", fingers=2, ref_units=1, ratio=4),
        Mirror(kind="pmos", w="5u", l="1u", fingers=2, ref_units=1, ratio=4),
        # gate-bias resistor, 50 kohm rppd
        ResArray(kind="rppd", value="50k", w="0.5u", series=8, parallel=1),
        # a load R5/R6: 200 ohm rppd, four 2 um units in parallel (8 um for the load current)
        ResArray(kind="rppd", value="200", w="2u", series=1, parallel=4),
        # a low-value rsil array, where wiring resistance weighs most
        ResArray(kind="rsil", value="25", w="2u", series=1, parallel=2),
        # coupling capacitor of the LNA's gate networks: 1.2 pF (R C^2 >= 7e-20 with 50 kohm)
        MimArray(value="1.2p", units=4, rows=2),
        # two matched 0.6 pF capacitors, ABBA (the cross-coupled C3/C4 of the LNA)
        MimArray(value="0.6p", units=2, rows=1, matched=True),
        # a guard ring alone has no device for LVS, so it rings one whose body is its net
        GuardRing(device=Mos(kind="pmos", w="2u", l="0.13u", fingers=2)),
    ]
    by_name = {c.name(): c for c in out}

    def abut(tag, c, e, n, w, s):
        return Abutment(tag=tag, c=by_name[c], e=by_name[e], n=by_name[n], w=by_name[w],
                        s=by_name[s])

    # abutment: a cell and a copy of itself on two sides, another of its family on the others
    pair_p, pair_n = "pair_p_w7p5_l0p13_f4_u4_sep", "pair_n_w2_l0p13_f2_u4_sh"
    mirror_p, mirror_n = "mirror_p_w5_l1_f2_r1x4", "mirror_n_w5_l2_f2_r1x4"
    res_50k, res_25 = "res_rppd_50k_w0p5_s8_p1", "res_rsil_25_w2_s1_p2"
    mim_matched, mim_one = "mim_600f_u2x2", "mim_1p2p_u4_r2"
    out += [
        abut("pairs", pair_p, pair_n, pair_n, pair_p, pair_p),
        abut("mirrors", mirror_p, mirror_n, mirror_n, mirror_p, mirror_p),
        abut("res", res_50k, res_25, res_25, res_50k, res_50k),
        abut("mims", mim_matched, mim_one, mim_one, mim_matched, mim_matched),
        abut("mixed", pair_p, "res_rppd_200_w2_s1_p4", "mirror_n_w5_l0p13_f2_r1x4", mim_one,
             "ring_ntap_mos_p_w2_l0p13_f2"),
    ]
    return {c.name(): c for c in out}


def get(name: str):
    try:
        return cells()[name]
    except KeyError:
        raise ValueError(f"cell: no characterisation cell {name!r}")


def main(argv: list[str]) -> int:
    if argv[:1] == ["names"]:
        print("\n".join(cells()))
        return 0
    if len(argv) == 2 and argv[0] == "spice":
        sys.stdout.write(get(argv[1]).netlist())
        return 0
    print("usage: python3 -m sugiweave.catalog names | spice NAME", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
