# ditsize

ditsize sizes and builds a resistorless nanoampere current reference on
SKY130 from a short spec file, so the same signed-off cell comes back for the
next chip without anyone opening the schematic.

First block: **iref100n**, the self-cascode beta-multiplier of "A Compact
Untrimmed 48ppm/°C All MOS Current Reference Circuit" (Monga and Halonen),
section II, Fig. 1, at 100 nA and 1.8 V. Second: **delay_stage**, a
current-starved DLL delay stage with its bias cell delay_bias, sized from
the same tables, laid out by the same tiler and sized a second time on its
extracted wiring and on the delay of a running line
(docs/delay_stage.md, docs/delay_stage-datasheet.md).

## Datasheet

Read **docs/iref100n-datasheet.md** first. It holds the pins, the operating
conditions, every row of the specification over the corners after
extraction, the crossings, the plots, the layout and the open items, each
figure from the sign-off run that the page names. `make datasheet` writes it
after `make signoff`, and CI's `make datasheet-check` fails when a committed
figure differs from CI's own run beyond the page's printed precision.

## The two commands

On a fresh machine of this project's kind (sky130A under `$PDK_ROOT`,
ngspice, Magic, Netgen, KLayout, Rust and `signoff` on the PATH):

    make            # the main job: spec -> gm/ID tables -> solve -> centre -> netlists -> unit transistors -> tiled arrays -> top cell (GDS, LEF)
    make test       # the tests of the tool (cargo test) and the worked example (ditsize example)

