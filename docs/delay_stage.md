# delay_stage — status

Current-starved delay stage of a DLL delay line on sky130 at 1.8 V, with
its bias cell delay_bias, fed 100 nA by iref100n (architecture section 9).
Both cells are sized by `ditsize solve specs/delay_stage.toml` from the same
tables as iref100n and written by the same netlister. Neither cell is laid
out yet, so every row of signoff/delay_stage.limits.toml is held on the
schematic only.

| view | state | run that shows it |
|---|---|---|
| spec | specs/delay_stage.toml: units, the bias cell, the inverter, the bias decoupling, the target and the choices in `[delay]` | `ditsize solve` refuses a spec that breaks the topology (tests/delay.rs) |
| sizing | N = 9, load 13 × dnc and 7 × dpc (build/delay_stage/sizing.toml) | `make BLOCK=delay_stage` (ditsize solve, ditsize centre); docs/delay_stage-sizing.md |
| schematic | views/delay_stage/delay_stage.spice, both cells | `ditsize netlist` |
| layout, DRC, LVS, extraction | not built | |
| corners | delay and joined benches on the schematic | `signoff run signoff/delay_stage.toml` |

## Cells

delay_bias draws the bias current out of IBIAS. IBIAS is the gate and
drain of a PMOS diode, because iref100n's IOUT sinks its current (design
review D1). The current is mirrored into the NMOS diode on VBN and back into
the PMOS diode on VBP.

| cell | port | function |
|---|---|---|
| delay_bias | IBIAS | PMOS diode from VDD; 100 nA is drawn out of it |
| delay_bias | VBN, VBP | gate voltages of the starving devices |
| delay_stage | IN, OUT | stage input and output |
| delay_stage | VBN, VBP | from delay_bias |
| both | VDD, VSS | 1.8 V supply |

| device | cell | drawing | function |
|---|---|---|---|
| MB1 | delay_bias | 1 × dp (4/2 µm) | IBIAS diode |
| MB2, MB3 | delay_bias | 1 × dp, 1 × dn (1/2 µm) | mirror into the VBN diode |
| MB4, MB5 | delay_bias | 1 × dn, 1 × dp | mirror into the VBP diode |
| MDN, MDP | delay_bias | 80 × dn to VSS, 20 × dp to VDD | VBN and VBP decoupling |
| MSN, MSP | delay_stage | 9 × dn, 9 × dp | starving devices, N = 9 times the diodes |
| MIN, MIP | delay_stage | 8/0.15 µm, 1.68/0.15 µm | inverter |
| MCN | delay_stage | 13 × dnc (0.5/0.5 µm) | load, gate on OUT, the rest on VSS |
| MCP | delay_stage | 7 × dpc (0.5/0.5 µm) | load, gate on OUT, the rest on VDD |

The starving devices mirror the 100 nA diodes N:1 upward, so a stage
switches about 0.95 µA and its node carries about 56 fF. At 1:1 the same
delay would need about 5 fF, and each femtofarad of wiring would add about
11 ns (design review R11). At N = 9 the model moves the delay by 4.6 % for
2 fF more on every node, against 5.3 % at N = 8. The spec allows 5 %
(`wire_ff`, `wire_share`), so the solver stops at N = 9.

MDN and MDP were added after the first model and the bench disagreed by
35 % at tt, 27 °C (37.57 ns simulated at the first sizing). A scratch
ngspice run of the bench circuit, on the netlist without them,
showed VBP falling from 0.828 to 0.812 V and VBN rising from 0.560 to
0.576 V while the chain switched, since every starving device couples its
drain's swing into its gate line. MSP then carried 1.07 to 1.20 µA against
0.95 µA at rest, and the delay depended on how many stages were switching.
The decoupling (about 160 µm² of gate on each line) holds both lines.

## Sizing and model

`ditsize solve` (src/delay/solve.rs) starts at the spec's least N (8). For
every count of PMOS load units it finds the count of NMOS load units whose
delay at tt, 27 °C lies nearest 50 ns, keeps the pairs within 2 %, and
draws the one with the least predicted worst skew over the five corners at
−40, 27 and 85 °C. N then rises until the wiring allowance holds.

The model (src/delay/model.rs) integrates the five-stage chain of the bench
in time. At each corner and temperature it solves the bias cell from the
tables' units for VBN and VBP. It then tabulates each stage's pull-down and
pull-up as the current of the starving and the inverter device in series
against the stage's input and output on a 20 mV grid, together with the
voltage of the node between them. A node's capacitance is the load's, the
next inverter's C_gg and the own inverter's drains, from the capacitance
table. The charge that the two inner nodes take as they follow input and
output is drawn from the output. With that charge but without MDN and MDP
the model read 12 % above the bench at tt, 27 °C (44.90 ns simulated), and
with both 3.8 %.

