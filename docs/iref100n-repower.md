# iref100n: restart after a power-down

The start-up of iref100n (docs/iref100n-startup.md) fires once on a supply
ramp: MS1 pulls X up, MS3 pulls VP down, and MS2 releases X once VN shows
that the NMOS side carries current. After a power-down that last step goes
wrong, because VN keeps its charge while VDD is at 0 V. We added a re-arm
that empties VN whenever VDD falls, so a second ramp starts the core as the
first one does.

## The re-arm

| device | unit | connection | role |
|---|---|---|---|
| MS4 | pc (8/1), 1, n-well on M | source VDD, gate and drain M | charges M to VDD less a PMOS diode's drop |
| MS5 | nu (8/16), 1 | gate M, the rest VSS | holds M (about 1 pF) |
| MS6 | pc (8/1), 1, n-well on M | gate VDD, source M, drain G | raises G to M once VDD falls a threshold below M |
| MS7 | nk (0.5/8), 1 | gate VP, drain G | holds G low while the core's VP is up |
| MS8 | ns (2/1), 1 | gate G, drain VN | empties VN while G is high |
| MS9 | ns (2/1), 1 | gate X, drain G | releases G when the kick fires |

With VDD up, M sits 0.52 V (sf, −40 °C) to 0.13 V (ss, 85 °C) below VDD and
creeps up over milliseconds, since MS4 carries only leakage. MS6 is off, as
its gate is above its source. MS7 holds G at 0 V from VP, which sits at
0.55..0.77 V in operation and near VDD before the core starts. When VDD falls,
the mirror gates pull VP down with it to −0.1..−0.4 V, so MS7 lets go of G,
and once VDD is a PMOS threshold below M, MS6 raises G to M and MS8 empties
VN. At sf and −40 °C this happens while VDD passes 0.2..0.1 V, within the
last microsecond of a 10 µs fall. On the next ramp VP rises with VDD and MS7
takes G low again, and MS9 does the same as soon as MS1 raises X, so the
start-up finds VN at 0 V and G released, as on a first ramp.

MS4 and MS6 share M's n-well, which VDD's fall leaves reverse-biased, so M
keeps its charge through the dip. MS9 is needed for the operating point as
well as for the restart. Without it, ngspice's op at −40 °C, reached from the
op at 27 °C in the solver's sweep, settled in a state with G at 0.68 V, VN at
0.37 V and the kick on, where MS7's gate (VP at 0.30 V) is too low to clear
G. The circuit draws no static current apart from leakage: Idd at 85 °C reads
476.41 nA at ff on the extracted block, as before the change.

## Why VN keeps its charge

A probe of the repower bench (benches/repower.sp) at the worst point before
the change, fs and 27 °C, on the schematic (the deck of `signoff sim
signoff/iref100n.toml repower --schematic`, with node voltages printed at each
time):

| t (ms) | VDD (V) | VN (V) | VP (V) | VG (V) | X (V) | Iref (nA) |
|---|---|---|---|---|---|---|
| 0.999 | 1.8 | 0.583 | 0.723 | 0.856 | 0.0007 | 100.2 |
| 1.010 | 0 | 0.351 | −0.236 | 0.546 | −0.0015 | 2.90 |
| 1.060 | 0 | 0.395 | −0.131 | 0.381 | 0.0000 | 0.60 |
| 1.110 | 0 | 0.380 | −0.123 | 0.355 | 0.0000 | 0.36 |
| 1.120 | 1.8 | 0.444 | 1.582 | 0.405 | 0.0000 | 0.60 |
| 1.150 | 1.8 | 0.468 | 1.504 | 0.426 | 0.011 | 2.20 |
| 1.400 | 1.8 | 0.419 | 0.761 | 0.421 | 0.963 | 1.38 |
| 1.700 | 1.8 | 0.582 | 0.724 | 0.853 | 0.0007 | 97.8 |

