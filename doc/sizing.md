# Sizing of the comparator

The comparator in designs/comparator.json is sized by `indecomp size` (module `indecomp.search`, with the models of `indecomp.sizing`). The command searches every size of the design file and both buffer forms with a differential evolution, lays each candidate out, extracts it with `signoff extract` and runs its delay cases on the extracted netlist, and pools the offset of the points of the front nearest the aim. The committed design is point 3461e7a08871 of the loop of section Supply inside the hysteresis window, which is point 384ae4b22a51 of the refinement below with a predriver, with the PMOS buffer of Figure 27.9.

## Commands

| command | does |
| --- | --- |
| `indecomp gmid` | sweeps sg13_lv_nmos and sg13_lv_pmos at every corner of signoff/comparator.limits.toml into build/gmid |
| `indecomp size` | the loop from the committed design: 16 evaluations within 10 % of each range around it, and the pooled offset of one point |
| `indecomp size --span 0 --evaluations N ...` | the global search over every range |
| `make size` | fresh tables, then the loop |
| `make search` | fresh tables, then the global search and the refinement of section Runs |

The tables hold ID/W, gm, gds, gmb, cgg and cdd per um of width, over gate lengths of 0.13, 0.2, 0.3, 0.4, 0.45, 0.5, 0.6, 0.75, 1 and 2 um, finger widths of 0.15 to 5 um, |VGS| and |VDS| from 0 to 1.2 V in 25 mV steps and |VSB| from 0 to 0.8 V. The finger width is an axis of its own, because at 0.3 um the current per width of a finger differs from that of a 1 um finger by up to 6 %, and by corner. The tables are built, never committed. `indecomp gmid --workers 6` took 49.8 s and 4.1 CPU-minutes (3 min 53.6 s user and 12.7 s system, `time`) for the ten lengths.

## Prediction of V_SPH

V_SPH = (I_SS / g_m) (r_eff - 1) / (r_eff + 1) is evaluated at each corner and vref with these parts.

| quantity | taken from |
| --- | --- |
| I_SS | MB1 at the gate voltage of MB0 carrying ibias, at the drain voltage of the tail node |
| tail node | solved with I_SS, so that each input device carries I_SS/2 at vgs = vref minus the tail node, with the body effect |
| g_m | one input device at I_SS/2 at that bias |
| share of the difference current | g_L / (g_L + g_ds + 2 g_clamp), with g_L = gm + gds of a load, g_ds of an input device and g_clamp of the clamp at zero drain-source voltage |
| r_eff | the fold of the decision circuit, below |

The fold is found by walking the state with vop high as vom rises, holding i_op + i_om = I_SS. At each vom the high node is solved so that the copies deliver what M5 and M6 draw from vop and M8 and M7 draw from vom, each device and copy at its own drain voltage. r_eff is the largest ratio i_om / i_op of the preamp currents along the walk. A ratio that never passes 1 before the two nodes meet gives no hysteresis. With square-law devices, no output conductance and ideal copies the fold is exactly beta_B / beta_A, and the worked case of section 27.1 (I_SS 40 uA, g_m 150 uA/V, r 1.2) gives 24.2 mV. The preamp currents themselves follow equation (27.1), or the large-signal relation of the differential pair in OTA-Based High Frequency CMOS Multiplier and Squaring Circuit, section II, where the supply bench's 50 mV input is modelled.

The share of the difference current matters at the top of the input range, where an input pair out of saturation loses it. On the first cut at ss_85c with vref 0.85 V the share is 0.661 against 0.763 at vref 0.65 V, and it raises the predicted V_SPH from 9.73 to 14.71 mV, against 14.15 mV from the trip bench on the schematic (`indecomp.sizing.predict` on tests/cases/first_cut_design.json with fresh tables, and benches/trip.sp on its netlist).

| corner | predicted, mV | schematic, mV | error |
| --- | --- | --- | --- |
| tt_0c | 8.98 | 9.05 | -0.7 % |
| tt_85c | 9.29 | 9.35 | -0.6 % |
| ss_0c | 9.46 | 9.55 | -0.9 % |
| ss_85c | 10.40 | 10.45 | -0.5 % |
| ff_0c | 8.23 | 8.35 | -1.4 % |
| ff_85c | 7.75 | 7.85 | -1.3 % |

