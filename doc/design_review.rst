Design review
=============

This table holds every finding of the Design review of the architecture against the comparator and its plan, DR1 to DR10 from its first round, DR11 to DR16 from its second, DR17 to DR26 from its third, DR27 to DR39 from the review of the changed Layout section of the plan (Layout of the comparator), DR41 and DR42 from its fourth round, and DR45 to DR50 from the review of the plan as changed for the predriver and the supply bench, which like DR27 to DR39 was given only the specification and the changed plan, together with SR1, the slow-ramp case that the second round raised on the first cut. Each row gives the failing case with its numbers, the severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet names its row of the pending list, which stands until the part is built.

Severity is high where a binding row or a gate of the sign-off would be wrong without the fix, medium where a figure, prediction or budget of the project's own would be wrong, and low where only the cost of a run changes. Figures marked as sketches are from the review's own ngspice runs, of rough sizes or of the first cut, and are quoted from the Design review of the architecture. Figures of the third round that come from its two studies are quoted from Global sizing search of the comparator and NMOS-input buffer with strong-inversion decision devices. Every other figure names the project's run that made it, and the studies of the project are in Studies of the first cut. A figure of the committed design's sign-off run is given in Sign-off figures of the comparator and not repeated here.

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
     - tests/test_sizing.py: ``test_worked_case_of_section_27_1`` and ``test_worked_case_as_the_zero_conductance_limit`` (24.2 mV both ways), ``test_a_ratio_just_above_one_gives_no_hysteresis`` (r = 1.028 predicts none, and the trip bench agrees), ``test_drain_voltages_in_both_orders`` and ``test_prediction_against_the_trip_bench``. The row hysteresis_prediction runs in every sign-off on the extracted netlist, and its error at each corner is in Sign-off figures of the comparator, section By corner. The prediction of the committed design against the trip sweeps on its schematic is in Sizing of the comparator, section Prediction of V_SPH.
   * - DR2
     - Mismatch moves V_SPH as much as it moves the offset. The first cut's decision devices (0.18 and 0.26 um2) give an offset of 13.7 mV (\|mean\| + 3 sigma of 40 samples, tt_85c) and a V_SPH whose mean - 3 sigma is 2.5 mV at tt_0c, under the 6 mV floor (``signoff run signoff/comparator.toml``). The decision devices alone give an offset sigma of 3.95 mV at tt_0c, against 1.39 mV from the input pair (offset study).
     - high
     - The decision devices are sized by area from the kit's mismatch parameters, V_SPH is centred in its window, and a 40-sample trip run at tt_0c is part of the sizing loop. hysteresis_mismatch is kept as a stretch row that the sizing aims at. The sizing tool reads the mismatch parameters from the kit, searches decision lengths of 0.3 to 0.75 um, and runs 40 samples at tt_0c in each iteration of its loop. It kept L 0.3 um, because the delay row is shorter than the offset row (DR12).
     - The offset row (binding) and the hysteresis_mismatch row (stretch) run 40 samples at tt_0c and tt_85c in every sign-off. The committed design meets the offset row and misses the stretch row, pending as ``own:stretch_hysteresis_mismatch`` (Sign-off figures of the comparator, section Under mismatch). The tool's offset model lies within -9.2 to +4.6 % of the offset pooled over three seeds on seven points, and on the first cut it agrees with the offset split study within 20 % for each group of devices (tests/test_sizing.py, ``test_offset_model_against_the_study``).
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
     - The fault no_clamp runs in every sign-off (tests/faults/no_clamp.patch). On the committed design the clamp shortens the rising delay and lengthens the falling one at every corner at vref 0.65 V, by the fault's run in Sign-off figures of the comparator, section Faults, unlike the sketch. The row delay_rise already fails at every corner, so signoff counts no catch, and the fault is pending as ``comparator:faults:no_clamp``. The search does not run the delay without the clamp.
   * - DR6
     - A delay measure that never sees its edge voids the run or takes a later edge. In a sketch with the overdrive under V_SPH the comparator did not switch at the rising step, ngspice printed a failed measure that voids a run once another line uses it, and in another sketch the rising measure took the later step to vdd and printed 20.5 ns from the wrong phase.
     - high
     - Each delay measure is limited to its own input phase, from its step to the next one, and a comparator that does not switch there leaves the figure missing, which fails a binding row.
     - tests/test_delay_bench.py: ``test_a_rising_edge_just_past_its_phase_is_missing``, ``test_a_falling_edge_just_past_the_run_is_missing`` and ``test_overdrive_under_the_hysteresis_leaves_both_figures_missing``. The recorded run below shows that a binding row without its figure fails.
   * - DR7
     - The trip sweep started inside the loop of the wide_cross_pair fault. With M6 and M7 40 % wider the trip points moved to about 45 to 55 mV, a sweep from vref - 50 mV started inside the bistable region, and at tt_85c the up sweep never tripped while the down sweep followed the wrong branch and reported -7.0 mV (sketch).
     - high
     - The sweep spans 150 mV either side of vref, and the trip figures are printed only when each sweep starts in its expected state and jumps exactly once in the expected direction.
     - tests/test_trip_bench.py: ``test_wide_cross_pair`` (M6 and M7 widened until both trip points lie beyond 40 mV, and no figure from a sweep that starts inside the loop), ``test_wide_loop_of_a_stand_in`` and ``test_no_figures_from_a_wrong_sweep``. The fault wide_cross_pair (tests/faults/wide_cross_pair.patch, M6 and M7 widened from 1.01 to 1.41 um a finger, 39.6 % on the 10 nm finger grid, r from 1.4028 to 1.9583) runs in every sign-off and is caught by spec:hysteresis at all six corners, with the figures of its run in Sign-off figures of the comparator, section Faults.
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
     - The copy ratio k is a size of the search, from 1 to 1.6, and the search judges each candidate by its extracted delay, so the pole of dp and dm is in every figure. The committed design has k = 1.14. On the extracted netlist of the design of commit db9f7b0, which has the sizes of the design before the search, k = 1.5 with I_SS cut to 40 uA to hold the supply made the worst delay 4.32 ns against 4.05 ns (candidate copies_1.5_tail_40 in Delay, offset and supply of the sized comparator, section Candidates).
   * - DR12
     - Offset, delay and current pull against each other. The decision devices scaled by 6.6 in area at the same W/L gave an offset of 8.1 mV on the schematic at tt_0c, but delays of 3.32/4.00 ns at tt_0c and 7.99/7.05 ns at ss_85c with vref 0.85 V before extraction, and buying that delay back with current was estimated at about 230 uA of supply (sketch on the first cut).
     - high
     - The sizing tool closes a first-order budget of offset, decision-node capacitance and current before its loop, works first the levers that do not load vop and vom (the layout of the decision group, a lower gm/ID of the decision devices, a narrower spread of V_SPH), and reports the best figure of each row when no point meets them all.
     - ``indecomp size`` takes offset from its model and pooled runs, delay from each candidate's extraction and supply from the supply bench, and writes the front, the convergence and the chosen point's figures into designs/comparator.json (Sizing of the comparator). The spread of V_SPH is held by the constraint of 7 to 15 mV at every corner and vref, and the committed design's V_SPH at each corner is in Sign-off figures of the comparator, section By corner. The compact decision group and the halved buffer are the first two records of the delay rows (doc/attempts). The trade is in Delay, offset and supply of the sized comparator. The delay rows are pending as ``comparator:spec:delay_rise``, ``comparator:spec:delay_fall``, ``comparator:spec:icmr_rise`` and ``comparator:spec:icmr_fall``.
   * - DR13
     - The crossings missed the worst case, at the top of the input range. With vref 0.85 V the extracted first cut draws 153.1 uA at ff_85c and 151.2 uA at ff_0c with out high (``signoff sim signoff/comparator.toml supply --at vref=0.5,0.85``), while the supply rows ran at vref 0.65 V only. At fs_85c with vref 0.85 V the input pair has 27 mV across M1, and the extracted delays are 7.26/5.74 ns, 34 % worse than the worst sign-off corner (sketch).
     - high
     - The supply rows are also held at vref 0.5 and 0.85 V (supply_icmr_out_high and supply_icmr_out_low, added to the locked limits). The crossings run the delay bench at vref 0.5 and 0.85 V and the supply bench at vref 0.85 V at the sf and fs processes, and the headroom of the input pair at fs_85c with vref 0.85 V is a constraint of the sizing tool.
     - The two rows run in every sign-off. On the committed design both are met at every corner (Supply of the sized comparator, and Sign-off figures of the comparator, section Rows). The crossings ran with ``make crossings`` (Crossings of the sized comparator). Supply is within 150 uA at every crossing, no delay case is worse than the worst sign-off corner, and the input pair keeps 7.1 mV of headroom on the schematic at fs_85c with vref 0.85 V, which the search holds as a constraint (tests/test_search.py ``test_each_headroom_constraint_at_its_margin``). The delays at the crossings are listed as ``own:crossings``.
   * - DR14
     - An out-of-reach row could not be set in the project's configuration. A project row named offset with out_of_reach gives SIGNOFF ERROR because the locked row holds the name, a row under a new name leaves the locked row open, and ``signoff validate`` accepts an out_of_reach list of 2 records where 3 are needed (sketch).
     - high
     - The three attempts and the analysis of a row out of reach are written up in doc/ and named on its pending row, and the out_of_reach entry with its three records is added to the locked limits at review.
     - The four delay rows carry out_of_reach in the locked limits since the second review, with four records under doc/attempts, which ``signoff run`` requires to exist. Each record says what was changed, the run that measured it and what it shows, and the pending rows ``comparator:spec:delay_rise``, ``comparator:spec:delay_fall``, ``comparator:spec:icmr_rise`` and ``comparator:spec:icmr_fall`` name them. The three attempts at the offset row are in Delay, offset and supply of the sized comparator, and the committed design meets the row.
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
   * - DR17
     - The sizing search could neither find nor refute a point that meets the delay rows. ``indecomp size`` varies three quantities, runs on the schematic and scales its delays by 1.82, and kept a design at 4.05 ns and 14.9 mV, while the global search over 19 sizes found points on both sides of it (3.74 ns at 14 mV, 4.41 ns at 9.66 mV).
     - high
     - The plan's sizing searches every size with a global method, judges each candidate on its own extraction and draws the front of delay against offset.
     - Built. ``indecomp size`` (indecomp.search) searches 22 sizes and the buffer form with a differential evolution of fixed seed and count, lays out and extracts each candidate that meets its schematic constraints, and draws the front (Sizing of the comparator, Delay, offset and supply of the sized comparator, section Front of the search). tests/test_search.py: ``test_the_evaluator_against_the_full_extraction`` (lumped netlist within 3 % of the full extraction), ``test_the_same_seed_gives_the_same_search``, ``test_the_search_converges_on_a_cheap_objective``, the choice and front cases in both orders, and the missing or garbled tables, limits file and log. Its cost is over the plan's budget, pending as ``own:sizing_budget``.
   * - DR18
     - The preamp nets carry more wiring than the decision nodes. On the layout of the design before the short preamp nets (commit 03a5a05) the tail carries 32.4 fF, dp 16.9 fF and dm 18.3 fF, against 5.0 fF on each of vop and vom (doc/studies/net_wiring.py).
     - high
     - The preamp nets are drawn as short as the devices allow, with the pair's common centroid kept, and the wiring of every net is reported before and after.
     - Built. Layout of the comparator, section Measurements, gives the wiring of every net before and after (tail 20.34, dp 15.38 and dm 16.65 fF) and the delay at ss_85c at each vref. doc/studies/net_wiring.py prints the wiring of each net, tests/test_net_wiring.py holds it against a hand sum, and tests/test_layout.py ``test_preamp_tail_stays_in_the_pair_ring`` holds the tail device inside the pair's ring.
   * - DR19
     - The input pair and the buffer's PMOS tail are out of saturation at sign-off corners. By the model's V_DSAT the pair is 32.1 mV short at ss_85c with vref 0.85 V, and the buffer tail 112.1 mV short there (headroom testbench).
     - medium
     - The saturation margins of the input pair, the copies and the buffer tail become constraints of the sizing search.
     - The search holds V_DS - V_DSAT of at least 2 mV on the input pair at vref 0.85 V (tt, ss, ff, sf and fs at 0 and 85 C) and on the copies and the buffer tail at the six sign-off corners and every vref (benches/headroom_vrefs.sp). tests/test_search.py ``test_each_headroom_constraint_at_its_margin`` puts each group 0.01 mV either side of the margin. On the schematic of the committed sizes the pair keeps 7.1 mV at fs_85c and the buffer tail 10.6 mV at ss_0c (Crossings of the sized comparator, section Headroom).
   * - DR20
     - Offset and delay cannot be met together at 150 uA. The global search reaches 2.82 ns only at 22.6 mV of offset, its fastest point with the offset row met on its own extracted netlist takes 4.41 ns at 9.66 mV, and the NMOS-input buffer finds nothing faster than 3.93 ns.
     - high
     - The design keeps the offset row, because a die whose offset and V_SPH exceed the 20 mV overdrive does not switch at all. The delay rows carry out_of_reach in the locked limits with four records, and the buffer's polarity becomes a field of the design.
     - The records Delay attempt 1 to Delay attempt 4 under doc/attempts, which ``signoff run`` requires. The committed design meets the offset row and every other binding row, and the delay rows are pending (Sign-off figures of the comparator, section Rows). The buffer's polarity is the field buffer.polarity, with both forms built and searched (DR24).
   * - DR21
     - One 40-sample draw decides the offset row within about 15 %. The same design read 14.30 and 14.89 mV after two layouts, because the extracted device order decides which device draws which sample, and the sizing's offset model is off by -17 to +30 % against 40 samples on seven points.
     - medium
     - The search holds an offset pooled over at least three seeds, and the model is only a filter before it.
     - Built. The offset model penalises the search and stops a candidate more than 2 mV over its limit, and the offset of the front's points nearest the aim is pooled over three seeds of 40 samples on each point's extracted netlist (``indecomp.search.pooled_offset``). tests/test_search.py ``test_pooled_offset_by_hand``, ``test_pooled_offset_with_a_sample_missing_fails`` and ``test_the_pooled_runs_go_to_the_points_nearest_the_aim``. The model lies within -9.2 to +4.6 % of the pooled figure on seven points (Sizing of the comparator, section Limits of the models). The NMOS-buffer point's sign-off draw read 9.16 mV against 11.11 mV pooled, which is the scatter this finding describes.
   * - DR22
     - The kickback figure measured the input step, not the switching. kick_mv was the largest excursion of vm over the whole run, 59 to 65 mV, which is the 0.5 V common-mode step of vp coupling through the input pair, while the row reads "vp and vm ... while out switches".
     - low
     - benches/kickback.sp measures both pins, each as its departure from its own source, from 1.5 ns before to 3 ns after each edge of out, and takes the settling of the input step out by continuing the decay that each pin shows before the window. The old figure is printed as coupling_mv.
     - tests/test_kickback_bench.py: the capacitive divider by hand, a kick on each pin alone, the larger pin and the larger edge in both orders, a kick either side of 5 mV, a large input step without a kick, a glitch at the step and one either side of the window's end, and a comparator that does not switch. The row kickback is met at every corner in ``signoff run signoff/comparator.toml``. Pins that settle with two time constants are a listed miss, pending as ``own:kickback_settling``.
   * - DR23
     - A pooled offset aim of 8.5 mV lets the sign-off draw fail one time in nine. With a true \|mean\| + 3 sigma of 8.5 mV, one 40-sample draw reads over 10 mV with probability 0.116, and three NMOS-buffer points that meet 8.5 mV pooled fail at seed 1 (n10k 8.43 mV pooled, 10.83 mV at seed 1).
     - high
     - The pooled aim is 8.1 mV on the netlist in its signed-off device order, and the exact sign-off draw must pass before a design is committed.
     - Built. ``indecomp.search.choose`` takes the fastest pooled point within 8.1 mV (tests/test_search.py ``test_choose_by_the_pooled_offset`` and ``test_choose_the_least_delay_within_the_offset``, each in both orders). The committed point's offset pooled over three seeds on its extracted netlist and its upper trip point at 3 sigma by the model are in Sizing of the comparator, sections Supply inside the hysteresis window and Result, and its sign-off draw in Sign-off figures of the comparator, section Under mismatch.
   * - DR24
     - The NMOS buffer's evidence was wider than its runs. Its 4.1 ns point n06p reads 13.10 mV on its own netlist at seed 1, so it does not meet the row, and at equal delay the own-netlist offset falls by about 15 %, not 20 to 26 %. No NMOS candidate was laid out.
     - high
     - The buffer's polarity is a variable of the search with both forms laid out and extracted, and the out_of_reach record quotes the study as measured.
     - Delay attempt 4: NMOS-input buffer quotes the own-netlist figures. Both forms are built, laid out and extracted, and the NMOS form's point n06p is checked in DRC, LVS and LEF in every CI run (The NMOS-buffer point). The buffer form is a size of the search (tests/test_search.py ``test_decode_draws_either_buffer_form``), and the global run found the best NMOS point at 5.93 ns and 9.70 mV of offset model against 6.18 ns and 9.39 mV for the best PMOS point. Every point of the final front is PMOS (Sizing of the comparator, section Result).
   * - DR25
     - The budget of the global search did not hold. The constrained search took 279 core-minutes for 703 evaluations, and a pooled offset of three seeds at two corners costs about 4.6 core-minutes against 0.4 to 0.5 for an evaluation.
     - medium
     - The offset model filters inside the search and the pooled runs go to the final front alone, within 300 core-minutes, and the loop from the committed design is budgeted at 15 core-minutes.
     - The search's cost is counted from the CPU time of each evaluation and of each pooled run, and printed after every generation. The search that chose the sizes of the committed design took 495.5 core-minutes without the tables (Sizing of the comparator, section Cost), and the loop from the design of 166495f 40.7 with them, both over the plan's budget, pending as ``own:sizing_budget``.
   * - DR26
     - The preamp tail is out of saturation at the bottom of the input range. MB1 is 5.3 mV short of saturation at ss_0c with vref 0.5 V on the schematic, on the edge where the worst delay falls, while the plan held the tail only at vref 0.85 V.
     - medium
     - The tail device's margin is held at vref 0.5 V at every corner and crossing.
     - The search holds the margin of MB1 at vref 0.5 V at tt, ss, ff, sf and fs at 0 and 85 C. tests/test_search.py ``test_the_tail_constraint_fires_on_the_design_before_the_search`` runs the three-vref deck on the design before the search at ss_0c, gets the one-vref bench's -5.3 mV and finds the constraint short, and ``test_each_headroom_constraint_at_its_margin`` straddles the margin. On the schematic of the committed sizes MB1 keeps 19.9 mV at ss_0c (Crossings of the sized comparator, section Headroom).
   * - DR27
     - Dummies tied to vss would short dp or dm to vss if a row of the pair shared its diffusion from unit to unit, because each row would then end in a drain, and the dummy of one 5 um finger abutting it would put that drain on vss.
     - low
     - None needed. Each unit of the pair and each dummy is a PCell with its own diffusion, 0.3 um from the next, so no diffusion is shared.
     - LVS in every sign-off, clean for both forms (``signoff run signoff/comparator.toml`` and ``signoff run signoff/comparator_nmos_buffer.toml --only drc,lvs,lef,pex`` in .ci/run).
   * - DR28
     - The changed Layout section placed "the clamp" in the top row of the NWell. An NMOS clamp (sg13_lv_nmos, 1/0.5 um) drawn there would not be extracted as a device, and LVS would fail.
     - low
     - Wording. The generator puts an NMOS clamp in the bias row of the NMOS region, and Layout of the comparator says so.
     - tests/test_layout.py ``test_clamp_lies_in_the_region_of_its_polarity`` on the nmos_clamp floorplan.
   * - DR29
     - With the lower pair row upside down its sources face away from MB1, so the tail runs through both rows of the pair, 2 x 5.9 um of tile height, and the tail's slew sets the worst falling edge at vref 0.5 V.
     - low
     - Measured and kept. The tail carries 20.34 fF against 20.02 fF with both rows upright (variant 5) and 32.39 fF before, while the upside-down row took dp and dm from 16.07 and 17.40 to 15.38 and 16.65 fF. 12 fF more on the tail moved the delays at ss_85c by +0.3 to +6.5 ps, and 5 fF more on each of dp and dm by +39.5 to +74.4 ps.
     - Layout of the comparator, sections Measurements, Sensitivities and Variants.
   * - DR30
     - vp, vm, dp and dm share the channel between the pair's rows, so coupling from the drains to the gates could raise the kickback (at most 5 mV). The review's rough figure was 7 mV behind rsource for 0.5 fF more, with dp swinging 0.3 V.
     - medium
     - Measured on the design before the search, whose short preamp nets the committed layout keeps. The coupling of dp and dm to vp and vm went from 4.95 to 6.24 fF in all, and the kickback row fell from 1.31 to 1.17 mV at ss_0c, its worst corner, because the tail and the drains carry less wiring (its sign-off runs at commits 03a5a05 and 5104a82).
     - The stretch row kickback in every sign-off, whose figures on the committed design are in Sign-off figures of the comparator, and doc/studies/net_wiring.py.
   * - DR31
     - Each trip point is set by a diode and a cross-coupled device on opposite sides of the axis (M5 with M7, M6 with M8), so a linear gradient of threshold across the cell becomes offset, which the Monte Carlo of the kit does not model.
     - medium
     - Not changed in this round. The four decision devices hang from the top of one row, so each stands at the same distance from the NWell edge, but the ratio pairs are not common-centroid. Splitting each device about the axis would load vop and vom, and its cost must be measured by extraction first.
     - Not run. No gradient case exists yet, and the layout rule check that will measure the mirror images is pending as ``own:layout_rule_check``.
   * - DR32
     - vdd enters on the left and vss on the right, so source drops differ between the two halves (the review's estimate was 80 uA through 3 Ohm, 0.24 mV at the decision sources), and MB1's source sits above MB0's by the drop of vss across the cell.
     - medium
     - The bar that joins the rings of a supply is 0.76 um wide. On the extracted netlist of the design before the search at ss_85c with vref 0.85 V, MB1's sources sit 0.45 mV above MB0's (0.97 mV with a 0.2 um bar), the gates of the copies see dp and dm 0.24 and 0.47 mV below the loads, and the V_SG of the two copies differ by 86 uV. The midpoint of the trip points there is 0.35 mV, against 0.25 mV before the change.
     - Layout of the comparator, sections Measurements and Variants. By the 0.45 mV that MB1's sources sit above MB0's in that run, MB1's margin at ss_0c with vref 0.5 V is about 0.5 mV tighter on the extracted netlist than on the schematic, and the search holds 2 mV of margin on the schematic. The committed sizes keep 19.9 mV there on the schematic.
   * - DR33
     - Rings joined in metal carry the inverter's supply current, as it charges the 50 fF load, past the pair's ring, and a ring-closure check that works by connectivity can't see a 1 um gap in the pair's ring once every ptap ring is one net.
     - medium
     - The joins stay, because the sign-off's LVS refuses a device that reaches its net only through the substrate, which MB1 in the pair's ring did without them. The layout rule check must test the closure of each ring on its Activ shape, never by connectivity.
     - LVS in every sign-off. The ring-closure check and its fault are pending as ``own:layout_rule_check`` and ``own:fault_no_guard_ring``.
   * - DR34
     - Long wires at the cell's edge, up to about 60 um, could couple out or bo into ibias, so that each 1.2 V edge of out moves the preamp tail current.
     - medium
     - Measured on the layout of the design before the search. ibias runs up the left edge beside bt (4.87 fF between them) and couples 0.03 fF to bo and nothing to out. A variant that let the passing wires take the two edges in turn put ibias beside bo (3.87 fF) and was dropped. ibias carries 96.8 um2 of gate there, roughly 1 pF, and 142.3 um2 in the committed design (MB0, MB1 and MB2, W L summed from the design files), so a few femtofarads move it by under 1 %.
     - Layout of the comparator, section Variants, and doc/studies/net_wiring.py.
   * - DR35
     - A wire at the Metal2 minimum space beside a bar wider than 0.39 um breaks the wide-line rule of 0.24 um.
     - high
     - The join bars keep WIDE_SPACE (0.24 um) from every other net's wire, and the generator fails with the net's name otherwise. The passing wires stay 0.35 um from them.
     - The kit's DRC in every sign-off, clean for both forms. The own measurement of the wide-line rules is pending as ``own:kit_rules``.
   * - DR36
     - The second NWell rests on one run: 10 fF more on bt moved the delay by -2.6 to -14.2 ps at ss_85c alone, and the PMOS form pays for the extra ring in the comparison of the two forms.
     - low
     - Measured again, on the design before the search. 20 fF more on bt at every corner and vref of the delay rows moved the 36 delays by -20.3 to -1.6 ps, and the worst from 4.005 to 4.001 ns. The cell is 1327.7 um2 against 1370.4 um2 before, so the extra ring costs no area overall.
     - Layout of the comparator, section Sensitivities.
   * - DR37
     - The lower pair row is drawn upside down (its tiles mirrored about a horizontal line or rotated by 180 degrees), which could unbalance the centroid or the orientation of M1 against M2.
     - low
     - None needed. Each device keeps one unit on each side of the axis in each row, so the centroid and the balance of orientations hold.
     - tests/test_layout.py ``test_decision_devices_are_mirrored_about_the_axis`` covers the decision devices only. The centroid of the pair is checked by the layout rule check, pending as ``own:layout_rule_check``.
   * - DR38
     - A new layout reorders the extracted devices and so moves the 40-sample offset draw by about 15 % (DR21, DR23).
     - medium
     - Measured on the design before the search. The sign-off draw at tt_85c moved from 14.89 to 13.54 mV on the new layout. The pooled estimate belongs to the sizing search.
     - The offset row in every sign-off, and the offset pooled over three seeds on the extracted netlist of each point of the front nearest the aim (Sizing of the comparator, section Limits of the models).
   * - DR39
     - The preamp drains carry unequal wiring (16.9 against 18.3 fF before the change), and a clamp off the axis would add to it, which skews the rising delay against the falling one.
     - low
     - The clamp is the centre tile of the loads row, on the axis. On the layout of the design before the search dp and dm carry 15.38 and 16.65 fF, because the clamp's drain and source face different channels and the router does not mirror the two nets. vop and vom carry 5.01 and 4.98 fF.
     - Layout of the comparator, section Measurements. No test holds dp and dm within a bound.
   * - DR41
     - The supply bench never looked inside the hysteresis window, where the comparator draws most. On the extracted netlist of 166495f at ff_85c with vref 0.85 V a DC sweep of vp in 0.1 mV steps gives 155.3 uA at vp = 0.8581 V going up, with out still low, while the bench of the time, at vp = vref +/- 50 mV, read 144.5 and 143.1 uA, so the row supply_icmr_out_low passed. The PMOS pair's sources sit at bt, a gate-source voltage above vop and vom, so bo reaches only about 0.89 V in its high state and the output inverter's PMOS conducts 4.6 to 13 uA with out low, most just inside the window.
     - high
     - The supply bench takes the largest current from vdd over the up and down sweeps of the trip bench and with vp at 0 V and at vdd, in each state of out, and prints where it was drawn. The search takes V_SPH and the supply from one run of the same deck at every corner and vref. The design gained a predriver, a 0.3/0.5 um inverter between bo and the output inverter, with the buffer pair's gates exchanged so that out keeps its polarity. In the out-high state at ff_85c bo sits between 0.85 and 0.97 V, bi within 8 mV of vss and the output inverter draws no crowbar current (schematic sweep at vref 0.85 V).
     - tests/test_supply_bench.py: ``test_a_peak_inside_the_loop_at_the_limit`` (150.0 and 150.01 uA on either side), ``test_the_larger_of_two_peaks_on_one_branch`` (both orders, on each branch), ``test_each_state_keeps_its_own_peak``, ``test_out_in_one_state_over_the_sweeps_fails`` and the second simulation ``test_against_a_plain_sweep_of_the_extraction``, where the bench and a plain DC sweep of the extracted netlist of 166495f both read 155.27 uA at +8.1 mV. The four supply rows in every sign-off, whose figures by corner and vref are in Supply of the sized comparator.
   * - DR42
     - Supply rows held at 50 mV of input do not bound a current that is largest at a rest level. A sketch of the adaptive bias of Figure 27.20 on the sized comparator with K = 0.25 drew at most 149.9 uA at +/- 50 mV and 168.7 uA with vp at vdd (ff_85c, vref 0.5 V), and the plain comparator of 166495f drew 145.4 uA with vp at vdd at ff_85c, more than at +50 mV.
     - high
     - The supply bench of DR41 holds both rest levels of the delay bench, vp at 0 V and at vdd, so the same rows bound K when the adaptive variant is built. On the committed design the largest current with out high is drawn with vp at vdd at 16 of the 18 corners and vrefs.
     - tests/test_supply_bench.py ``test_the_largest_current_only_at_a_rest_level`` (a current only with vp at vdd, and one only with vp at 0 V) and ``test_rest_level_against_the_sweeps`` (both orders at each rail). The adaptive variant is not built, pending as ``own:comparator_adaptive``.
   * - DR45
     - With the predriver the buffer pair's gates change places, so the state in which the NMOS form's buffer draws least moves from out high to out low. In the review's sketch of the NMOS form (its own sizes) the current with vp at vdd and vref 0.5 V rose by 9.8 to 10.4 uA at all six corners, and a design spent near 143 uA on the old premise would miss supply_icmr_out_high.
     - medium
     - No budget of the search rests on either state. Every candidate of either form is judged by the supply bench in both states at every corner and vref, so the form pays for the state it loads. The NMOS-buffer point keeps its single inverter and is not signed off.
     - The supply constraint of the search, which tests/test_search.py holds 0.01 uA either side of 147 uA, and the four supply rows in every sign-off.
   * - DR46
     - The supply bench was not required to refuse a bad sweep, yet it also gives the search its V_SPH. A sweep of its 1681 points that starts on the wrong branch, aborts or holds out in one state would report a largest current over fewer states (reasoning, no sketch).
     - medium
     - The supply deck is written by benches/sweep_decks.py from the same blocks as the trip deck, so its trip figures carry the trip bench's rules (each sweep starts in its own state and jumps once), and its currents are printed only when out is seen in both states, else an Error: line voids the run. A sweep that starts on the wrong branch of a loop wider than the sweep holds out in one state, so it fails the same way. ngspice voids an aborted analysis.
     - tests/test_supply_bench.py ``test_out_in_one_state_over_the_sweeps_fails``, ``test_a_trip_point_just_inside_the_sweeps`` and ``test_decks_are_the_output_of_their_script``. tests/test_trip_bench.py covers the trip rules of both decks.
   * - DR47
     - The supply bench at every corner and vref might not fit the search's budget or the sign-off's. The review timed its sketch of the new deck at 1.2 to 2.6 s a run on the schematic, 29 core-s for 18 runs, against about 26 core-s an evaluation in the plan's budget.
     - low
     - The search runs the supply deck in place of the trip deck it ran at the same 18 cases, so an evaluation adds only the deck's two operating points and its current measures. The loop's 16 evaluations took 52 core-s each, against 60 core-s in the loop of 166495f. In the sign-off the supply bench runs 18 times on the extracted netlist at about 4 s each, against 0.5 s for the old deck.
     - The cost of the loop in Sizing of the comparator, section Supply inside the hysteresis window. The budgets of the search and the loop are pending as ``own:sizing_budget``.
   * - DR48
     - The predriver's own crowbar current was argued only at bo = 0.89 V. In the review's sketch a near-minimum predriver (0.15/0.3 um at L 0.13 um) drew 0.54, 0.97 and 1.8 uA at bo = 0.89, 0.85 and 0.80 V at ff_85c, and bo fell to 0.80 V on the down branch.
     - low
     - The supply bench takes every point of both branches, so the predriver's current at the fold is in the figure wherever bo sits. On the committed design at ff_85c with vref 0.85 V bo stays between 0.85 and 0.97 V with out high and bi under 8 mV, so the output inverter stays off, and the largest current with out high is drawn with vp at vdd, not at the fold (schematic sweep).
     - The four supply rows in every sign-off, and Supply of the sized comparator, which names where each largest current was drawn.
   * - DR49
     - The buffer tail's current is read from the pbias branch at the typical corners, while a tail out of saturation carries a current set by bt, not by its mirror (reasoning, from the plan's note that MBT was 112 mV short of saturation at ss_85c).
     - low
     - The search holds MBT at least 2 mV inside saturation at every corner and vref, so its current follows the mirror; the committed sizes keep 10.6 mV at ss_0c on the schematic. buffer_tail_ua is a size of the search, the tail's current at the typical corners by the tables, and no delay is taken from it.
     - tests/test_search.py ``test_the_decoded_tail_carries_its_current``: for each MB0 width and both forms an operating point at tt and 27 C gives the tail within 5 % of buffer_tail_ua at 16 uA (within 3.4 % in the runs of this change). The headroom constraint of the search, ``test_each_headroom_constraint_at_its_margin``.
   * - DR50
     - Placing the predriver beside the buffer device that drives bo brings bi or out next to vom and loads vom but not vop, against the mirrored decision group of Layout item 3 (reasoning).
     - low
     - With a predriver the buffer pair and the output stage change sides together, so each pair gate stays beside the copy on its net, and the predriver stands in the rows of the output inverter at the cell's edge. vop and vom carry 6.97 and 6.98 fF of wiring against 6.93 and 6.97 fF before the change.
     - tests/test_layout.py ``test_output_stage_stands_at_the_edge_on_the_side_of_bo`` and ``test_bo_bi_and_out_keep_to_the_side_of_the_output_stage``, on both buffer forms, and Layout of the comparator, section Predriver.
   * - SR1
     - A behavioural model that switches one step delay after the trip point is early for slow inputs. On the first-cut schematic at tt_0c, vp ramping at 0.2 mV/ns makes out switch 5.70 ns after it crosses the rising trip point, against a step delay of 1.86 ns, so such a model would be 3.85 ns early at each switch, about 15 ns a period in the capacitance-to-time interface (ramp study).
     - medium
     - The behavioural model carries the delay against input slope from the ramp characterisation, the datasheet lists it, and the model's test holds one slow ramp against ngspice.
     - The ramp study. The model and the datasheet are pending as ``own:behavioural_model`` and ``own:datasheet``.

Recorded runs
-------------

A binding row without its figure (DR6)
   ``signoff run tests/cases/missing_figure.toml --only spec -v`` (signoff 1.6c) runs the delay bench on the behavioural stand-in tests/cases/comparator_delayed.spice, which switches only when the overdrive exceeds 5 mV. The stand-in has no layout, so each row is judged on its schematic item. At od 20 mV the item passed with 2.003 ns at every corner. At od 4 mV it failed with "3 of 3 runs gave no value", and the verdict was SIGNOFF FAIL.
