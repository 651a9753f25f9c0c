# tc_stretch: four attempts, and what bounds the bowl

**The row.** tc_stretch asks for a box TC of at most 100 ppm/°C at every
corner, on the schematic. It is a stretch row: it gates nothing, and signoff
prints it with its figure. The paper's 48 ppm/°C at tt is the moonshot.

**Best figure reached: 278 ppm/°C** (sf), on the sizing the spec already
had:

| corner | tt | ss | ff | sf | fs (kept out of the choice) |
|---|---|---|---|---|---|
| box TC (ppm/°C) | 250 | 268 | 260 | 278 | 250 |

These come from `make study`'s ngspice sweeps (docs/tc-study.md, section 2).
signoff's tc row reads 249..277 ppm/°C on the same sizing.

**What "kept out" means here.** The search's ranking and its choice among the
swept candidates read tt, ss, ff and sf only. fs was swept after the choice.
The chosen candidate is the sizing the spec already had, though. signoff's
tc row had read fs on it in earlier runs (251 ppm/°C, docs/iref100n-solver.md).
So for the chosen sizing, fs is not a figure nobody had seen before the
choice. For every other candidate, its ngspice fs figure was not produced
before the choice, except the one probe of attempt 2.

**Runs named below:**

- **study**: `make study`, which is `ditsize study specs/iref100n.toml
  --sizing build/iref100n/sizing.toml --jobs 6`, run on cores 2..7 of this
  machine. Its report is docs/tc-study.md. It sweeps with
  src/predict.rs's deck: one op a temperature, with a nodeset, at 1.8 V.
- **probe**: a scratch ngspice deck in /tmp/probe, not committed. It runs
  `dc temp -40 85 12.5` at 1.8 V, as benches/tc.sp does, on a netlist
  written by the study and edited as each attempt says.

## What sets the bowl (study, section 1)

Iref is written as I_SQ,7(T)·S7·i_f7(T). The curvatures c of the factors'
logarithms add (1e-6/°C², least-squares parabola about 22.5 °C):

| corner | ln Iref | ln I_SQ,7 | = ln n7 | + ln φt² | + ln μCox | ln i_f7 |
|---|---|---|---|---|---|---|
| tt | +6.47 | −17.08 | +0.20 | −11.70 | −5.58 | +23.56 |
| ff (the model's worst corner; ngspice's worst is sf) | +6.85 | −17.26 | +0.19 | −11.70 | −5.74 | +24.10 |

Against ngspice on the same sizing, c of ln Iref is 7.25 at tt and 7.55 at
ff; the model gives 6.47 and 6.85.

**Freeze experiments** (study, section 1). Each parameter is made straight
in T in every unit, keeping its slope. c of ln Iref at tt becomes:
- 6.47 with nothing frozen;
- 14.32 with I_SQ frozen;
- 6.24 with n frozen;
- 6.97 with V_T0 frozen.

The threshold offset V_T0,7 − V_T0,5 falls from 14.1 to 6.1 mV over the
range. Its second differences are at most 0.03 mV, so it is straight.

**Verdict.** No single parameter's own curvature makes the bowl:
- V_T0 and n are nearly straight in T, and freezing them moves c by less
  than 8 %.
- I_SQ's curvature (φt² and the mobility) cancels more than half of the
  bowl. Without it the bowl would double.

The bowl is the convexity of i_f7(T). The loop maps the offset
ΔV_T0/(n·φt) and ln K onto MN7's inversion level. With MN7 and the pair in
moderate inversion (i_f7 ≈ 4, i_f3 ≈ 2.3) that mapping is close to
exponential in 1/T, and it is convex. It is the factor whose second
derivative sets the bowl: +23.6 against −17.1.

Lowering the bowl needs the loop's mapping itself to be less convex. The
paper's square-law regime does that, with MN7 in strong inversion and the
PTAT pair deep in weak inversion, so that V_DS5 = n·φt·ln K holds. The search
(attempt 2) points there too.

## Attempt 1: the search over the spec's choices (study, section 2)

**What changed.** The candidate list in src/study.rs (study::candidates) was
widened twice after seeing results. It held 72 candidates, then 144 (more K),
then the present 108 (with three MN7 units). The figures here are those of
the last list, over:
- MN3 at i_f 2.3, 0.58 and 0.29;
- K = 4, 6 and 8;
- MN6:MN5 at 1:4 and 2:4 strings;
- null temperature at 10 and 22.5 °C;
- three MN7 units: n7 1/2 µm, n7m 0.42/8 µm and n7l 0.42/16 µm.

The nfet_01v8 lengths come from the units the tables measure. The
combined models bin nfet_01v8 in L from 0.15 to 20.2 µm; the study's bias
units sit at 2, 8 and 16 µm.

**Ranking.** Each candidate is ranked by the model's worst box TC over tt,
ss, ff and sf. fs is kept out of the ranking and the choice.

**Reached:**
- 28 candidates have no solution.
- The drawable candidates whose triode length stays near the tabled one
  rank first:
  - the best is K = 4, MN6:MN5 1:4, null 10 °C (176 ppm/°C predicted);
  - next is the same at 22.5 °C (259);
  - then the spec's own choice (269).
- ngspice on the best of these:

| candidate | result |
|---|---|
| K = 4, MN6:MN5 1:4, null 10 °C | lands on the loop's zero-current state at −40 and −2.5 °C |
| the same at 22.5 °C | 365 / 326 / 405 / 344 (tt/ss/ff/sf) |
| the spec's choice | 250 / 268 / 260 / 278 |

So the spec keeps its choice. Predicted against simulated:
- for the spec's choice the model reads 242 / 212 / 269 / 225 ppm/°C against
  ngspice's 250 / 268 / 260 / 278, within 21 %;