The table is at vref 0.65 V for the committed design. The predicted column is sizing.vsph_mv of designs/comparator.json, and the schematic column the loop's supply runs of the same point (sizing.search.figures), whose sweeps are those of the trip bench. Against the trip bench on the extracted netlist benches/trip_post.py computes the row hysteresis_prediction, whose figure at each corner is in Sign-off figures of the comparator, section By corner.

## Search

Each candidate is a vector of 23 sizes, and `indecomp.search.decode` turns it into a design. The cross-coupled width is not searched, because it follows from the least V_SPH.

| size | range | drawn as |
| --- | --- | --- |
| buffer form | pmos or nmos | the buffer pair, its mirror load and its tail of that form |
| MB0 width | 8, 12, 16 or 24 um at L 2 um | fingers of at most 4 um. It sets the saturation voltage of every mirror from ibias |
| I_SS | 34 to 52 uA | MB1 at the length of MB0, scaled from MB0 by I_SS over ibias |
| input pair | 20 to 64 um, L 0.2 to 0.6 um, fingers of 2 to 5 um | a multiple of 4 fingers, for the common centroid |
| loads M3, M4 | 2 to 16 um, L 0.13 to 0.5 um | fingers of at most 2.5 um |
| copy ratio k | 1.0 to 1.6 | M3C and M4C at k times the load width, at the load length |
| clamp MC | 0.3 to 2 um, L 0.3 to 1 um | one finger |
| decision diodes M5, M8 | fingers of 0.15 to 0.8 um, L 0.2 to 1 um, 1 or 2 fingers | M6 and M7 at the same length and fingers |
| buffer tail | 8 to 24 uA, the tail's own current | the PMOS form's MBT at L 1 um copies MB3 of the pbias branch (MB2 2/2 um, MB3 4/1 um), the NMOS form's copies MB0 at L 2 um, each drawn to the current of the model below |
| buffer pair and load | 0.5 to 3 um each, pair L 0.13 to 0.3 um, load L 0.3 to 1 um | two fingers from 1 um (pair) and over 2 um (load) |
| inverter | NMOS 0.5 to 3 um, PMOS 1 to 4 um, L 0.13 um | two fingers over 2 um |
| predriver | NMOS 0.15 to 1 um, PMOS 0.15 to 1.5 um, L 0.13 um | one finger. A start design without a predriver starts from the least |

The lengths are those of the gm/ID tables, which gained 0.45 and 0.6 um for this search. Every length the search can choose is held against the tables by tests/test_search.py.

The buffer tail current is the current of MBT at balance, the mean of tt_0c and tt_85c, which `indecomp.sizing.buffer_tail_current` reads from the tables. In the PMOS form MB2 copies ibias from MB0 into the pbias branch at a drain voltage of vdd less MB3's diode voltage, about 0.77 V, while MB0's own drain sits at its gate, 0.26 to 0.33 V. In weak inversion that difference moves MB2's current away from the ratio of widths by 1.6 to 9.4 % as MB0 grows from 8 to 24 um (operating points at tt and 27 C). The model therefore takes MB2 at MB0's gate voltage and at its own drain voltage, and MBT at the ratio of MB3. The NMOS form's tail copies MB0 with its drain on the pair's common source, which the model solves at balance with the copies' current in the decision devices. `decode` draws the tail at the width of the ideal ratio and scales it until the model gives the asked current within 1 %, keeping the fingers of the ideal width. An earlier decode drew 1.6 um of PMOS tail a microampere, which holds only with MB0 at 8 um, so the design of 166495f, with MB0 at 12 um, was recorded with a 13.8 uA tail that carries 9.43 uA (operating point at tt and 27 C). `test_the_decoded_tail_carries_its_current` holds an operating point at tt and 27 C within 5 % of a 16 uA tail for each MB0 width and both forms, and the runs of this change fell within 3.4 %. Between tt_0c and tt_85c the tail's current moves by 5.9 to 8.9 %, and each end lies up to 6.8 % from the asked current.

### Evaluation

A candidate goes through these steps in a worker process of its own, each ngspice run on one thread in a folder of its own.

