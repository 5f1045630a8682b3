# Delay, offset and supply of the sized comparator

The comparator sized by the global search meets every binding row of the specification on the extracted netlist except the four delay rows, which carry out_of_reach in the locked limits with the records under doc/attempts (Sign-off figures of the comparator, section Rows). This report gives the trade between delay and offset (DR12, DR20) as the front of that search, and keeps the candidates that were tried on the design of commit db9f7b0, whose sizes are those of the design before the search. They show where the delay of that design went.

## Front of the search

The front is every feasible candidate of the global run and its refinement (Sizing of the comparator, section Runs) that no other candidate beats on both worst delay and offset model. Feasible means V_SPH of 7 to 15 mV at six corners and three vrefs, supply under 147 uA, 2 mV of headroom on the input pair, the preamp tail, the copies and the buffer tail, the upper trip point at 3 sigma under 20 mV and the area under 4000 um2, all measured in the search. The worst delay is the search's figure on the lumped extracted netlist, the worst of the ten delays at ss_85c with vref 0.5, 0.65 and 0.85 V, at fs_85c with vref 0.85 V and at sf_85c with vref 0.5 V. The supply is at ff_85c, the worst of vref 0.5 and 0.85 V and of both output states. The pooled offset is the larger of tt_0c and tt_85c over three seeds of 40 samples on each point's full extracted netlist. The table is sizing.search.front of the design file of 166495f, kept as tests/cases/comparator_before_supply.json, and the plot is doc/trade-front.svg (`python3 doc/front_plot.py`). Every point of this front has a single inverter on bo, and the supply is that of the bench of 50 mV.

| point | run, evaluation | worst delay, ns | offset model, mV | pooled offset, mV | supply, uA | area, um2 |
| --- | --- | --- | --- | --- | --- | --- |
| e75e96cdb3ce | refinement, 640 | 6.207 | 7.75 | 7.41 | 145.2 | 1745.9 |
| 384ae4b22a51, the design of 166495f | refinement, 624 | 6.056 | 7.82 | 7.82 | 145.1 | 1894.7 |
| 6dcaf365b8e8 | refinement, 573 | 5.976 | 8.16 | 8.17 | 146.2 | 1883.3 |
| 55d6da13cd56 | refinement, 617 | 5.974 | 8.34 | 9.19 | 145.0 | 1889.7 |
| c4ba4a7ae39e | refinement, 594 | 5.884 | 8.43 | 8.62 | 140.8 | 1737.8 |
| d776dbfe5702 | refinement, 565 | 5.716 | 9.58 | | 146.2 | 1698.1 |

![worst delay against offset](trade-front.svg)

Every point of the front has the PMOS buffer and draws within 7 uA of the 147 uA constraint, so the front is at the supply limit. 384ae4b22a51 is the fastest whose pooled offset meets the aim of 8.1 mV. The committed design is that point with a predriver, which takes 5.566 ns on the same delay cases (Sizing of the comparator, section Supply inside the hysteresis window). 6dcaf365b8e8 is 80 ps faster and misses the aim by 0.07 mV. Along the front, 1 mV less pooled offset costs about 0.3 ns. The global run alone reached 6.26 ns at a model of 9.15 mV and 7.53 ns at 8.41 mV, so the refinement moved the front by about 1.5 ns near the aim.

The front lies 1.5 to 2 ns behind the points of the earlier studies at the same offset (4.41 ns at 9.66 mV for r441 of Global sizing search of the comparator, 4.11 ns at 10.18 mV for n06p of NMOS-input buffer with strong-inversion decision devices). Those points did not hold the headroom constraints, which the design before the search missed by up to 112 mV (Crossings of the sized comparator, as committed in 9962539), and did not include the delay cases at the crossings. The delay rows stay out of reach, and the committed design's delays are in Sign-off figures of the comparator (section Rows).

## Where the delay goes

The delay bench on the extracted netlist of the design of commit db9f7b0, split at the crossings of its internal nodes (`doc/studies/delay_marks.py ss_85c 0.5 ss_85c 0.85 tt_0c 0.65` at that commit, times from the crossing of vref by vp). That design has the sizes of the design before the search (tests/cases/comparator_before_search.json) on the compact decision group, before the preamp nets were drawn short, and its views are those of the column before in Layout of the comparator (section Measurements).

