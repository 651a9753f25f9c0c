# iref100n — status

100 nA resistorless self-cascode beta-multiplier reference on sky130 at
1.8 V, after "A Compact Untrimmed 48ppm/°C All MOS Current Reference
Circuit" (Monga and Halonen), section II, Fig. 1. Ports: VDD, VSS, IOUT
(sinks Iref from a node held at 0.9 V). This page is a status report and
the design's record. The datasheet is docs/iref100n-datasheet.md, which
`make datasheet` writes from the last whole sign-off run.

| view | state | run that shows it |
|---|---|---|
| spec | specs/iref100n.toml: units, each device's drawing, the design choices (mirror ratio, PTAT ratio, null temperature) | docs/iref100n-first-sizing.md, docs/iref100n-startup.md |
| sizing | the solver's: MN3 and MNO 4 × 4 nu units (`pair_units = 16`, i_f = 1.15), MN4 16 nu units, MN7 1 × 6 n7 units, the triode unit nr at 12.43 µm (build/iref100n/sizing.toml) | `make` (ditsize solve, ditsize centre); docs/iref100n-solver.md, docs/iref100n-sizing.md |
| schematic | views/iref100n/iref100n.spice (`ditsize netlist`), the start-up and its re-arm (MS1..MS9) in their own subcircuit iref100n_start | docs/iref100n-repower.md |
| layout | the top cell iref100n and its four array cells iref100n_pmir, iref100n_start, iref100n_ptat, iref100n_sc; placements in views/iref100n/CELL.grid | `make` (ditsize tile, ditsize assemble); `make check-layout` |
| DRC | all five cells clean (KLayout deck and Magic full rules) | `signoff run signoff/iref100n.toml`, check drc |
| LVS | all five cells match their subcircuits (the top cell: 142 devices, ports VDD VSS IOUT) | same run, check lvs |
| extraction | all five cells, C only; the top cell's R/C extraction is held by `make rc-check` (tool row ditsize:rc:iref100n) | same run, check pex; `make rc-check` |
| LEF | all five cells, the top cell's pins on met3 at its bottom edge | same run, check lef |
| corners | op, line, tc, startup, startup_slow, repower, brownout, glitch, psrr and noise benches at tt, ss, ff, sf, fs on the extracted top cell; the crossings in docs/iref100n-datasheet.md | same run, check spec; `make crossings` |
| faults | guard_ring, dummies, dummy_row_hole, f_sign, bias_width and startup_open caught | same run, check faults |

## Floorplan

The four arrays stand in one column, 1.27 µm apart, with the routing channel
on their right. The channel holds one met3 trunk a net (2 µm for VDD and VSS,
0.8 µm for the signals), and the trunks of VDD, VSS and IOUT end in the
block's pins at the bottom edge. The top cell is 203.81 × 450.96 µm.

| cell | area (µm²) | share of the block |
|---|---|---|
| iref100n_pmir (PMOS mirrors and cascodes) | 13 024 | 14.2 % |
| iref100n_start (start-up MS1..MS3 and re-arm MS4..MS9, three rings) | 17 563 | 19.1 % |
| iref100n_ptat (PTAT pair, MNO, MN7) | 25 304 | 27.5 % |
| iref100n_sc (triode composites and cascodes) | 12 078 | 13.1 % |
| gaps, channel and the column's ragged edge | 23 944 | 26.1 % |
| iref100n | 91 912 | 100 % |

The 20 000 µm² stretch is missed by 4.6×. The PTAT array doubled when the
pair took the TC budget's area (docs/iref100n-tc-samples.md), and the start
array grew with the second re-arm (docs/iref100n-repower.md). The core's
gate area is 8 407 µm², against 3 830 µm² before the TC change. Each array
carries its own guard ring, dummy rows and internal channel. Areas are
signoff's figures (CELL.area_um2) from the run below.

## After extraction

The datasheet carries every row with its min, typical and max over the
corners of the latest run, the corner of each extreme, and the crossings.
The table below is the worst-case record of the run on e68859e.

The values come from `signoff run signoff/iref100n.toml` on commit e68859e
(the TC-under-mismatch sizing with the second re-arm), with the values in
build/signoff/iref100n/spec/values.csv, on the C extraction of the top cell.
The verdict is SIGNOFF PASS. Each entry is the worst value, with its corner
and temperature. The schematic figures of the TC change are in
docs/iref100n-tc-samples.md and those of the re-arm in
docs/iref100n-repower.md.

