"""The characterisation cells that signoff/prims.toml lists, by name.

`python3 -m sugiweave.catalog names` prints them; `... spice NAME` prints one subcircuit.
"""
from __future__ import annotations

import sys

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
        sys.stdout.write(get(argv[1]).spice())
        return 0
    print("usage: python3 -m sugiweave.catalog names | spice NAME", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
