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
| corners | op, line, tc, startup, startup_slow, repower and brownout benches at tt, ss, ff, sf, fs on the extracted top cell | same run, check spec |
| faults | guard_ring, dummies, dummy_row_hole, f_sign, bias_width and startup_open caught | same run, check faults |

## Floorplan

The four arrays stand in one column, 1.27 µm apart, with the routing channel
on their right. The channel holds one met3 trunk a net (2 µm for VDD and VSS,
0.8 µm for the signals), and the trunks of VDD, VSS and IOUT end in the
block's pins at the bottom edge. The top cell is 176.315 × 364.790 µm.

| cell | size (µm) | area (µm²) | share of the block |
|---|---|---|---|
| iref100n_pmir (PMOS mirrors and cascodes) | 127.520 × 102.135 | 13 024 | 20.2 % |
| iref100n_start (start-up MS1..MS3 and re-arm MS4..MS8, three rings) | 135.960 × 102.295 | 13 908 | 21.6 % |
| iref100n_ptat (PTAT pair, MNO, MN7) | 147.685 × 69.500 | 10 264 | 16.0 % |
| iref100n_sc (triode composites and cascodes) | 157.445 × 87.050 | 13 706 | 21.3 % |
| gaps, channel and the column's ragged edge | | 13 416 | 20.9 % |
| iref100n | 176.315 × 364.790 | 64 318 | 100 % |

The 20 000 µm² stretch is missed by 3.2×. The arrays alone take 50 902 µm²,
so the floorplan is not the main cost. Each array carries its own guard ring,
dummy rows and internal channel around 3 839 µm² of core gate area.
Areas are signoff's figures (CELL.area_um2) from the run below.

## After extraction

The extracted values come from `signoff run signoff/iref100n.toml` on the
commit that adds the re-arm (docs/iref100n-repower.md), with the values in
build/signoff/iref100n/spec/values.csv, on the C extraction of the top cell.
The schematic values come from `signoff sim signoff/iref100n.toml BENCH
--schematic` for each bench on the same commit. Each entry is the worst
value, with its corner and temperature.

| row | limit | schematic | extracted | status |
|---|---|---|---|---|
| iref | 90..110 nA | 100.01 nA (tt) | 100.01 nA (tt) | met |
| tc | ≤ 300 ppm/°C | 276.4 (sf) | 283.1 (sf) | met |
| tc_samples | ≤ 300 ppm/°C, each of 30 samples at tt | 344.1 (sample 30, 2 of 30 above) | 368.9 (sample 2, 7 of 30 above) | missed |
| line | ≤ 3 %/V | 0.199 (sf) | 0.199 (sf) | met |
| idd | ≤ 500 nA at 85 °C | 476.1 nA (ff) | 476.4 nA (ff) | met |
| mismatch | σ/μ ≤ 0.0333, 30 samples at tt | 0.0222 | 0.0270 | met |
| startup_time | ≤ 200 µs | 85.4 µs (ss, 85 °C) | 115.6 µs (ss, 85 °C) | met |
| startup_settle | ≤ 200 µs | 96.7 µs (ss, −40 °C) | 115.5 µs (ss, 85 °C) | met |
| startup_repower | ≤ 200 µs after the second ramp | 110.5 µs (ss, 27 °C) | 122.3 µs (ss, −40 °C) | met |
| startup_repower_alive | ≥ 50 nA at 3 ms | 93.2 nA (ss, 27 °C) | 93.2 nA (ss, 27 °C) | met |
| startup_alive | ≥ 50 nA | 93.2 nA (ss, 27 °C) | 93.2 nA (ss, 27 °C) | met |
| startup_settled | ≤ 1 % | 0.0001 % (tt, 27 °C) | 0.0002 % (sf, 85 °C) | met |
| line_cold_hot (project row) | ≤ 3 %/V at −40 and 85 °C | 0.304 (sf, −40 °C) | 0.304 (sf, −40 °C) | met |
| startup_slow (project row) | ≥ 50 nA at 3 ms on a 1 ms ramp | 95.2 nA (ss, −40 °C, 1.62 V) | 95.2 nA (ss, −40 °C, 1.62 V) | met |

After extraction the start-up settles faster at 27 °C (tsettle 34..64 µs
against 60..78 µs) and slower at 85 °C (91..115 µs against 57..85 µs), where
the core comes up from below. The worst, 115.5 µs at ss and 85 °C, is below
the 150 µs that the review of the whole-block plan estimated from the
0.38 pF on VG. The TC reads 7 ppm/°C higher at tt, ss and sf and is unchanged
at ff and fs. The wiring capacitance is 4 478 fF for the top cell, the most
on VG (407 fF), VP (305 fF) and VN (216 fF), and 2 082, 912, 336 and 944 fF
inside pmir, start, ptat and sc.

The 30 mismatch samples of the extracted block are not those of the
schematic. signoff samples the extracted netlist in the device order that
Magic writes, so the re-arm's new layout drew a new set (σ/μ 0.0243 and
tc_samples 332.0 ppm/°C before it, 0.0270 and 368.9 ppm/°C after). On the
schematic, where the new devices come last, the figures did not move
(0.0222 and 344.1 ppm/°C both times).

tc_samples is the one binding row missed. It is D7 of the design review
table (doc/design_review.rst), and a TC budget per mismatch source is still
to come.

Stretch rows, which gate nothing: tc_stretch (283 ppm/°C) and tc_mismatch
are missed, area is missed (above), startup_supply is met (172 µs at ss,
85 °C, 1.62 V), brownout_settle is missed (253..751 µs, as a dip to 0.6 V
does not trip the re-arm), and psrr_1k and noise_1k are not measured, as
there is no psrr or noise bench yet.

A whole sign-off run on two cores took 1158 s in CI (`HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run` on a clone of 8422c43): 811 s for the rows and
346 s for the faults. Before the repower and brownout benches it took 961 s
(`taskset -c 0,1 signoff run signoff/iref100n.toml` on 96544ab).

### Wire resistance

signoff's R/C extraction of the top cell (`signoff extract` in `make
rc-check`) gives each rail a dense network: 211 480 resistors among 3885
nodes, where Magic's own output in signoff's extraction folder holds 123 054
resistors. On the layout before the re-arm (220 974 resistors) signoff's op
deck, run by hand with `.option klu` added, took 204 s (1858 gmin steps, 5664 equations, 931 350 matrix
entries) and a 1 ms start-up transient about 13 min, so the benches run on
the C extraction. `make rc-check` stands in. It extracts the top cell both
ways with `signoff extract` and runs one op at tt, 27 °C, 1.8 V on each,
seeding the R/C run from the C run's node voltages:

| netlist | Iref (nA) | Idd (nA) |
|---|---|---|
| C extraction | 100.009 | 433.33 |
| R/C extraction | 99.825 | 432.55 |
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
(docs/iref100n-startup.md). The exception is M, whose n-well under MS6 sums
to 390 kΩ. With about 0.45 pF on M that is 0.2 µs, against the 10 µs fall
of the supply that M must outlast.
