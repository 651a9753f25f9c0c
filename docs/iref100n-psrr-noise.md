# iref100n: PSRR and noise at 1 kHz

The stretch rows psrr_1k and noise_1k are measured by two small-signal
benches on the extracted top cell, at every corner of the sign-off run:

- benches/psrr.sp puts 1 V of AC on VDD, holds IOUT at 0.9 V, and prints
  20 log10(|dIref/Iref| / |dVDD|) at 1 kHz, with Iref from the op.
- benches/noise.sp turns the current through the IOUT source into a voltage
  (a CCVS of 1 V/A, in the bench only) and prints its noise density at 1 kHz
  in fA/√Hz.

Both are a second or two a corner. The datasheet (docs/iref100n-datasheet.md)
prints their values at every corner. At tt, 27 °C, 1.8 V the run gives
−31.86 dB and 807.5 fA/√Hz. The PSRR row (at most −40 dB) is missed at every
corner, and the noise row (at most 1000 fA/√Hz) is met at every corner.

## Hand estimates

`make psrr-noise` (docs/psrr-noise/hand_psrr_noise.py) works both figures
out at tt, 27 °C from an op dump of the schematic (benches/opdump.sp) and
the wiring capacitance of the extracted netlist. It uses the three-node model
of the loop from docs/iref100n-startup.md (nodes VP, VN and VG, each series
stack reduced stage by stage from gm, gds and gmbs). The script exits 1
unless each estimate is within 2x of the sign-off run, and CI runs it after
the sign-off run.

The node equations at 1 kHz, with v the supply's step:

    (g_P + s(C_P,dd + C_P,gnd)) v_P + a_N v_N + a_G v_G = (g_P + s C_P,dd) v
    g_A v_P + (g_N + g_oA + s C_N) v_N                  = (g_A + g_oA + s C_N,dd) v
    g_C v_P + (g_G + g_oC + s C_G) v_G                  = (g_C + g_oC + s C_G,dd) v
    dIref = o_N v_N + o_G v_G

The gate capacitance of PMOS devices is taken to VDD (their wells), that of
NMOS devices to ground. The wiring capacitance of each node is split into
what goes to VDD or a PMOS stack's inner net and what goes elsewhere. g_oA
and g_oC are the output conductances of the A and C mirror stacks, and o_N
and o_G the transconductances of the output stack MNO/MNOC.

| figure at tt, 27 °C | hand estimate | sign-off run | ratio |
|---|---|---|---|
| PSRR at 1 kHz | −32.60 dB | −31.86 dB | 0.918 |
| output noise at 1 kHz | 864.0 fA/√Hz | 807.5 fA/√Hz | 1.070 |

The PSRR at 1 kHz is set by capacitance, not by conductance. VP must follow
VDD for the mirrors to hold their current, and the capacitance from VP to
ground (100 fF of wiring, half of it to VSS, and 27 fF of the start-up device MS7's
gate) draws a current that the branch-B diode supplies. The loop amplifies
it, since its gain from a current injected at VP to IOUT is 2.1. The zero
lies near 60 Hz. At DC the model gives −64.3 dB (0.061 %/V), against
0.17 %/V from the line bench and −55.7 dB from a scratch AC sweep at 1 Hz,
so the conductance-only part misses by 2.7x. The model leaves out the drain
conductance of the NMOS stacks and the start-up's branch, and the 1 kHz
figure does not depend on that part.

In scratch AC runs at tt, removing every extracted capacitor on VP brought
the 1 kHz figure from 2.55 nA/V to 1.00 nA/V, while removing every capacitor
to VDD changed it by 6 %. The schematic alone gives −43.8 dB at 1 kHz, so
the −40 dB stretch row is missed because of the layout's wiring on VP.

The noise is the channel noise of each stage, 2kT(g_ms + g_md) in weak
inversion (g_ms = gm + gds + gmbs, g_md = gds), plus flicker noise referred
to the gate. The flicker term of each device comes from the kit's model at
one point: one unit of the device, diode-connected at the unit's own current,
in an ngspice noise run at 1 kHz, less its thermal part. Each stage's noise
is carried to its stack's terminal, then to IOUT through the node equations.
The estimate is 864.0 fA/√Hz, of which 769.0 is thermal and 394.0 flicker.
Devices with a share of at least 2 % of the output noise power:

| device | share | flicker | thermal |
|---|---|---|---|
| MN3 (the PTAT pair's diode) | 23.7 % | 6.6 % | 17.1 % |
| MPB (branch B's PMOS mirror) | 20.3 % | 2.2 % | 18.0 % |
| MPA (branch A's PMOS mirror) | 12.4 % | 1.4 % | 11.0 % |
| MN5A (branch B's triode composite, lower) | 11.6 % | 0.6 % | 11.1 % |
| MPC (branch C's PMOS mirror) | 8.2 % | 0.9 % | 7.3 % |
| MN4 (the PTAT pair's wide device) | 6.3 % | 3.8 % | 2.5 % |
| MN5B (branch B's triode composite, upper) | 5.0 % | 0.4 % | 4.6 % |
| MNO (output mirror) | 4.3 % | 1.2 % | 3.1 % |
| MN7 (branch C's diode) | 3.6 % | 3.3 % | 0.3 % |
| MN6A, MN6B (branch C's triode composite) | 4.6 % | 0.4 % | 4.2 % |

The noise at 1 kHz is shot noise of the loop's devices, amplified by the
loop (about 2 from a node's current to IOUT at 1 kHz). Flicker noise is
about a fifth of the power. A scratch ngspice noise run of the schematic at
tt gave 810.2 fA/√Hz and, per device, the same order of shares (MN3 23.6 %,
MPB 19.5 %, MN5A 12.6 %, MPA 12.0 %, MPC 7.8 %, MN4 6.5 %), with 769.6
fA/√Hz thermal and 253.1 fA/√Hz flicker. The hand estimate's flicker
is 1.6x high, and its thermal part agrees.

The figures above come from `make psrr-noise` on the sign-off run of the
datasheet (build/iref100n/psrr-noise.txt).
