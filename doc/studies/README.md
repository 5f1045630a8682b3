# Studies of the first cut

These decks measure the comparator beyond its sign-off benches, most of them on the first cut. Each one answers a question of the first-cut report or of the design-review table, and none of them is a sign-off bench or gates anything. Every study runs from the project root after `make views`, through the project's ngspice runner (one thread and one folder a run, seed 1 unless stated), and writes its runs under build/studies/. Unless a section names another design, the figures below were printed by these commands on the views of commit 0899b3f, which added this folder, with ngspice 45 and signoff 1.6c. At that commit designs/comparator.json held the first cut, with the sizes of tests/cases/first_cut_design.json and no buffer polarity field. Except the search log and the output stage study, each study reads designs/comparator.json or the views that `make views` builds from it, so run today it measures the committed design.

| study | command | question | wall time |
| --- | --- | --- | --- |
| input-pair study | `.venv/bin/python doc/studies/input_pair_op.py` | g_m and I_SS/g_m of the input pair at balance, for equation (27.6) | 1 s |
| ramp study | `.venv/bin/python doc/studies/ramp_delay.py` | delay past the trip point against input slope (SR1, DR16) | 35 s |
| offset study | `.venv/bin/python doc/studies/offset_split.py` | offset and hysteresis under mismatch, split by device group (DR2) | 38 s |
| wiring study | `.venv/bin/python doc/studies/wiring_removed.py` | delay with the wiring capacitance taken out of the extracted netlist | 44 s |
| net wiring | `.venv/bin/python doc/studies/net_wiring.py [EXTRACTED]` | wiring capacitance of each net, its NET__* pieces summed, and of the whole cell | 3 s |
| delay split | `.venv/bin/python doc/studies/delay_marks.py` | time from the input step to the crossing of each internal node | 25 s |
| search log | `.venv/bin/python doc/studies/search_log.py build/search/points.jsonl` | the cost of each kind of evaluation, the convergence, the best point of each buffer form and the front of a sizing search (Sizing of the comparator) | 1 s |
| output stage | `.venv/bin/python doc/studies/output_stage.py` | largest static current and worst delay on the schematic of the design of 166495f with other output stages (DR41) | 29 s |
| candidates | `.venv/bin/python doc/studies/delay_trade.py [--offset]` | each candidate laid out, extracted and simulated at its binding corners (Delay, offset and supply of the sized comparator) | 2 min, 8 min with --offset |

A study exits non-zero when a run fails or a figure is missing. The wiring study and the net wiring study without an argument call `signoff extract signoff/comparator.toml` themselves, which rewrites build/extracted/comparator.spice. The net wiring study counts a capacitor between two nets on both. Its figures for the design before the global search, before and after the preamp nets were drawn short, are in Layout of the comparator, section Measurements, and those for the design of 166495f and the committed design in section Predriver.

## Input pair at balance

The operating point of M1 with vp = vm = vref = 0.65 V, with I_SS read as the drain current of the tail MB1.

| corner | I_D, uA | g_m, mS | g_m/I_D, 1/V | I_SS, uA | I_SS/g_m, mV |
| --- | --- | --- | --- | --- | --- |
| tt, 27 C | 24.92 | 0.6231 | 25.00 | 49.85 | 80.00 |
| tt_0c | 24.60 | 0.6640 | 27.00 | 49.19 | 74.08 |
| tt_85c | 25.56 | 0.5479 | 21.43 | 51.13 | 93.32 |
| ss_0c | 23.58 | 0.6531 | 27.71 | 47.15 | 72.19 |
| ss_85c | 24.67 | 0.5387 | 21.84 | 49.34 | 91.58 |
| ff_0c | 25.58 | 0.6870 | 26.85 | 51.17 | 74.48 |
| ff_85c | 26.42 | 0.5646 | 21.37 | 52.84 | 93.59 |

g_m is compared with a central difference of M1's drain current for vp moved by 0.1 mV either way at tt, 27 C. Taken plainly the difference gives 0.462 mS, because the tail node and dp move with vp (V_DS of M1 by -0.30 mV). With the model's own g_ds and g_mb terms taken out it gives 0.62310 mS, the operating-point value to within 2e-7. The study fails when the two differ by 1 % or more.

## Delay against input slope

At tt_0c, vp ramps up from vref - 25 mV to vref + 25 mV and is then held, and the delay runs from the crossing of the rising trip point by vp to the crossing of vdd/2 by out, with 50 fF on out. The trip point comes from the trip bench at the same corner with its fine step cut from 0.1 mV to 1 uV, because at 0.02 mV/ns a 0.1 mV step alone would move the crossing by up to 5 ns. It lies 9.73 mV above vref. The transient step is at most 50 ps, and halving it moves the figure at 0.2 mV/ns by 0.02 %. The study fails when that change reaches 1 %.

| slope, mV/ns | delay past the trip point, ns |
| --- | --- |
| 0.02 | 11.70 |
| 0.04 | 9.41 |
| 0.2 | 5.70 |
| 0.4 | 4.62 |
| 2 | 2.85 |
| 20 | 1.52 |

