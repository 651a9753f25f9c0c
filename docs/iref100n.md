# iref100n — status

100 nA resistorless self-cascode beta-multiplier reference on sky130 at
1.8 V, after "A Compact Untrimmed 48ppm/°C All MOS Current Reference
Circuit" (Monga and Halonen), section II, Fig. 1. Ports: VDD, VSS, IOUT
(sinks Iref from a node held at 0.9 V). This page is a status report, not
the datasheet (`ditsize characterise`, not built yet).

| view | state | run that shows it |
|---|---|---|
| spec | specs/iref100n.toml, first sizing in units | docs/iref100n-first-sizing.md |
| schematic | views/iref100n/iref100n.spice (`ditsize netlist`) | — |
| layout | three array cells iref100n_pmir, iref100n_ptat, iref100n_sc; the whole block (start-up, routing between the arrays, pins) is not laid out | `make` |
| DRC | the three array cells clean (KLayout deck and Magic full rules) | `signoff run signoff/iref100n.toml`, check drc |
| LVS | the three array cells match their subcircuits | same run, check lvs |
| extraction | the three array cells extracted | same run, check pex |
| LEF | the three array cells | same run, check lef |
| corners | op, line, tc and startup benches at tt, ss, ff, sf, fs on the schematic | same run, check spec |
| Monte Carlo | 30 samples at tt on the schematic: σ/μ = 0.021 | same run, mismatch/schematic |

Figures on the schematic, from the run `signoff run signoff/iref100n.toml`
(benches/op.sp, line.sp, tc.sp, startup.sp; build/signoff/iref100n/spec/values.csv):

| row | figure | limit | schematic |
|---|---|---|---|
| iref | Iref at tt, 27 °C | 90..110 nA | 99.94 nA |
| tc | box TC −40..85 °C, five corners | ≤ 300 ppm/°C | tt 246, ss 263, ff 265, sf 276, fs 255 |
| line | 1.62..1.98 V, 27 °C, five corners | ≤ 3 %/V | 0.15..0.17 %/V |
| line_cold_hot (project row) | same at −40 and 85 °C | ≤ 3 %/V | 0.13..0.25 %/V |
| idd | Idd at 85 °C, five corners | ≤ 500 nA | 316..366 nA |
| mismatch | σ/μ, 30 samples, tt | ≤ 0.0333 | 0.021 |
| startup_time | t95 on a 10 µs ramp, five corners × −40/27/85 °C | ≤ 200 µs | 15.0..17.8 µs (taken on the start-up overshoot, as defined; the bench also prints tsettle_us, the last exit from ±5 %) |
| startup_alive | Iref at 1 ms | ≥ 50 nA | 93.2..110.2 nA |
| startup_settled | drift 0.8..1 ms | ≤ 1 % | at most 0.008 % |

Every binding row is met on the schematic; none is signed off, because the
rows hold after extraction and the block is not laid out whole. The design
target of 200 ppm/°C is not reached at any corner (docs/iref100n-first-sizing.md,
section 8).

Stretch rows, which gate nothing: tc_stretch (≤ 100 ppm/°C) is missed at
every corner on the schematic; startup_supply (1.62 and 1.98 V at −40 and
85 °C) is met on the schematic (t95 13.4..20.8 µs); area, psrr_1k and
noise_1k are not measured (no whole layout, no psrr or noise bench). The
three array cells take 20 614 + 8 110 + 11 002 µm² (signoff's area figures
for iref100n_pmir, _ptat, _sc), twice the 20 000 µm² stretch before the
start-up is added: the dummy rows and end dummies of 8 × 16 µm units and the
routing channels cost more than the 5 093 µm² of core gate area.
