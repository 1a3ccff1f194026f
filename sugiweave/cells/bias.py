from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, tag
from ..units import Current, Length, Resistance, count
from .guard_ring import GuardRing
from .mirror import Mirror
from .mos import Mos
from .res_array import ResArray


@dataclass(frozen=True)
class Bias(Cell):
    """Gate bias of the LNA: a beta-multiplier reference, its start-up, two long-channel
    mirrors and the diode replicas of M1 and M3."""
    pmos_replica: Mos = field(default_factory=lambda: Mos(kind="pmos", w="7.5u", l="0.13u",
                                                          fingers=1))
    nmos_replica: Mos = field(default_factory=lambda: Mos(kind="nmos", w="3.75u", l="0.13u",
                                                          fingers=1))
    unit_n: Mos = field(default_factory=lambda: Mos(kind="nmos", w="10u", l="2u", fingers=2))
    unit_p: Mos = field(default_factory=lambda: Mos(kind="pmos", w="10u", l="1u", fingers=2))
    r_ref: Resistance = field(default="3.9k")
    r_split: int = 1        # r_ref as r_split strings of r_split units
    k: int = 4              # reference's wide device units
    sink_ratio: int = 8     # nmos mirror, sinks vbp
    source_ratio: int = 6   # pmos mirror, feeds vbn
    reference: Current | None = None    # reference current at the highest corner

    def __post_init__(self):
        self.kit
        for name in ("pmos_replica", "nmos_replica", "unit_p", "unit_n"):
            device = getattr(self, name)
            if not isinstance(device, Mos):
                raise ValueError(f"{name}: expected a Mos, got {type(device).__name__}")
            if device.kit_name != self.kit_name:
                raise ValueError(f"{name}: drawn for kit {device.kit_name}, the bias for "
                                 f"{self.kit_name}")
        if self.pmos_replica.kind != "pmos" or self.nmos_replica.kind != "nmos":
            raise ValueError("pmos_replica, nmos_replica: a pmos and an nmos device are needed")
        if self.unit_p.kind != "pmos" or self.unit_n.kind != "nmos":
            raise ValueError("unit_p, unit_n: a pmos and an nmos device are needed")
        for name in ("unit_p", "unit_n"):
            if getattr(self, name).fingers % 2:
                raise ValueError(f"{name}: a mirror unit needs an even finger count")
        count(self.k, "k", 2)
        count(self.r_split, "r_split", 1)
        count(self.sink_ratio, "sink_ratio", 1)
        count(self.source_ratio, "source_ratio", 1)
        object.__setattr__(self, "r_ref", Resistance.parse(self.r_ref, "r_ref"))
        if self.reference is not None:
            reference = Current.parse(self.reference, "reference")
            if reference.si <= 0:
                raise ValueError(f"reference: {reference} is not a positive current")
            object.__setattr__(self, "reference", reference)
        self.resistor    # the array raises for a value the grid cannot reach

    # BIAS PARTS
    @property
    def sink_mirror(self) -> Mirror:
        unit = self.unit_n
        return Mirror(kind="nmos", w=unit.w_finger, l=unit.l, fingers=unit.fingers, ref_units=1,
                      ratio=self.sink_ratio, current=self.reference)

    @property
    def source_mirror(self) -> Mirror:
        unit = self.unit_p
        return Mirror(kind="pmos", w=unit.w_finger, l=unit.l, fingers=unit.fingers, ref_units=1,
                      ratio=self.source_ratio, current=self.reference)

    @property
    def resistor(self) -> ResArray:
        return ResArray(kind="rppd", value=self.r_ref, w="1u", series=self.r_split,
                        parallel=self.r_split)

    @property
    def devices(self) -> dict:
        """Single devices, each in its own ring: (cell, d, g, s)."""
        unit = self.unit_n
        wide = Mos(kind="nmos", w=Length(unit.w.nm * self.k), l=unit.l,
                   fingers=unit.fingers * self.k)
        return {
            "P2": (GuardRing(device=self.unit_p), "nr", "nl", "vdd"),
            "N1": (GuardRing(device=wide), "nl", "nr", "rs"),
            # S3 holds su high until the reference runs and S2 pulls it down. Meanwhile S1
            # pulls the pmos gates low.
            "S3": (GuardRing(device=Mos(kind="pmos", w="0.5u", l="10u", fingers=1)),
                   "su", "vss", "vdd"),
            "S2": (GuardRing(device=Mos(kind="nmos", w="1u", l="1u", fingers=1)),
                   "su", "nr", "vss"),
            "S1": (GuardRing(device=Mos(kind="nmos", w="1u", l="0.5u", fingers=1)),
                   "nl", "su", "vss"),
            "RP": (GuardRing(device=self.pmos_replica), "vbp", "vbp", "vdd"),
            "RN": (GuardRing(device=self.nmos_replica), "vbn", "vbn", "vss"),
        }

    # SUBCIRCUIT NETLIST
    def name(self) -> str:
        pmos, nmos, unit_n, unit_p = (self.pmos_replica, self.nmos_replica, self.unit_n,
                                      self.unit_p)
        text = (f"bias_p{tag(pmos.w)}f{pmos.fingers}_n{tag(nmos.w)}f{nmos.fingers}"
                f"_un{tag(unit_n.w)}x{tag(unit_n.l)}f{unit_n.fingers}"
                f"_up{tag(unit_p.w)}x{tag(unit_p.l)}f{unit_p.fingers}"
                f"_r{self.r_ref.si / 1e3:g}k"
                f"{'' if self.r_split == 1 else f's{self.r_split}'}_k{self.k}"
                f"_{self.sink_ratio}x{self.source_ratio}")
        return text.replace(".", "p")

    def ports(self):
        return ("vdd", "vss", "vbp", "vbn")

    def children(self):
        return (self.sink_mirror, self.source_mirror, self.resistor,
                *(ring for ring, *_ in self.devices.values()))

    def body(self):
        out = [f"XMN nr vbp vss vss {self.sink_mirror.name()}",
               f"XMP nl vbn vdd vdd {self.source_mirror.name()}",
               f"XRREF rs vss vss {self.resistor.name()}"]
        for ref, (ring, d, g, s) in self.devices.items():
            b = "vdd" if ring.device.kind == "pmos" else "vss"
            out.append(f"X{ref} {d} {g} {s} {b} {ring.name()}")
        return out
