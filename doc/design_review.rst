Design review
=============

This table holds every finding of the Design review of the architecture against the comparator and its plan, DR1 to DR10 from its first round and DR11 to DR16 from its second, together with SR1, the slow-ramp case that the second round raised on the first cut. Each row gives the failing case with its numbers, the severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names its row of the pending list, which stands until the part is built.

Severity is high where a binding row or a gate of the sign-off would be wrong without the fix, medium where a figure, prediction or budget of the project's own would be wrong, and low where only the cost of a run changes. Figures marked as sketches are from the review's own ngspice runs, of rough sizes or of the first cut, and are quoted from the Design review of the architecture. Every other figure names the project's run that made it, and the studies are in Studies of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - Equation (27.6) with r taken as the drawn width ratio over-predicts V_SPH. On the first cut r is 1.467 and I_SS/g_m is 80 mV at tt and 27 C (input-pair study), so the plain equation gives 15.1 mV, and 13.7 to 17.7 mV over the sign-off corners, while the trip bench on the extracted first cut gives 7.55 mV at ff_85c and 12.1 mV at ss_85c (``signoff run signoff/comparator.toml``). The output conductances and the drain-voltage difference between the diode M5 and the cross-coupled M7 together exceed r - 1.
     - high
     - The sizing tool applies (27.6) with an effective ratio found from the table currents of M5 to M8 and of the copies at the drain voltages of the trip point, with g_m multiplied by the current division of the clamp. The worked case of Nonlinear Analog Circuits, section 27.1 (24.2 mV) is the zero-conductance limit of the same function, and the loop compares the prediction with DC sweeps at every corner.
     - tests/test_sizing.py: ``test_worked_case_of_section_27_1`` and ``test_worked_case_as_the_zero_conductance_limit`` (24.2 mV both ways), ``test_a_ratio_just_above_one_gives_no_hysteresis`` (r = 1.028 predicts none, and the trip bench agrees), ``test_drain_voltages_in_both_orders`` and ``test_prediction_against_the_trip_bench``. The row hysteresis_prediction runs in every sign-off and is met at all six corners on the extracted netlist of the sized design, with errors of -1.7 to -3.0 % (``signoff run signoff/comparator.toml``). In the sizing loop the prediction lies within 2.4 % of the schematic trip bench at every corner (Sizing of the comparator).
   * - DR2
     - Mismatch moves V_SPH as much as it moves the offset. The first cut's decision devices (0.18 and 0.26 um2) give an offset of 13.7 mV (\|mean\| + 3 sigma of 40 samples, tt_85c) and a V_SPH whose mean - 3 sigma is 2.5 mV at tt_0c, under the 6 mV floor (``signoff run signoff/comparator.toml``). The decision devices alone give an offset sigma of 3.95 mV at tt_0c, against 1.39 mV from the input pair (offset study).
     - high
     - The decision devices are sized by area from the kit's mismatch parameters, V_SPH is centred in its window, and a 40-sample trip run at tt_0c is part of the sizing loop. hysteresis_mismatch is kept as a stretch row that the sizing aims at. The sizing tool reads the mismatch parameters from the kit, searches decision lengths of 0.3 to 0.75 um, and runs 40 samples at tt_0c in each iteration of its loop. It kept L 0.3 um, because the delay row is shorter than the offset row (DR12).
     - The offset row (binding) and the hysteresis_mismatch row (stretch) run 40 samples at tt_0c and tt_85c in every sign-off. The sized design misses both, with an offset of 14.3 mV at tt_85c and a mean - 3 sigma of V_SPH of 3.0 mV at tt_0c (``signoff run signoff/comparator.toml``), and they are pending as ``comparator:spec:offset`` and ``own:stretch_hysteresis_mismatch``. The tool's offset model gives 13.0 mV at tt_0c and 15.2 mV at tt_85c for the sized design, and on the first cut it agrees with the offset split study within 20 % for each group of devices (tests/test_sizing.py, ``test_offset_model_against_the_study``).
   * - DR3
     - The period formula of the capacitance-to-time interface used the step delay. In a sketch at 1 pF and a 100 ns period the sense node ramped at 0.4 to 0.67 mV/ns, the delay past the trip point was 9.6 to 12.5 ns against 2.8 ns for a 20 mV step, and the period predicted with the step delay was 71 ns against about 92 ns (23 %).
     - high
     - t_d is taken from a ramp characterisation at the slope of each capacitor and corner, and the charge current is chosen so that 4 t_d stays under a tenth of the period, which puts the period near 1 us at 1 pF.
     - Not built. Pending as ``own:cap_to_time``. The ramp study measures the delay against slope on the first cut.
   * - DR4
     - The CI budget did not add up on 2 cores. An estimate of 15 minutes of sign-off on 8 cores is about 120 core-minutes, or 60 minutes on 2 cores for the comparator alone, and a sketch's ramp bench took about 200 s of CPU a corner for a 100 us noisy ramp.
     - medium
     - Budgets are given in core-minutes (comparator sign-off 40, interface 15, tests and view builds 15). The ramp spans 25 mV either side of vref with noise in 10 ns steps, and a whole ``.ci/run`` is timed on two cores before a change that adds benches or faults lands.
     - The clean-clone ``.ci/run`` under ``taskset -c 0,1`` at commit 2e81739 took 15 min 03 s and 27.8 CPU-minutes. The ramp bench runs in every sign-off, at 48 to 62 s of one core a corner on the extracted netlist (``signoff sim signoff/comparator.toml ramp`` at each corner).
   * - DR5
     - Removing the clamp barely moves the delay. In a sketch, removing a 0.3/1 um PMOS clamp changed both delays by less than 1.5 % at tt, ss and ff, and removing a 1/0.13 um clamp made the comparator faster (1.33 to 1.22 ns rising) because the gain rose and V_SPH fell.
     - medium
     - The clamp is sized for the recovery of the cut-off side, never so that the fault fires. The sizing loop records the delays with and without the clamp at every corner, for both edges and all three values of vref, and a fault that is not caught stays pending with those delays.
     - The sizing loop ran the delay bench on the schematic of the sized design with and without the clamp at every corner and vref, and designs/comparator.json records both. Without the clamp the rising delay grows by 10 to 21 % (1.90 to 2.30 ns at tt_0c, vref 0.65 V) and the falling delay shrinks by 4 to 10 %, so on this design the clamp speeds the rising edge, unlike the sketch. The fault no_clamp runs in every sign-off (tests/faults/no_clamp.patch). On the extracted netlist of the compact layout the rising delay grows by 14 to 23 % without the clamp and the falling delay shrinks by 5 to 15 %, but the row delay_rise already fails at ss_85c and tt_85c, so signoff counts no catch, and the fault is pending as ``comparator:faults:no_clamp`` with those delays.
   * - DR6
     - A delay measure that never sees its edge voids the run or takes a later edge. In a sketch with the overdrive under V_SPH the comparator did not switch at the rising step, ngspice printed a failed measure that voids a run once another line uses it, and in another sketch the rising measure took the later step to vdd and printed 20.5 ns from the wrong phase.
     - high
     - Each delay measure is limited to its own input phase, from its step to the next one, and a comparator that does not switch there leaves the figure missing, which fails a binding row.
     - tests/test_delay_bench.py: ``test_a_rising_edge_just_past_its_phase_is_missing``, ``test_a_falling_edge_just_past_the_run_is_missing`` and ``test_overdrive_under_the_hysteresis_leaves_both_figures_missing``. The recorded run below shows that a binding row without its figure fails.
   * - DR7
     - The trip sweep started inside the loop of the wide_cross_pair fault. With M6 and M7 40 % wider the trip points moved to about 45 to 55 mV, a sweep from vref - 50 mV started inside the bistable region, and at tt_85c the up sweep never tripped while the down sweep followed the wrong branch and reported -7.0 mV (sketch).
     - high
     - The sweep spans 150 mV either side of vref, and the trip figures are printed only when each sweep starts in its expected state and jumps exactly once in the expected direction.
     - tests/test_trip_bench.py: ``test_wide_cross_pair`` (M6 and M7 widened until both trip points lie beyond 40 mV, and no figure from a sweep that starts inside the loop), ``test_wide_loop_of_a_stand_in`` and ``test_no_figures_from_a_wrong_sweep``. The fault wide_cross_pair (tests/faults/wide_cross_pair.patch, M6 and M7 39.2 % wider on the 10 nm finger grid, r 1.972) runs in every sign-off and is caught by spec:hysteresis with 27.1 to 34 mV at all six corners (``signoff run signoff/comparator.toml --only faults``).
   * - DR8
     - The datasheet and model tests needed a sign-off run's output. ``make test`` runs on a clean clone before ``signoff run``, so no values file exists then, and ``signoff`` empties its build folder at the start of every run, so the datasheet faults swapped_thresholds and swapped_delays, 2 of the 6 faults of the plan, would crash in their copies, and a crash is no catch.
     - high
     - The datasheet writer is tested on a values file in tests/cases. The model is compared with the committed datasheet in the test suite and with the values of the run just made in ``.ci/run``. No fault command reads a run's output.
     - Not built. Pending as ``own:datasheet``, ``own:behavioural_model``, ``own:fault_swapped_thresholds`` and ``own:fault_swapped_delays``.
   * - DR9
     - The post script of the trip bench had two sources for its data. One part of the plan had it read only the deck's output and another had it read the prediction from the design JSON, so the predicted value that the row hysteresis_prediction holds within 30 % had no single source.
     - medium
     - The post script reads both, the deck's output in ``$SIGNOFF_DIR`` and the committed design JSON, and exits non-zero when either is missing or garbled.
     - benches/trip_post.py, run by ``signoff`` after each run of the trip bench. tests/test_trip_post.py holds predictions just inside and just outside 30 % against the row's limits, the sign of the figure, the choice of corner and vref in both orders, and a missing log, a log without hysteresis_mv, a garbled value, a missing design, a garbled design and a design without the corner or the vref, each of which must fail.
   * - DR10
     - A sketch's ngspice ran two threads. Its ramp run used 204 s of CPU in 103 s of wall time, so the budget in core-minutes was off by a factor of 2.
     - low
     - Every ngspice run of the project's own sets one thread and PDK=ihp-sg13g2 in a run folder of its own, as ``signoff`` does for its runs.
     - tests/test_spice.py: ``test_spiceinit_sets_one_thread_and_loads_the_kit_devices``, ``test_ngspice_reads_the_run_folder_spiceinit`` and ``test_same_result_whatever_kit_the_caller_names``.
   * - DR11
     - A copy ratio above 1 makes the comparator slower at equal supply. Halving the preamp tail to 25 uA and tripling the copies (k = 3) kept the supply at 140 uA at tt_0c, but slowed the schematic delays from 1.86/2.11 to 2.75/3.13 ns at tt_0c and drew 150.6 uA at ff_85c. With the decision current held, the delays grew by 83 % (sketch on the first cut).
     - high
     - k is a variable of the sizing loop, and the delay model contains the pole of dp and dm, which carry the drains of the input pair and the gates of the load and of k copies.
     - The delay model of indecomp.sizing contains the dp and dm pole with the gates of the load and of the copies. Its search keeps k at 1, so k as a variable is pending as ``own:sizing_tool``. On the extracted netlist of the compact layout, k = 1.5 with I_SS cut to 40 uA to hold the supply made the worst delay 4.32 ns against 4.05 ns (candidate copies_1.5_tail_40 in Delay, offset and supply of the sized comparator).
   * - DR12
     - Offset, delay and current pull against each other. The decision devices scaled by 6.6 in area at the same W/L gave an offset of 8.1 mV on the schematic at tt_0c, but delays of 3.32/4.00 ns at tt_0c and 7.99/7.05 ns at ss_85c with vref 0.85 V before extraction, and buying that delay back with current was estimated at about 230 uA of supply (sketch on the first cut).
     - high
     - The sizing tool closes a first-order budget of offset, decision-node capacitance and current before its loop, works first the levers that do not load vop and vom (the layout of the decision group, a lower gm/ID of the decision devices, a narrower spread of V_SPH), and reports the best figure of each row when no point meets them all.
     - indecomp size estimates offset, the decision-node capacitance in its delay model, and supply for each point of its search before the loop, and writes the rows that the loop's runs miss into designs/comparator.json (delay 111 % and offset 68 % past the aims with margin). The compact decision group took vop and vom wiring from 7.32 and 10.09 fF to 5.01 and 4.97 fF and the worst delay from 5.36 to 4.15 ns, and the halved buffer mirror and inverter to 4.05 ns. The candidates and their trade are in Delay, offset and supply of the sized comparator. The V_SPH spread as a lever of the tool is pending as ``own:sizing_tool``. The rows that it must close are pending as ``comparator:spec:offset``, ``comparator:spec:delay_rise``, ``comparator:spec:delay_fall``, ``comparator:spec:icmr_rise`` and ``comparator:spec:icmr_fall``.
   * - DR13
     - The crossings missed the worst case, at the top of the input range. With vref 0.85 V the extracted first cut draws 153.1 uA at ff_85c and 151.2 uA at ff_0c with out high (``signoff sim signoff/comparator.toml supply --at vref=0.5,0.85``), while the supply rows ran at vref 0.65 V only. At fs_85c with vref 0.85 V the input pair has 27 mV across M1, and the extracted delays are 7.26/5.74 ns, 34 % worse than the worst sign-off corner (sketch).
     - high
     - The supply rows are also held at vref 0.5 and 0.85 V (supply_icmr_out_high and supply_icmr_out_low, added to the locked limits). The crossings run the delay bench at vref 0.5 and 0.85 V and the supply bench at vref 0.85 V at the sf and fs processes, and the headroom of the input pair at fs_85c with vref 0.85 V is a constraint of the sizing tool.
     - The two rows run in every sign-off. On the sized design both are met, at 143.3 uA (out high) and 139.7 uA (out low) worst, ff_85c with vref 0.85 V (``signoff run signoff/comparator.toml``). The crossings ran once with ``make crossings`` (Crossings of the sized comparator). Supply is within 150 uA at every crossing, and the delays at fs_85c with vref 0.85 V (4.51 ns) and sf_85c with vref 0.5 V (4.25 ns) are worse than every sign-off corner, which ``own:crossings`` lists. The headroom constraint is pending as ``own:sizing_tool``.
   * - DR14
     - An out-of-reach row could not be set in the project's configuration. A project row named offset with out_of_reach gives SIGNOFF ERROR because the locked row holds the name, a row under a new name leaves the locked row open, and ``signoff validate`` accepts an out_of_reach list of 2 records where 3 are needed (sketch).
     - high
     - The three attempts and the analysis of a row out of reach are written up in doc/ and named on its pending row, and the out_of_reach entry with its three records is added to the locked limits at review.
     - The three attempts and the analysis of the delay rows, and of the offset row, are in Delay, offset and supply of the sized comparator, named on the rows ``comparator:spec:delay_rise`` and ``comparator:spec:offset``. The out_of_reach entries are not in the locked limits yet.
   * - DR15
     - The planned LU.b check found no N+ area on a real cell. The kit's nmos PCell draws no nSD, so Activ with nSD outside NWell selects no shape of the first-cut GDS, against 228.1 um2 in 23 shapes with the kit's derivation (sketch), and a removed tie could never fail the check.
     - high
     - N+ Activ is derived as the kit derives it, Activ covered neither by pSD nor by the nSD block, outside NWell, and a tie is Activ with pSD outside NWell. A test removes the tie beside a real PCell nmos. The Metal1 rule of 0.6 um beside lines wider than 10 um is measured too, and the cases straddle the width limits (0.30 and 0.31 um).
     - Not built. Pending as ``own:kit_rules``.
   * - DR16
     - The interface's slopes were 4 to 15 times faster than its own period allows. A period near 1 us at 1 pF with 4 t_d under a tenth of it lets the sense node ramp at most 0.053 mV/ns (0.027 mV/ns at 2 pF), while the ramp characterisation and the model's slow-ramp test were planned at 0.2 to 0.4 mV/ns. On the first cut at tt_0c the delay past the trip point is 9.41 ns at 0.04 mV/ns and 11.70 ns at 0.02 mV/ns (ramp study).
     - medium
     - The ramp characterisation spans 0.02 mV/ns to the step, and the model's slow-ramp test uses the slope of the interface at 1 pF, about 0.04 mV/ns.
     - The ramp study reaches 0.02 mV/ns. The characterisation, the model and the interface are pending as ``own:behavioural_model``, ``own:datasheet`` and ``own:cap_to_time``.
   * - SR1
     - A behavioural model that switches one step delay after the trip point is early for slow inputs. On the first-cut schematic at tt_0c, vp ramping at 0.2 mV/ns makes out switch 5.70 ns after it crosses the rising trip point, against a step delay of 1.86 ns, so such a model would be 3.85 ns early at each switch, about 15 ns a period in the capacitance-to-time interface (ramp study).
     - medium
     - The behavioural model carries the delay against input slope from the ramp characterisation, the datasheet lists it, and the model's test holds one slow ramp against ngspice.
     - The ramp study. The model and the datasheet are pending as ``own:behavioural_model`` and ``own:datasheet``.

Recorded runs
-------------

A binding row without its figure (DR6)
   ``signoff run tests/cases/missing_figure.toml --only spec -v`` (signoff 1.6c) runs the delay bench on the behavioural stand-in tests/cases/comparator_delayed.spice, which switches only when the overdrive exceeds 5 mV. The stand-in has no layout, so each row is judged on its schematic item. At od 20 mV the item passed with 2.003 ns at every corner. At od 4 mV it failed with "3 of 3 runs gave no value", and the verdict was SIGNOFF FAIL.
