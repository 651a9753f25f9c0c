# The solver: iref100n sized from its tables

`make` now runs spec → tables → solve → centre → netlist → units → tile. The
netlister and the tiler read build/iref100n/sizing.toml, which
`ditsize centre` writes. The sizing report is generated into
build/views/iref100n/iref100n-sizing.md; `make views` copies it to
views/iref100n/ and docs/iref100n-sizing.md, and signoff's `[[rebuilt]]`
holds both copies to the build.

Runs named below:

- **solve**: `ditsize solve specs/iref100n.toml` (`make solve`), report in
  build/iref100n/solve.md;
- **centre**: `ditsize centre specs/iref100n.toml`, report in
  docs/iref100n-sizing.md;
- **predict**: `make predict`, which is
  `ditsize predict specs/iref100n.toml --sizing build/iref100n/sizing.toml`;
- **signoff**: `signoff run signoff/iref100n.toml`;
- **scratch**: the committed benches, run by ngspice in a scratch folder
  on a netlist that differs in one named size.

## 1. What the spec still fixes

The loop cannot decide everything, so the spec fixes these:

- the units (W and L), and how each device is drawn from them (its
  `[sizing]` row, m strings of s units);
- the PMOS mirror ratio (branch B at twice branch A);
- `ptat_ratio` = 8;
- the null temperature, `null_temp_c`.

The solver decides the two free sizes and overrides them in sizing.toml:

- the triode unit's length (nr, shared by MN5 and MN6), which sets their
  strength;
- MN7's drawing.

So the spec's `[sizing]` table has not gone. Its MN7 row and nr's length are
where the solver starts, and the netlist never uses them. The auxiliary
devices (mirror, cascodes, output mirror, start-up) stay the spec's
arrangement.

## 2. The model (src/model.rs, src/solver.rs)

The loop is solved in the tables' own measurements, read through the UICM.
A first version put every device into the UICM with constant n, V_T0 and
I_SQ taken at i_f = 3. It predicted Iref(T) with a tilt of +3..+5 % over
−40..85 °C where ngspice is level. That version found its null at 0.44 times
the right S7, and the resulting sizing read 477 ppm/°C in ngspice. scratch
probes placed each model device at ngspice's own node voltages (tt; −40,
22.5 and 85 °C) and found two errors:

- **body effect**: reading a raised source as the gate lowered by n·V_S
  (n = 1.43 from the weak-inversion plateau) made MN4 20 % weak. The kit's
  shift at V_S = 72 mV is 1.26·V_S, not 1.43·V_S. The tables now sweep each
  unit with its source 0.1, 0.2 and 0.4 V above the bulk. The model reads
  the gate shift that gives the same saturated current, linear in V_S
  between those points. MN4 then lands within 0.3 %.
- **series strings**: MN3 (2 units), MN6 (10) and MN7 (7) built unit by unit
  missed by 1..3 %, with a temperature trend. The loop gain is near 0.8, so
  the loop multiplies such errors by 1/(1 − T) ≈ 5. The tables now measure
  each string whole (tables/units.sh lists them from the spec):
  - MN3's, MN5's and MN6's strings with the source at the bulk, at
    V_DS = φt/2, 25, 50, 100, 200, 400 mV and 0.9 V;
  - MN7's strings of 4..8 units, saturated, with the source at the bulk and
    raised.

  At ngspice's nodes the strings then land within 0.2 %, and V_X5 within
  0.1 mV.

Each device is its measured sweep at the gate voltage, times κ(V_G, V_DS), the
measured current over the UICM's (linear in V_DS between the sweeps). The
loop ("A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit",
section II-B) is solved for a trial current, branch by branch:

- branch C gives V_G and V_X6 (MN6's string in triode, MN7's string
  saturated);
