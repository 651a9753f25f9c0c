* settle bench of iref100n: the small-signal relaxation time constant of the self-biased loop
* prints settle.tau_us, fitted on the release of a 2 nA pull out of VP: the operating point is
* taken with 2 nA drawn from VP to VSS, the pull steps off at 1 us, and the error
* e(t) = Iref(t) - Iref(1.5 ms) is sampled 50, 100 and 150 us later (at 150 us e is still about
* ten times the solver's tolerance of 1e-4 x Iref):
*   tau_us       = 50 us / ln(e(100) / e(150))   (the slowest pole, once the faster ones have died)
*   tau_early_us = 50 us / ln(e(50) / e(100))    (equal to tau_us when one pole is left)
*   gain        = (Iref(0) - Iref(1.5 ms)) / 2 nA
* no row judges these; docs/iref100n-startup.md compares tau_us with a hand estimate
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16 method=gear
Xdut vdd 0 iout iref100n
Vdd vdd 0 {vdd}
Vout iout 0 0.9
Ipull xdut.vp 0 PULSE(2n 0 1u 1n 1n 10m 20m)
.control
set num_threads=1
tran 0.5u 1.5m 0 1u
let i = -i(vout) * 1e9
let i0 = -1
let i50 = -1
let i100 = -1
let i150 = -1
let iend = -1
meas tran i0 find i at=0.5u
meas tran i50 find i at=51u
meas tran i100 find i at=101u
meas tran i150 find i at=151u
meas tran iend find i at=1.5m
if i0 eq -1 or i50 eq -1 or i100 eq -1 or i150 eq -1 or iend eq -1
  echo "settle bench: a sample was not measured"
  quit 1
end
let e1 = i50 - iend
let e2 = i100 - iend
let e3 = i150 - iend
* the error must keep its sign and shrink, else no time constant can be fitted
if e1 le e2 or e2 le e3 or e3 le 0
  echo "settle bench: the error does not decay monotonically from above"
  quit 1
end
let tau_us = 50 / ln(e2 / e3)
let tau_early_us = 50 / ln(e1 / e2)
let gain = (i0 - iend) / 2
echo "tau_us = $&tau_us"
echo "tau_early_us = $&tau_early_us"
echo "gain = $&gain"
.endc
.end
