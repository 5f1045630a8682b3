# Delay attempt 2: buffer, decision ratio and copy ratio

This is the second record of the delay rows. It covers the levers that do not load vop and vom, and the drive left past the trip point, on the compact layout of attempt 1.

## Changes

Each candidate is the committed design with one change, laid out by the project's generator, extracted with `signoff extract` and simulated on the extracted netlist by `doc/studies/delay_trade.py` (signoff 1.6c, ngspice 45). The table of every candidate is in Delay, offset and supply of the sized comparator (section Candidates). The worst delay is the worst of both edges at ss_85c over vref 0.5, 0.65 and 0.85 V.

| candidate | change | worst delay, ns | row that it breaks |
| --- | --- | --- | --- |
| first_cut_buffer | the buffer of attempt 1 (mirror 4/0.5 um, inverter 2 and 4 um) | 4.15 | offset |
| committed | buffer mirror and inverter halved, which is kept | 4.05 | offset |
| small_buffer_pair | buffer pair 0.5/0.2 um | 4.07 | offset |
| short_tail | bias diode and tail at L 1 um | 4.04 | offset, and the supply is 149.3 uA |
| cross_1.00 | M6 and M7 1.00 um, r 1.389, V_SPH at its floor of 7.05 mV at ff_85c | 3.87 | offset |
| copies_1.5_tail_40 | copies 1.5 times wider (k = 1.5), I_SS cut to 40 uA to hold the supply | 4.32 | offset |

## What it shows

The best figure with the hysteresis, supply and area rows met is 3.87 ns (cross_1.00, ss_85c, vref 0.5 V, falling edge), 29 % over the limit. None of these candidates touches the decision devices, so each keeps the offset of the committed design, 14.9 mV against the 10 mV row. The supply is 143.3 uA against 150 uA, so current cannot buy the rest, and a copy ratio above 1 at equal supply is slower, as design-review finding DR11 found on the first cut.
