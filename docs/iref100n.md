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
| schematic | views/iref100n/iref100n.spice (`ditsize netlist`) | — |
| layout | three array cells iref100n_pmir, iref100n_ptat, iref100n_sc; the whole block (start-up, routing between the arrays, pins) is not laid out | `make` |
| DRC | the three array cells clean (KLayout deck and Magic full rules) | `signoff run signoff/iref100n.toml`, check drc |
| LVS | the three array cells match their subcircuits | same run, check lvs |
| extraction | the three array cells extracted | same run, check pex |
| LEF | the three array cells | same run, check lef |
| corners | op, line, tc, startup and startup_slow benches at tt, ss, ff, sf, fs on the schematic | same run, check spec |
| Monte Carlo | 30 samples at tt on the schematic: σ/μ = 0.022; 300 samples (seed 1): 0.0233; the mismatch budget 0.0224, largest source the PMOS mirror (66 % of the variance), then the PTAT pair | same run, mismatch/schematic; `make budget` (docs/iref100n-mismatch.md) |

Figures on the schematic with the solver's sizing, from the run `signoff run
signoff/iref100n.toml` (benches/op.sp, line.sp, tc.sp, startup.sp,
startup_slow.sp; build/signoff/iref100n/spec/values.csv):

| row | figure | limit | schematic |
|---|---|---|---|
| iref | Iref at tt, 27 °C | 90..110 nA | 100.01 nA |
| tc | box TC −40..85 °C, five corners | ≤ 300 ppm/°C | tt 249, ss 266, ff 261, sf 277, fs 251 |
| line | 1.62..1.98 V, 27 °C, five corners | ≤ 3 %/V | 0.17..0.20 %/V |
| line_cold_hot (project row) | same at −40 and 85 °C | ≤ 3 %/V | 0.14..0.30 %/V |
| idd | Idd at 85 °C, five corners | ≤ 500 nA | 412..476 nA (of which the start-up's MS1 28..37 nA) |
| mismatch | σ/μ, 30 samples, tt | ≤ 0.0333 | 0.022 |
| startup_time | t95 on a 10 µs ramp, five corners × −40/27/85 °C | ≤ 200 µs | 21.7..85.5 µs |
| startup_settle | last time outside ±5 % of Iref(1 ms), 10 µs ramp, five corners × −40/27/85 °C | ≤ 200 µs | 57.2..96.9 µs (worst ss, −40 °C); peak 1.00..1.53 × Iref(1 ms) |
| startup_alive | Iref at 1 ms | ≥ 50 nA | 93.2..110.2 nA |
| startup_settled | drift 0.8..1 ms | ≤ 1 % | at most 0.0001 % |
| startup_slow (project row) | Iref at 3 ms on a 1 ms ramp, 1.62 and 1.98 V, −40 and 85 °C | ≥ 50 nA | 95.2..110.3 nA |

The sizing is the solver's (docs/iref100n-solver.md): MN3, MN4, the output mirror MNO, MN7 and the triode unit's length come from `ditsize solve` and `ditsize centre`; the spec holds no sizing of them; it lands within 0.02 µm of the hand sizing of the start-up change and matches it on every row. The start-up rows, their cause and the change that met startup_settle (branch
B doubled, smaller PMOS mirror units, small cascode units, a weak kick) are in
docs/iref100n-startup.md, with the per-corner table of tsettle and
ipeak_ratio, the loop's time constant (37.4 µs at tt, 27 °C, from
`signoff sim signoff/iref100n.toml settle --corner tt`; a hand estimate from
the operating point gives 37.7 µs) and the start-up's static current.

Every binding row is met on the schematic; none is signed off, because the
rows hold after extraction and the block is not laid out whole. The design
target of 200 ppm/°C is not reached at any corner (docs/iref100n-first-sizing.md,
section 8).

Stretch rows, which gate nothing: tc_stretch (≤ 100 ppm/°C) is missed at
every corner on the schematic, and so is tc_mismatch (mean TC of 30 samples
at tt: 268 ppm/°C); startup_supply (1.62 and 1.98 V at −40 and 85 °C) is met
on the schematic (t95 17.6..149.6 µs, the latter at ss, 85 °C, 1.62 V where
the current comes up from below); area, psrr_1k and noise_1k are not
measured (no whole layout, no psrr or noise bench). The three array cells
take 13 024 + 10 264 + 13 723 µm² (signoff's area figures for iref100n_pmir, _ptat, _sc), above
the 20 000 µm² stretch before the start-up is added: the dummy rows, end
dummies and routing channels cost more than the 3 839 µm² of core gate area.
