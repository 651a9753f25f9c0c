# delay_stage skew: three attempts, and what bounds the spread

**The row.** skew asks for |tplh − tphl| / tpd of at most 20 % at every
corner and at −40, 27 and 85 °C. It is binding. Until the stage is laid out
it is held on the schematic, where it is missed too
(`delay_stage:spec:skew/schematic` in signoff/pending).

**Best figure reached: 25.1 %** (fs, 85 °C), on the sizing that
`ditsize solve specs/delay_stage.toml` draws (N = 9, load 13 dnc and 7 dpc,
MIN 8/0.15 µm, MIP 1.68/0.15 µm). The signed skew runs from −20.0 %
(sf, −40 °C) to +25.1 % (fs, 85 °C), a spread of 45 points where the limit
allows 40 (`signoff run signoff/delay_stage.toml` on c93125c; table in
docs/delay_stage.md).

## Why the spread does not close

Both edges of a stage are driven by the same starved current, so the
output slews at I/C either way. What differs is when an edge starts. The
output falls only once the rising input has turned MIP off, near
VDD − |V_TP|, and it rises only once the falling input has turned MIN off,
near V_TN. Measured from 50 % of VDD, the two edges see offsets of
(0.9 V − |V_TP|) and (0.9 V − V_TN) on an input ramp whose slope is set by
the same current. The skew therefore follows V_TN − |V_TP|, and the two
thresholds move apart at the cross corners (sf, fs) and with temperature.
A load split, an inverter width or a starving ratio moves both edges
together or shifts the whole spread. None of them changes its width much.

## Attempts

The attempts were run with `signoff sim signoff/delay_stage.toml delay
--schematic` on hand-edited copies of the netlist and with direct ngspice
sweeps. Those decks were not kept, so the figures below are the ones noted
during the runs.

1. **Load split.** The load was moved from 19 nfet and 1 pfet units to 2
   and 18. The spread stayed between 40 and 60 points, and the split only
   moved it up or down.
2. **Inverter widths.** MIN and MIP were made 2× wider and 2× narrower.
   The spread again stayed between 40 and 60 points.
3. **A pfet load with its well on VSS,** in place of the pfet to VDD. The
   skew grew to 45 %.

Before the bias decoupling (MDN, MDP) was added, the spread was about 35
points. Coupling into VBN and VBP during each edge partly made up for the
threshold offsets. That decoupling stays, because without it the
starving current rose from 0.95 µA to 1.07..1.20 µA while the chain
switched, so the delay depended on how many stages were moving.

A stage whose each edge passes through both an NMOS and a PMOS switching
point (two inversions a stage, or a differential stage) would remove the
first-order dependence. The delay stage's topology has one inverter, so the
row stays listed as unmet.
