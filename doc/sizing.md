# Sizing of the comparator

The comparator in designs/comparator.json is sized by `indecomp size` (module `indecomp.sizing`) from gm/ID tables of the kit's devices and a loop of ngspice runs on the schematic. The tool predicts V_SPH of equation (27.6) of Nonlinear Analog Circuits, section 27.1, at every corner, searches the decision devices and the preamp tail for the least supply that meets the binding rows with the plan's margins, and checks its choice with a fixed count of runs. Every figure below comes from the sizing run recorded in designs/comparator.json, or from the runs named beside it.

## Commands

| command | does | cost |
| --- | --- | --- |
| `indecomp gmid` | sweeps sg13_lv_nmos and sg13_lv_pmos at every corner of signoff/comparator.limits.toml into build/gmid | 12 ngspice runs, 47 s on 4 workers, 2.7 CPU-minutes |
| `indecomp size` | sizes the comparator and writes designs/comparator.json | 140 ngspice runs, 99 s on 5 workers, 6.9 CPU-minutes |
| `make size` | both, in that order | |

The costs were measured with `/usr/bin/time -v` on the two commands with `--workers 4` and `--workers 5`, fresh tables and output into a scratch folder, at commit dc083fa. The design file that this run wrote equals the committed one in every field but the tables folder named in its command. Earlier runs of `indecomp size` took 5.6 to 7.9 CPU-minutes on the same inputs, so the CPU time varies with the load of the machine.

The tables hold ID/W, gm, gds, gmb, cgg and cdd per um of width, over gate lengths of 0.13 to 2 um, finger widths of 0.15 to 5 um, |VGS| and |VDS| from 0 to 1.2 V in 25 mV steps and |VSB| from 0 to 0.8 V. The finger width is an axis of its own, because at 0.3 um the current per width of a finger differs from that of a 1 um finger by up to 6 %, and by corner, which moved the predicted V_SPH of the first cut by up to 20 %. The tables are built, never committed.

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

The share of the difference current matters at the top of the input range, where the input pair leaves saturation. On the first cut at ss_85c with vref 0.85 V the share is 0.661 against 0.763 at vref 0.65 V, and it raises the predicted V_SPH from 9.73 to 14.71 mV, against 14.15 mV from the trip bench on the schematic (`indecomp.sizing.predict` on tests/cases/first_cut_design.json with fresh tables, and benches/trip.sp on its netlist).

| corner | predicted, mV | schematic, mV | error | extracted, mV | error |
| --- | --- | --- | --- | --- | --- |
| tt_0c | 9.62 | 9.75 | -1.3 % | 9.80 | -1.8 % |
| tt_85c | 10.00 | 10.15 | -1.5 % | 10.25 | -2.5 % |
| ss_0c | 10.35 | 10.45 | -0.9 % | 10.55 | -1.9 % |
| ss_85c | 11.50 | 11.65 | -1.3 % | 11.70 | -1.7 % |
| ff_0c | 8.42 | 8.55 | -1.5 % | 8.65 | -2.7 % |
| ff_85c | 7.95 | 8.15 | -2.4 % | 8.20 | -3.0 % |

The table is at vref 0.65 V. The schematic column is the trip bench in the sizing loop, and the extracted column is the row hysteresis_prediction of the sign-off run, which the post script benches/trip_post.py computes against the prediction that the design file holds for the corner and vref.

## Search

Each point of the search fixes three quantities, and the tool sizes the rest of the decision circuit from them.

| quantity | values |
| --- | --- |
| decision length | 0.3, 0.4, 0.5 and 0.75 um |
| diode voltage of M5 and M8 at I_SS/2, tt_0c | 0.5 and 0.6 V |
| I_SS | 40, 44 and 48 uA (MB1 of 32 to 38.4 um) |

The cross-coupled pair is then the narrowest, on the 10 nm finger grid, whose least predicted V_SPH over the six corners reaches 7 mV, 1 mV inside the lower limit. The stages outside the search are fixed: the branch of MB2 and MB3 carries 2.5 uA, so that MBT gives the buffer 20 uA, the clamp is 1.0/0.5 um, the buffer's mirror is 2/0.5 um and the inverter 1 and 2 um at L 0.13 um, and the input pair, loads, copies (k = 1) and the rest of the buffer keep the sizes of the first cut.

For each point the tool estimates the offset, the delay and the supply.

- Offset: the input-referred sigma of the input pair, of the loads and copies, and of the decision devices, from the kit's mismatch parameters (3.9 mV um and 0.5 % um for NMOS, 2.2 mV um and 0.33 % um for PMOS). A current error of the fraction e in the pair moves a trip point by e over the gm/ID of the pair, and one in the copies by that over the share of the clamp. Each decision device is shifted by 1 mV in threshold and by 0.1 % in current factor, and the ratio of each state is solved again at its fold, where the ratio is flat, so the change is the derivative of r_eff. The offset takes the mean of the two trip points, and the spread of V_SPH their half difference.
- Delay: a fixed part for the buffer and inverter, the pole of dp and dm with the gates of the loads and copies, the slew of the tail node from one VGS below vdd on I_SS, and the climb of the losing decision node on (1 + r)/2 k g_m times the drive left past the worst trip point.
- Supply: ibias, the MB2 branch, I_SS, the copies at the decision-node voltages with vp 50 mV above vm, and the buffer tail, at ff_0c and ff_85c with vref 0.85 V.

