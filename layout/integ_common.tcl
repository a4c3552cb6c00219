proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contacts with their metal pads
proc via1 {x y} {
    square metal1 $x $y 0.46
    square metal2 $x $y 0.46
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.52
    square metal3 $x $y 0.52
    square via2 $x $y 0.32
}

proc via3 {x y} {
    square metal3 $x $y 0.6
    square metal4 $x $y 0.6
    square via3 $x $y 0.4
}

# channel routing: horizontal metal1 trunks, vertical metal2 branches
set trunk_width 0.5
set trunk_pitch 1.1

proc trunk {net y} {
    global trunks trunk_left
    dict set trunks $net $y
    set trunk_left($net) 1e9
}

proc trunk_reach {net x} {
    global trunk_left
    if {$x < $trunk_left($net)} {set trunk_left($net) $x}
}

# metal2 from a contact at (x, y) to the trunk of net
proc branch {net x y} {
    global trunks
    set yt [dict get $trunks $net]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yt
    square metal1 $x $yt 0.46
    rect metal2 [expr {$x - 0.13}] [expr {$yt - 0.23}] [expr {$x + 0.13}] [expr {$yt + 0.23}]
    square via1 $x $yt 0.26
    trunk_reach $net $x
}

# metal3 from (x, ytop) down to the trunk of net, stepping to metal1 beside the metal3 end
proc drop3 {net x ytop} {
    global trunks
    set yt [dict get $trunks $net]
    rect metal3 [expr {$x - 0.3}] $ytop [expr {$x + 0.3}] [expr {$yt - 0.26}]
    via2 $x $yt
    rect metal2 [expr {$x - 0.26}] [expr {$yt - 0.23}] [expr {$x + 0.68}] [expr {$yt + 0.23}]
    via1 [expr {$x + 0.45}] $yt
    trunk_reach $net $x
}

proc draw_trunks {xright} {
    global trunks trunk_left trunk_width
    dict for {net y} $trunks {
        set xl [expr {min($trunk_left($net), $xright - 2.0) - 0.3}]
        rect metal1 $xl [expr {$y - $trunk_width / 2}] $xright [expr {$y + $trunk_width / 2}]
    }
}

# pins on the trunk ends at the right edge, in port order
proc draw_pins {ports xright} {
    global trunks trunk_width
    set index 1
    foreach net $ports {
        set y [dict get $trunks $net]
        rect metal1 [expr {$xright - 1.0}] [expr {$y - $trunk_width / 2}] $xright [expr {$y + $trunk_width / 2}]
        label $net e metal1
        port make $index
        incr index
    }
}

# switch devices, nf = 1, guard ring with metal1 on its top side and the gate contact at the bottom
# offsets from the device centre, as the generator draws these two sizes only: half width and
# height, S/D strip x, strip top, gate pad y, ring metal1 top side, ring bottom
array set fet_size {nfet {2 0.15} pfet {4 0.35}}
array set fet_geometry {
    nfet {0.79 1.63 0.22 1.155 -1.12 1.515 1.745 -1.715}
    pfet {0.89 2.655 0.32 2.18 -2.14 2.54 2.77 -2.74}
}

proc fet {kind model name w l x y} {
    global fet_geometry fet_size
    if {[list $w $l] ne $fet_size($kind)} {error "$name: no $kind geometry for w $w l $l"}
    lassign $fet_geometry($kind) halfw halfh
    box [on_grid [expr {$x - $halfw}]]um [on_grid [expr {$y - $halfh}]]um [on_grid [expr {$x - $halfw}]]um [on_grid [expr {$y - $halfh}]]um
    magic::gencell sky130::$model $name w $w l $l nf 1 topc 0 viagt 100
}