VN holds about 0.38 V through the dip. Its charge sits on the gates of MN3,
MN4 and MNO, and the only way out is MN3's own channel through the cascode
MN1, which carries about a nanoampere at that voltage. On the second ramp
MS2, with 64 times MN3's aspect ratio, can sink about 90 nA at VN = 0.4 V by
that ratio, more than MS1's 28..37 nA, so X stays near 0 V and MS3 never fires. The core creeps back on
its own, and only at about 1.4 ms has VN fallen far enough for X to rise.

The time constant, at tt and 27 °C with VDD at 0 V and VN held at 0.392 V by
a source (an op and an AC analysis of the same deck):

- capacitance on VN: 4.17 pF (AC current of the source at 1..3 kHz);
- discharge current: 1.39 nA at 0.392 V, 1.04 nA at 0.382 V and 1.85 nA at
  0.402 V, so the current grows by e every 34.8 mV (n·U_T);
- hand time constant C·n·U_T/I = 4.17 pF × 34.8 mV / 1.39 nA = 104 µs.

In the transient at tt and 27 °C, VN falls from 0.3986 V at 1.06 ms to
0.3857 V at 1.11 ms, 0.258 mV/µs, which is a time constant of
34.8 mV / 0.258 mV/µs = 135 µs. The hand figure is 0.77 times the simulated
one. VG falls during the dip as well, which weakens MN1 and slows the
simulated discharge. Over a 100 µs dip VN therefore drops by only tens of
millivolts.

## Fixes that were tried first

Each was run in a scratch copy of the deck that `signoff sim
signoff/iref100n.toml repower --schematic` wrote for tt and 27 °C, with the
devices added to its cells.spice, except where noted.

- An NMOS diode from VN to VDD (gate on VN), 1/4, 2/1, 4/0.5 and
  20/0.15 µm: VN still ends the dip at 0.34..0.38 V, because the diode is in
  weak inversion as well. tsettle 313..473 µs.
- A MOS capacitor coupling the supply's rise onto X (10 × 10 µm): X rises to
  0.3 V for a few microseconds only, too short for the weak kick MS3.
  tsettle 552 µs.
- A current-mode sense (a PMOS copy of the core's current off VP into a
  diode that MS2 mirrors): tsettle 107 µs at tt and 27 °C, but the sense
  watches VP, which the kick itself pulls down, so the kick stops before the
  core has taken over. On the extracted block startup_time read 198..266 µs
  at 14 of 15 points, and on a slow ramp at ss, −40 °C and 1.62 V the core
  stayed dead (startup_slow 0.1 nA).

The re-arm leaves the sense and the kick as they were and removes the stored
charge instead, so every first-ramp row keeps its figures.

## The first re-arm (8422c43)

The first re-arm had MS4 as an NMOS diode (nk) from VDD, MS5 as four nc
units, MS6 on ps (0.42/20), MS7 with its gate on VDD, and no MS9. Its
figures follow.

Settling time after the second ramp (µs; repower.tsettle_us and
brownout.tsettle_us, limit 200 µs for repower). The before figures come from
`signoff sim signoff/iref100n.toml repower --schematic` (and brownout) on
96544ab with the two benches added, the after figures from the same commands and from `signoff
run signoff/iref100n.toml` on the extracted block with the re-arm.