1. The offset model (3 sigma, the larger of tt_0c and tt_85c) is taken with the cross-coupled width that the model fits to 7.4 mV. A candidate more than 2 mV over the model limit runs nothing more.
2. The cross-coupled finger is fitted on the trip bench at ff_85c with vref 0.5, 0.65 and 0.85 V, where V_SPH is least. The model gives the first width, and up to two more widths correct the model's scale by the ratio of the aim to the least figure. The narrowest finger whose least figure reaches 7 mV is kept.
3. The schematic runs the supply bench at the six corners and the three vrefs, whose sweeps are those of the trip bench and give V_SPH and the largest current in each state of out from one run, and the headroom decks (benches/headroom_vrefs.sp and benches/headroom_vrefs_nmos_buffer.sp, which give V_DS - V_DSAT of each device at the three vrefs in one run) at the six corners and at sf and fs at 0 and 85 C.
4. When the penalties of step 3 stay under 4 ns, the candidate is laid out by the project's generator and extracted with `signoff extract`. The extracted netlist is lumped (resistors shorted, the pieces NET__* of each net merged, each device finger and capacitor kept), and the delay runs on it at ss_85c with vref 0.5, 0.65 and 0.85 V, at fs_85c with vref 0.85 V and at sf_85c with vref 0.5 V. The deck benches/delay_search.sp is benches/delay.sp with shorter windows before the rising step and after each edge.

Trip points and supply run on the schematic, because their DC figures equal the extracted ones (Global sizing search of the comparator, section Evaluator).

### Constraints and objective

| constraint | limit | penalty |
| --- | --- | --- |
| V_SPH at six corners and three vrefs | 7 to 15 mV | 1 ns/mV |
| largest static current of the supply bench at six corners and three vrefs, out high and low | under 147 uA | 0.5 ns/uA |
| V_DS - V_DSAT of M1 and M2 at vref 0.85 V, of MB1 at vref 0.5 V (tt, ss, ff, sf and fs at 0 and 85 C), of M3C, M4C and MBT at the six corners and three vrefs | at least 2 mV | 0.1 ns/mV, summed over the four groups |
| upper trip point at 3 sigma: V_SPH at tt_0c and tt_85c plus the offset model | under 20 mV | 1 ns/mV |
| area, bounding box of the GDS | 4000 um2 | 0.002 ns/um2 |
| offset model | the model limit, 9.5 mV | 2 ns/mV |
| a figure that was not measured | | 5 ns |

The objective is the worst of the ten extracted delays plus the penalties. A candidate without delays scores 10 ns plus its penalties, and one that fails (a table read out of range, a layout or a run that fails) scores 50 ns. The 2 mV of headroom margin covers the tail node of the extracted netlist, which sits about 0.45 mV below the schematic's (Layout of the comparator).

### Method

The search is scipy's differential evolution (strategy current-to-best/1/bin, mutation 0.5 to 1, crossover 0.8, integer sizes as integers, deferred updating, no polishing, no tolerance) over a fixed count of evaluations. The first population is a Latin hypercube from the seed, with the start designs in its first rows. A refinement (`--refine LOG --span F`) starts from the best designs of an earlier log, the best first, with each range narrowed to F of its width around it and one choice either side, and the buffer form kept. Every candidate is appended to the log with its index, sizes, figures and CPU seconds, and the command prints its progress after each generation.

After the search, the feasible candidates that no other beats on worst delay and offset model form the front. The offset of the points of the front whose model lies nearest the aim of 8.1 mV, none over 9 mV, is pooled over three seeds of 40 samples at tt_0c and tt_85c on each point's full extracted netlist (sample j of seed s draws with seed 1000 s + j). The chosen design is the fastest of them whose pooled offset meets 8.1 mV. Before it is committed, the exact sign-off draw must pass in `signoff run`.
## Runs

The sizes of the committed design, all but its predriver, come from two runs in one work folder, build/search, with ngspice 45 and signoff as installed, on cores 1 to 7 (`taskset -c 1-7`, 7 workers).