# one switch: the drain and source go up to the signal trunks, the gate goes down to its clock trunk
proc switch_device {kind model name w l x y drain gate source} {
    global fet_geometry
    fet $kind $model $name $w $l $x $y
    lassign $fet_geometry($kind) halfw halfh sdx sdtop gatey ringy1 ringy2 ringbottom
    set yv [expr {$y + $sdtop - 0.2}]
    foreach net [list $drain $source] dx [list -$sdx $sdx] {
        set xs [expr {$x + $dx}]
        rect metal1 [expr {$xs - 0.13}] [expr {$y + $sdtop - 0.5}] [expr {$xs + 0.13}] [expr {$y + $sdtop}]
        square via1 $xs $yv 0.26
        rect metal2 [expr {$xs - 0.13}] [expr {$yv - 0.16}] [expr {$xs + 0.13}] [expr {$yv + 0.13}]
        branch $net $xs $yv
    }
    set yg [expr {$y + $ringbottom - 0.5}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + $gatey}] [expr {$x + 0.145}] [expr {$yg - 0.16}]
    square via1 $x $yg 0.26
    rect metal2 [expr {$x - 0.13}] [expr {$yg - 0.13}] [expr {$x + 0.13}] [expr {$yg + 0.16}]
    branch $gate $x $yg
}

# a row of switches of one kind sharing a body rail on the ring tops; body is vssa or vdda
proc switch_row {kind x0 pitch y devices body tie_side} {
    global fet_geometry
    lassign $fet_geometry($kind) halfw halfh sdx sdtop gatey ringy1 ringy2
    set x $x0
    foreach device $devices {
        lassign $device model name w l drain gate source
        switch_device $kind $model $name $w $l $x $y $drain $gate $source
        set x [expr {$x + $pitch}]
    }
    set xlast [expr {$x - $pitch}]
    if {$tie_side eq "left"} {
        set xtie [expr {$x0 - $halfw - 0.8}]
    } else {
        set xtie [expr {$xlast + $halfw + 0.8}]
    }
    rect metal1 [expr {min($xtie, $x0) - 0.23}] [expr {$y + $ringy1}] [expr {max($xtie, $xlast) + 0.23}] [expr {$y + $ringy2}]
    via1 $xtie [expr {$y + $ringy2 - 0.23}]
    branch $body $xtie [expr {$y + $ringy2 - 0.23}]
    if {$kind eq "pfet"} {
        rect nwell [expr {$x0 - 1.155}] [expr {$y - 2.92}] [expr {$xlast + 1.155}] [expr {$y + 2.92}]
    }
    return $xlast
}

# mim units: metal3 bottom plate with a via3 bar on its right side, metal4 top plate
proc mim_geometry {w l} {
    return [dict create \
        width3 [expr {$w + 1.86}] height3 [expr {$l + 0.4}] \
        top_left [expr {-($w / 2 + 0.535)}] top_right [expr {$w / 2 - 0.925}] top_half [expr {$l / 2 - 0.195}] \
        bar_left [expr {$w / 2 + 0.43}] bar_right [expr {$w / 2 + 0.91}] bar_half [expr {$l / 2 + 0.14}]]
}

