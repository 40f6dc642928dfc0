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

# Transistor placed by its first channel's centre x and the centre line of
# its ring's lower edge. Returns the strip offset, the channel's bottom and
# top, the gate contact and the centre line of the ring's upper edge.
# Fingers on separate gates keep every contact on one edge (min_allc 0), and
# min_effl 0.25 stretches the finger pitch so that the contacts keep the
# poly spacing.
proc fet {name kind x base w l gate {nf 1}} {
    set p [string match *pfet* $kind]
    set fingers [expr {$nf > 1 ? [list nf $nf min_allc 0 min_effl 0.25] : {nf 1}}]
    set length [expr {$nf > 1 ? max($l, 0.25) : $l}]
    set origin [format %.3f [expr {$x - $length / 2 - 0.715}]]
    if {$gate eq "top"} {
        device $kind $name $origin $base w $w l $l {*}$fingers topc 1 botc 0
        set bottom [expr {$base + 0.475}]
        set contact [expr {$bottom + $w + ($p ? 0.32 : 0.275)}]
    } else {
        device $kind $name $origin $base w $w l $l {*}$fingers topc 0 botc 1
        set bottom [expr {$base + ($p ? 0.835 : 0.785)}]
        set contact [expr {$bottom - ($p ? 0.32 : 0.275)}]
    }
    return [list [expr {$length / 2 + 0.145}] $bottom [expr {$bottom + $w}] $contact \
        [expr {$base + $w + ($p ? 1.31 : 1.26)}]]
}

proc dot {layer x y wx wy} {
    rect $layer [expr {$x - $wx/2.0}] [expr {$y - $wy/2.0}] [expr {$x + $wx/2.0}] [expr {$y + $wy/2.0}]
}

proc hwire {layer y x0 x1 {width 0.26}} {
    set left  [expr {min($x0, $x1) - $width/2.0}]
    set right [expr {max($x0, $x1) + $width/2.0}]
    rect $layer $left [expr {$y - $width/2.0}] $right [expr {$y + $width/2.0}]
}

proc vwire {layer x y0 y1 {width 0.26}} {
    set bottom [expr {min($y0, $y1) - $width/2.0}]
    set top    [expr {max($y0, $y1) + $width/2.0}]
    rect $layer [expr {$x - $width/2.0}] $bottom [expr {$x + $width/2.0}] $top
}

# Metals are painted before the cut region, because Magic cuts the contact
# inside the region and the kit asks for more enclosure along one axis
proc via1 {x y} {
    dot metal1 $x $y 0.26 0.32
    dot metal2 $x $y 0.32 0.26
    dot via1   $x $y 0.26 0.26
}

proc via2 {x y} {
    dot metal2 $x $y 0.37 0.28
    dot metal3 $x $y 0.33 0.33
    dot via2   $x $y 0.28 0.28
}

