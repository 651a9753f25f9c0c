# Review table: the design-review findings and what shows each fix

One row for each finding R1–R12 of the plan's design review, and for the later findings (D-numbers) taken up so far (kept outside
this repository, beside it as shared/design-review.md). Each row names the
test or run that shows the fix holds, or the stage, not built yet, that is
to carry it (its row stays in signoff/pending). The cases of the second
review ("Cases from a second review of the plan") are in
doc/design_review.rst.

| id | finding (short) | shown by | status |
|---|---|---|---|
| R1 | no TC null with identical thresholds | specs/iref100n.toml names `n7` (L = 2 µm) as the unit the solver draws MN7 from, and `nr` (tabled at L = 12.0 µm) for MN5/MN6. `circuit::check_spec` refuses the spec with the bias unit at a triode unit's length (test `a_spec_for_the_solver_is_refused_where_it_draws_too_much_or_too_little`, case tests/cases/solver_bias_at_triode_length.toml). `circuit::check` refuses a drawing with MN7 at such a length (test `mn7_at_the_unit_length_of_mn5_is_refused`, case tests/cases/mn7_same_length_as_mn5.toml). The TC null itself: `ditsize solve` levels Iref about 10 °C with MN7 at n7 (L = 2 µm) against nr (12.77 µm after centring) and finds S7 = 0.134 in the table model; signoff reads 249..277 ppm/°C on the solver's sizing (docs/iref100n-solver.md) | rule held; null shown |
| R2 | PTAT voltage mis-stated (bulk at VSS) | not built: the bulk-referenced UICM (ditsize:uicm). Measured for the first sizing: V_DS5 = 73.8 mV at tt, 27 °C (docs/iref100n-first-sizing.md, ngspice op) | open |
| R3 | composite and unknowns ill-posed | the spec fixes the PTAT pair's current-density ratio (`ptat_ratio`, (S4/S3)/(S_MPB/S_MPA)) and `circuit::check` refuses a sizing that gives another: tests `ptat_ratio_disagrees_with_the_sizing`, `ptat_ratio_just_past_and_within_the_tolerance`; each composite is one device of m × s units. The spec fixes MN3's inversion level (`[solver] ptat_if`), and the solver draws MN3, MN4 = K·k·S3 and MNO from it (test `the_pair_is_drawn_from_its_inversion_level`). The solver solves exactly two unknowns, the triode unit's strength (nr's length, MN5 and MN6 together) and S7, for Iref(27 °C, tt) and a level Iref about the null temperature; each composite is measured whole by the tables and enters as one device (src/model.rs, src/solver.rs; test `the_solve_fails_one_iteration_short_of_its_count`) | shown |
| R4 | one A_VT per flavour is wrong | the gm/ID tables are taken at each drawn unit (not one device a flavour): tables/deck.sh puts every unit of every spec's unit list in each of the ten runs, and build/tables/params.csv gives n, V_T0 and I_SQ a unit, corner and temperature (`make tables`; docs/tables.md, hand check at nu, tt, 27 °C within 0.1 %; tests/tables.rs). The mismatch part: build/tables/mismatch.csv gives σ(ΔV_GS) of 200 pairs a drawn unit at i_f = 0.1..30, tt_mm, 27 °C (tables/mismatch.sh, src/mismatch.rs; docs/tables.md "Mismatch tables", nu within 1.1 % of the value worked from the kit's coefficient there; tests/mismatch.rs). σ(ΔV_GS) comes out flat in i_f (within 1 %): this kit's combined models carry a threshold term alone for these devices, not the weak-inversion increase the finding expected. `ditsize budget` (`make budget`, src/budget.rs, docs/iref100n-mismatch.md) reads σ at each device's own unit and inversion level; tests tests/budget.rs | tables shown; mismatch tables shown; budget shown |
| R5 | views compared with themselves | stages write build/views/iref100n/; views/iref100n/ holds committed copies; `[[rebuilt]]` in signoff/iref100n.toml compares the two: `signoff run signoff/iref100n.toml`, check rebuilt, 4 of 4 items passed. The datasheet and Verilog-A are later stages (`make characterise`, not built) | shown |
| R6 | wildcard pending hides regressions | signoff/pending lists each failing item of iref100n by its narrowest key (`iref100n:spec:iref`, `iref100n:spec:mismatch/schematic`, ...), no `iref100n:*`; `signoff lock` passes on it; .ci/run prints it | shown |
| R7 | start-up can pass trivially | benches/startup.sp takes iend at 1 ms and drift between 0.8 and 1 ms, and prints a dead core's current instead of voiding the run. A scratch run of the bench on the schematic with MS3's drain cut (tt, 27 °C; run.sp of `signoff sim signoff/iref100n.toml startup --schematic`, cells.spice edited in a scratch folder) printed iend = 1.9 pA, t95 = 0.03 µs, drift = 0.04 %: only startup_alive catches it, as R7 says. The start-up fault itself (ditsize:fault:startup_open) needs the whole-block layout and is not planted | bench shown; fault open |
| R8 | NaN and non-convergence pass | the model and the worked example: uicm refuses i ≤ 0 or a non-finite i and never returns a non-finite value (test `a_level_that_is_not_positive_and_finite_is_an_error`); `ditsize example` gates each residual as `!(|r| <= 1e-9)` and fails on NaN and on a solve that reaches its step count (tests `a_nan_or_infinite_residual_fails`, `a_residual_just_past_its_bound_fails_and_one_at_it_passes`, `a_solve_without_a_root_or_past_its_count_fails`); the fault f_sign makes it fail (`signoff run signoff/iref100n.toml`, check faults). The tables: a run with an error in its log or a short table fails (tables/run.sh), a garbled table or a sweep without plateau or crossing fails (tests `a_garbled_or_short_table_fails`, `a_sweep_without_a_plateau_or_a_crossing_fails`). spec parser: every number is gated as `!(x > 0.0)` or `is_finite`, tests `nan_width`, `infinite_temperature_is_refused`, `zero_width`, `negative_width`; layout check: a missing or garbled GDS fails, tests `check_file_fails_a_missing_file`, `check_file_fails_a_garbled_file`, and a layout without gates fails, `a_layout_without_gates_cannot_be_checked`. Solver errors: `ditsize solve` fails on a non-finite size or value and on reaching its iteration count (tests `the_operating_point_of_the_spec_sizing`, `the_solve_fails_one_iteration_short_of_its_count`), and a missing table names `make tables` (`a_missing_table_names_its_make_target`) | shown for the parser, the layout check, the model, the example and the tables |
| R9 | designed exactly at the limits | centring: `ditsize centre` runs one ngspice op of the solver's sizing at tt, 27 °C and re-solves the triode length once with the measured ratio (0.9963): Iref 100.01 nA in signoff's iref row (docs/iref100n-sizing.md, generated). The budget: `make budget` gives σ/μ = 2.24 % (≤ 2.5 %, no resize needed), against 2.33 % from signoff's 300-sample Monte Carlo on the schematic, seed 1 (0.96×, own check within 1.5×); its two largest sensitivities (MPB −61.3 /V, MN3 −50.6 /V) within 2.3 % of ngspice ops with a 1 mV gate source (docs/iref100n-mismatch.md) | centring shown; budget shown |
| R10 | TC check blind to a swapped sense | `make predict` (src/predict.rs) holds the model to an ngspice sweep with signed ends: Iref within 25 %, box TC within 2×, each end of the same sign and within 2×, at the final sizing (holds: 100.38/100.01 nA, 231/249 ppm/°C, +2.65/+2.66 %, +2.26/+2.85 %) and at S7 × 1.3 (the cold end misses, 2.17×, listed as ditsize:predict:detuned_cold_end); tests `tc_and_ends_just_past_2x_fail_above_and_below`, `an_end_of_the_other_sign_fails`, `iref_just_past_25_percent_fails_above_and_below`, `a_nan_or_short_curve_cannot_be_compared` | shown; detuned cold end missed |
| R11 | delay stage swamped by wiring | not built (delay_stage:*) | open |
| R12 | tables break the time budget | ten table runs (a flavour and corner each, every unit in one deck, the eleven temperatures looped in `.control`) take 53 s on two cores (`rm -rf build/tables && taskset -c 2,3 make -j2 tables`); the runs depend on the unit list and their scripts, never on the binary: `touch src/uicm.rs && make -n tables` lists no tables/run.sh (docs/tables.md), and no [[fault]] rebuilds them. The Makefile keeps stages apart: Magic's units depend only on build/iref100n/units.txt and magic/units.tcl, never on the binary, so a fault that patches the tiler rebuilds only the tile (`touch src/layout/tiler.rs; make -n tile` lists no Magic run); each layout [[fault]] names `make tile` as its build, the model fault `make bin` | shown |
| D3 | t95 taken on the start-up overshoot | the project's startup_settle row (locked) reads benches/startup.sp's tsettle_us, the last time outside ±5 % of Iref(1 ms); the bench also prints ipeak_ratio. Before the change it read 210..264 µs with peaks of 22..172×. After the start-up settling change (docs/iref100n-startup.md: branch B doubled, pu 5 × 10 µm, cascodes on a 2 × 4 µm unit, MS3 two 0.5 × 8 µm in series, MS2 eight 2/1 units): `signoff run signoff/iref100n.toml`, item startup_settle/schematic passes, 57.3..97.3 µs over five corners × −40/27/85 °C, peak at most 1.53×; a 1 ms ramp still starts the core (project row startup_slow). Pending until the block is laid out whole and extracted | shown on the schematic |
| D4 | a curvature floor near 240 ppm/°C | `make study` (src/study.rs, docs/tc-study.md): the factors of Iref = I_SQ,7·S7·i_f7 at tt and ff; the curvature of ln i_f7 (+23.6e-6/°C²) sets the bowl, I_SQ,7's (−17.1e-6) cancels 72 % of it; freezing V_T0 or n moves it by under 8 %. A search of 108 candidates (pair inversion level, K, MN6:MN5, null temperature, MN7's unit) ranked on tt/ss/ff/sf, fs kept out of the ranking and the choice; the best that ngspice sweeps whole is the spec's own choice (278 ppm/°C worst; fs 250 swept after the choice, though signoff had read fs on that sizing before). Four attempts and the bound: docs/attempts/tc_stretch.md; tests tests/study.rs | analysed; tc_stretch unmet |
| D5 | a hole in a dummy row passes the layout check | fixed cases: iref100n_ptat tiled from tests/cases/layout_hole_cases.toml with one unit out of its top or bottom dummy row, written as GDS at test time (the GDS files of the first commit of this change, which held the same cases, were removed: the project commits no GDS); before the change `ditsize check-layout` passed both; src/layout/check.rs now asks that every gate of a live row have a gate above and below it (the dummies surround the array), test a_hole_in_the_top_or_bottom_dummy_row_fails. Also: every unit of every dummy row of the three arrays removed in turn fails (a_hole_in_any_dummy_row_fails); a dummy row as wide as the live row passes and one unit narrower fails, at either end, above or below (tests on check::unsurrounded). The tiler can leave no such hole (its dummy rows are as wide as its widest row); the fault tests/faults/dummy_row_hole.patch makes them one unit short and `signoff run signoff/iref100n.toml`, check faults, shows it caught | shown |
