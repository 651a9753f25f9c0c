* op bench of iref100n: Iref sunk by IOUT from a node held at 0.9 V, and Idd drawn from VDD
* prints op.iref_na and op.idd_na as signoff/iref100n.limits.toml defines them
Xdut vdd 0 iout iref100n
Vdd vdd 0 {vdd}
Vout iout 0 0.9
.control
op
let iref_na = -i(vout) * 1e9
let idd_na = -i(vdd) * 1e9
echo "iref_na = $&iref_na"
echo "idd_na = $&idd_na"
.endc
.end