| corner | temp (°C) | repower before, schematic | repower after, schematic | repower after, extracted | brownout before, schematic | brownout after, schematic | brownout after, extracted |
|---|---|---|---|---|---|---|---|
| tt | -40 | 46.5 | 102.5 | 115.5 | 273.2 | 273.2 | 300.8 |
| tt | 27 | 493.8 | 104.6 | 115.1 | 703.0 | 703.0 | 673.9 |
| tt | 85 | 409.8 | 91.8 | 71.0 | 520.1 | 520.1 | 510.3 |
| ss | -40 | 44.7 | 108.2 | 122.3 | 276.1 | 276.1 | 304.6 |
| ss | 27 | 550.8 | 110.5 | 121.2 | 723.5 | 723.5 | 692.6 |
| ss | 85 | 448.7 | 95.0 | 67.5 | 538.0 | 538.0 | 526.9 |
| ff | -40 | 43.7 | 97.1 | 108.9 | 271.8 | 271.8 | 299.3 |
| ff | 27 | 443.9 | 99.6 | 109.1 | 683.4 | 683.3 | 656.5 |
| ff | 85 | 379.6 | 88.1 | 72.3 | 502.6 | 503.0 | 494.4 |
| sf | -40 | 55.1 | 102.7 | 116.5 | 322.5 | 322.5 | 363.2 |
| sf | 27 | 457.3 | 104.3 | 114.6 | 786.1 | 786.0 | 751.4 |
| sf | 85 | 424.2 | 88.9 | 63.7 | 577.6 | 578.1 | 565.8 |
| fs | -40 | 66.6 | 102.2 | 113.6 | 235.3 | 235.3 | 253.4 |
| fs | 27 | 562.5 | 105.4 | 114.9 | 626.5 | 626.5 | 602.5 |
| fs | 85 | 426.0 | 92.8 | 73.8 | 464.6 | 464.8 | 457.7 |

At −40 °C the core restarted within 44..67 µs before the change, so the
re-arm lengthens the restart there. Why the cold core escaped the stuck
state was not probed. After the change every restart is a full start-up,
with its overshoot, and takes about as long as a first ramp (64..122 µs on
the extracted block, against 34..115 µs for startup_settle). Iref at 3 ms is 93.2..110.2 nA at every point
(startup_repower_alive).

The same probe after the change, at fs and 27 °C on the schematic:

| t (ms) | VDD (V) | VN (V) | VP (V) | X (V) | M (V) | G (V) | Iref (nA) |
|---|---|---|---|---|---|---|---|
| 0.999 | 1.8 | 0.583 | 0.723 | 0.0007 | 1.255 | 0.000 | 100.2 |
| 1.010 | 0 | 0.0006 | −0.398 | −0.106 | 1.026 | 0.983 | 4.59 |
| 1.110 | 0 | 0.0000 | −0.235 | −0.063 | 1.019 | 1.019 | 0.06 |
| 1.120 | 1.8 | 0.005 | 1.513 | −0.046 | 1.207 | 0.000 | 0.06 |
| 1.130 | 1.8 | 0.125 | 0.515 | 1.454 | 1.208 | 0.000 | −0.10 |
| 1.150 | 1.8 | 0.601 | 0.697 | 0.0005 | 1.211 | 0.000 | 141.3 |
| 1.200 | 1.8 | 0.587 | 0.717 | 0.0007 | 1.218 | 0.000 | 108.1 |
| 1.400 | 1.8 | 0.583 | 0.723 | 0.0007 | 1.234 | 0.000 | 100.3 |

These samples bracket the bench's own figure: Iref is 108.1 nA at 1.2 ms, outside ±5 % of its 3 ms
value (100.2 nA), and 100.3 nA at 1.4 ms, inside it, so the last exit lies
between 90 and 290 µs after the second ramp starts. The bench reads 105.4 µs.

Under mismatch, `signoff sim signoff/iref100n.toml repower --corner ss
--samples 30 --seed 1 --at temp=-40` on the extracted block restarted every
sample: tsettle 118.4..127.9 µs (σ 2.7 µs), Iref at 3 ms 91.3..99.6 nA.

## Short drops and shallow dips

