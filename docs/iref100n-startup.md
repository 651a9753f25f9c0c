# iref100n start-up: why it settled late, and the fix

The specification row **startup_settle** (signoff/iref100n.limits.toml) asks
that on a 10 µs supply ramp Iref stay within ±5 % of Iref(1 ms) from 200 µs
on, at every corner and at −40, 27 and 85 °C. The design-review finding D3
("t95 is taken on the start-up overshoot", design review of the plan,
section "Findings since the plan") showed that startup_time was met on an
overshoot. This page gives the cause with numbers, the change, and the
figures after it.

The figures below are those of the start-up change itself (nr at 12.79 µm). The solver has since drawn nr at 12.77 µm (docs/iref100n-solver.md); the current start-up figures are in docs/iref100n.md, and they differ from these by less than 1 µs and 0.01 in ipeak_ratio.

Runs named below:

- **signoff**: `signoff run signoff/iref100n.toml` on this change
  (build/signoff/iref100n/spec/values.csv, and each run's run.log for figures
  that no row judges, such as ipeak_ratio).
- **settle**: `signoff sim signoff/iref100n.toml settle --corner C [--at temp=T]`
  (benches/settle.sp).
- **opdump**: `signoff sim signoff/iref100n.toml opdump --schematic --corner C [--at temp=T]`
  (benches/opdump.sp, written by docs/startup/hand_tau.py from views/iref100n/iref100n.spice),
  then `python3 docs/startup/hand_tau.py tau build/signoff/iref100n.sim.opdump/spec/opdump/tt/run.log`.
- **scratch**: the committed benches (startup.sp, settle.sp, opdump.sp, op.sp,
  tc.sp, line.sp) run by ngspice in a scratch folder outside the repository, on
  the schematic netlist of the commit before this change (5201147) or of a
  candidate sizing, with the header that signoff writes (models, corner,
  temperature, the same .spiceinit). Extra probe lines (VP after 12 µs, the
  current of MS3, the time X last sits above 0.5 V) were added to a copy of
  startup.sp there. These runs are not reproduced by a committed command; the
  final figures all come from the signoff, settle and opdump runs.

## 1. Before: what the start-up did (commit 5201147)

The start-up was MS1 (a 0.42/20 µm PMOS, 16 in series, gate at VSS: a weak
pull-up of node X), MS2 (2/1 µm NMOS, gate at VN, pulling X down once the
core runs) and MS3 (2/1 µm NMOS, gate at X, pulling VP to VSS).

Scratch runs on the old schematic, 10 µs ramp, 1.8 V, five corners × −40/27/85 °C:

| what | value |
|---|---|
| MS3's peak pull on VP | 31..58 µA |
| VP, lowest after 12 µs (operating point 0.675 V at tt 27 °C) | 0.011..0.040 V: pulled to the rail |
| X last above 0.5 V (MS3 released) | 15.0..17.8 µs |
| Iref peak | 2.3..16.5 µA, 22..172× Iref(1 ms), largest at 85 °C |
| Iref / Iref(1 ms) at 20, 50, 100 µs (tt 27 °C) | 11.0, 2.89, 1.48 |
| tsettle (last time outside ±5 %) | 210..264 µs (worst ss 85 °C) |

Two things add up. The kick is unlimited: MS3 is a strong device, and VN
(which MS2 senses) answers only once the PMOS mirror has charged it, so MS3
holds VP at the rail until 15..18 µs, by which time the core carries tens of
times its final current. And the core then relaxes slowly: the settle bench
gives a time constant of 65..82 µs on the old schematic (scratch, 5 corners ×
3 temperatures; 74.9 µs at tt 27 °C). From 11× at 20 µs a single pole of
75 µs needs about τ·ln(10/0.05) ≈ 400 µs; the large-signal decay is faster
at high current (more gm), which is why 210..264 µs was seen, but the last
factor of ten is the small-signal τ.

## 2. What sets τ

The loop has three high-impedance nodes: VP (the PMOS mirror gates, driven by
branch B's PMOS diode), VN (MN3's diode) and VG (the MN7/MN6 diode stack of
branch C). At the operating point the loop gain T (the fraction of a current
step in branch B that comes back round the loop) is close to one, and the
closed loop is slower than the open nodes by 1/(1−T):

    τ ≈ (C_P/g_P + T_N·C_N/g_N + T_G·C_G/g_G) / (1 − T),   T = T_N + T_G

