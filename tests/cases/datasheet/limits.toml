kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27

[[spec]]
name = "iref"
figure = "op.iref_na"
min = 90
max = 110
unit = "nA"
corners = ["tt"]
about = "Iref at tt"

[[spec]]
name = "tc"
figure = "tc.tc_ppm"
max = 300
unit = "ppm/C"
about = "box TC"

[[spec]]
name = "idd"
figure = "op.idd_na"
max = 500
unit = "nA"
at = {temp = [85]}
about = "supply current at 85 C"

[[spec]]
name = "alive"
figure = "startup.iend_na"
min = 50
unit = "nA"
at = {temp = [-40, 27], vdd = [1.62, 1.98]}
about = "alive at the supply's ends"

[[spec]]
name = "tc_samples"
figure = "tc.tc_ppm"
max = 300
unit = "ppm/C"
samples = 3
corners = ["tt"]
about = "TC of every sample"

[[spec]]
name = "mismatch"
figure = "op.iref_na"
samples = 3
statistic = "sigma/mean"
max = 0.0333
corners = ["tt"]
about = "sigma/mean of Iref"

[[spec]]
name = "tc_stretch"
figure = "tc.tc_ppm"
max = 100
unit = "ppm/C"
stretch = true
about = "stretch: TC"
