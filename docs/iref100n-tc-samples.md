# iref100n: the TC under mismatch

The tc row held on the nominal device at every corner, but mismatch tilts
Iref(T). On the sizing before this change, 7 of the 60 samples of a Monte
Carlo at tt (seed 1) read above 300 ppm/°C, and the binding row tc_samples
read 344.1 ppm/°C on the schematic and 368.9 ppm/°C after extraction. We
built a TC budget per mismatch source, and moved area to where the budget
pointed.

## The TC budget

An offset in a device's V_GS is flat in temperature, but its weight on Iref
is not. In the PTAT pair it adds a constant to a voltage that grows with T,
and in a mirror it shifts ln K, whose share of Iref changes with the CTAT
part. Either way the ends of Iref(T) move apart, so the budget works on the
tilt, (I(85) − I(−40)) / (mean × 125 °C), the signed part of the box TC.
`ditsize budget` takes each device's d tilt / d V_GS from the table model at
the 11 temperatures, multiplies it by the device's σ(V_GS) from the mismatch
tables, and adds the sources as a root sum of squares. The box TC of a
bowl with a tilt t added is close to the bowl's own TC plus |t|/2, so the
budget turns σ(tilt) into the mean and σ of the box TC by quadrature over
the tilt's normal spread on ngspice's nominal curve (budget::tc_spread; the
flat-curve case is worked out in a comment of tests/budget.rs).

On the sizing before this change (commit af84511, `make budget`):

| source | σ of the tilt (ppm/°C) | share |
|---|---|---|
| PMOS mirror | 56.0 | 64 % |
| PTAT pair | 34.7 | 25 % |
| bias device MN7 | 15.8 | 5 % |
| self-cascode pair MN5/MN6 | 13.4 | 4 % |
| output mirror | 11.0 | 2 % |
| total | 69.9 | |

Against the 60-sample Monte Carlo of the tc bench (seed 1), the budget's
σ(tilt) was 1.02× the samples' and its σ(box TC) 26.4 against 22.3 ppm/°C
(1.18×). The two largest tilt sensitivities, MPB and MN3, were within 3 %
of ngspice sweeps with a 1 mV source at the gate. docs/iref100n-mismatch.md
holds the budget of the present sizing.

## Candidates

Each candidate was sized by `ditsize solve` and `ditsize centre` on tables
that held its units, then run on the schematic with `signoff sim` (tc at
the five corners, tc with 60 samples at tt and seed 1, startup at the five
corners and three temperatures). These runs used scratch copies of the spec
and of signoff/iref100n.toml, which are not committed. Model figures are
σ(tilt) and the worst box TC of the table model over the corners.

| candidate | σ(tilt), model | worst TC, model | tc, 5 corners | tc_samples (the row's 30) | 60 samples: mean / σ / worst | startup_settle, worst |
|---|---|---|---|---|---|---|
| before (pu 5 × 10, MN3 1 × 2 at i_f = 2.3) | 70.1 | 256 | 249..277 | 344.1 | 270.0 / 22.3 / 338.4 | 96.7 µs |
| pu 10 × 20, MN3 2 × 4 (i_f = 2.3), MN7 2 × 8 | 41.3 | 224 | 226..259 | 279.0 | 236.9 / 13.3 / 271.8 | 296 µs |
| mirror strings 3 × 6 and 6 × 6, MN3 2 × 4, MN7 2 × 8 | 46.2 | 224 | 226..259 | 285.3 | 243.7 / 18.1 / 287.8 | 205 µs |
| MN3 2 × 4 (i_f = 2.3), MN7 2 × 8 | 61.8 | 224 | 226..259 | 297.7 | 246.5 / 19.4 / 306.3 | 173 µs |
| MN3 4 × 4 (i_f = 1.15), MN4 16, MN7 1 × 6 | 56.4 | 195 | 183..205 | 258.6 | 204.9 / 17.1 / 255.5 | 223 µs |
| the same with MS2 of 3 units (chosen) | 56.4 | 195 | 183..205 | 258.6 | 204.9 / 17.1 / 255.5 | 135 µs |

The mirror is the largest source, but it is also the start-up's slowest
node. VP carries the mirror's gates, and its time constant is about two
thirds of the loop's (docs/iref100n-startup.md, section 2), so four times
the mirror's area took startup_settle from 97 to 296 µs. The PTAT pair sits
on VN, whose share of the loop's time constant is a third of VP's, so its
area costs far less settling.

MN3 as four strings of four units halves the pair's tilt, and at i_f = 1.15
the pair is deeper in weak inversion, where the loop's mapping onto MN7's
inversion level is less convex. The nominal box TC fell by about 60 ppm/°C
at every corner, which the budget cannot see (it is the bowl, not the
spread). That drop, not a smaller spread, is what gives tc_samples its
margin.

With VN four times as heavy the kick released too early at 85 °C, and the
core came up from below in 202..223 µs at tt, ss and sf. MS2, the sense
that releases the kick once VN rises, went from 8 to 3 units. A grid of 2, 3
and 4 units gave a worst settle of 151, 135 and 141 µs, and 3 was kept for
the least worst case.

## The chosen sizing

| device | before | after |
|---|---|---|
| MN3, MNO | 1 string of 2 nu units (i_f = 2.3) | 4 strings of 4 nu units (i_f = 1.15), `[solver] ptat_if = 1.15`, `pair_units = 16` |
| MN4 | 8 nu units | 16 nu units |
| MN7 | 2 strings of 7 n7 units | 1 string of 6 (drawn by the solver) |
| triode unit nr | 12.77 µm | 12.43 µm (drawn by the solver) |
| MS2 | 8 ns units | 3 ns units |

The core's gate area grows from 3 830 to 8 407 µm² (the budget's area
column, docs/iref100n-mismatch.md): the PTAT pair from 1 280 to 4 096 µm²
and the output mirror from 256 to 2 048 µm². The block grows from 64 318 to
83 487 µm² (`ditsize assemble`).
The figures after extraction are in docs/iref100n.md.

docs/tc-study.md was made on the sizing before this change. `make study` on
the new spec stops at its top-ranked candidate, whose ngspice sweep at fs
finds the loop's zero state at −40 °C (Iref −33 pA), so the study's report
has not been regenerated.