The first re-arm made a 100 µs power-down restart as fast as a first ramp,
but a drop to 0 V for only 10 µs left the core slow at −40 °C, as did dips
that stop short of 0 V (design review D9). The binding rows startup_glitch
and startup_glitch_alive judge the 10 µs drop (benches/glitch.sp: VDD falls
in 10 µs from 1 ms, stays at 0 V from 1.01 to 1.02 ms and ramps back in
10 µs). The glitch and brownout benches also print vn_ramp_mv, VN when the
second ramp starts, which shows whether the re-arm emptied VN.
tests/benches.rs runs the glitch bench on stand-ins for the block whose
Iref is known in closed form (tests/cases/glitch_stub_*.sp): a decay whose
last exit is 37.7 µs after the ramp starts reads 37.25 µs at the 0.5 µs
sampling, a later bump wins over an earlier exit, steps of 4 and 6 % fall
either side of the band, and a stand-in without VN voids the run.

Runs named below:

- **before**: `signoff sim signoff/iref100n.toml glitch` (and `repower
  --corner sf --at temp=-40`) on 21f7df5, the first re-arm with the glitch
  bench added.
- **after**: `signoff run signoff/iref100n.toml` on 6329421 (the rows, from
  build/signoff/iref100n/spec/values.csv).
- **sweep**: `signoff sim signoff/iref100n.toml brownout --corner ss,sf
  --at vlow=0.05,0.1,0.15,0.2,0.25,0.3,0.35,0.4,0.45,0.5,0.55,0.6 --at
  temp=-40,27,85` on 21f7df5 and on 6329421.
- **waves**: copies of the decks that the before and after runs wrote for sf
  and −40 °C, with one `wrdata` line added to write Iref and the node
  voltages. These copies are not committed.

### What the short drop leaves behind

waves, before, sf, −40 °C, 10 µs at 0 V (tsettle 308.8 µs):

| t (ms) | VDD (V) | VN (V) | VP (V) | VG (V) | X (V) | M (V) | G (V) | Iref (nA) |
|---|---|---|---|---|---|---|---|---|
| 0.999 | 1.800 | 0.578 | 0.547 | 0.801 | 0.000 | 1.235 | 0.000 | 102.06 |
| 1.005 | 0.915 | 0.456 | −0.099 | 0.722 | 0.005 | 1.108 | −0.001 | 14.17 |
| 1.010 | 0.000 | 0.380 | −0.202 | 0.633 | 0.002 | 1.031 | −0.128 | 2.66 |
| 1.015 | 0.000 | 0.478 | −0.069 | 0.652 | 0.000 | 1.014 | 0.115 | 0.69 |
| 1.020 | 0.000 | 0.491 | −0.039 | 0.632 | 0.000 | 1.000 | 0.289 | 8.91 |
| 1.030 | 1.800 | 0.524 | 1.511 | 0.635 | 0.000 | 1.216 | 0.000 | 27.03 |
| 1.100 | 1.800 | 0.445 | 1.188 | 0.539 | 0.033 | 1.213 | 0.000 | 2.52 |
| 1.150 | 1.800 | 0.430 | 1.082 | 0.519 | 0.626 | 1.214 | 0.000 | 1.54 |
| 1.200 | 1.800 | 0.541 | 0.598 | 0.708 | 0.001 | 1.208 | 0.000 | 40.70 |
| 1.300 | 1.800 | 0.573 | 0.554 | 0.787 | 0.001 | 1.215 | 0.000 | 91.33 |

The same point with 100 µs at 0 V (repower, tsettle 116.5 µs):

