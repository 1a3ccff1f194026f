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

- A ptap ring has pSD 0.1 um around each side. pSD.c1 asks 0.03 um, and Cnt.g2 asks 0.09 um
  of pSD around a contact.
- An ntap ring sits in an NWell that reaches NW.e (0.24 um) beyond it.

The ring keeps a clearance from the device's own shapes (Activ, poly, Metal1) to its inner
Activ edge. For a ptap ring its pSD (pSD.c1 beyond the ring) keeps pSD.j from an nmos gate,
which gives 0.5 um. For an ntap ring its N+ Activ keeps pSD.d from the devices' pSD, which
the PCell draws 0.3 um beyond Activ in y, and that gives 0.6 um. Both round the rule up to
0.1 um and add 0.1 um. The resistor arrays pass a clearance of their own
([res_array.md](res_array.md)).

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
