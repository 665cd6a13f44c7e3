# Igra — Inferred Gate Relations and Arcs

Igra builds Liberty timing models of standard cells from the transistor netlist alone: it finds the
supplies, pins, storage loops and clock of a cell, works out what the cell does and which timing arcs
it has (with their `when` conditions), confirms that at transistor level, measures every table with
ngspice, and checks that OpenSTA and Yosys use the result cleanly. No value is taken from a shipped
Liberty file; the shipped files only supply the conventions (units, trip points, grids, driver
waveform) and the figures to compare against.

## Set-up on a fresh machine

```sh
make demo    # creates .venv, installs Igra, characterises DFFHQNx1 (ASAP7, R flavour, TT) into work/demo
make test    # runs the tests (ngspice, OpenSTA, Yosys and the ORFS flow through layout; nothing is skipped)
```

Needs: Python 3.11 or newer with its venv module, make, ngspice 45 (`ngspice`, and the library Igra
loads, `/usr/local/lib/libngspice.so` or `$IGRA_LIBNGSPICE`), OpenSTA 3 (`sta`) and Yosys on PATH,
OpenROAD-flow-scripts in `$FLOW_HOME` with openroad, klayout and Debian's `time` (`/usr/bin/time`), and the
kit: `$PDK_ROOT/asap7` (netlists, BSIM-CMG models) and `$FLOW_HOME/platforms/asap7` (shipped Liberty, LEF);
ASYNC_DFFHx1, absent from the kit's release 28, is read from `$IGRA_KIT_EXTRA` or the repository's
`tests/fixtures/kit-extra`. ImageMagick is needed only for the pictures of `igra explain` and
`igra report --plots`, which no test draws. `.ci/run` prints the version of each before the tests,
installs with apt (after `apt-get update`) the Debian packages among them that are missing (make,
python3, python3-venv, time, klayout) and stops with one line naming any other that is missing and what
provides it: ngspice, OpenSTA, Yosys and OpenROAD are builds from source in /usr/local, never replaced by
Debian's packages. The venv receives
exactly the packages Igra imports — numpy, scipy, networkx, jinja2, pytest, liberty-parser, dask,
distributed — all served by PyPI under these names; Igra itself is put on the venv's path (no build
step, no build tool fetched). `IGRA_JOBS` sets the number of workers the tests use.

## Use

