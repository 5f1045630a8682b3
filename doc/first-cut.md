# First-cut comparator

The first cut was sized by hand calculation and short schematic sweeps before the sizing tool existed. It set the currents and the decision ratio, and it gave the layout, the testbenches and the sign-off something real to run on. Its design file is kept as tests/cases/first_cut_design.json, and the committed design is described in Sizing of the comparator.

## Currents

Every current is a copy of the 10 uA at `ibias`, mirrored from the NMOS diode MB0 (8/2 um).

| device | ratio to MB0 | current | use |
| --- | --- | --- | --- |
| MB1 | 5 | 50 uA | preamp tail I_SS |
| MB2 | 0.5 | 5 uA | PMOS bias diode MB3 |
| MBT | 4 x MB3 | 20 uA | buffer tail |
| M3C, M4C | 1 x M3, M4 | 25 uA each at balance | decision circuit |

The hand estimate of the static current is 10 + 50 + 50 + 5 + 20 = 135 uA, against 150 uA in the specification. The top of the measured range (ff_85c with out high) leaves no room for more current, and at vref 0.85 V the first cut is over the limit (section Results).

## Preamp and hysteresis

The input pair (40/0.3 um, 8 fingers) runs near weak inversion at 25 uA, so that its VGS stays low and leaves the tail room at vref 0.5 V. At tt and 27 C the input-pair study (Studies of the first cut) gives g_m = 0.623 mS and g_m/I_D = 25 per volt for M1 at balance, so I_SS/g_m = 80 mV. The decision devices are 0.6/0.3 um (M5, M8) and 0.88/0.3 um (M6, M7), so r = 1.467, and equation (27.6) predicts V_SPH = 80 mV x 0.467 / 2.467 = 15.1 mV. Over the sign-off corners I_SS/g_m runs from 72 to 94 mV, and the plain prediction from 13.7 to 17.7 mV. The trip bench on the schematic gives 7.5 to 12.05 mV over the corners and 9.75 mV at tt_0c, which is the over-prediction of design-review finding DR1. The ratio was chosen for about 10 mV at tt on the schematic.

Small decision devices in strong inversion were chosen because the decision nodes set the delay. The losing node must climb from near ground to about the threshold of the cross-coupled device on the difference current g_m (od - V_SPH), which is a few microamperes. Their area (0.18 and 0.26 um2) makes them the largest source of offset. In the offset study (Studies of the first cut), 40 samples at tt_0c on the schematic with the kit's mismatch left on one group at a time, the decision devices alone give an offset sigma of 3.95 mV, against 1.39 mV from the input pair, 1.49 mV from the loads and copies and 0.02 mV from all the other devices together.

## Results

The schematic figures are from `signoff sim signoff/comparator.toml BENCH --schematic --samples 0`, and the schematic offset from `signoff sim signoff/comparator.toml trip --schematic --corner tt_0c` with its 40 samples, both on the views of commit b707f72. The extracted figures are from `signoff run signoff/comparator.toml` (signoff 1.6c) at commit a9775ed, whose views are the same, except the supply at vref 0.5 and 0.85 V, which is from `signoff sim signoff/comparator.toml supply --at vref=0.5,0.85` on the views of commit 2e81739. At each of these commits designs/comparator.json held the first cut, with the same sizes as tests/cases/first_cut_design.json without the buffer's polarity field.

| figure | schematic | extracted | limit |
| --- | --- | --- | --- |
| tpd_rise_ns, worst | 2.93 (ss_85c, vref 0.85 V) | 5.43 (ss_85c, vref 0.85 V) | at most 3 |
| tpd_fall_ns, worst | 2.98 (ss_85c, vref 0.85 V) | 5.28 (ss_85c, vref 0.85 V) | at most 3 |
| hysteresis_mv, least and greatest | 7.5 (ff_85c) and 12.05 (ss_85c) | 7.55 (ff_85c) and 12.1 (ss_85c) | 6 to 16 |
| offset_mv, \|mean\| + 3 sigma of 40 samples | 12.1 (tt_0c) | 13.7 (tt_85c) | at most 10 |
| idd_out_high_ua at vref 0.65 V, worst (ff_85c) | 147.9 | 147.6 | at most 150 |
| idd_out_low_ua at vref 0.65 V, worst (ff_85c) | 141.6 | 141.0 | at most 150 |
| idd_out_high_ua at vref 0.5 and 0.85 V, worst (ff_85c, vref 0.85 V) | | 153.1 | at most 150 |
| idd_out_low_ua at vref 0.5 and 0.85 V, worst (ff_85c, vref 0.85 V) | | 146.6 | at most 150 |
| area_um2 | | 1484.6 | at most 4000 |

On the extracted netlist the worst delays grow by 85 % (rising) and 77 % (falling) over the schematic. The wiring study (Studies of the first cut) takes the capacitors out of the extracted netlist. At tt_0c with vref 0.65 V, removing all 159.8 fF brings the delays from 3.16 and 3.72 ns back to 1.71 and 1.88 ns, and removing only the 15.7 fF on vop and vom recovers 0.90 ns of the rising and 1.07 ns of the falling delay. The wiring of the decision nodes and of the buffer nodes is therefore as large as the devices on them. The layout places the current copies and the buffer pair in the PMOS row next to the decision devices for this reason.

## What the sizing tool must change

The first cut misses the delay rows after extraction and the offset row under mismatch, and the two pull against each other. Larger decision devices lower the offset and slow the decision nodes, and the supply current has no room left. The sizing tool must therefore work from the extracted node capacitances, not from device capacitance alone, and must weigh the decision-device area against the current.
