# Delay attempt 3: global search over 19 sizes

This is the third record of the delay rows. The run is a study made at the second review, Global sizing search of the comparator, and the figures below are quoted from it by section. Its scripts are kept with the study and are not part of the project.

## Change

The search started from the design of commit db9f7b0 with its cross width fitted again (point p1) and varied 19 sizes of the topology at once: both tail currents, the input pair (W, L and finger width), the loads, the copy ratio k, the clamp, the decision diodes, the buffer pair and load and the inverter. The cross-coupled width was fitted at each point to the least V_SPH. Each of 1162 candidates was laid out with the project's generator and extracted with `signoff extract`, and its six ss_85c delays ran on a lumped copy of the extraction that reads 0.7 to 1.3 % under the full one (section Evaluator). The search was a Latin hypercube start followed by differential evolution with fixed seeds, once with the offset model as a penalty and once without it (section Search).

## Figures

Five points were run again on their own extracted netlists with the project's benches, at all six corners with vref 0.65 V and at ss_85c with vref 0.5 and 0.85 V (section Verified points). DRC, LVS and `signoff run` were not run on them.

| point | worst delay, ns | offset at tt_85c, mV | supply at ff_85c, vref 0.85 V, out high / low, uA | V_SPH at ff_85c / ss_85c with vref 0.85 V, mV |
| --- | --- | --- | --- | --- |
| r656, fastest | 2.82 | 22.56 | 143.0 / 139.2 | 6.80 / 8.30 |
| r394 | 3.79 | 14.06 | 134.6 / 127.0 | 6.70 / 9.65 |
| r441, fastest with the offset row met | 4.41 | 9.66 | 137.6 / 134.7 | 7.00 / 10.40 |
| c660 | 4.51 | 9.52 | 134.6 / 128.6 | 6.95 / 10.20 |

## What it shows

The delay rows can be met in this topology at 150 uA, but only at 22.6 mV of offset, and the fastest point that meets the offset row takes 4.41 ns. Every millivolt of offset allowed buys delay, and none of the 1162 points lies near 3 ns and 10 mV together (section Trade between delay and offset). With the wiring of vop, vom, bo and bd cut to its estimated floor, r441 would still take about 3.8 ns (section Wiring floor of vop, vom, bo and bd). The design keeps the offset row, because a die whose offset and V_SPH add up to more than the 20 mV overdrive does not switch at all, so the delay rows are out of reach (design-review finding DR20).
