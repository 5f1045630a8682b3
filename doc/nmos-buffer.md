# The NMOS-buffer point

designs/comparator_nmos_buffer.json is the point n06p of the study NMOS-input buffer with strong-inversion decision devices, written by hand as a second design file with buffer.polarity nmos. Its buffer pair MN1 and MN2 is NMOS with the gates on vop and vom, its mirror load MP1 and MP2 is PMOS, and its tail MBT is an NMOS mirror of the bias diode MB0, so the pbias branch of MB2 and MB3 is gone. It is built, laid out, extracted and run through the delay, trip and supply testbenches, but it is not signed off. It is compared here with the design before the global search (b72b50b87a7f, tests/cases/comparator_before_search.json, Sizing of the comparator, section Design before the global search), from which it was derived. The global search weighed both forms and chose the PMOS buffer (Sizing of the comparator, section Result).

| devices | design before the search | NMOS-buffer point |
| --- | --- | --- |
| M5, M8 | 0.72/0.3 um, 2 fingers | 0.25/0.6 um, 1 finger |
| M6, M7 | 1.02/0.3 um, 2 fingers (r 1.417) | 0.39/0.6 um, 1 finger (r 1.56) |
| M3C, M4C | 4/0.3 um, 2 fingers | 5.2/0.3 um, 2 fingers |
| buffer pair | MP1, MP2, PMOS 1/0.2 um, 2 fingers | MN1, MN2, NMOS 1/0.2 um, 2 fingers |
| mirror load | MN1, MN2, NMOS 2/0.5 um | MP1, MP2, PMOS 2/0.5 um |
| buffer tail | MBT, PMOS 32/1 um, 8 fingers, from pbias | MBT, NMOS 12/2 um, 3 fingers, from ibias (15 uA) |
| pbias branch | MB2 2/2 um, MB3 4/1 um | none |

Every other device is that of the design before the search. The floorplan of the NMOS form is in Layout of the comparator.

## Running

```
make nmos-buffer-views
signoff run signoff/comparator_nmos_buffer.toml --only drc,lvs,lef,pex
signoff sim signoff/comparator_nmos_buffer.toml delay trip supply --samples 0 -j 3
signoff sim signoff/comparator_nmos_buffer.toml trip --corner tt_85c --samples 40 -j 3
signoff sim signoff/comparator_nmos_buffer.toml trip --corner tt_0c --samples 40 -j 3
signoff sim signoff/comparator_nmos_buffer.toml headroom --schematic --corner tt_0c,tt_85c,ss_0c,ss_85c,ff_0c,ff_85c --at vref=0.5,0.65,0.85 --samples 0 -j 3
```

The views go to build/nmos_buffer/. signoff/comparator_nmos_buffer.toml includes the locked limits and names these views, the delay, trip and supply testbenches, and the headroom testbench of the NMOS form. Its trip testbench has no post script, because the post script compares V_SPH with the predictions in designs/comparator.json, and this point has none. .ci/run runs the rule checks in the second line, which pass, and the rest is run by hand.

## Results

The figures below were made by the commands above on the views of this point (2841af2a5518) at commit 5104a82 (signoff 1.6c, ngspice-45, one thread a run) and are on the extracted netlist, except the headroom, which is on the schematic. The run of the delay, trip and supply testbenches still had the post script of the trip testbench, so its hysteresis_prediction figures compared this point with the predictions in designs/comparator.json, which then held the design before the global search, and are left out.

| row | worst | where | limit | state |
| --- | --- | --- | --- | --- |
| delay_rise | 3.81 ns | ss_85c | 3 ns | missed |
| delay_fall | 3.62 ns | ss_85c | 3 ns | missed |
| icmr_rise | 4.01 ns | ss_85c, vref 0.85 V | 3 ns | missed |
| icmr_fall | 4.10 ns | ss_85c, vref 0.5 V | 3 ns | missed |
| hysteresis | 7.30 to 10.20 mV | ff_85c, ss_0c | 6 to 16 mV | met |
| supply_out_high / supply_out_low | 122.3 / 135.9 uA | ff_85c | 150 uA | met |
| supply_icmr_out_high / supply_icmr_out_low | 129.0 / 141.4 uA | ff_85c, vref 0.85 V | 150 uA | met |
| offset, tt_85c | 9.16 mV | 40 samples | 10 mV | met |
| offset, tt_0c | 8.12 mV | 40 samples | 10 mV | met |
| hysteresis_mismatch, tt_85c / tt_0c | 5.10 / 6.67 mV (mean - 3 sigma) | 40 samples | at least 6 mV | missed at tt_85c |

Under the supply testbench of the whole hysteresis window (DR41), which came later, the point draws at most 144.27 uA with out high and 146.68 uA with out low, both at ff_85c with vref 0.85 V, inside the window (`signoff sim signoff/comparator_nmos_buffer.toml supply --samples 0 -j 6` on the views of this point at commit 8ed1eda, which added that testbench). The point keeps its single inverter on bo.

V_SPH at each corner with vref 0.65 V is 10.15 mV at tt_0c, 8.20 mV at tt_85c, 10.20 mV at ss_0c, 8.00 mV at ss_85c, 9.40 mV at ff_0c and 7.30 mV at ff_85c. The worst delay, 4.10 ns, is 0.10 ns longer than that of the design before the search (Sizing of the comparator, section Design before the global search), and the offset is 4.4 mV lower at tt_85c. Both offset figures of this draw meet the row, which the design before the search misses, but pooled over three seeds the offset is 11.11 mV at tt_85c (Sizing of the comparator, section Limits of the models). The study NMOS-input buffer with strong-inversion decision devices gave 4.11 ns, 141.4 uA and 7.35 to 10.3 mV for this point on its schematic with the wiring of the design before the search, and 13.10 mV of offset on its own netlist at seed 1. The extracted figure of 9.16 mV comes from another device order, and DR21 gives the spread of one draw.

The wiring of the decision nodes is as short as in the PMOS form of the design before the global search at the same commit (Layout of the comparator, section Measurements). `signoff extract signoff/comparator_nmos_buffer.toml comparator` and `.venv/bin/python doc/studies/net_wiring.py build/extracted/comparator.spice` on the same views give vop 4.80, vom 4.56, bo 4.59 and bd 4.09 fF, with tail 23.06, dp 15.39 and dm 16.67 fF.

### Headroom of the NMOS tail

V_DS - V_DSAT of MBT in mV. The least margin is 25.0 mV at ss_0c with vref 0.5 V, as the study found, and tests/test_buffer_forms.py holds it above zero there.

| corner | vref 0.5 V | vref 0.65 V | vref 0.85 V |
| --- | --- | --- | --- |
| tt_0c | 30.7 | 41.0 | 52.4 |
| tt_85c | 60.6 | 70.4 | 81.3 |
| ss_0c | 25.0 | 37.2 | 49.6 |
| ss_85c | 52.6 | 63.7 | 75.3 |
| ff_0c | 37.3 | 46.9 | 57.7 |
| ff_85c | 69.0 | 78.2 | 88.6 |

The input pair and MB1 are those of the design before the search, whose margins are in Crossings of the sized comparator as committed in 9962539.

## Output sense

tests/test_buffer_forms.py runs both forms at ff_85c with vref 0.65 V, where bo sits furthest from its rails, with vp 50 mV above and then below vm. out is at vdd with vp above vm and under 0.2 mV below it in both forms, and the same netlists with the gates of the buffer pair exchanged fail the test.
