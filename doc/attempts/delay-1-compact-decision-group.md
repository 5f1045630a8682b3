# Delay attempt 1: compact decision group

This is the first of the four records that the delay rows delay_rise, delay_fall, icmr_rise and icmr_fall carry as out of reach. It covers the layout of the decision group.

## Change

In the layout of commit d2b259d the decision devices were placed apart from the copies and the buffer pair. The decision devices M5 to M8 now hang from the top of the NMOS region, mirrored about the vertical axis, and face the copies M3C and M4C and the buffer pair across the NWell edge. Other nets keep their Metal2 off the group, and the vop and vom trunks keep 0.8 um from the ring. The design is that of commit d2b259d, sized by the earlier `indecomp size` loop, and its sizes were not changed.

## Runs

The wiring of each net is the sum of the capacitors that `signoff extract signoff/comparator.toml` writes on the net and on its NET__* pieces. The delays are from `signoff sim signoff/comparator.toml delay --corner ss_85c --at vref=0.5,0.85` on the extracted netlist. The layout before is that of commit d2b259d. The layout after is the compact one with the buffer of d2b259d, which is the candidate first_cut_buffer of Delay, offset and supply of the sized comparator (section Candidates).

| figure | before | after |
| --- | --- | --- |
| wiring on vop / vom, fF | 7.32 / 10.09 | 5.01 / 4.97 |
| wiring on bo, fF | 11.81 | 4.75 |
| ss_85c, vref 0.5 V, rise / fall, ns | 4.42 / 5.36 | 3.59 / 4.15 |
| ss_85c, vref 0.85 V, rise / fall, ns | 5.04 / 5.32 | 4.09 / 4.08 |

## What it shows

The worst delay fell from 5.36 to 4.15 ns, 38 % over the 3 ns limit. The wiring on vop and vom is now about that of the devices on them, and the Global sizing search of the comparator (section Wiring floor of vop, vom, bo and bd) puts its floor at about 2.6 fF a net. Layout alone does not close the rows. With the vop and vom wiring removed altogether, the design of commit db9f7b0, which has the same decision devices and the halved buffer mirror and inverter, still gives 2.94 / 2.92 ns at ss_85c with vref 0.85 V, only just under the limit (Delay, offset and supply of the sized comparator, section Where the delay goes).
