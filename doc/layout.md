# Layout of the comparator

The comparator is one cell, drawn by `indecomp layout` from its design file with the kit's SG13_dev PCells. Each device is a row of tiles, a tile being one PCell with its gate strap and its terminals brought out on Metal1 bars, and the rows stand inside tap rings. The regions are stacked from the bottom of the cell as below. Every pair of matched devices is mirrored about the vertical axis of the cell.

| region | ring | rows, from the bottom |
| --- | --- | --- |
| buffer tail (PMOS form only) | ntap, vdd | MBT and the pbias diode MB3 |
| NMOS | ptap, vss | the bias rows (MB0, MB2 in the PMOS form or the NMOS tail MBT in the NMOS form, an NMOS clamp, and MIN at one end with the predriver's MDN inside it, packed as they fit), and the decision row |
| PMOS | ntap, vdd | the copies row (M3C and M4C, then the buffer's PMOS devices, and MIP at one end with the predriver's MDP inside it), and the loads row (M3 and M4 about the clamp MC) |
| pair | ptap, vss | the lower pair row (BAAB, upside down), the upper pair row (ABBA), and two rows of the preamp tail MB1 |

The decision devices hang upside down from the top of the decision row and face the copies across the NWell edge, so that vop and vom stay in the gap between the two rows. The buffer's polarity decides which of its devices stand beside them.

| buffer form | in the decision row, beside M5 and M8 | in the copies row, beside M3C and M4C | tail |
| --- | --- | --- | --- |
| pmos | MN1 and MN2, the NMOS mirror load, upright | MP1 and MP2, the PMOS pair, gates toward the copies | MBT from pbias, in the buffer-tail region |
| nmos | MN1 and MN2, the NMOS pair, upside down with their gates toward M5 and M8 | MP1 and MP2, the PMOS mirror load | MBT from ibias, in the bias rows |

Rings of one supply are joined by a Metal2 bar 0.76 um wide over a ring side, vdd on the left and vss on the right. Without it the buffer-tail NWell would be a net of its own, and the pair's ring would reach the vss port only through the substrate, which the sign-off's LVS refuses. The bar reaches out under the NWell's overhang, where it costs no area. Vertical wires that pass the decision group run at the cell's edge, away from vop and vom, and every other net keeps its Metal2 off the group.

## Predriver

The output stage stands at one end of the first bias row (MIN) and of the copies row (MIP). Without a predriver it stands at the left end, on the side of the pair device on vop, which drives bo. With a predriver the pair device on vom drives bo, so the buffer's two halves and the output stage change sides together and stand at the right end. Each pair gate then stays beside the copy on its own net, and vop and vom keep their mirrored wiring. MDN and MDP stand 0.3 um inside MIN and MIP with their bi terminals facing the output inverter's gates, so that bi stays between the two. MIN and MDN hang from the top of their row, which puts bo, bi and out in the channel under the decision row, one row nearer the buffer pair. With the output stage on the right, ibias comes up the left edge, so MB1 turns its gate to the left. The bias devices stand beside the output stage or in rows of their own, whichever stacks lower.

The predriver makes the cell taller but no wider, because bi adds a trunk to two channels. The design of 166495f (61c010e7ad5e, tests/cases/comparator_before_supply.json) covered 1894.7 um2 in its own sign-off run at commit 4ad2a70, and the area of the committed design is in Sign-off figures of the comparator, section Rows. The wiring below is from `signoff extract` and `.venv/bin/python doc/studies/net_wiring.py` on the views of the design of 166495f and of the committed design (9a98a291eac8).

| net | 166495f, fF | committed, fF |
| --- | --- | --- |
| bo | 5.13 | 4.28 |
| bi | | 3.30 |
| out | 4.23 | 3.45 |
| bd | 7.77 | 7.96 |
| vop | 6.93 | 6.97 |
| vom | 6.97 | 6.98 |
| tail | 25.85 | 25.67 |
| ibias | 44.42 | 46.47 |
| all wiring | 175.89 | 179.44 |

A design without a predriver is drawn as before, byte for byte. tests/test_layout.py holds the output stage at its edge on the side of the device that drives bo, in both buffer forms, and keeps the Metal2 of bo, bi and out on that side.

## Preamp nets

After vop and vom, the preamp drains cost the most delay. On the extracted netlist of the design before the global search, 5 fF more on each of dp and dm lengthens the delay at ss_85c by 40 to 74 ps (Measurements, below). The layout keeps them short in three ways:

- The lower pair row hangs upside down, so that the gates and drains of both rows meet in the one channel between the rows. Each half of the pair joins its four drains on one trunk there, and its sources face outward. The pair keeps its common centroid, because each row holds one unit of M1 and one of M2 on each side of the axis.
- The loads and the clamp stand in the top row of the NWell, just under the pair's ring, and the copies stand under them. A drain trunk of the pair drops once through the lower pair row to the loads, and the gates of the copies take it one row further down.
- The tail device MB1 stands in two rows above the pair, inside the pair's ring, so that the tail node never leaves it. Its bias ibias comes up the cell's edge from MB0. A few femtofarads of coupling onto ibias move it little, because MB0, MB1 and MB2 of the committed design put about 142 um2 of gate on that node.

The PMOS buffer's tail and MB3 have an NWell of their own below the NMOS region, because anywhere in the main NWell they would stand between the loads and the copies and lengthen dp and dm. bt then runs up the cell's edge, and on the design before the global search its wiring grew from 7.2 to 18.9 fF, which cost nothing (Measurements, below).

## Measurements

The before figures are from the views of commit 03a5a05 and the after figures from the views of commit 5104a82, both of the design before the global search (b72b50b87a7f, tests/cases/comparator_before_search.json, whose sizes the design file of 03a5a05 holds without the buffer's polarity field), with signoff 1.6c and ngspice-45. The wiring is from `signoff extract signoff/comparator.toml comparator` and `.venv/bin/python doc/studies/net_wiring.py build/extracted/comparator.spice`, which sums the pieces of each net and counts a capacitor between two nets on both.

| net | before, fF | after, fF |
| --- | --- | --- |
| tail | 32.39 | 20.34 |
| dp | 16.93 | 15.38 |
| dm | 18.30 | 16.65 |
| vp | 11.35 | 10.50 |
| vm | 12.21 | 9.19 |
| vop | 5.00 | 5.01 |
| vom | 4.97 | 4.98 |
| bo | 4.08 | 4.11 |
| bd | 7.19 | 7.19 |
| bt | 7.21 | 18.88 |
| out | 3.04 | 4.04 |
| ibias | 25.31 | 35.04 |
| pbias | 18.55 | 14.04 |
| vdd | 29.61 | 39.21 |
| vss | 67.27 | 68.49 |
| all wiring | 131.71 | 136.52 |

The delays at ss_85c, the corner of every worst delay, are from `signoff sim signoff/comparator.toml delay --corner ss_85c --at vref=0.5,0.65,0.85 --at od=0.02 --samples 0` before, and from the sign-off run on the views of commit 5104a82 after (Sizing of the comparator, section Design before the global search). Both are on the extracted netlist.

| vref | rise before, ns | rise after, ns | fall before, ns | fall after, ns |
| --- | --- | --- | --- | --- |
| 0.5 V | 3.533 | 3.529 | 4.046 | 3.955 |
| 0.65 V | 3.561 | 3.552 | 3.852 | 3.771 |
| 0.85 V | 4.027 | 4.005 | 3.972 | 3.919 |

The midpoint of the two trip points at ss_85c with vref 0.85 V and no mismatch (`signoff sim signoff/comparator.toml trip --corner ss_85c --at vref=0.85 --samples 0`, on the extracted netlist) moves from 0.25 mV before to 0.35 mV after. This systematic offset shifts the rising and falling delays apart, because the drive left past each trip point is 20 mV less that trip point.

### Sensitivities

Each case adds capacitors to vss inside a copy of an extracted netlist and runs the delay at ss_85c at the three vrefs, through a configuration that names the copy as the schematic.

| added | on the netlist of | change of the six delays |
| --- | --- | --- |
| 10 fF on bt | commit 03a5a05 | -2.6 to -14.2 ps |
| 20 fF on bt | commit 5104a82, at every corner and vref of the four delay rows (36 delays) | -20.3 to -1.6 ps |
| 12 fF on the tail | variant 1 below | +0.3 to +6.5 ps |
| 5 fF on each of dp and dm | variant 1 below | +39.5 to +74.4 ps |

### Variants

These were edits of the generator on top of commit 03a5a05, measured with the commands above and not kept, so their figures can't be rebuilt from the repository. The worst delay is over both edges at ss_85c and the three vrefs, and the midpoint is the systematic offset above.

| variant | tail, fF | dp, fF | dm, fF | worst delay, ns | midpoint, mV |
| --- | --- | --- | --- | --- | --- |
| 1: MB1 in the pair's ring, loads row upside down, buffer tail in its own NWell | 20.03 | 16.55 | 17.74 | 4.102 (rise, 0.85 V) | 0.55 |
| 2: as 1, with the lower pair row upside down | 21.80 | 16.68 | 15.47 | | |
| 3: as 1, with the passing wires taking the two edges in turn | 22.82 | 16.57 | 17.75 | | |
| 4: as 3, with 0.5 um between the trunks | 21.70 | 16.06 | 17.92 | | |
| 5: as 1, with the loads row upright | 20.02 | 16.07 | 17.40 | 4.047 (rise, 0.85 V) | 0.40 |
| 6: as 5, with the lower pair row upside down | 20.34 | 15.38 | 16.65 | 4.006 (rise, 0.85 V) | 0.30 |
| 7: as 6, with a 0.2 um Metal2 bar joining the rings of each supply | 20.34 | 15.38 | 16.65 | 4.004 (rise, 0.85 V) | |
| kept in 5104a82: as 7, with the bar 0.76 um wide | 20.34 | 15.38 | 16.65 | 4.005 (rise, 0.85 V) | 0.35 |

Variant 3 put ibias beside bo (3.87 fF between them) and took bo from 4.1 to 8.0 fF, so the passing wires keep their first free place at the edge. The loads row upside down (variants 1 to 4) put the gates of the copies a row further from the drains of the pair than it saved on the loads. Variant 6 failed the sign-off's LVS, because the pair's ring reached the vss port only through the substrate once MB1 stood in it. Variants 1 to 5 have the same rings and were not run through it. With the 0.2 um bar of variant 7, MB1's sources sat 0.97 mV above MB0's at ss_85c with vref 0.85 V on the extracted netlist, and the 0.76 um bar of 5104a82 brought that to 0.45 mV.
