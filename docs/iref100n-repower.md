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
| MS4 | nk (0.5/8), 1 | drain and gate VDD, source M | charges M to VDD less a threshold |
| MS5 | nc (2/4), 4 in parallel | gate M, the rest VSS | holds M (about 0.27 pF) |
| MS6 | ps (0.42/20), 1, n-well on M | gate VDD, source M, drain G | raises G to M once VDD falls a threshold below M |
| MS7 | nk (0.5/8), 1 | gate VDD, drain G | holds G low while VDD is up |
| MS8 | ns (2/1), 1 | gate G, drain VN | empties VN while G is high |

With VDD up, M sits near 1.25 V (fs, 27 °C), MS6 is off (its gate is above its source),
MS7 holds G at 0 V and MS8 is off. When VDD falls, MS4 turns off and leaves M
charged, MS6 turns on and G follows M to about 1 V, and MS8 pulls VN to
0 V within the 10 µs fall. On the next ramp MS7 takes G low again as soon as
VDD passes a threshold, and the start-up finds VN at 0 V, as on a first
ramp. MS6 sits in its own n-well on M, since a well on VDD would drain M
through MS6's source junction once VDD is at 0 V. The circuit draws no static
current apart from leakage: Idd at 85 °C reads 476.41 nA at ff after the
change against 476.44 nA before, both on the extracted block.

The re-arm trips when VDD falls below M less MS6's threshold, which we
estimate near 0.3 V (not swept), so a dip to 0.6 V does not trip it. The stretch row brownout_settle is
missed for that reason, with the same figures as before the change.

## Cause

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

## Fixes that were tried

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

## Results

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
