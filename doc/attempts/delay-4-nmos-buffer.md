# Delay attempt 4: NMOS-input buffer

This is the fourth record of the delay rows. The run is a study made at the second review, NMOS-input buffer with strong-inversion decision devices, and the figures below are quoted from it by section. Its scripts are kept with the study and are not part of the project.

## Change

The buffer pair was turned into an NMOS pair with a PMOS mirror load and an NMOS tail mirrored from the bias diode, which removes the pbias branch and frees about 10 uA. That current paid for copies at k = 1.3, and the decision devices were made narrow and long (L 0.45 to 1.2 um), so that their offset falls while their capacitance on vop and vom stays small. Each point ran on its own schematic with the wiring of the layout of commit db9f7b0 added as lumped capacitors, which reads 1.0 to 3.0 % under the extracted delays (section Evaluator and calibration). No point was laid out.

## Figures

From the section Points. The study calls the design of commit db9f7b0 committed and derives every point from it. That design has the sizes of the design before the search (tests/cases/comparator_before_search.json). The worst delay is at ss_85c over vref 0.5, 0.65 and 0.85 V. The offset is the 40-sample figure at tt_85c on the point's own netlist at seed 1, which is the draw that the offset row reads.

| point | decision devices, L | worst delay, ns | offset, mV | supply, uA |
| --- | --- | --- | --- | --- |
| db9f7b0 (PMOS buffer) | 0.3 um | 3.93 | 14.64 | 143.6 / 139.6 |
| n045p | 0.45 um | 3.94 | 14.68 | 130.5 / 143.8 |
| n06p | 0.6 um | 4.11 | 13.10 | 128.8 / 141.4 |
| n08k | 0.8 um | 4.36 | 11.64 | 129.5 / 142.0 |
| n10k | 1 um | 4.76 | 10.83 | 129.7 / 142.2 |

## What it shows

No NMOS point with V_SPH of 6 mV or more and its buffer tail in saturation is faster than 3.94 ns, against 3.93 ns for the design of db9f7b0 on the same evaluator. Near 10 mV the NMOS points take 4.1 to 4.8 ns. At equal delay the offset on the points' own netlists falls by about 15 %, less than the 20 to 26 % that the study gives for its pooled and paired figures (design-review finding DR24). The NMOS buffer therefore moves the trade between offset and delay, not the least delay, and the delay rows and the offset row still cannot be met together.