The loop runs on the schematic, so its delays are scaled by 1.82, the first cut's ratio of extracted to schematic delay at its worst case (5.43 against 2.98 ns, First-cut comparator). Among the points that meet every row with margin (15 % on delay, 30 % on offset, 1 mV inside each hysteresis limit, the supply limit) the least supply is chosen. When no point meets them all, the point whose delay or offset is the least fraction past its aim is chosen, and the least supply among those within 1 % of it.

## Loop

Each iteration chooses a point and runs 52 times on its schematic: the trip bench at every corner and at ss_85c with vref 0.85 V, the trip bench on 40 mismatch samples at tt_0c with seeds 1 to 40, the delay bench at ss_85c at vref 0.5, 0.65 and 0.85 V, and the supply bench at ff_0c and ff_85c with vref 0.85 V. The runs then calibrate the model for the next iteration: the aim for V_SPH rises when the prediction reads high, the offset and supply models take the measured ratio, and the fixed part of the delay takes the measured difference. After two iterations the better run of the two is kept, and the delay bench runs on it at every corner and vref with and without the clamp (36 runs). The loop is therefore always 140 runs.

| iteration | point | r | V_SPH, mV | offset, mV | worst delay, ns | supply, uA |
| --- | --- | --- | --- | --- | --- | --- |
| 1, kept | L 0.3 um, 0.6 V, I_SS 48 uA | 1.417 | 8.15 to 11.65 | 12.9 | 2.87 | 143.6 |
| 2 | L 0.3 um, 0.5 V, I_SS 48 uA | 1.315 | 6.80 to 8.45 | 12.1 | 2.93 | 144.2 |

Every figure in the table is measured on the schematic. The offset is |mean| + 3 sigma of the 40 samples, and the delay and supply are the worst of the runs above. The second point narrowed the spread of V_SPH, but its least value (6.80 mV at ff_85c) fell under the 7 mV aim, because its prediction read 3.8 % high, and its wider decision devices made it slower. The first was kept.

## Result

| device | first cut | sized |
| --- | --- | --- |
| M5, M8 | 0.6/0.3 um, 2 fingers | 0.72/0.3 um, 2 fingers |
| M6, M7 | 0.88/0.3 um, 2 fingers (r 1.467) | 1.02/0.3 um, 2 fingers (r 1.417) |
| MB1 | 40/2 um (50 uA) | 38.4/2 um (48 uA) |
| MB2, MB3 | 4/2 and 8/1 um (5 uA) | 2/2 and 4/1 um (2.5 uA) |
| clamp | 0.5/0.5 um | 1.0/0.5 um |

`signoff run signoff/comparator.toml` (signoff 1.6c, ngspice-45) on the views of commit 5104a82, the sized design with the short preamp nets of Layout of the comparator, gives these worst figures on the extracted netlist. Other documents point to this table.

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

The delay rows are missed by 18 to 34 % and the offset by 35 %. The stretch rows and their figures stand on the pending list, except kickback and chatter, which are met. The tool wrote the shortfall of its own runs into the design file (delay 100 % and offset 68 % past the aims with margin, from the first cut's ratio of extracted to schematic delay). The trade is in Delay, offset and supply of the sized comparator. The delay row is the shorter, so every iteration chose the shortest decision length, and the offset was not bought with area. The supply is spent on delay for the same reason.

Without the clamp the schematic's rising delay grows by 11 to 28 % and the falling delay shrinks by 4 to 15 % over the corners and vrefs, for example 1.83 against 2.23 ns rising and 2.14 against 1.94 ns falling at tt_0c with vref 0.65 V. The loop records both tables in designs/comparator.json.

## Limits of the models

| model | known error | pending row |
| --- | --- | --- |
| V_SPH | -0.9 to -3.0 % at every corner at vref 0.65 V | |
| offset | on the first cut at tt_0c, against the offset split study of 40 samples: decision devices 3.20 against 3.95 mV sigma, input pair 1.59 against 1.39 mV, loads and copies 1.78 against 1.49 mV, all 3.99 against 3.83 mV. On the sized design, 13.0 mV (\|mean\| + 3 sigma) against 12.9 mV in the loop at tt_0c | |
| delay | the fixed part is calibrated by the loop, and the scaling to the extracted netlist is the first cut's | own:sizing_tool |
| node capacitance | cdd 26 to 32 % and cgg 4 to 6 % high for devices of two fingers, because the tables hold one finger | own:gmid_finger_capacitance |