proc mim {name w l cx cy} {
    box [on_grid [expr {$cx - $w / 2 - 0.93}]]um [on_grid [expr {$cy - $l / 2 - 0.2}]]um [on_grid [expr {$cx - $w / 2 - 0.93}]]um [on_grid [expr {$cy - $l / 2 - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
}

# capacitor array: plan is a list of rows, bottom row first, of unit kinds; a ring of dummies is added
# kinds: i (integrating, top to sum, bottom to out), d (dummy), or a bottom net for a unit whose top is plate
# horizontal gaps: lower track sum of the row below, upper track plate of the row above
# vertical gaps: left track out of the column to the left, right track the driven net of the column to the right
proc mim_array {w l x0 y0 plan bus_nets} {
    set g [mim_geometry $w $l]
    set w3 [dict get $g width3]
    set h3 [dict get $g height3]
    set gap 2.5
    # a metal3 track must stay 1.34 um from the mim of every unit it does not belong to (capm.11),
    # so the right track of a vertical gap keeps 1.2 um from the next unit's bottom plate
    set gapx 3.2
    set rows [expr {[llength $plan] + 2}]
    set cols [expr {[llength [lindex $plan 0]] + 2}]
    set px [expr {$w3 + $gapx}]
    set py [expr {$h3 + $gap}]

    # full grid with its dummy ring
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $cols} {incr c} {
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $cols - 1} {
                lappend line ring
            } else {
                lappend line [lindex $plan [expr {$r - 1}] [expr {$c - 1}]]
            }
        }
        lappend grid $line
    }
    proc column_x {c} "expr {$x0 + $w3 / 2 + \$c * $px}"
    proc row_y {r} "expr {$y0 + $h3 / 2 + \$r * $py}"

    # units
    set n 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            mim cap[incr n] $w $l [column_x $c] [row_y $r]
        }
    }

    set xcore_left [expr {[column_x 1] - $w3 / 2}]
    set xright3 [expr {[column_x [expr {$cols - 1}]] + $w3 / 2}]
    set xsum [expr {$xright3 + 0.9}]
    set xplate [expr {$xsum + 1.2}]
    set top_lines {}
    set left_lines {}
    set right_lines {}

    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set kind [lindex $grid $r $c]
            set x [column_x $c]
            set y [row_y $r]
            set xtop [expr {$x + ([dict get $g top_left] + [dict get $g top_right]) / 2}]
            switch -- $kind {
                ring - d {
                    # both plates tied: top plate joined to the bar over the plate
                    rect metal4 [expr {$x + [dict get $g top_left]}] [expr {$y - [dict get $g top_half]}] \
                        [expr {$x + [dict get $g bar_right]}] [expr {$y + [dict get $g top_half]}]
                    if {$kind eq "d"} {
                        rect metal3 [expr {$x - $w3 / 2 - 1.8}] [expr {$y - 0.5}] [expr {$x - $w3 / 2}] [expr {$y + 0.5}]
                        dict set left_lines $c dummy
                    }
                }
                i {
                    set yline [expr {$y + $h3 / 2 + 0.64}]
                    rect metal4 [expr {$xtop - 0.5}] [expr {$y + [dict get $g top_half] - 0.1}] [expr {$xtop + 0.5}] $yline
                    dict set top_lines "$r sum" $yline
                    rect metal3 [expr {$x + $w3 / 2}] [expr {$y - 0.5}] [expr {$x + $w3 / 2 + 0.7 + 0.3}] [expr {$y + 0.5}]
                    dict set right_lines $c out
                }
                default {
                    set yline [expr {$y - $h3 / 2 - 0.64}]
                    rect metal4 [expr {$xtop - 0.5}] [expr {$y - [dict get $g top_half] + 0.1}] [expr {$xtop + 0.5}] $yline
                    dict set top_lines "$r plate" $yline
                    rect metal3 [expr {$x - $w3 / 2 - 1.8}] [expr {$y - 0.5}] [expr {$x - $w3 / 2}] [expr {$y + 0.5}]
                    if {[dict exists $left_lines $c] && [dict get $left_lines $c] ne $kind} {
                        error "column $c mixes driven nets"
                    }
                    dict set left_lines $c $kind
                }
            }
        }
    }

    # ring joins: metal3 across the top row and both side columns, metal4 along the bottom row
    for {set c 0} {$c < $cols - 1} {incr c} {
        set xa [expr {[column_x $c] + $w3 / 2}]
        set xb [expr {[column_x [expr {$c + 1}]] - $w3 / 2}]
        set y [row_y [expr {$rows - 1}]]
        rect metal3 $xa [expr {$y - 1.0}] $xb [expr {$y + 1.0}]
        set y [row_y 0]
        rect metal4 [expr {[column_x $c] + [dict get $g bar_right] - 0.2}] [expr {$y - 1.0}] \
            [expr {[column_x [expr {$c + 1}]] + [dict get $g top_left] + 0.2}] [expr {$y + 1.0}]
    }
    for {set r 0} {$r < $rows - 1} {incr r} {
        set ya [expr {[row_y $r] + $h3 / 2}]
        set yb [expr {[row_y [expr {$r + 1}]] - $h3 / 2}]
        foreach c [list 0 [expr {$cols - 1}]] {
            rect metal3 [expr {[column_x $c] - 1.0}] $ya [expr {[column_x $c] + 1.0}] $yb
        }
    }

    # buses under the array, one a bottom net
    set ytop_core [expr {[row_y [expr {$rows - 2}]] + $h3 / 2}]
    set bus_y {}
    set y [expr {$y0 - 0.64}]
    foreach net $bus_nets {
        dict set bus_y $net $y
        set y [expr {$y - 1.0}]
    }
    set xbus [expr {$xplate + 1.2}]
    set bus_x {}
    foreach net $bus_nets {
        dict set bus_x $net $xbus
        set xbus [expr {$xbus + 1.2}]
    }

    # vertical tracks, metal3
    dict for {c net} $right_lines {
        set x [expr {[column_x $c] + $w3 / 2 + 0.7}]
        set yb [dict get $bus_y $net]
        rect metal3 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] $ytop_core
        via3 $x $yb
    }
    dict for {c net} $left_lines {
        set x [expr {[column_x $c] - $w3 / 2 - 1.5}]
        if {$net eq "dummy"} {
            # an inner dummy runs down its track to the bottom ring unit on its right
            set yb [row_y 0]
            rect metal3 [expr {$x - 0.3}] [expr {$yb - 0.5}] [expr {$x + 0.3}] $ytop_core
            rect metal3 $x [expr {$yb - 0.5}] [expr {[column_x $c] - $w3 / 2}] [expr {$yb + 0.5}]
            continue
        }
        set yb [dict get $bus_y $net]
        rect metal3 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] $ytop_core
        via3 $x $yb
    }
    foreach net $bus_nets {
        set yb [dict get $bus_y $net]
        set xl [expr {[column_x 0] + $w3 / 2 + 0.4}]
        rect metal4 $xl [expr {$yb - 0.3}] [expr {[dict get $bus_x $net] + 0.3}] [expr {$yb + 0.3}]
        via3 [dict get $bus_x $net] $yb
    }

    # horizontal tracks, metal4, to the sum and plate buses on the right
    set ysum_top -1e9
    set yplate_top -1e9
    dict for {key yline} $top_lines {
        lassign $key r net
        if {$net eq "sum"} {
            set xend $xsum
            set ysum_top [expr {max($ysum_top, $yline)}]
        } else {
            set xend $xplate
            set yplate_top [expr {max($yplate_top, $yline)}]
        }
        rect metal4 $xcore_left [expr {$yline - 0.3}] [expr {$xend + 0.3}] [expr {$yline + 0.3}]
        via3 $xend $yline
    }

    set array_info [dict create \
        sum [list $xsum $ysum_top] plate [list $xplate $yplate_top] \
        ring_tie [list [column_x 0] $y0] right $xbus]
    foreach net $bus_nets {
        dict set array_info $net [list [dict get $bus_x $net] [dict get $bus_y $net]]
    }
    return $array_info
}

