# test case: a copy of specs/iref100n.toml as it stood when the [fixed] and [solver] tables came in, with one change: pair_units = 0 under ptat_if
# iref100n: the 100 nA resistorless self-cascode beta-multiplier reference
# ("A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit",
# Monga and Halonen, section II, Fig. 1) on sky130 at 1.8 V.
# The spec holds what the loop cannot decide: the units, the devices whose
# size the loop does not set ([fixed]), the density ratio, MN3's inversion
# level and the null temperature. `ditsize solve` and `ditsize centre` draw
# the rest (MN3, MN4, the output mirror MNO, MN7) and the triode unit's
# length into build/iref100n/sizing.toml (docs/iref100n-solver.md).
name = "iref100n"
kit = "sky130"
vdd_v = 1.8
iref_na = 100.0
temp_c = { min = -40.0, max = 85.0 }
ptat_ratio = 8.0          # current-density ratio (S4/S3) / (S_MPB/S_MPA)
null_temp_c = 10.0        # `ditsize solve` levels Iref about it: the bowl is steeper below it (docs/iref100n-solver.md)

# unit transistors: each drawn once by magic/units.tcl
[unit.pu]                 # PMOS mirror (bottom of each self-cascode stack)
flavour = "pfet"
w_um = 5.0
l_um = 10.0
[unit.pc]                 # PMOS self-cascode top device (larger W/L)
flavour = "pfet"
w_um = 8.0
l_um = 1.0
[unit.nu]                 # PTAT pair and output mirror
flavour = "nfet"
w_um = 8.0
l_um = 16.0
[unit.nc]                 # NMOS cascodes MN1, MN2, MNOC: nu's W/L on a 16th of its gate
flavour = "nfet"
w_um = 2.0
l_um = 4.0
[unit.nr]                 # triode composites MN5, MN6: the tables measure it at this length,
flavour = "nfet"          # the solver redraws the length that sets their strength
w_um = 1.0
l_um = 12.0
[unit.n7]                 # bias device MN7: another length than nr (design-review R1); the solver draws m x s
flavour = "nfet"
w_um = 1.0
l_um = 2.0
[unit.ps]                 # start-up pull-up, weak and always on
flavour = "pfet"
w_um = 0.42
l_um = 20.0
[unit.ns]                 # start-up sense MS2
flavour = "nfet"
w_um = 2.0
l_um = 1.0
[unit.nk]                 # start-up kick MS3, weak: its pull on VP is limited
flavour = "nfet"
w_um = 0.5
l_um = 8.0

[solver]                  # what the solver draws, and the choice it cannot make
pair = "nu"               # MN3, MN4 and the output mirror MNO
bias = "n7"               # MN7
ptat_if = 2.3             # MN3's inversion level at tt, 27 C and iref_na (MN4 follows from ptat_ratio)
pair_units = 0

[fixed]                   # devices the loop does not size: m parallel strings of s units
MPA  = { unit = "pu", m = 2, s = 4 }   # PMOS mirror, branch B at twice branch A
MPAC = { unit = "pc", m = 2, s = 1 }
MPB  = { unit = "pu", m = 4, s = 4 }
MPBC = { unit = "pc", m = 4, s = 1 }
MPC  = { unit = "pu", m = 2, s = 4 }
MPCC = { unit = "pc", m = 2, s = 1 }
MN1  = { unit = "nc", m = 1, s = 1 }   # NMOS cascodes
MN2  = { unit = "nc", m = 4, s = 1 }
MNOC = { unit = "nc", m = 1, s = 1 }
MN5b = { unit = "nr", m = 4, s = 2 }   # triode composites: MN6:MN5 fixed here, their scale by nr's length
MN5a = { unit = "nr", m = 4, s = 4 }
MN6b = { unit = "nr", m = 2, s = 5 }
MN6a = { unit = "nr", m = 2, s = 5 }
MS1  = { unit = "ps", m = 1, s = 16 }  # start-up
MS2  = { unit = "ns", m = 8, s = 1 }
MS3  = { unit = "nk", m = 1, s = 2 }
MS4  = { unit = "ps", m = 1, s = 1 }
MS5  = { unit = "ns", m = 4, s = 1 }
MS6  = { unit = "ps", m = 1, s = 1 }
MS7  = { unit = "ns", m = 1, s = 1 }
MS8  = { unit = "ns", m = 1, s = 1 }
MS9  = { unit = "ns", m = 1, s = 1 }
