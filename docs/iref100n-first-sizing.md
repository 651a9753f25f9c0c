# iref100n: first transistor-level sizing (ngspice operating points)

Status: the sizing in specs/iref100n.toml is the **resize of section 8**
(candidate C7). It meets every binding row on the schematic in its own
scratch runs and in `signoff run signoff/iref100n.toml` (benches op, line,
tc, startup; see docs/iref100n.md), but not the 200 ppm/°C TC design target.
Sections 1–7 record the first sizing, which missed mismatch (σ/μ 6.05 %
against a row of 3.33 % and a target of 2.5 %) and the TC row at sf (362) and
fs (309); section 6 says why, and section 8 what changed.

All runs were schematic-level (no extraction), with ngspice-45, one thread per run
(`set num_threads=1`) and the kit's combined library
`/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice` (section named per row).
The first sizing's final block netlist with its op/temperature/supply bench is
committed as docs/first-sizing/final_block.sp. The other scratch decks of this run (unit
characterisation, sweeps, the Monte Carlo and transient runs, named below by
their scratch paths under /tmp/sizing/) were not committed, so their figures
stand here as a record only; the project's own benches (benches/*.sp, run by
`signoff run`) re-measure what the specification binds.

## 1. Topology

This is the resistorless beta multiplier of "A Compact Untrimmed 48ppm/°C All
MOS Current Reference Circuit" (Monga and Halonen), section II, Fig. 1. Three
core branches are fed by a PMOS self-cascode mirror. In each branch both
gates are at VP and the bodies at VDD. The top devices (MPA, MPB, MPC) are
long and narrow. The cascodes (MPAC, MPBC, MPCC) are short and wide, so the
composite is a low-voltage cascode biased by the core itself. MPBC's drain is
VP (the diode branch). Branch A is the NMOS cascode MN1 (gate VG) over MN3,
whose gate VN is taken at MN1's drain. Branch B is MN2 (gate VG) over MN4
(gate VN) over the self-cascode composite MN5 = MN5b + MN5a (gates at VG,
triode), and MN4's source is V_DS5. Branch C is the diode MN7 (gate = drain =
VG, saturated) over the composite MN6 = MN6b + MN6a (gates at VG, triode).
The output MNO (gate VN) with its cascode MNOC (gate VG) sinks Iref from IOUT,
which the bench holds at 0.9 V. The start-up works like this: MS1 (a long
pfet with gate at VSS) pulls X up while the core is off. X then turns on MS3,
which pulls VP down. Once the core is on, VN turns MS2 on, which holds X at
about 3 mV and turns MS3 off. All NMOS bodies are at VSS. No ideal element is
inside the block.

## 2. Hand derivation with sky130 numbers (Monga and Halonen, section II-B)

### Unit parameters

These come from ngspice `dc` sweeps at |V_DS| = 1 V, tt. The deck is
/tmp/sizing/decks/char_fin_tt.sp. n comes from the peak subthreshold slope.
V_T0 and I_SQ come from the gm/ID method: V_T0 is the V_GS where gm/ID = 2/3
of its peak (i_f = 3), and I_SQ = I_D/(3·S) there.

| unit | T | n | V_T0 (V) | I_SQ (nA/□) | V_GS at 100 nA (V) |
|---|---|---|---|---|---|
| NU nfet 4/16 (MN1–4, MNO, MNOC) | −40 / 27 / 85 °C | 1.481 / 1.474 / 1.473 | 0.626 / 0.604 / 0.584 | 204 / 311 / 377 | 0.608 / 0.559 / 0.520 |
| NR nfet 1/7.2 (MN5, MN6) | −40 / 27 / 85 °C | 1.530 / 1.519 / 1.516 | 0.636 / 0.618 / 0.606 | 188 / 289 / 378 | 0.648 / 0.607 / 0.576 |
| N7 nfet 0.8/2 (MN7) | −40 / 27 / 85 °C | 1.467 / 1.457 / 1.454 | 0.642 / 0.624 / 0.604 | 136 / 252 / 330 | 0.621 / 0.567 / 0.522 |