| corner | vref, V | edge | dp = dm, ns | vop = vom, ns | bo at vdd/2, ns | out at vdd/2, ns |
| --- | --- | --- | --- | --- | --- | --- |
| ss_85c | 0.5 | rise | 0.67 | 2.69 | 3.23 | 3.53 |
| ss_85c | 0.5 | fall | 0.73 | 3.05 | 3.70 | 4.05 |
| ss_85c | 0.85 | rise | 0.73 | 3.15 | 3.72 | 4.03 |
| ss_85c | 0.85 | fall | 0.23 | 2.99 | 3.63 | 3.97 |
| tt_0c | 0.65 | rise | 0.57 | 1.95 | 2.36 | 2.60 |
| tt_0c | 0.65 | fall | 0.51 | 2.15 | 2.69 | 3.00 |

The decision stage, from dp = dm to vop = vom, takes 2.0 to 2.8 ns at ss_85c, which is 57 to 70 % of the delay. The buffer takes 0.5 to 0.65 ns and the inverter 0.3 to 0.35 ns. The slew of the tail node from a high input, which Feasibility of the section 27.1 comparator at 150 uA (section What the runs showed) named as the cause of the worst falling edge, is over before dp and dm cross (0.73 ns).

The wiring is still the largest single part. The wiring study on the same views (`doc/studies/wiring_removed.py` at commit db9f7b0) gives, at ss_85c with vref 0.85 V:

| netlist | wiring removed, fF | rise / fall, ns |
| --- | --- | --- |
| extracted | 0 | 4.03 / 3.97 |
| vop and vom wiring removed | 9.0 | 2.94 / 2.92 |
| every wiring capacitor removed | 131.7 | 2.42 / 2.65 |
| schematic | | 2.69 / 2.87 |

Both wiring-removed netlists are under the 3 ns limit, so these runs alone do not show the delay rows out of reach. They show that no layout of these devices meets the rows with the plan's 15 % margin (an aim of 2.61 ns) at ss_85c, and that the devices themselves would have to change. Removing the wiring of vop and vom alone brings the worst case to the limit. The extracted netlist with every wiring capacitor removed is faster than the schematic, which is also true of the first cut (Studies of the first cut, section Delay without the wiring), and the cause is not known (``own:extracted_faster_than_schematic``).

## Analysis

