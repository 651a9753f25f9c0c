# The worked example: `ditsize example`

`ditsize example` reruns the design example of "Design and testing of a CMOS
Self-Biased Current Source" (Bolzan, Storck, Schneider, Galup-Montoro),
section III-B. It starts from the example's stated inputs: I_OUT = 10 nA,
V_REF = 3φt, ΔV_REF = 0.5 mV, ΔI_OUT/I_OUT = 10 %, offset 1 mV. The model
is src/uicm.rs (F(i) of eq. (5) and the self-cascode relations of section
II). `make test` runs it after the tests, so CI runs it too.

## What it solves (src/example.rs)

1. **α1 and i_f1**: i_f1 follows from eq. (12) as
   (ΔV_REF/φt)·4α1/((α1 − 1)·ΔI/I). Then F(i_f1) − F(i_f1/α1) = 3 (eq. (4))
   is solved for α1 by bisection on 1..10⁴.
2. **α3** comes from eq. (14), ln α1 − ln α3 = (V_off/φt)/(ΔI/I), which the
   paper names for this step. It must lie within 1 < α3 < α1.
3. **i_f3** comes from eq. (9), ln α1 = F(i_f3) − F(i_f3/α3), by bisection.

Each bisection fails when its bracket holds no sign change, when a value is
not finite, or when it reaches 200 steps.

## What it gates on

The four equations are evaluated again at the solution in the charge form:
q = √(1+i) − 1 and V/φt = q − 1 + ln q. This is written in example.rs
apart from uicm::f, so a wrong F cannot satisfy its own equations. Each
residual must be finite and within 1e-9, tested as `!(|r| <= bound)`. The
command exits 1 on a residual past its bound, on NaN, and on any failed
solve. The paper's figures are printed beside the tool's and gate nothing.

Tests (tests/example.rs): the example passes; a residual 1.000001 times its
bound fails in either sign, and one at the bound passes; a NaN or infinite
residual fails; a solution 0.1 % off in i_f1 fails through the charge form;
a solve without a root, or one that needs more than its step count, fails.

The fault tests/faults/f_sign.patch flips the sign of F's log term.
`signoff run signoff/iref100n.toml` plants it (fault f_sign, built with
`make bin`) and expects `ditsize example` to fail with "the worked example
does not hold". With the flipped F, F(i_f1) − F(i_f1/α1) stays negative
for every α1 in the bracket, so the α1 solve finds no root. The example
therefore fails at its first step, before the residuals.

## The run

`target/release/ditsize example`, at φt for 27 °C:

    figure      ditsize      paper    ratio
    alpha1      16.8355    16.9000   0.9962
    i_f1         0.8221     0.8080   1.0174
    alpha3      11.4372    11.2000   1.0212
    i_f3         2.0575     2.4500   0.8398
    residual   4.44e-16  eq. (4): V_REF/phit = V(i_f1) - V(i_f1/alpha1)
    residual     0.00e0  eq. (12): i_f1 from dV_REF, relative
    residual  -1.11e-16  eq. (14): ln alpha1 - ln alpha3 = (V_off/phit)/(dI/I)
    residual  -4.44e-16  eq. (9): ln alpha1 = V(i_f3) - V(i_f3/alpha3)

## Why figures differ from the paper's

- **φt.** The paper does not state its temperature. At 27 °C
  (φt = 25.865 mV) the tool gives α1 = 16.84 and i_f1 = 0.822. At
  φt = 26.3 mV (about 32 °C) it gives α1 = 16.88 and i_f1 = 0.808, the
  paper's pair to its three digits (test
  `with_the_papers_phi_t_the_first_pair_is_the_papers`). So the paper's
  φt was probably near 26.3 mV.
- **α3, eq. (13) against (14).** Eq. (14) is the weak- and moderate-inversion
  form of eq. (13). It gives α3 = 11.44 at 27 °C and 11.54 at φt = 26.3 mV.
  Eq. (13) itself, solved together with eq. (9), gives α3 = 10.61 and
  i_f3 = 2.56 at 27 °C (a scratch calculation, not in the tool). The
  paper's 11.2 lies between the two. Table I of the paper gives M3 i_f =
  2.452 and i_r = 0.2088, which is α3 = i_f/i_r = 11.74.
- **i_f3.** Eq. (9) with the paper's own α1 = 16.9 and α3 = 11.2 gives
  i_f3 = 2.22, not 2.45. At i_f3 = 2.45, F(i_f3) − F(i_f3/11.2) = 2.863,
  against ln 16.9 = 2.827. So the paper's last figure does not follow from
  its eq. (9) and its other figures to better than about 10 %. The tool
  reports 2.06 (ratio 0.84) and gates only on its own residuals.
