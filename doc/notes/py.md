# Measurement code notes

These notes record what failed while the waveform reader, the loop timing measurements, the spur reading and the detector characteristic were built, and what changed as a result. The measurements themselves are described in the docstrings of the modules in `lorset/`.

## Header names with spaces

What failed: splitting the wrdata header on whitespace gave more names than columns, so `read_wrdata` rejected a valid file.

Cause: ngspice-45 writes each name as a left-justified field one character narrower than a value column (15 characters at the default precision). An expression keeps its spaces in its name (`v(a) - v(b)`), and a name of 15 characters or more is followed by a single space only (`branch_current_of_v1 v(a) - v(b)`).

Fix: the reader joins tokens across a single space while the name is shorter than the field, and also when an operator or an open parenthesis sits at the gap, because ngspice would have parsed such a name into its neighbour. A header that still does not give one name per column is rejected, and you should then name the vectors with `let`.

Run: `ngspice -b wrdata_rc.sp` in `tests/cases`, read by `test_reads_ngspice_file`.

## Ambiguous header readings

What failed: an earlier reader tried every split that the field layout allows and found two readings of the header above, the second ending in the name `- v(b)`.

Cause: after a long name the layout alone cannot tell a separating space from a space inside an expression.

Fix: the operator rule in the section above, which leaves one reading.

Run: `test_reads_subset_in_any_case` and the garbled-file tests in `tests/test_waveform.py`.

## Appended blocks

What failed: a file written twice with `set appendwrite` was reported as a row of the wrong length, which hides the cause.

Cause: the row width was checked before the values were parsed, and the second header has more tokens than a row.

Fix: values are parsed first, so the second header is reported as a non-numeric line with its line number.

Run: `test_appended_block`.

## Converter clock framed by div

What failed: a clock at the wrong frequency passed `clock_errors`, as did a wrong div (Design review of the architecture, section Review of the first transistor landing, L6).

Cause: the 30 clock periods were counted between div edges, and div is divided down from the same tank as the clock, so both move together.

Fix: the count is framed by consecutive sampling instants, which come from the reference. The call is now `clock_errors(instants, t, vclk, ratio=30, level=0.3)` and returns the number of cycles between the instants given, so you pass the 11 instants that frame the last 10 cycles. Every frame edge is moved by one common delay, under half a clock period, to midway between the clock's rising crossings. Without it, a clock crossing that sits within a few ps of a sampling instant falls into one frame or the next with lock wander and reads as 29 and then 31. The record must start half a clock period before the first instant and run one clock period past the last.

Run: `test_clock_errors_wrong_frequency` (29, 31, 15 and 60 periods a cycle) and `test_clock_errors_crossing_on_instant`.

## Charge at the window ends

What failed: a ramp current on an uneven time grid gave 5.115 and 3.535 instead of 4.8125 and 3.9375 for its two windows.

Cause: `charge_per_cycle` interpolated the running charge linearly inside a time step, which is exact only while the current is constant across that step.

Fix: the charge from the start of the step to the edge is integrated with the current interpolated at the edge, as `average_power` already does.

Run: `test_charge_per_cycle_of_ramp_on_uneven_grid`.

## Mutations of the measurement code

Each mutation below was applied to a scratch copy of `lorset/` with the tests beside it, and the whole suite was run on the copy. A mutation is caught when at least one test fails. The first five are the ones in the design review (L7), which passed every test before the cases named here were added. The review names the open last period under `cycle_counts`, but the check that looks for it is in `clock_errors`, so both were mutated.

Two mutations survived their first run, so cases were added. A rising crossing taken at the last sample of a flat run on the level (W1) needed a flat run in `test_sample_on_level`. The rectangle rule in `charge_per_cycle` (D3) needed a current that changes within a step, which also showed the fault in the section above. All 40 mutations are now caught.