The same method does not give usable pfet numbers: the pfet subthreshold
slope has a kink. So the pfets are described by their operating point below.
At 50 nA per unit, tt 27 °C, a PU unit's upper stage has |V_GS| = 1.075 V and
BSIM vth = 1.05 V.

### Loop checks

Measured values come from the op of final_block.sp at tt, 27 °C, 1.8 V.

- **Eq. (7), PTAT loop V_GS3 = V_GS4 + V_DS5:** 0.5621 = 0.4883 + 0.0738 V
  (exact KVL).
- **Eq. (9), V_DS5 = η·φt·ln(S4/S3) with S4/S3 = 8 and η = n = 1.474:** this
  gives 79.3 mV at 27 °C. ngspice gives **73.8 mV**.
  - At −40 / 85 °C eq. (9) gives 61.9 / 94.5 mV; ngspice gives 61.4 / 85.9 mV.
  - The bulk sits at VSS (design review R2), so the bulk-referenced UICM
    applies: V_DS5 = φt·[F(i_f3) − F(i_f4)].
  - With i_f3 = 100 nA/(0.25·311 nA) = 1.29 and i_f4 = 0.161, that gives
    60.1 mV. Deep weak inversion would give φt·ln 8 = 53.8 mV.
  - MN3 is in moderate inversion (i_f ≈ 1–2 over temperature).
  - V_DS5 grows less than PTAT: ×1.40 from −40 to 85 °C, against ×1.54 for T.
- **Eq. (4), triode MN5: Iref = Kn·S5·(V_G − V_TH5)·V_DS5.**
  - Inputs: S5 = 1/21.6 (three 1/7.2 units in series), V_G = 0.7246 V,
    V_TH5 = 0.541 V (BSIM vth of MN5a), V_DS5 = 73.8 mV.
  - Solved for the effective Kn: 160 µA/V², or 200 µA/V² with the
    (V_G − V_TH − V_DS/2) form.
  - The same check on MN6 (S6 = 1/28.8, V_DS6 = 125.9 mV) gives 208 µA/V²
    with the V_DS/2 form. So the two triode devices agree at about
    200 µA/V².
- **Eq. (1), V_GS5 = V_DS6 + V_GS7:** 0.7246 = 0.1259 + 0.5988 V (exact KVL).
- **Eqs. (2) and (5) (square law for MN7) do not apply here.**
  - MN7 sits at V_GS7 = 0.599 V with BSIM vth = 0.600 V, i.e. at
    i_f7 ≈ 100/(0.4·252) ≈ 1.0 (moderate inversion).
  - The square-root term of eq. (2) is therefore about 0. Eq. (5) then gives
    V_G ≈ (V_TH7 + V_TH6)/2 = 0.576 V; ngspice gives 0.7246 V.
  - This is why the tool's solver uses the UICM (architecture section 4).
    Eq. (13) is usable only as a cross-check.
- **TC null (eq. (13) and design review R1).**
  - If every loop device came from one unit, Iref would simply follow I_SQ(T).
  - The CTAT term comes from the threshold offset between MN7 and MN5/MN6,
    i.e. the (V_TH6 − V_TH7) and (2V_TH5 + V_TH7 − 3V_TH6) terms of eq. (13).
  - In sky130 the offset that helps is MN7 both **narrow and short** (0.8/2)
    against wide, long NR units (1/7.2).
  - Making NR narrow too (0.7 or 0.5 µm) turns the TC strongly PTAT (700–1600
    ppm/°C, sweep s5.py/tcall.py "d").
  - At MN7 W = 1 µm the box TC at tt is ≥ 328 ppm/°C for every unit L tried
    (1.8–2.5 µm; sweep "c").

## 3. Device sizes (integer unit transistors)

m is the number of parallel units and s the number of series units. The
device W/L is m·W / (s·L).

