# delay_stage skew: three attempts, and what bounds the spread

**The row.** skew asks for |tplh − tphl| / tpd of at most 20 % at every
corner and at −40, 27 and 85 °C. It is binding, and it is judged on the
extracted cells (`delay_stage:spec:skew` in signoff/pending).

**Figure on the extracted cells: 44.7 %** (fs, 85 °C), with the load that
the sizing passes draw (N = 9, 12 dnc and 2 dpc, MIN 8/0.15 µm,
MIP 1.68/0.15 µm). The signed skew (tphl − tplh)/tpd runs from −30.2 %
(sf, −40 °C) to +44.7 % (fs, 85 °C), a spread of 75 points
(`signoff run signoff/delay_stage.toml`; table in docs/delay_stage.md).

**Best figure on the schematic: 25.1 %** (fs, 85 °C), with the solver's
first load of 13 dnc and 7 dpc. There the signed skew ran from −20.0 %
(sf, −40 °C) to +25.1 % (fs, 85 °C), a spread of 45 points where the limit
allows 40.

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
--schematic` on edited copies of the netlist and with direct ngspice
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

## On the extracted cells

The runs below were direct ngspice runs of the decks that the sign-off run
wrote (build/signoff/delay_stage/spec/delay/CORNER/run.sp), each on an
edited copy of its cells.spice. The copies were not kept.

4. **Load split after extraction.** With the extracted wiring kept, the
   load was redrawn as 12/2, 10/6 and 8/10 dnc/dpc units. The largest skew
   was 44.7 % (fs, 85 °C), 41.1 % (sf, −40 °C) and 51.4 % (sf, −40 °C)
   respectively, and the spread between sf at −40 °C and fs at 85 °C stayed
   between 75 and 80 points. 10/6 would lower the largest skew by 3.6
   points. The passes draw 12/2 because they weigh the skew by the model,
   which predicts it poorly (docs/delay_stage.md), and no split brings it
   near 20 %.
5. **Which wiring widens the spread.** At 12/2 the schematic gives −5.2 %
   (sf, −40 °C) and +38.0 % (fs, 85 °C). With the stage's extracted
   capacitors but none on sn and sp, −13.9 % and +37.4 %. With all of them,
   −30.2 % and +44.7 %. The bias cell's own extraction changes neither
   figure by more than 0.6 points. The wiring of the inner nodes, about
   19 fF on sn and 22 fF on sp against a few fF of junction on the
   schematic, thus adds about 25 points. Each edge starts with a charge
   step between OUT and the inner node, and that step follows the node's
   rest voltage, which follows the starving device's threshold.

The inner nodes' wiring comes from the floorplan: MSP and MSN are arrays
of their own, and sp and sn reach the inverter through the top cell's
channel. Drawing each starving device beside its switch, inside the
inverter's ring, would bring the spread back towards the schematic's 45
points. That still exceeds the 40 points the limit allows.

A stage whose each edge passes through both an NMOS and a PMOS switching
point (two inversions a stage, or a differential stage) would remove the
first-order dependence. The delay stage's topology has one inverter, so the
row stays listed as unmet.
