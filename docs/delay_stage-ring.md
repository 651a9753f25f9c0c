# delay_stage: five-stage ring

Five delay_stage cells in a ring, fed by one delay_bias with 100 nA drawn
from IBIAS, oscillate with a period of ten stage delays, because every edge
passes each stage twice a period. The ring is therefore a second
simulation of the delay bench's tpd, and its frequency should be
1/(10 tpd). `ditsize ring-check` holds the two within 10 % at tt, 27 °C.
This is a sanity run outside CI, on the extracted cells.

## Bench and check

benches/ring.sp holds n1 at VSS for the operating point only (`.ic`), so
the ring starts at full swing from time zero with nothing left on its
nodes. The transient runs 14 µs with a 0.5 ns largest step. The first
edges pull VBN and VBP, and the lines settle back over about ten cycles,
so the period is taken on n1 from its 12th to its 20th rising edge at
VDD/2. The run fails when an edge is missing, when the first and last of
those eight periods differ by more than 0.5 %, or when any ring node stays
more than 10 % of VDD away from either rail.

`ditsize ring-check` (src/delay/ring.rs) reads the outputs of the ring and
delay benches as `signoff sim` prints them, with the reader that
`delay-predict` uses. It holds f_ring · 10 · tpd within 1 ± 0.10 at tt,
27 °C and prints every other point.

| run | command |
|---|---|
| gated, tt | `make BLOCK=delay_stage ring` |
| every corner | `make BLOCK=delay_stage ring RING_CORNERS=tt,ss,ff,sf,fs` |
| on the schematic | `make BLOCK=delay_stage ring RING_VIEW=--schematic` |

Both benches run with `signoff sim ... --at temp=27`, the delay bench with
`--samples 0`.

## Results

From `make BLOCK=delay_stage ring RING_CORNERS=tt,ss,ff,sf,fs` on the
extracted cells of 564195c (load 12 × dnc and 2 × dpc), 27 °C, 1.8 V. Only
tt is held to the limit.

| corner | ring (MHz) | ring period / 10 (ns) | 1/(10 tpd) (MHz) | tpd, delay bench (ns) | ratio |
|---|---|---|---|---|---|
| tt | 1.8303 | 54.64 | 2.1101 | 47.39 | 0.867 |
| ss | 1.9831 | 50.43 | 2.2973 | 43.53 | 0.863 |
| ff | 1.6505 | 60.59 | 1.9138 | 52.25 | 0.862 |
| sf | 1.8787 | 53.23 | 2.1755 | 45.97 | 0.864 |
| fs | 1.7435 | 57.36 | 2.0062 | 49.85 | 0.869 |

The ring runs 13.3 % slow at tt, so the check fails there
(`misses:delay_stage_ring` in signoff/pending). Every corner is between
13.1 and 13.8 % slow. On the schematic of the solver's first load
(13 × dnc, 7 × dpc), before the layout, the same run read 11.4 to 12.0 %
slow (tt: 1.8216 MHz against 2.0639 MHz).

## Why the two differ

The delay bench measures its middle stage on the first edge after a long
rest, while the bias lines are pulled toward stronger starving devices
by the burst of edges ahead of it. In the ring the edges follow each other
evenly, and the lines sit at their rest values on average.

This was separated by benches/ring_quiet.sp, which runs the ring and the
delay bench's chain side by side with VBN and VBP driven through ideal
unity-gain buffers from one delay_bias, so that no edge moves them
(`signoff sim signoff/delay_stage.toml ring_quiet --schematic --corner tt,ss,ff,sf,fs --at temp=27`).

| corner | ring, quiet lines (ns) | chain's middle stage, quiet lines (ns) | ring (ns) | delay bench (ns) |
|---|---|---|---|---|
| tt | 54.70 | 54.71 | 54.90 | 48.45 |
| ss | 51.18 | 51.19 | 51.28 | 45.42 |
| ff | 58.53 | 58.54 | 58.67 | 51.62 |
| sf | 53.33 | 53.35 | 53.49 | 47.34 |
| fs | 56.25 | 56.25 | 56.40 | 49.72 |

With quiet lines the two agree within 0.03 %. The edge rate is therefore
not the cause, although the chain's first stage sees a 1 ns source edge
and the ring's stages see only each other's. The ring on its own
delay_bias is within 0.4 % of the quiet figure.

A scratch ngspice run of the delay bench at tt with probes added to
signoff's deck (not kept) showed VBP at 0.8184 V and VBN at 0.5654 V as the
middle stage switches, against 0.8273 V and 0.5598 V at rest. Both shifts
raise the current of the starving devices MSP and MSN, which run at a low
inversion level and follow their gate voltages steeply. The decoupling
devices MDP and MDN bring the lines back within about 500 ns (VBP reads
0.8277 V at 600 ns). A like probe of the ring, averaged over each cycle,
read 0.8248 V on VBP in the first cycle, 0.8271 V in the tenth and
0.8273 V from the twentieth on, while the period grew from 514 to 549 ns.

## Consequences

- The delay bench's tpd, which the rows tpd_target, tpd_corners and skew
  read, is the delay of a single burst of edges, and so is the joined
  bench's, which tpd_joined reads. A line that switches all the time, as a
  DLL's does, is about 13 % slower. At tt, 27 °C the ring's 54.64 ns lies
  just inside the 45 to 55 ns target.
- The ring was also run at 85 °C at ff and fs on the extracted cells
  (`signoff sim signoff/delay_stage.toml ring --corner ff,fs --at
  temp=85`): 72.64 ns at ff and 69.53 ns at fs, against 62.46 and
  60.02 ns from the delay bench. Both are past the 65 ns that tpd_corners
  allows.
- The delay bench and the rows were not changed.