| device | unit | unit W (µm) | unit L (µm) | m | s | units | nets (D G S B) |
|---|---|---|---|---|---|---|---|
| MPA | PU pfet | 4 | 16 | 2 | 2 | 4 | pa VP VDD VDD |
| MPB | PU pfet | 4 | 16 | 2 | 2 | 4 | pb VP VDD VDD |
| MPC | PU pfet | 4 | 16 | 2 | 2 | 4 | pc VP VDD VDD |
| MPAC | PC pfet | 8 | 1 | 2 | 1 | 2 | VN VP pa VDD |
| MPBC | PC pfet | 8 | 1 | 2 | 1 | 2 | VP VP pb VDD |
| MPCC | PC pfet | 8 | 1 | 2 | 1 | 2 | VG VP pc VDD |
| MN1 | NU nfet | 4 | 16 | 2 | 1 | 2 | VN VG na VSS |
| MN3 | NU nfet | 4 | 16 | 1 | 1 | 1 | na VN VSS VSS |
| MN2 | NU nfet | 4 | 16 | 4 | 1 | 4 | VP VG nb VSS |
| MN4 | NU nfet | 4 | 16 | 8 | 1 | 8 | nb VN x5 VSS |
| MN5b | NR nfet | 1 | 7.2 | 1 | 1 | 1 | x5 VG m5 VSS |
| MN5a | NR nfet | 1 | 7.2 | 1 | 2 | 2 | m5 VG VSS VSS |
| MN6b | NR nfet | 1 | 7.2 | 1 | 2 | 2 | x6 VG m6 VSS |
| MN6a | NR nfet | 1 | 7.2 | 1 | 2 | 2 | m6 VG VSS VSS |
| MN7 | N7 nfet | 0.8 | 2 | 1 | 1 | 1 | VG VG x6 VSS |
| MNO | NU nfet | 4 | 16 | 1 | 1 | 1 | no VN VSS VSS |
| MNOC | NU nfet | 4 | 16 | 2 | 1 | 2 | IOUT VG no VSS |
| MS1 | PS pfet | 0.42 | 20 | 1 | 16 | 16 | X VSS VDD VDD |
| MS2 | NS nfet | 2 | 1 | 1 | 1 | 1 | X VN VSS VSS |
| MS3 | NS nfet | 2 | 1 | 1 | 1 | 1 | VP X VSS VSS |

- **Unit counts:** 44 units in the core. The start-up adds 16 series PS units
  plus 2 NS units.
- **Ratios:**
  - S4/S3 = 8.
  - MNO : MN3 = 1 : 1.
  - MNOC = MN1, so V(no) tracks V(na) within 1 mV at every corner.
  - Mirror composite: α = 1 + S_casc/S_top = 1 + 16/0.25 = 65.
- **Drawn gate area:** core about 2.02 × 10³ µm² (PU 768, NU 1152, PC 48, NR 50, N7 1.6 µm²). The start-up adds 138 µm².
- **Layout notes:**
  - MN7's unit L = 2 µm sits on a kit bin boundary (1–2 / 2–4 µm). TC moves
    non-monotonically across it: 1/1.8 and 1/2.2 were both worse than 1/2.0.
    Check this again after layout.
  - The width of MN7 relative to NR is set by TC (section 2). The kit's corner
    V_T shift scales with (0.035·7/W + 0.965), so a narrower MN7 also moves
    the TC more at sf and fs. That is the origin of the sf/fs miss (section 6).

## 4. Operating point and region margins

These come from final_block.sp and the same netlist in /tmp/sizing/final_runs.py
(all five corners at −40, −20, 0, 27, 50, 70, 85 °C and 1.62, 1.8, 1.98 V).
Device vdsat values are from the BSIM op in /tmp/sizing/decks/opfinal.sp (tt).