proc via3 {x y} {
    dot metal3 $x $y 0.38 0.32
    dot metal4 $x $y 0.33 0.33
    dot via3   $x $y 0.32 0.32
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# MOSFET with its gate contact on one side only: the other side of the
# ring stays free for the body strap and for source stripes run out to a rail
proc mos {name model x y w l gate {nf 1}} {
    global dev
    set nmos [string match *nfet* $model]
    if {$gate eq "bottom"} {
        device $model $name $x $y w $w l $l nf $nf topc 0
        set stripe [expr {$nmos ? 0.785 : 0.835}]
        set pad    [expr {$nmos ? 0.51 : 0.515}]
    } else {
        device $model $name $x $y w $w l $l nf $nf botc 0
        set stripe 0.475
        set pad    [expr {$w + ($nmos ? 0.75 : 0.795)}]
    }
    set pitch [expr {$l + 0.29}]
    set dev($name,x)     $x
    set dev($name,y)     $y
    set dev($name,pitch) $pitch
    set dev($name,width) [expr {1.14 + $nf*$pitch}]
    set dev($name,top)   [expr {$y + $w + ($nmos ? 1.26 : 1.31)}]
    set dev($name,s0)    [expr {$y + $stripe}]
    set dev($name,s1)    [expr {$y + $stripe + $w}]
    set dev($name,gate)  [expr {$y + $pad}]
}

proc sx {name k} {
    global dev
    expr {$dev($name,x) + 0.57 + $k*$dev($name,pitch)}
}

proc gx {name {k 0}} {
    global dev
    expr {$dev($name,x) + 0.57 + ($k + 0.5)*$dev($name,pitch)}
}

proc sy {name fraction} {
    global dev
    expr {$dev($name,s0) + $fraction*($dev($name,s1) - $dev($name,s0))}
}

# source stripe run out through the ring to a rail at y
proc tie {name k y} {
    global dev
    set x [sx $name $k]
    if {$y > $dev($name,s1)} {
        rect metal1 [expr {$x - 0.115}] $dev($name,s0) [expr {$x + 0.115}] $y
    } else {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $dev($name,s1)
    }
}

# body strap along the top or bottom edge of a device's guard ring
proc strap {name edge} {
    global dev
    set y [expr {$edge eq "top" ? $dev($name,top) : $dev($name,y)}]
    set x0 [expr {$dev($name,x) + 0.3}]
    set x1 [expr {$dev($name,x) + $dev($name,width) - 0.3}]
    rect mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# supply rail on metal 1, taken up to the metal 3 spines at both ends
proc rail {y reach} {
    rect metal1 [expr {-$reach - 0.25}] [expr {$y - 0.15}] [expr {$reach + 0.25}] [expr {$y + 0.15}]
    stack -$reach $y
    stack  $reach $y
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
# Four 5 um fingers of pfet_01v8_lvt, L 0.35, with the n-well ring on VREF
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
    rect metal2 0.25 3.9 4.4 4.6

    # n-well ring up to VREF
    rect locali 3.615 1.0  4.3  1.6
    rect mcon   3.75  1.1  4.15 1.5
    rect metal1 3.615 1.0  4.3  1.6
    rect metal1 3.75  1.0  4.3  4.6
    rect via1   3.9   4.12 4.16 4.38

    # substrate tap: VSS
    rect psubdiff 0.3  -1.3  3.4  -0.85
    rect locali   0.3  -1.3  3.4  -0.85
    rect psc      0.4  -1.16 3.3  -0.99
    rect mcon     0.4  -1.16 3.3  -0.99
    rect metal1   0.3  -1.3  3.4  -0.85

    pin NODE  metal2 1.5  2.0   2.2  2.5   1
    pin VREF  metal2 1.5  4.0   2.2  4.5   2
    pin RST_B metal1 1.6  0.42  2.1  0.61  3
    rect metal1  4.6 -1.3 5.1 -0.8
    pin VDD   metal1 4.6  -1.3  5.1  -0.8  4
    pin VSS   metal1 1.6  -1.25 2.1  -0.9  5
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
    set dummy_x  25.4
    set driver_x 18.0

    # analog tracks. The top plates run on metal4, and TOP_L lies just over
    # its own switches, level with the row gap above the range L unit.
    array set track {
        TOP_L 11.9  TOP_H 13.4   VSS  13.96  VDRV 14.52
        VPRE  15.08 NODE  15.64  VRST 16.5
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
    # MNPL, MNL in two fingers and MRL share TOP_L's two diffusions in MSL
    foreach {name kind w l strips body gates} {
        MPPL pfet_01v8_lvt 0.42 0.35 {VPRE TOP_L}                 VDRV {pre_b_drv}
        MSL  nfet_01v8     0.42 0.15 {VPRE TOP_L NODE TOP_L VRST} VSS  {pre sh_l_drv sh_l_drv rst_dac}
        MDL  nfet_01v8     0.42 0.15 {NODE NODE}                  VSS  {sh_l_dummy}
        MDH  nfet_01v8     0.84 0.15 {NODE NODE}                  VSS  {sh_h_dummy}
        MNH  nfet_01v8     1.68 0.15 {NODE TOP_H}                 VSS  {sh_h_drv}
        MRH  nfet_01v8     0.42 0.15 {VRST TOP_H}                 VSS  {rst_dac}
        MNPH nfet_01v8     1    0.15 {VPRE TOP_H}                 VSS  {pre}
        MPPH pfet_01v8_lvt 1    0.35 {VPRE TOP_H}                 VDRV {pre_b_drv}
    } {
        set nf [llength $gates]
        set length [expr {$nf > 1 ? max($l, 0.25) : $l}]
        set pitch [expr {$length + 0.29}]

        # wider steps around the n-wells. The range H side starts at a fixed
        # x, so that TOP_H's wire does not follow the range L group.
        set half [expr {$length / 2 + 0.715}]
        if {$name eq "MDL"} {
            set x $dummy_x
        } elseif {$last ne {}} {
            lassign $last last_reach last_kind
            set well [expr {[string match pfet* $kind] || [string match pfet* $last_kind]}]
            set x [expr {$x + $last_reach + $half + 0.57 + 0.6 * $well}]
        }
        set last [list [expr {$half + ($nf - 1) * $pitch}] $kind]

        lassign [fet $name sky130_fd_pr__$kind $x $base $w $l bottom $nf] \
            offset bottom top contact ring
        set at($name) $x
        set strip [expr {$x - $offset}]
        foreach net $strips {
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
            set strip [expr {$strip + $pitch}]
        }
        if {[llength [lsort -unique $strips]] == 1} {
            hbar metal1 [expr {$x - $offset}] [expr {$strip - $pitch}] $track([lindex $strips 0]) 0.32
        }
        set tie [expr {$x - $length / 2 - 0.585}]
        hbar locali [expr {$tie - 0.1}] [expr {$tie + 0.25}] $ring 0.17
        hbar mcon [expr {$tie - 0.085}] [expr {$tie + 0.085}] $ring 0.17
        vbar metal1 $tie [expr {$ring - 0.145}] $track($body) 0.23
        via via1 $tie $track($body)
        lappend taps($body) $tie
        set finger $x
        foreach gate $gates {
            vbar metal1 $finger $contact $track($gate) 0.23
            via via1 $finger $track($gate)
            lappend taps($gate) $finger
            set finger [expr {$finger + $pitch}]
        }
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
    foreach {name index} {NODE 1 VPRE 2 VRST 3 VDRV 8 VSS 10} {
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
# Comparator
# ------------------------------------------------------------------------------
# Rows from the bottom: tail, input quad, cross-coupled NMOS, PMOS with the
# precharge switches, then the SR latch. Every row is mirrored about x = 0.
# The kick filters sit outside the VDD and VSS spines, R beside its MIM cap.
proc draw_comparator {} {
    global dev
    load addleak_comparator -force
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # tail
    mos mt $nfet -0.79 0 2 0.15 bottom
    strap mt top
    tie   mt 0 3.26
    vwire metal1 [gx mt] $dev(mt,gate) -0.8 0.23
    via1  0 -0.8
    hwire metal2 -0.8 -8.2 8.2
    via2  -8.2 -0.8
    via2   8.2 -0.8
    via1  0.22 2.0
    via2  0 2.0
    hwire metal2 2.0 0 0.22
    vwire metal3 0 2.0 7.085 0.3

    # input quad, A B B A
    set quad  {m1a m2a m2b m1b}
    set first [lindex $quad 0]
    set last  [lindex $quad end]
    set x -6.46
    foreach name $quad {
        mos $name $nlvt $x 5.3 2 0.5 bottom 2
        strap $name top
        rect metal1 [expr {$x + 0.735}] 5.695 [expr {$x + 1.985}] 5.925
        set x [expr {$x + 3.4}]
    }
    foreach name $quad {
        via1 [sx $name 0] 7.085
        via1 [sx $name 2] 7.085
    }
    hwire metal2 7.085 [sx $first 0] [sx $last 2]
    via2 0 7.085

    # drains and gates of the quad, each bus spans the whole row
    foreach {name drain gate} {m1a 6.485 4.0  m1b 6.485 4.0  m2a 7.685 4.6  m2b 7.685 4.6} {
        via1 [sx $name 1] $drain
        vwire metal1 [sx $name 1] 5.81 $gate 0.23
        via1 [sx $name 1] $gate
    }
    hwire metal2 6.485 [sx $first 1] [sx $last 1]

    # DP passes 0.43 um from the gate bars and picks up about 0.2 fF more
    # than DN, so DN runs on to the quad's outer edges to match it
    hwire metal2 7.685 -6.2 6.2
    hwire metal2 4.0 -21.0 [sx $last 1]
    hwire metal2 4.6 [sx $first 1] 21.0

    # cross-coupled NMOS, sources on DP and DN
    mos m3 $nfet -4.53 10.6 2 0.5 bottom
    mos m4 $nfet  2.6  10.6 2 0.5 bottom
    strap m3 top
    strap m4 top
    foreach side {-1 1} name {m3 m4} gate {9.2 9.8} {
        set outer [expr {$side * 3.96}]
        set inner [expr {$side * 3.17}]
        via2  $outer [expr {$side < 0 ? 6.485 : 7.685}]
        stack $outer 12.0
        stack $inner 12.6
        vwire metal1 [gx $name] $dev($name,gate) $gate 0.23
        via1  [gx $name] $gate
    }
    via2  -3.17 9.8
    hwire metal2 9.8 -3.17 [gx m4]
    via2  3.17 9.2
    hwire metal2 9.2 [gx m3] 3.17

    # PMOS row: precharge of DP, cross-coupled PMOS, precharge of OP
    mos m9  $pfet -6.71 15.2 0.5 0.15 top
    mos m5  $pfet -4.53 15.2 2   0.5  top
    mos m7  $pfet -2.0  15.2 0.5 0.15 top
    mos m8  $pfet  0.42 15.2 0.5 0.15 top
    mos m6  $pfet  2.6  15.2 2   0.5  top
    mos m10 $pfet  5.13 15.2 0.5 0.15 top
    rect nwell -6.975 14.935 6.975 18.775
    foreach {name source} {m9 0  m5 0  m7 1  m8 0  m6 1  m10 1} {
        strap $name bottom
        tie   $name $source 15.2
    }
    foreach side {-1 1} {
        via2  [expr {$side * 3.96}] 15.925
        via1  [expr {$side * 5.70}] 15.925
        hwire metal2 15.925 [expr {$side * 3.96}] [expr {$side * 5.70}]
        stack [expr {$side * 3.17}] 15.925
        via1  [expr {$side * 1.43}] 15.925
        hwire metal2 15.925 [expr {$side * 3.17}] [expr {$side * 1.43}]
    }
    vwire metal3 -3.96 6.485 15.925 0.3
    vwire metal3  3.96 7.685 15.925 0.3

    # clock to the four precharge gates, between the OP and ON tracks
    foreach name {m9 m7 m8 m10} {
        vwire metal1 [gx $name] $dev($name,gate) 19.9 0.23
        via1  [gx $name] 19.9
    }
    hwire metal2 19.9 -8.2 8.2
    foreach side {-1 1} {
        via2  [expr {$side * 8.2}] 19.9
        vwire metal3 [expr {$side * 8.2}] -0.8 19.9 0.3
    }

    # OP and ON to the gates of the other side
    vwire metal1 [gx m5] $dev(m5,gate) 19.3 0.23
    via1  [gx m5] 19.3
    via2  3.17 19.3
    hwire metal2 19.3 [gx m5] 3.17
    vwire metal1 [gx m6] $dev(m6,gate) 20.5 0.23
    via1  [gx m6] 20.5
    via2  -3.17 20.5
    hwire metal2 20.5 -3.17 [gx m6]
    vwire metal3 -3.17 9.8 24.3 0.3
    vwire metal3  3.17 9.2 24.3 0.3

    # SR latch: inverter, NOR of OPB and COMPB, NOR of ONB and COMP, inverter
    foreach nmos {m12 m17 m18 m22 m21 m14} pmos {m11 m15 m16 m20 m19 m13} \
            nwidth {0.42 1 1 1 1 0.42} pwidth {0.5 2 2 2 2 0.5} \
            x {-7.64 -5.06 -2.48 0.9 3.48 6.06} {
        mos $nmos $nfet $x 21.4 $nwidth 0.15 top
        mos $pmos $pfet $x [expr {28.81 - $pwidth - 1.31}] $pwidth 0.15 bottom
        strap $nmos bottom
        strap $pmos top
        rect metal1 [expr {[gx $nmos] - 0.145}] $dev($nmos,gate) [expr {[gx $nmos] + 0.145}] $dev($pmos,gate)
    }
    rect nwell -7.905 25.235 7.905 29.075
    foreach {name source} {m12 0  m17 0  m18 1  m22 0  m21 1  m14 1} {
        tie $name $source 21.4
    }
    foreach {name source} {m11 0  m15 0  m19 1  m13 1} {
        tie $name $source 28.81
    }

    # OPB and ONB, inverter drains to the NOR gates
    foreach nmos {m12 m14} pmos {m11 m13} k {1 0} gate {m17 m21} {
        set x [sx $nmos $k]
        stack $x [sy $nmos 0.5]
        stack $x [sy $pmos 0.5]
        vwire metal3 $x [sy $nmos 0.5] [sy $pmos 0.5] 0.3
        via2  $x 24.9
        hwire metal2 24.9 $x [gx $gate]
        via1  [gx $gate] 24.9
    }

    # COMP and COMPB, NMOS drains joined in the row, PMOS drain above
    foreach left {m17 m22} right {m18 m21} pmos {m16 m20} k {0 1} gate {m22 m18} track {24.3 24.9} {
        set x [sx $pmos $k]
        via1  [sx $left 1]  22.4
        via1  [sx $right 0] 22.4
        hwire metal2 22.4 [sx $left 1] [sx $right 0]
        stack $x 22.4
        stack $x 26.8
        vwire metal3 $x 22.4 26.8 0.3
        via2  $x $track
        hwire metal2 $track $x [gx $gate]
        via1  [gx $gate] $track
    }

    # series PMOS nodes S1 and S2
    foreach left {m15 m20} right {m16 m19} lk {1 0} rk {1 0} {
        via1  [sx $left $lk] 27.9
        via1  [sx $right $rk] 27.9
        hwire metal2 27.9 [sx $left $lk] [sx $right $rk]
    }

    # OP and ON into the inverters
    foreach trunk {-3.17 3.17} name {m12 m14} {
        via2  $trunk 24.3
        hwire metal2 24.3 $trunk [gx $name]
        via1  [gx $name] 24.3
    }

    # kick filters
    foreach side {-1 1} r {r1 r2} c {c1 c2} bus {4.0 4.6} {
        set rx [expr {$side > 0 ? 10.52 : -12.0}]
        set cx [expr {$side > 0 ? 12.4 : -29.26}]
        device sky130_fd_pr__res_high_po_0p35 $r $rx 2.7 l 21
        device sky130_fd_pr__cap_mim_m3_1 $c $cx 6.2 w 15 l 15
        set centre [expr {$rx + 0.74}]
        via1 $centre $bus
        set edge [expr {$side > 0 ? $rx : $rx + 1.48}]
        rect mcon [expr {$edge - 0.085}] 12.35 [expr {$edge + 0.085}] 12.65
        hwire metal1 12.5 $edge [expr {$side * 9.8}] 0.4
        stack [expr {$side * 9.8}] 12.5
        set plate [expr {$side * 21.0}]
        dot  metal3 $plate $bus 0.6 0.5
        via2 $plate $bus
        via3 $plate $bus
        rect metal4 [expr {$plate - 0.5}] [expr {$bus - 0.165}] [expr {$plate + 0.5}] 7.0
        set inner [expr {$side > 0 ? 12.4 : -12.4}]
        rect metal3 [expr {min($inner, $side * 9.8)}] 12.0 [expr {max($inner, $side * 9.8)}] 13.0
    }

    # supplies
    foreach y {3.26 8.56 13.86 21.4} { rail $y 9.8 }
    foreach y {15.2 28.81} { rail $y 9.0 }
    foreach side {-1 1} {
        vwire metal3 [expr {$side * 9.8}] 3.26 21.4 0.3
        vwire metal3 [expr {$side * 9.0}] 15.2 28.81 0.3
    }

    pin INP  metal1 -11.385 26.5 -11.135 28.2 1
    pin INN  metal1  11.135 26.5  11.385 28.2 2
    pin CLK  metal3 -8.35 -0.8 -8.05 0.5 3
    pin COMP metal3 [expr {[sx m16 0] - 0.15}] 23.0 [expr {[sx m16 0] + 0.15}] 23.8 4
    pin VDD  metal3 -9.15 26.0 -8.85 28.0 5
    pin VSS  metal3 -9.95 16.0 -9.65 20.0 6
    finish addleak_comparator
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
set cells {sense_diode reset_switch dac comparator}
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
