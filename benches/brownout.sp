* brownout bench of iref100n: VDD ramps 0 -> corner VDD in 10 us, holds to 1 ms, falls to 0.6 V in
* 10 us, stays at 0.6 V for 100 us, ramps back in 10 us from 1.11 ms and holds to 3 ms; IOUT held at 0.9 V
* prints brownout.tsettle_us (and iend_na, which no row judges) as signoff/iref100n.limits.toml defines them:
*   iend_na    Iref at 3 ms
*   tsettle_us the last time after 1.11 ms that Iref is outside +-5 % of Iref(3 ms), less 1.11 ms,
*              sampled every 0.5 us at most (0 if never outside)
* also prints idip_na, Iref at 1.1 ms (the end of the dip), i1m_na, Iref at 1 ms, and vn_ramp_mv, VN when
* the second ramp starts (the re-arm has emptied it when it is near 0; no row judges them)
* start-up is live: no .ic, no .nodeset, no uic; the t = 0 operating point has VDD = 0
.options reltol=1e-4 abstol=1e-14 chgtol=1e-16 method=gear
.param vlow=0.6
Xdut vdd 0 iout iref100n
Vdd vdd 0 PWL(0 0 10u {vdd} 1m {vdd} 1.01m {vlow} 1.11m {vlow} 1.12m {vdd})
Vout iout 0 0.9
.control
set num_threads=1
tran 0.1u 3m 0 0.5u
let iref_na = -i(vout) * 1e9
let tend = time[length(time) - 1]
if abs(tend - 3m) > 1n
  echo "brownout bench: the transient does not end at 3 ms"
  quit 1
end
* each measure is preset to an impossible value, so that a failed one voids the run
let iend_na = -1
let idip_na = -1
let i1m_na = -1
let vn_ramp = -1
meas tran iend_na find iref_na at=3m
meas tran idip_na find iref_na at=1.1m
meas tran i1m_na find iref_na at=1m
meas tran vn_ramp find v(xdut.vn) at=1.11m
* a dead core is a measured result, printed, never a void run
if iend_na eq -1
  echo "brownout bench: Iref at 3 ms was not measured"
  quit 1
end
if idip_na eq -1
  echo "brownout bench: Iref at 1.1 ms was not measured"
  quit 1
end
if i1m_na eq -1
  echo "brownout bench: Iref at 1 ms was not measured"
  quit 1
end
if vn_ramp eq -1
  echo "brownout bench: VN at 1.11 ms was not measured"
  quit 1
end
* last sample after the second ramp starts that lies outside the +-5 % band around Iref(3 ms)
let after = time gt 1.11m
let outside = after * (abs(iref_na - iend_na) gt (0.05 * iend_na))
let tlast = vecmax(outside * time)
let tsettle_us = 0
if tlast > 0
  let tsettle_us = (tlast - 1.11m) * 1e6
end
let vn_ramp_mv = vn_ramp * 1e3
let vdd_end = v(vdd)[length(time) - 1]
echo "vdd_end = $&vdd_end"
echo "i1m_na = $&i1m_na"
echo "idip_na = $&idip_na"
echo "vn_ramp_mv = $&vn_ramp_mv"
echo "tsettle_us = $&tsettle_us"
echo "iend_na = $&iend_na"
.endc
.end