| quantity | tt 27 °C 1.8 V | tt −40 °C 1.62 V | worst of 5 corners at −40 °C 1.62 V |
|---|---|---|---|
| Iref (nA) | 100.06 | 102.88 | — |
| VP / VN / VG (V) | 0.689 / 0.562 / 0.725 | 0.408 / 0.612 / 0.752 | VP 0.372 (sf) |
| V_DS5 / V_DS6 (mV) | 73.8 / 125.9 | 61.4 / 102.6 | — |
| MN5, MN6 overdrive V_G − V_TH (BSIM) | 0.18 V ≫ V_DS: triode | 0.15 V: triode | — |
| top PMOS composite VSD (V) | 0.210 (upper stage 0.174, vdsat 0.085) | 0.172 (upper stage 0.140, vdsat 0.073) | 0.167 (sf) |
| PMOS cascode VSD MPAC / MPBC / MPCC (V), vdsat 0.046 / 0.036 | 1.03 / 0.90 / 0.87 | 0.84 / 1.04 / 0.70 | MPCC 0.655 (fs) |
| MN3 VDS (vdsat) | 0.158 (0.069) | 0.136 (0.055) | 0.130 (sf) |
| MN4 VDS (vdsat) | 0.109 (0.044) | 0.094 (0.035) | 0.088 (sf) = 4.4 φt |
| MN1 / MN2 VDS | 0.404 / 0.505 | 0.476 / 0.252 | MN2 0.223 (sf) |
| MN7 V_GS = V_DS, vth, vdsat | 0.599, 0.600, 0.065 | 0.649, 0.661, 0.052 | saturated (diode) |
| MNO VDS / MNOC VDS | 0.159 / 0.741 | 0.137 / 0.763 | — |
| start-up node X | 4.5 mV (MS3 off) | 2.5 mV | ≤ 3.7 mV at all corners and temperatures |

- **Headroom.** The topology works at 1.62 V and −40 °C at all five corners.
  - The tightest margin is MN4's V_DS at sf, −40 °C: 88 mV = 4.4 φt. MN4 is in
    weak inversion at i_f ≈ 0.2.
  - Next is MN2 at sf, −40 °C: 0.223 V against a vdsat of about 0.04 V.
- **Cascode body effect.** The PMOS cascodes pay a body effect (vth 1.08 V
  against 1.05 V for the top devices). Even so, their VSD is never below
  0.64 V.

## 5. Measured results

| figure | value | row / target | deck, corner, temperature |
|---|---|---|---|
| Iref | **100.06 nA** | 90–110, target ±3 % | final_block.sp op, tt, 27 °C, 1.8 V |
| Iref at ss / ff / sf / fs | 94.62 / 105.50 / 97.52 / 102.58 nA | (no row) | final_runs.py op, 27 °C, 1.8 V |
| box TC tt | **275 ppm/°C** (I −40 °C 102.99, min 99.74 at 0 °C, 85 °C 103.23 nA) | ≤ 300, target ≤ 200 | final_runs.py, 7 temperatures −40..85 °C, 1.8 V |
| box TC ss | 293 ppm/°C | ≤ 300 | same, ss |
| box TC ff | 278 ppm/°C | ≤ 300 | same, ff |
| box TC sf | **362 ppm/°C (fails)** (99.36 → 101.31 nA, PTAT tilt) | ≤ 300 | same, sf |
| box TC fs | **309 ppm/°C (fails)** (106.61 → 105.14 nA, CTAT tilt) | ≤ 300 | same, fs |
| Idd at 85 °C, 1.8 V: tt / ss / ff / sf / fs | 342.2 / 321.6 / 362.7 / 332.9 / 351.6 nA | ≤ 500 | final_runs.py op, 85 °C; IOUT's current excluded |
| Idd at 85 °C, 1.98 V, worst (ff) | 377.5 nA | — | same |
| start-up branch current (Idd − 3·Iref) | 33 nA (tt 27 °C) | tens of nA | same |
| line, 1.62..1.98 V, tt at −40 / 27 / 85 °C | 0.59 / 0.42 / 0.35 %/V | ≤ 3 | final_runs.py op at 1.62, 1.8, 1.98 V |
| line, worst over 5 corners × (−40, 27, 85 °C) | 0.70 %/V (sf, −40 °C) | ≤ 3 | same |
| start-up tt 27 °C: t95 (first crossing) / settled within ±5 % / I(1 ms) / drift 0.8–1 ms | 15.8 µs / 103 µs / 100.06 nA / 0.000 % | ≤ 200 µs, ≥ 50 nA, ≤ 1 % | tran.py deck trA2_tt_27.sp, VDD ramp 0→1.8 V in 10 µs, 1 ms, no .ic/.nodeset |
| start-up, all 5 corners × (−40, 27, 85 °C) | t95 14.6–17.2 µs; settled ±5 % ≤ 112.8 µs (ss 85 °C); I(1 ms) = op value; drift 0.000 % | same rows | trA2_<corner>_<T>.sp |
| mismatch σ/μ, 30 samples | **0.0605** (μ 101.19 nA, σ 6.12 nA, range 89.9–114.2) (fails) | ≤ 0.0333, target ≤ 0.025 | mc.py → decks/mc_varA.sp: 30 copies of the block in one netlist, `.lib … tt_mm` (MC_MM_SWITCH=1), rndseed=12345, 27 °C, 1.8 V |