- branch B gives V_X5 (MN5's string), MN2's source and V_N (MN4);
- branch A gives MN1's source and MN3's current.

The operating point is the one upward crossing of MN3's current through the
trial current (src/solver.rs). The solver then runs Newton on ln(triode
strength) and ln(S7) for Iref(27 °C, tt) = 100 nA and Iref(T_null − 12.5) =
Iref(T_null + 12.5). It fails on a non-finite value, on reaching its
iteration count (test `the_solve_fails_one_iteration_short_of_its_count`),
and on a singular step. MN7 is then drawn in whole units: the m × s of the
n7 unit closest in ln, with s one of the tabled strings 4..8. The triode
strength is re-solved for the target and taken on nr's length, snapped to
the 5 nm grid.

## 3. The null temperature

The bowl of Iref(T) is steeper below its minimum than above it. Levelling
Iref about 22.5 °C (the middle of −40..85 °C) gives a sizing that solve's
own ngspice check reads at 330 ppm/°C at tt: the ends sit +4.2 % and +1.8 %
above the minimum. Levelling about 10 °C gives equal ends and
230..260 ppm/°C. So the spec fixes `null_temp_c = 10`. The curvature study
that should choose it (design review D4) is a later issue.

## 4. Results

**The sizing, before and after centring** (centre, docs/iref100n-sizing.md):

| step | MN7 | nr unit L | Iref, model | Iref, ngspice op (tt, 27 °C) |
|---|---|---|---|---|
| the spec's starting point (hand sizing C7) | 2 × 7 | 12.79 µm | 100.14 nA (`ditsize predict specs/iref100n.toml`) | 99.76 nA |
| solve (continuous) | S7 = 0.1336 | strength 0.987 | 100 nA (target) | — |
| solve, drawn (least predicted worst TC among the 3 nearest drawings) | 2 × 7 | 12.80 µm | 100.01 nA | 99.64 nA |
| centre (ratio 0.9963, 2 iterations) | 2 × 7 | **12.77 µm** | 100.38 nA | 100.01 nA (signoff's iref row) |

The drawings solve weighed (solve, build/iref100n/solve.md), with the
model's worst-corner box TC after re-solving the length:

| MN7 | predicted worst box TC |
|---|---|
| 1 × 4 | 284 ppm/°C |
| 2 × 7 | 257 ppm/°C (drawn) |
| 2 × 6 | 260 ppm/°C |

A first choice by nearest S7 alone drew 1 × 4. Signoff measured tc at
234.6..292.1 ppm/°C for it (ff 292) and σ/μ = 0.0232, against 249..277 and
0.0222 for 2 × 7. So the drawing is now chosen on the predicted TC. An
earlier variant let MN7 run to 11 units in series and drew 3 × 11. On it,
the DC analyses found a second, unstable solution near zero current. The
line bench's sweep landed on it at 9 of 15 corner-temperatures (a 2 ms
transient from it, scratch, sf, 1.62 V, rises to 99.6 nA). So strings are
limited to 4..8 units.

**V_DS5** (design review R2; centre): 72.73 mV in the model, 72.77 mV in the
ngspice op at tt, 27 °C (−0.1 %).

**Predicted against simulated** (predict; `ditsize predict` sweeps the
generated netlist at tt, 1.8 V):

| sizing | Iref(27 °C) model / ngspice | box TC model / ngspice | Iref(−40)/Iref(27) − 1 | Iref(85)/Iref(27) − 1 | verdict |
|---|---|---|---|---|---|
| final (2 × 7, 12.77 µm) | 100.38 / 100.01 nA | 231 / 249 ppm/°C | +2.65 % / +2.66 % | +2.26 % / +2.85 % | holds |
| the hand sizing C7 (2 × 7, 12.79 µm; `ditsize predict specs/iref100n.toml`) | 100.14 / 99.76 nA | 230 / 250 ppm/°C | +2.64 % / +2.64 % | +2.26 % / +2.86 % | holds |
| detuned, S7 × 1.3 (n7 unit 1.3 µm wide) | 93.59 / 91.91 nA | 262 / 402 ppm/°C | +1.69 % / +0.78 % | +2.79 % / +4.11 % | the −40 °C end misses (2.17×) |

The detuned miss comes from the unit's width: the tables measure the n7 unit
at W = 1 µm, and the model scales its current by 1.3. The kit's 1.3 µm device
differs (narrow-width threshold). It stays listed (`ditsize:predict:detuned_cold_end`).

**The block on the schematic with the solver's sizing** (signoff), beside the
hand sizing C7 (the same command on the commit before, docs/iref100n-startup.md):

| row | solver's sizing | hand sizing C7 |
|---|---|---|
| iref (tt, 27 °C) | 100.01 nA | 99.76 nA |
| tc (tt / ss / ff / sf / fs) | 249 / 266 / 261 / 277 / 251 ppm/°C | 250 / 267 / 260 / 278 / 251 |
| line | 0.17..0.20 %/V | 0.17..0.20 |
| line_cold_hot | 0.14..0.30 %/V | 0.14..0.30 |
| idd (85 °C) | 412..476 nA | 411..475 |
| mismatch (σ/μ, 30) | 0.0222 | 0.0222 |
| startup_time | 21.7..85.5 µs | 21.7..85.7 |
| startup_settle | 57.2..96.9 µs | 57.3..97.3 |
| startup_alive | 93.2..110.2 nA | 93.0..109.9 |
| startup_settled | ≤ 0.0001 % | ≤ 0.0001 % |
| startup_slow | 95.2..110.3 nA | 95.0..110.0 |

The solver lands within 0.02 µm of the hand sizing and matches it on every
row to within a few tenths. The hand sizing took a dozen sweeps; the solver
takes the tables and one op.

**The bias device** (design review, fault bias_width):

| | model (solve) | ngspice |
|---|---|---|
| d ln Iref / d ln W7 at W7 × 1.1 | −0.279 | −0.349 (scratch op, W7 × 1.1, hand sizing) |
| W7 × 2 | −15.2 % | −16.3 % (scratch transient; signoff's fault: 83.73 nA) |

tests/faults/bias_width.patch makes the netlister and the tiler draw MN7 with
twice its strings. `signoff run` catches it: "caught by spec:iref/schematic:
83.7338 nA (at least 90, at most 110) at tt".

**Speed**: from the spec with the tables built, `touch specs/iref100n.toml
&& taskset -c 4,5 make -j2 all` took 36.0 s on two cores (/usr/bin/time):
solve about 25 s, centre about 5 s, then the netlist, Magic's units and the
tile. That is over the 30 s aim. `make` now prints its own wall time.
`make -j8 all` from a clean tree took 2 min 23 s on 8 cores, tables included.
For the tables alone on two cores, see docs/tables.md.

## 5. Not done, not met

- The spec's `[sizing]` table has not gone. The solver overrides MN7 and the
  triode unit's length; every other device keeps the spec's drawing. The
  spec's MN7 and nr length remain the solver's starting point.
- MN3 and MN4 are not sized from an inversion level (`ptat_ratio` and the
  spec's drawing fix them). The spec names no PTAT-pair inversion level.
- Not predicted: Idd, and each device's region margin at −40 and 85 °C and
  1.62 V (the PMOS mirror is not in the model). Monga's eq. (13), the
  square-law cross-check, is not printed.
- The null temperature is the spec's (10 °C), chosen from the model's bowl
  shape; the curvature study is a later issue.
- The detuned prediction's cold end misses by 2.17× (above).
- The tables' wall time on two cores is over the 2 min aim.
