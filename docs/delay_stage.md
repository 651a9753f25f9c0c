# delay_stage

Current-starved delay stage of a DLL delay line on sky130 at 1.8 V, with
its bias cell delay_bias, fed 100 nA by iref100n (architecture section 9).
Both cells are sized by `ditsize solve specs/delay_stage.toml` from the same
tables as iref100n, written by the same netlister, tiled by the same tiler
and assembled by the same assembly. The load is sized a second time on the
extracted wiring and on the delay of a running line. The datasheet is
docs/delay_stage-datasheet.md.

| view | state | run that shows it |
|---|---|---|
| spec | specs/delay_stage.toml: units, the bias cell, the inverter, the bias decoupling, the target and the choices in `[delay]` | `ditsize solve` refuses a spec that breaks the topology (tests/delay.rs) |
| sizing | N = 16, load 32 × dnc and 1 × dpc after five passes on the extracted wiring and the running line (build/delay_stage/sizing.toml) | `make BLOCK=delay_stage` (flow/passes.sh); docs/delay_stage-sizing.md |
| schematic | views/delay_stage/delay_stage.spice, both cells | `ditsize netlist` |
| layout | delay_stage 78.32 × 73.75 µm, delay_bias 63.53 × 94.70 µm; DRC, LVS, extraction and LEF pass | `signoff run signoff/delay_stage.toml` |
| corners | delay (running line), burst and joined benches on the extracted cells | the same run |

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
| MSN, MSP | delay_stage | 16 × dn, 16 × dp | starving devices, N = 16 times the diodes |
| MIN, MIP | delay_stage | 8/0.15 µm, 1.68/0.15 µm | inverter |
| MCN | delay_stage | 32 × dnc (0.5/0.5 µm) | load, gate on OUT, the rest on VSS |
| MCP | delay_stage | 1 × dpc (0.5/0.5 µm) | load, gate on OUT, the rest on VDD |

The starving devices mirror the 100 nA diodes N:1 upward, so a stage
switches about 1.7 µA and its node carries about 95 fF. At 1:1 the same
delay would need about 5 fF, and each femtofarad of wiring would add about
11 ns (design review R11). The spec's least N is 16, where 2 fF more on
every node moves the model's delay by 2.8 % (the spec allows 5 %,
`wire_ff` and `wire_share`). A smaller N would pass that rule, but the
running line then spreads too far over the corners to fit tpd_corners.
The wiring of the inner nodes sn and sp is fixed by the floorplan, and it
weighs less against a larger starved current and load: the span from
ss, −40 °C to ff, 85 °C was 1.896 at N = 9, 1.862 at N = 10 and 1.827 at
N = 12, each with its own passes' load near 47 ns, against the 1.857 that
35..65 ns allows (docs/attempts/delay_stage-tpd_corners.md).

MDN and MDP were added after the first model and the bench disagreed by
35 % at tt, 27 °C. Without them VBP fell from 0.828 to 0.812 V and VBN
rose from 0.560 to 0.576 V while the chain switched, since every starving
device couples its drain's swing into its gate line. The decoupling (about
160 µm² of gate on each line) holds both lines at rest, but not during a
burst of edges after a rest, which the burst bench reads.

## Layout

Each cell is a column of arrays, assembled as iref100n's top cell is: the
arrays stand in one column, every port leaves its array on met2 to a met3
trunk in the channel on the right, and the pins are the trunks' ends on
met3 at the bottom edge. The delay cells are aligned on their right edges,
so a narrow array sits beside the channel.

| cell | arrays, from the top | drawn by |
|---|---|---|
| delay_stage | delay_stage_sp (MSP), delay_stage_sn (MSN), delay_stage_inv (MIP, MCP, MIN, MCN) | tiler, tiler, layout::compact |
| delay_bias | delay_bias_p (MB1, MB2, MB5, MDP), delay_bias_n (MB3, MB4, MDN) | tiler |