### Notes on the start-up runs

- **Solver tolerances.** The start-up runs need
  `.options reltol=1e-4 abstol=1e-14 chgtol=1e-16 method=gear`. With ngspice
  defaults, the .tran current of this nA core was wrong by a factor of up to
  4, or even negative, at the settled state: 430 nA at tt 27 °C with every
  node at its op value. The start-up bench must carry tight tolerances, or it
  will report false failures or passes.
- **What t95 measures.** t95 as the limits file defines it ("the first time
  Iref reaches 95 %") is taken on the start-up overshoot, which peaks at about
  3 µA. The column "settled within ±5 %" is the stricter reading. Both are
  inside 200 µs.

### Notes on the mismatch Monte Carlo

- **Predicted σ/μ.** Adding a gate offset of 1 mV to each device in turn
  gives dlnI/dV_T (deck decks/sens_varA_tt.sp, tt 27 °C). Multiplying by the
  kit's σ(V_T) = A/√(W·L·units) (A = 3.356 mV·µm nfet, 5.856 mV·µm pfet, from
  models_global.spice) predicts 6.2 %. That agrees with the 6.05 % from the
  Monte Carlo.
- **Contributions** (the PMOS rows are the PMOS mirror, the MN5/MN6/MN7 rows
  the triode loop):

| source | contribution |
|---|---|
| MPB | 3.1 % |
| MN3 | 2.4 % |
| MN7 | 2.3 % |
| MN5a | 2.1 % |
| MN5b | 1.9 % |
| MPC | 1.8 % |
| MN6b | 1.7 % |
| MPA | 1.35 % |
| MN6a | 1.1 % |
| MNO | 0.85 % |
| MN4 | 0.6 % |
| cascodes | < 0.1 % each |

- **Earlier sizing.** With 2 × 1 PU units per mirror device (4/8 µm), the
  30-sample Monte Carlo gave σ/μ = 0.134 (decks/mc_final.sp). Going to the
  present 2 × 2 of 4/16 µm halved it without moving Iref (100.13 → 100.06 nA)
  or the TC (within 3 ppm/°C).

## 6. What is missed, and the next step

1. **Mismatch (6.05 % against 2.5 %).**
   - The loop amplifies V_T errors. A 1 mV shift in MPB moves Iref by 8.6 %,
     and Iref is steep in S5, as measured-facts.md also notes.
   - Reaching 2.5 % needs about 6× the gate area on the PMOS mirror, MN3/MNO,
     MN7 and MN5/MN6, or a lower loop gain.
   - To grow the area without changing any W/L or inversion level, use
     m = s arrays:
     - MN7 as 2 × 2 units of 0.8/2;
     - MN5/MN6 as 2 parallel × (3, 4)·2 series;
     - mirror tops as 3 × 3 units of 4/16.
   - That breaks the ~60-unit budget, so bigger unit areas are needed instead.
     A bigger W on NR or N7 changes the TC (section 2), so TC must be re-tuned
     together with the area.
   - To lower the loop gain: put MN3/MN4 deeper in weak inversion, so V_DS5
     depends less on current. This is untested, and the sweeps show it tilts
     the TC PTAT (NU 8/16 gave 454–584 ppm/°C at tt).
