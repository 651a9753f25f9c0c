# delay_stage tpd_corners: the running line over the corners

**Met** at N = 16 with 32 dnc + 1 dpc: 36.82 ns (ss, −40 °C) to 64.14 ns
(ff, 85 °C) on the extracted cells of ee336a3 (`signoff run
signoff/delay_stage.toml`). The attempts that led there follow.

**The row.** tpd_corners asks for a stage delay of 35..65 ns at every
corner at −40, 27 and 85 °C, on the extracted cells. Since the lock's
change, delay.tpd_ns is measured on a running line (benches/delay.sp: a
500 ns square wave from t = 0, the means over periods 27 to 30).

**Where it stood.** The passes had aimed the old bench, which read the
first edges after a rest, at 50 ns. That bench read 13..15 % fast, because
the burst of edges ahead of its middle stage pulls VBN and VBP. On those
cells (N = 9, 12 dnc + 2 dpc) a running line read 41.20 ns at ss, −40 °C,
54.37 ns at tt, 27 °C and 73.24 ns at ff, 85 °C, a spread of 1.778 against
the 1.857 that 35..65 ns allows. The window left at tt, 27 °C was
46.2..48.3 ns, so the spec now aims the passes at 47.2 ns.

## Attempts

Each attempt is `make BLOCK=delay_stage` (the solver, then flow/passes.sh,
which simulates the running line at tt, 27 °C on each pass's extracted
cells and refits the load to the aim), then `signoff run
signoff/delay_stage.toml`.

1. **The load nearest the aim** (commit ac1aae4). The solver drew N = 10,
   and the passes took, of every load split, the one whose scaled model
   delay lay nearest 47.2 ns. They drifted to 2 dnc + 14 dpc and held
   there at 46.75 ns. The running line spread from 33.72 ns (ss, −40 °C)
   to 66.58 ns (ff, 85 °C), 1.975, and missed both ends. A PMOS load's
   capacitance follows |V_TP| on the falling edge, which moves more with
   temperature and process than the NMOS threshold does.
2. **The least spread of the loads within 1 % of the aim** (commit
   cf594bd). The model ranks the splits as the bench does (1.673 at
   13 + 1 against 1.770 at 2 + 14 on the same wiring), so the passes now
   take the least predicted spread. They held at 13 dnc + 1 dpc, 46.96 ns
   at tt, 27 °C, and the line ran from 35.36 ns (ss, −40 °C) to 65.85 ns
   (ff, 85 °C), 1.862. Nothing at tt, 27 °C fits that spread: the low end
   asks for at least 46.49 ns and the high end for at most 46.35 ns.
3. **N = 9** (`wire_share` raised to 5.5 % in a scratch copy, since 2 fF
   moves the 47.2 ns stage by 5.0 % at N = 9). The passes held at
   10 dnc + 1 dpc, 47.27 ns, and the line ran from 35.08 ns (ss, −40 °C)
   to 66.50 ns (ff, 85 °C), 1.896. At 54.37 ns the same N had spread only
   1.778: with less load on the node, the wiring of the inner nodes sn and
   sp (about 20 and 24 fF, fixed by the floorplan) weighs more against it,
   and their charge step at each edge follows the starving devices'
   thresholds (docs/attempts/delay_stage-skew.md, attempt 5).
4. **N = 12** (`stage_min` 12 in a scratch copy, aim still 47.2 ns). The
   larger starved current takes a larger load for the same delay, so the
   inner nodes weigh less. The passes held at 19 dnc + 2 dpc, 47.40 ns, and
   the line ran from 36.31 ns (ss, −40 °C) to 66.33 ns (ff, 85 °C), 1.827.
   That spread fits, but only at 45.7..46.4 ns at tt, 27 °C, below the aim.

5. **N = 14 and N = 16, aimed at 46.2 ns** (`stage_min` in scratch copies).
   At N = 14 the passes stepped between 25 and 26 dnc units around the
   aim and failed after six passes, since one unit moved the bench by
   about 2 %. At N = 16 they held at 32 dnc + 1 dpc, 46.58 ns, after five
   passes, and the line ran from 36.82 ns (ss, −40 °C) to 64.14 ns
   (ff, 85 °C), 1.742. That drawing is the one built (specs/delay_stage.toml
   holds `stage_min = 16` and `tpd_ns = 46.2`).

The spread against N, each at its own passes' load near 47 ns (`signoff
sim signoff/delay_stage.toml delay --samples 0` at every corner and
temperature on the extracted cells): 1.896 at N = 9, 1.862 at N = 10,
1.827 at N = 12 and 1.742 at N = 16 (the last from the sign-off run). The
scratch copies were git worktrees of cf594bd with the one spec line
changed; they were not kept.
