# delay_stage: five-stage ring

Five delay_stage cells in a ring, fed by one delay_bias with 100 nA drawn
from IBIAS, oscillate with a period of ten stage delays, because every edge
passes each stage twice a period. A ring is a running line, as the delay
bench's line is, so its frequency should be 1/(10 tpd).
`ditsize ring-check` holds the two within 10 % at tt, 27 °C. This is a
sanity run outside CI, on the extracted cells.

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

`make BLOCK=delay_stage ring` on the extracted cells of ee336a3 (N = 16,
32 × dnc and 1 × dpc), tt, 27 °C, 1.8 V, stops on the bench's own guard:
the period moves from 474.75 ns (cycle 12 to 13) to 478.32 ns (cycle 19 to
20), 0.75 % where 0.5 % is allowed, so the ring has not settled by then.
A tenth of the period, 47.5..47.8 ns, lies within 3 % of the delay bench's
46.58 ns. The run is listed as `misses:delay_stage_ring` in
signoff/pending.

On the cells of cf594bd (N = 10, 13 × dnc and 1 × dpc) the check passed:
2.0928 MHz against 1/(10 tpd) = 2.1294 MHz, ratio 0.983. On the earlier
cells of ac1aae4 (N = 10, 2 × dnc and 14 × dpc) it read 2.1052 against
2.1391 MHz, ratio 0.984.

## Before the running line

The delay bench used to read its middle stage on the first edges after a
long rest, while the burst of edges ahead of it pulled VBN and VBP toward
stronger starving devices. On the cells of 564195c (N = 9, 12 × dnc and
2 × dpc) the ring then ran 13.1 to 13.8 % slower than 1/(10 tpd) at every
corner at 27 °C (tt: 1.8303 MHz against 2.1101 MHz). That bench is now
benches/burst.sp, which only the mismatch row reads.