2. **TC at sf/fs (362/309 against 300; no corner reaches the 200 target).**
   - The curvature is a ~3 % bowl with its minimum near 0 °C. It did not move
     with any PMOS, cascode or start-up change that was tried.
   - The sf/fs tilt follows the kit's corner V_T shift (−27/+27 mV on
     nfet_01v8 in this library). The shift is scaled by the width factor
     (0.035·7/W + 0.965): 1.27 for MN7 at W = 0.8 µm and 1.21 for NR at
     W = 1 µm. That leaves about 1.6 mV of corner-dependent MN7–MN5 offset
     at sf/fs. This explanation is supported by the sweep below, not proven.
   - With MN7 W = NR W = 1 µm the corners agree within about 70 ppm/°C, but
     tt rises to ≥ 328.
   - Next: match the W of MN7 and NR (corner-robust) and get the CTAT from
     L alone. That means NR at W = 1 with L near 20 µm (largest ΔV_T(T)
     against a short MN7), which also helps mismatch. Then re-tune S_e5 for
     100 nA.
3. **Not run:** start-up at 1.62/1.98 V (stretch row), PSRR, noise,
   extraction, layout.

## 7. How each number was produced (scratch, /tmp/sizing)

All these files are in /tmp/sizing/, which is scratch and not part of the
project.

- **gen.py** writes the block as unit instances.
- **run.py / lib.py** put many variants in one deck (one VDD ammeter and one
  IOUT source per copy) and loop `option temp` and `alter vsup` inside
  `.control`. There is one op per point, at most 4 ngspice processes at once,
  each with one thread.
- **tran.py** is the start-up bench.
- **mc.py** is the Monte Carlo.
- **sens.py** gives the V_T sensitivities (a bench-only 1 mV gate source per
  unit).
- **char.py** gives the unit tables.
- **final_block.sp** is the final netlist with its bench.

## 8. Resize for mismatch and TC: candidate C7 (the sizing in specs/iref100n.toml)

All results are schematic-level ngspice-45 runs: one thread per run, at most 3 ngspice processes at a time, and the combined
sky130 library (`tt ss ff sf fs`, with `tt_mm` for the mismatch runs). No extraction, layout, DRC or LVS was run.
The other scratch files named below were not committed; their figures stand here as a record.

**Final deck:** committed as docs/first-sizing/resize_block.sp (scratch path /tmp/resize/final_block.sp). It holds the block and an op/temperature/supply bench; change `tt` on the `.lib`
line for other corners. The sizing as JSON is /tmp/resize/C7.json, and the generator and benches are /tmp/resize/lib.py and fin.py.

### Verdict
Every row asked for is met at schematic level:
- mismatch σ/μ 0.0226 and 0.0195 on two seeds (target ≤ 0.025);
- box TC ≤ 276 ppm/°C at all five corners (row ≤ 300). The 200 ppm/°C target is **not** reached at any corner.

The topology is the same. One thing the brief did not foresee changed: MN7's unit is now 1.0/2 instead of 0.8/2, so its
width matches NR. That fixed the sf/fs tilt. MN7's unit length (2 µm) differs from NR's (12.79 µm), as R1 requires.
S4/S3 stays at 8, MNO:MN3 = 1:1, MNOC = MN1, and the PMOS composite keeps W/L = 0.25 with α = 65.

