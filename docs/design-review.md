# Design-review findings

Each finding of the design review of the plan is covered in the project by a test, a recorded run or a pending row. A pending row stands for a finding until the part that answers it is built. The second review of the plan added the case SR1.

| id | finding | covered by |
| --- | --- | --- |
| DR1 | equation (27.6) with r as a width ratio over-predicts V_SPH | docs/first-cut.md: 15.1 mV predicted against 7.5 to 12.1 mV on the schematic. The effective-ratio prediction is pending as `comparator:spec:hysteresis_prediction` and `own:sizing_tool`. |
| DR2 | mismatch moves V_SPH as much as the offset | the offset row (binding) and the hysteresis_mismatch row (stretch) run 40 samples at tt_0c and tt_85c in every sign-off. The first cut misses both: `comparator:spec:offset` and `own:stretch_hysteresis_mismatch`. |
| DR3 | the period formula used the step delay | pending as `own:cap_to_time`. SR1 measures the ramp delay that the interface needs. |
| DR4 | the CI budget did not add up on 2 cores | `.ci/run` is timed on two cores (`taskset -c 0,1`) before a change that adds benches lands, and the time is given in the closing note. |
| DR5 | removing the clamp barely moves the delay | pending as `own:fault_no_clamp` and `own:sizing_tool` (delays with and without the clamp). |
| DR6 | a delay measure that never sees its edge voids the run or takes a later edge | tests/test_delay_bench.py: `test_a_rising_edge_just_past_its_phase_is_missing`, `test_a_falling_edge_just_past_the_run_is_missing`, `test_overdrive_under_the_hysteresis_leaves_both_figures_missing`. The run below shows that a binding row without its figure fails. |
| DR7 | the trip sweep started inside the loop of the wide_cross_pair fault | tests/test_trip_bench.py: `test_wide_cross_pair` (trip points beyond 40 mV, and no figure from a sweep started inside the loop) and `test_no_figures_from_a_wrong_sweep`. |
| DR8 | datasheet and model tests needed a sign-off run's output | pending as `own:datasheet` and `own:behavioural_model`, whose tests must read tests/cases and the committed datasheet. |
| DR9 | the post script had two contradictory data sources | pending as `own:hysteresis_post_script`. It must read the deck's output in `$SIGNOFF_DIR` and the committed design, and fail when either is missing or garbled. |
| DR10 | a sketch's ngspice ran two threads | tests/test_spice.py: `test_spiceinit_sets_one_thread_and_loads_the_kit_devices`, `test_ngspice_reads_the_run_folder_spiceinit` and `test_same_result_whatever_kit_the_caller_names`. |
| SR1 | the behavioural model gives the step delay for slow sensor ramps | held by the run below. The model and the datasheet are not built yet, and their pending rows carry the rule. |

## Runs

### A binding row without its figure (DR6)

`signoff run tests/cases/missing_figure.toml --only spec -v` (signoff 1.6c) runs the delay bench on the behavioural stand-in tests/cases/comparator_delayed.spice, which switches only when the overdrive exceeds 5 mV. The row at od = 20 mV passed with 2.003 ns. The row at od = 4 mV failed with "3 of 3 runs gave no value", and the verdict was SIGNOFF FAIL.

### Delay of a slow ramp (SR1)

vp ramps from vref - 25 mV to vref + 25 mV on the first-cut schematic at tt, 0 C, with vref = 0.65 V and 50 fF on out. The delay is measured from the crossing of the rising trip point (659.75 mV, from a DC sweep of the same deck) by vp to the crossing of 0.6 V by out. The deck was a one-off and is not kept.

| slope | delay past the trip point |
| --- | --- |
| 0.2 mV/ns | 5.62 ns |
| 0.4 mV/ns | 4.57 ns |
| 2 mV/ns | 2.85 ns |
| 20 mV/ns | 1.52 ns |

The step delay at this corner is 1.86 ns. A model that switches at the step delay after the trip point would be 3.8 ns early at 0.2 mV/ns, which is 15 ns a period in the capacitance-to-time interface. The behavioural model must therefore carry the delay against input slope from the ramp characterisation, the datasheet must list it, and the model's test must include one slow slope compared with ngspice.
