Design review: cases from the second review of the plan
=======================================================

The cases of "Cases from a second review of the plan" that held for the plan,
in the project's words, with what the project does about each. Each case
stays a row of signoff/pending until a run shows it met. The first review's
findings R1-R12 and the test or run behind each are in docs/review.md.

Case 1: the output polarity of iref100n and the input of delay_bias
--------------------------------------------------------------------

iref100n's IOUT is an NMOS cascode output that *sinks* 100 nA (its benches
hold IOUT at 0.9 V). A delay_bias whose IBIAS is an NMOS diode that must be
*fed* 100 nA cannot be driven by it: both pull the node to VSS, IBIAS falls to
0 V and the starving devices turn off. The two blocks pass their own rows
apart and fail together.

Rule for delay_bias (not built yet): IBIAS is a PMOS-diode input from which
the bias current is *drawn*; the delay bench sinks 100 nA from it with an
ideal source, and one gating run joins iref100n's IOUT to delay_bias's IBIAS
and measures the stage delay with that current. The case stands in the
reason of the pending row ``delay_stage:*`` (the pending list may only
narrow the locked rows), until delay_stage is built.

Case 2: low supply and cold together
------------------------------------

The specification's line row sweeps 1.62..1.98 V at 27 C only, and its tc
row reaches -40 C at 1.8 V only, but the cascode headroom is smallest at
1.62 V and -40 C, where the PMOS V_SG is largest (about 1.05 V at 100 nA,
measured-facts). A branch that leaves saturation only there passes both rows.

What the project does: the line bench (benches/line.sp) also runs at -40 and
85 C at every corner, as the project's own gating row ``line_cold_hot`` in
signoff/iref100n.toml with the same 3 %/V limit. It is measured on the
schematic now (item ``line_cold_hot/schematic``) and will be on the
extracted netlist once the block is laid out whole.
