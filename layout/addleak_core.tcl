# ==============================================================================
# addleak_core.tcl   Drawn core of the Addleak sensor
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/addleak_core.tcl     (from the project root, writes build/layout)

set out build/layout
file mkdir $out

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc area {x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc pin {name layer x0 y0 x1 y1 index} {
    area $x0 $y0 $x1 $y1
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

proc device {kind name x y args} {
    area $x $y $x $y
    magic::gencell sky130::$kind $name {*}$args
}

proc finish {cell} {
    global out
    select top cell
    drc catchup
    drc check
    set errors [drc list count total]
    if {$errors != 0} {
        puts "magic drc: $cell has $errors errors"
        puts [drc listall why]
    }
    gds write $out/$cell.gds
}

# ------------------------------------------------------------------------------
# Sense diode
# ------------------------------------------------------------------------------
# 50 um square of N+ in P-well, K on metal 1 over the whole diode; the
# generator's P+ ring is VSS, strapped on its lower edge
proc draw_sense_diode {} {
    load addleak_sense_diode -force
    device sky130_fd_pr__diode_pw2nd_05v5 d1 0 0 w 50 l 50

    rect locali  2    -0.5  48    0.17
    rect mcon    2.1  -0.38 47.9  0.09
    rect metal1  2    -0.5  48    0.17

    pin K   metal1 24 20   26 30  1
    pin VSS metal1 24 -0.4 26 0.1 2
    finish addleak_sense_diode
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
set cells {sense_diode}
if {[info exists ::env(CORE_CELLS)]} {
    set cells $::env(CORE_CELLS)
}
foreach cell $cells {
    draw_$cell
}
quit -noprompt
