* line bench of iref100n: Iref over VDD 1.62..1.98 V at the corner's temperature
* prints line.ls_pct_v = (Imax - Imin) / (I(1.8 V) * 0.36 V) * 100, as signoff/iref100n.limits.toml defines it
Xdut vdd 0 iout iref100n
Vdd vdd 0 {vdd}
Vout iout 0 0.9
.control
dc vdd 1.62 1.98 0.02
let iout_na = -i(vout) * 1e9
* 19 points: index 9 is VDD = 1.80 V
let vmid = v(vdd)[9]
if abs(vmid - 1.8) > 1e-6
  echo "line bench: the sweep's middle point is not 1.8 V"
  quit 1
end
let i18 = iout_na[9]
let ls_pct_v = (vecmax(iout_na) - vecmin(iout_na)) / (i18 * 0.36) * 100
* the sweep for the datasheet's plot, in the run's folder
set wr_singlescale
set wr_vecnames
wrdata line_sweep.txt iout_na
echo "i18_na = $&i18"
echo "ls_pct_v = $&ls_pct_v"
.endc
.end
