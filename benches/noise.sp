* noise bench of iref100n: output current noise density at 1 kHz
* prints noise.in_1k_fa, the noise of the current sunk by IOUT (held at 0.9 V) in fA/sqrt(Hz),
* as signoff/iref100n.limits.toml defines it
Xdut vdd 0 iout iref100n
Vdd vdd 0 dc {vdd} ac 1
Vout iout 0 0.9
* the current through Vout as a voltage (1 V/A) for the noise analysis
Hsense sense 0 Vout 1
.control
set num_threads=1
op
let idc_na = -i(vout) * 1e9
echo "iref_na = $&idc_na"
if idc_na < 1
  echo "noise bench: Iref is below 1 nA or reversed"
  quit 1
end

noise v(sense) vdd lin 1 1k 1k
setplot noise1
* one point, so the vectors are scalars
if abs(frequency - 1000) > 1e-6
  echo "noise bench: the analysis is not at 1 kHz"
  quit 1
end
let in_1k_fa = onoise_spectrum * 1e15
echo "in_1k_fa = $&in_1k_fa"
.endc
.end
