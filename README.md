# Indecomp

Indecomp sizes and generates fast continuous-time comparators on IHP SG13G2 at 1.2 V, for capacitive and current-sense readout chips that must detect a threshold in under 3 ns. Each block is a typed Python object whose fields carry units, and the same object writes the block's SPICE subcircuit, GDS and LEF.

The first block is the comparator of Nonlinear Analog Circuits, section 27.1. An NMOS preamplifier with PMOS diode loads converts vp - vm into two currents (equation (27.1)). A small PMOS clamp between the preamplifier drains keeps the losing side from cutting off (Figure 27.14). PMOS copies of the load currents drive the decision circuit, whose diodes M5 and M8 and cross-coupled pair M6 and M7 give positive feedback with hysteresis set by r = beta_B / beta_A (equation (27.6)). A differential pair with a mirror load, a small predriver inverter and the output inverter turn the low-swing decision outputs into a rail-to-rail `out`. The field buffer.polarity of the design file names the pair's polarity: pmos, as in Figure 27.9, with an NMOS mirror load and a PMOS tail from the pbias branch of MB2 and MB3, or nmos, with a PMOS mirror load and an NMOS tail mirrored from the bias diode MB0 and no pbias branch.

The pair's output bo does not reach the far rail, because the pair's common source bt sits a gate-source voltage away from vop and vom (about 0.89 V at ff_85c in the PMOS form). An inverter sized for the 50 fF load would conduct several microamperes from vdd at that level, most inside the hysteresis window. The predriver MDN/MDP, an inverter of near-minimum size, therefore takes bo to the full-swing net bi, which drives the output inverter MIN/MIP. With the predriver the pair device on vom drives bo, so that out still rises when vp exceeds vm. The predriver is the optional stage predriver of the design file, and a design without it drives out from bo through the output inverter alone, with the pair device on vop on bo. Every device is sg13_lv_nmos or sg13_lv_pmos.

| port | direction | description |
| --- | --- | --- |
| vp | input | non-inverting input |
| vm | input | inverting input, normally the reference |
| out | output | high when vp is above vm by more than the upper trip point |
| ibias | input | 10 uA bias current into an NMOS diode, drawn from the testbench's supply |
| vdd | supply | 1.2 V |
| vss | supply | ground and substrate |

The specification is the table in `signoff/comparator.limits.toml`, a locked copy that the project never edits. Its binding rows must hold at tt, ss and ff, each at 0 and 85 C, on the extracted netlist. The four delay rows carry out_of_reach there, because they cannot be met together with the offset row in this topology at 150 uA, and `signoff run` requires their four records, which are under doc/attempts. The figures of the committed design on its extracted netlist, every row at every corner with the rule checks and the faults, are in Sign-off figures of the comparator.

## Use on a fresh machine

```
make test    # installs the Python packages into .venv and runs the test suite
make         # builds every view and runs the sign-off
```

Both commands do their own set-up. They need these tools on PATH: python3 (3.11), ngspice, KLayout, Magic and netgen, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the installed sign-off command. `signoff run signoff/comparator.toml` judges the views against the specification. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, and each of them stands in `signoff/pending` with its reason.

`.ci/run` does the same on a clean clone: it installs what it uses, runs `make test`, builds every view from source, runs `signoff run` whole and prints `signoff/pending`. It then writes Sign-off figures of the comparator and Supply of the sized comparator again from the run it made (doc/result_table.py and doc/supply_table.py) and fails when either differs from the committed file, so the committed figures are those of the committed sources. It also builds the views of the NMOS-buffer point designs/comparator_nmos_buffer.json (`make nmos-buffer-views`, into build/nmos_buffer/) and runs the rule checks on them with `signoff run signoff/comparator_nmos_buffer.toml --only drc,lvs,lef,pex`. That point is not signed off, and its figures are in The NMOS-buffer point.

## Views

| view | file | written by |
| --- | --- | --- |
| design | designs/comparator.json, and the NMOS-buffer point designs/comparator_nmos_buffer.json | `indecomp size`, which also records its predictions, its front and its cost there. The NMOS-buffer point was written by hand from the study that chose it |
| SPICE subcircuit | build/spice/comparator.spice | `indecomp netlist` |
| GDS | build/gds/comparator.gds | `indecomp layout`, which runs KLayout with the kit's SG13_dev PCells |
| LEF | build/lef/comparator.lef, committed as views/comparator.lef | `indecomp lef`, from the GDS |

Build a single view with, for example, `.venv/bin/python -m indecomp.cli netlist designs/comparator.json -o build/spice/comparator.spice`. A design file with a wrong unit, an unknown device, a device of another kit, a width under the kit's minimum or a buffer.polarity that is neither nmos nor pmos is refused with the name of the field, and no view is written. The floorplan of both buffer forms and the measurements of its preamp nets are in Layout of the comparator.

## Sizing

`make size` sweeps fresh gm/ID tables of both devices at every corner of the limits file into build/gmid (`indecomp gmid`) and then runs the sizing loop from the committed design (`indecomp size`). `make search` runs the global search of the same command over every size and both buffer forms, outside CI. Each candidate has its cross-coupled width fitted to the least V_SPH on trip runs, its V_SPH and supply taken from one run of the supply bench at every corner and vref and its headroom run on the schematic, and its delay run on its own layout's extraction (`signoff extract`). The search's buffer tail current is the tail's own current, which it draws from the current of the tail's mirror read from the gm/ID tables. A differential evolution with a fixed seed and a fixed count of evaluations moves the candidates, and the offset of the points of the front nearest the aim is pooled over three seeds of 40 samples on their extracted netlists. The command writes designs/comparator.json with every size, the predicted V_SPH at every corner and vref, the search's front, its convergence and its cost. The method, the front and the cost are in Sizing of the comparator and in Delay, offset and supply of the sized comparator. Neither command is part of `make`, because the design file is committed.

