# Delay, offset and supply of the sized comparator

The sized comparator meets the hysteresis, prediction, supply and area rows of the specification on the extracted netlist, and misses the four delay rows and the offset row. This report gives the trade between those rows (DR12) as a table of the candidates tried, and the three recorded attempts and the analysis that show the delay rows out of reach in this topology at 150 uA (DR14). The offset row can be met alone, but only at more than twice the delay limit, so it is out of reach together with the delay rows.

## Where the delay goes

The delay bench on the extracted netlist of the committed design, split at the crossings of its internal nodes (`doc/studies/delay_marks.py ss_85c 0.5 ss_85c 0.85 tt_0c 0.65`, times from the crossing of vref by vp).

| corner | vref, V | edge | dp = dm, ns | vop = vom, ns | bo at vdd/2, ns | out at vdd/2, ns |
| --- | --- | --- | --- | --- | --- | --- |
| ss_85c | 0.5 | rise | 0.67 | 2.69 | 3.23 | 3.53 |
| ss_85c | 0.5 | fall | 0.73 | 3.05 | 3.70 | 4.05 |
| ss_85c | 0.85 | rise | 0.73 | 3.15 | 3.72 | 4.03 |
| ss_85c | 0.85 | fall | 0.23 | 2.99 | 3.63 | 3.97 |
| tt_0c | 0.65 | rise | 0.57 | 1.95 | 2.36 | 2.60 |
| tt_0c | 0.65 | fall | 0.51 | 2.15 | 2.69 | 3.00 |

The decision stage, from dp = dm to vop = vom, takes 2.0 to 2.8 ns at ss_85c, which is 57 to 70 % of the delay. The buffer takes 0.5 to 0.65 ns and the inverter 0.3 to 0.35 ns. The slew of the tail node from a high input, which Feasibility of the section 27.1 comparator at 150 uA (section What the runs showed) named as the cause of the worst falling edge, is over before dp and dm cross (0.73 ns).

The wiring is still the largest single part. The wiring study on the same views (`doc/studies/wiring_removed.py`) gives, at ss_85c with vref 0.85 V:

| netlist | wiring removed, fF | rise / fall, ns |
| --- | --- | --- |
| extracted | 0 | 4.03 / 3.97 |
| vop and vom wiring removed | 9.0 | 2.94 / 2.92 |
| every wiring capacitor removed | 131.7 | 2.42 / 2.65 |
| schematic | | 2.69 / 2.87 |

With every wiring capacitor removed the falling delay is 2.65 ns, over the 2.61 ns aim that the plan's 15 % margin leaves under 3 ns. No layout of these devices can therefore meet the delay rows with margin at ss_85c, and the devices themselves would have to change.

## Analysis