The delay bench on the schematic gives 1.857 ns at this corner (tpd_rise_ns, vp stepped from 0 V to vref + 20 mV). A model that switches one step delay after the trip point would therefore be 3.85 ns early at 0.2 mV/ns and 9.8 ns early at 0.02 mV/ns. At 20 mV/ns the ramp delay is shorter than the step delay, because the ramp starts 25 mV below vref rather than at 0 V and ends 25 mV above it.

## Offset by device group

The trip bench at tt_0c on the schematic, with the kit's mismatch models and seeds 1 to 40. The kit's instance parameter mm_ok=0 is set on every device outside the group, which keeps those devices at their nominal values.

| devices with mismatch | offset mean, mV | offset sigma, mV | V_SPH mean, mV | V_SPH sigma, mV |
| --- | --- | --- | --- | --- |
| decision, M5 to M8 | -0.09 | 3.95 | 9.68 | 2.31 |
| input pair, M1 and M2 | -0.48 | 1.39 | 9.71 | 0.02 |
| loads and copies, M3, M4, M3C and M4C | 0.11 | 1.49 | 9.72 | 0.09 |
| bias, clamp, buffer and inverter | 0.01 | 0.02 | 9.72 | 0.04 |
| every device | -0.60 | 3.83 | 9.37 | 2.66 |

The offset figures with mismatch on every device are the same, sample for sample, as those of `signoff sim signoff/comparator.toml trip --schematic --corner tt_0c`, which draws sample N with seed N. The root-sum-square of the four group sigmas is 4.45 mV against 3.83 mV for every device. The runs of a group are not paired with those of every device, because mm_ok=0 changes which draw falls on which device, so each sigma is an estimate of its own from 40 samples, good to about 11 %.

## Delay without the wiring

The extracted netlist of the first cut with its capacitors removed, run on the delay bench. Every device of the kit is an X instance of a kit subcircuit, so every C element of the extracted netlist is wiring. The nets of vop and vom are matched with their pieces (vop__* and vom__*).

| netlist | corner | vref, V | wiring removed, fF | tpd_rise_ns | tpd_fall_ns |
| --- | --- | --- | --- | --- | --- |
| extracted | tt_0c | 0.65 | 0 | 3.158 | 3.717 |
| extracted | tt_0c | 0.85 | 0 | 3.212 | 3.466 |
| extracted | ss_85c | 0.85 | 0 | 5.431 | 5.283 |
| every capacitor removed | tt_0c | 0.65 | 159.8 | 1.714 | 1.882 |
| every capacitor removed | tt_0c | 0.85 | 159.8 | 1.727 | 1.760 |
| every capacitor removed | ss_85c | 0.85 | 159.8 | 2.663 | 2.740 |
| capacitors on vop and vom removed | tt_0c | 0.65 | 15.7 | 2.259 | 2.644 |
| capacitors on vop and vom removed | tt_0c | 0.85 | 15.7 | 2.300 | 2.404 |
| capacitors on vop and vom removed | ss_85c | 0.85 | 15.7 | 3.410 | 3.390 |
| schematic | tt_0c | 0.65 | | 1.857 | 2.107 |
| schematic | tt_0c | 0.85 | | 1.874 | 1.988 |
| schematic | ss_85c | 0.85 | | 2.926 | 2.980 |

The extracted rows equal the figures of `signoff sim signoff/comparator.toml delay` at the same corners to the last printed digit. With every capacitor removed the extracted netlist is slightly faster than the schematic, and the cause was not looked into.

## Output stage

The design of 166495f (61c010e7ad5e, tests/cases/comparator_before_supply.json) on its schematic, with the output stage changed and nothing else, through the supply bench at the six corners and three vrefs and the delay bench at ss_85c and three vrefs. Each current is the largest over every corner and vref, and every largest current lies at ff_85c with vref 0.85 V. Widths are n / p in um at L 0.13 um, and the design of 166495f has the first row.

| output stage | out high, uA | out low, uA | worst delay at ss_85c, ns |
| --- | --- | --- | --- |
| inverter 1.54 / 3.32, as built | 145.51 | 156.18 | 5.062 |
| inverter 1.54 / 1.0 | 145.51 | 147.10 | 4.806 |
| inverter 1.54 / 0.5 | 145.51 | 145.07 | 4.745 |
| predriver 0.5 / 0.5, inverter 1.54 / 3.32 | 145.20 | 143.49 | 4.463 |
| predriver 0.3 / 0.5, inverter 1.54 / 3.32 | 145.20 | 143.49 | 4.437 |
| predriver 0.3 / 0.5, inverter 1.0 / 2.0 | 145.20 | 143.48 | 4.426 |

A narrower inverter PMOS cuts the crossover current, but it slows the rising edge of out into 50 fF, and it still conducts at bo of about 0.89 V. The predriver takes the output inverter's gates off bo, so bo moves faster. With the predriver bo sits high while out is high, and the largest current with out high, which now holds the predriver's own crossover current, is 0.3 uA under that of the single inverter. The worst delay is the falling edge at vref 0.5 V in every row.