## Testbenches

| bench | deck | figures |
| --- | --- | --- |
| delay | benches/delay.sp, vp and vm from ideal sources | tpd_rise_ns, tpd_fall_ns |
| trip | benches/trip.sp, with the post script benches/trip_post.py | trip_rise_mv, trip_fall_mv, hysteresis_mv, offset_mv, and hysteresis_error_pct against the prediction in the design file |
| supply | benches/supply.sp | idd_out_high_ua, idd_out_low_ua, and idd_out_high_at_mv and idd_out_low_at_mv, vp - vm where each was drawn. Also the trip figures of its own sweeps |
| ramp | benches/ramp.sp | edges_up, edges_down |
| kickback | benches/kickback.sp | kick_mv, kick_vp_mv, kick_vm_mv, coupling_mv |
| headroom | benches/headroom.sp, in signoff/crossings.toml only | V_DS, V_DSAT and their difference for M1, M2, the preamp tail MB1 and the buffer tail MBT at balance |
| headroom of the NMOS form | benches/headroom_nmos_buffer.sp, in signoff/comparator_nmos_buffer.toml only | the same figures with the NMOS tail MBT (mbt_vds_mv, mbt_vdsat_mv, mbt_headroom_mv) |

The supply testbench runs the trip bench's sweeps, up and then down in one DC analysis, and then vp at 0 V and at vdd, the rest levels of the delay bench. idd_out_high_ua is the largest current from vdd, ibias included, at any of those points where out is above vdd/2, and idd_out_low_ua the largest where it is below. A run whose sweeps do not show out in both states prints an `Error:` line and no current. The sizing search takes V_SPH and the supply of a candidate from one run of this deck. benches/sweep_decks.py writes benches/trip.sp and benches/supply.sp from the same sweep, so their trip figures agree to the last digit. The figures of the committed design by corner and vref, with where each was drawn, are in Supply of the sized comparator, which doc/supply_table.py writes from a sign-off run.

The DC gain testbench benches/dc_gain.sp runs on the comparator built with r = 1, as in Figure 27.11. It prints `gain` and `ac_gain`, the small-signal gain of an AC analysis at the same bias, and refuses with an `Error:` line a sweep whose step caps the slope it can show at less than twice the largest slope measured. `indecomp.dc_gain.window` finds a sweep window fine enough. The test suite runs it, and no row of the specification holds it.

The ramp testbench moves vp from vref - 25 mV to vref + 25 mV and back at the corner's ramp rate, with a seeded Gaussian noise of 1 mV rms held for 10 ns steps (trrandom), after 200 ns of settling in the low state. It counts every crossing of vdd/2 by out in each half, and refuses with an `Error:` line a ramp whose halves are shorter than one noise step. The test suite runs it on the comparator built with r = 1 at tt_0c and expects more than one edge, so that the bench is known to be able to fail.

The kickback testbench drives vm from vref and vp from the delay stimulus, each through rsource, and measures each pin as its departure from its own source. kick_mv is the larger of kick_vp_mv and kick_vm_mv, the largest departure of each pin from 1.5 ns before to 3 ns after each edge of out. The pins settle through rsource into their own capacitance, and the input step has not settled when out switches, so the deck continues the exponential decay that each pin shows over the 0.5 ns before the window and takes it out. A comparator whose out does not rise after the rising step and fall after the falling step gets an `Error:` line and no figure. coupling_mv is the largest departure of vm over the whole run, which the 0.5 V common-mode step of vp dominates, and no row holds it.

`make crossings CORES=6` runs the delay and supply testbenches at the sf and fs corners through signoff/crossings.toml, outside `make` and CI. The cases, the target and the figures are in the report Crossings of the sized comparator.

The decks take every stimulus value from the corner parameters that `signoff` supplies, so that `signoff sim signoff/comparator.toml BENCH --schematic` runs them on the schematic while designing.

## Faults

The faults of the sign-off configuration are planted by `signoff run` in a copy of the project, whose views are then rebuilt with `make views`. A fault is caught when the row that it names goes from pass to fail. Each patch lies under tests/faults and begins with lines that say it is a deliberate test bug. The test suite dry-runs every patch against the current sources with no fuzz, so a patch that has drifted from the code fails in `make test`.

| fault | planted change | must fail |
| --- | --- | --- |
| wide_cross_pair | M6 and M7 widened from 1.01 to 1.41 um a finger (39.6 %, the nearest point of the generator's 10 nm grid to 40 %), which takes r from 1.4028 to 1.9583 | spec:hysteresis |
| no_clamp | the clamp MC removed from the netlist and the layout | spec:delay_rise |

The figures of each fault's run against those of the design at every corner are in Sign-off figures of the comparator, section Faults.

## Repository

| path | contents |
| --- | --- |
| src/indecomp/ | units, devices, the comparator design, gm/ID tables, hysteresis model, sizing models, the sizing search, netlist, layout, LEF, ngspice runner, command line |
| designs/ | sized designs |
| benches/ | ngspice testbenches, the post script of the trip bench and the scripts that write the trip, supply and headroom decks |
| signoff/ | sign-off configurations (the committed design, the NMOS-buffer point and the crossings), locked limits and the pending list |
| views/ | committed LEF |
| doc/ | the sign-off figures and the supply by corner, each with its writer, sizing report, first-cut report, trade and crossings reports, the layout report and the report of the NMOS-buffer point, the design-review table (design_review.rst), the records of the rows out of reach (attempts/) and the studies (studies/, each script with the command that runs it) |
| tests/ | test suite, with cases/ for inputs the project writes, fixtures/ for files from elsewhere and faults/ for the fault patches |
