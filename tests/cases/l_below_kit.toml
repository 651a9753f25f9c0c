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
[unit.pm]                 # PMOS mirror
flavour = "pfet"
w_um = 2.0
l_um = 4.0
[unit.pk]                 # PMOS self-cascode top device
flavour = "pfet"
w_um = 2.0
l_um = 0.14
[unit.nm]                 # PTAT pair and output mirror
flavour = "nfet"
w_um = 2.0
l_um = 4.0
[unit.nk]                 # NMOS cascodes
flavour = "nfet"
w_um = 2.0
l_um = 1.0
[unit.nt]                 # triode composites MN5, MN6
flavour = "nfet"
w_um = 1.0
l_um = 4.0
[unit.nb]                 # bias device MN7: another length than nt (design-review R1)
flavour = "nfet"
w_um = 2.0
l_um = 2.0
[unit.ps]                 # start-up pull-up, weak
flavour = "pfet"
w_um = 0.42
l_um = 20.0
[unit.ns]                 # start-up sense and pull-down
flavour = "nfet"
w_um = 1.0
l_um = 1.0

[sizing]                  # m parallel strings of s units in series
MPA  = { unit = "pm", m = 4 }
MPAC = { unit = "pk", m = 2 }
MPB  = { unit = "pm", m = 4 }
MPBC = { unit = "pk", m = 2 }
MPC  = { unit = "pm", m = 4 }
MPCC = { unit = "pk", m = 2 }
MN1  = { unit = "nk", m = 2 }
MN3  = { unit = "nm", m = 1 }
MN2  = { unit = "nk", m = 2 }
MN4  = { unit = "nm", m = 8 }
MNOC = { unit = "nk", m = 2 }
MNO  = { unit = "nm", m = 1 }
MN5b = { unit = "nt", m = 1, s = 2 }
MN5a = { unit = "nt", m = 1, s = 2 }
MN7  = { unit = "nb", m = 2 }
MN6b = { unit = "nt", m = 1, s = 2 }
MN6a = { unit = "nt", m = 1, s = 3 }
MS1  = { unit = "ps", m = 1, s = 2 }
MS2  = { unit = "ns", m = 2 }
MS3  = { unit = "ns", m = 1 }
MS4  = { unit = "ps", m = 1, s = 1 }
MS5  = { unit = "ns", m = 4, s = 1 }
MS6  = { unit = "ps", m = 1, s = 1 }
MS7  = { unit = "ns", m = 1, s = 1 }
MS8  = { unit = "ns", m = 1, s = 1 }
MS9  = { unit = "ns", m = 1, s = 1 }