The capacitance table (build/tables/cap.csv) is measured by ngspice like
the rest of the tables (tables/cap.sh, ten runs): C_gg with drain, source
and bulk together, and the drain's capacitance with the other terminals
together, for every drawn unit at 0..1.8 V, every corner and −40, 27 and
85 °C. The hand figure at one point is C_ox·W·L of the load unit dnc, with
C_ox from the kit's oxide thickness of the 1.8 V devices (4.148 nm):
2.081 fF, against 2.123 fF in the table at V_GS = 1.8 V, tt, 27 °C (test
`c_gg_of_the_load_unit_meets_the_hand_figure`, limit 20 %).

### Model against the bench

`make BLOCK=delay_stage delay-predict` runs benches/delay.sp through
`signoff sim` on the committed schematic and holds the delay at tt, 27 °C
within 15 % of the model's. The other points are printed.

| corner | temp (°C) | tpd model (ns) | tpd bench (ns) | error | skew model (%) | skew bench (%) |
|---|---|---|---|---|---|---|
| tt | 27 | 50.31 | 48.45 | +3.8 % | 1.5 | 6.1 |
| ss | 27 | 46.71 | 45.42 | +2.8 % | 5.7 | 3.7 |
| ff | 27 | 54.36 | 51.62 | +5.3 % | 11.5 | 7.7 |
| sf | 27 | 47.60 | 47.34 | +0.6 % | 15.6 | 8.3 |
| fs | 27 | 53.18 | 49.72 | +7.0 % | 18.9 | 20.3 |
| tt | −40 | 43.24 | 42.36 | +2.1 % | 16.7 | 3.7 |
| tt | 85 | 57.79 | 54.09 | +6.8 % | 20.9 | 13.9 |

The same command holds the model's bias lines and the inverter's trip
point (one stage with OUT on IN) against one ngspice op of the netlist at
tt, 27 °C, within 50 mV: VBN 0.5597 V against 0.5598 V, VBP 0.8273 V
against 0.8273 V, trip point 1.0449 V against 1.0224 V.

The delay holds within 7 % everywhere. The skew does not. The model puts
the same signs on the corners, but up to 13 points too far apart, so the
load split it chooses against skew is only roughly balanced.

## Second sizing pass

Once the stage is laid out, `ditsize resize` fits the load again to the
wiring that `signoff extract signoff/delay_stage.toml delay_stage` finds.
N stays as drawn.

    ditsize resize specs/delay_stage.toml --sizing CURRENT \
        --extracted build/extracted/delay_stage.spice --out NEXT [--report FILE]

It reads the stage's wiring from the extracted netlist (src/delay/wiring.rs),
adds it to the model of every stage and draws the load by the solver's rule
at tt, 27 °C (`fit_load` in src/delay/solve.rs, shared with `ditsize solve`).
NEXT has the form of solve.toml, with MSN and MSP copied from CURRENT. Its
device lines equal CURRENT's when the load holds. One line is printed, and
with `--report` the same figures are added as a row of a markdown table:

    resize: OUT 22.44 fF + IN 6.87 fF + 3 x 0.37 fF OUT-IN = 30.43 fF of wiring a node, sn 20.27 fF, sp 24.54 fF; load 13 x dnc + 7 x dpc -> 5 x dnc + 1 x dpc; tpd 74.57 -> 49.03 ns predicted at tt, 27 C

`ditsize delay-predict --extracted NETLIST` puts the same wiring into the
model before it is compared with the bench.

### The wiring of a stage

In the chain, a stage's OUT and the next stage's IN are one node. That node
carries OUT's capacitance from its driver's extraction and IN's from its
load's, and it couples to both neighbours through their IN-OUT capacitance.
The predecessor swings the other way during the node's first half swing,
while the successor waits until the node passes its trip point. One
coupling therefore counts twice and the other once. We measured the weight
with docs/delay_stage-coupling.sp, run from the root with
`ngspice -b docs/delay_stage-coupling.sp` on the netlist of N = 9,
13 × dnc and 7 × dpc. The delay was 47.69 ns bare, 49.78 ns with 2 fF from
every node to ground, and 50.99 ns with 1 fF between every stage's IN and
OUT. 1 fF of coupling thus acts as 3.15 fF to ground, and the model takes 3.

The inner nodes sn and sp carry wiring too, and it matters. At each edge
they take charge from OUT, so their wiring speeds the stage up. Their
capacitance to every other net is added to the model's inner-node
capacitance.

The extraction is read strictly. The run fails if the cell, its `.ends` or
one of OUT, IN, sn and sp is missing, if one of these nets has no
capacitor, if a capacitor line cannot be read, or if a resistor lies on
one of them. The last case would be an R/C extraction, which spreads a
net over nodes of other names.