| run | command | evaluations | laid out | feasible | core-minutes |
| --- | --- | --- | --- | --- | --- |
| global | `indecomp size --start designs/comparator_nmos_buffer.json --start designs/comparator.json --evaluations 504 --population 24 --seed 15 --workers 7 --pooled 6 --span 0 --work build/search` | 504 | 107 | 11 | 250.7 |
| refinement | `indecomp size --start designs/comparator_nmos_buffer.json --refine build/search/points.jsonl --span 0.15 --evaluations 144 --population 12 --seed 16 --model-limit 8.3 --pooled 6 --workers 7 --work build/search` | 144 | 144 | 35 | 139.4 |
| pooled offset | the same command's last step, on five points | 1200 trip runs | | | 105.4 |

The second start of the global run, designs/comparator.json at the time, was the design of commit 9962539, which is kept as tests/cases/comparator_before_search.json and named by `make search`. The global run was stopped after its 504 evaluations, before its own pooled step, and the refinement took its log. `make search` runs both, the global one with `--pooled 0`, which writes the same log and stops there. The refinement stopped at its choice, where `indecomp.search.feasible` read the pooled figure as a size (fixed, and `test_choose_by_the_pooled_offset` covers it), and the design file of 166495f was written by the same command with `--from-log build/search/refine.jsonl`, which reads the evaluations and the pooled figures back from the work folder. The core-minutes are the CPU time of each evaluation and of its child processes, summed from the log.

Two earlier global runs are not part of the result. With 0.02 ns/mV on the headroom and 0.2 ns/uA on the supply, 72 evaluations found no feasible point, because the best candidates gave up 40 to 90 mV of headroom for 1 to 2 ns of delay. With the weights of the table above and loads of at most 8 um and MB0 of at most 16 um, 400 evaluations found the first feasible point at evaluation 306 and a best of 6.23 ns at an offset model of 9.54 mV. A scan of the headroom alone on the NMOS-buffer point showed that the input pair at vref 0.85 V and the tail at vref 0.5 V hold 2 mV together only with loads near 8 um at L 0.13 um, which the offset model penalises, so the load range was widened to 16 um and MB0 given 24 um.

### Convergence

| evaluations | best objective, ns | feasible so far |
| --- | --- | --- |
| 24 | 7.960 | 0 |
| 96 | 7.960 | 0 |
| 168 | 6.750 | 0 |
| 264 | 6.259 | 2 |
| 384 | 6.183 | 8 |
| 504 | 6.183 | 11 |
| 504 + 24 | 7.677 | 4 |
| 504 + 48 | 7.403 | 5 |
| 504 + 72 | 5.976 | 14 |
| 504 + 144 | 5.976 | 35 |

The global rows are from `.venv/bin/python doc/studies/search_log.py build/search/points.jsonl`, which also gives every 24 evaluations. The refinement's objective holds the offset model to 8.3 mV, so its figures are not comparable with the global ones before it finds points under that limit. The front, its pooled offsets and the plot are in Delay, offset and supply of the sized comparator, section Front of the search.

### Cost

| part | core-minutes | for |
| --- | --- | --- |
| tables | 4.1 | 12 sweeps |
| global search | 250.7 | 504 evaluations, 29.8 s each on average and 57.4 s each for the 107 laid out |
| refinement | 139.4 | 144 evaluations, all laid out |
| pooled offset | 105.4 | five points, 19.5 to 22.5 core-minutes each |
| all | 499.6 | |

The loop from the design of 166495f (tests/cases/comparator_before_supply.json), `indecomp size --work build/loop -o build/loop/design.json --workers 7` on cores 1 to 7 at that commit, took 5 min 55 s and 36.6 CPU-minutes (`time`): 15.9 core-minutes for its 16 evaluations, all laid out, and 20.5 for the pooled offset of one point. It wrote its start design back, size for size, with the same worst delay (6.056 ns) and pooled offset (7.82 mV), because the point that it starts from is the best of its neighbourhood.

The plan's budget is 300 core-minutes for about 700 evaluations. The search took 495.5 core-minutes without the tables, and the evaluations alone 390.1 core-minutes for 648, and the pooled offset costs about 40 evaluations a point, against the ten of the plan, because each of the 240 trip runs on the extracted netlist takes 5 s. The plan gives the loop from the committed design, with fresh tables and the pooled offset, 15 core-minutes. The loop from the design of 166495f took 40.7 with the tables, and the loop that gave the committed design 51.2 without them, because it pooled two points (section Supply inside the hysteresis window). Neither budget is met (``own:sizing_budget``).