then `make signoff` runs `signoff run signoff/iref100n.toml`, and `bash .ci/run`
does all of it as CI does (installs, builds from source, tests, signs off,
prints signoff/pending).

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`).
It judges what the flow built: DRC (KLayout's deck and Magic's full rules),
LVS (Magic and Netgen), extraction, LEF, the specification's rows on the
extracted netlists, the rebuilt views and the planted faults. Its last line is
the verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which CI prints: those
rows are not met.

iref100n reads SIGNOFF PASS, with every binding row met on the C
extraction of its top cell (docs/iref100n.md). The top cell's benches run on
that C extraction. Its R/C extraction stays
open as a tool row (ditsize:rc:iref100n), because signoff reduces each rail
to a dense resistor network on which one transient takes minutes, and
`make rc-check`, which CI runs, holds one op of the two extractions together.

The specification is signoff/iref100n.limits.toml, a copy of the locked one
(`rsync -rl --exclude pending ../shared/lock/ .`), included unchanged by
signoff/iref100n.toml.

## Flow

| stage | command | reads | writes |
|---|---|---|---|
| netlist | `ditsize netlist specs/iref100n.toml --sizing build/iref100n/sizing.toml` | spec (its `[fixed]` devices) with the solver's sizing over it (MN3, MN4, MNO, MN7, the triode unit's length); without `--sizing` it refuses | build/views/iref100n/iref100n.spice (schematic and LVS), build/iref100n/iref100n.ngspice.spice, build/iref100n/units.txt |
| units | `DITSIZE_BLOCK=iref100n magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/units.tcl` | build/iref100n/units.txt | build/iref100n/units/*.gds (kit device generator only; DITSIZE_BUILD names another build folder) |
| tile | `ditsize tile specs/iref100n.toml --sizing build/iref100n/sizing.toml` | spec and sizing, the block's unit GDS | the four array cells build/gds/iref100n_{pmir,start,ptat,sc}.gds (placement, array routing, rings and pins; src/layout/{placement,route,ring,tiler}.rs), their LEF and each array's placement as a text grid, build/views/iref100n/CELL.grid (one line a row, one letter a device, `.` a dummy) |
| assemble | `ditsize assemble specs/iref100n.toml` | the arrays' GDS and LEF | the top cell build/gds/iref100n.gds (the arrays in one column, the met3 trunks in the channel on their right, pins VDD, VSS and IOUT on met3 at the bottom edge; src/layout/assembly.rs) and its LEF |
| tables | `make tables`: tables/run.sh (ngspice, one run a flavour and corner) and tables/mismatch_run.sh (one mismatch run a flavour, tt_mm, 200 pairs a unit), then `ditsize tables` | the unit lists, tables/deck.sh, tables/mismatch.sh, the kit's models | build/tables/params.csv (I_SQ, n, V_T0 a unit, corner and temperature), gmid_{nfet,pfet}.csv (gm/ID against i_f), mismatch.csv (σ(ΔV_GS) a unit at i_f = 0.1..30); docs/tables.md |
| solve | `ditsize solve specs/iref100n.toml` | spec (its `[fixed]` and `[solver]`), tables | build/iref100n/solve.toml (MN3, MN4 and MNO from the spec's inversion level, density ratio and MN3's area in units, `pair_units`; the triode unit's length and MN7 that null Iref's slope and meet Iref in the table model), build/iref100n/solve.md (docs/iref100n-solver.md) |
| centre | `ditsize centre specs/iref100n.toml` | spec, solve.toml, tables | one ngspice op at tt, 27 C; the length re-solved once with the measured ratio: build/iref100n/sizing.toml (the netlister and the tiler read it), the sizing report build/views/iref100n/iref100n-sizing.md (each device's drawing, V_DS5 against the op, region margins at 1.62 V, -40 and 85 C, Idd at 85 C, eq. (13) beside the model); exit 1 on a device out of its region |
| predict | `make predict` | sizing, tables | the model's Iref(T) against an ngspice sweep (Iref 25 %, box TC and signed ends 2x), at the sizing and with S7 x 1.3 |
| study | `make study` (`ditsize study specs/iref100n.toml --sizing build/iref100n/sizing.toml`) | spec (its `[study]` bias units), sizing, tables | docs/tc-study.md: the factors of Iref(T), freeze experiments, the model's bowl against ngspice's, and a search over the spec's choices (36 candidates with the one bias unit that `[study]` now names, 108 with n7m and n7l added back), with fs kept out of the ranking and the choice (docs/attempts/tc_stretch.md says what that means for the chosen sizing); not run by CI |
| budget | `make budget` (`ditsize budget specs/iref100n.toml --sizing build/iref100n/sizing.toml --mc build/iref100n/mc300.txt --mc-tc build/iref100n/mctc60`) | sizing, tables (mismatch.csv), signoff's 300-sample Monte Carlo of the op bench and 60-sample Monte Carlo of the tc bench (seed 1) | docs/iref100n-mismatch.md: sigma(V_GS), sensitivity, contribution, share and area a device and source, for Iref and for the tilt of Iref(T), and the box TC's spread that the tilt gives; exit 1 unless each total is within 1.5x of its Monte Carlo and each budget's two largest sensitivities within 20 % of ngspice (ops, and temperature sweeps, with a 1 mV gate source) |
| example | `ditsize example` | nothing | the worked example of "Design and testing of a CMOS Self-Biased Current Source", section III-B; exit 1 unless its residuals hold (docs/example.md) |
| check-layout | `ditsize check-layout GDS...` | GDS alone | exit 1 naming an array without its closed guard ring or dummies (row-end dummies, all-dummy top and bottom rows, dummies above and below every gate of a live row); on the top cell, every array it places; `make BLOCK=delay_stage check-layout` holds delay_stage's and delay_bias's four matched arrays, not the compact inverter |
| rc-check | `make rc-check` | the top cell's GDS | `signoff extract` twice (C, then R/C), one op at tt, 27 °C on each; exit 1 unless Iref and Idd agree within 1 % (src/extraction.rs) |
| symbol | `ditsize symbol specs/iref100n.toml` (part of `make netlist`) | the LVS netlist's `.subckt iref100n` line | build/views/iref100n/iref100n.sym: the xschem symbol, pins VDD, VSS (inout) and IOUT (out) in the subcircuit's order, `type=subcircuit`; tests/symbol.rs places it in tests/cases/iref100n_tb.sch, netlists that with xschem in batch mode and holds ngspice's Iref within 0.5 % of signoff's op bench |
| characterise | `make characterise` (`ditsize characterise specs/iref100n.toml --netlist build/iref100n/characterise/iref100n_c.spice`) | the top cell's C extraction (`signoff extract`; `CHAR_NETLIST=` names another netlist, such as the schematic one) | build/views/iref100n/iref100n.va: Iref and Idd at tt as polynomials in T and VDD over the 11 temperatures of -40..85 °C and 5 supplies of 1.62..1.98 V (the lowest orders whose largest residual is within 2e-5), Iref times tanh(V(IOUT)/knee) and a small slope; build/iref100n/characterise/fit.md |
| model-check | `make model-check`, after `make signoff` | the model, the extracted netlist, build/signoff/iref100n/spec/values.csv | openvaf compiles the model; the same ngspice deck runs on model and netlist; exit 1 unless Iref and Idd are within 2 % at the box's corners and centre and Iref at V(IOUT) = 0.3 V, and the model's box TC and line sensitivity within 10 % of signoff's at tt |
| datasheet | `make datasheet` (KLayout's Python for the layout picture, then `ditsize datasheet specs/iref100n.toml`), after `make signoff` | build/signoff/iref100n/report.json, spec/values.csv and the benches' sweeps in the run's folders, build/gds/iref100n.gds, docs/iref100n-crossings.csv, signoff/pending | docs/iref100n-datasheet.md and docs/iref100n-datasheet/ (five SVG plots and layout.png); `make datasheet-check` regenerates them into build/iref100n/datasheet and holds them against the committed ones |
| psrr-noise | `make psrr-noise` | an op dump of the schematic (benches/opdump.sp), the extracted netlist, the run's values.csv | the hand estimates of PSRR and noise at 1 kHz (docs/iref100n-psrr-noise.md); exit 1 unless each is within 2x of the run's psrr_1k and noise_1k at tt |
| crossings | `make crossings` (benches/crossings.sh), not run by CI | the extracted top cell | the op and line benches at the crossings of process, temperature and supply: docs/iref100n-crossings.csv |
| capacitance tables | `make tables` (tables/cap_run.sh, one ngspice run a flavour and corner, then `ditsize cap-tables`) | the unit list, tables/cap.sh, the kit's models | build/tables/cap.csv: C_gg and the drain's capacitance of every drawn unit at 0..1.8 V, -40, 27 and 85 °C |
| delay stage | `make BLOCK=delay_stage` (`ditsize solve specs/delay_stage.toml`, flow/passes.sh, `ditsize netlist`, `ditsize tile`, `ditsize assemble`) | spec (its `[delay]` and `[fixed]`), tables, capacitance table | build/delay_stage/sizing.toml (N and the load for the spec's aim at tt, 27 °C, re-fitted on the extracted wiring and the running line's delay), the sizing report with the passes (docs/delay_stage-sizing.md), build/views/delay_stage/delay_stage.spice (delay_bias and delay_stage), the two top cells build/gds/delay_stage.gds and delay_bias.gds with their arrays and LEF (the inverter and load drawn compact, src/layout/compact.rs) |
| passes | flow/passes.sh BLOCK SPEC 6 (part of `make BLOCK=delay_stage`) | the solver's sizing, the unit GDS | each pass in build/delay_stage/passes/K: netlist, tile, assemble, `signoff extract` of delay_stage, `signoff sim` of benches/delay.sp (the running line) at tt, 27 °C on the extracted cells, then `ditsize resize specs/delay_stage.toml --sizing S --extracted E --sim F --out NEXT --report R`, which reads the wiring of OUT, IN, sn and sp (src/delay/wiring.rs), scales the model by the bench's delay over the model's and draws, of the loads within 1 % of the aim, the one the model spreads least over the corners; stops when the running line lies within 1 % of the aim, exit 1 after six passes |
| delay-predict | `make BLOCK=delay_stage delay-predict`, after `signoff run signoff/delay_stage.toml` | sizing, tables, the run's extracted stage and its delay bench at every corner and temperature (build/signoff/delay_stage/spec/delay) | exit 1 unless the model's delay, with the extracted wiring, lies within 15 % of the running line's at tt, 27 °C, and VBN, VBP and the inverter's trip point within 50 mV of one ngspice op; every point printed (src/delay/check.rs) |
| ring | `make BLOCK=delay_stage ring` (`RING_CORNERS=tt,ss,ff,sf,fs` for every corner), not run by CI | the extracted cells | benches/ring.sp and benches/delay.sp through `signoff sim`; exit 1 unless the ring's frequency is within 10 % of 1/(10 tpd) at tt, 27 °C (`ditsize ring-check`, src/delay/ring.rs; docs/delay_stage-ring.md) |

`make views` copies build/views/iref100n/ into the committed views/iref100n/;
signoff's `[[rebuilt]]` holds the two equal, so a change of spec or code
without regenerated views fails.

## A block from a new spec

Every cell, file and deck takes its name from the spec's `name`: the top
cell NAME, its arrays NAME_pmir, NAME_start, NAME_ptat and NAME_sc, the unit
structures NAME_unit_UNIT, build/NAME/ and build/views/NAME/. A copy of
specs/iref100n.toml with another name and current is a new block. The
150 nA case tests/cases/iref150n.toml (`name = "iref150n"`,
`iref_na = 150.0`) is built so:

    make BLOCK=iref150n SPEC=tests/cases/iref150n.toml all check-layout

A spec kept in specs/ needs only `make BLOCK=NAME`. Adding it there
changes the tables' unit list (tables/units.sh reads every spec), so the
tables are rerun once.

On the tables of iref100n's units, iref150n is drawn with MN7 as 3 strings
of 8 units of n7 and the triode unit nr 8.565 um long, and its centring op
reads 150.05 nA at tt, 27 °C (`cargo test --release --test flow --
--show-output` runs the same stages in a folder of its own and prints
them). These figures are not signed off, because signoff/ holds the limits
of the 100 nA block only.

A spec the block cannot meet is refused at its key, and nothing is written:

- `vdd_v` above 1.8 V, the most V_GS and V_DS that the kit's device limits
  allow the 1.8 V devices ($PDK_ROOT/sky130A/libs.tech/openlane/cvc/models).
- `ptat_ratio` of 1 or less, which gives no PTAT voltage.
- `iref_na` outside what the loop reaches at tt with the spec's units:
  `ditsize solve` names the range, over the triode unit's lengths from the
  kit's longest (20 um) down to the shortest at which a drawing of MN7 still
  levels Iref, and the [fixed] rows and the unit width that move it.

## Views

views/iref100n/ holds what a designer takes: the LVS netlist, the LEF of
the top cell and its arrays, the xschem symbol (iref100n.sym, whose
instances netlist to `x1 VDD VSS IOUT iref100n`, with the subcircuit from
iref100n.spice) and the Verilog-A model (iref100n.va; `openvaf iref100n.va`
gives the .osdi that ngspice loads with `pre_osdi`, and the instance is
`N1 VDD VSS IOUT iref100n_model` with `.model iref100n_model iref100n`).
The model holds Iref and Idd at tt only, over -40..85 °C and 1.62..1.98 V
and held at the box's edge outside it, and switches off below a supply of
about 1.2 V without modelling the start-up.

## Not met yet

signoff/pending lists every row of the specification not yet met: the
delay stage's skew and its mismatch stretch row, and the ring bench's
settling guard, which the ring misses at N = 16 (docs/delay_stage.md).

## Files

    specs/iref100n.toml        the spec file: units, [fixed] devices, [solver] and [study] choices
    specs/delay_stage.toml     the delay stage's spec: units, [fixed] devices, the [delay] target and choices
    src/delay/                 the delay stage: topology (with its arrays and top cells), netlist, capacitance (the capacitance table), model, solve, wiring and resize (the second pass), check (the model against the bench), ring (the ring against the bench)
    flow/passes.sh             the delay stage's sizing passes on the extracted wiring
    src/                       the tool: spec, circuit (topology), netlist, tables, mismatch (the mismatch tables), uicm (F(i), self-cascode), model (the tables read through the UICM), solver, regions (V_DSsat, margins, eq. (13)), predict, budget (the mismatch and TC budgets), study (the TC study), extraction (the R/C against the C extraction), datasheet, page and plots (the datasheet), example, layout/{units,placement,route,ring,tiler,compact,assembly,gds,lef,check,geom}
    tables/                    the table sweeps: deck.sh (the ngspice deck), run.sh (one run), units.sh, handcheck.sh; mismatch.sh and mismatch_run.sh (the mismatch runs); cap.sh and cap_run.sh (the capacitance runs)
    magic/units.tcl            draws the unit transistors
    klayout/layout_png.py      draws the top cell's picture for the datasheet
    benches/                   ngspice decks for sign-off
    signoff/                   iref100n.toml, delay_stage.toml, the copied limits, pending
    views/iref100n/, views/delay_stage/  committed views (generated; first line says by what)
    docs/                      first sizing, start-up, tables, worked example, solver, sizing report (generated), block status (the review table is doc/design_review.rst)
    tests/                     tests (tests/flow.rs runs tests/cases/iref150n.toml through the flow); tests/cases/ inputs written here; tests/faults/ deliberate test bugs
    .ci/run                    CI
