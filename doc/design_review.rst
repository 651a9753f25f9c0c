Design review of iref100n: findings and their fixes
===================================================

The plan of iref100n went through a design review, which gave R1 to R12, and
a second review, whose two cases ("Cases from a second review of the plan")
are C1 and C2 here. Later reviews and probes gave D1 to D10
("Findings since the plan"), D1 and D2 being the same two cases, and W1 to W4
("Review of the whole-block plan"). Each finding has one row below, with its
fix, or the reason there is none, and the test or run that covers it. A
finding that no run has shown met yet keeps a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - R1
     - MN5, MN6 and MN7 drawn from one unit leave no TC null (about
       +650 ppm/°C whatever the ratios).
     - high
     - MN7 is drawn from another unit length (``n7``, L = 2 µm) than the
       triode composites (``nr``), and the tables are taken at every drawn
       unit.
     - Tests ``a_spec_for_the_solver_is_refused_where_it_draws_too_much_or_too_little``
       and ``mn7_at_the_unit_length_of_mn5_is_refused``. On the solver's
       sizing signoff reads 251..284 ppm/°C on the extracted top cell.
   * - R2
     - With the bulk at VSS, V_DS5 is not n·φt·ln(S4/S3), and Iref comes out
       near 55 nA.
     - high
     - The UICM is in src/uicm.rs. The solver's table model (src/model.rs)
       reads every unit with its bulk at VSS and takes a raised source at the
       kit's measured body effect, so V_DS5 comes out of the loop solve.
     - ``ditsize centre`` prints V_DS5 beside an ngspice op (72.73 mV against
       72.78 mV at tt, 27 °C) but does not gate it. Only the square-law
       estimates in src/regions.rs keep η·φt·ln K of eq. (9).
   * - R3
     - Both halves of MN5 are in triode, and seven unknowns meet two
       conditions, so there is no unique cell.
     - medium
     - The spec fixes the PTAT density ratio (``ptat_ratio``) and MN3's
       inversion level (``ptat_if``). The solver solves the triode unit's
       length and S7, each composite entering as one device.
     - Tests ``ptat_ratio_disagrees_with_the_sizing``,
       ``ptat_ratio_just_past_and_within_the_tolerance``,
       ``the_pair_is_drawn_from_its_inversion_level`` and
       ``the_solve_fails_one_iteration_short_of_its_count``.
   * - R4
     - One A_VT a flavour misses the weak-inversion terms, and the budget
       misses the Monte Carlo by 1.5×.
     - medium
     - gm/ID tables at every drawn unit, and σ(ΔV_GS) of 200 pairs a unit at
       i_f = 0.1..30. The budget reads each device at its unit and level.
     - ``make tables`` and ``make budget``, with the tests in tests/tables.rs,
       tests/mismatch.rs and tests/budget.rs. σ came out flat in i_f, as this
       kit's models carry a threshold term alone.
   * - R5
     - Stages wrote into views/, so ``[[rebuilt]]`` compared a file with
       itself and stale views passed.
     - high
     - Stages write build/views/iref100n/, views/iref100n/ holds the
       committed copies, and ``[[rebuilt]]`` compares the two. The symbol
       is written with the netlists. ``make characterise`` fits the
       Verilog-A model to its own ``signoff extract`` of the top cell before
       the sign-off run, so ``[[rebuilt]]`` holds the model too. The checks
       that read the run's report come after it in .ci/run:
       ``make model-check``, then ``make datasheet-check``, which
       regenerates the datasheet and holds the committed page against it.
     - Check rebuilt of ``signoff run signoff/iref100n.toml`` on d1f140e
       (14 of 14 items, with the CELL.grid placements, iref100n.sym and
       iref100n.va), SIGNOFF PASS. ``make model-check`` after that run:
       11 points within 0.012 %, box TC 195.42 against 195.37 ppm/°C and
       line 0.1669 against 0.1673 %/V. ``make datasheet-check`` passed on
       the same run.
   * - R6
     - ``iref100n:*`` on the pending list hides a row that is met once and
       missed later.
     - high
     - signoff/pending names each failing item by its narrowest key, with no
       wildcard over iref100n.
     - ``signoff lock`` passes on signoff/pending, and .ci/run prints it.
   * - R7
     - With the start-up opened the core rests at a few pA, t95 reads near
       zero and startup_time passes.
     - high
     - benches/startup.sp takes iend at 1 ms and drift between 0.8 and 1 ms,
       and prints a dead core's current instead of voiding the run.
     - The fault ``startup_open`` (tests/faults/startup_open.patch) leaves
       MS3's drain off VP in the assembly. On the extracted top cell
       startup_alive catches it at all 15 points (0.0009..0.0071 nA), in
       ``signoff run signoff/iref100n.toml``, check faults.
   * - R8
     - With F's log sign flipped, Newton steps to i < 0, ln gives NaN, and
       ``NaN > bound`` lets the gate pass.
     - high
     - Gates are written ``!(value <= bound)``. The UICM, solver, example,
       spec parser, tables and layout check refuse a non-finite value or a
       run past its count.
     - Tests ``a_level_that_is_not_positive_and_finite_is_an_error``,
       ``a_nan_or_infinite_residual_fails``,
       ``a_solve_without_a_root_or_past_its_count_fails``,
       ``a_garbled_or_short_table_fails``, ``nan_width``,
       ``check_file_fails_a_garbled_file``, and the fault ``f_sign`` in
       ``signoff run signoff/iref100n.toml``.
   * - R9
     - A σ/μ budget of 3.33 % fails the 30-sample row about half the time,
       and a 15 % Iref model error passes prediction but fails ±10 %.
     - high
     - The budget is held to σ/μ ≤ 2.5 %, and ``ditsize centre`` re-solves
       the triode length once from an ngspice op.
     - Signoff's iref row reads 100.01 nA on the centred sizing. ``make
       budget`` gives 2.24 % against 2.33 % from signoff's 300-sample Monte
       Carlo.
   * - R10
     - Box TCs of opposite slope both read 250 ppm/°C, so "within 2×" passes
       a swapped sense.
     - medium
     - ``make predict`` also compares the signed ends at −40 and 85 °C, at
       the final sizing and at S7 × 1.3.
     - Tests ``an_end_of_the_other_sign_fails`` and
       ``tc_and_ends_just_past_2x_fail_above_and_below``. At S7 × 1.3 the
       cold end misses (``ditsize:predict:detuned_cold_end``, pending).
   * - R11
     - Each fF on the delay stage's node adds about 11 ns at 100 nA, and 2 fF
       of extracted route fails 45..55 ns.
     - high
     - The starving devices mirror the 100 nA diodes N:1 upward. The spec
       refuses ``stage_min`` below 8, and ``ditsize solve`` raises N until
       2 fF more on every node moves the delay by at most 5 % (N = 16
       from the spec's least N, about 95 fF a node). The inverter and its load are drawn compact, OUT on
       li1 and met1 within each ring, and flow/passes.sh fits the load
       again to the wiring from ``signoff extract`` until it holds.
     - Test ``n_below_eight_is_refused_at_its_key``.
       ``make BLOCK=delay_stage`` (docs/delay_stage-sizing.md): +2.8 % at
       N = 16; five passes, 24.10 fF of wiring a node, load 26/16 to 32/1
       units. ``signoff run signoff/delay_stage.toml`` on ee336a3:
       46.58 ns at tt, 27 °C and 36.82..64.14 ns over the corners on a
       running line of the extracted cells.
   * - R12
     - One ngspice run per device, length, corner and temperature is about
       240 runs, and a fault in the Rust would rebuild them.
     - low
     - Ten table decks, every unit in one netlist and the temperatures looped
       in ``.control``. The runs depend on their scripts and the unit list
       alone.
     - In the clean-clone CI run of c69259d on two cores, each nfet table
       run took 344..447 s (30 nfet units and strings, 11 temperatures),
       each pfet run (6 units) 11..12 s, the mismatch runs 109 and 46 s and the
       capacitance runs 5..8 s; ``make clean all`` took 1161 s. The
       strings of the study's bias units n7m and n7l were then left out of
       the tables (specs/iref100n.toml, ``[study]``): run side by side on
       one core each, the nfet tt deck without them swept 6 temperatures in
       the time the full deck swept 2.
       ``touch src/uicm.rs && make -n tables`` lists no table run, and
       every ``[[fault]]`` builds its smallest target.
   * - D1
     - IOUT sinks 100 nA, and an NMOS-diode IBIAS would sink too, so the two
       blocks fail together (case 1 below).
     - high
     - delay_bias takes a PMOS-diode IBIAS from which 100 nA is drawn, and
       one gating run joins IOUT to IBIAS.
     - benches/delay.sp draws 100 nA out of IBIAS. benches/joined.sp joins
       iref100n's IOUT to IBIAS with nothing between them (project row
       tpd_joined): ``signoff run signoff/delay_stage.toml`` on ee336a3
       reads 46.57 ns at tt, 27 °C on a running line of both blocks'
       extracted cells, against 46.58 ns with the ideal sink.
   * - D2
     - The line row runs at 27 °C only and the tc row at 1.8 V only, so a
       cascode out of saturation at 1.62 V and −40 °C passes both (case 2
       below).
     - high
     - Project row line_cold_hot runs the line bench at −40 and 85 °C at
       every corner, with the same 3 %/V limit.
     - Row line_cold_hot of ``signoff run signoff/iref100n.toml`` reads
       0.14..0.30 %/V on the extracted top cell, met.
   * - D3
     - t95 is read on the start-up overshoot (about 30× at 15 µs), so a core
       that settles in 250 µs passes startup_time.
     - medium
     - Project row startup_settle reads the last time outside ±5 % of
       Iref(1 ms), at most 200 µs. The start-up settling change of
       docs/iref100n-startup.md brought it down from 210..264 µs.
     - Row startup_settle reads 30.9..116.7 µs on the extracted top cell
       over five corners and three temperatures (57.2..96.9 µs on the
       schematic), with startup_slow still met.
   * - D4
     - Hand tuning of the tilt never went below 245 ppm/°C, a 3 % bowl that
       nulling the slope at 27 °C cannot remove.
     - low
     - The 100 ppm/°C stretch is out of reach in this topology on this kit.
       A curvature study chose the spec's fixed choices for the least
       predicted box TC, and the binding 300 ppm/°C is met.
     - ``make study`` (docs/tc-study.md, tests/study.rs) and the four
       attempts in docs/attempts/tc_stretch.md. The best reached is
       278 ppm/°C, so tc_stretch stays unmet.
   * - D5
     - A unit taken out of a top or bottom dummy row passed the layout check
       (0 of 15 such mutants caught).
     - high
     - src/layout/check.rs asks that every gate of a live row have a gate
       above and below it.
     - Tests ``a_hole_in_the_top_or_bottom_dummy_row_fails`` and
       ``a_hole_in_any_dummy_row_fails``, and the fault ``dummy_row_hole``
       in ``signoff run signoff/iref100n.toml``.
   * - D6
     - After VDD dips to 0 or 0.6 V for 100 µs, VN holds about 0.4 V, MS3
       never fires and the core creeps back in up to 786 µs.
     - high
     - A re-arm in the start-up cell (MS4..MS8): a node M holds VDD less a
       threshold, and when VDD falls MS6 raises G and MS8 empties VN, so the
       second ramp starts as the first (docs/iref100n-repower.md). A dip to
       0.6 V does not trip it.
     - benches/repower.sp in ``signoff run signoff/iref100n.toml``: rows
       startup_repower (64..122 µs; 44..563 µs on the schematic before) and
       startup_repower_alive met on the extracted block. 30 samples at ss,
       −40 °C, seed 1: 118..128 µs. Stretch row brownout_settle stays
       missed (253..751 µs).
   * - D7
     - Over 60 mismatch samples at tt the box TC has a mean of 275 ppm/°C,
       and 12 of the 60 exceed 300.
     - high
     - A TC budget per mismatch source (``ditsize budget``) showed the
       PMOS mirror (64 %) and the PTAT pair (25 %) tilting Iref(T). The
       mirror's area slows the start-up through VP, so the pair took the
       area: MN3 and MNO as 4 strings of 4 units at i_f = 1.15, MN4 16
       units, which also lowered the nominal bowl by about 60 ppm/°C, and
       MS2 at 3 units to keep the start-up settling
       (docs/iref100n-tc-samples.md).
     - Row tc_samples of ``signoff run signoff/iref100n.toml``: 256.7
       ppm/°C worst of 30 on the extracted top cell. ``make budget``: the
       budget's σ of the box TC 20.1 against 17.1 ppm/°C in 60 samples
       (seed 1), held within 1.5x in CI.
   * - D8
     - A copy of the spec named iref150n fails in ngspice on an unknown
       subcircuit, and vdd_v = 3.3 is accepted for 1.8 V devices.
     - medium
     - Every cell, deck, folder and report name comes from the spec's name.
       A supply above the 1.8 V rating of the kit's 1.8 V devices, a
       density ratio of 1 or less, and a current outside the loop's reach
       are refused at their key with the accepted range, and nothing is
       written.
     - Test ``the_150na_spec_goes_through_the_flow_under_its_own_name``
       (tests/cases/iref150n.toml through solve, centre, netlist, units,
       tile and assemble, and the layout check) and the tests in
       tests/refusals.rs, each just past its bound on both sides.
   * - D9
     - A supply that drops to 0 V for only 10 µs, or dips to 0.2..0.5 V
       for 100 µs, outruns the first re-arm: G is not yet up and VN still
       holds 0.49 V, so the core is last outside ±5 % at 223..309 µs at
       −40 °C, and up to 964 µs after the dips.
     - high
     - The re-arm acts within the fall: MS4 (a PMOS diode) and MS6 on pc
       in M's n-well, MS5 one nu unit, MS7 gated by VP and a new MS9 that
       releases G when the kick fires (docs/iref100n-repower.md). Dips
       from 0.4 V up at −40 °C are still not re-armed, as MS6's threshold
       (1.03 V at sf) lies too close to the stored level (1.22 V).
     - benches/glitch.sp in ``signoff run signoff/iref100n.toml`` on
       6329421: rows startup_glitch (95.7..127.5 µs, 222.8..308.8 µs
       before) and startup_glitch_alive met on the extracted block, every
       other start-up row still met. 30 samples at sf, −40 °C, seed 1:
       113.1..122.5 µs. The brownout sweep (``signoff sim
       signoff/iref100n.toml brownout --at vlow=...``) moves the trip point
       from 0.05 V to 0.35..0.40 V at −40 °C, and from 0.25..0.35 V to
       above 0.6 V at 27 and 85 °C. Stretch row brownout_settle stays missed at −40 °C
       (253..363 µs). With the TC-under-mismatch sizing merged (e68859e):
       startup_glitch 135.4..171.0 µs on the extracted block, 30 samples at
       sf, −40 °C, seed 1: 142.0..156.9 µs.
   * - D10
     - The delay bench read the first edges after a rest, whose pull on VBN
       and VBP sped its stage by 13..15 %, so a running line reached
       73.2 ns at ff, 85 °C.
     - high
     - delay.tpd_ns is read on a running line; the passes aim it at
       46.2 ns, N = 16.
     - ``signoff run``: 36.82..64.14 ns
       (docs/attempts/delay_stage-tpd_corners.md).
   * - W1
     - Butted arrays leave 0.25 µm between p+ taps (difftap.3 asks 0.27 µm),
       and the start cell's tap is 0.125 µm from MS1's n-well.
     - high
     - 1.27 µm (``assembly::GAP``) between every pair of neighbouring boxes,
       the start cell's two groups included.
     - Signoff's drc on iref100n and iref100n_start. Tests
       ``gaps_just_under_the_bound_fail_and_at_it_pass`` (src/layout/assembly.rs)
       and ``the_floorplan_holds_the_gap_between_the_cells`` (tests/layout.rs).
   * - W2
     - MS1's gates leave its VDD-ringed group as a met2 port named VSS that
       nothing joins, so LVS fails and the start-up pull-up floats.
     - high
     - Every met2 port takes a via2 onto its net's trunk, VDD and VSS
       included.
     - Signoff's lvs on iref100n, and test
       ``every_port_reaches_a_via2_and_one_left_off_is_named``.
   * - W3
     - The top LEF obstructs met1 to met3 only, so the lef check finds the
       arrays' li1 uncovered, and lef.rs panics on a met3 pin.
     - medium
     - OBS holds li1 as one box and every met1 to met3 shape that is not a
       pin. src/layout/lef.rs writes met3.
     - Signoff's lef check on iref100n.
   * - W4
     - With 344 transistors against 142 live, each bench on the extracted
       netlist runs about 2.4× longer, near 20 min a sign-off run.
     - low
     - The top cell's benches run on its C extraction, and ``make
       rc-check`` (one op at tt on both extractions) holds its R/C
       extraction. The R/C sign-off stays open as the tool row
       ``ditsize:rc:iref100n``, as signoff's R/C reduction gives the rails
       220 974 resistors among 3962 nodes (one op 204 s with KLU).
     - On two cores the sign-off run took 1158 s in CI on 8422c43 (spec
       811 s, faults 346 s), with the repower and brownout benches, under
       20 min, so no check was cut. CI passed in 2331 s. ``make all`` and
       the budget's Monte Carlo now run ``nproc`` jobs. With the glitch
       bench (D9) the run took 1305 s on 6329421, 105 s over, after MS5
       was redrawn to simulate 31 devices fewer. No further cut holds every
       check (docs/iref100n-repower.md, sign-off time).
   * - C1
     - Polarity of IOUT against the input of delay_bias (case 1 below).
     - high
     - As D1.
     - As D1.
   * - C2
     - Low supply and cold together (case 2 below).
     - high
     - As D2.
     - As D2.