# op-amp instance: every pin found by its label and taken out of the cell's bottom or right edge;
# mirrored puts its left edge on the right
proc place_ota {x y pin_trunk mirrored} {
    set here [cellname list self]
    load ota
    select top cell
    set own [box values]
    set pins {}
    foreach net [dict keys $pin_trunk] {
        box 0 0 0 0
        if {[catch {findlabel $net}]} {error "ota has no label $net"}
        set rect [box values]
        select clear
        select area labels
        set layers [setlabel layer]
        select clear
        dict set pins $net [list $rect [lindex $layers 0]]
    }
    load $here
    set scale [ota_scale]
    lassign $own ox1 oy1 ox2 oy2
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell ota
    if {$mirrored} {sideways}
    select cell
    lassign [box values] px1 py1 px2 py2
    select clear
    set right [expr {$px2 / double($scale)}]
    set bottom [expr {$py1 / double($scale)}]

    # right-edge pins take columns in order of height, so that their routes never cross
    set right_pins {}
    dict for {net pin} $pins {
        lassign $pin rect layer
        lassign $rect lx1 ly1 lx2 ly2
        if {$mirrored} {
            lassign [list [expr {$px1 + $ox2 - $lx2}] [expr {$px1 + $ox2 - $lx1}]] lx1 lx2
        } else {
            lassign [list [expr {$px1 + $lx1 - $ox1}] [expr {$px1 + $lx2 - $ox1}]] lx1 lx2
        }
        set lx1 [expr {$lx1 / double($scale)}]
        set lx2 [expr {$lx2 / double($scale)}]
        set ly1 [expr {($py1 + $ly1 - $oy1) / double($scale)}]
        set ly2 [expr {($py1 + $ly2 - $oy1) / double($scale)}]
        if {$layer ni {metal1 metal2}} {error "ota pin $net is on $layer"}
        if {abs($ly1 - $bottom) < 0.01} {
            set half [expr {max(0.13, min(0.3, ($lx2 - $lx1) / 2))}]
            set xc [on_grid [expr {($lx1 + $lx2) / 2}]]
            if {$layer eq "metal1"} {
                rect metal1 [expr {$xc - $half}] $bottom [expr {$xc + $half}] [expr {$bottom - 0.8}]
                via1 $xc [expr {$bottom - 0.6}]
            } else {
                rect metal2 [expr {$xc - $half}] $bottom [expr {$xc + $half}] [expr {$bottom - 0.6}]
            }
            branch [dict get $pin_trunk $net] $xc [expr {$bottom - 0.6}]
        } elseif {abs($lx2 - $right) < 0.01} {
            set half [expr {max(0.13, min(0.3, ($ly2 - $ly1) / 2))}]
            lappend right_pins [list $net [on_grid [expr {($ly1 + $ly2) / 2}]] $layer $half]
        } else {
            error "ota pin $net is on neither its bottom nor its right edge"
        }
    }
    set column [expr {$right + 1.5}]
    foreach pin [lsort -real -index 1 $right_pins] {
        lassign $pin net yc layer half
        rect $layer $right [expr {$yc - $half}] [expr {$column + 0.13}] [expr {$yc + $half}]
        if {$layer eq "metal1"} {via1 $column $yc}
        branch [dict get $pin_trunk $net] $column [expr {$yc + $half}]
        set column [expr {$column + 1.0}]
    }
    return [list $right $column]
}