### Devices (unit W, L in µm; m parallel strings of s series units)
| device | unit | W | L | m | s | units | W·L·units (µm²) |
|---|---|---|---|---|---|---|---|
| MPA, MPB, MPC (each) | pu pfet | 8 | 16 | 2 | 4 | 8 | 1024 |
| MPAC, MPBC, MPCC (each) | pc pfet | 8 | 1 | 2 | 1 | 2 | 16 |
| MN1 | nu nfet | 8 | 16 | 1 | 1 | 1 | 128 |
| MN3 | nu | 8 | 16 | 1 | 2 | 2 | 256 |
| MN2 | nu | 8 | 16 | 2 | 1 | 2 | 256 |
| MN4 | nu | 8 | 16 | 4 | 1 | 4 | 512 |
| MNO | nu | 8 | 16 | 1 | 2 | 2 | 256 |
| MNOC | nu | 8 | 16 | 1 | 1 | 1 | 128 |
| MN5b | nr nfet | 1 | 12.79 | 2 | 2 | 4 | 51.2 |
| MN5a | nr | 1 | 12.79 | 2 | 4 | 8 | 102.3 |
| MN6b | nr | 1 | 12.79 | 2 | 5 | 10 | 127.9 |
| MN6a | nr | 1 | 12.79 | 2 | 5 | 10 | 127.9 |
| MN7 | n7 nfet | 1.0 | 2.0 | 2 | 7 | 14 | 28.0 |
| MS1 | ps pfet | 0.42 | 20 | 1 | 16 | 16 | 134.4 |
| MS2, MS3 (each) | ns nfet | 2 | 1 | 1 | 1 | 1 | 2 |

- **Unit kinds:** 7, the same set as before, but with new values for pu (8/16, was 4/16), nu (8/16, was 4/16),
  nr (1/12.79, was 1/7.2) and n7 (1/2, was 0.8/2).
- **Units:** 106 in total: 88 in the core and 18 in the start-up (was 62).
- **Total gate area:** 5232 µm², sum of W·L over all units; the core alone is 5093 µm² (was 2158 µm²).
- **Equivalent devices:**
  - MN5 is 2 parallel strings of 6 series units, S5 = 1/38.4.
  - MN6 is 2 parallel strings of 10 series units, S6 = 1/64.
  - MN7 is W/L = 2/14 as a 2 × 7 array.

### Figures (candidate C7)
| figure | value | row / target |
|---|---|---|
| Iref tt 27 °C 1.8 V | 99.94 nA (ss/ff/sf/fs: 93.2/106.9/99.6/100.2) | 97..103 |
| box TC −40..85 °C, 11 points, 1.8 V | tt 246, ss 263, ff 265, sf 276, fs 255 ppm/°C | ≤ 300 / 200 |
| Idd at 85 °C, 1.8 V | tt 340.8, ss 316.2, ff 365.9, sf 337.2, fs 344.4 nA | ≤ 500 |
| line, 1.62..1.98 V | worst 0.25 %/V (sf, −40 °C) | ≤ 3 |
| MC σ/μ, tt_mm, 27 °C, 30 samples (30 copies in one deck) | seed 12345: μ 99.78 nA, σ 2.256 nA, **0.0226**; seed 777: μ 99.83, σ 1.948, **0.0195** | ≤ 0.0333 / 0.025 |
| predicted σ/μ (1 mV gate-offset sensitivities × kit A/√(WL·units)) | 2.03 % | — |
| start-up (10 µs ramp, 1 ms, tight tolerances) | tt 27: t95 16.4 µs, I(1 ms) 99.94, drift 0.003 %; ss −40: 16.9 µs, 95.28, 0.002 %; fs 85: 16.1 µs, 102.74, 0.004 % | ≤ 200 µs, ≤ 1 % |

How the figures were run:
- **Line:** the 5 corners × (−40, 27, 85 °C) were run at 1.62, 1.8 and 1.98 V. The 19-point sweep, as in benches/line.sp,
  was rerun at sf and tt and gave the same worst value, 0.247 %/V.
- **Regions** (op at −40 °C and 1.62 V, all five corners): every saturated device has positive VDS − vdsat on the top unit
  of its stack.
  - The lowest margins are MN2 at 95 mV (sf) and the top PMOS unit at 65 mV (sf).
  - MN5 and MN6 are in triode as intended (VDS5 = 60 mV, overdrive about 0.18 V).
  - Start-up node X is at most 3.8 mV, so MS3 is off.
  - The lower units of each series stack are in triode, which is normal for a stack.