## Supply inside the hysteresis window

The supply bench of the design of 166495f took the current at one input each way, vp = vref +/- 50 mV, and read at most 144.5 uA. Inside the hysteresis window that design drew 155.3 uA with out low, at ff_85c with vref 0.85 V and vp 8.1 mV above vref, on its extracted netlist (DR41). The PMOS pair's common source bt sits a gate-source voltage above vop and vom, so bo reaches only about 0.89 V in its high state, and the output inverter's PMOS, 3.32/0.13 um, conducts there, most near the trip point, where vop and vom are closest. The supply bench now takes the largest current over both sweeps of the trip bench and both rest levels of the delay bench, in each state of out, and the search takes its supply from the same runs.

On the schematic of that design the study Output stage (Studies of the first cut) tried a narrower inverter PMOS and a predriver. A 0.5 um PMOS brings the current with out low to 145.07 uA, but the predriver brings it to 143.49 uA and shortens the worst delay at ss_85c from 5.06 to 4.44 ns, because bo no longer carries the output inverter's gates. The design therefore gained a predriver of 0.3/0.13 um NMOS and 0.5/0.13 um PMOS, with the buffer pair's gates exchanged so that out keeps its polarity, as the start tests/cases/comparator_predriver_start.json. With it bo stays between 0.85 and 0.97 V with out high at ff_85c, and bi within 8 mV of vss, so the output inverter stays off (schematic sweep at vref 0.85 V).

The loop from that start, `indecomp size --start tests/cases/comparator_predriver_start.json --work build/loop -o build/loop/design.json --workers 7` on cores 1 to 7, ran 16 evaluations in 14.0 core-minutes, of which 8 were laid out and 2 feasible. Its fastest feasible point, e243742d1655 (I_SS 46.5 uA, a 48/0.3 um input pair, 5.37 ns), pooled to 9.52 mV and missed the aim of 8.1 mV, so the command wrote no design. The same command with `--pooled 2 --from-log build/loop/points.jsonl` pooled the start point as well, at 8.06 mV, and chose it. The two pooled runs took 16.6 and 20.6 core-minutes, and the loop 51.2 in all (5 min 0 s and 3 min 11 s, `time`). The committed design is therefore the sizes of 166495f with the predriver, and its recorded command names both steps.

| figure | 166495f | committed |
| --- | --- | --- |
| largest current with out low, extracted, ff_85c, vref 0.85 V | 155.3 uA at +8.1 mV | Supply of the sized comparator |
| largest current with out high, extracted, ff_85c, vref 0.85 V | 144.8 uA with vp at vdd | Supply of the sized comparator |
| worst delay of the search's cases, lumped extraction | 6.056 ns | 5.566 ns |
| worst delay of the sign-off | 6.13 ns (icmr_fall) | Sign-off figures of the comparator |
| shortest of the four delay rows of the sign-off | 5.06 ns (delay_rise) | Sign-off figures of the comparator |
| offset pooled over three seeds, tt_85c | 7.82 mV | 8.06 mV |
| offset of the sign-off draw, tt_85c | 7.73 mV | Sign-off figures of the comparator |
| area | 1894.7 um2 | Sign-off figures of the comparator |
| buffer tail current as the search records it (MBT 22.14/1 um in both) | 13.8 uA, at 1.6 um a microampere | 9.41 uA, from the tables |

The figures of 166495f are from its own sign-off run (signoff 1.6c, on tests/cases/comparator_before_supply.json) and from tests/test_supply_bench.py `test_against_a_plain_sweep_of_the_extraction`. Those of the committed design are from the loop's record in its design file, except where the table names a generated document. An operating point at tt and 27 C gives 9.43 uA in MBT of either design. Against the sign-off run of 166495f, the predriver costs the rising edge 0.36 ns at ss_85c and gives the falling edge 0.45 to 0.49 ns back, so the worst delay falls by 0.49 ns. The pooled offset rose by 0.24 mV, because the new layout orders the extracted devices differently (DR21), while the sizes of the input pair and the decision devices are unchanged.

## Result

