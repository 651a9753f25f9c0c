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

## 1. What the spec fixes, and what the solver draws

The loop cannot decide everything. specs/iref100n.toml fixes these:

- the units (W and L). nr's length (12.0 µm) is the length the tables
  measure the triode unit at. The solver redraws it.
- `[fixed]`: the devices whose size the loop does not set, as m strings of
  s units:
  - the PMOS mirror (branch B at twice branch A);
  - the NMOS cascodes;
  - the start-up devices;
  - the triode composites' arrangement (MN5 4 × (4 + 2), MN6 2 × (5 + 5) nr
    units). This fixes the MN6:MN5 ratio; the solver sets the scale through
    nr's length.
- `ptat_ratio` = 8;
- `[solver] ptat_if` = 2.3, MN3's inversion level at tt, 27 °C and 100 nA;
- the units the solver draws from (`pair`, `bias`);
- the null temperature, `null_temp_c`.

The spec holds no MN3, MN4, MNO or MN7, and no hand-tuned length.
`circuit::check_spec` refuses a spec whose `[fixed]` draws one of them
(tests/spec.rs, `a_spec_for_the_solver_is_refused_where_it_draws_too_much_or_too_little`).
The netlister and the tiler refuse the spec without a sizing
(`the_netlister_refuses_the_spec_without_a_sizing`).

The solver writes sizing.toml:

