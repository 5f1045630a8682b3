# First-cut comparator

The sizes in designs/comparator.json are a first cut, chosen by hand calculation and short schematic sweeps before the sizing tool exists. They set the currents and the decision ratio, and they give the layout, the testbenches and the sign-off something real to run on. They do not meet the specification after extraction, and the pending list holds every row that they miss.

## Currents

Every current is a copy of the 10 uA at `ibias`, mirrored from the NMOS diode MB0 (8/2 um).

| device | ratio to MB0 | current | use |
| --- | --- | --- | --- |
| MB1 | 5 | 50 uA | preamp tail I_SS |
| MB2 | 0.5 | 5 uA | PMOS bias diode MB3 |
| MBT | 4 x MB3 | 20 uA | buffer tail |
| M3C, M4C | 1 x M3, M4 | 25 uA each at balance | decision circuit |

The hand estimate of the static current is 10 + 50 + 50 + 5 + 20 = 135 uA, against 150 uA in the specification. The supply bench gives 109 to 148 uA over the corners, and the top of that range (ff_85c, out high) leaves no room for more current.

## Preamp and hysteresis

The input pair (40/0.3 um, 8 fingers) runs in weak inversion at 25 uA, so that its VGS stays near 0.3 V and the tail keeps its headroom at vref = 0.5 V. An operating point at tt, 27 C gives g_m = 0.623 mS and g_m/I_D = 25 per volt, so I_SS/g_m = 80 mV. The decision devices are 0.6/0.3 um (M5, M8) and 0.88/0.3 um (M6, M7), so r = 1.467, and equation (27.6) predicts V_SPH = 80 mV x 0.467 / 2.467 = 15.1 mV. The trip bench on the schematic gives 7.5 to 12.1 mV over the corners, which is the over-prediction of design-review finding DR1. The ratio was taken from sweeps of r at tt that aimed near 10 mV.

Small decision devices in strong inversion were chosen because the decision nodes set the delay: the losing node must climb about 0.45 V on the difference current g_m (od - V_SPH), which is a few microamperes. Their area (0.18 and 0.26 um2) makes them the largest source of offset. A 12-sample trip run at tt_0c, with the kit's mismatch switched off on all other devices (a one-off deck, not kept), gave an offset sigma of 3.95 mV from the decision devices alone, against 1.05 mV from the input pair and 1.40 mV from the loads and copies.

## Results

Schematic figures are from `signoff sim signoff/comparator.toml BENCH --schematic --samples 0` at commit b707f72. The schematic offset is from `signoff sim signoff/comparator.toml trip --schematic --corner tt_0c` with its 40 samples, on the same design. Extracted figures are from `signoff run signoff/comparator.toml` (signoff 1.6c) at commit a9775ed, whose layout is the same.

| figure | schematic | extracted | limit |
| --- | --- | --- | --- |
| tpd_rise_ns, worst | 2.93 (ss_85c, vref 0.85 V) | 5.43 (ss_85c, vref 0.85 V) | at most 3 |
| tpd_fall_ns, worst | 2.98 (ss_85c, vref 0.85 V) | 5.28 (ss_85c, vref 0.85 V) | at most 3 |
| hysteresis_mv, least and greatest | 7.5 (ff_85c) and 12.05 (ss_85c) | 7.55 (ff_85c) and 12.1 (ss_85c) | 6 to 16 |
| offset_mv, \|mean\| + 3 sigma of 40 samples | 12.1 (tt_0c) | 13.7 (tt_85c) | at most 10 |
| idd_out_high_ua, worst (ff_85c) | 147.9 | 147.6 | at most 150 |
| idd_out_low_ua, worst (ff_85c) | 141.6 | 141.0 | at most 150 |
| area_um2 | | 1484.6 | at most 4000 |

On the extracted netlist the delays grow by 60 to 100 %. Dropping the wiring capacitance from the extracted netlist at tt_0c brings the delays back to 1.71 and 1.88 ns, and dropping only that of vop and vom recovers about 1 ns of the 3.2 ns. The wiring of the decision nodes and of the buffer nodes is therefore as large as the devices on them. The layout places the current copies and the buffer pair in the PMOS row next to the decision devices for this reason.

## What the sizing tool must change

The first cut misses the delay rows after extraction and the offset row under mismatch, and the two pull against each other: larger decision devices lower the offset and slow the decision nodes, and the supply current has no room left. The sizing tool must work from the extracted node capacitances, not from device capacitance alone, and must weigh the decision-device area against the current.