| Label | Mutation | Caught by |
|---|---|---|
| L7a | `clock_errors` without the +level check | `test_clock_errors_one_sided_swing`, `test_clock_errors_weak_sides_in_either_order` |
| L7b | `clock_errors` without the −level check | the same two |
| L7c | `clock_errors` without the open last period | `test_clock_errors_open_last_period` |
| L7d | `cycle_counts` counting the open period after the last div edge | `test_cycle_counts_open_last_period` and two others |
| L7e | `time_errors` gap limit at 2.5 periods | `test_time_errors_gap_in_tank` (one missing crossing) |
| L6 | clock frames exactly on the sampling instants | `test_clock_errors_crossing_on_instant` |
| L6b | clock frame edges on the clock crossings | nine `clock_errors` tests |
| T1 | `time_errors` with its sign flipped | `test_time_errors_phase_modulated_tank`, `test_time_errors_grow_when_fast` and two others |
| T2 | `time_errors` taking the farther crossing | the same four |
| T3 | `time_errors` accepting unsorted instants | `test_time_errors_bad_input` |
| T4 | `cycle_counts` putting a crossing on a div edge into the earlier period | `test_cycle_counts_edge_on_crossing` |
| T5 | `cycle_counts` one count high | `test_cycle_counts_short_and_long` and two others |
| T6 | `count_errors` looking at 11 counts | `test_count_errors_ratio`, `test_cycle_counts_short_and_long` |
| T7 | `lock_error` without the absolute value | `test_lock_error_negative_worst` |
| T8 | `lock_error` looking at 4 errors | `test_lock_error_worst_first_and_last` and two others |
| T9 | `average_power` with its sign flipped | `test_average_power_of_known_current`, `test_average_power_of_ramp` |
| T10 | `average_power` without the window ends | the same two |
| T11 | `clock_errors` frame shift with twice the clock period | eight `clock_errors` tests |
| S1 | spur level at β instead of β/2 (6 dB high) | `test_spur_of_known_level_from_a_tank`, `test_known_modulation` and four others |
| S2 | spur phase deviation at half its value | the same six |
| S3 | spur level with its sign flipped | nine spur tests |
| S4 | spur level as 10 log instead of 20 log | nine spur tests, `test_factor_of_two_shows` among them |
| S5 | spur fit without the drift term | nine spur tests |
| S6 | spur accepting unsorted crossings | `test_bad_input_fails` |
| W1 | rising crossing at the last sample on the level | `test_sample_on_level` |
| W2 | rising and falling swapped in `crossings` | `test_sine_crossings`, `test_sample_on_level` and three timing tests |
| W3 | crossing times not interpolated | `test_sine_crossings` and five others |
| W4 | `read_wrdata` keeping repeated times | `test_drops_repeated_time` |
| W5 | falling crossing at the first sample on the level | `test_sample_on_level` |
| B1 | band overlap with its sign flipped | `test_ladder_figures` and three others |
| B2 | largest overlap taken as the least | `test_least_overlap_picked_in_either_order` |
| B3 | lowest frequency taken at low vtune only | `test_swapped_vtune_ends_give_negative_span` |
| B4 | mean band step divided by 32 instead of 31 | `test_ladder_figures` and two others |
| B5 | widest span taken as the least | `test_least_span_picked_in_either_order` |
| D1 | detector zero interpolated the wrong way | `test_known_line_gives_zero_and_slope`, `test_zero_between_samples_is_interpolated` |
| D2 | charge per cycle with its sign flipped | `test_charge_per_cycle_of_ramp_on_uneven_grid` and one other |
| D3 | charge per cycle by the rectangle rule | `test_charge_per_cycle_of_ramp_on_uneven_grid` |
| D4 | detector slope doubled | `test_known_line_gives_zero_and_slope`, `test_sine_characteristic_slope_near_zero` |
| D5 | running charge interpolated linearly at the edges | `test_charge_per_cycle_of_ramp_on_uneven_grid` |
| R1 | `series` accepting NaN | ten bad-input tests |

## Error messages

Every error test names its message with `match=`. Where two inputs of one function could fail alike, each message names its input (`sample_instants holds NaN or infinity`, `tank_rising must be strictly increasing`). The crossing finder reported a NaN in time and in value with one message, and now tells them apart. `tuning_curves` in `lorset/plots.py` raises a TypeError for a row that is not a sequence, and `lock_transient` passes on numpy's message for text, and the tests hold both as they are.