### Checks

- Hand figure. Wiring ΔC on every node delays each edge by
  ΔC·(VDD/2)/I, with I = N × 100 nA. At N = 8 (tests/cases/delay_sizing.toml)
  the model gives 1.316 ns/fF against 1.125 ns/fF by hand (test
  `the_delay_moves_with_the_wiring_as_the_starved_current_charges_it`,
  limit 20 %). At N = 9 the coupling run above gives 1.048 ns/fF in
  ngspice against 1.000 ns/fF by hand. The model's slope there is
  1.163 ns/fF, which is 11 % steep.
- First layout. The first pass of flow/passes.sh (13 × dnc, 7 × dpc)
  extracts to the wiring in the line above, about 15 times the spec's
  `wire_ff` on each node. Scratch ngspice runs of the bench's chain on that
  netlist, with delay_bias from the schematic, were not kept. The chain
  gave 47.68 ns with the extracted capacitors removed (47.69 ns on the
  schematic) and 68.96 ns with them, against 74.57 ns from the model
  (+8.1 %). Without the inner nodes' wiring the model read 85.67 ns
  (+24 %), and no load of at least one unit of each flavour came within
  2 % of 50 ns. The same netlist with its load cut to 5 × dnc and
  1 × dpc gave 46.01 ns, against 49.03 ns predicted. That netlist keeps
  the wiring of the larger load, so the second layout will differ.

## Sign-off on the schematic

From `signoff run signoff/delay_stage.toml` on c93125c (about 1.5 min on three
cores). Every row fails as a row, since there is no layout, and its
schematic item reads:

| row | limit | schematic | status |
|---|---|---|---|
| tpd_target | 45..55 ns at tt, 27 °C | 48.45 ns | met |
| tpd_corners | 35..65 ns, five corners, −40..85 °C | 39.88 (ss, −40 °C) .. 57.42 (ff, 85 °C) | met |
| skew | ≤ 20 % | 25.10 % (fs, 85 °C), 20.32 % (fs, 27 °C), 20.03 % (sf, −40 °C) | missed |
| tpd_joined (project row) | 45..55 ns at tt, 27 °C | 48.44 ns | met |
| tpd_mismatch (stretch) | σ/μ ≤ 3 % of 30 samples | 11.8 % | missed |

| corner | tpd at −40 / 27 / 85 °C (ns) | skew at −40 / 27 / 85 °C (%) |
|---|---|---|
| tt | 42.36 / 48.45 / 54.09 | 3.7 / 6.1 / 13.9 |
| ss | 39.88 / 45.42 / 50.97 | 5.2 / 3.7 / 13.0 |
| ff | 45.03 / 51.62 / 57.42 | 3.2 / 7.7 / 13.7 |
| sf | 41.90 / 47.34 / 52.73 | 20.0 / 8.3 / 2.1 |
| fs | 42.99 / 49.72 / 55.45 | 11.2 / 20.3 / 25.1 |

The joined bench (benches/joined.sp) puts iref100n's schematic and
delay_bias in one deck with IOUT on IBIAS and nothing between them. IBIAS
rests at 0.735 V, and the stage delay matches the one with an ideal 100 nA
sink within 0.02 ns (48.44 against 48.45 ns). signoff/delay_stage.toml lists iref100n by its
schematic alone, and its layout signs off in signoff/iref100n.toml.

## Open items

- Skew. A stage's falling output waits for the input to turn MIP off and
  its rising output for MIN to turn off, so the two delays follow the PMOS
  and the NMOS threshold apart. The signed skew (tphl − tplh)/tpd spans
  −20.0 % (sf, −40 °C) to +25.1 % (fs, 85 °C), 45 points, where the
  limit allows 40. `signoff sim` of the bench on hand-edited copies of the
  netlist (not kept) moved the load split from 19/1 to 2/18 units and the
  inverter's widths by 2× either way. The spread stayed between 40 and 60
  points, and the split only shifted it. Before the bias decoupling it was
  about 35 points, because the coupling into VBN and VBP during each edge
  partly made up for it.
- Mismatch. σ/μ is 11.8 %, mostly from the bias chain's five 1 × 2 µm and
  4 × 2 µm devices at 100 nA. A scratch run with 2 × 8 and 4 × 8 µm units
  gave 5.2 %, but their larger V_DSsat left the starving devices short of
  headroom at −40 °C (the skew reached 63 % at sf in a direct ngspice
  sweep), so the short units stayed.
- Layout. The stage and its bias cell are not drawn yet. Once they are, the
  load is to be sized a second time with the node capacitance from `signoff extract` (R11).
