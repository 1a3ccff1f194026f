# Guard ring and single transistor

The guard ring (sugiweave/cells/guard_ring.py) is a closed tap ring with a Metal1 strap. A
ptap ring (Activ in pSD, on the substrate) surrounds nmos devices, and an ntap ring (Activ
without pSD in the NWell, a plain well tie) surrounds pmos devices. The pairs, the mirrors
and the resistor arrays draw their rings with it. A ring alone holds no device for LVS, so its
characterisation cell (`GuardRing`) is a ring around one transistor (`Mos` in
sugiweave/cells/mos.py) whose body is the ring's net.

![ring_ntap_mos_p_w2_l0p13_f2](img/ring_ntap_mos_p_w2_l0p13_f2.png)

The pictures on these pages are written by `make preview CELL=name`. The boundary, the edge
margins and the LEF abstract are described in [abstract.md](abstract.md).

## Ring

The ring has four sides, and the top and bottom sides hold the corners. Each side is Activ
under Metal1 with a contact array centred in it. Its width is at least one contact row in
Activ (Cnt.a + 2 Cnt.c, 0.30 um). The ntap ring draws no nBuLay, so the 1 um that NBL.a asks
of the kit's ntap1 cell does not bind it.

- A ptap ring has pSD 0.03 um around each side (pSD.c1). Its contacts sit further inside the
  Activ, so the 0.09 um of pSD that Cnt.g2 asks around a contact holds as well.
- An ntap ring sits in an NWell that reaches NW.e (0.24 um) beyond it.

Each side of the ring lies at the space of the rule that binds it there, measured from the
shapes already drawn inside it (guard_ring.keep_out). Every ring keeps Act.b (0.21 um) from
Activ, Gat.d (0.07 um) from poly and M1.e (0.22 um, since its 0.36 um strap is wider than
0.3 um) from Metal1. An ntap ring is N+ Activ in NWell, so it keeps pSD.d1 (0.03 um) from the
devices' pSD. A ptap ring's pSD keeps pSD.d (0.18 um) from N+ Activ, pSD.j (0.3 um) from an
nmos gate, pSD.b (0.31 um) from other pSD and EXTB.c (0.31 um) from EXTBlock. No margin is
added, and a shape off the 5 nm grid rounds the side outward. Fault ring_space_short draws
every ring 5 nm inside these spaces, and drc fails every cell with a ring
([reports/prims.md](../../reports/prims.md), guard ring clearance).

## Transistor

`Mos` places one SG13_dev nmos or pmos PCell. The PCell draws Activ, the poly fingers,
contacts and Metal1 source and drain strips (S D S ... from the left). It draws no gate
contact and no body tap, so we add them.

- A gate strap above Activ: a poly bar over the finger ends (Gat.d from Activ), a contact row
  and a Metal1 bar kept M1.b from the strips.
- A Metal1 source bar below the device, joined to every source strip.
- A Via1 column on every drain strip and a Metal2 drain bar above the gate strap.
- The body tap is the ring's.

The total width w is split equally over the fingers and snapped to the kit's finger grid. A
finger wider than the PCell allows raises, and more fingers are needed then.

## Parameters

| cell | field | unit | default | meaning |
|---|---|---|---|---|
| Mos | kind | | nmos | nmos or pmos |
| Mos | w | um | 1 | total width |
| Mos | l | um | 0.13 | gate length |
| Mos | fingers | | 1 | fingers |
| GuardRing | device | | Mos pmos, 2 um, 0.13 um, 2 fingers | the transistor inside |
| GuardRing | width | um | 0.36 | ring width, at least 0.30 um |
| both | kit_name | | ihp-sg13g2 | the PDK |

The transistor is named `mos_{n|p}_w{w}_l{l}_f{fingers}` and the ring cell
`ring_{ptap|ntap}_{transistor}`.

## Ports

| port | pin layer | connects to | DC current |
|---|---|---|---|
| d | Metal2, the drain bar | drain | yes, no feed pin |
| g | Metal1, the gate strap | gate | no |
| s | Metal1, the source bar | source | yes, no feed pin |
| b | Metal1, the ring's strap | body, the substrate (ptap) or the NWell (ntap) | no |

`Mos` on its own labels d, g and s only. It is meant to be drawn inside a ring, which brings
the body pin. The b port of a ptap ring is a substrate port, which the abutment cells join
into one net ([abutment.md](abutment.md)).

## Catalog cells

| cell | use |
|---|---|
| ring_ntap_mos_p_w2_l0p13_f2 | an ntap ring around a 2 um pmos of two fingers |

The LNA's bias cell uses rings of this kind for each of its single devices
([lna.md](lna.md)).