proc ota_scale {} {
    set saved [box values]
    box 0 0 1um 1um
    set scale [lindex [box values] 2]
    box {*}$saved
    return $scale
}

# writes the top cell and its own generated devices; the op-amp's cells are left as its script
# wrote them, because rewriting them here stores them at half scale
proc save_cells {top} {
    set theirs [concat ota [cellname list children ota]]
    set mine {}
    foreach cell [cellname list children $top] {
        if {$cell ni $theirs} {lappend mine $cell}
    }
    writeall force $top {*}$mine
}

# one integrator: op-amp on the left, mim array on the right, switches under the array, pins on the
# right edge
proc integrator {cell ports clock_nets signal_nets unit plan buses devices_n devices_p} {
    global trunk_pitch
    drc off
    file mkdir build/layout
    cd build/layout
    file delete -force $cell.mag
    load $cell

    # channels: clock trunks under the switches, signal trunks between the switches and the array
    set y 1.0
    foreach net $clock_nets {
        trunk $net $y
        set y [expr {$y + $trunk_pitch}]
    }
    set y 21.5
    foreach net $signal_nets {
        trunk $net $y
        set y [expr {$y + $trunk_pitch}]
    }
    set ysignal_top [expr {$y - $trunk_pitch}]

    # op-amp, mirrored so that its signal pins face the array
    set pin_trunk {inp vgnd inn inn out out ib ib en en rstb rstb vdda vdda vssa vssa}
    lassign [place_ota 1.0 [expr {$ysignal_top + 1.7}] $pin_trunk 1] ota_right column

    # capacitors
    set x0 [expr {max($ota_right, $column) + 3.0}]
    set info [mim_array $unit $unit $x0 [expr {$ysignal_top + 3.2}] $plan $buses]
    foreach net [concat sum plate $buses] {
        drop3 $net {*}[dict get $info $net]
    }
    lassign [dict get $info ring_tie] x y
    drop3 vssa $x [expr {$y + 0.5}]

    # switches
    set xlast [switch_row nfet [expr {$x0 + 16.0}] 2.5 18.5 $devices_n vssa left]
    set xlast [switch_row pfet [expr {$xlast + 5.0}] 2.8 17.5 $devices_p vdda right]

    set xright [on_grid [expr {max([dict get $info right], $xlast + 4.0) + 1.0}]]
    draw_trunks $xright
    draw_pins $ports $xright

    select top cell
    puts "$cell bbox [box values]"
    save_cells $cell
    gds write $cell.gds
}
