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

# shapes and bars on the 5 nm grid, bars drawn between two points in either order
proc on_grid {args} {
    lmap value $args {format %.3f $value}
}

proc shape {layer x0 y0 x1 y1} {
    rect $layer {*}[on_grid $x0 $y0 $x1 $y1]
}

proc hbar {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    shape $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc vbar {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    shape $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# square-ended path through x y pairs, in straight runs
proc jog {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        shape $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# contact region with a pad on each metal that meets the enclosure rules
proc via {kind x y} {
    lassign [dict get {
        mcon {0.17 0.29 {metal1}}
        via1 {0.26 0.32 {metal1 metal2}}
        via2 {0.28 0.38 {metal2 metal3}}
        via3 {0.32 0.38 {metal3 metal4}}
    } $kind] size pad metals
    foreach metal $metals {
        hbar $metal [expr {$x - $pad / 2}] [expr {$x + $pad / 2}] $y $pad
    }
    hbar $kind [expr {$x - $size / 2}] [expr {$x + $size / 2}] $y $size
}

# Transistor placed by its channel centre x and the centre line of its ring's
# lower edge. Returns the strip offset, the channel's bottom and top, the gate
# contact and the centre line of the ring's upper edge.
proc fet {name kind x base w l gate} {
    set p [string match *pfet* $kind]
    if {$gate eq "top"} {
        device $kind $name [format %.3f [expr {$x - $l / 2 - 0.715}]] $base \
            w $w l $l nf 1 topc 1 botc 0
        set bottom [expr {$base + 0.475}]
        set contact [expr {$bottom + $w + ($p ? 0.32 : 0.275)}]
    } else {
        device $kind $name [format %.3f [expr {$x - $l / 2 - 0.715}]] $base \
            w $w l $l nf 1 topc 0 botc 1
        set bottom [expr {$base + ($p ? 0.835 : 0.785)}]
        set contact [expr {$bottom - ($p ? 0.32 : 0.275)}]
    }
    return [list [expr {$l / 2 + 0.145}] $bottom [expr {$bottom + $w}] $contact \
        [expr {$base + $w + ($p ? 1.31 : 1.26)}]]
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
# DAC
# ------------------------------------------------------------------------------
# The 16 working units sit at the closest MIM pitch inside a ring of dummies
# whose top plates are tied to the VSS bottom plate. The switches hang from
# the analog tracks east of the array, the gate tracks run below them, and the
# VDRV inverters sit at the bottom.
proc draw_dac {} {
    load addleak_dac -force

    # range L unit, the inner corner nearest its switches
    set l_unit {4 4}

    set unit     1.65
    set pitch    2.49
    set sheet    0.8
    set edge     [expr {5 * $pitch + $unit}]
    set bend     16.4
    set switch_x 16.1
    set driver_x 18.0

    # analog tracks. The top plates run on metal4, and TOP_L lies just over
    # its own switches, level with the row gap above the range L unit.
    array set track {
        TOP_L 11.9  TOP_H 13.4   VSS  13.96  VDRV 14.52
        VPRE  15.08 NODE  15.64  VREF 16.2
    }
    set array_y [expr {$track(TOP_L) - 4 * $pitch - ($pitch + $unit) / 2}]
    # gate tracks
    array set track {
        pre        5.9   pre_b_drv 6.46  rst_dac    7.02  sh_l_drv 7.58
        sh_l_dummy 8.14  sh_h_drv  8.7   sh_h_dummy 9.26
    }

    # ----- MIM array
    shape metal3 -$sheet [expr {$array_y - $sheet}] [expr {$edge + $sheet}] \
        [expr {$array_y + $edge + $sheet}]
    for {set i 0} {$i < 6} {incr i} {
        set x [expr {$i * $pitch}]
        set y [expr {$array_y + $i * $pitch}]
        set xc($i) [expr {$x + $unit / 2}]
        set yc($i) [expr {$y + $unit / 2}]
        set gap($i) [expr {$y + ($pitch + $unit) / 2}]
    }
    for {set col 0} {$col < 6} {incr col} {
        for {set row 0} {$row < 6} {incr row} {
            foreach {layer inset} {mimcap 0 mimcc 0.2 metal4 0.195} {
                set half [expr {$unit / 2 - $inset}]
                shape $layer [expr {$xc($col) - $half}] [expr {$yc($row) - $half}] \
                    [expr {$xc($col) + $half}] [expr {$yc($row) + $half}]
            }
        }
    }

    # dummy top plates to the bottom plate, just outside the ring
    set reach [expr {$unit / 2 + 0.46}]
    for {set col 0} {$col < 6} {incr col} {
        for {set row 0} {$row < 6} {incr row} {
            if {$col > 0 && $col < 5 && $row > 0 && $row < 5} continue
            if {$col == 0 || $col == 5} {
                set x [expr {$xc($col) + ($col == 0 ? -$reach : $reach)}]
                hbar metal4 $xc($col) $x $yc($row) 0.4
                via via3 $x $yc($row)
            } else {
                set y [expr {$yc($row) + ($row == 0 ? -$reach : $reach)}]
                vbar metal4 $xc($col) $yc($row) $y 0.4
                via via3 $xc($col) $y
            }
        }
    }

    # range H plates joined along the rows and down columns 1 and 4
    foreach col {1 2 3 4} {
        foreach row {1 2 3 4} {
            set h($col,$row) 1
        }
    }
    unset h([join $l_unit ,])
    for {set row 1} {$row <= 4} {incr row} {
        for {set col 1} {$col < 4} {incr col} {
            set next [expr {$col + 1}]
            if {[info exists h($col,$row)] && [info exists h($next,$row)]} {
                hbar metal4 $xc($col) $xc($next) $yc($row) 0.4
            }
        }
    }
    foreach {col row} {1 1  1 2  1 3  4 2} {
        set next [expr {$row + 1}]
        if {[info exists h($col,$row)] && [info exists h($col,$next)]} {
            vbar metal4 $xc($col) $yc($row) $yc($next) 0.4
        }
    }

    # bottom plate to the VSS track, from the row gap under TOP_L
    set taps(VSS) [list [expr {$edge + 0.45}]]
    via via2 [lindex $taps(VSS) 0] $gap(4)
    vbar metal2 [lindex $taps(VSS) 0] $gap(4) $track(VSS) 0.32

    # ----- switches, gates down, strips and ring ties up to the analog tracks
    set base 9.9
    set x $switch_x
    set last {}
    foreach {name kind w l left right body gate} {
        MPPL pfet_01v8_lvt 0.42 0.35 VPRE TOP_L VDRV pre_b_drv
        MNPL nfet_01v8     0.42 0.15 VPRE TOP_L VSS  pre
        MRL  nfet_01v8     0.42 0.15 VREF TOP_L VSS  rst_dac
        MNL  nfet_01v8     0.84 0.15 NODE TOP_L VSS  sh_l_drv
        MDL  nfet_01v8     0.42 0.15 NODE NODE  VSS  sh_l_dummy
        MDH  nfet_01v8     0.84 0.15 NODE NODE  VSS  sh_h_dummy
        MNH  nfet_01v8     1.68 0.15 NODE TOP_H VSS  sh_h_drv
        MRH  nfet_01v8     0.42 0.15 VREF TOP_H VSS  rst_dac
        MNPH nfet_01v8     1    0.15 VPRE TOP_H VSS  pre
        MPPH pfet_01v8_lvt 1    0.35 VPRE TOP_H VDRV pre_b_drv
    } {
        # wider steps around the n-wells
        set half [expr {$l / 2 + 0.715}]
        if {$last ne {}} {
            lassign $last last_half last_kind
            set well [expr {[string match pfet* $kind] || [string match pfet* $last_kind]}]
            set x [expr {$x + $last_half + $half + 0.57 + 0.6 * $well}]
        }
        set last [list $half $kind]

        lassign [fet $name sky130_fd_pr__$kind $x $base $w $l bottom] \
            offset bottom top contact ring
        set at($name) $x
        foreach side {-1 1} net [list $left $right] {
            set strip [expr {$x + $side * $offset}]
            vbar metal1 $strip $bottom $track($net) 0.23
            via via1 $strip $track($net)
            if {[string match TOP_* $net]} {
                hbar metal3 [expr {$strip - 0.25}] [expr {$strip + 0.25}] $track($net) 0.5
                via via2 $strip $track($net)
                via via3 $strip $track($net)
                lappend plate($net) $strip
            } else {
                lappend taps($net) $strip
            }
        }
        if {$left eq $right} {
            hbar metal1 [expr {$x - $offset}] [expr {$x + $offset}] $track($left) 0.32
        }
        set tie [expr {$x - $l / 2 - 0.585}]
        hbar locali [expr {$tie - 0.1}] [expr {$tie + 0.25}] $ring 0.17
        hbar mcon [expr {$tie - 0.085}] [expr {$tie + 0.085}] $ring 0.17
        vbar metal1 $tie [expr {$ring - 0.145}] $track($body) 0.23
        via via1 $tie $track($body)
        lappend taps($body) $tie
        vbar metal1 $x $contact $track($gate) 0.23
        via via1 $x $track($gate)
        lappend taps($gate) $x
    }

    # top plates out through row gaps. TOP_H passes under the range L
    # switches and rises between the two groups, away from TOP_L.
    lassign $l_unit col row
    set x [expr {$xc($col) + 0.43}]
    set ends [lsort -real $plate(TOP_L)]
    jog metal4 0.3 $x $yc($row) $x $gap($row) $bend $gap($row) $bend $track(TOP_L) \
        [lindex $ends end] $track(TOP_L)
    set ends [lsort -real $plate(TOP_H)]
    set riser [expr {($at(MDL) + $at(MDH)) / 2}]
    jog metal4 0.4 $xc(4) $gap(2) $riser $gap(2) $riser $track(TOP_H) \
        [lindex $ends end] $track(TOP_H)

    # ----- VDRV inverters, nfet below pfet on one gate
    set step   2.4
    set mid    2.3
    set p_base 2.9
    set chain {
        CHG_B     pre
        pre       pre_b_drv
        SH_L      sh_l_b
        sh_l_b    sh_l_drv
        sh_l_drv  sh_l_dummy
        RST_DAC_B rst_dac
        SH_H      sh_h_b
        sh_h_b    sh_h_drv
        sh_h_drv  sh_h_dummy
    }
    set inputs {CHG_B 4 SH_L 5 SH_H 6 RST_DAC_B 7}
    set index 0
    foreach {in out} $chain {
        set x [expr {$driver_x + $index * $step}]
        lassign [fet n$index sky130_fd_pr__nfet_01v8 $x 0 0.42 0.15 top] \
            offset n_bottom n_top n_gate
        lassign [fet p$index sky130_fd_pr__pfet_01v8 $x $p_base 0.84 0.15 bottom] \
            offset p_bottom p_top p_gate p_ring
        set n_mid [expr {($n_bottom + $n_top) / 2}]
        set p_mid [expr {($p_bottom + $p_top) / 2}]

        # sources onto the rails, rings under them
        vbar metal1 [expr {$x - $offset}] -0.2 $n_mid 0.23
        vbar metal1 [expr {$x - $offset}] $p_mid [expr {$p_ring + 0.2}] 0.23
        hbar mcon [expr {$x - 0.5}] [expr {$x + 0.5}] 0 0.17
        hbar mcon [expr {$x - 0.5}] [expr {$x + 0.5}] $p_ring 0.17

        # gate, drains and output
        vbar metal1 $x $n_gate $p_gate 0.29
        set drain [expr {$x + $offset}]
        via via1 $drain $n_mid
        via via1 $drain $p_mid
        vbar metal2 $drain $n_mid $p_mid 0.32
        if {[dict exists $inputs $in]} {
            hbar metal1 [expr {$x - 1.0}] $x $mid 0.26
            pin $in metal1 {*}[on_grid [expr {$x - 1.0}] [expr {$mid - 0.13}] \
                [expr {$x - 0.6}] [expr {$mid + 0.13}]] [dict get $inputs $in]
        }
        if {[lindex $chain [expr {2 * $index + 2}]] eq $out} {
            hbar metal2 $drain [expr {$x + 1.36}] $mid 0.38
            via via1 [expr {$x + 1.2}] $mid
            hbar metal1 [expr {$x + 1.2}] [expr {$x + $step}] $mid 0.26
        } else {
            hbar metal2 $drain [expr {$x + 0.89}] $mid 0.38
        }
        if {[info exists track($out)]} {
            set rise [expr {$x + 0.7}]
            via via2 $rise $mid
            vbar metal3 $rise $mid $track($out) 0.38
            via via2 $rise $track($out)
            lappend taps($out) $rise
        }
        incr index
    }

    # n-well and rails
    set east [expr {max($x, $at(MPPH)) + 1.5}]
    shape nwell [expr {$driver_x - 1.055}] [expr {$p_base - 0.265}] \
        [expr {$x + 1.055}] [expr {$p_ring + 0.265}]
    hbar metal1 [expr {$driver_x - 1.2}] [expr {$east + 1.3}] 0 0.4
    hbar metal1 [expr {$driver_x - 1.2}] [expr {$east + 1.3}] $p_ring 0.4

    # supplies down the east side to the rails
    foreach net {VSS VDRV} rail [list 0 $p_ring] {
        via via2 $east $track($net)
        vbar metal3 $east $track($net) $rail 0.38
        via via2 $east $rail
        hbar metal2 $east [expr {$east + 0.6}] $rail 0.38
        via via1 [expr {$east + 0.6}] $rail
        lappend taps($net) $east
        set east [expr {$east + 0.7}]
    }

    # tracks from end to end of their taps
    foreach net [array names taps] {
        set xs [lsort -real $taps($net)]
        set taps($net) $xs
        hbar metal2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] \
            $track($net) 0.32
    }

    # ----- ports and probes
    foreach {name index} {NODE 1 VPRE 2 VREF 3 VDRV 8 VSS 10} {
        set x [lindex $taps($name) 0]
        set y $track($name)
        pin $name metal2 {*}[on_grid [expr {$x - 0.16}] [expr {$y - 0.16}] \
            [expr {$x + 0.16}] [expr {$y + 0.16}]] $index
    }
    foreach {name layer x} [list TOP_L metal4 [lindex $plate(TOP_L) 0] \
            TOP_H metal4 [lindex $plate(TOP_H) 0] pre metal2 [lindex $taps(pre) 0]] {
        set y $track($name)
        area {*}[on_grid [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
        label $name FreeSans 0.3 0 0 0 c $layer
    }

    # VDD has no device here, so it gets a labelled stub
    hbar metal1 [expr {$east + 0.5}] [expr {$east + 0.9}] $mid 0.26
    pin VDD metal1 {*}[on_grid [expr {$east + 0.5}] [expr {$mid - 0.13}] \
        [expr {$east + 0.9}] [expr {$mid + 0.13}]] 9
    finish addleak_dac
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
set cells {sense_diode reset_switch dac}
if {[info exists ::env(CORE_CELLS)]} {
    set cells $::env(CORE_CELLS)
}
# Magic exits 0 after a Tcl error, so every failure is printed for make
foreach cell $cells {
    if {[catch {draw_$cell} message]} {
        puts "magic core: $cell failed: $message"
    }
}
quit -noprompt