- **MN3**: the drawing of S3 = Iref/(I_SQ·i_f) nearest in ln, from the
  tables' I_SQ of nu at tt, 27 °C (173.70 nA a square). S3 = 0.2503 is drawn
  as one string of 2 units (0.25, i_f = 2.303). MN3 may be m strings of 1 or 2
  units (`PAIR_SERIES`: the tables measure nu's string of 2).
- **MN4** = K·k·S3 in whole units (8). The solve fails when K·k·S3 does not
  come out in whole units (`the_pair_is_drawn_from_its_inversion_level`).
- **MNO**, the output mirror, is drawn as MN3.
- **MN7**: the solve starts from one string of 4 n7 units, and Newton
  finds S7.
- **the triode unit's length** (nr, shared by MN5 and MN6), which sets
  their strength.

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
| the solver's start (tables at nr L = 12.0 µm) | 1 × 4 | 12.0 µm | 115.0 nA at 22.5 °C (solve.md) | — |
| solve (continuous) | S7 = 0.1363 | strength 0.932 | 100 nA (target) | — |
| solve, drawn (least predicted worst TC among the 3 nearest drawings) | 2 × 7 | 12.795 µm | 100.01 nA | 99.70 nA |
| centre (ratio 0.9969, 2 iterations) | 2 × 7 | **12.77 µm** | 100.32 nA | 100.01 nA (signoff's iref row) |

The solver finds the hand sizing C7 (MN7 2 × 7, nr 12.79 µm, the spec's
drawing until this change) to within 0.02 µm of length. It now starts from
tables measured at another length (12.0 µm) and from another MN7 (1 × 4).
The generated netlist and LEF views are byte-identical to the sizing of the
commit before (`make views`; `git diff views/` shows only the sizing report).

The drawings solve weighed (solve, build/iref100n/solve.md), with the
model's worst-corner box TC after re-solving the length:

| MN7 | predicted worst box TC |
|---|---|
| 2 × 7 | 256 ppm/°C (drawn) |
| 1 × 4 | 283 ppm/°C |
| 2 × 6 | 262 ppm/°C |

A first choice by nearest S7 alone drew 1 × 4. Signoff measured tc at
234.6..292.1 ppm/°C for it (ff 292) and σ/μ = 0.0232, against 249..277 and
0.0222 for 2 × 7. So the drawing is now chosen on the predicted TC. An
earlier variant let MN7 run to 11 units in series and drew 3 × 11. On it,
the DC analyses found a second, unstable solution near zero current. The
line bench's sweep landed on it at 9 of 15 corner-temperatures (a 2 ms
transient from it, scratch, sf, 1.62 V, rises to 99.6 nA). So strings are
limited to 4..8 units.

**V_DS5** (design review R2; centre): 72.73 mV in the model, 72.78 mV in the
ngspice op at tt, 27 °C (−0.1 %).

**Region margins, Idd and the square law** (centre, docs/iref100n-sizing.md).

*Region margins.* The model predicts each device's region margin at 1.62 V,
−40 and 85 °C and every corner. V_DSsat = φt(√(1 + i_f) + 3), src/regions.rs.
- The least margins are 63.5 mV (MN4, saturated, sf, −40 °C), 67.7 mV (MN6's
  composite in triode) and 71.8 mV (MN2).
- The covered devices are MN1..MN7, the output pair MNOC and MNO (IOUT at
  0.9 V as in the benches) and the PMOS self-cascode tops. The PMOS strings
  under the tops and the start-up switches are not covered.
- `ditsize centre` fails on a device out of its region and writes no sizing
  then (`solver::check_regions`; test `a_device_just_out_of_its_region_fails`).

*The node voltages, against a second simulation.* `ditsize centre` runs a
second ngspice op of the centred netlist (tt, 27 °C, 1.8 V) and prints every
device's V_DS beside the model's:
- every NMOS V_DS lands within 0.6 mV (MN6: 159.0 against 158.4 mV);
- the PMOS tops' V_SD lands within 28 mV (MPBC: 930.4 against 902.2 mV; the
  model's drop across the PMOS string is 28 mV short);
- the gate is 20 % or 10 mV, and a miss fails the stage
  (`predict::hold_vds`; test
  `a_node_voltage_just_past_its_tolerance_fails_above_and_below`).

*Idd.* Idd = (2 + k)·Iref + I(MS1), with MS1's string read as one device of
its length at V_SG = V_SD = VDD.
- The model gives 411.0 (ss) .. 476.5 (ff) nA at 85 °C, 1.8 V, against
  signoff's idd row on the schematic, 412..476 nA.
- MS1 alone: 33.0 nA at tt, 85 °C in the model, against 32.5 nA in ngspice
  (opdump, docs/iref100n-startup.md).
- At tt, 27 °C: 435.1 nA in the model, 433.3 nA in the op. The centre stage
  fails past 10 %.

*The square law.* Eq. (13) of "A Compact Untrimmed 48ppm/°C All MOS Current
Reference Circuit" (section II-B), as printed, gives 12 478 nA at tt, 27 °C
with the tables' V_T0, n and I_SQ. The root of its eqs. (1)–(4) with (9)
gives 139.0 nA. The model gives 100.32 nA.
- Eq. (13) is not the root of the equations it says it combines. Its eq. (5)
  drops the root term of the quadratic in V_G, and eq. (13)'s PTAT term does
  not scale with the sizes as the other two do. src/regions.rs sets this out,
  and tests/regions.rs checks both forms at one point whose expected value
  is worked out in the test's comment.
- The square law's premises do not hold here: MN3 and MN4 are not in weak
  inversion (i_f 0.4..3) and MN7 is not in strong inversion (i_f near 4).
- Neither square-law figure sizes anything.

**Predicted against simulated** (predict; `ditsize predict` sweeps the
generated netlist at tt, 1.8 V):

| sizing | Iref(27 °C) model / ngspice | box TC model / ngspice | Iref(−40)/Iref(27) − 1 | Iref(85)/Iref(27) − 1 | verdict |
|---|---|---|---|---|---|
| final (1 × 6, 12.43 µm; MN3 4 × 4 at i_f = 1.15) | 99.52 / 100.02 nA | 175 / 184 ppm/°C | +1.75 % / +2.03 % | +1.96 % / +2.09 % | holds |
| detuned, S7 × 1.3 (n7 unit 1.3 µm wide) | 90.59 / 89.35 nA | 248 / 368 ppm/°C | +0.42 % / +0.02 % | +2.39 % / +3.57 % | the −40 °C end misses (near zero in ngspice) |
| final before the TC-under-mismatch change (2 × 7, 12.77 µm; MN3 1 × 2 at i_f = 2.3) | 100.32 / 100.01 nA | 229 / 249 ppm/°C | +2.63 % / +2.66 % | +2.27 % / +2.85 % | held |
| detuned before it | 93.53 / 91.91 nA | 265 / 402 ppm/°C | +1.66 % / +0.78 % | +2.80 % / +4.11 % | the −40 °C end missed (2.13×) |

(Before the tables moved to nr L = 12.0 µm: final 100.38 nA, 231 ppm/°C;
detuned cold end 2.17×; the hand sizing C7 held with 100.14 / 99.76 nA,
230 / 250 ppm/°C.)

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

- Region margins are not predicted for the PMOS strings under the
  self-cascode tops, nor for the start-up switches.
- Idd's MS1 term ignores the string's own body effect. Against the opdump
  figure it is within 2 % at tt, 85 °C.
- The null temperature is the spec's (10 °C), chosen from the model's bowl
  shape. The curvature study is a later issue.
- The detuned prediction's cold end misses by 2.13× (above). It stays listed.
- `make` from a touched spec took 36 s at -j4 on this machine. That is over
  the 30 s aim. The solve takes about 35 s of it.
- The tables took 157 s at -j6 on this machine's 8 cores, after the change of
  nr's length. With the TC study's bias units and the mismatch runs,
  `taskset -c 2,3 make -j2 tables` in a clone of 868d0b7 took 791 s. That
  is over the 2 min aim (docs/tables.md).

## 6. The TC study

`make study` (`ditsize study`, src/study.rs) writes docs/tc-study.md. It does
two things:

- It splits Iref(T) into its factors, with freeze experiments, and compares
  the model's bowl with ngspice's on the same sizing.
- It searches 108 candidates of the spec's choices, with fs kept out of
  the ranking and the choice. fs had been read for the spec's own sizing
  before (docs/attempts/tc_stretch.md).

The verdict, the four attempts and what bounds the bowl are in
docs/attempts/tc_stretch.md. The spec keeps its choice: the best candidate
that ngspice sweeps whole is the spec's own, 278 ppm/°C at worst.

Two changes came out of the study:

- The kit's combined models are binned only up to L = 20.2 µm. A unit above
  20 µm is now refused, and the solver drops any drawing whose triode unit
  would be longer.
- The study trusts the model only where the triode strength stays within
  0.8..1.25 of the tabled unit's.

CI does not run the study. It takes 4 minutes on 6 cores.