```sh
igra discover [NETLIST] --cell CELL [--json OUT] [--liberty OUT]   # what the cell is, its arcs (confirmed in ngspice)
igra compare-arcs [--cells A,B]                                     # discovered arcs beside the shipped Liberty
igra explain --cell CELL [--nets n1,n2] --out waves.png            # the confirmation run as a picture
igra characterize --cells A,B --flavour R[,L,SL] --corner TT[,FF,SS] --out DIR \
                  [--jobs N] [--netlist plain] [--input-shape driver|ramp] [--no-checks] [--offgrid 20] \
                  [--outlier-points 3] [--executor dask [--scheduler ADDRESS]] [--rebuild-cache]
igra report DIR/report.json [--plots DIR]                           # error histograms (text, PNG)
igra merge A.lib B.lib ... --out LIB                                # one library from per-cell files
igra flow --lib LIB [--path-check [--flavour F --corner C]]        # OpenSTA pipeline, SDF, Yosys, path check
igra check-lib LIB --against REF                                    # a library against a reference model
igra corners DIR... --out MD                                        # corners and flavours beside each other and the kit
igra signoff [--designs counter,pipeline] [--report MD] [--jobs N]  # ORFS through layout, then OpenSTA at every scene
igra verify LIB... [--points N] [--only TEXT] [--report MD]         # every kind of entry against an independent experiment
igra unmet [--out MD]                                               # what is not met or not built (reports/unmet.md)
igra sanity LIB... [--kit] [--report MD]                            # library sanity, as a library validator checks it
```
`verify` checks a written library the way a second engineer would, with an experiment of its own for
each kind of entry (igra/verify/independent/): it plans its input sequences on the cell as the
library describes it (`ff`/`latch`/`statetable`, functions, `when`), builds its own decks from the
library's own header (supply, thresholds, driver waveform) and runs them from power-up on the kit's
netlist; it shares only the netlist reader, the kit and the engine (ngspice, the pool) with the
characteriser, a rule tests/unit/test_layers.py holds. Delay and transition
tables of every timing_type: direct runs off the grid under every condition the group covers, the worst
against OpenSTA's interpolation (5 %). Capacitances: the charge over each edge under every input
assignment and stored value (10 %). Setup, hold, recovery, removal, non_seq and min_pulse_width at grid
points: value + δ passes under every condition (and, for an asynchronous pin, every history before its
release), value − δ fails under one (δ = max(2 ps, 5 %)), by the criterion the Liberty header states;
the independent threshold by bisection. A group without `when` must hold the worst of its conditional
tables. `--points N` entries per kind with a fixed seed; exit 1 on any inconsistency.
`signoff` reads the sign-off spec `spec/signoff.toml` (constraints per design, limits, derates, the
scenes with their library corner and RC corner), writes each design's SDC and ORFS config from it, runs
the ORFS asap7 flow on Igra's TT library (`LIB_FILES`; cells without a LEF macro left out), then times the
routed netlist and SPEF with `define_scene` per scene, once with Igra's TT/FF/SS libraries and once with
the kit's, and prints the verdicts side by side with the stages of every worst path. It exits 1 when a
gate fails: a generic cell after synthesis, a Liberty warning in a flow log, a DRC violation, a driver
left unannotated by the SPEF, an OpenSTA warning, a limit violated, a constraint, derate (every type, early/late, clock/data, edge and object) or scene that differs from the spec, an SDC command the spec does not describe, a check the spec requires below its bound, a judged path off OpenSTA by more than 10 %, a
wire experiment that does not go the way RC corners ("Effect on One Path") states.
The transistor-level judge (igra/signoff/judge.py) simulates the worst path of each check at the scene that
signs it off (setup at SS, hold at FF), and of every check whose verdict differs between Igra's libraries
and the kit's, in ngspice: the cells of the path and of every load on its nets from the kit's extracted
netlists as placed, the path's nets with the SPEF's resistors and capacitors, the corner's model card,
voltage and temperature, the ports driven as the spec says; side inputs at every level that passes each
stage's edge (from the cells' recognised functions), the latest arrival kept for setup and the earliest
for hold. Each pin's arrival is set beside OpenSTA's with Igra's libraries and with the kit's (bound 10 %),
the check at the capturing register is measured by `verify`'s independent experiment at the simulated
slews, and the slack that follows decides any verdict on which the libraries differ. The wire experiment
of RC corners ("Effect on One Path") scales the SPEF of the spec's design in five cases (C or C and R, 20 % down or up) and
times the setup slack at SS and the hold slack at FF of each.
`characterize` writes `DIR/<CELL>.lib`, `DIR/report.md` and `DIR/report.json` (per table: transients,
grid, median and max error against the shipped table; constraint search runs per point). Between the
tables and the Liberty stands the accuracy gate (igra/gate.py): per netlist kind and table kind, the
median of the tables' median errors against the kit's must meet the specification's bound
(spec/bounds.toml: `kit_median.extracted` 10 %, `kit_median.plain` 25 % for delays, transitions and pin
capacitances; `kit_median.constraint` 25 % per constraint timing_type, with its measured reason), and
every off-grid point the `offgrid` bound (5 %). What misses is left out of the written library, never
written with a caveat: a delay, transition or capacitance kind leaves out the cells that carry it (a cell
without a kit table to compare with too), a constraint timing_type its arcs, an off-grid point its timing
group. The report names each left-out model with its figure and bound, gives the median of every cell
and table kind, and, with `--outlier-points N`, puts each cell and kind past its bound to `igra verify`'s
independent experiment at N grid points, on Igra's tables and on the kit's (which of the two the
experiment bears out). Measured
values are cached in `work/cache.sqlite` under the sha256 of the deck, the model files and libngspice;
a failing deck is saved under `work/failed-decks/` and named in the error. `work/` is git-ignored:
waveforms, caches and bulk results never enter git. A cache another process keeps locked past the wait
(60 s) is reported as locked (let that run end, or give this one its own `--work`); only a file or row
that does not read asks for `--rebuild-cache`.

