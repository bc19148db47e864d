# Layout of vco_ring

![vco_ring](vco_ring.png)

The drawn ring holds the four cores, the 32 tail units with their drain switches, and the varactor well resistors and MIMs. It is drawn by layout/vco_ring.py from the kit's PCells (library SG13_dev) and a short table of unit sizes at the top of the script, which follows circuits/vco_ring.spice. `make layout` writes build/gds/vco_ring.gds, extracts it with `signoff extract` and merges each unit's fingers into one device (build/extracted/vco_ring_merged.spice), which signoff/vco_ring.toml simulates. It also writes build/extracted/vco_ring_parallel.spice, the same netlist with each varactor's 20 units as one instance with m=20, which the benches of signoff/octavco.toml simulate (the phase bench writes the units out again for its mismatch samples). `make picture` redraws the picture above.

## Floorplan

The cores sit in a 2 by 2 array, A and B on top, D and C below. B, D and C are mirror images of A, so the four cores are electrically the same. Each core has its six VTUNE coupling MIMs a side as an L-shaped frame, two units deep, on its outer sides: the P-side units in two rows of three along the top under the P bus, the N-side units in two columns of three down the outer side beside the N bus. The two halves of the frame are mirror images about the core's diagonal. Both buses are on TopMetal1 and carry the tank pins for the lumped inductors.

Inside the frame the device rows run from the tail side outwards: coupling pair, switching pair, bank switches with the kick devices, five rows of VCOMP varactor units, five rows of VTUNE varactor units and the resistor row. The VTUNE rows lie next to the resistor row, so that their gate resistors are close by. Pairs are drawn ABBA (M1 M2 M2 M1 M1 M2 M2 M1) with a dummy at each end, whose terminals all sit on VSS or on the well's net. Each varactor row holds eight units, P N N P P N N P, between two dummies, and the rows start with P, N, N, P and P in turn, so that the 20 units of each side share one centroid in both directions. A unit is one schematic instance, an lv PMOS of 80u by 0.24u in 16 fingers of 5 um. The script derives the rows from the unit count and the number of rows, and it stops if the two sides would not share a centroid. The bank and VCOMP MIMs stand in a column beside the rows.

The resistor row holds every segment of the gate and bank resistors side by side, the P side's on the left and the N side's as their mirror image on the right. Each side has its four VTUNE gate segments, its two VCOMP gate segments and its two bank resistors. Each 200 um gate segment is folded into six legs (five bends), so the row is 34 um tall and 67 um wide, and the bank resistors keep one bend. The nodes between the segments of one resistor are joined on Metal2 beside their contacts and take no track. A segment drawn straight or with an even number of bends ends at its top, and that terminal is taken on Metal2 into the gap on its right, from where it goes up to its track or down to the next segment. The two 245 um VTUNE well segments and the 200 um VCOMP divider resistor are folded the same way, the 122 um VCOMP well resistor with three bends, and the four stand in one row below the VCOMP well MIMs.

LVS reads each bend of an rppd PCell as 2w + ps of body, 1.18 um, and the kit's model takes 2w/1.85 + ps, 0.73 um. The script sets each leg halfway between the two, so that the length LVS compares and the resistance the benches simulate are both within 0.6 % of the schematic's value.

The horizontal gap between the top and bottom cores holds the tail group: one row of 32 units, ordered ABCDDCBA four times so that each core's units share one centroid. The three units of each core that the code switches are spread through the row, each followed by its drain switch. In the row's channel each core's tail net keeps to its own branches, with a VSS track between neighbouring cores, since tail nets side by side would couple the cores as a chain that the ring does not close. The tail lanes of B and C, which run to the right end of the row, lie next to the kick lanes, so that no tail lane runs along a kick lane for its whole length. The varactor well resistors and MIMs are on the right of the array.

## Wiring

Every terminal is taken up on Metal3 to a Metal2 track in the channel above its row, and the tracks run out to Metal4 trunks at the core's inner edge. Within a channel and among the trunks the P-side nets are mirrored on the N-side nets, so that each tank side sees the same neighbours. The trunks leave the core at its tail side, where Metal3 lanes in the gap carry the shared nets, or at its inner side edge for the ring links. The slots beside the P and N trunks are left empty, so that no ring link's trunk runs next to a tank trunk.

Every ring link crosses a gap of the same width on Metal4, with its jogs on Metal3: A to B and C to D through the vertical gap, D to A and B to C through the horizontal one. The links through the horizontal gap run down the CP and CN trunks of the core they feed and jog beside the core that drives them, B to C above the upper lanes and D to A below the lower lanes, so that the two lanes of each link stand equally far apart. The four link pins on a core's inner side edge are all drawn from the innermost of their trunks, so that every link carries the same Metal3 there.

The varactor rows space their channel tracks 1.8 um apart, against 0.8 um in the other rows, in the order well, P gate, N gate, well. At the routing pitch a row's gate tracks would take more capacitance than its units, and the coupling between the two gate nets counts twice for the tank's differential mode.