| row | limit | extracted | status |
|---|---|---|---|
| iref | 90..110 nA | 100.0 nA (tt) | met |
| tc | ≤ 300 ppm/°C | 217.5 (sf) | met |
| tc_samples | ≤ 300 ppm/°C, each of 30 samples at tt | 243.7 (sample 7) | met |
| line | ≤ 3 %/V | 0.180 (sf) | met |
| idd | ≤ 500 nA at 85 °C | 471.8 nA (ff) | met |
| mismatch | σ/μ ≤ 0.0333, 30 samples at tt | 0.0212 | met |
| startup_time | ≤ 200 µs | 55.7 µs (sf, 85 °C) | met |
| startup_settle | ≤ 200 µs | 158.6 µs (ss, 27 °C) | met |
| startup_alive | ≥ 50 nA | 93.7 nA (ss, 27 °C) | met |
| startup_settled | ≤ 1 % | 0.0002 % (ss, 27 °C) | met |
| startup_repower | ≤ 200 µs after the second ramp | 168.1 µs (ss, 27 °C) | met |
| startup_repower_alive | ≥ 50 nA at 3 ms | 93.7 nA (ss, 27 °C) | met |
| startup_glitch | ≤ 200 µs after a 10 µs drop | 171.0 µs (ss, 27 °C) | met |
| startup_glitch_alive | ≥ 50 nA at 3 ms | 93.7 nA (ss, 27 °C) | met |
| line_cold_hot (project row) | ≤ 3 %/V at −40 and 85 °C | 0.269 (sf, −40 °C) | met |
| startup_slow (project row) | ≥ 50 nA at 3 ms on a 1 ms ramp | 95.2 nA (ss, −40 °C, 1.62 V) | met |

The 30 mismatch samples of the extracted block are not those of the
schematic: signoff samples the extracted netlist in the device order that
Magic writes, so each new layout draws a new set. On this layout
tc_samples reads 191.2..243.7 ppm/°C, and 181.7..258.6 ppm/°C on the
schematic before the re-arm was merged.

The start-up is slower than before the TC change (158.6 against 115.7 µs
worst settle), because VN carries four times the pair's gate, and its worst
point moved to ss at 27 °C. The three start-up rows that follow a ramp keep
29..42 µs to spare.

Stretch rows, which gate nothing: tc_stretch (217.5 ppm/°C) and tc_mismatch
(214.0 ppm/°C, the mean of 30 samples) are missed, area is missed (above),
startup_supply is met (153.5 µs at sf, 85 °C, 1.62 V), brownout_settle is
missed at −40 °C (45.3..358.8 µs, five points above 200 µs). psrr_1k and
noise_1k have benches since 4905c17 (docs/iref100n-psrr-noise.md): on that
commit's run PSRR at 1 kHz reads −32.35..−31.35 dB and misses the −40 dB
stretch at every corner, because of the wiring capacitance on VP, and the
output noise at 1 kHz reads 773.8..840.7 fA/√Hz, inside 1000.

The sign-off run took 548 s on five of this machine's cores (`taskset -c
2-6`) with other work on the other three: 345 s for the rows and 202 s for
the faults. In CI on two cores (`HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run` on a clone of 8d117e3) it took 1248 s, 878 s for the rows and 370 s
for the faults, 48 s over the 20 minutes that the plan allows a sign-off run.
The whole CI run took 2647 s. docs/iref100n-repower.md says what was cut and
what was tried.

### Wire resistance

signoff's R/C extraction of the top cell (`signoff extract` in `make
rc-check`) gives each rail a dense network: 169 276 resistors on the
present layout (211 480 among 3885 nodes on the layout before the
TC-under-mismatch change, where Magic's own output held 123 054). On the layout before the re-arm (220 974 resistors) signoff's op
deck, run outside signoff with `.option klu` added, took 204 s (1858 gmin steps, 5664 equations, 931 350 matrix
entries) and a 1 ms start-up transient about 13 min, so the benches run on
the C extraction. `make rc-check` stands in. It extracts the top cell both
ways with `signoff extract` and runs one op at tt, 27 °C, 1.8 V on each,
seeding the R/C run from the C run's node voltages (on commit 0f066f8, before the second re-arm):

| netlist | Iref (nA) | Idd (nA) |
|---|---|---|
| C extraction | 100.023 | 433.40 |
| R/C extraction | 99.839 | 432.59 |
| difference | −0.18 % | −0.19 % |

The limit is 1 %. The C extraction's Iref is the value of signoff's iref row
above. On the layout before the re-arm the R/C value was also reached
without the seed (ngspice's gmin stepping, 99.829 nA against 99.829 nA
seeded) and on Magic's own unreduced R/C netlist (99.829 nA), so neither the
seed nor signoff's reduction moves it.

The transient rows are judged on the C extraction alone. In Magic's R/C
output the largest sum of resistors on any signal net is 50 kΩ, and no
signal net carries more than 0.41 pF, so no wire's time constant exceeds
about 20 ns, three orders below the loop's 37 µs
(docs/iref100n-startup.md). The exception is M, whose n-well under MS6 sums
to 390 kΩ. With about 0.45 pF on M that is 0.2 µs, against the 10 µs fall
of the supply that M must outlast.