The figures of the committed design on its extracted netlist, every row of the specification at every corner, the rule checks and the faults, are in Sign-off figures of the comparator, which doc/result_table.py writes from the sign-off run. The supply at every corner and vref is in Supply of the sized comparator. The four delay rows are out of reach and every other binding row is met. Of the stretch rows, hysteresis_mismatch and delay_mismatch are missed and the two rows at 10 mV have no value at some corners, because a trip point there lies so near 10 mV or beyond it that out switches late or not at all within the bench's phase.

The offset row is met by the exact sign-off draw, against 8.06 mV pooled over three seeds, and the upper trip point at 3 sigma (V_SPH plus offset) is 17.5 mV by the model (sizing.search.figures.upper_trip_mv). The search's evaluator read the worst delay of its cases as 5.566 ns, 1.4 % under the sign-off run's icmr_fall at ss_85c with vref 0.5 V, the same case. The search held V_DS - V_DSAT of at least 2 mV on M1, M2, MB1, M3C, M4C and MBT on the schematic, and the headroom testbench measured M1, M2, MB1 and MBT on the schematic at every corner and crossing (Crossings of the sized comparator, section Headroom). No other device's saturation is measured.

| device | before the search | committed |
| --- | --- | --- |
| MB0 | 8/2 um, 2 fingers | 12/2 um, 3 fingers |
| MB1 | 38.4/2 um, 10 fingers (48 uA by the mirror ratio) | 57.15/2 um, 15 fingers (47.6 uA) |
| M1, M2 | 40/0.3 um, 8 fingers | 51.8/0.4 um, 20 fingers |
| M3, M4 | 4/0.3 um, 2 fingers | 11.1/0.3 um, 5 fingers |
| clamp MC | 1/0.5 um | 0.65/0.75 um |
| M3C, M4C | 4/0.3 um, 2 fingers (k 1.0) | 12.65/0.3 um, 5 fingers (k 1.14) |
| M5, M8 | 0.72/0.3 um, 2 fingers | 1.44/0.6 um, 2 fingers |
| M6, M7 | 1.02/0.3 um, 2 fingers (r 1.417) | 2.02/0.6 um, 2 fingers (r 1.403) |
| MBT | 32/1 um, 8 fingers (20.0 uA by the mirror ratio) | 22.14/1 um, 6 fingers (9.41 uA by the tables) |
| MP1, MP2 | 1/0.2 um, 2 fingers | 2.52/0.13 um, 2 fingers, MP1 on vom |
| MN1, MN2 | 2/0.5 um | 1.98/0.5 um |
| MDN, MDP | none | 0.3 and 0.5 um at 0.13 um |
| MIN, MIP | 1 and 2 um at 0.13 um | 1.54 and 3.32 um at 0.13 um |

The buffer is PMOS, and so is every point of the front. The global run's best NMOS point took 5.93 ns at an offset model of 9.70 mV, against 6.18 ns at 9.39 mV for its best PMOS point, so neither form led by much, and the refinement kept the form of the best objective, which was PMOS. A likely reason is that the offset aim asks for wide, long decision devices (1.44 um at L 0.6 um here), which hold vop and vom low enough for the PMOS pair and its tail, while the NMOS pair wants the nodes near 0.8 V and so narrow decision devices of more mismatch. The design before the search missed the offset row with 13.5 mV (section Design before the global search), and the committed design meets it because the decision devices, the loads and the copies grew in area, so that each group now gives 1.2 to 1.5 mV sigma (sizing.offset_sigma_mv of the design file). The global search and its refinement ran before the predriver, with a single inverter on bo and the supply bench of 50 mV.

The fault no_clamp of every sign-off run gives the delays without the clamp at each corner (Sign-off figures of the comparator, section Faults).

## Design before the global search

The design of commit 9962539, sized by the earlier `indecomp size` loop over the decision length, the diode voltage and I_SS, is kept as tests/cases/comparator_before_search.json. Other documents point to its sign-off figures here.

