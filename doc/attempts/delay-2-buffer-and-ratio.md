# Delay attempt 2: buffer, decision ratio and copy ratio

This is the second record of the delay rows. It covers the levers that do not load vop and vom, and the drive left past the trip point, on the compact layout of attempt 1.

## Changes

Each candidate is the design of commit db9f7b0 with one change, laid out by the project's generator, extracted with `signoff extract` and simulated on the extracted netlist by `doc/studies/delay_trade.py` at that commit (signoff 1.6c, ngspice 45). The design of db9f7b0 has the sizes of the design before the search (tests/cases/comparator_before_search.json) on the compact layout of attempt 1. The table of every candidate is in Delay, offset and supply of the sized comparator (section Candidates). The worst delay is the worst of both edges at ss_85c over vref 0.5, 0.65 and 0.85 V.

| candidate | change | worst delay, ns | row that it breaks |
| --- | --- | --- | --- |
| first_cut_buffer | the buffer of attempt 1 (mirror 4/0.5 um, inverter 2 and 4 um) | 4.15 | offset |
| db9f7b0 | none, with the buffer mirror and inverter halved as in that design | 4.05 | offset |
| small_buffer_pair | buffer pair 0.5/0.2 um | 4.07 | offset |
| short_tail | bias diode and tail at L 1 um | 4.04 | offset, and the supply is 149.3 uA |
| cross_1.00 | M6 and M7 1.00 um, r 1.389, V_SPH at its floor of 7.05 mV at ff_85c | 3.87 | offset |
| copies_1.5_tail_40 | copies 1.5 times wider (k = 1.5), I_SS cut to 40 uA to hold the supply | 4.32 | offset |

## What it shows

The best figure with the hysteresis, supply and area rows met is 3.87 ns (cross_1.00, ss_85c, vref 0.5 V, falling edge), 29 % over the limit. The offset of these candidates was not run. None of them gives the decision devices more area, and those devices carry most of the offset (Studies of the first cut, section Offset by device group), so each is taken to keep the offset of the design of db9f7b0, 14.89 mV at tt_85c against the 10 mV limit. That design draws 143.3 uA at ff_85c with vref 0.85 V against the 150 uA limit, so current cannot buy the rest, and a copy ratio above 1 at equal supply is slower, as design-review finding DR11 found on the first cut.
