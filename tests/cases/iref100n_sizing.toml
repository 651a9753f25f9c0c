# test case: a sizing in the form `ditsize centre` writes, fixed here so that the
# netlist and layout tests of specs/iref100n.toml do not move with the solver
# (the values are the centred sizing of the tables of 2026-12 at nr L = 12.79 um)
[unit.nr]
l_um = 12.77

[sizing]
MN3 = { unit = "nu", m = 1, s = 2 }
MN4 = { unit = "nu", m = 8, s = 1 }
MNO = { unit = "nu", m = 1, s = 2 }
MN7 = { unit = "n7", m = 2, s = 7 }