| device | first cut | sized |
| --- | --- | --- |
| M5, M8 | 0.6/0.3 um, 2 fingers | 0.72/0.3 um, 2 fingers |
| M6, M7 | 0.88/0.3 um, 2 fingers (r 1.467) | 1.02/0.3 um, 2 fingers (r 1.417) |
| MB1 | 40/2 um (50 uA) | 38.4/2 um (48 uA) |
| MB2, MB3 | 4/2 and 8/1 um (5 uA) | 2/2 and 4/1 um (2.5 uA) |
| clamp | 0.5/0.5 um | 1.0/0.5 um |

`signoff run signoff/comparator.toml` (signoff 1.6c, ngspice-45) on the views of commit 5104a82, with the short preamp nets of Layout of the comparator, gave these worst figures on the extracted netlist.

| row | worst | where | limit | state |
| --- | --- | --- | --- | --- |
| delay_rise | 3.55 ns | ss_85c | 3 ns | missed |
| delay_fall | 3.77 ns | ss_85c | 3 ns | missed |
| icmr_rise | 4.00 ns | ss_85c, vref 0.85 V | 3 ns | missed |
| icmr_fall | 3.95 ns | ss_85c, vref 0.5 V | 3 ns | missed |
| hysteresis | 8.20 to 11.70 mV | ff_85c, ss_85c | 6 to 16 mV | met |
| hysteresis_prediction | -3.2 % | ff_0c | 30 % | met |
| supply_out_high / supply_out_low | 137.9 / 133.8 uA | ff_85c | 150 uA | met |
| supply_icmr_out_high / supply_icmr_out_low | 143.1 / 139.0 uA | ff_85c, vref 0.85 V | 150 uA | met |
| offset | 13.5 mV | tt_85c | 10 mV | missed |
| area | 1327.7 um2 | | 4000 um2 | met |

The delay rows were missed by 18 to 34 % and the offset by 35 %, because that loop chose the shortest decision length and spent the supply on delay. Its schematic runs without the clamp gave a rising delay 11 to 28 % longer and a falling delay 4 to 15 % shorter over the corners and vrefs.

## Limits of the models

| model | known error | where |
| --- | --- | --- |
| delay of the search | the lumped netlist with benches/delay_search.sp against the full extraction with benches/delay.sp, NMOS-buffer point at ss_85c with vref 0.5 V: 3.826 against 3.844 ns rising and 4.125 against 4.104 ns falling (-0.5 and +0.5 %). The shorter windows alone move the falling delay at vref 0.85 V by +0.6 %. On the committed design the search read the worst case 1.4 % under the sign-off run | tests/test_search.py ``test_the_evaluator_against_the_full_extraction`` holds it to 3 % |
| offset model | against the offset pooled over three seeds of 40 samples on the extracted netlists, -9.2 to +4.6 % on the seven points below (it was -17 to +30 % on the seven points of Global sizing search of the comparator, before the tables held 0.45 and 0.6 um) | table below |
| V_SPH | the row hysteresis_prediction of Sign-off figures of the comparator | ``signoff run signoff/comparator.toml`` |
| node capacitance | cdd 26 to 32 % and cgg 4 to 6 % high for devices of two fingers, because the tables hold one finger. The search takes no delay from the tables | ``own:gmid_finger_capacitance`` |

| point | offset model, mV | pooled, tt_0c / tt_85c, mV | model error |
| --- | --- | --- | --- |
| e75e96cdb3ce | 7.75 | 7.04 / 7.41 | +4.6 % |
| 384ae4b22a51 | 7.82 | 7.31 / 7.82 | +0.1 % |
| 3461e7a08871 (committed, 384ae4b22a51 with the predriver) | 7.82 | 7.50 / 8.06 | -3.0 % |
| 6dcaf365b8e8 | 8.16 | 7.51 / 8.17 | -0.1 % |
| 55d6da13cd56 | 8.34 | 8.49 / 9.19 | -9.2 % |
| c4ba4a7ae39e | 8.43 | 8.08 / 8.62 | -2.2 % |
| NMOS-buffer point | 10.76 | 9.80 / 11.11 | -3.2 % |

The pooled figure is the larger of the two corners. The NMOS-buffer point ran with `indecomp.search.pooled_offset` on its extracted netlist from `signoff extract` (343 s on two cores). Its sign-off draw read 8.12 and 9.16 mV (The NMOS-buffer point), 18 % under the pooled figure at tt_85c, which is the scatter of one draw that DR21 describes.
