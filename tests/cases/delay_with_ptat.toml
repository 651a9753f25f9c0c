# delay_stage: the current-starved delay stage of a DLL delay line, with its
# bias cell delay_bias, fed 100 nA by iref100n on sky130 at 1.8 V.
# The spec holds the target, the units, the inverter, the bias cell and the
# choices the tool cannot make. `ditsize solve` draws the starving devices
# (N units of the bias cell's diodes) and the load into
# build/delay_stage/sizing.toml (docs/delay_stage.md).
name = "delay_stage"
kit = "sky130"
vdd_v = 1.8
iref_na = 100.0           # drawn from IBIAS, a PMOS diode (iref100n's IOUT sinks it)
ptat_ratio = 8.0
temp_c = { min = -40.0, max = 85.0 }

# unit transistors
[unit.dn]                 # NMOS bias diode and starving unit
flavour = "nfet"
w_um = 1.0
l_um = 2.0
[unit.dp]                 # PMOS bias diodes and starving unit
flavour = "pfet"
w_um = 4.0
l_um = 2.0
[unit.dni]                # inverter NMOS, strong so that its switching point tracks the PMOS's over corners
flavour = "nfet"
w_um = 8.0
l_um = 0.15
[unit.dpi]                # inverter PMOS
flavour = "pfet"
w_um = 1.68
l_um = 0.15
[unit.dnc]                # load: gate on OUT, the rest on VSS
flavour = "nfet"
w_um = 0.5
l_um = 0.5
[unit.dpc]                # load: gate on OUT, the rest on VDD
flavour = "pfet"
w_um = 0.5
l_um = 0.5

[delay]
tpd_ns = 50.0             # stage delay at tt, 27 C
stage_min = 8             # least N of the starving mirrors (design review R11)
wire_ff = 2.0             # wiring a stage node may gain after layout (R11: an extracted route of about 2 fF)
wire_share = 0.05         # the share of tpd that wire_ff may move at tt, 27 C; sets N
load_n = "dnc"
load_p = "dpc"

[fixed]
MB1 = { unit = "dp", m = 1 }   # IBIAS diode
MB2 = { unit = "dp", m = 1 }   # mirror into VBN
MB3 = { unit = "dn", m = 1 }   # VBN diode
MB4 = { unit = "dn", m = 1 }   # mirror into VBP
MB5 = { unit = "dp", m = 1 }   # VBP diode
MIN = { unit = "dni", m = 1 }  # inverter
MIP = { unit = "dpi", m = 1 }
MDN = { unit = "dn", m = 80 }  # VBN's decoupling to VSS
MDP = { unit = "dp", m = 20 }  # VBP's decoupling to VDD
