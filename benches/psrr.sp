* psrr bench of iref100n: small-signal supply rejection of Iref at 1 kHz
* prints psrr.psrr_1k_db = 20 log10(|dIref/Iref| / |dVDD| in V), as signoff/iref100n.limits.toml defines it
Xdut vdd 0 iout iref100n
Vdd vdd 0 dc {vdd} ac 1
Vout iout 0 0.9
.control
set num_threads=1
op
let idc_na = -i(vout) * 1e9
echo "iref_na = $&idc_na"

* a dead or reversed reference voids the run, never a good rejection
if idc_na < 1
  echo "psrr bench: Iref is below 1 nA or reversed"
  quit 1
end
set idc = "$&idc_na"

ac lin 1 1k 1k
let gain = abs(i(vout)) * 1e9 / $idc
let psrr_1k_db = 20 * log10(gain)
echo "psrr_1k_db = $&psrr_1k_db"
.endc
.end
