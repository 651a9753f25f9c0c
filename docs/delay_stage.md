# delay_stage

Current-starved delay stage of a DLL delay line on sky130 at 1.8 V, with
its bias cell delay_bias, fed 100 nA by iref100n (architecture section 9).
Both cells are sized by `ditsize solve specs/delay_stage.toml` from the same
tables as iref100n, written by the same netlister, tiled by the same tiler
and assembled by the same assembly. The load is sized a second time on the
extracted wiring. The datasheet is docs/delay_stage-datasheet.md.

| view | state | run that shows it |
|---|---|---|
| spec | specs/delay_stage.toml: units, the bias cell, the inverter, the bias decoupling, the target and the choices in `[delay]` | `ditsize solve` refuses a spec that breaks the topology (tests/delay.rs) |
| sizing | N = 9, load 12 × dnc and 2 × dpc after four passes on the extracted wiring (build/delay_stage/sizing.toml) | `make BLOCK=delay_stage` (flow/passes.sh); docs/delay_stage-sizing.md |
| schematic | views/delay_stage/delay_stage.spice, both cells | `ditsize netlist` |
| layout | delay_stage 58.81 × 60.47 µm, delay_bias 63.54 × 94.71 µm; DRC, LVS, extraction and LEF pass | `signoff run signoff/delay_stage.toml` |
| corners | delay and joined benches on the extracted cells | the same run |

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
| MCN | delay_stage | 12 × dnc (0.5/0.5 µm) | load, gate on OUT, the rest on VSS |
| MCP | delay_stage | 2 × dpc (0.5/0.5 µm) | load, gate on OUT, the rest on VDD |

The starving devices mirror the 100 nA diodes N:1 upward, so a stage
switches about 0.95 µA and its node carries about 56 fF. At 1:1 the same
delay would need about 5 fF, and each femtofarad of wiring would add about
11 ns (design review R11). At N = 9 the model moves the delay by 4.6 % for
2 fF more on every node, against 5.3 % at N = 8. The spec allows 5 %
(`wire_ff`, `wire_share`), so the solver stops at N = 9.

MDN and MDP were added after the first model and the bench disagreed by
35 % at tt, 27 °C. Without them VBP fell from 0.828 to 0.812 V and VBN
rose from 0.560 to 0.576 V while the chain switched, since every starving
device couples its drain's swing into its gate line. The decoupling (about
160 µm² of gate on each line) holds both lines at rest, but not during a
burst of edges (see the ring below).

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
17 fF. Much of what remains belongs to the load units themselves, whose
poly heads, gate contacts and strips are wiring to the extraction: between
passes 1 and 3 below, OUT gains about 0.4 fF a load unit.

## Sizing passes

