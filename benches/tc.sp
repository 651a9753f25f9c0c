* tc bench of iref100n: Iref over -40..85 C at the corner's VDD, box method
* prints tc.tc_ppm = (Imax - Imin) / (Imean * 125 C) * 1e6, as signoff/iref100n.limits.toml defines it
* Imean is the mean of the 11 swept values (every 12.5 C); the sweep sets each point's temperature
* itself, so the figure does not depend on the corner's own temperature
Xdut vdd 0 iout iref100n
Vdd vdd 0 {vdd}
Vout iout 0 0.9
.control
set num_threads=1
dc temp -40 85 12.5
let iout_na = -i(vout) * 1e9
let tsw = "temp-sweep"
let npts = length(iout_na)
* the sweep must hold 11 points from -40 to 85 C
if npts <> 11
  echo "tc bench: the sweep does not hold 11 points"
  quit 1
end
if abs(tsw[0] + 40) > 1e-6
  echo "tc bench: the sweep does not start at -40 C"
  quit 1
end
if abs(tsw[10] - 85) > 1e-6
  echo "tc bench: the sweep does not end at 85 C"
  quit 1
end
let imin = vecmin(iout_na)
let imax = vecmax(iout_na)
* a dead or reversed reference voids the run, never a small TC
if imin < 1
  echo "tc bench: Iref is below 1 nA or reversed at some temperature"
  quit 1
end
let imean = mean(iout_na)
let tc_ppm = (imax - imin) / (imean * 125) * 1e6
* the sweep for the datasheet's plot, in the run's folder
set wr_singlescale
set wr_vecnames
wrdata tc_sweep.txt iout_na
let i_m40 = iout_na[0]
let i_85 = iout_na[10]
echo "imin_na = $&imin"
echo "imax_na = $&imax"
echo "imean_na = $&imean"
echo "i_m40_na = $&i_m40"
echo "i_85_na = $&i_85"
echo "tc_ppm = $&tc_ppm"
.endc
.end