The reviews give no severity, so we assigned it. A finding is high where a
block would fail in silicon or a check would pass a wrong design, medium
where a check is weaker than it claims, and low where only cost or
convenience is at stake.

Case 1: the output polarity of iref100n and the input of delay_bias
--------------------------------------------------------------------

iref100n's IOUT is an NMOS cascode output that sinks 100 nA, and its benches
hold IOUT at 0.9 V. An NMOS-diode IBIAS that must be fed 100 nA cannot be
driven by it, because both pull the node to VSS and the starving devices turn
off. delay_bias therefore takes a PMOS-diode input from which the current is
drawn. Its bench sinks 100 nA from IBIAS with an ideal source, and one gating
run joins IOUT to IBIAS and measures the stage delay with that current
(benches/joined.sp, docs/delay_stage.md).

Case 2: low supply and cold together
------------------------------------

The line row sweeps 1.62..1.98 V at 27 °C only, and the tc row reaches
−40 °C at 1.8 V only. The cascode headroom is smallest at 1.62 V and −40 °C,
where the PMOS V_SG is largest (about 1.05 V at 100 nA), so a branch that
leaves saturation only there passes both rows. The project row
line_cold_hot in signoff/iref100n.toml therefore runs the line bench at both
temperature extremes at every corner. It is met on the extracted top cell.