The analysis is of the design of commit db9f7b0. The losing decision node climbs from about 10 mV to the threshold of the cross-coupled device on the current left past the trip point, dI = (1 + r)/2 k g_m (od - V_trip). The overdrive is fixed at 20 mV, and V_trip at the worst corner is set by the spread of V_SPH, because V_SPH must stay above 6 mV (7 mV with the plan's margin) at ff_85c. With r = 1.417 of that design the spread is 8.2 mV at ff_85c to 13.4 mV at ss_85c with vref 0.85 V (row db9f7b0 of section Candidates), which leaves 6.6 mV of drive at the worst corner.

This hand calculation takes g_m = 0.5387 mS for one input device at ss_85c (Studies of the first cut, section Input pair at balance, whose pair and tail current are within 4 % of those of that design) and k = 1.

| quantity | value |
| --- | --- |
| dI = (1 + 1.417)/2 x 0.5387 mS x 6.6 mV | 4.3 uA |
| time per femtofarad on the node for a swing of 0.4 V | 0.093 ns/fF |
| wiring on vop and on vom (``signoff extract signoff/comparator.toml`` at commit db9f7b0, pieces summed per net) | 5.0 and 4.97 fF |
| climb on the wiring alone | 0.46 ns |

The devices on the node add their own capacitance, so the climb is longer than 0.46 ns, and it comes before the regeneration, the preamp and the buffer. The three ways to shorten it are each bounded.

- More drive past the trip point needs a smaller V_SPH at the worst corner. V_SPH falls with r at every corner together, and the floor at ff_85c is reached at r = 1.389 (cross_1.00 below, 7.05 mV).
- More decision current needs k g_m larger. k loads dp and dm with the gates of the copies (DR11), and g_m needs I_SS. That design draws 143.3 uA at ff_85c with vref 0.85 V against the 150 uA limit, so neither can grow by more than a few percent.
- Less capacitance on vop and vom is limited by the devices themselves once the wiring is at its floor, and any offset bought with decision-device area adds to it.

## Candidates

Each candidate is the design of commit db9f7b0 with the changes given, laid out by the project's generator of that commit, extracted with `signoff extract` and simulated on the extracted netlist (`doc/studies/delay_trade.py --cores 4` at commit db9f7b0, offsets with `--offset`, signoff 1.6c, ngspice-45). The script starts from designs/comparator.json and prints it unchanged as the row committed, named db9f7b0 here. Run at a later commit, it starts from the design of that commit. Delays are rise / fall at ss_85c, the worst corner. V_SPH is given at its least (ff_85c, vref 0.65 V) and greatest (ss_85c, vref 0.85 V) corners. The supply is with out high and low at ff_85c with vref 0.85 V. Offset is |mean| + 3 sigma of 40 mismatch samples at tt_85c, which was the worse of the two offset corners in every sign-off run.

| candidate | changes | r | vref 0.5 V, ns | vref 0.65 V, ns | vref 0.85 V, ns | V_SPH, mV | supply, uA | offset, mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| db9f7b0 | none | 1.417 | 3.53 / 4.05 | 3.56 / 3.85 | 4.03 / 3.97 | 8.20 to 13.40 | 143.3 / 139.2 | 14.89 |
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

The sizes of db9f7b0 are those that the earlier `indecomp size` loop wrote, with the buffer's mirror and the inverter halved after first_cut_buffer was measured, and they are the sizes of the design before the search. cross_0.98 and copies_1.5 are faster but miss the hysteresis and supply rows. The same input pair, loads, copies and decision devices read 14.30 mV of 40-sample offset in the sign-off run of commit a4d3025, on the layout before the compact decision group, and 14.89 mV here, because the order of the devices in the extracted netlist decides which device draws which sample.

## Delay rows: the records

The rows delay_rise, delay_fall, icmr_rise and icmr_fall carry out_of_reach in the locked limits, with four records under doc/attempts. The first two are the runs of this report, and the last two quote the studies of the second review.

| record | attempt | run | worst delay, ns |
| --- | --- | --- | --- |
| Delay attempt 1 | compact decision group | ``signoff extract`` and ``signoff sim ... delay`` at ss_85c, before and after | 5.36 to 4.15 |
| Delay attempt 2 | buffer, decision ratio and copy ratio | the candidates above | 4.05, and 3.87 for cross_1.00 |
| Delay attempt 3 | 19 sizes searched, each candidate extracted | Global sizing search of the comparator | 2.82 at 22.6 mV of offset, 4.41 with the offset row met |
| Delay attempt 4 | NMOS-input buffer, long decision devices, k = 1.3 | NMOS-input buffer with strong-inversion decision devices | 3.94 or more, 4.1 to 4.8 near 10 mV |

The runs of this report show what the decision devices of the design of db9f7b0 can reach. That design gives 4.05 ns, and the best candidate that keeps the hysteresis, supply and area rows gives 3.87 ns (cross_1.00), with the offset of that design. The loop that sized it kept r = 1.417, because it held 7 mV of predicted V_SPH at every corner and its prediction read 2 to 3 % under the trip bench. What every sizing of the topology can reach is shown by the global searches alone: the study's, without the headroom constraints, and the project's, whose point 384ae4b22a51 took 6.13 ns at ss_85c with vref 0.5 V in the sign-off run of 166495f. The committed design is that point with a predriver, and its delays are in Sign-off figures of the comparator (section Rows).

## Offset row: three attempts

The three attempts are candidates of section Candidates, on the design of commit db9f7b0.

| attempt | lever | offset at tt_85c, mV | worst delay, ns |
| --- | --- | --- | --- |
| 1 | M5 to M8 at L 0.45 um, r re-fitted to 1.361 | 11.91 | 4.11 |
| 2 | M5 to M8 at L 0.6 um | 10.61 | 4.99 |
| 3 | M5 to M8, loads and copies at L 0.6 um | 9.12 | 6.61 |

In strong inversion the input-referred mismatch of a device falls as 1/L at a fixed current, whatever its width, so each halving of a group's share of the offset doubles its gate capacitance on its node. Attempt 3 meets the 10 mV limit but not the aim of 7.69 mV that the loop which sized that design held (the limit over 1.3, from its 30 % margin), and its delay is 2.2 times the limit. With the other sizes of that design held, the offset row is therefore reachable only by giving up delay, and that design was sized for the delay side (DR12). The global search of the study met the offset row at 4.41 ns by changing every size together (Delay attempt 3). Since the second review the design keeps the offset row and lets the delay rows stand out of reach (DR20). The present search aims at 8.1 mV pooled over three seeds (section Front of the search), and the committed design meets the offset row (Sign-off figures of the comparator, section Rows).
