# iref100n — status

100 nA resistorless self-cascode beta-multiplier reference on sky130 at
1.8 V, after "A Compact Untrimmed 48ppm/°C All MOS Current Reference
Circuit" (Monga and Halonen), section II, Fig. 1. Ports: VDD, VSS, IOUT
(sinks Iref from a node held at 0.9 V). This page is a status report, not
the datasheet (`ditsize characterise`, not built yet).

| view | state | run that shows it |
|---|---|---|
| spec | specs/iref100n.toml: units, each device's drawing, the design choices (mirror ratio, PTAT ratio, null temperature) | docs/iref100n-first-sizing.md, docs/iref100n-startup.md |
| sizing | the solver's: MN7 2 × 7 n7 units, the triode unit nr at 12.77 µm (build/iref100n/sizing.toml) | `make` (ditsize solve, ditsize centre); docs/iref100n-solver.md, docs/iref100n-sizing.md |
| schematic | views/iref100n/iref100n.spice (`ditsize netlist`), the start-up and its re-arm in their own subcircuit iref100n_start | docs/iref100n-repower.md |
| layout | the top cell iref100n and its four array cells iref100n_pmir, iref100n_start, iref100n_ptat, iref100n_sc; placements in views/iref100n/CELL.grid | `make` (ditsize tile, ditsize assemble); `make check-layout` |
| DRC | all five cells clean (KLayout deck and Magic full rules) | `signoff run signoff/iref100n.toml`, check drc |
| LVS | all five cells match their subcircuits (the top cell: 142 devices, ports VDD VSS IOUT) | same run, check lvs |
| extraction | all five cells, C only; the top cell's R/C extraction is held by `make rc-check` (tool row ditsize:rc:iref100n) | same run, check pex; `make rc-check` |
| LEF | all five cells, the top cell's pins on met3 at its bottom edge | same run, check lef |
| corners | op, line, tc, startup, startup_slow, repower, brownout and glitch benches at tt, ss, ff, sf, fs on the extracted top cell | same run, check spec |
| faults | guard_ring, dummies, dummy_row_hole, f_sign, bias_width and startup_open caught | same run, check faults |

## Floorplan

The four arrays stand in one column, 1.27 µm apart, with the routing channel
on their right. The channel holds one met3 trunk a net (2 µm for VDD and VSS,
0.8 µm for the signals), and the trunks of VDD, VSS and IOUT end in the
block's pins at the bottom edge. The top cell is 176.315 × 404.930 µm.

| cell | size (µm) | area (µm²) | share of the block |
|---|---|---|---|
| iref100n_pmir (PMOS mirrors and cascodes) | 127.520 × 102.135 | 13 024 | 18.2 % |
| iref100n_start (start-up MS1..MS3 and re-arm MS4..MS9, three rings) | 135.960 × 142.435 | 19 365 | 27.1 % |
| iref100n_ptat (PTAT pair, MNO, MN7) | 147.685 × 69.500 | 10 264 | 14.4 % |
| iref100n_sc (triode composites and cascodes) | 157.445 × 87.050 | 13 706 | 19.2 % |
| gaps, channel and the column's ragged edge | | 15 036 | 21.1 % |
| iref100n | 176.315 × 404.930 | 71 395 | 100 % |

The 20 000 µm² stretch is missed by 3.6×. The arrays alone take 56 359 µm²,
so the floorplan is not the main cost. Each array carries its own guard ring,
dummy rows and internal channel around 3 839 µm² of core gate area.
Areas are signoff's figures (CELL.area_um2) from the run below.

## After extraction

The extracted values come from `signoff run signoff/iref100n.toml` on
6329421, the second re-arm (docs/iref100n-repower.md), with the values in
build/signoff/iref100n/spec/values.csv, on the C extraction of the top cell.
The schematic values come from `signoff sim signoff/iref100n.toml op line tc
startup startup_slow repower brownout glitch --schematic` on the same
commit. Each entry is the worst value, with its corner and temperature.

| row | limit | schematic | extracted | status |
|---|---|---|---|---|
| iref | 90..110 nA | 100.01 nA (tt) | 100.01 nA (tt) | met |
| tc | ≤ 300 ppm/°C | 276.4 (sf) | 283.1 (sf) | met |
| tc_samples | ≤ 300 ppm/°C, each of 30 samples at tt | 344.1 (sample 30, 2 of 30 above) | 309.3 (sample 17, 4 of 30 above) | missed |
| line | ≤ 3 %/V | 0.199 (sf) | 0.199 (sf) | met |
| idd | ≤ 500 nA at 85 °C | 476.1 nA (ff) | 476.4 nA (ff) | met |
| mismatch | σ/μ ≤ 0.0333, 30 samples at tt | 0.0222 | 0.0248 | met |
| startup_time | ≤ 200 µs | 81.6 µs (ss, 85 °C) | 115.9 µs (ss, 85 °C) | met |
| startup_settle | ≤ 200 µs | 98.1 µs (ss, −40 °C) | 115.7 µs (ss, 85 °C) | met |
| startup_repower | ≤ 200 µs after the second ramp | 110.9 µs (ss, 27 °C) | 122.3 µs (ss, 27 °C) | met |
| startup_repower_alive | ≥ 50 nA at 3 ms | 93.2 nA (ss, 27 °C) | 93.2 nA (ss, 27 °C) | met |
| startup_glitch | ≤ 200 µs after a 10 µs drop | 116.1 µs (ss, 27 °C) | 127.5 µs (ss, 27 °C) | met |
| startup_glitch_alive | ≥ 50 nA at 3 ms | 93.2 nA (ss, 27 °C) | 93.2 nA (ss, 27 °C) | met |
| startup_alive | ≥ 50 nA | 93.2 nA (ss, 27 °C) | 93.2 nA (ss, 27 °C) | met |
| startup_settled | ≤ 1 % | 0.0001 % (tt, 27 °C) | 0.0002 % (ss, 27 °C) | met |
| line_cold_hot (project row) | ≤ 3 %/V at −40 and 85 °C | 0.304 (sf, −40 °C) | 0.304 (sf, −40 °C) | met |
| startup_slow (project row) | ≥ 50 nA at 3 ms on a 1 ms ramp | 95.2 nA (ss, −40 °C, 1.62 V) | 95.2 nA (ss, −40 °C, 1.62 V) | met |