- for the K = 4 candidate at 22.5 °C it reads 220 / 186 / 259 / 195, up to
  1.75× short.

**After the choice,** fs read 250 ppm/°C in ngspice and 246 predicted.

## Attempt 2: the pair deep in weak inversion, MN7 long and narrow

**What changed.** This is the model's best overall (study, section 2, 93
ppm/°C predicted worst over tt/ss/ff/sf, 49 at tt):
- MN3 as 4 nu units (i_f 0.29), so MN4 has 48 units;
- K = 6;
- MN6:MN5 1:4;
- MN7 as one string of 8 n7l units (0.42/16 µm).

The solver asked for a triode strength of 0.335, a unit length of 35.9 µm.
That is past the kit's 20.2 µm bin: ngspice finds no model. This is why
units are now refused above 20 µm (`spec::L_MAX_UM`). The solver drops any
drawing that needs such a length.

**Probe.** Each 34.6 µm triode unit was replaced by two 17.3 µm units in
series, the same W/L. Result: 391 / 355 / 421 / 462 ppm/°C (tt/ss/ff/sf).
Iref rises by 5 % over the range where the model predicted it level. The
probe also printed fs (329 ppm/°C), so fs was seen for this netlist.
Nothing was chosen from it.

**Why.** The model reads a triode strength far from 1 as the tabled
unit's current scaled by 1/L. The kit's threshold moves with length, and
that move is the very offset the loop lives on. The study now marks
strengths outside 0.8..1.25 as untrusted and ranks them last
(`study::TRUSTED`).

## Attempt 3: a lower density ratio, K = 4, with MN6 at one string

**What changed.** This is the trusted leader of attempt 1: K = 4, MN6:MN5
1:4, null 10 °C, MN7 drawn from n7. In the model its V_DS5 is smaller
(n·φt·ln 4), and the loop's curvature fell to 176 ppm/°C worst.

**Probe.** ngspice finds a second operating point near zero current:
- the per-temperature op of attempt 1 lands there at −40 and −2.5 °C;
- a `dc temp` sweep jumps between the two states at tt, ss, ff and sf;
- Iref reads 98, 1.5, −1.4, ... nA along the tt sweep.

A loop whose gain at the live point is this close to the zero state is not
usable. The start-up would have to hold it, and the line and tc benches
read whichever state their sweep follows.

## Attempt 4: attempt 2's family, tabled at the lengths it draws

**What changed.** A scratch copy of the project in /tmp/att4, not committed.
Its spec is the committed one with these changes:
- the triode unit at L = 18 µm;
- MN5 4 × (8 + 4) and MN6 1 × (10 + 10) units, twice attempt 2's series
  counts at about half the length;
- `ptat_if` = 0.29 (MN3 4 × 1, MN4 48 units);
- K = 6;
- MN7 from n7l.

`make tables` there tabled nr_s12 and nr_s20 at 18 µm: 705 s on 6 cores,
shared with a CI run. `ditsize solve` then found a triode strength of 1.01,
trusted, and S7 = 0.00296, drawn as 1 × 8 n7l units with the triode unit at
17.31 µm.

**Reached:**
- The model predicts 121 / 76 / 162 / 185 / 69 ppm/°C (tt/ss/ff/sf/fs,
  solve.md there).
- ngspice reads 392 ppm/°C at tt: Iref rises 5 % from −40 to 85 °C where
  the model is level.
- `ditsize centre` refused the sizing. The model puts MN1 (−134 mV, sf,
  85 °C), MN2 (−200 mV, ss, −40 °C), MNOC and MPCC out of saturation at
  1.62 V: MN7 in strong inversion lifts VG, and the cascodes lose their
  headroom.

**Why the model misses here.** MN7 is now a string of eight long, narrow
units in strong inversion. Its upper units' sources sit well above the
tables' body-effect sweeps (V_S up to 0.4 V), and the model extrapolates
linearly beyond them. That reading was not checked against an op. This
family needs body sweeps to higher V_S, and cascodes biased apart from VG,
before it can be judged.

## What bounds the bowl in this topology on this kit

- The bowl is the loop's convex map from the threshold offset over φt to
  MN7's inversion level. I_SQ's concave temperature dependence cancels
  about 70 % of it, not all.
- Flattening it asks for the paper's regime: MN7 in strong inversion (S7
  about 0.003) over a pair in deep weak inversion.
  - In this kit the offset between MN7 and MN5 then has to come from a long,
    narrow MN7 unit (0.42/16 µm), and the triode composites grow to about
    36 µm of unit length.
  - The tables do not measure that length, and the kit's last bin ends at
    20.2 µm.
  - It also multiplies the pair's area by 6 (MN4: 48 units of 8/16 µm).
    That weighs on VN's capacitance, and so on startup_settle, which is at
    96.9 µs against its 100 µs limit.
- A lower density ratio (K = 4) flattens the model's bowl, but brings the
  loop's zero-current state close to its operating point.

**Not done** (the next step toward the row):
- body-effect sweeps to V_S well above 0.4 V for the long bias strings.
  Attempt 4 tabled the triode lengths; these sweeps are what it lacks.
- an op of attempt 4's netlist held against the model's nodes;
- cascodes biased apart from VG, for a strong-inversion MN7;
- the pair drawn from a shorter, wider unit to keep its area. Mismatch
  (σ/μ = 0.022 against 0.025) and start-up settling would have to be held
  on the schematic for it.

tc_stretch stays unmet at 278 ppm/°C (sf). Four attempts are recorded (three
asked for). The paper's 48 ppm/°C at tt is not
reached: 250 ppm/°C at tt.
