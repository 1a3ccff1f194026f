from __future__ import annotations

import sys
from pathlib import Path

from .cells.abutment import Abutment
from .cells.guard_ring import GuardRing
from .cells.lna import Lna
from .cells.mim_array import MimArray
from .cells.mirror import Mirror
from .cells.mos import Mos
from .cells.pair import Pair
from .cells.res_array import ResArray


DESIGN = Path(__file__).resolve().parents[1] / "design" / "lna.toml"


def cells() -> dict:
    # The LNA's pairs come from the design point with their highest-corner currents, and the
    # other rows carry the currents of their benches.
    lna = Lna.from_design(DESIGN)
    # LNA input pair M1/M2
    pair_p = lna.input_pair
    # LNA pair M3/M4, shared source
    pair_lna_n = lna.gm_pair
    # small nmos pair, shared source
    pair_n = Pair(kind="nmos", w="2u", l="0.13u", fingers=2, units=4, shared_source=True,
                  current="0.2m")
    # pmos mirror, M1's current density
    mirror_p = Mirror(kind="pmos", w="3.75u", l="0.13u", fingers=2, ref_units=2, ratio=2,
                      current="425u")
    # nmos mirror, 1:4
    mirror_n = Mirror(kind="nmos", w="5u", l="0.13u", fingers=2, ref_units=1, ratio=4,
                      current="133u")

    # The long-channel mirrors have the units of the LNA's bias mirrors (cells/bias.py).
    # Their ratio spreads under 1 % sigma, where the 0.13 um mirrors spread 2 to 5 %.
    bias_n = Mirror(kind="nmos", w="5u", l="2u", fingers=2, ref_units=1, ratio=4,
                    current="106.25u")
    bias_p = Mirror(kind="pmos", w="5u", l="1u", fingers=2, ref_units=1, ratio=4,
                    current="33.25u")

    # gate-bias resistor
    res_50k = ResArray(kind="rppd", value="50k", w="0.5u", series=8, parallel=1)
    # load R5/R6, 8 um wide
    res_200 = ResArray(kind="rppd", value="200", w="2u", series=1, parallel=4)
    # low-value rsil array
    res_25 = ResArray(kind="rsil", value="25", w="2u", series=1, parallel=2)

    # gate coupling capacitor
    mim_one = MimArray(value="1.2p", units=4, rows=2)
    # matched ABBA capacitors
    mim_matched = MimArray(value="0.6p", units=2, rows=1, matched=True)

    # A ring alone holds no device for LVS, so it rings one whose body is its net.
    ring = GuardRing(device=Mos(kind="pmos", w="2u", l="0.13u", fingers=2))

    # abutment pinwheels
    abutments = [
        Abutment(tag="pairs", c=pair_p, e=pair_n, n=pair_n, w=pair_p, s=pair_p),
        Abutment(tag="mirrors", c=bias_p, e=bias_n, n=bias_n, w=bias_p, s=bias_p),
        Abutment(tag="res", c=res_50k, e=res_25, n=res_25, w=res_50k, s=res_50k),
        Abutment(tag="mims", c=mim_matched, e=mim_one, n=mim_one, w=mim_matched,
                 s=mim_matched),
        Abutment(tag="mixed", c=pair_p, e=res_200, n=mirror_n, w=mim_one, s=ring),
    ]

    out = [pair_p, pair_lna_n, pair_n, mirror_p, mirror_n, bias_n, bias_p, res_50k, res_200,
           res_25, mim_one, mim_matched, ring] + abutments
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
    if len(argv) == 2 and argv[0] == "spice-all":
        folder = Path(argv[1])
        folder.mkdir(parents=True, exist_ok=True)
        for name, cell in cells().items():
            (folder / f"{name}.spice").write_text(cell.netlist())
        return 0
    print("usage: python3 -m sugiweave.catalog names | spice NAME | spice-all FOLDER",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