| t (ms) | VDD (V) | VN (V) | VP (V) | VG (V) | X (V) | M (V) | G (V) | Iref (nA) |
|---|---|---|---|---|---|---|---|---|
| 1.010 | 0.000 | 0.380 | −0.202 | 0.633 | 0.002 | 1.031 | −0.128 | 2.66 |
| 1.020 | 0.000 | 0.491 | −0.040 | 0.632 | 0.000 | 1.000 | 0.284 | 8.78 |
| 1.030 | 0.000 | 0.480 | −0.025 | 0.603 | 0.000 | 0.981 | 0.503 | 9.07 |
| 1.035 | 0.000 | 0.387 | −0.046 | 0.582 | −0.003 | 0.972 | 0.568 | 5.09 |
| 1.040 | 0.000 | 0.077 | −0.088 | 0.572 | −0.053 | 0.964 | 0.586 | 3.50 |
| 1.110 | 0.000 | 0.000 | −0.093 | 0.529 | −0.048 | 0.923 | 0.918 | 0.07 |
| 1.130 | 1.800 | 0.015 | 1.043 | 0.541 | 1.259 | 1.143 | 0.000 | 0.16 |
| 1.150 | 1.800 | 0.603 | 0.510 | 0.884 | 0.000 | 1.154 | 0.000 | 179.66 |

G was not yet up. The falling supply couples G down to −0.13 V through the
gates of MS6 and MS7, and MS6 only starts to raise it once VDD is at 0 V. It
then climbs at 30 mV/µs and reaches 0.29 V by the end of the 10 µs drop,
where MS8 sinks a few tens of picoamperes. VN is still at 0.49 V when the
supply comes back, so MS2 holds X low and the core creeps back, as before
the re-arm existed. With 100 µs at 0 V, G passes 0.5 V 19.8 µs after VDD
reaches 0 V and VN is below 0.1 V after 29.7 µs. At 27 °C the same
sequence takes 2 µs (G at 0.65 V at 1.012 ms), which is why only the cold
points missed. vn_ramp_mv (before) reads 491..535 mV at −40 °C at all five
corners and at most 0.11 mV at 27 and 85 °C. X and M hold no state that differs
between the two drops.

The hand estimate of the time that the re-arm needs, at sf and −40 °C:

- MS6 (ps, 0.42/20 µm) with its source at M = 1.00 V, gate at 0 V and drain
  at 0.2 V carries 1.26 nA (an op of the device alone, sf, −40 °C; 0.41 nA
  at M = 0.95 V, 3.61 nA at 1.05 V). Its threshold there is 1.04 V
  (build/tables/params.csv), so even with VDD at 0 V it is in weak
  inversion.
- The capacitance on G is 39 fF of wiring (the extracted netlist's
  capacitors to g, 19 fF of them to VSS, since G runs in the top cell's
  channel), about 5 fF of MS8's gate in depletion (2 µm² at 8.3 fF/µm²,
  times (n − 1)/n ≈ 0.29) and about 3 fF of junctions and overlaps: 47 fF.
- G must go from −0.13 to 0.5 V: 47 fF × 0.63 V / 1.26 nA = 23 µs. Its
  slope, 1.26 nA / 47 fF = 27 mV/µs, is the simulated 30 mV/µs within 10 %.
- MS8 (2/1 µm) then sinks 129 nA at G = 0.55 V and VN = 0.45 V. VN carries
  3.9 pF (1552 µm² of gate on VN at (n − 1)/n of 8.3 fF/µm², plus 0.22 pF of
  wiring), so taking it from 0.49 to 0.1 V takes 3.9 pF × 0.39 V / 129 nA =
  12 µs.

The hand figure is 35 µs against the simulated 29.7 µs (1.18×), against the
10 µs at 0 V that the glitch allows.

### The change

We made the re-arm act within the fall itself, so that the time at 0 V no
longer matters:

- MS6 moved from ps (W/L 0.021) to pc (W/L 8) at almost the same gate area,
  so its pull on G is about 380 times stronger at the same gate voltage.
  Four pc units in parallel were tried and were worse, since their gates
  couple M down with VDD (M fell from 1.29 to 0.78 V in the fall).
- MS4 became a PMOS diode (pc) in M's n-well. It leaves M 0.52 V below VDD
  at sf and −40 °C and 0.13 V at ss and 85 °C, against 0.57 V at sf and
  −40 °C for the NMOS diode, whose body sits at VSS.
