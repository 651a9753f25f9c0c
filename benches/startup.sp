* startup bench of iref100n: VDD ramps 0 -> corner VDD in 10 us from t = 0, IOUT held at 0.9 V
* prints startup.t95_us, startup.iend_na and startup.drift_pct as signoff/iref100n.limits.toml defines them:
*   iend_na   Iref at 1 ms
*   t95_us    the first time Iref reaches 95 % of Iref(1 ms)
*   drift_pct |I(1 ms) - I(0.8 ms)| / I(1 ms) * 100
*   tsettle_us the last time Iref is outside +-5 % of Iref(1 ms), sampled every 0.5 us at most
*             (t95 alone is met on a start-up overshoot)
* also prints ipeak_ratio = ipeak / Iref(1 ms), the start-up overshoot (no row judges it)
* start-up is live: no .ic, no .nodeset, no uic; the t = 0 operating point has VDD = 0
* the nA core needs tight tolerances: with ngspice's defaults the settled transient current is wrong
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16 method=gear
Xdut vdd 0 iout iref100n
Vdd vdd 0 PWL(0 0 10u {vdd})
Vout iout 0 0.9
.control
set num_threads=1
tran 0.1u 1m 0 0.5u
let iref_na = -i(vout) * 1e9
let tend = time[length(time) - 1]
if abs(tend - 1m) > 1n
  echo "startup bench: the transient does not end at 1 ms"
  quit 1
end
* each measure is preset to an impossible value, so that a failed one voids the run
let iend_na = -1
let i08_na = -1
meas tran iend_na find iref_na at=1m
meas tran i08_na find iref_na at=0.8m
* a dead core is a measured result (tiny or reversed Iref at 1 ms), printed so that the
* startup_alive row fails on it; only a measure that did not run voids the run
if iend_na eq -1
  echo "startup bench: Iref at 1 ms was not measured"
  quit 1
end
if i08_na eq -1
  echo "startup bench: Iref at 0.8 ms was not measured"
  quit 1
end
let i95 = 0.95 * iend_na
let t95_s = -1
meas tran t95_s when iref_na=i95 rise=1
if t95_s < 0
  echo "startup bench: Iref never reaches 95 % of its 1 ms value"
  quit 1
end
let t95_us = t95_s * 1e6
let drift_pct = abs(iend_na - i08_na) / iend_na * 100
* last sample (every 0.5 us at most) outside the +-5 % band around Iref(1 ms)
let outside = abs(iref_na - iend_na) gt (0.05 * iend_na)
let tsettle_us = vecmax(outside * time) * 1e6
let ipeak_na = vecmax(iref_na)
let ipeak_ratio = ipeak_na / iend_na
* the waveform for the datasheet's plot, in the run's folder
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt iref_na
let vdd_end = v(vdd)[length(time) - 1]
echo "vdd_end = $&vdd_end"
echo "ipeak_na = $&ipeak_na"
echo "ipeak_ratio = $&ipeak_ratio"
echo "tsettle_us = $&tsettle_us"
echo "t95_us = $&t95_us"
echo "drift_pct = $&drift_pct"
.endc
.end