- **Largest mismatch contributors** (sensitivity %/mV, contribution %):

  | device | sensitivity | contribution |
  |---|---|---|
  | MPB | 6.4 | 1.18 |
  | MN3 | −5.1 | 1.05 |
  | MPA | −3.3 | 0.61 |
  | MPC | −3.0 | 0.55 |
  | MN4 | 3.2 | 0.47 |
  | MN5a | — | 0.41 |
  | MNO | — | 0.41 |
  | MN7 | — | 0.40 |

### What lowered the mismatch
- **The main lever is a longer MN6 relative to MN5**, i.e. a larger S5/S6 ratio. In this grid MN6 went from 4 to 10 series
  units of 1/7.2, with MN5's length re-tuned each time for 100 nA.
  - With the rest of the first sizing unchanged, MPB's sensitivity fell from 8.7 to about 6 %/mV and MN5/MN6's fell by
    about half.
  - The predicted σ fell from 7.05 % to about 4 % before any area was added.
- The rest came from area, added as m = s arrays (same W/L) and wider pu/nu units:
  - the mirror tops went to 1024 µm² each;
  - MN3 and MNO went to 256 µm²;
  - MN5 and MN6 got 2 parallel strings;
  - MN7 went to a 2 × 7 array.
- **A stack of 1.0/2 MN7 units reproduces the TC null.** The stack length (s7) and the NR unit length together set both
  Iref and the TC tilt. NR L was tuned to give 100 nA at each s7.

### What was tried and did not work
- **PTAT ratio 16** (MN3 and MNO as 2 series 4/16 units): the mirror sensitivities did not go down (MPB 7.6–9.4 %/mV), so
  it was dropped. Ratio 16 with 8/16 nu units also gave no gain over ratio 8.
- **Scaling every W/L by 1/6 with series units** (deck x3, "S1"): predicted σ was 1.84 %, but the design failed.
  - Iref was 149 nA and the TC 1068 ppm/°C (CTAT).
  - At −40 °C and 1.62 V, VP fell to 0.19 V, MN2 went into triode, and line was 23 %/V.
  - A higher-inversion PMOS mirror eats the headroom.
- **Keeping MN7 at 0.8/2 after the area change:**
  - A (2 × 6 units, NR L 12.95 µm): tt 263 but sf 324 (fails); MC seed 12345 gave 0.0179.
  - B (2 × 8 units, NR L 13.74 µm): ff 310 and fs 331 (fail).
  - The sf/fs tilt flips between s7 = 6 and 8, with no value that passes both. This supports the brief's guess about
    MN7's narrow width.
- **MN7 W = 0.9:** either sf or fs fails (s7 = 6: sf 313; s7 = 8: fs 307).
- **MN7 W = 1.0 as a 2 × 8 array** ("C", NR L 13.13 µm): passes everywhere (worst ff 286; MC 0.0203 at seed 12345).
  C7 (2 × 7) was kept because its worst corner is lower (276) and it needs 2 fewer units.
- **No variant got below about 245 ppm/°C at any corner.** The residual is a bowl of about 3 % with its minimum near
  0–15 °C. It sets a floor near 240 ppm/°C that the tilt knobs (s7, NR L, MN7 W) do not remove. Reaching 200 needs a
  curvature fix, which was not attempted.

### Caveats
- **NR unit length:** 12.79 µm is a tuned, non-round value on the 5 nm grid. Iref is steep in it: 12.79 µm gives 99.94 nA,
  and roughly ±0.1 µm moves Iref by a few %. Re-tune it after extraction.
- **MC sample noise:** with 30 samples the σ estimate carries about ±13 % (1σ) sampling error. Both seeds and the
  sensitivity prediction (2.03 %) agree.
- **MC corner:** MC was run at tt_mm only, not at other corners.
- **Not run:** extraction, layout, DRC, LVS, PSRR and noise. Start-up was run at 3 points only.
- **Needs updating before sign-off:** specs/iref100n.toml [unit]/[sizing] and the generated view still hold the first sizing.
  The project's own benches (`signoff run`) were not run on this sizing.