The load is sized on the schematic first and then on the extracted wiring.
flow/passes.sh lays out each sizing, extracts delay_stage
(`signoff extract`, into the pass's own folder) and runs `ditsize resize`.
That command reads OUT's, IN's, sn's and sp's wiring (src/delay/wiring.rs)
and fits the load again by the solver's rule at tt, 27 °C, with N kept. The
passes stop when the load holds, and fail after six. In the chain, a
stage's OUT and the next stage's IN are one node, which couples to both
neighbours, so the IN-OUT capacitance counts three times
(docs/delay_stage-coupling.sp: 1 fF of coupling acts like 3.15 fF to
ground).

| pass | wiring a node (fF) | load before | load after | tpd after, model (ns) |
|---|---|---|---|---|
| 1 | 19.15 | 13 dnc + 7 dpc | 11 dnc + 2 dpc | 50.53 |
| 2 | 16.35 | 11 dnc + 2 dpc | 12 dnc + 3 dpc | 50.89 |
| 3 | 17.14 | 12 dnc + 3 dpc | 12 dnc + 2 dpc | 50.21 |
| 4 | 16.74 | 12 dnc + 2 dpc | 12 dnc + 2 dpc | 49.75 |

From `make BLOCK=delay_stage` on 564195c (docs/delay_stage-sizing.md). The
final extraction has 11.21 fF on OUT, 3.53 fF on IN and 0.67 fF between
them, 18.82 fF on sn and 22.06 fF on sp.

The wiring is now about 30 % of the node, against the 2 fF that the spec's
`wire_ff` allows for. It is fixed by the layout and sized out by the
passes. What remains of design review R11's concern is the spread of the
wiring itself: if the metal capacitance moved by 15 %, the 17 fF would
move by about 2.5 fF, or about 5 % of the delay at 1 ns/fF. The sign-off
corners run at the kit's typical metal (res_typical__cap_typical).

## Model and bench

`make BLOCK=delay_stage delay-predict` extracts delay_stage, runs
benches/delay.sp through `signoff sim` on the extracted cells, puts the
extracted wiring into the model and holds the delay at tt, 27 °C within
15 % of the bench's. The other points are printed. From that command on
564195c:

| corner | temp (°C) | tpd model (ns) | tpd bench (ns) | error | skew model (%) | skew bench (%) |
|---|---|---|---|---|---|---|
| tt | 27 | 49.75 | 47.39 | +5.0 % | 3.7 | 0.3 |
| ss | 27 | 45.61 | 43.53 | +4.8 % | 8.3 | 2.3 |
| ff | 27 | 55.62 | 52.25 | +6.5 % | 8.3 | 9.4 |
| sf | 27 | 47.62 | 45.97 | +3.6 % | 26.0 | 18.1 |
| fs | 27 | 52.96 | 49.85 | +6.3 % | 21.0 | 20.2 |
| tt | −40 | 42.21 | 39.69 | +6.4 % | 17.7 | 6.9 |
| tt | 85 | 60.05 | 56.71 | +5.9 % | 21.4 | 24.8 |

VBN, VBP and the trip point hold within 50 mV of one ngspice op at tt,
27 °C (0.5597 against 0.5598 V, 0.8273 against 0.8273 V, 1.0449 against
1.0224 V). The model reads the delay 4 to 7 % high, so the passes' load
lands below 50 ns on the bench. It places the skew poorly, which is why the
load split that the passes choose against skew is only roughly balanced.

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

From `signoff run signoff/delay_stage.toml` on 564195c: lock, rebuilt, LEF,
extraction, LVS and DRC pass on delay_stage, delay_bias and iref100n, and
every row runs on their C extraction. The verdict is OPEN on the skew row
(signoff/pending).

| row | limit | extracted | status |
|---|---|---|---|
| tpd_target | 45..55 ns at tt, 27 °C | 47.39 ns | met |
| tpd_corners | 35..65 ns, five corners, −40..85 °C | 36.93 (ss, −40 °C) .. 62.46 (ff, 85 °C) | met |
| skew | ≤ 20 % | 44.73 % (fs, 85 °C), 39.68 % (ff, 85 °C), 30.24 % (sf, −40 °C), 24.83 % (tt, 85 °C) | missed |
| tpd_joined (project row) | 45..55 ns at tt, 27 °C | 47.38 ns | met |
| tpd_mismatch (stretch) | σ/μ ≤ 3 % of 30 samples | 11.3 % | missed |

| corner | tpd at −40 / 27 / 85 °C (ns) | skew at −40 / 27 / 85 °C (%) |
|---|---|---|
| tt | 39.69 / 47.39 / 56.71 | 6.9 / 0.3 / 24.8 |
| ss | 36.93 / 43.53 / 51.47 | 8.9 / 2.3 / 9.7 |
| ff | 42.83 / 52.25 / 62.46 | 6.5 / 9.4 / 39.7 |
| sf | 39.69 / 45.97 / 53.37 | 30.2 / 18.1 / 2.1 |
| fs | 40.11 / 49.85 / 60.02 | 13.7 / 20.2 / 44.7 |

The joined bench (benches/joined.sp) puts iref100n's and delay_bias's
extracted netlists in one deck with IOUT on IBIAS and nothing between them.
Its delay matches the one with an ideal 100 nA sink within 0.02 ns (47.38
against 47.39 ns).

## Five-stage ring

Five stages in a ring oscillate with a period of ten stage delays
(docs/delay_stage-ring.md). `make BLOCK=delay_stage ring
RING_CORNERS=tt,ss,ff,sf,fs` on the extracted cells (564195c):

| corner | ring (MHz) | ring period / 10 (ns) | 1/(10 tpd) (MHz) | tpd, delay bench (ns) | ratio |
|---|---|---|---|---|---|
| tt | 1.8303 | 54.64 | 2.1101 | 47.39 | 0.867 |
| ss | 1.9831 | 50.43 | 2.2973 | 43.53 | 0.863 |
| ff | 1.6505 | 60.59 | 1.9138 | 52.25 | 0.862 |
| sf | 1.8787 | 53.23 | 2.1755 | 45.97 | 0.864 |
| fs | 1.7435 | 57.36 | 2.0062 | 49.85 | 0.869 |

The ring runs 13.3 % slow at tt, past the 10 % the check allows
(`misses:delay_stage_ring` in signoff/pending). The ring is not wrong.
With VBN and VBP held by ideal buffers, the ring and the bench's middle
stage agree within 0.03 % (benches/ring_quiet.sp, on the schematic). In
the delay bench the burst of edges pulls VBP down by 9 mV and VBN up by
6 mV just as the middle stage switches (a probe run on the schematic that
was not kept), which makes that stage faster. The rows are defined on that
bench, so they hold. A line that switches all the time, as a DLL's does, is
slower: 54.6 ns at tt, 27 °C, and 72.6 ns at ff, 85 °C and 69.5 ns at fs,
85 °C (`signoff sim signoff/delay_stage.toml ring --corner ff,fs --at
temp=85`), past the 65 ns of tpd_corners.

## Open items

- Skew. A stage's falling output waits for the input to turn MIP off and
  its rising output for MIN to turn off, so the two delays follow the PMOS
  and the NMOS threshold apart. On the extracted cells the signed skew
  spans 75 points (45 on the schematic). About 25 of them come from the
  wiring of sn and sp, which reach the inverter through the top cell's
  channel. The load split only shifts the spread. Drawing each starving
  device beside its switch would bring it back towards 45 points, which
  still exceeds the 40 that the limit allows (docs/attempts/delay_stage-skew.md).
- Bias under activity. The delay depends on how many stages switch at
  once, by about 13 % between the bench's burst and a ring. More
  decoupling, or a buffered bias, would make the figure the bench reads
  the one a running line has.
- Mismatch. σ/μ is 11.3 %, mostly from the bias chain's five 1 × 2 µm and
  4 × 2 µm devices at 100 nA. A scratch run with 2 × 8 and 4 × 8 µm units
  gave 5.2 % on the schematic, but their larger V_DSsat left the starving
  devices short of headroom at −40 °C, so the short units stayed.
