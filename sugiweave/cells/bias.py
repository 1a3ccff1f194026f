from __future__ import annotations

from dataclasses import dataclass, field

from ..cell import Cell, tag
from ..units import Length, Resistance, count
from .guard_ring import GuardRing
from .mirror import Mirror
from .mos import Mos
from .res_array import ResArray


@dataclass(frozen=True)
class Bias(Cell):
    """Gate bias of the LNA: a beta-multiplier reference, its start-up, two long-channel
    mirrors and the diode replicas of M1 and M3.

    The reference current Ib is the difference of the gate voltages of a one-unit diode and a
    `k`-unit device over r_ref (rppd). The nmos mirror sinks sink_ratio x Ib out of the pmos
    replica (vbp), the pmos mirror feeds source_ratio x Ib into the nmos replica (vbn).
    """
    pmos_replica: Mos = field(default_factory=lambda: Mos(kind="pmos", w="7.5u", l="0.13u",
                                                          fingers=1))
    nmos_replica: Mos = field(default_factory=lambda: Mos(kind="nmos", w="3.75u", l="0.13u",
                                                          fingers=1))
    unit_n: Mos = field(default_factory=lambda: Mos(kind="nmos", w="10u", l="2u", fingers=2))
    unit_p: Mos = field(default_factory=lambda: Mos(kind="pmos", w="10u", l="1u", fingers=2))
    r_ref: Resistance = field(default="3.9k")
    r_split: int = 1        # r_ref as r_split strings of r_split units
    k: int = 4
    sink_ratio: int = 8
    source_ratio: int = 6

    def __post_init__(self):
        self.kit
        for name in ("pmos_replica", "nmos_replica", "unit_p", "unit_n"):
            dev = getattr(self, name)
            if not isinstance(dev, Mos):
                raise ValueError(f"{name}: expected a Mos, got {type(dev).__name__}")
            if dev.kit_name != self.kit_name:
                raise ValueError(f"{name}: drawn for kit {dev.kit_name}, the bias for "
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
        self.resistor    # the array raises for a value the grid cannot reach

    # PARTS
    @property
    def sink_mirror(self) -> Mirror:
        u = self.unit_n
        return Mirror(kind="nmos", w=u.w_finger, l=u.l, fingers=u.fingers, ref_units=1,
                      ratio=self.sink_ratio)

    @property
    def source_mirror(self) -> Mirror:
        u = self.unit_p
        return Mirror(kind="pmos", w=u.w_finger, l=u.l, fingers=u.fingers, ref_units=1,
                      ratio=self.source_ratio)

    @property
    def resistor(self) -> ResArray:
        return ResArray(kind="rppd", value=self.r_ref, w="1u", series=self.r_split,
                        parallel=self.r_split)

    @property
    def devices(self) -> dict:
        """Single devices, each in its own ring: (cell, d, g, s)."""
        u = self.unit_n
        return {
            "P2": (GuardRing(device=self.unit_p), "nr", "nl", "vdd"),
            "N1": (GuardRing(device=Mos(kind="nmos", w=Length(u.w.nm * self.k), l=u.l,
                                        fingers=u.fingers * self.k)), "nl", "nr", "rs"),
            # start-up: S3 holds su high until the reference runs and S2 pulls it down;
            # meanwhile S1 pulls the pmos gates low
            "S3": (GuardRing(device=Mos(kind="pmos", w="0.5u", l="10u", fingers=1)), "su", "vss", "vdd"),
            "S2": (GuardRing(device=Mos(kind="nmos", w="1u", l="1u", fingers=1)), "su", "nr", "vss"),
            "S1": (GuardRing(device=Mos(kind="nmos", w="1u", l="0.5u", fingers=1)), "nl", "su", "vss"),
            "RP": (GuardRing(device=self.pmos_replica), "vbp", "vbp", "vdd"),
            "RN": (GuardRing(device=self.nmos_replica), "vbn", "vbn", "vss"),
        }

    def name(self) -> str:
        p, n, un, up = self.pmos_replica, self.nmos_replica, self.unit_n, self.unit_p
        text = (f"bias_p{tag(p.w)}f{p.fingers}_n{tag(n.w)}f{n.fingers}"
                f"_un{tag(un.w)}x{tag(un.l)}f{un.fingers}_up{tag(up.w)}x{tag(up.l)}f{up.fingers}"
                f"_r{self.r_ref.si / 1e3:g}k"
                f"{'' if self.r_split == 1 else f's{self.r_split}'}_k{self.k}"
                f"_{self.sink_ratio}x{self.source_ratio}")
        return text.replace(".", "p")

    def ports(self):
        return ("vdd", "vss", "vbp", "vbn")

    def children(self):
        return (self.sink_mirror, self.source_mirror, self.resistor,
                *(c for c, *_ in self.devices.values()))

    def body(self):
        out = [f"XMN nr vbp vss vss {self.sink_mirror.name()}",
               f"XMP nl vbn vdd vdd {self.source_mirror.name()}",
               f"XRREF rs vss vss {self.resistor.name()}"]
        for ref, (c, d, g, s) in self.devices.items():
            b = "vdd" if c.device.kind == "pmos" else "vss"
            out.append(f"X{ref} {d} {g} {s} {b} {c.name()}")
        return out