with C the gate capacitance on each node, g each node's diode conductance,
and T_N, T_G the parts of T that go through VN and VG (T_N = g_A·a_N/(g_N·g_P),
T_G = g_C·a_G/(g_G·g_P); g_A, g_C the mirror transconductances of branches A
and C, a_N, a_G the transconductances of branch B's NMOS stack from VN and VG).
docs/startup/hand_tau.py works these from every unit's gm, gds, gmbs and cgg
at the operating point (opdump), reducing each series stack stage by stage.
It also gives the slowest pole of the three-node model, as a check on the
single-pole sum.

Hand estimate against the settle bench, tt, 27 °C, 1.8 V:

| | old schematic (5201147) | this change |
|---|---|---|
| C_P / g_P | 16.03 pF / 1.274 µS = 12.58 µs | 8.40 pF / 2.505 µS = 3.35 µs |
| C_N / g_N | 4.93 pF / 1.963 µS = 2.51 µs | 7.21 pF / 1.961 µS = 3.68 µs |
| C_G / g_G | 5.31 pF / 0.709 µS = 7.49 µs | 4.36 pF / 0.708 µS = 6.15 µs |
| T (T_N + T_G) | 0.801 (0.326 + 0.475) | 0.801 (0.326 + 0.476) |
| 1/(1−T) | 5.03 | 5.04 |
| τ, single-pole sum (hand) | 85.3 µs | 37.7 µs |
| τ, slowest pole of the three-node model | 87.1 µs | 40.9 µs |
| τ, settle bench (simulated) | 74.9 µs (scratch) | 37.4 µs (settle) |
| hand / simulated | 1.14 | 1.01 |

The old-schematic column is from the same two decks run in the scratch folder
on the old netlist. The hand estimate is within 15 % of the simulated τ in
both; a factor of two would show at once. On the old schematic VP carries
two thirds of τ: 24 PMOS units of 8 × 16 µm (3 072 µm² of gate) charged by
one 100 nA diode of gm/I ≈ 13 /V.

## 3. The change

The loop gain was left alone (it is tied to the TC null, docs/iref100n-first-sizing.md),
and the nodes were made faster and the kick weaker:

1. **Branch B doubled.** MPB, MPBC, MN2, MN4, MN5a and MN5b take twice their
   strings: two copies of branch B in parallel. Every node voltage, Iref and
   the TC are unchanged (each copy carries the old branch current at the old
   current densities); g_P doubles while C_P grows from three to four
   mirror-device sizes. The PTAT pair's current-density ratio stays 8
   (S4/S3 = 16 under a 2:1 mirror): specs/iref100n.toml's `ptat_ratio` is now
   that density ratio, and `circuit::check` refuses a sizing whose
   (S4/S3)/(S_MPB/S_MPA) differs from it or whose self-cascode tops are not
   ratioed like the bottoms (tests `ptat_ratio_disagrees_with_the_sizing`,
   `mirror_tops_must_follow_the_bottoms`). Cost: one more 100 nA branch in
   Idd. Mismatch falls (MPB, MN4 and MN5 have twice the area), from 0.021 to
   0.016 in a scratch 30-sample run.
2. **Smaller PMOS mirror units.** pu from 8 × 16 µm to 5 × 10 µm (same W/L,
   39 % of the gate): C_P from 16.0 to 8.4 pF. This spends the mismatch that
   step 1 gained: σ/μ = 0.022 (signoff, 30 samples), under the 0.025 that the
   issue keeps as the design's own bound and the row's 0.0333.
3. **Small cascode units.** MN1, MN2 and MNOC move from nu (8 × 16 µm) to a
   new unit nc (2 × 4 µm, the same W/L, a sixteenth of the gate): about 2 pF
   less on VG. The cascodes' mismatch reaches Iref only through their output
   conductance.
4. **A weak kick with a firmer release.** MS3 becomes two 0.5 × 8 µm NMOS in
   series (new unit nk): its pull on VP peaks at 1.6..3.0 µA instead of
   31..58 µA, and VP goes no lower than 0.30..0.55 V. MS2 becomes eight 2/1
   units in parallel, so X falls at 19.5..25.4 µs, soon after VN rises. MS1 is
   unchanged.

Steps as tried, scratch runs, 1.8 V (τ from settle.sp where given at tt/ss 27 °C; the
first rows used an earlier fit at 200..300 µs, marked *):

| sizing | τ tt 27 / ss 85 °C | worst tsettle (runs) | peak / final | σ/μ (30) |
|---|---|---|---|---|
| old (5201147) | 74.9 / 82.4 µs | 264 µs (5 corners × 3 T) | up to 172× | 0.021 |
| + branch B doubled | 66.1* / 73.4* µs | 224 µs (tt, ss × 27/85) | 24× | 0.016 |
| + cascodes on nc | 58.5* / 65.0* µs | 205 µs (5 corners × 27/85) | 22× | 0.016 |
| + pu 6 × 12 µm | 43.2* / 48.4* µs | 155 µs (5 corners × 27/85) | 15× | 0.019 |
| + pu 5 × 10 µm, MS3 0.5/20 × 2, MS2 2/1 | 37.4 / 42.0 µs | 113 µs (5 × 3) | 1.88× | 0.022 |
| + MS3 0.5/8 × 2, MS2 16/1 (this change) | same | 96.5 µs (5 × 3) | 1.51× | 0.022 |

A grid of MS2 (1/1, 2/1, 4/1, 8/1, 16/1, 2/4 µm) against MS3 (0.5 µm wide,
5..20 µm long, one or two in series) set the last row: a stronger kick
overshoots at −40 °C, a weaker one approaches from below at 85 °C and waits
on τ. Tried and dropped: MS3 as 0.42/20 µm NMOS, whose operating point
does not converge at ss (NaN node voltages in the scratch run); MS1 with 24
units in series (less static current, but 173 µs at ss, 85 °C, 1.62 V);
narrower triode units nr (0.7 × 8.95 and 0.5 × 6.4 µm) that cut τ to 30 and
28 µs but move the TC to 321 and 597 ppm/°C at tt.

The settling depends on VG's capacitance: 0.5 pF more on VG (a scratch run
with a capacitor added to the final schematic) turns the −40 °C overshoot
into an undershoot at 85 °C and the worst tsettle goes from 96 to 155 µs; 1 pF
more gives 212 µs. The whole-block layout must keep VG's wiring short; its
extraction is the check (not run: the block is not laid out whole).