The matched devices (the bias mirrors and the starving devices) are tiled
with dummies and a guard ring, and `make BLOCK=delay_stage check-layout`
holds those four arrays. The inverter and its load match nothing and are
drawn compact (src/layout/compact.rs). Each flavour has one ring with one
row: the load units, then the switch. A met1 bar joins the loads' gate
strips and runs onto the switch's output strip, so OUT stays on li1 and
met1 within each ring. OUT and IN cross between the two rings on one met2
column each and leave the cell once, from the NMOS ring. The inverter cell
sits at the bottom of the column, next to the pins. The trunks run IN,
VSS, OUT, VDD, VBN, VBP, so OUT lies between the rails and away from IN.

The first tiled version of the inverter (its own array with the channel
router) gave about 30 fF of wiring a node, and the compact cell about
17 fF at N = 9. Much of what remains belongs to the load units
themselves, whose poly heads, gate contacts and strips are wiring to the
extraction: OUT gains about 0.4 fF a load unit.

## Sizing passes

The load is sized on the schematic first and then on the extracted cells.
flow/passes.sh lays out each sizing, extracts delay_stage (`signoff
extract`, into the pass's own folder), runs the delay bench at tt, 27 °C on
the extracted cells (`signoff sim`) and runs `ditsize resize`. That command
reads OUT's, IN's, sn's and sp's wiring (src/delay/wiring.rs), scales the
model by the bench's delay over the model's at the drawn load, and draws,
of the loads whose scaled delay lies within 1 % of the aim, the one whose
delay the model spreads least over the corners and temperatures. N is
kept. The load holds once the bench lies within 1 % of the aim, and the
passes fail after six. In the chain, a stage's OUT and the next stage's
IN are one node, which couples to both neighbours, so the IN-OUT
capacitance counts three times (docs/delay_stage-coupling.sp: 1 fF of
coupling acts like 3.15 fF to ground).

The aim, 46.2 ns, is not the 50 ns of tpd_target. The running line spans
about 0.79 to 1.38 times its tt, 27 °C delay over the corners, so
tpd_corners leaves only about 44.3..47.2 ns at tt, 27 °C. The least
spread decides the load split because a PMOS-heavy load spreads the
delay most: its capacitance on the falling edge follows |V_TP|. The skew
does not decide it, as no split meets that row.

| pass | wiring a node (fF) | load before | running line (ns) | model (ns) | load after | expected (ns) |
|---|---|---|---|---|---|---|
| 1 | 27.84 | 26 dnc + 16 dpc | 56.41 | 54.64 | 29 dnc + 1 dpc | 46.51 |
| 2 | 22.93 | 29 dnc + 1 dpc | 42.25 | 42.02 | 33 dnc + 1 dpc | 46.58 |
| 3 | 24.49 | 33 dnc + 1 dpc | 48.05 | 47.28 | 31 dnc + 1 dpc | 45.86 |
| 4 | 23.71 | 31 dnc + 1 dpc | 45.13 | 44.65 | 32 dnc + 1 dpc | 46.22 |
| 5 | 24.10 | 32 dnc + 1 dpc | 46.58 | 45.96 | 32 dnc + 1 dpc | 46.58 |

From `make BLOCK=delay_stage` (docs/delay_stage-sizing.md). The final
extraction has 18.57 fF on OUT, 3.53 fF on IN and 0.67 fF between them,
27.25 fF on sn and 35.95 fF on sp. A load unit changes OUT's wiring by
about 0.4 fF and the bench over the model by up to 2 %, which is why
passes 2 to 4 step around the aim before one lands within 1 %. At N = 14 the
passes stepped between 25 and 26 dnc units and failed after six, so the
pass rule does not always converge (a scratch run, not kept).

The wiring is about a quarter of the node. It is fixed by the layout and
sized out by the passes. What remains of design review R11's concern is
the spread of the wiring itself: if the metal capacitance moved by 15 %,
the 24 fF would move by about 3.6 fF, or about 3 % of the delay. The
sign-off corners run at the kit's typical metal
(res_typical__cap_typical).

## Model and bench

`make BLOCK=delay_stage delay-predict` runs after `signoff run
signoff/delay_stage.toml`. It puts the wiring of the run's extracted stage
into the model and holds the model's delay at tt, 27 °C within 15 % of the
running line's in the run. The other points are printed. From that command
on the run of ee336a3:

| corner | temp (°C) | tpd model (ns) | tpd running line (ns) | error | skew model (%) | skew bench (%) |
|---|---|---|---|---|---|---|
| tt | 27 | 45.96 | 46.58 | −1.3 % | 9.8 | 20.2 |
| tt | −40 | 40.49 | 39.57 | +2.3 % | 0.4 | 14.3 |
| tt | 85 | 54.13 | 56.28 | −3.8 % | 29.0 | 34.0 |
| ss | −40 | 38.74 | 36.82 | +5.2 % | 1.6 | 10.6 |
| ss | 27 | 42.62 | 42.60 | +0.0 % | 7.6 | 19.4 |
| ff | 27 | 50.86 | 51.94 | −2.1 % | 18.3 | 23.9 |
| ff | 85 | 60.59 | 64.14 | −5.5 % | 44.3 | 46.5 |
| sf | 27 | 45.06 | 45.71 | −1.4 % | 11.9 | 1.7 |
| fs | 27 | 47.90 | 48.34 | −0.9 % | 33.6 | 40.0 |
| fs | 85 | 57.11 | 60.19 | −5.1 % | 51.8 | 54.0 |

VBN, VBP and the trip point hold within 50 mV of one ngspice op at tt,
27 °C (0.5597 against 0.5598 V, 0.8273 against 0.8273 V, 1.0166 against
0.9965 V). The model holds VBN and VBP at rest, as a running line does. A
ring with both lines held by ideal buffers runs as fast as one left free
(54.70 against 54.90 ns on the N = 9 cells, finding V3 of the review of
the plan for the running line). The model reads the running line's spread
over the corners narrower than it is (1.56 against 1.74 from ss, −40 °C
to ff, 85 °C). At N = 10, where the wiring was a larger share of the node,
it read tt, 27 °C 7.4 % low. The passes therefore scale it by the bench
at tt, 27 °C rather than trust it. It places the skew poorly.

The model integrates the five-stage chain of the bench in time. At each
corner and temperature it solves the bias cell from the tables' units for
VBN and VBP and tabulates each stage's pull-down and pull-up against input
and output. A node's capacitance is the load's, the next inverter's C_gg,
the own inverter's drains and the extracted wiring. The charge that the
inner nodes sn and sp take as they follow input and output is drawn from
the output, and their extracted wiring is added to them. The capacitance
table (build/tables/cap.csv, tables/cap.sh) holds C_gg and the drain's
capacitance of every drawn unit. Its hand figure is C_ox·W·L of dnc,
2.081 fF against 2.123 fF in the table at V_GS = 1.8 V, tt, 27 °C (test
`c_gg_of_the_load_unit_meets_the_hand_figure`, limit 20 %). The wiring's
hand figure is ΔC·(VDD/2)/I: 1.125 ns/fF at N = 8 against the model's
1.316 ns/fF (test
`the_delay_moves_with_the_wiring_as_the_starved_current_charges_it`, limit
20 %).

## Sign-off

From `signoff run signoff/delay_stage.toml` on ee336a3: lock, rebuilt, LEF,
extraction, LVS and DRC pass on delay_stage, delay_bias and iref100n, and
every row runs on their C extraction. The delay and joined benches measure
a running line, as the specification defines delay.tpd_ns. The verdict is
OPEN on the skew row (signoff/pending).

| row | limit | extracted | status |
|---|---|---|---|
| tpd_target | 45..55 ns at tt, 27 °C | 46.58 ns | met |
| tpd_corners | 35..65 ns, five corners, −40..85 °C | 36.82 (ss, −40 °C) .. 64.14 (ff, 85 °C) | met |
| skew | ≤ 20 % | 53.96 % (fs, 85 °C), 46.47 % (ff, 85 °C), 39.97 % (fs, 27 °C), 8 of 15 points outside | missed |
| tpd_joined (project row) | 45..55 ns at tt, 27 °C | 46.57 ns | met |
| tpd_mismatch (stretch, burst bench) | σ/μ ≤ 3 % of 30 samples | 10.9 % | missed |

| corner | tpd at −40 / 27 / 85 °C (ns) | skew at −40 / 27 / 85 °C (%) |
|---|---|---|
| tt | 39.57 / 46.58 / 56.28 | 14.3 / 20.2 / 34.0 |
| ss | 36.82 / 42.61 / 49.94 | 10.6 / 19.4 / 26.4 |
| ff | 42.86 / 51.94 / 64.14 | 15.2 / 23.9 / 46.5 |
| sf | 39.97 / 45.71 / 53.08 | 11.3 / 1.7 / 13.4 |
| fs | 39.67 / 48.34 / 60.19 | 37.1 / 40.0 / 54.0 |

The margins of tpd_corners are 5.2 % at ss, −40 °C and 1.3 % at ff, 85 °C.
The bench's solver settings (reltol 1e-3, a 2 ns largest step) read the
running line 0.06 % low at tt, 27 °C and 0.40 % low at ff, 85 °C against
reltol 1e-4 and 0.5 ns. They were measured on earlier extracted cells of
the same stage (N = 10), 63.05 against 63.085 ns and 65.85 against
66.12 ns, by rerunning the sign-off run's decks with ngspice.

The joined bench (benches/joined.sp) puts iref100n's and delay_bias's
extracted netlists in one deck with IOUT on IBIAS and nothing between them,
and runs the same line. Its delay matches the one with an ideal 100 nA
sink within 0.02 ns (46.57 against 46.58 ns).

## Five-stage ring

Five stages in a ring oscillate with a period of ten stage delays
(docs/delay_stage-ring.md), and a ring is a running line, so its period
over ten should match the delay bench's tpd. `make BLOCK=delay_stage ring`
on the extracted cells of ee336a3 fails on the ring bench's own guard: the
period still moves from 474.75 to 478.32 ns (0.75 %, limit 0.5 %) between
the 12th and 20th rising edge of n1. One tenth of it, 47.5..47.8 ns, lies
within 3 % of the running line's 46.58 ns, against 10 % allowed
(`misses:delay_stage_ring` in signoff/pending). On the cells of cf594bd
(N = 10, 13 dnc + 1 dpc) the same command passed, with 2.0928 MHz against
1/(10 tpd) = 2.1294 MHz (−1.7 %). Before the benches read a running line,
the ring ran 13.3 % slower than the burst bench's tpd.

## Open items

- Skew. A stage's falling output waits for the input to turn MIP off and
  its rising output for MIN to turn off, so the two delays follow the PMOS
  and the NMOS threshold apart. On the extracted cells the signed skew
  spans 65 points, from −11.3 % (sf, −40 °C) to +54.0 % (fs, 85 °C). The
  wiring of sn and sp, which reach the inverter through the top cell's
  channel, adds to it, and the nearly all-NMOS load that the spread of the
  delay asks for slows the falling edge most at fs and ff, 85 °C.
  Drawing each starving device beside its switch would shorten sn and sp
  (docs/attempts/delay_stage-skew.md).
- Spread of the delay. tpd_corners holds with 1.3 % to spare at ff,
  85 °C. The same inner nodes set the spread, and at N below 16 the
  running line does not fit 35..65 ns at any delay
  (docs/attempts/delay_stage-tpd_corners.md). The passes' rule stepped
  around the aim without converging at N = 14.
- Bias under activity. The burst bench, which the mismatch row reads, runs
  its middle stage faster than a running line, because the edges ahead of
  it pull VBN and VBP. More decoupling, or a buffered bias, would bring the
  two together.
- Mismatch. σ/μ of the burst delay is 10.9 %, mostly from the bias
  chain's five 1 × 2 µm and 4 × 2 µm devices at 100 nA. A scratch run with
  2 × 8 and 4 × 8 µm units gave 5.2 % on the schematic at N = 9, but their
  larger V_DSsat left the starving devices short of headroom at −40 °C, so
  the short units stayed.
