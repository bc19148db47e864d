# Layout of vco_ring

![vco_ring](vco_ring.png)

The drawn ring holds the four cores, the 32 tail units with their drain switches, and the varactor well resistors and MIMs. It is drawn by layout/vco_ring.py from the kit's PCells (library SG13_dev) and a short table of unit sizes at the top of the script, which follows circuits/vco_ring.spice. `make layout` writes build/gds/vco_ring.gds, extracts it with `signoff extract` and merges each unit's fingers into one device (build/extracted/vco_ring_merged.spice), which is the netlist that every bench simulates. `make picture` redraws the picture above.

## Floorplan

The cores sit in a 2 by 2 array, A and B on top, D and C below. B, D and C are mirror images of A, so the four cores are electrically the same. Each core has its VTUNE coupling MIMs as an L-shaped frame on its outer sides: the P-side units along the top under the P bus, the N-side units down the outer side beside the N bus. Both buses are on TopMetal1 and carry the tank pins for the lumped inductors.

Inside the frame the device rows run from the tail side outwards: coupling pair, switching pair, bank switches with the kick devices, VTUNE varactors, VCOMP varactors and the gate and bias resistors. Pairs are drawn ABBA (M1 M2 M2 M1 M1 M2 M2 M1, the varactors P N N P P N N P) with a dummy at each end, whose terminals all sit on VSS or on the well's net. The bank, VCOMP and fixed MIMs stand in a column beside the rows.

The horizontal gap between the top and bottom cores holds the tail group: one row of 32 units, ordered ABCDDCBA four times so that each core's units share one centroid. The three units of each core that the code switches are spread through the row, each followed by its drain switch. In the row's channel each core's tail net keeps to its own branches, with a VSS track between neighbouring cores, since tail nets side by side would couple the cores as a chain that the ring does not close. The tail lanes of B and C, which run to the right end of the row, lie next to the kick lanes, so that no tail lane runs along a kick lane for its whole length. The varactor well resistors and MIMs are on the right of the array.

## Wiring

Every terminal is taken up on Metal3 to a Metal2 track in the channel above its row, and the tracks run out to Metal4 trunks at the core's inner edge. Within a channel and among the trunks the P-side nets are mirrored on the N-side nets, so that each tank side sees the same neighbours. The trunks leave the core at its tail side, where Metal3 lanes in the gap carry the shared nets, or at its inner side edge for the ring links.

Every ring link crosses a gap of the same width on Metal4, with its jogs on Metal3: A to B and C to D through the vertical gap, D to A and B to C through the horizontal one. The links through the horizontal gap run down the CP and CN trunks of the core they feed and jog beside the core that drives them, B to C above the upper lanes and D to A below the lower lanes, so that the two lanes of each link stand equally far apart. The four link pins on a core's inner side edge are all drawn from the innermost of their trunks, so that every link carries the same Metal3 there.

The N bus reaches its trunk through a narrow Metal5 line along the tail side, which weighs more than the longer P bus and P trunk. The P bus therefore carries the same Metal5 line under it from its trunk outwards. The P gate lane runs under the P-side MIMs, which shield it from the substrate, so the P gate net carries a second Metal5 lane below the N gate lane. The lengths of both lines are set at the top of the script from the extracted netlist, so that each tank node and each VTUNE gate net extracts within about 0.4 fF of its N counterpart. They must be set again when the core's floorplan changes.

| Layer | Use |
|---|---|
| Metal1, Metal2 | device terminals and gate bars, channel tracks |
| Metal3 | drops to the tracks, lanes across the gap, link jogs |
| Metal4 | trunks, risers, ring links across the gaps |
| Metal5 | MIM bottom plates, frame gate lanes, N to its trunk, balancing lines |
| TopMetal1 | MIM top plates, tank buses |

## Ports

Every port is labelled on metal in the top cell.

| Port | Layer | Place |
|---|---|---|
| AP BP CP DP | TopMetal1 | P bus on each core's outer edge |
| AN BN CN DN | TopMetal1 | N bus on each core's outer side |
| VSS SWR SWB BKR BKB KA KC | Metal3 | left end of the lanes in the gap |
| NTAIL TSEL1 TSEL2 TSEL3 | Metal2 | left end of the tail channel |
| VTUNE VCOMP | Metal2 | well resistor channel |
| VDD | Metal5 | spine joining the well MIMs' bottom plates |

## Schematic changes for the drawn ring

The estimated wire loads and MIM bottom-plate estimates are gone from the schematic, since the extraction brings them. MIMs larger than the kit's 5625 um2 limit are drawn and written as equal parallel units (four of 49u for each VTUNE coupling capacitor, nine of 54.3u and four of 57.5u for the well capacitors). The coupling devices and varactors have fewer, wider fingers, so that their rows fit the core.