### On a Dask cluster

`--executor dask --scheduler ADDRESS` sends the runs to a Dask cluster instead of the local process pool
(without `--scheduler`, a LocalCluster of `--jobs` workers on this machine). Each worker runs one deck at
a time in its own libngspice, so give every worker one thread and no nanny:

```sh
dask scheduler --host 10.0.0.1 --port 8786 --no-dashboard                  # one machine
dask worker tcp://10.0.0.1:8786 --nthreads 1 --nworkers N --no-nanny      # each machine, N its cores
igra characterize --cells DFFHQNx1 --executor dask --scheduler tcp://10.0.0.1:8786 --work W --out DIR
```

Every worker machine needs what a run names by its path, at the same path: the kit (`$PDK_ROOT/asap7`, whose
model card and OSDI library each deck includes), libngspice (`$IGRA_LIBNGSPICE` or `/usr/local/lib/libngspice.so`,
ngspice 45), and Igra in the same venv (`dask` from Igra's venv, so that workers import the same code), and
the work folder `W`, where each worker writes what it measured into `W/cache.sqlite` and failing decks into
`W/failed-decks/`. The cache is SQLite in WAL mode, which SQLite supports only among processes of one host
(not over NFS): put `W` on a local disk of each machine at the same path. Each machine then keeps the values
its own workers measured; the client's machine answers from its own cache before it sends anything, and
every value comes back to it with its task, so the written library does not depend on where a run ran. A
stage with nothing to run (a combinational cell's constraint stage, a stage the cache answers wholly)
asks the cluster nothing. tests/sim/test_dask.py starts a scheduler and two such workers on 127.0.0.1 and
compares the Liberty they give with the process pool's byte for byte; several machines were not tried.

## Committed outputs and how they are made

```sh
make samples          # samples/asap7_R_{TT,FF,SS}: 8 sequential + 12 combinational cells, all tables, through
                      # the accuracy gate, each merged into igra_asap7_R_<CORNER>.lib; reports/asap7_R_*.md
                      # (35 min a corner on 4-5 cores, and 10-50 min more for the outliers' independent
                      # experiment, mostly the kit's asynchronous checks); `make samples SAMPLE_CORNERS=FF`
                      # redoes one corner
make corners          # samples/asap7_{L_TT,SL_TT} (delay tables), reports/corners.md from every run's libraries
make verification     # igra verify on the R samples at TT/FF/SS (VERIFY_POINTS per kind); reports/verification.md
make signoff          # counter and pipeline through ORFS and OpenSTA at TT/FF/SS, the transistor-level judge
                      # of the signed-off paths, the wire experiment; reports/signoff.md
make unmet            # reports/unmet.md: every cell, flavour, corner and table kind of the kit (spec/target.toml)
                      # that no written library holds, every model left out with its figure, every unmet figure
make sanity           # reports/sanity.md: every sample library checked as a library validator checks it (tables
                      # monotonic in load and transition, no negative transition, no empty or constant table,
                      # grids as their templates'), the kit's libraries of the same cells beside it in figures
make reports          # reports/arc-differences.md, reports/arc-match-seq-R.md
make flow             # the merged R_TT sample through OpenSTA (pipeline, SDF) and Yosys (counter)
make bench            # cache rerun, model loading, parallel efficiency (reports/parallel.md), a trial's solve
                      # time, full-library time (printed)
```

## Gates

Every gate of Igra, and every reader of what a tool wrote, refuses what it cannot judge: a missing tool,
file, log or report section, a line it does not understand, a non-zero exit, a crash, a time-out or a
value that is not a finite number is a failure (or an error naming the file and line), never a pass, a
zero or a silent skip. A command exits 0 on a pass, 1 on a check that ran and failed, 2 on what it could
not read or run. For each gate, one test removes its input and one garbles it (truncated, renamed,
unparsable, NaN); both must fail. tests/unit/test_gate_list.py reads this table and fails on a row it
cannot read or a test that does not exist.

| gate | where | removed input | garbled input |
|---|---|---|---|
| constraint criterion | measure/constraint.py | tests/unit/test_refusals.py::test_a_measurement_the_verdict_reads_removed_is_refused | tests/unit/test_refusals.py::test_a_measurement_the_verdict_reads_garbled_is_refused |
| constraint search | measure/constraint.py | tests/unit/test_refusals.py::test_a_trial_with_its_level_in_the_start_removed_is_refused | tests/unit/test_refusals.py::test_one_garbled_trial_among_good_ones_fails_the_search |
| a run's levels (settled, followed) | measure/values.py, settled.py | tests/unit/test_refusals.py::test_one_level_or_measurement_of_a_delay_run_removed_is_refused | tests/unit/test_refusals.py::test_one_garbled_level_or_measurement_of_a_delay_run_among_good_ones_is_refused |
| same settled state | measure/constraint.py | tests/unit/test_refusals.py::test_two_settled_starts_that_leave_different_nodes_are_refused | tests/unit/test_refusals.py::test_a_garbled_node_of_a_second_settled_start_is_refused |
| delay and transition reading | measure/delay.py | tests/unit/test_refusals.py::test_one_delay_or_transition_removed_among_good_ones_is_refused | tests/unit/test_refusals.py::test_one_delay_or_transition_garbled_among_good_ones_is_refused |
| pin capacitance reading | measure/capacitance.py | tests/unit/test_refusals.py::test_one_charge_removed_among_good_ones_is_refused | tests/unit/test_refusals.py::test_one_charge_garbled_among_good_ones_is_refused |
| table values | characterize.py | tests/unit/test_refusals.py::test_a_table_with_one_value_that_is_not_a_finite_number_is_refused | tests/unit/test_refusals.py::test_a_table_with_one_value_that_is_not_a_finite_number_is_refused |
| accuracy gate, kit median | gate.py | tests/unit/test_accuracy_gate.py::test_a_table_without_a_kit_table_leaves_out_its_cell_or_its_arcs_alone | tests/unit/test_accuracy_gate.py::test_a_table_whose_error_is_not_a_number_leaves_its_kind_out |
| accuracy gate, off-grid points | gate.py, verify/offgrid.py | tests/unit/test_gates.py::test_an_off_grid_figure_without_a_number_is_infinitely_far_and_fails | tests/unit/test_gates.py::test_an_off_grid_figure_that_is_not_a_number_is_beyond_its_bound_among_figures_within |
| committed corners' reports | report.py, gate.py | tests/unit/test_accuracy_gate.py::test_a_committed_corners_report_cut_short_or_missing_fails_its_check | tests/unit/test_accuracy_gate.py::test_a_committed_corners_report_with_one_row_garbled_among_good_ones_fails_its_check |
| other corners' left-out models | gate.py | tests/unit/test_accuracy_gate.py::test_another_corners_report_that_is_missing_misnamed_or_garbled_is_an_error | tests/unit/test_accuracy_gate.py::test_a_committed_corners_report_with_a_section_renamed_fails_its_check |
| independent experiment (`igra verify`) | verify/independent/ | tests/unit/test_independent_check.py::test_a_library_without_entries_is_refused_before_any_run | tests/unit/test_bite_verify.py::test_a_pin_measured_under_no_condition_or_with_a_nan_is_inconsistent |
| worst of the conditional groups | verify/independent/run.py | tests/unit/test_bite_verify.py::test_a_sibling_on_a_grid_that_shares_no_point_makes_the_group_inconsistent | tests/unit/test_bite_verify.py::test_a_nan_in_one_sibling_among_good_ones_makes_the_group_inconsistent |
| direct delay runs | verify/independent/run.py | tests/unit/test_independent_check.py::test_no_entry_picked_is_refused | tests/unit/test_bite_extremes.py::test_a_direct_run_that_is_not_a_number_among_good_ones_is_no_pass_in_either_order |
| library against a reference (`igra check-lib`) | verify/faults.py | tests/unit/test_gates.py::test_what_the_tested_library_lacks_or_garbles_is_a_finding_on_its_arc | tests/unit/test_gates.py::test_a_value_that_is_not_a_number_is_a_finding_that_hides_no_other_point |
| library sanity | verify/sanity.py | tests/unit/test_sanity.py::test_a_truncated_library_or_one_without_a_cell_is_an_error_naming_it | tests/unit/test_sanity.py::test_a_value_that_is_not_a_finite_number_is_a_finding_on_its_table_alone |
| tool acceptance: SDF annotation | verify/acceptance.py | tests/unit/test_readers.py::test_an_empty_or_cut_annotation_report_is_refused | tests/unit/test_readers.py::test_a_garbled_row_of_the_annotation_report_is_refused_naming_it |
| tool acceptance: slacks and two-flop checks | verify/acceptance.py | tests/unit/test_readers.py::test_the_two_flop_checks_without_their_hold_report_are_refused | tests/unit/test_readers.py::test_the_two_flop_checks_with_a_garbled_check_or_step_are_refused |
| pre-layout path check | verify/pathcheck.py | tests/unit/test_bite_verify.py::test_a_path_check_that_measured_no_stage_is_an_error | tests/unit/test_bite_verify.py::test_the_path_checks_worst_stage_counts_an_unmeasured_pin_as_infinitely_far |
| sign-off: generic cell after synthesis | signoff/orfs.py | tests/unit/test_signoff_gates.py::test_synthesis_statistics_removed_fail_the_flow_gates | tests/unit/test_signoff_gates.py::test_synthesis_statistics_without_a_whole_cell_table_raise_naming_the_line |
| sign-off: Liberty warning in a flow log | signoff/orfs.py | tests/unit/test_signoff_gates.py::test_no_log_at_all_fails_naming_every_stage | tests/unit/test_signoff_gates.py::test_one_stage_log_of_all_removed_or_cut_short_is_the_one_named |
| sign-off: DRC after routing | signoff/orfs.py | tests/unit/test_signoff_gates.py::test_the_route_metrics_removed_raise_naming_the_file | tests/unit/test_signoff_gates.py::test_the_route_metrics_garbled_raise_naming_the_file_and_key |
| sign-off: routed netlist | signoff/orfs.py | tests/unit/test_signoff_gates.py::test_the_routed_netlist_removed_raises_naming_it | tests/unit/test_signoff_gates.py::test_a_garbled_routed_netlist_raises_naming_the_line |
| sign-off: drivers the SPEF annotates | signoff/sta.py | tests/unit/test_signoff_gates.py::test_a_part_of_the_output_removed_raises_naming_it | tests/unit/test_signoff_gates.py::test_a_garbled_annotation_report_raises_naming_the_line |
| sign-off: limits (slew, capacitance, pulse width) | signoff/sta.py, verdict.py | tests/unit/test_signoff_gates.py::test_one_scenes_limits_empty_or_removed_raise | tests/unit/test_signoff_gates.py::test_one_scenes_garbled_limits_raise_naming_the_line |
| sign-off: OpenSTA's output and warnings | signoff/sta.py | tests/unit/test_signoff_gates.py::test_a_path_asked_again_and_not_reported_raises | tests/unit/test_signoff_gates.py::test_a_worst_path_garbled_raises_naming_its_section |
| sign-off: SDC and derates as the tools hold them | signoff/verdict.py | tests/unit/test_signoff_gates.py::test_the_sdc_opensta_holds_removed_raises_and_a_value_left_out_fails | tests/unit/test_signoff_spec.py::test_one_garbled_line_among_good_ones_is_refused_naming_it |
| sign-off: scenes | signoff/sta.py | tests/unit/test_signoff_gates.py::test_the_scenes_a_script_defines_removed_fail | tests/unit/test_signoff_gates.py::test_one_scene_of_several_garbled_or_on_another_corner_is_the_one_named |
| sign-off: required slack | signoff/verdict.py | tests/unit/test_bite_signoff.py::test_one_required_check_of_several_failing_is_the_one_named | tests/unit/test_bite_signoff.py::test_one_required_check_of_several_failing_is_the_one_named |
| sign-off: transistor-level judge | signoff/judge.py, verdict.py | tests/unit/test_bite_signoff.py::test_a_signed_off_path_left_unjudged_fails_the_judges_gate | tests/unit/test_bite_signoff.py::test_one_judged_path_of_several_failing_is_the_one_named |
| sign-off: wire experiment | signoff/wires.py, verdict.py | tests/unit/test_bite_signoff.py::test_one_wire_case_left_out_or_timed_twice_is_the_one_named | tests/unit/test_bite_signoff.py::test_one_wire_slack_not_a_number_is_the_one_named |
| the list of what is not met (`igra unmet`) | unmet.py | tests/unit/test_unmet.py::test_a_missing_committed_report_is_an_error_naming_it | tests/unit/test_unmet.py::test_a_verification_report_written_otherwise_is_an_error_naming_its_line |
| reader: netlist | netlist.py | tests/unit/test_netlist.py::test_a_netlist_without_a_cell_or_with_a_line_the_reader_does_not_read_is_refused | tests/unit/test_netlist.py::test_a_garbled_block_is_refused_naming_the_line |
| reader: ngspice's measurements | spice.py, simulate.py | tests/unit/test_readers.py::test_a_measurement_the_deck_does_not_hold_raises_naming_it | tests/unit/test_readers.py::test_a_measurement_printed_as_no_number_raises |
| reader: OpenSTA's exit | opensta.py | tests/unit/test_readers.py::test_a_missing_script_raises | tests/unit/test_readers.py::test_a_tcl_error_in_opensta_raises_naming_the_script_the_status_and_what_it_printed |
| reader: OpenSTA's path reports | opensta.py | tests/unit/test_readers.py::test_an_empty_report_is_refused_and_no_paths_found_is_none | tests/unit/test_readers.py::test_a_garbled_line_of_a_path_is_refused_naming_it |
| reader: SPEF | signoff/spef.py | tests/unit/test_readers.py::test_a_spef_without_its_nets_or_units_is_refused | tests/unit/test_readers.py::test_a_garbled_line_of_the_second_net_or_the_header_is_refused_naming_it |
| reader: write_sdc's SDC | signoff_spec.py | tests/unit/test_signoff_spec.py::test_an_sdc_without_a_command_is_refused | tests/unit/test_signoff_spec.py::test_an_sdc_continued_past_its_end_is_refused |
| reader: `when` and function expressions | boolean.py, liberty/compare.py | tests/unit/test_readers.py::test_a_cell_compared_with_itself_has_no_difference_and_a_function_removed_is_one | tests/unit/test_readers.py::test_an_unparsable_when_or_function_among_good_ones_raises_naming_the_cell_and_pin |
| reader: the kit's Liberty header | liberty/conventions.py | tests/unit/test_refusals.py::test_a_header_field_removed_is_refused_naming_the_file_and_field | tests/unit/test_refusals.py::test_a_header_number_garbled_is_refused_naming_the_file_and_field |
| reader: the kit's LEF | kit.py | tests/unit/test_kit.py::test_nokit_lef_is_a_clear_error_and_no_area_is_guessed | tests/unit/test_kit.py::test_nokit_size_garbled_is_an_error |
| merge of per-cell libraries | liberty/merge.py | tests/unit/test_refusals.py::test_a_library_without_a_cell_among_others_is_refused | tests/unit/test_refusals.py::test_a_truncated_library_among_others_is_refused_naming_its_cell |
| the cache | cache.py | tests/unit/test_cache.py::test_a_file_that_is_not_a_cache_asks_for_a_rebuild | tests/unit/test_cache.py::test_a_garbled_row_asks_for_a_rebuild |
| specification: bounds | bounds.py | tests/unit/test_bounds.py::test_a_malformed_specification_is_a_clear_error | tests/unit/test_bounds.py::test_a_bound_that_is_not_a_finite_number_is_refused |
| specification: sign-off | signoff_spec.py | tests/unit/test_refusals.py::test_a_spec_key_or_section_removed_is_refused_naming_the_file_and_key | tests/unit/test_refusals.py::test_a_spec_number_garbled_is_refused_naming_the_file_and_key |
| specification: target | unmet.py | tests/unit/test_unmet.py::test_a_missing_target_is_an_error_naming_it | tests/unit/test_unmet.py::test_a_target_with_a_key_removed_renamed_or_garbled_is_an_error_naming_it |
| golden decks | tests/unit/test_golden_decks.py | tests/unit/test_golden_decks.py::test_a_golden_deck_removed_is_named | tests/unit/test_golden_decks.py::test_a_golden_deck_truncated_is_named |
| layers | tests/unit/test_layers.py | tests/unit/test_layers.py::test_a_readme_without_its_layers_section_is_refused | tests/unit/test_layers.py::test_one_garbled_line_of_the_layers_block_among_good_ones_is_refused |
| planted code bugs | tests/planted.py | tests/unit/test_mutations.py::test_a_patch_header_is_read_or_refused | tests/unit/test_mutations.py::test_a_patch_header_is_read_or_refused |
| this list | tests/unit/test_gate_list.py | tests/unit/test_gate_list.py::test_a_list_without_its_table_or_a_row_is_refused | tests/unit/test_gate_list.py::test_a_garbled_row_or_a_test_that_does_not_exist_is_refused |

Exit statuses on a pass and on a fail: `igra verify` (tests/sim/test_verify.py, 0 and 1; tests/unit/test_cli.py,
2), `igra check-lib` (tests/unit/test_gates.py, 0, 1 and 2), `igra flow --path-check` (tests/sim/test_flow.py, 0
and 1), `igra signoff` (tests/unit/test_bite_signoff.py, 0 and 1; tests/sim/test_signoff.py on the real flow),
`igra unmet` (tests/unit/test_unmet.py, 0 and 2), and every error a command could not read or run is exit 2
(tests/unit/test_cli.py).

## Layout

Characterisation flows one way: netlist → recognise → arcs → stimulus → decks → measure → characterize
→ liberty, then the accuracy gate. Verification reads what characterisation wrote and checks it, each
check in a file of igra/verify/: the independent experiment (library under test → plan → decks → runs →
criterion → report) shares only the netlist reader, the kit, the engine and the pool with the
characteriser. Sign-off takes the libraries through layout and judges the routed paths at transistor
level.

```
igra/repository.py       the repository's folders the package reads (spec/, flows/, the kit-extra fixture)
igra/kit.py              everything about the ASAP7 kit: netlists and the one holding a cell, model cards,
                         the shipped libraries of a corner and the one holding a cell, LEF (area), cell names
igra/netlist.py          .subckt reader (continuations, $ comments, PM_ parasitic nets), OSDI adaptation
igra/recognize/          FET network, supplies and pins, channel-connected components, switch-level model,
                         state machine, behaviour (ff / latch / clock gate / combinational)
igra/discover.py         the recognised cell in one object
igra/arcs.py             timing types and roles; arcs and their `when` conditions
igra/confirm.py          the transistor-level confirmation of a recognised cell
igra/stimulus.py         input sequences planned on the state machine, and their timing
igra/decks/              SPICE deck templates (*.j2), a transient rendered from them, the .meas kinds (meas.py)
igra/spice.py            libngspice by ctypes, one per process
igra/simulate.py, pool.py, cache.py   one run (cache, engine, failed decks); process pool or Dask; SQLite
igra/measure/            delay, capacitance and constraint measurement (search); the settled
                         start (a constraint table's walk run once, its trials start from its state);
                         values.py reads a run's values (a missing or non-finite one is refused)
igra/characterize.py     cells → tables
igra/gate.py             the accuracy gate: tables → what the written library may hold (and what it leaves out)
igra/report.py           a characterisation run's report (errors against the kit, left-out models, per cell)
igra/liberty/            conventions, object model, writer template, merge, shipped-file reading, comparison
igra/opensta.py          OpenSTA as Igra runs it (a Tcl file of igra/sta/, its complaints) and its path reports read back
igra/verify/             the verification side, one check per file:
  independent/             the independent experiment of every kind of entry (`igra verify`): library.py and
                           cell.py read the library under test (liberty-parser), plan.py plans the stimuli on the
                           cell it describes, experiment.py and templates/ write the decks from its header,
                           tasks.py runs them (benches and pool tasks), criterion.py judges each run and each
                           entry (±δ, tolerances), interpolation.py asks OpenSTA, run.py samples the entries and
                           collects the findings (and holds `check_at` and `delays_at` for single entries),
                           report.py writes the report; other modules use only the names of its __init__
  acceptance.py            tool acceptance: OpenSTA reads the library, times flows/pipeline.v (SDF too) and two
                           flops with it; Yosys maps flows/counter.v onto it alone
  offgrid.py               the off-grid check of a characterisation run (direct runs against OpenSTA)
  faults.py                the planted-fault check: a library against a reference, the worst point by arc
  pathcheck.py             the pre-layout path check: a design's worst setup path at transistor level
  sanity.py                library sanity, as a library validator checks it
igra/sta/, igra/yosys/   the Tcl and Yosys scripts those checks run
igra/corners.py          corners and flavours from written libraries: errors against the kit, ratios
igra/bounds.py, unmet.py the specification's bounds, read once; the list of what is not met or not built
igra/signoff_spec.py     the sign-off spec (spec/signoff.toml) and the SDC written from it, read back and compared
igra/signoff/            the ORFS flow and its gates, the OpenSTA scenes (igra/sta/signoff.tcl.j2), the
                         verdicts beside the kit's, the SPEF reader, the transistor-level judge of routed
                         paths, the wire experiment
flows/                   Verilog of the designs the checks time (their SDC is written from spec/signoff.toml)
spec/                    the specification: bounds.toml (every bound Igra holds, read by igra/bounds.py),
                         signoff.toml (sign-off settings), target.toml (the cells, corners, table kinds and
                         planted faults Igra aims to build, against which igra/unmet.py lists what is not)
bench/                   benchmarks (print figures; not tests)
samples/, reports/       small committed outputs written by Igra
tests/cases/             test inputs Igra's project wrote (altered netlists: tests/cases/make_faults.py)
tests/cases/decks/       golden decks of three cells, the characteriser's and the independent experiment's
                         (written by tests/decks.py, compared byte for byte by tests/unit/test_golden_decks.py)
tests/cases/mutations/   planted code bugs: patches to igra/ (min for max, rise for fall, index_1 for
                         index_2, a bound's comparison inverted...), each opening with "Deliberate test
                         bug:" and what it plants, then naming the tests that must catch it;
                         tests/unit/test_mutations.py applies each to a copy of the repository
                         (tests/planted.py), runs them there and prints the table
tests/cases/readers/     tool outputs and netlists the readers are tested on, whole and garbled
tests/cases/signoff/     a real ORFS run's logs, metrics, synth_stat, routed netlist and SDC, and
                         OpenSTA's sign-off output, for the sign-off gates' tests (origin in its README)
tests/fixtures/          files from elsewhere, with origin and licence
```

## Layers

Each module imports only from its own group or from a lower layer; never up, never across to the
other group of its layer, and no two modules or packages import each other, even through others.
tests/unit/test_layers.py reads this list from here and fails on any import that breaks it, on a module
missing from it and on a cycle. Names are relative to igra/ (`x.*`: the modules of package x).

```
1  specification and kit   igra repository bounds signoff_spec boolean netlist liberty liberty.text
                           liberty.shipped kit
2  engine                  spice cache simulate pool opensta
3  characterisation        recognize recognize.* discover arcs waveform stimulus decks decks.* measure
                           measure.* confirm liberty.model liberty.conventions liberty.cell liberty.writer
                           liberty.merge liberty.compare characterize report explain
3  independent experiment  verify.independent verify.independent.*
4  checks                  verify verify.acceptance verify.offgrid verify.faults verify.pathcheck
                           verify.sanity gate corners unmet
5  sign-off                signoff signoff.*
6  command line            cli __main__
```

The independent experiment imports from the rest of Igra only: `netlist`, `kit`, `spice`, `simulate`,
`pool`, `bounds` and `opensta` (the netlist reader, the kit, the engine, the pool, the specification's
bounds and the OpenSTA runner), and every other module uses only the names its `__init__` lists.