## 4. After: figures on the schematic

From **signoff**, 10 µs ramp, corner VDD 1.8 V:

| corner | tsettle −40 / 27 / 85 °C (µs) | ipeak_ratio −40 / 27 / 85 °C | t95 −40 / 27 / 85 °C (µs) |
|---|---|---|---|
| tt | 92.3 / 71.2 / 72.2 | 1.46 / 1.13 / 1.00 | 23.6 / 28.2 / 72.2 |
| ss | 97.3 / 69.9 / 85.3 | 1.43 / 1.10 / 1.00 | 25.9 / 31.4 / 85.7 |
| ff | 88.2 / 71.0 / 60.2 | 1.49 / 1.15 / 1.00 | 21.7 / 25.7 / 60.7 |
| sf | 90.4 / 60.0 / 84.8 | 1.38 / 1.08 / 1.00 | 24.5 / 29.6 / 85.0 |
| fs | 93.8 / 78.1 / 57.3 | 1.53 / 1.17 / 1.00 | 22.9 / 27.2 / 57.7 |

startup_settle on the schematic: 57.3..97.3 µs, at most 200; the aim of
100 µs with a peak under 3× is reached at 1.8 V. At 85 °C the current now
comes up from below (ipeak_ratio 1.00), so t95 is later (57.7..85.7 µs) but is
a settled reading.

Same run, the stretch row startup_supply (1.62 and 1.98 V at −40 and 85 °C;
figures from each run's log): tsettle 31.5..149.9 µs. At 1.98 V and −40 °C
the overshoot is 1.92..2.05× and tsettle 95.6..105.6 µs; at 1.62 V and 85 °C
the approach from below takes 126.4..149.9 µs. The 100 µs aim is not reached
there; no row asks for it (startup_settle is at the corner VDD).

**Slow ramp** (project row startup_slow, benches/startup_slow.sp, 1 ms
ramp, Iref read at 3 ms; signoff): the start-up fires at every corner at
1.62 and 1.98 V and −40 and 85 °C: Iref(3 ms) = 95.0..110.0 nA (limit ≥ 50),
t95 = 0.76..1.04 ms from the start of the ramp (the current follows the
supply up), no overshoot (peak 95.0..110.1 nA).

**ipeak_ratio against a hand calculation** at one point: tt, −40 °C (signoff, run.log of
startup/tt_temp_-40): ipeak_na = 149.159 and Iref(1 ms) = 102.3966 nA give
149.159 / 102.3966 = 1.4567, as printed (1.45668).

**τ over corners** (settle): 33.3 / 37.4 / 39.8 µs at tt −40 / 27 / 85 °C;
ss 35.1 / 39.4 / 41.9; ff 31.6 / 35.6 / 37.9; sf 33.7 / 37.7 / 40.1;
fs 32.9 / 37.1 / 39.5 µs (old schematic, scratch: 64.6..82.4 µs).

## 5. The start-up's static current

MS1 is unchanged and still draws its current once the core runs (MS2 holds X
near VSS; MS3's leakage is 15 fA at tt 27 °C). From **opdump** at 85 °C,
ims1_na (MS1's current) and idd_na:

| corner | MS1, 85 °C | Idd, 85 °C | Iref, 85 °C |
|---|---|---|---|
| tt | 32.5 nA | 442.9 nA | 102.6 nA |
| ss | 28.4 nA | 411.5 nA | 95.8 nA |
| ff | 36.8 nA | 475.0 nA | 109.6 nA |
| sf | 29.1 nA | 439.3 nA | 102.6 nA |
| fs | 36.2 nA | 446.5 nA | 102.6 nA |

Check by a second sum: Idd = 4 × Iref + I(MS1) (branches A and C carry
Iref, branch B twice it): 4 × 102.61 + 32.54 = 443.0 nA at tt against 442.94
printed. The new start-up draws no less than the old one (MS1 is the same
device: 33.3 nA at tt 27 °C before and after); Idd grew by the doubled
branch B, from 316..366 to 411..475 nA at 85 °C, under the 500 nA of the idd
row with 25 nA to spare at ff.

## 6. Not done

- The whole-block layout, and so extraction of the start-up and of VG's
  wiring (section 3): startup_settle stays pending until then.
- No mismatch Monte Carlo of the start-up transient; the mismatch row runs
  the op bench only.
- The scratch runs of sections 1 and 3 are not reproducible from a committed
  command (they used copies of the committed decks with probe lines added).
