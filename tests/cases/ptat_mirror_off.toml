# test case: the spec of the start-up settling change (docs/iref100n-startup.md) with MN4 at m = 4 (its size for a 1:1 mirror) under a 2:1 PMOS mirror, so K = 4, not 8
# iref100n: the 100 nA resistorless self-cascode beta-multiplier reference
# ("A Compact Untrimmed 48ppm/°C All MOS Current Reference Circuit",
# Monga and Halonen, section II, Fig. 1) on sky130 at 1.8 V.
# The [sizing] table holds the first sizes in units (docs/iref100n-first-sizing.md,
# section 7: the resize for mismatch and TC), changed for start-up settling
# (docs/iref100n-startup.md: branch B doubled, smaller PMOS mirror units, small
# cascode units, a weak kick) until the solver replaces it.
name = "iref100n"
kit = "sky130"
vdd_v = 1.8
iref_na = 100.0
temp_c = { min = -40.0, max = 85.0 }
ptat_ratio = 8.0          # current-density ratio (S4/S3) / (S_MPB/S_MPA)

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
[unit.nr]                 # triode composites MN5, MN6
flavour = "nfet"
w_um = 1.0
l_um = 12.79
[unit.n7]                 # bias device MN7: another length than nr (design-review R1)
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

[sizing]                  # m parallel strings of s units in series
MPA  = { unit = "pu", m = 2, s = 4 }
MPAC = { unit = "pc", m = 2, s = 1 }
MPB  = { unit = "pu", m = 4, s = 4 }
MPBC = { unit = "pc", m = 4, s = 1 }
MPC  = { unit = "pu", m = 2, s = 4 }
MPCC = { unit = "pc", m = 2, s = 1 }
MN1  = { unit = "nc", m = 1, s = 1 }
MN3  = { unit = "nu", m = 1, s = 2 }
MN2  = { unit = "nc", m = 4, s = 1 }
MN4  = { unit = "nu", m = 4, s = 1 }
MNOC = { unit = "nc", m = 1, s = 1 }
MNO  = { unit = "nu", m = 1, s = 2 }
MN5b = { unit = "nr", m = 4, s = 2 }
MN5a = { unit = "nr", m = 4, s = 4 }
MN7  = { unit = "n7", m = 2, s = 7 }
MN6b = { unit = "nr", m = 2, s = 5 }
MN6a = { unit = "nr", m = 2, s = 5 }
MS1  = { unit = "ps", m = 1, s = 16 }
MS2  = { unit = "ns", m = 8, s = 1 }
MS3  = { unit = "nk", m = 1, s = 2 }
MS4  = { unit = "ps", m = 1, s = 1 }
MS5  = { unit = "ns", m = 4, s = 1 }
MS6  = { unit = "ps", m = 1, s = 1 }
MS7  = { unit = "ns", m = 1, s = 1 }
MS8  = { unit = "ns", m = 1, s = 1 }
MS9  = { unit = "ns", m = 1, s = 1 }