- MS5 grew from 32 to 128 µm² of gate (one nu unit), so the fall couples M
  down by less. It was first drawn as sixteen nc units, with the same
  figures, and was redrawn as one nu to simulate 31 devices fewer.
- MS7 takes its gate from VP, not VDD. VP falls below 0 V with the supply, so
  MS7 is off at any dip, whereas with its gate on VDD it still held G down at
  0.5..0.6 V (78 nA at 0.6 V, sf, 27 °C, against 8.5 nA from MS6). A weaker
  MS7 on VDD (four nk or four n7l units in series), and one raised by a
  diode in its source, were tried first. The first left the 27 °C dips to
  0.6 V untripped, and the second let G float at 0.2..0.5 V after the first
  ramp and slowed it.
- MS9 (gate X) releases G whenever the kick fires (section above).

A comparator that trips above a PMOS threshold below M needs either a lower
threshold or a higher stored level. The tool draws no low-threshold PMOS,
and no stored level above VDD less a diode's drop is available without a
pump, so we kept the stored level and made the comparison fast. A
comparison against VN was considered. VN sits at 0.4..0.6 V in every state
that matters, so neither a PMOS nor an NMOS referred to it turns on before
VDD is below 0 V, and a current-mode sense needs a static current in
operation that this budget does not allow.

waves, after, sf, −40 °C, 10 µs at 0 V (tsettle 117.1 µs):

| t (ms) | VDD (V) | VN (V) | VP (V) | VG (V) | X (V) | M (V) | G (V) | Iref (nA) |
|---|---|---|---|---|---|---|---|---|
| 0.999 | 1.800 | 0.578 | 0.547 | 0.801 | 0.000 | 1.278 | 0.000 | 102.06 |
| 1.006 | 0.753 | 0.439 | −0.123 | 0.704 | 0.008 | 1.231 | −0.097 | 8.55 |
| 1.008 | 0.367 | 0.413 | −0.159 | 0.672 | 0.010 | 1.222 | −0.114 | 4.01 |
| 1.010 | 0.000 | 0.000 | −0.377 | 0.591 | 0.019 | 1.139 | 1.139 | 9.70 |
| 1.020 | 0.000 | 0.000 | −0.325 | 0.589 | 0.031 | 1.139 | 1.139 | 0.53 |
| 1.030 | 1.800 | 0.009 | 1.290 | 0.628 | 0.162 | 1.202 | 0.000 | 0.13 |
| 1.040 | 1.800 | 0.004 | 0.526 | 0.605 | 1.254 | 1.208 | 0.000 | 0.14 |
| 1.100 | 1.800 | 0.584 | 0.538 | 0.820 | 0.000 | 1.226 | 0.000 | 118.29 |

G now rises from 0 to 0.5 V in 0.5 µs while VDD passes 0.2..0.1 V, and VN is
below 0.1 V at 1.0096 ms, before VDD reaches 0 V. In a hand estimate MS6 (pc) carries
23.5 nA at a source-gate voltage of 1.0 V (sf, −40 °C, op of the device
alone), which charges about 50 fF by 0.6 V in at most 1.3 µs.

### Results

startup_glitch (µs), before and after:

| corner | −40 °C before | −40 °C after | 27 °C before | 27 °C after | 85 °C before | 85 °C after |
|---|---|---|---|---|---|---|
| tt | 264.1 | 115.8 | 119.5 | 120.5 | 95.6 | 99.4 |
| ss | 269.7 | 122.0 | 126.6 | 127.5 | 99.2 | 103.4 |
| ff | 256.6 | 109.7 | 113.4 | 114.4 | 92.7 | 95.7 |
| sf | 308.8 | 117.1 | 119.6 | 120.5 | 94.1 | 98.8 |
| fs | 222.8 | 113.9 | 119.3 | 120.0 | 97.7 | 100.5 |

After the change, on the extracted block:

