# Test case (design-review R1): MN7 drawn at the unit length of MN5/MN6, which circuit::check refuses.
# iref100n: the 100 nA resistorless self-cascode beta-multiplier reference
# ("A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit",
# Monga and Halonen, section II, Fig. 1) on sky130 at 1.8 V.
# The [sizing] table holds the first sizes in units (docs/iref100n-first-sizing.md)
# until the solver replaces it.
name = "iref100n"
kit = "sky130"
vdd_v = 1.8
iref_na = 100.0
temp_c = { min = -40.0, max = 85.0 }
ptat_ratio = 8.0          # S4/S3

# unit transistors: each drawn once by magic/units.tcl
[unit.pu]                 # PMOS mirror (bottom of each self-cascode stack)
flavour = "pfet"
w_um = 4.0
l_um = 16.0
[unit.pc]                 # PMOS self-cascode top device (larger W/L)
flavour = "pfet"
w_um = 8.0
l_um = 1.0
[unit.nu]                 # PTAT pair, NMOS cascodes and output mirror
flavour = "nfet"
w_um = 4.0
l_um = 16.0
[unit.nr]                 # triode composites MN5, MN6
flavour = "nfet"
w_um = 1.0
l_um = 7.2
[unit.n7]                 # bias device MN7: another length than nr (design-review R1)
flavour = "nfet"
w_um = 0.8
l_um = 7.2
[unit.ps]                 # start-up pull-up, weak and always on
flavour = "pfet"
w_um = 0.42
l_um = 20.0
[unit.ns]                 # start-up sense and pull-down
flavour = "nfet"
w_um = 2.0
l_um = 1.0

[sizing]                  # m parallel strings of s units in series
MPA  = { unit = "pu", m = 2, s = 2 }
MPAC = { unit = "pc", m = 2 }
MPB  = { unit = "pu", m = 2, s = 2 }
MPBC = { unit = "pc", m = 2 }
MPC  = { unit = "pu", m = 2, s = 2 }
MPCC = { unit = "pc", m = 2 }
MN1  = { unit = "nu", m = 2 }
MN3  = { unit = "nu", m = 1 }
MN2  = { unit = "nu", m = 4 }
MN4  = { unit = "nu", m = 8 }
MNOC = { unit = "nu", m = 2 }
MNO  = { unit = "nu", m = 1 }
MN5b = { unit = "nr", m = 1, s = 1 }
MN5a = { unit = "nr", m = 1, s = 2 }
MN7  = { unit = "n7", m = 1 }
MN6b = { unit = "nr", m = 1, s = 2 }
MN6a = { unit = "nr", m = 1, s = 2 }
MS1  = { unit = "ps", m = 1, s = 16 }
MS2  = { unit = "ns", m = 1 }
MS3  = { unit = "ns", m = 1 }
MS4  = { unit = "ps", m = 1, s = 1 }
MS5  = { unit = "ns", m = 4, s = 1 }
MS6  = { unit = "ps", m = 1, s = 1 }
MS7  = { unit = "ns", m = 1, s = 1 }
MS8  = { unit = "ns", m = 1, s = 1 }
MS9  = { unit = "ns", m = 1, s = 1 }
