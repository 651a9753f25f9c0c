# Draws each unit transistor of the sizing once with the kit's device
# generator (no guard ring, nf = 1, gate contact on top only) and writes
# $build/$block/units/NAME.gds. Run from the project root:
#   DITSIZE_BLOCK=iref100n magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/units.tcl
# Reads the unit list $build/$block/units.txt (`ditsize netlist`); $block is
# the spec's name, from the environment variable DITSIZE_BLOCK, and $build
# the build folder, from DITSIZE_BUILD (default build).

if {![info exists ::env(DITSIZE_BLOCK)] || $::env(DITSIZE_BLOCK) eq ""} {
    puts stderr "units.tcl: DITSIZE_BLOCK is not set (the spec's name, e.g. DITSIZE_BLOCK=iref100n)"
    exit 1
}
set block $::env(DITSIZE_BLOCK)
set build build
if {[info exists ::env(DITSIZE_BUILD)]} { set build $::env(DITSIZE_BUILD) }
set list $build/$block/units.txt
if {[catch {open $list r} f]} {
    puts stderr "units.tcl: cannot read $list (make netlist writes it)"
    exit 1
}
set out $build/$block/units
file mkdir $out
set n 0
while {[gets $f line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} { continue }
    lassign $line name flavour w l
    if {$flavour ni {nfet pfet}} {
        puts stderr "units.tcl: $list: unknown flavour `$flavour' for unit $name"
        exit 1
    }
    load $name
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${flavour}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p m 1
    dict set p guard 0
    dict set p botc 0
    magic::gencell sky130::sky130_fd_pr__${flavour}_01v8 m1 {*}$p
    gds write $out/$name.gds
    puts stderr "units.tcl: drew $name ($flavour W=$w L=$l) -> $out/$name.gds"
    incr n
}
close $f
if {$n == 0} {
    puts stderr "units.tcl: $list lists no unit"
    exit 1
}
quit -noprompt