After extraction the start-up settles faster at 27 °C and slower at 85 °C,
where the core comes up from below. The worst, 115.7 µs at ss and 85 °C, is
below the 150 µs that the review of the whole-block plan estimated from the
0.38 pF on VG. The TC reads 7 ppm/°C higher at tt, ss and sf and is unchanged
at ff and fs.

The 30 mismatch samples of the extracted block are not those of the
schematic. signoff samples the extracted netlist in the device order that
Magic writes, so each new layout of the start array draws a new set (σ/μ
0.0243 and tc_samples 332.0 ppm/°C before the first re-arm, 0.0270 and
368.9 ppm/°C with it, 0.0248 and 309.3 ppm/°C with the second). On the
schematic, where the start-up devices come last, the figures did not move
(0.0222 and 344.1 ppm/°C each time).

tc_samples is the one binding row missed. It is D7 of the design review
table (doc/design_review.rst), and a TC budget per mismatch source is still
to come.

Stretch rows, which gate nothing: tc_stretch (283 ppm/°C) and tc_mismatch
are missed, area is missed (above), startup_supply is met (172 µs at ss,
85 °C, 1.62 V), brownout_settle is missed at −40 °C (253..363 µs, as a dip
to 0.6 V does not trip the re-arm in the cold; 32.6..103.7 µs at 27 and
85 °C), and psrr_1k and noise_1k are not measured, as there is no psrr or
noise bench yet.

The sign-off run on two cores (`taskset -c 4,5 signoff run
signoff/iref100n.toml` on 6329421) took 1305 s: 967 s for the rows and 336 s
for the faults. The glitch bench adds about 140 s, so the run passes the
20 minutes that the plan allows it (275 s of ngspice time, two runs at a
time). The first drawing of the second re-arm
(38828ed, MS5 as sixteen nc units) took 1346 s. Each extracted transient
spends about 71 % of its time in device evaluation (ngspice's rusage: 10.6 s
of 15.0 s for glitch at sf, −40 °C), and
216 of the 364 transistors there are dummies with all four terminals on one
net, so the cost follows the device count rather than the benches. Redrawing
MS5 as one nu unit took 31 devices out of every extracted run and saved
41 s. The remaining 105 s are not cut, for the reasons in
docs/iref100n-repower.md (sign-off time).

### Wire resistance

signoff's R/C extraction of the top cell (`signoff extract` in `make
rc-check`) gives each rail a dense network: 189 663 resistors on 6329421,
and 211 480 among 3885 nodes on the first re-arm's layout, where Magic's own
output in signoff's extraction folder held 123 054 resistors. On the layout before the re-arm (220 974 resistors) signoff's op
deck, run by hand with `.option klu` added, took 204 s (1858 gmin steps, 5664 equations, 931 350 matrix
entries) and a 1 ms start-up transient about 13 min, so the benches run on
the C extraction. `make rc-check` stands in. It extracts the top cell both
ways with `signoff extract` and runs one op at tt, 27 °C, 1.8 V on each,
seeding the R/C run from the C run's node voltages:

| netlist | Iref (nA) | Idd (nA) |
|---|---|---|
| C extraction | 100.009 | 433.33 |
| R/C extraction | 99.826 | 432.55 |
| difference | −0.18 % | −0.18 % |

The limit is 1 %. The C extraction's Iref is the value of signoff's iref row
above. On the layout before the re-arm the R/C value was also reached
without the seed (ngspice's gmin stepping, 99.829 nA against 99.829 nA
seeded) and on Magic's own unreduced R/C netlist (99.829 nA), so neither the
seed nor signoff's reduction moves it.

The transient rows are judged on the C extraction alone. In Magic's R/C
output the largest sum of resistors on any signal net is 50 kΩ, and no
signal net carries more than 0.41 pF, so no wire's time constant exceeds
about 20 ns, three orders below the loop's 37 µs
(docs/iref100n-startup.md). The exception is M, whose n-well under MS6 summed
to 390 kΩ on the first re-arm's layout (not measured again since MS4 joined
MS6 there). With the 0.45 pF that M carried then it was 0.2 µs, against the
10 µs fall of the supply that M must outlast.
