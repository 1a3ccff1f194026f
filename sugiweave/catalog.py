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
        # LNA input pair M1/M2
        Pair(kind="pmos", w="7.5u", l="0.13u", fingers=4, units=4, shared_source=False),
        # small nmos pair, shared source
        Pair(kind="nmos", w="2u", l="0.13u", fingers=2, units=4, shared_source=True),
        # pmos mirror, M1's current density
        Mirror(kind="pmos", w="3.75u", l="0.13u", fingers=2, ref_units=2, ratio=2),
        # nmos mirror, 1:4
        Mirror(kind="nmos", w="5u", l="0.13u", fingers=2, ref_units=1, ratio=4),
        # The long-channel mirrors have the units of the LNA's bias mirrors (cells/bias.py).
        # Their ratio spreads under 1 % sigma, where the 0.13 um mirrors spread 2 to 5 %.
        Mirror(kind="nmos", w="5u", l="2u", fingers=2, ref_units=1, ratio=4),
        Mirror(kind="pmos", w="5u", l="1u", fingers=2, ref_units=1, ratio=4),
        # gate-bias resistor
        ResArray(kind="rppd", value="50k", w="0.5u", series=8, parallel=1),
        # load R5/R6, 8 um wide
        ResArray(kind="rppd", value="200", w="2u", series=1, parallel=4),
        # low-value rsil array
        ResArray(kind="rsil", value="25", w="2u", series=1, parallel=2),
        # gate coupling capacitor
        MimArray(value="1.2p", units=4, rows=2),
        # matched ABBA capacitors
        MimArray(value="0.6p", units=2, rows=1, matched=True),
        # A ring alone holds no device for LVS, so it rings one whose body is its net.
        GuardRing(device=Mos(kind="pmos", w="2u", l="0.13u", fingers=2)),
    ]
    by_name = {cell.name(): cell for cell in out}

    def abut(tag, centre, east, north, west, south):
        return Abutment(tag=tag, c=by_name[centre], e=by_name[east], n=by_name[north],
                        w=by_name[west], s=by_name[south])

    # abutment pinwheels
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
    return {cell.name(): cell for cell in out}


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