The losing decision node climbs from about 10 mV to the threshold of the cross-coupled device on the current left past the trip point, dI = (1 + r)/2 k g_m (od - V_trip). The overdrive is fixed at 20 mV, and V_trip at the worst corner is set by the spread of V_SPH, because V_SPH must stay above 6 mV (7 mV with the plan's margin) at ff_85c. With the committed r of 1.417 the spread is 8.2 mV at ff_85c to 13.4 mV at ss_85c with vref 0.85 V, which leaves 6.6 mV of drive at the worst corner. With g_m = 0.54 mS at ss_85c and k = 1, dI is about 4.3 uA. By hand, with about 12 fF on the node after extraction (5 fF of wiring and an estimated 7 fF of devices), a swing of 0.4 V takes about 1.1 ns, before the regeneration, the preamp and the buffer. The three ways to shorten it are each bounded.

- More drive past the trip point needs a smaller V_SPH at the worst corner. V_SPH falls with r at every corner together, and the floor at ff_85c is reached at r = 1.389 (cross_1.00 below, 7.05 mV).
- More decision current needs k g_m larger. k loads dp and dm with the gates of the copies (DR11), and g_m needs I_SS. The supply is 143.3 uA against 150 uA, so neither can grow by more than a few percent.
- Less capacitance on vop and vom is limited by the devices themselves once the wiring is at its floor, and any offset bought with decision-device area adds to it.

## Candidates

Each candidate is the committed design with the changes given, laid out by the project's generator, extracted with `signoff extract` and simulated on the extracted netlist (`doc/studies/delay_trade.py --cores 4`, offsets with `--offset`, signoff 1.6c, ngspice-45). Delays are rise / fall at ss_85c, the worst corner. V_SPH is given at its least (ff_85c, vref 0.65 V) and greatest (ss_85c, vref 0.85 V) corners. The supply is with out high and low at ff_85c with vref 0.85 V. Offset is |mean| + 3 sigma of 40 mismatch samples at tt_85c, which was the worse of the two offset corners in every sign-off run.

| candidate | changes | r | vref 0.5 V, ns | vref 0.65 V, ns | vref 0.85 V, ns | V_SPH, mV | supply, uA | offset, mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| committed | | 1.417 | 3.53 / 4.05 | 3.56 / 3.85 | 4.03 / 3.97 | 8.20 to 13.40 | 143.3 / 139.2 | 14.89 |
| first_cut_buffer | buffer mirror 4/0.5 um, inverter 2 and 4 um | 1.417 | 3.59 / 4.15 | 3.62 / 3.96 | 4.09 / 4.08 | 8.20 to 13.40 | 143.3 / 139.8 | |
| small_buffer_pair | MP1, MP2 0.5/0.2 um | 1.417 | 3.57 / 4.07 | 3.59 / 3.88 | 4.02 / 3.99 | 8.20 to 13.40 | 143.0 / 135.0 | |
| short_tail | MB0 and MB1 at L 1 um | 1.417 | 3.59 / 4.04 | 3.58 / 3.84 | 4.00 / 3.94 | 8.20 to 13.35 | 149.3 / 142.9 | |
| cross_1.00 | M6, M7 1.00 um | 1.389 | 3.38 / 3.87 | 3.40 / 3.67 | 3.75 / 3.69 | 7.05 to 11.90 | 143.3 / 139.2 | |
| cross_0.98 | M6, M7 0.98 um | 1.361 | 3.26 / 3.73 | 3.28 / 3.52 | 3.54 / 3.47 | 5.95 to 10.45 | 143.3 / 139.2 | |
| copies_1.5 | M3C, M4C 6 um (k = 1.5) | 1.417 | 3.29 / 3.76 | 3.31 / 3.56 | 3.60 / 3.53 | 7.70 to 12.20 | 170.1 / 161.7 | |
| copies_1.5_tail_40 | k = 1.5, I_SS 40 uA | 1.417 | 3.71 / 4.32 | 3.70 / 4.09 | 3.82 / 3.88 | 8.15 to 12.10 | 145.6 / 139.7 | |
| decision_1.5x | M5 to M8 1.5 times wider | 1.426 | 3.84 / 4.43 | 3.89 / 4.27 | 4.76 / 4.63 | 10.85 to 15.45 | 143.7 / 141.4 | |
| decision_l_0.45_cross_0.98 | M5 to M8 at L 0.45 um | 1.361 | 3.58 / 4.11 | 3.59 / 3.91 | 3.91 / 3.93 | 6.30 to 10.40 | 143.1 / 137.4 | 11.91 |
| decision_l_0.6 | M5 to M8 at L 0.6 um | 1.417 | 4.29 / 4.93 | 4.31 / 4.76 | 4.92 / 4.99 | 8.45 to 12.90 | 142.8 / 134.9 | 10.61 |
| decision_and_mirrors_l_0.6 | M5 to M8, loads and copies at L 0.6 um | 1.417 | 5.76 / 6.61 | 5.80 / 6.42 | 6.23 / 6.41 | 9.60 to 13.85 | 142.4 / 134.3 | 9.12 |

The committed design is the one that `indecomp size` wrote, with the buffer's mirror and the inverter halved after first_cut_buffer was measured. cross_0.98 and copies_1.5 are faster but miss the hysteresis and supply rows. The 40-sample offset of the committed design varies by about 0.6 mV between layouts (14.30 and 14.89 mV), because the order of the devices in the extracted netlist decides which device draws which sample.

## Delay rows: three attempts

The rows delay_rise, delay_fall, icmr_rise and icmr_fall share these attempts. Each worst figure is the worst of the rows at ss_85c on the extracted netlist.

| attempt | lever | worst delay before, ns | after, ns | run |
| --- | --- | --- | --- | --- |
| 1 | compact decision group: vop and vom wiring from 7.32 and 10.09 fF to 5.01 and 4.97 fF, bo from 11.81 to 4.75 fF | 5.36 | 4.15 | `signoff sim signoff/comparator.toml delay --corner ss_85c --at vref=0.5,0.85`, before and after the layout change |
| 2 | levers that do not load vop and vom: buffer mirror and inverter halved (kept), a smaller buffer pair and a shorter tail device (not kept) | 4.15 | 4.05 | the candidates first_cut_buffer, small_buffer_pair and short_tail against committed |
| 3 | drive and current past the trip point: r lowered until V_SPH reaches its floor at ff_85c, and k = 1.5 with I_SS cut to hold the supply | 4.05 | 3.87 | the candidates cross_1.00 and copies_1.5_tail_40 (4.32 ns) |

The best figure that keeps every other row met is 3.87 ns (cross_1.00, ss_85c, vref 0.5 V, falling edge), 29 % over the limit. The committed design gives 4.05 ns, because the sizing tool holds 7 mV of predicted V_SPH at every corner and its prediction reads 2 to 3 % under the trip bench, so it keeps r = 1.417. With every wiring capacitor removed the same views give 2.65 ns at ss_85c with vref 0.85 V, over the aim of 2.61 ns, so the rows are out of reach for this topology at this current, and a change of topology or of the current limit is needed to close them.

## Offset row: three attempts

| attempt | lever | offset at tt_85c, mV | worst delay, ns |
| --- | --- | --- | --- |
| 1 | M5 to M8 at L 0.45 um, r re-fitted to 1.361 | 11.91 | 4.11 |
| 2 | M5 to M8 at L 0.6 um | 10.61 | 4.99 |
| 3 | M5 to M8, loads and copies at L 0.6 um | 9.12 | 6.61 |

In strong inversion the input-referred mismatch of a device falls as 1/L at a fixed current, whatever its width, so each halving of a group's share of the offset doubles its gate capacitance on its node. Attempt 3 meets the 10 mV limit but not the 7 mV aim with the plan's 30 % margin, and its delay is 2.2 times the limit. The offset row is therefore reachable only by giving up the delay rows further, and the committed design keeps the delay side (DR12). Both rows stay on the pending list with these figures.
