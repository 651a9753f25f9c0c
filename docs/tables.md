# The gm/ID tables

`make tables` measures the kit's 1.8 V devices at every drawn unit of every
spec in specs/, at the five process corners and eleven temperatures, and
extracts the unified-model parameters that the solver will size with. It
also measures each unit's mismatch against inversion level (section
"Mismatch tables").

## How they are made

- **Unit list**: tables/units.sh reads the specs themselves (not the netlist
  stage, whose sizing the solver takes from these tables) into
  build/tables/units.txt, rewriting it only when its content changes. It
  lists every drawn unit, and the series strings the solver's model reads
  whole: MN3's (nu × 2), MN5's (nr × 6) and MN6's (nr × 10), kind `tri`, and
  MN7's n7 unit in strings of 4..8, kind `body` (docs/iref100n-solver.md).
- **Sweeps**: tables/run.sh runs one ngspice deck (written by tables/deck.sh)
  for each flavour and corner: ten runs, one thread each, in parallel up to
  `make -j`. A deck includes the kit's combined library
  (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER`) and
  holds every unit of its flavour at V_DS = 0.9 V (saturated), at
  V_DS = φt/2 (reset at each temperature) and at 25, 50, 100, 200 and
  400 mV, with the bulk on the source's rail, and saturated with the source
  raised 0.1, 0.2 and 0.4 V above the bulk (the body effect). A `tri` string
  takes the first seven of these; a `body` string takes the saturated sweep
  and the raised sources. V_GS runs 0..1.8 V in 2 mV steps (901 points). The deck loops the
  temperatures −40..85 °C in 12.5 °C steps inside `.control`. A pfet is
  driven with negative voltages. The run's .spiceinit is tables/spiceinit,
  the settings signoff uses for its benches (without ng_nomodcheck the ss
  pfet's Pclm < 0 is fatal).
- **Checks**: a run whose log shows an error, or whose temperature file lacks
  any of its 901 points, fails and names the run. Each run works in a
  scratch folder and is moved into place only when whole.
- **Extraction** (`ditsize tables`, src/tables.rs) writes three files:
  build/tables/params.csv (a row per unit or `tri` string, corner and temperature: n,
  V_T0, I_SQ, and the saturated-sweep cross-check n_sat, V_T0,sat,
  I_SQ,sat) and gmid_nfet.csv and gmid_pfet.csv (gm/ID against
  i_f = I_D/I_S, at 10 points a decade from 10⁻³ to 10³). It fails on a
  missing run, a short or garbled table, or a sweep without a plateau or a
  crossing.
- **Capacitance** (the delay stage's model): tables/cap.sh measures every
  drawn unit, with the diffusion the netlister gives it, at 0..1.8 V in
  50 mV steps, at −40, 27 and 85 °C, by a 1 V AC source at 1 MHz: C_gg with
  drain, source and bulk together, and the drain's capacitance with gate,
  source and bulk together. One run a flavour and corner (ten runs);
  `ditsize cap-tables` writes build/tables/cap.csv, whole or not at all. A
  gate capacitance that is not positive fails. The drain's figure is the
  kit's C_dd as it stands, which turns slightly negative at 0 V on the long
  iref100n units (nu, nr, nk, n7m, n7l); the delay stage reads it only on
  its own units, where it is positive.
- **Make dependencies** (design review R12): the runs depend on
  build/tables/units.txt, tables/deck.sh, tables/run.sh and
  tables/spiceinit, never on the binary. The specs are a prerequisite of the
  unit list; the netlist stage's lists are only an order-only one. From
  built tables, `touch src/uicm.rs && make -n tables` lists `cargo build`,
  `ditsize netlist` and `ditsize tables`, and no tables/run.sh.
- **Wall time**: with the 9 units alone,
  `rm -rf build/tables && taskset -c 2,3 make -j2 tables` printed "make
  tables: wall time 53 s" (ten runs on two cores). With the strings and the
  extra sweeps the solver needs, the same command printed "make tables:
  wall time 357 s" (run in a copy of the project beside it); the
  2 min aim is not met. With the TC study's bias units (n7m, n7l and
  their strings) and the mismatch runs, the same command in a clone of
  868d0b7 (/tmp/tbl) printed "make tables: wall time 791 s". CI ran on
  the other two cores at the time.

## The method

This is the gm/ID method that "Design and testing of a CMOS Self-Biased
Current Source" (Bolzan et al.) cites in section III-B for I_SQ. Its model
is the UICM of section II: I_D = I_S(i_f − i_r), V_P − V_S,D = φt·F(i_f,r),
V_P = (V_G − V_T0)/n.

1. gm/ID = d ln I_D / dV_GS, by central differences on the 2 mV grid.
2. In weak inversion gm/ID = 1/(nφt) at any V_DS. Leakage lowers gm/ID at the
   bottom of the sweep and inversion lowers it at the top, so the plateau is
   the sweep's largest gm/ID: n = 1/(φt·max gm/ID). A short device with a
   low threshold (the delay stage's inverter PMOS dpi, 1.68/0.15 µm, which
   carries about 26 pA at V_GS = 0 at tt, 22.5 °C) is in weak inversion from
   the first point, so its gm/ID only falls and the plateau is taken at that
   point. A largest value at the top of the sweep still fails.
3. At V_DS = φt/2, i_f = 3 is where V_G = V_T0, since F(3) = 0. There i_r
   solves F(i_r) = −1/2, so i_r = 2.1196 and
   gm/ID = (2/(nφt))·(√(1+i_f) − √(1+i_r))/(i_f − i_r) = 0.5310/(nφt).
   V_T0 is where gm/ID falls to 0.5310 of its plateau, and I_S = I_D/0.8804
   there. These constants follow from F (tables::crossing_at, test
   `the_crossings_follow_from_f`).
4. I_SQ = I_S·L/W.
5. The cross-check on the saturated sweep takes i_r = 0: the crossing is at
   2/3 of the plateau and I_S = I_D/3 there.

The test `the_method_recovers_the_model_it_assumes` draws sweeps from the
UICM with known n, V_T0 and I_S, plus a 10 fA leakage floor. The extraction
returns n within 0.3 %, V_T0 within 0.4 mV and I_S within 0.6 %.

## Hand check: nu (nfet, 8 × 16 µm), tt, 27 °C

The sweep is tests/cases/handcheck_nu_tt_27.dat, written by
`tables/handcheck.sh` with the same deck at 27 °C alone. It is worked below
from a few of its points, at V_DS = φt/2 (column i(vl_nu)) and
φt = 25.865 mV.

**n**, from the weak-inversion slope:

| V_GS (V) | I_D (A) |
|---|---|
| 0.15 | 3.0009e-12 |
| 0.20 | 1.1616e-11 |

ln(1.1616e-11 / 3.0009e-12) / 0.05 V = 1.3535 / 0.05 = 27.07 /V, so
n = 1/(0.025865 × 27.07) = **1.428**. The slopes from 0.10 to 0.15 V and
from 0.20 to 0.25 V give 26.92 and 26.97 /V: 0.15..0.20 V is the plateau.

**V_T0 and I_S**, where gm/ID = 0.5310 × 27.07 = 14.374 /V. gm/ID at each
point is taken from its neighbours 10 mV away:

| V_GS (V) | I_D (A) | gm/ID (1/V) |
|---|---|---|
| 0.56 | 6.1545e-08 | 15.563 |
| 0.57 | 7.1616e-08 | 14.748 |
| 0.58 | 8.2659e-08 | 13.938 |
| 0.59 | 9.4641e-08 | 13.145 |

The crossing lies between 0.57 and 0.58 V, at t = (14.748 − 14.374) /
(14.748 − 13.938) = 0.462. So V_T0 = 0.570 + 0.462 × 0.010 = **0.5746 V**.
There I_D = 7.1616e-8 × (8.2659/7.1616)^0.462 = 7.652e-8 A, so
I_S = 7.652e-8 / 0.8804 = 8.69e-8 A and I_SQ = I_S·L/W = 8.69e-8 × 2 =
**173.8 nA**.

| | hand | `ditsize` on the same sweep | table, tt, interpolated to 27 °C from 22.5 and 35 °C |
|---|---|---|---|
| n | 1.428 | 1.4278 | 1.4278 |
| V_T0 | 0.5746 V | 0.5745 V | 0.5745 V |
| I_SQ | 173.8 nA | 173.7 nA | 173.7 nA |

The tool's figures come from the test `the_extraction_holds_the_hand_values`
(`cargo test --release --test tables the_extraction -- --nocapture`). That
test holds the extraction within 1 % (n), 2 mV (V_T0) and 2 % (I_SQ) of the
hand values. The table's figures are from build/tables/params.csv of the
`make tables` run above; the rows at 22.5 and 35 °C are n 1.42785 and
1.42777, V_T0 0.57673 and 0.57060 V, I_SQ 171.62 and 177.39 nA.

**The sign of dV_T0/dT** is worked the same way on the table runs' own
sweeps (build/tables/runs/nfet_tt/T_-40.dat and T_85.dat, nu, V_DS = φt/2):

| | −40 °C | 85 °C |
|---|---|---|
| plateau gm/ID (50 mV secant) | 34.80 /V (0.27..0.32 V), n = 1.430 | 22.69 /V (0.04..0.09 V), n = 1.428 |
| crossing at 0.5310 of the plateau | between 0.60 (19.49 /V) and 0.61 V (18.28 /V) | between 0.54 (12.43 /V) and 0.55 V (11.85 /V) |
| V_T0 (hand) | 0.6084 V | 0.5466 V |
| V_T0 (params.csv) | 0.60824 V | 0.54648 V |

So dV_T0/dT = (0.5466 − 0.6084)/125 = **−0.49 mV/°C**: the threshold falls
as the temperature rises, as it should.

**How far the UICM goes with these parameters.** With n = 1.428,
V_T0 = 0.5746 V and I_S = 86.9 nA, the model gives the linear-region
current of the same sweep within 2 % from 0.55 to 0.80 V (1.21× at 0.45 V).
It gives the saturated current (V_DS = 0.9 V) 12..32 % low over
0.45..0.80 V. The saturated sweep's own cross-check reads n_sat = 1.450,
V_T0,sat = 0.596 V and I_SQ,sat = 293 nA, 1.69 times the linear method's
I_SQ. The gap shows that the kit's device departs from a UICM with one n:
n falls as V_G rises, and the saturated current rises with V_DS. The
primary columns are the linear method's.

## What the tables show that the solver must know

- **pfet at V_DS = 0.9 V.** The drain junction leaks about 0.9 pA. That is
  comparable to the weak-inversion channel current of the pu, pc and ps
  units, so the saturated sweep's plateau is depressed: at −15 °C the pu
  reads 28.0 /V saturated against 32.9 /V at φt/2. The kit's pfet also has a
  shoulder in gm/ID in moderate inversion (about 18..19 /V from 0.9 to
  1.05 V of V_SG at tt). The 2/3 crossing falls on that shoulder, so the
  pfet's saturated cross-check jumps with temperature (pu at tt: V_T0,sat
  1.114 V at −15 °C, 0.928 V at −2.5 °C). The primary columns are smooth in
  temperature for V_T0 (pu at tt: 1.093 V at −40 °C down to 0.866 V at 85 °C).
  The pu's I_SQ still dips (13.3 nA at −40 °C, 9.1 nA at 10 °C, 16.4 nA at
  85 °C), since the 0.531 crossing also lies near the shoulder. The pfet
  figures therefore carry more doubt than the nfet's. In iref100n the pfets
  are only the mirror.
- **nfet** (tt, params.csv): n runs from 1.36 (ns, 2 × 1 µm) to 1.50 (nk,
  0.5 × 8 µm) and moves by less than 0.5 % over temperature. V_T0 falls by
  0.36 (ns) to 0.49 (nu) mV/°C. I_SQ rises with temperature (nu: 135 nA at
  −40 °C, 197 nA at 85 °C).
- **pfet** (tt): the pfet figures are less sure. The ps unit's n spans
  1.34..1.75 over temperature, and the pfets' V_T0 falls by 1.1..1.8 mV/°C,
  three times the nfet's. The shoulder above bends both. They are tabulated
  as measured; no pfet figure enters the solver's Iref loop except through
  the mirror.
- The mismatch of each drawn unit against inversion level is in the next
  section; the budget stage that spends it is not built.

## Mismatch tables

`make tables` also writes build/tables/mismatch.csv: for every drawn unit
(the unit list's lines without a series column; the strings are skipped) and
each inversion level i_f = 0.1, 0.3, 1, 3, 10, 30, the mean and standard
deviation of ΔV_GS = V_G1 − V_G2 over 200 pairs, at tt and 27 °C.

### How they are made

- **Deck** (tables/mismatch.sh FLAVOUR UNITS, one deck a flavour): the
  kit's combined library at section `tt_mm`, which is `tt` with
  `MC_MM_SWITCH=1` (sky130.lib.spice). Each instance of
  sky130_fd_pr__nfet_01v8 or pfet_01v8 then draws its own AGAUSS(0,1,1) in
  its threshold shift (delvto), scaled by sw_mm_vth0_*/sqrt(l·w·mult)
  (continuous/models_fet.spice, continuous/models_global.spice). 200 pairs
  a unit; each device is diode-connected (gate = drain), source and bulk on
  the rail (nfet at 0 V, pfet at VDD = 1.8 V), and forced by an ideal
  current (a B source) of (W/L)·10^x nA, the same for both devices of a
  pair. One `dc` sweep takes x from −1 to 5 in steps of 0.1 (0.1 nA to
  100 µA a square, 61 currents). The same 200 pairs are measured at every
  current. This is a characterisation bench, not a block.
- **Seed**: `.options seed=20261224` (nfet deck) and `20261225` (pfet
  deck). With ngspice 45, `set rndseed` in .spiceinit did not fix the draws
  (two runs of a three-device deck with it differed) and `.options seed` did
  (two runs identical). With one seed for both decks the k-th unit of each
  flavour drew the same numbers (n7 and pc gave means and σ in the same
  ratio), hence a seed a flavour. Two complete runs of both decks gave
  byte-identical files (`cmp` of every M_<unit>.dat).
- **Runner** (tables/mismatch_run.sh FLAVOUR UNITS): ngspice with
  tables/spiceinit (one thread) in build/tables/mismatch/FLAVOUR.tmp, moved
  to build/tables/mismatch/FLAVOUR/ only when the log holds no error and
  every unit's M_<unit>.dat has 61 rows of 401 columns.
- **Make**: `make mismatch-runs`; the runs depend on build/tables/units.txt,
  tables/mismatch.sh, tables/mismatch_run.sh, tables/spiceinit and the
  kit's sky130.lib.spice, continuous/models_fet.spice,
  continuous/models_global.spice and continuous/parameters_fet_tt.spice, not
  on the gm/ID tables or the binary. build/tables/mismatch.csv is one of
  the outputs of `ditsize tables`, so `make tables` (and `make test`) wait
  for the runs.
- **Inversion levels** (src/mismatch.rs, called by `ditsize tables`): the
  runs sweep the current; the extraction places the levels. The currents
  are not computed in the deck, so the runs do not wait for params.csv and
  run beside the gm/ID runs. I_SQ of each unit at tt, 27 °C is read from
  the gm/ID extraction, linear in T between its 22.5 and 35 °C rows (as the
  hand check above). Then i_f = 10^x / I_SQ[nA], so x = log10(i_f·I_SQ), and
  each pair's ΔV_GS is interpolated linearly in x between the two sweep
  points about it. The row holds the mean and the sample standard
  deviation (n − 1). A missing or unfinished run, a missing or garbled
  file, a pair with one device, fewer than 200 pairs, a level outside the
  sweep or a non-finite value fails, naming the file, and no table is
  written.
- **Wall time**: `rm -rf build/tables/mismatch && taskset -c 2,3 make -j2
  mismatch-runs` (timed with /usr/bin/time) took 46.1 s, and 47.6 s on a
  second run. The nfet deck (8 units, 3200 devices) takes most of it, and
  nearly all of that before the sweep: the same deck cut to one current took
  84 s on one core against 88 s for the whole sweep, and held 2.6 GB
  (/usr/bin/time -v). The pfet deck, alone on one core, took 20 s and
1.0 GB (timed before its seed was changed to 20261225; the deck is
otherwise the same).

### The table

From build/tables/mismatch.csv of `rm -rf build/tables && make -j4 tables`
(all twelve runs and the extraction; it printed "make tables: wall time
604 s" on a machine shared with other jobs), byte-identical to the file the
timed runs above gave. σ(ΔV_GS) in mV at each
i_f; mean ΔV_GS at i_f = 30; the last three columns are the kit's own
coefficient for the unit's W and L, worked as in the hand check below
(nfet: with the three geometry factors; pfet: none), and the ratio of the
table's σ at i_f = 30 to it.

| unit | flavour | W × L (µm) | I_SQ (nA) | 0.1 | 0.3 | 1 | 3 | 10 | 30 | mean (mV) | geometry factor | kit √2·σ(V_T) (mV) | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| n7 | nfet | 1 × 2 | 129.3 | 4.426 | 4.426 | 4.430 | 4.435 | 4.443 | 4.459 | +0.163 | 1.272 | 4.270 | 1.044 |
| n7l | nfet | 0.42 × 16 | 155.7 | 2.852 | 2.853 | 2.854 | 2.854 | 2.854 | 2.857 | −0.182 | 1.553 | 2.844 | 1.005 |
| n7m | nfet | 0.42 × 8 | 144.7 | 4.358 | 4.359 | 4.362 | 4.365 | 4.370 | 4.383 | +0.228 | 1.573 | 4.072 | 1.077 |
| nc | nfet | 2 × 4 | 167.5 | 1.842 | 1.842 | 1.844 | 1.847 | 1.852 | 1.864 | −0.047 | 1.103 | 1.850 | 1.007 |
| nk | nfet | 0.5 × 8 | 142.1 | 3.259 | 3.260 | 3.262 | 3.265 | 3.270 | 3.284 | −0.000 | 1.474 | 3.498 | 0.939 |
| nr | nfet | 1 × 12 | 155.5 | 1.616 | 1.617 | 1.618 | 1.620 | 1.624 | 1.634 | +0.125 | 1.211 | 1.659 | 0.985 |
| ns | nfet | 2 × 1 | 120.4 | 4.076 | 4.076 | 4.077 | 4.080 | 4.083 | 4.090 | −0.157 | 1.179 | 3.958 | 1.033 |
| nu | nfet | 8 × 16 | 173.7 | 0.406 | 0.406 | 0.406 | 0.407 | 0.408 | 0.411 | +0.010 | 0.991 | 0.416 | 0.989 |
| pc | pfet | 8 × 1 | 8.5 | 2.851 | 2.852 | 2.853 | 2.854 | 2.856 | 2.860 | −0.242 | 1.000 | 2.928 | 0.977 |
| ps | pfet | 0.42 × 20 | 23.4 | 2.963 | 2.964 | 2.967 | 2.969 | 2.968 | 2.959 | −0.166 | 1.000 | 2.857 | 1.036 |
| pu | pfet | 5 × 10 | 9.8 | 1.178 | 1.179 | 1.180 | 1.180 | 1.181 | 1.184 | −0.018 | 1.000 | 1.171 | 1.011 |

What it shows:

- **σ(ΔV_GS) hardly moves with inversion level** (at most 1 % from
  i_f = 0.1 to 30). The kit's mismatch for these two devices is a threshold
  term alone: the oxide-thickness term is commented out in
  models_fet.spice and there is no current-factor term. So these tables
  carry no β mismatch, which on silicon raises σ(ΔV_GS) in strong
  inversion; a budget built on them inherits that.
- **Every unit lies within 8 % of the kit's coefficient** (ratios 0.94 to
  1.08). With 200 pairs the standard error of a σ is 1/√(2·199) = 5.0 %.
- **The nfet's geometry factors multiply the mismatch term too**: delvto =
  swx_vth·(0.008·8/l + 0.992)·(0.035·7/w + 0.965)·(0.001·56/(w·l) + 0.999),
  and swx_vth holds the AGAUSS term. At W = 0.42 µm this is about 1.55, so
  the narrow units (n7m, n7l, nk) carry about 1.5 times the σ that
  A/√(WL) alone gives. The pfet's factors multiply only the corner shift.
- The means lie within 1.2 standard errors (σ/√200) of zero.

### Hand check: σ(ΔV_T) of nu from the kit's coefficient

The threshold term of sky130_fd_pr__nfet_01v8 (continuous/models_fet.spice):

    swx_vth = sw_vth0_sky130_fd_pr__nfet_01v8
            + sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
            + sw_vth0_sky130_fd_pr__nfet_01v8_mc
    delvto  = swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)

with sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-3 (models_global.spice,
"Nmos VT"), mismatch_factor = 1 and MC_MM_SWITCH = 1 in `tt_mm`, l and w in
µm (`.option scale=1.0u`), mult = 1. AGAUSS(0,1.0,1) has σ = 1.

For nu, W = 8 µm, L = 16 µm:

- √(W·L) = √128 = 11.314; 3.356 mV / 11.314 = 0.29663 mV.
- Geometry factors: 0.008·8/16 + 0.992 = 0.996; 0.035·7/8 + 0.965 =
  0.995625; 0.001·56/128 + 0.999 = 0.9994375; product 0.99108.
- σ(V_T) = 0.29663 × 0.99108 = 0.29399 mV; a pair: σ(ΔV_T) = √2 × 0.29399
  = **0.4158 mV**.

| | hand | table (i_f = 30, 200 pairs) |
|---|---|---|
| nu σ(ΔV_GS) | 0.4158 mV | 0.4112 mV (−1.1 %) |

The table's figure is from the same build/tables/mismatch.csv. The test
`the_table_holds_the_hand_value` (tests/mismatch.rs) reads that file and
holds nu's σ at i_f = 30 within 20 % of 0.4158 mV; it fails, naming
`make tables`, when the file is missing.
