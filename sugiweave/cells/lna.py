from __future__ import annotations

import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..cell import Cell
from ..units import Current, Length, count
from .bias import Bias
from .mim_array import MimArray
from .mos import Mos
from .pair import Pair
from .res_array import ResArray

GATE_RES_UNIT_OHM = 6250.0    # 0.5 um rppd unit
LOAD_STRING_OHM = 1000.0      # 2 um strings of R5/R6


# DESIGN POINT TO CELLS
def split_fingers(fingers: int, field_name: str) -> tuple[int, int]:
    """(units a side, fingers a unit) for a pair: even counts of both, four units if they fit."""
    for units in (4, 2):
        if fingers % (2 * units) == 0:
            return units, fingers // units
    raise ValueError(f"{field_name}: {fingers} fingers cannot be split into an even number of "
                     f"units of an even number of fingers (a multiple of 4 is needed)")


def highest_ma(design: dict, key: str) -> float | None:
    """The largest of a [predicted.CORNER] figure over the corners, None before the design
    point has predictions (the sizing builds its candidates so)."""
    corners = design.get("predicted")
    if not corners:
        return None
    try:
        return max(float(table[key]) for table in corners.values())
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"design: [predicted.*] lacks a number {key} at some corner") from None


def pair_for(section: dict, kind: str, shared_source: bool, key: str,
             current_ma: float | None = None) -> Pair:
    w = Length.parse(section["w"], f"{key}.w")
    fingers = int(section["fingers"])
    units, per_unit = split_fingers(fingers, f"{key}.fingers")
    if w.nm % fingers:
        raise ValueError(f"{key}.w: {w} is not a whole number of nm a finger over {fingers}")
    current = None if current_ma is None else Current(current_ma * 1e-3)
    return Pair(kind=kind, w=Length(w.nm // fingers), l=section["l"], fingers=per_unit,
                units=units, shared_source=shared_source, current=current)


# LNA CELL
@dataclass(frozen=True)
class Lna(Cell):
    """The noise-cancelling LNA: M1/M2 common gate, M3/M4 common source, cross-coupled gates."""
    input_pair: Pair = field(default_factory=lambda: Pair(kind="pmos", w="7.5u", l="0.13u",
                                                           fingers=4, units=4))
    gm_pair: Pair = field(default_factory=lambda: Pair(kind="nmos", w="7.5u", l="0.13u",
                                                        fingers=2, units=4, shared_source=True))
    load: ResArray = field(default_factory=lambda: ResArray(kind="rppd", value="500", w="2u",
                                                            parallel=2))
    gate_res_x: ResArray = field(default_factory=lambda: ResArray(kind="rppd", value="100k",
                                                                  w="0.5u", series=16))
    gate_res_y: ResArray = field(default_factory=lambda: ResArray(kind="rppd", value="100k",
                                                                  w="0.5u", series=16))
    cap_x: MimArray = field(default_factory=lambda: MimArray(value="1.2p", units=4, rows=2))
    cap_y: MimArray = field(default_factory=lambda: MimArray(value="1.2p", units=4, rows=2))
    bias: Bias = field(default_factory=Bias)

    def __post_init__(self):
        # part types
        checks = (("input_pair", Pair, "pmos"), ("gm_pair", Pair, "nmos"))
        for name, cls, kind in checks:
            part = getattr(self, name)
            if not isinstance(part, cls) or part.kind != kind:
                raise ValueError(f"{name}: expected an {kind} Pair")
        if self.input_pair.shared_source or not self.gm_pair.shared_source:
            raise ValueError("input_pair, gm_pair: M1/M2 need separate sources (the two inputs) "
                             "and M3/M4 one shared source")
        for name in ("load", "gate_res_x", "gate_res_y"):
            if not isinstance(getattr(self, name), ResArray):
                raise ValueError(f"{name}: expected a ResArray")
        for name in ("cap_x", "cap_y"):
            cap = getattr(self, name)
            if not isinstance(cap, MimArray) or cap.matched:
                raise ValueError(f"{name}: expected a single (unmatched) MimArray")
        if not isinstance(self.bias, Bias):
            raise ValueError("bias: expected a Bias")

        # one kit
        self.kit
        for name in ("input_pair", "gm_pair", "load", "gate_res_x", "gate_res_y", "cap_x",
                     "cap_y", "bias"):
            if getattr(self, name).kit_name != self.kit_name:
                raise ValueError(f"{name}: drawn for kit {getattr(self, name).kit_name}, the "
                                 f"LNA for {self.kit_name}")

    @classmethod
    def from_design(cls, path: Path, replica_scale: int = 1) -> "Lna":
        """The design point's LNA. replica_scale repeats each replica's fingers and the
        mirror ratios that feed them, for the bias study (make bias-study)."""
        return cls.from_mapping(tomllib.loads(Path(path).read_text()), replica_scale)

    @classmethod
    def from_mapping(cls, design: dict, replica_scale: int = 1) -> "Lna":
        """The LNA of a design point given as design/lna.toml's tables."""
        count(replica_scale, "replica_scale", 1)
        gates, bias = design["gates"], design["bias"]

        def gate_res(kohm, key):
            series = round(kohm * 1e3 / GATE_RES_UNIT_OHM)
            if series < 1:
                raise ValueError(f"gates.{key}: {kohm} kohm is under one unit")
            return ResArray(kind="rppd", value=f"{kohm}k", w="0.5u", series=series)

        # load, replicas, mirror ratios
        r5 = float(design["loads"]["r5_ohm"])
        replica = {}
        for kind in ("pmos", "nmos"):
            w = Length.parse(bias[f"{kind}_replica_w"], f"bias.{kind}_replica_w")
            replica[kind] = Mos(kind=kind, w=Length(w.nm * replica_scale),
                                l=design["m1" if kind == "pmos" else "m3"]["l"],
                                fingers=replica_scale)
        ratios = {"sink_ratio": count(bias["sink_ratio"], "bias.sink_ratio", 1) * replica_scale,
                  "source_ratio": count(bias["source_ratio"], "bias.source_ratio", 1)
                  * replica_scale,
                  "r_ref": bias["r_ref"]}

        # highest corner's currents
        i1, i3 = highest_ma(design, "i1_ma"), highest_ma(design, "i3_ma")
        reference = None
        if i1 is not None:
            # The sink mirror feeds the pmos replica and the source mirror the nmos one, each
            # a fixed share of M1's and M3's current, so either gives the reference.
            share = {kind: replica[kind].w.nm / Length.parse(design[key]["w"], f"{key}.w").nm
                     for kind, key in (("pmos", "m1"), ("nmos", "m3"))}
            reference = Current(max(i1 * share["pmos"] / ratios["sink_ratio"],
                                    i3 * share["nmos"] / ratios["source_ratio"]) * 1e-3)

        return cls(
            input_pair=pair_for(design["m1"], "pmos", False, "m1", i1),
            gm_pair=pair_for(design["m3"], "nmos", True, "m3", i3),
            load=ResArray(kind="rppd", value=f"{r5:g}", w="2u",
                          parallel=max(1, round(LOAD_STRING_OHM / r5))),
            gate_res_x=gate_res(gates["rx_kohm"], "rx_kohm"),
            gate_res_y=gate_res(gates["ry_kohm"], "ry_kohm"),
            cap_x=MimArray(value=f"{gates['cx_pf']}p", units=4, rows=2),
            cap_y=MimArray(value=f"{gates['cy_pf']}p", units=4, rows=2),
            bias=Bias(pmos_replica=replica["pmos"], nmos_replica=replica["nmos"],
                      reference=reference, **ratios),
        )

    def name(self) -> str:
        return "lna"

    def probe_params(self) -> str:
        """The sizes of one finger of each pair and of one load string, with the load's
        string count, as the op bench's probe devices read them (benches/lna/op.sp)."""
        if self.load.series != 1:
            raise ValueError(f"load: the op bench probes one unit a string, not "
                             f"{self.load.series} in series")
        values = {"m1_finger_w": self.input_pair.w, "m1_l": self.input_pair.l,
                  "m3_finger_w": self.gm_pair.w, "m3_l": self.gm_pair.l,
                  "load_w": self.load.w, "load_l": self.load.l,
                  "load_strings": self.load.parallel}
        return ".param " + " ".join(f"lna_{name}={value}" for name, value in values.items())

    def netlist(self) -> str:
        return (super().netlist()
                + f"* lna probes: written by sugiweave from Lna\n{self.probe_params()}\n")

    def ports(self):
        return ("vdd", "vss", "inp", "inn", "outp", "outn")

    def children(self):
        return (self.input_pair, self.gm_pair, self.load, self.gate_res_x, self.gate_res_y,
                self.cap_x, self.cap_y, self.bias)

    def body(self):
        input_pair, gm_pair = self.input_pair.name(), self.gm_pair.name()
        load = self.load.name()
        gate_res_x, gate_res_y = self.gate_res_x.name(), self.gate_res_y.name()
        # MIM bottom plates (Metal5, the larger parasitic) face the inputs, tops the gates
        cap_x, cap_y = self.cap_x.name(), self.cap_y.name()
        return [
            f"XM12 outp outn g1 g2 inp inn vdd {input_pair}",
            f"XM34 outp outn g3 g4 vss vss {gm_pair}",
            f"XR5 outp vss vss {load}",
            f"XR6 outn vss vss {load}",
            f"XC3 g1 inn {cap_x}",
            f"XC4 g2 inp {cap_x}",
            f"XC1 g3 inn {cap_y}",
            f"XC2 g4 inp {cap_y}",
            f"XR1 g1 vbp vss {gate_res_x}",
            f"XR2 g2 vbp vss {gate_res_x}",
            f"XR3 g3 vbn vss {gate_res_y}",
            f"XR4 g4 vbn vss {gate_res_y}",
            f"XBIAS vdd vss vbp vbn {self.bias.name()}",
        ]


# COMMAND LINE
def main(argv: list[str]) -> int:
    if len(argv) in (2, 3) and argv[0] == "spice":
        scale = int(argv[2]) if len(argv) == 3 else 1
        sys.stdout.write(Lna.from_design(Path(argv[1]), scale).netlist())
        return 0
    print("usage: python3 -m sugiweave.cells.lna spice DESIGN.toml [REPLICA_SCALE]",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