| row | limit | value |
|---|---|---|
| startup_glitch | ≤ 200 µs | 95.7..127.5 µs (worst ss, 27 °C) |
| startup_glitch_alive | ≥ 50 nA | 93.2..110.2 nA |
| startup_repower | ≤ 200 µs | 67.8..122.3 µs (worst ss, 27 °C) |
| startup_repower_alive | ≥ 50 nA | 93.2..110.2 nA |
| startup_time | ≤ 200 µs | 22.9..115.9 µs |
| startup_settle | ≤ 200 µs | 34.2..115.7 µs |
| startup_alive | ≥ 50 nA | 93.2..110.2 nA |
| startup_settled | ≤ 1 % | 0.0001..0.0002 % |
| startup_slow (project row) | ≥ 50 nA | 95.2..110.3 nA |
| idd | ≤ 500 nA at 85 °C | 476.4 nA (ff) |

### Dips short of 0 V

The trip point is the highest low level at which VN is below 0.1 V when the
second ramp starts, every lower level of the sweep tripping too (sweep,
brownout bench, 100 µs at the low level):

| corner | temp (°C) | trip point before (V) | trip point after (V) |
|---|---|---|---|
| ss | −40 | 0.05 | 0.40 |
| ss | 27 | 0.25 | ≥ 0.60 |
| ss | 85 | 0.35 | ≥ 0.60 |
| sf | −40 | 0.05 | 0.35 |
| sf | 27 | 0.25 | ≥ 0.60 |
| sf | 85 | 0.30 | ≥ 0.60 |

At 27 and 85 °C every level of the sweep trips after the change. Above
0.4 V VN reads up to 40 mV at the ramp, because the core conducts a little at
the low level once G has let go.

brownout.tsettle_us (µs) at 0.2..0.6 V for 100 µs, before → after (sweep):

| corner | temp (°C) | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V |
|---|---|---|---|---|---|---|
| ss | −40 | 241 → 119.1 | 251 → 118.5 | 262 → 120.7 | 277 → 274.5 | 305 → 303.8 |
| ss | 27 | 126 → 126.4 | 282 → 125.4 | 448 → 120.8 | 870 → 107.6 | 693 → 101.2 |
| ss | 85 | 103 → 105.9 | 111 → 113.4 | 818 → 114.7 | 640 → 104.5 | 527 → 32.6 |
| sf | −40 | 273 → 114.9 | 287 → 114.2 | 302 → 299.7 | 319 → 316.5 | 363 → 363.1 |
| sf | 27 | 118 → 119.7 | 376 → 118.6 | 503 → 114.8 | 964 → 107.0 | 751 → 102.2 |
| sf | 85 | 97 → 99.9 | 99 → 104.7 | 890 → 104.7 | 695 → 94.3 | 566 → 66.4 |

signoff's verdict on the stretch row (after): "stretch row brownout_settle,
missed: 363.062 us (at most 200) at sf temp=-40; 15 values from 32.588 to
363.06, 5 outside". The five are the −40 °C points (253..363 µs); the
27 and 85 °C points read 32.6..103.7 µs.

The −40 °C dips from 0.4 V (sf) or 0.45 V (ss) up still miss. There M is at
1.22 V after the fall (sf), and MS6's threshold is 1.03 V, so at 0.5 V its
source-gate voltage is 0.72 V, 0.3 V below threshold. An op of the device
alone gives 0.13 nA at 0.8 V and 4.5 pA at 0.7 V (sf, −40 °C), which would
take G to MS8's threshold in hundreds of microseconds at best. In the sweep
G stays at −0.09 V and VN at 0.45 V through the dip to 0.5 V. Tripping
there would need a PMOS threshold some 0.3 V lower or a stored level above
VDD.

### Under mismatch

`signoff sim signoff/iref100n.toml glitch --corner sf --at temp=-40
--samples 30 --seed 1` on 6329421, on the extracted block: every sample
restarts, with VN at 15.9..16.6 µV when the ramp starts, tsettle
113.1..122.5 µs (σ 2.9 µs, worst sample 28) and Iref at 3 ms 95.9..106.7 nA.