The VTUNE gate nets never leave the core, so they have no trunks. Each row's gtp and gtn tracks end at the row's last unit and run the other way, to two vertical Metal5 spines between the inner N-side column and the rows. The gtn spine joins that column's bottom plates beside it, and the gtp spine, 5 um further in, runs up into the bottom plate of a P-side MIM. The gate resistors' first terminals drop on Metal3 to the top VTUNE row's tracks, just below the resistor row. The gtp spine is the longer, so the gtn spine goes on below its lowest track beside its own MIMs by GTN_BALANCE.

The N bus reaches its trunk through a narrow Metal5 line along the tail side. The longer P bus and P trunk still weigh more, so the N bus carries the same Metal5 line under it from the tail side upwards, N_BALANCE long. The lengths of both balancing lines are set at the top of the script from the extracted netlist, so that each tank node and each VTUNE gate net of core A extracts within about 0.1 fF of its N counterpart. They must be set again when the core's floorplan changes.

The VCOMP gate trunks start at their lowest landing rather than at the tail side. The gcp trunk stands nine trunk pitches nearer the inner edge than gcn, so every gcn track runs on past its own trunk to gcp's, and both carry the same Metal2. The gcp trunk reaches GCP_BALANCE below its lowest track, which evens out the rest.

Wiring capacitance of each net in core A, summed over every capacitor that Magic extracts on it (extracted layout, build/magic/vco_ring.spice from `make layout`, with N_BALANCE at 101 um, GTN_BALANCE at 100 um and GCP_BALANCE at 8 um). Cores B, C and D differ from A by at most 0.43 fF, and their own P and N sides by at most 0.52 fF (tank nodes of core C).

| Net pair | P side | N side | P minus N |
|---|---|---|---|
| Tank node (AP, AN) | 304.96 fF | 304.97 fF | -0.01 fF |
| VTUNE gate (gtp, gtn) | 369.59 fF | 369.69 fF | -0.09 fF |
| VCOMP gate (gcp, gcn) | 315.86 fF | 316.10 fF | -0.24 fF |

Of each VTUNE gate net's 370 fF, 157 fF go to the well, 171 fF to the substrate, 23 to 26 fF to its own tank node across the coupling MIMs and 19 fF to the other gate net. The 20 units take about 141 fF of it, and the six bottom plates of the coupling MIMs about 140 fF by Magic's Metal5 coefficients (Design notes, Gate nets drawn again).

| Layer | Use |
|---|---|
| Metal1, Metal2 | device terminals and gate bars, channel tracks |
| Metal3 | drops to the tracks, lanes across the gap, link jogs |
| Metal4 | trunks, risers, ring links across the gaps |
| Metal5 | MIM bottom plates, VTUNE gate spines, N to its trunk, balancing lines |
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

The estimated wire loads and MIM bottom-plate estimates are gone from the schematic, since the extraction brings them. MIMs larger than the kit's 5625 um2 limit are drawn and written as equal parallel units (six of 49u for each VTUNE coupling capacitor, nine of 54.3u and four of 57.5u for the well capacitors). The coupling devices have fewer, wider fingers, so that their rows fit the core. Each varactor is 20 separate instances of one unit with rfmode=1, because the kit's RF card adds its parasitic resistances once an instance. The fixed MIM is gone. The VTUNE gate resistors are four series segments of 200 um and the VCOMP gate resistors two, and the VTUNE well resistor is two of 245 um, each segment a schematic instance of its own.

The coupling capacitors were eight units of 49u a side. With them the schematic held 209546 um2 of MIM, and DRC failed the kit's rule MIM.gR, the recommended ceiling of 174800 um2 of MIM on a chip, which no drawing of those sizes could pass. Six units a side brought the schematic to 171130 um2 of MIM, and with the present bank (2Ca 34.1u, Ca 28u) and VCOMP MIMs it holds 172709 um2, of which the 48 coupling units take 115248 um2.

## Merged netlist

Magic writes each of a unit's fingers as a device of its own. layout/merge_fingers.py merges them back into the schematic's units and gives each unit every parameter of its schematic instance other than geometry, rfmode among them, so that the schematic, the extraction and every bench hold the same unit. A unit whose schematic instance has no rfmode gets none.

## Results

From the layout described here. The bounding box is printed by `make layout`, DRC, LVS and the area figure come from `signoff run signoff/vco_ring.toml --only drc,lvs`, and the device counts are read from the merged netlist that `make layout` writes. The last sign-off run was made before the gate nets were drawn again, and on this layout only the tuning bench has run so far (Design notes, Gate nets drawn again).

| Item | Result |
|---|---|
| Bounding box of vco_ring | 901.5 um by 814.0 um, 0.734 mm2 (signoff's figure vco_ring.area_um2 is 7.3385e5 um2) |
| LVS | match, 597 devices and 22 ports |
| Merged netlist | 597 devices: 444 MOS, 85 MIMs and 68 rppd resistors |
| Varactor units with rfmode=1 | 320, 20 each for gtp, gtn, gcp and gcn in every core |
| DRC | no violation, MIM.gR included |
| `make layout` | 31 s |
