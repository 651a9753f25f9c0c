# test case: the top cell iref100n with one array's guard ring left out (every
# box of the named layer in that array); tests/layout.rs assembles the top
# from the real spec's arrays, drops the layer in the one array, writes the
# GDS at test time and expects the layout check to fail on it
[[case]]
cell = "iref100n_pmir"
layer = "tap"

[[case]]
cell = "iref100n_start"
layer = "tap"

[[case]]
cell = "iref100n_ptat"
layer = "tap"

[[case]]
cell = "iref100n_sc"
layer = "tap"
