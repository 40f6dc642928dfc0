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
# Reset switch
# ------------------------------------------------------------------------------
# Four 5 um fingers of pfet_01v8_lvt, L 0.35. The n-well ring is tied to
# VREF with the sources, so the body never forward-biases on the node.
proc draw_reset_switch {} {
    load addleak_reset_switch -force
    device sky130_fd_pr__pfet_01v8_lvt m1 0 0 w 5 l 0.35 nf 4 topc 0

    # gate pads
    rect metal1 0.735 0.40 2.965 0.63

    # drains to NODE, sources to VREF
    foreach x {1.21 2.49} {
        rect metal1 [expr {$x - 0.16}] 1.95 [expr {$x + 0.16}] 2.55
        rect via1   [expr {$x - 0.13}] 2.0  [expr {$x + 0.13}] 2.5
    }
    rect metal2 0.9 1.95 2.8 2.55
    foreach x {0.57 1.85 3.13} {
        rect metal1 [expr {$x - 0.16}] 3.95 [expr {$x + 0.16}] 4.55
        rect via1   [expr {$x - 0.13}] 4.0  [expr {$x + 0.13}] 4.5
    }

    # n-well ring to VREF
    rect locali  3.615 3.9  4.3  4.6
    rect mcon    3.75  4.0  4.15 4.5
    rect metal1  3.615 3.9  4.3  4.6
    rect via1    3.8   4.05 4.1  4.45
    rect metal2  0.25  3.9  4.3  4.6

    pin NODE  metal2 1.5  2.0  2.2  2.5  1
    pin VREF  metal2 1.5  4.0  2.2  4.5  2
    pin RST_B metal1 1.6  0.42 2.1  0.61 3
    rect metal1  4.6 0 5.1 0.5
    pin VDD   metal1 4.6  0    5.1  0.5  4
    finish addleak_reset_switch
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
set cells {sense_diode reset_switch}
if {[info exists ::env(CORE_CELLS)]} {
    set cells $::env(CORE_CELLS)
}
foreach cell $cells {
    draw_$cell
}
quit -noprompt