### Weaknesses left

- At 85 °C MS1 still conducts at a 0.6 V supply. Once the re-arm has
  emptied VN, MS2 lets X rise during the dip, MS9 releases G, and the core
  charges VN back to about 0.1 V while the kick is spent before VDD returns.
  On the extracted block this restart reads 32.6..103.7 µs, but on the
  schematic (`signoff sim signoff/iref100n.toml brownout --schematic` on
  6329421) it reads 135.6..270.6 µs at 85 °C, four points above 200 µs, with
  the core coming up from below. The margin therefore rests on the
  extracted capacitance of X and VN.
- The −40 °C dips from 0.4 V up are not re-armed (above).

### Sign-off time

The glitch bench brought the sign-off run on two cores to 1346 s on
38828ed and, after MS5 was redrawn as one nu unit, to 1305 s on 6329421
(`taskset -c 4,5 signoff run signoff/iref100n.toml`), against the 20
minutes that the plan allows. About 71 % of each extracted transient is
device evaluation, and 216 of the 364 transistors are dummies with all four
terminals on one net. Dropping them from the simulated netlist halves a run
(19.0 s to 8.7 s for glitch at sf, −40 °C, with tsettle 117.1 against
117.35 µs), but signoff simulates its own extraction, and a netlist of our
own (`extracted =`) cannot follow the startup_open fault, since `signoff
extract` refuses the open layout that the fault draws. The other cuts that
were measured do not hold a check as it stands: KLU saved 5 %, a breakpoint
grid in place of the 0.5 µs step limit left 10 µs steps in the window and
moved tsettle by 13 µs, and a repeated PWL grid tripled the run. The
remaining 105 s over the budget are reported to the lead and not cut.

## With the TC-under-mismatch sizing

The re-arm above was designed on the core before the TC-under-mismatch
change (docs/iref100n-tc-samples.md). That change puts four times the
pair's gate on VN and draws MS2 with 3 units in place of 8. We merged the
two and ran again on the extracted block (commit e68859e):

- rows: `signoff run signoff/iref100n.toml`, SIGNOFF PASS. startup_glitch
  reads 135.4..171.0 µs, startup_repower 120.2..168.1 µs and
  startup_settle 84.7..158.6 µs, each worst at ss and 27 °C.
  startup_glitch_alive and startup_repower_alive read 93.7..109.0 nA.
- mismatch: `signoff sim signoff/iref100n.toml glitch --corner sf --at
  temp=-40 --samples 30 --seed 1`. Every sample restarts with VN at about
  63 µV at the ramp, and tsettle reads 142.0..156.9 µs.
- dips: `signoff sim signoff/iref100n.toml brownout --corner ss,sf --at
  vlow=0.2,0.3,0.4,0.5,0.6 --at temp=-40,27,85`, settling after the ramp
  in µs:

| corner | temp (°C) | 0.2 V | 0.3 V | 0.4 V | 0.5 V | 0.6 V |
|---|---|---|---|---|---|---|
| ss | −40 | 156 | 155 | 219 | 263 | 283 |
| ss | 27 | 167 | 166 | 162 | 155 | 155 |
| ss | 85 | 147 | 147 | 145 | 135 | 114 |
| sf | −40 | 146 | 146 | 303 | 318 | 359 |
| sf | 27 | 154 | 152 | 150 | 144 | 144 |
| sf | 85 | 125 | 125 | 123 | 111 | 77 |

The heavier VN costs 30..50 µs at every depth that trips the re-arm, so the
slowest binding start-up row now keeps 29 µs to spare. The dips from 0.4 V
up at −40 °C still miss, for the reason given above (MS6's threshold against
the stored level on M), and brownout_settle stays a missed stretch row
(358.8 µs at sf, −40 °C, in the sign-off run).
