# ==============================================================================
# draw.tcl   Drawing procedures shared by the leaf layouts
# ==============================================================================

# Each leaf script sets layout_cell, the cell that it builds, and sources this
# file. Magic runs in the output folder, where every file is written.

# ------------------------------------------------------------------------------
# Units and painting
# ------------------------------------------------------------------------------

# Coordinates are in um and snapped to the 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[format %.3f [on_grid $value]]um"
}

proc to_um {internal} {
    return [expr {$internal * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_at {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Wiring registry
# ------------------------------------------------------------------------------

# Every m2 strap and m4 track is kept with its net, so that the m3 trunks find
# what they cross and drop a via only on their own net.
set straps {}
set tracks {}

proc strap {net x1 y1 x2 y2} {
    global straps
    rect metal2 $x1 $y1 $x2 $y2
    lappend straps [list $net [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
                              [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]]
}

proc track {net x1 y1 x2 y2} {
    global tracks
    rect metal4 $x1 $y1 $x2 $y2
    lappend tracks [list $net [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
                              [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]]
}

proc via1_box {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
}

proc via2_box {x1 y1 x2 y2} {
    rect via2 $x1 $y1 $x2 $y2
}

proc via3_box {x1 y1 x2 y2} {
    rect via3 $x1 $y1 $x2 $y2
}

# Vertical m3 wire at x from y1 to y2, with a via2 on every strap and a via3
# on every track of its net that it crosses. Trunks are drawn last, once every
# strap and track is known.
set trunks {}

proc trunk {net x width y1 y2} {
    global trunks
    lappend trunks [list $net $x $width $y1 $y2]
}

proc draw_trunks {} {
    global trunks
    foreach entry $trunks {
        draw_trunk {*}$entry
    }
}

proc draw_trunk {net x width y1 y2} {
    global straps tracks
    set half [expr {$width / 2.0}]
    set x [on_grid $x]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    set hits 0
    foreach entry $straps {
        lassign $entry strap_net sx1 sy1 sx2 sy2
        if {$strap_net ne $net} continue
        if {$sx1 > $x - $half + 1e-6 || $sx2 < $x + $half - 1e-6} continue
        if {$sy1 < $y1 - 1e-6 || $sy2 > $y2 + 1e-6} continue
        via2_box [expr {$x - $half + 0.06}] $sy1 [expr {$x + $half - 0.06}] $sy2
        incr hits
    }
    foreach entry $tracks {
        lassign $entry track_net tx1 ty1 tx2 ty2
        if {$track_net ne $net} continue
        if {$tx1 > $x - $half + 1e-6 || $tx2 < $x + $half - 1e-6} continue
        if {$ty1 < $y1 - 1e-6 || $ty2 > $y2 + 1e-6} continue
        via3_box [expr {$x - $half + 0.06}] [expr {$ty1 + 0.01}] [expr {$x + $half - 0.06}] [expr {$ty2 - 0.01}]
        incr hits
    }
    if {$hits < 2} {
        error "trunk $net at $x joins $hits pieces"
    }
    return $hits
}

# m1 to m2 at a point of m1 (a resistor head), the m2 pad kept as a strap
proc head_pad {net x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    strap $net [expr {$x - 0.45}] [expr {$y - 0.25}] [expr {$x + 0.45}] [expr {$y + 0.25}]
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

# Straight tap of height (or width) 0.5 with its contact, li, mcon and m1
proc tap_line {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    if {$horizontal} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
        rect locali [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
        rect metal1 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
        rect metal1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
    }
}

# Ring of taps whose outer edge is the given box
proc tap_ring {kind x1 y1 x2 y2} {
    tap_line $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap_line $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap_line $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap_line $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# An island is one generator device. Its cell is centred by the generator, so
# the diffusion box is read back and the island placed by it.
proc island {name model w l nf side} {
    load $name -silent
    set top [expr {$side eq "top"}]
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $top botc [expr {1 - $top}]]]
    sky130::${model}_draw $params
    select top cell
    set bbox [box values]
    box values -100000 -100000 100000 100000
    if {[string match *pfet* $model]} {
        select area pdiff
    } else {
        select area ndiff
    }
    set diffusion [select bbox]
    select clear
    return [list $bbox $diffusion]
}

# A row of islands with its straps. Each island is {columns gates}: the net of
# every diffusion column, left to right, and the gate net of every finger. A
# finger at an island end whose gate is the outer column's net is a dummy and
# is tied to that column. The origin is the bottom left corner of the first
# island's diffusion.
#   straps   {net from to}, up from the diffusion bottom; a strap beyond the
#            diffusion, on the side away from the gates, is reached by
#            running the columns out
#   bands    {net from to}, out from the gate contacts, for the gate straps
#   ties     {net length}, columns run out by length to meet a tap
#   extend   straps run on by this much at both ends
# Returns the row's box, its width and its straps.
proc mos_row {name model w l side islands straps bands {ties {}} {extend 0.0} {gap 0.6}} {
    set gate_to_contact [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set pad_near [expr {$gate_to_contact - 0.115}]
    set pad_far  [expr {$gate_to_contact + 0.115}]
    set half_bar [expr {max($l / 2.0 - 0.02, 0.145)}]

    set index 0
    set placed {}
    foreach spec $islands {
        lassign $spec columns gates
        set nf [llength $gates]
        if {[llength $columns] != $nf + 1} {
            error "$name island $index: [llength $columns] columns for $nf fingers"
        }
        lassign [island ${name}_$index $model $w $l $nf $side] bbox diffusion
        lappend placed [list ${name}_$index $bbox $diffusion $columns $gates]
        incr index
    }

    load $name -silent
    set x 0.0
    set rows_columns {}
    set bars {}
    foreach entry $placed {
        lassign $entry cell bbox diffusion columns gates
        lassign $diffusion dx1 dy1 dx2 dy2
        lassign $bbox bx1 by1 bx2 by2
        set width [to_um [expr {$dx2 - $dx1}]]
        set nf [llength $gates]
        set pitch [expr {($width - 0.29) / $nf}]

        # island placed with its diffusion corner at (x, 0)
        set llx [expr {$x - [to_um $dx1] + [to_um $bx1]}]
        set lly [expr {0.0 - [to_um $dy1] + [to_um $by1]}]
        box values [um $llx] [um $lly] [um $llx] [um $lly]
        getcell $cell

        set height [to_um [expr {$dy2 - $dy1}]]
        if {$side eq "top"} {
            set pad_y1 [expr {$height + $pad_near}]
            set pad_y2 [expr {$height + $pad_far}]
        } else {
            set pad_y1 [expr {-$pad_far}]
            set pad_y2 [expr {-$pad_near}]
        }

        set column_x {}
        for {set j 0} {$j <= $nf} {incr j} {
            lappend column_x [expr {$x + 0.145 + $j * $pitch}]
        }
        foreach cx $column_x net $columns {
            lappend rows_columns [list $net $cx]
        }

        # gate groups: runs of fingers on one net
        set start 0
        for {set k 1} {$k <= $nf} {incr k} {
            if {$k < $nf && [lindex $gates $k] eq [lindex $gates $start]} continue
            set net [lindex $gates $start]
            set first_x [expr {[lindex $column_x $start] + $pitch / 2.0}]
            set last_x [expr {[lindex $column_x [expr {$k - 1}]] + $pitch / 2.0}]
            set dummy_left [expr {$start == 0 && $k == 1 && $net eq [lindex $columns 0]}]
            set dummy_right [expr {$start == $nf - 1 && $net eq [lindex $columns end]}]
            if {$dummy_left || $dummy_right} {
                set cx [lindex $column_x [expr {$dummy_left ? 0 : $nf}]]
                if {$side eq "top"} {
                    rect metal1 [expr {$cx - 0.115}] [expr {$height - 0.2}] [expr {$cx + 0.115}] $pad_y2
                } else {
                    rect metal1 [expr {$cx - 0.115}] $pad_y1 [expr {$cx + 0.115}] 0.2
                }
                if {$dummy_left} {
                    rect metal1 [expr {$cx - 0.115}] $pad_y1 [expr {$first_x + $half_bar}] $pad_y2
                } else {
                    rect metal1 [expr {$last_x - $half_bar}] $pad_y1 [expr {$cx + 0.115}] $pad_y2
                }
            } else {
                lappend bars [list $net [expr {$first_x - $half_bar}] [expr {$last_x + $half_bar}]]
            }
            set start $k
        }
        set x [expr {$x + $width + $gap}]
    }
    set row_width [expr {$x - $gap}]

    # columns tied to taps
    set height [expr {$w * 1.0}]
    foreach tie $ties {
        lassign $tie tie_net length
        foreach column $rows_columns {
            lassign $column column_net cx
            if {$column_net ne $tie_net} continue
            if {$side eq "top"} {
                rect metal1 [expr {$cx - 0.115}] [expr {-$length}] [expr {$cx + 0.115}] 0.1
            } else {
                rect metal1 [expr {$cx - 0.115}] [expr {$height - 0.1}] [expr {$cx + 0.115}] [expr {$height + $length}]
            }
        }
    }

    # diffusion straps
    set left [expr {-$extend}]
    set right [expr {$row_width + $extend}]
    set strap_boxes {}
    foreach spec $straps {
        lassign $spec net from to
        rect metal2 $left $from $right $to
        lappend strap_boxes [list $net $left $from $right $to]
        foreach column $rows_columns {
            lassign $column column_net cx
            if {$column_net eq $net} {
                rect metal1 [expr {$cx - 0.13}] [expr {$from - 0.05}] [expr {$cx + 0.13}] [expr {$to + 0.05}]
                via1_box [expr {$cx - 0.13}] $from [expr {$cx + 0.13}] $to
                # a strap beyond the diffusion is reached by running the column out
                if {$from < 0} {
                    rect metal1 [expr {$cx - 0.115}] [expr {$from - 0.05}] [expr {$cx + 0.115}] 0.1
                }
                if {$to > $height} {
                    rect metal1 [expr {$cx - 0.115}] [expr {$height - 0.1}] [expr {$cx + 0.115}] [expr {$to + 0.05}]
                }
            }
        }
    }
    foreach column $rows_columns {
        lassign $column column_net cx
        if {[lsearch -index 0 $straps $column_net] < 0 && [lsearch -index 0 $ties $column_net] < 0} {
            error "$name: column net $column_net has no strap"
        }
    }

    # gate bars and gate straps
    set reach 0.0
    foreach spec $bands {
        set reach [expr {max($reach, [lindex $spec 2])}]
    }
    foreach bar $bars {
        lassign $bar net bx1 bx2
        if {[lsearch -index 0 $bands $net] < 0} {
            error "$name: gate net $net has no band"
        }
        if {$side eq "top"} {
            rect metal1 $bx1 $pad_y1 $bx2 [expr {$pad_y2 + $reach + 0.05}]
        } else {
            rect metal1 $bx1 [expr {$pad_y1 - $reach - 0.05}] $bx2 $pad_y2
        }
    }
    foreach spec $bands {
        lassign $spec net from to
        if {$side eq "top"} {
            set y1 [expr {$pad_y2 + $from}]
            set y2 [expr {$pad_y2 + $to}]
        } else {
            set y1 [expr {$pad_y1 - $to}]
            set y2 [expr {$pad_y1 - $from}]
        }
        rect metal2 $left $y1 $right $y2
        lappend strap_boxes [list $net $left $y1 $right $y2]
        foreach bar $bars {
            lassign $bar bar_net bx1 bx2
            if {$bar_net eq $net} {
                via1_box $bx1 $y1 $bx2 $y2
            }
        }
    }

    select top cell
    set bbox [box values]
    select clear
    return [list $bbox $row_width $strap_boxes]
}

# Place a row cell with its origin at (x, y) in the current cell and register
# its straps
proc place_row {name row x y} {
    global straps
    lassign $row bbox width strap_boxes
    lassign $bbox bx1 by1
    set llx [expr {$x + [to_um $bx1]}]
    set lly [expr {$y + [to_um $by1]}]
    box values [um $llx] [um $lly] [um $llx] [um $lly]
    getcell $name
    foreach entry $strap_boxes {
        lassign $entry net sx1 sy1 sx2 sy2
        lappend straps [list $net [on_grid [expr {$x + $sx1}]] [on_grid [expr {$y + $sy1}]] \
                                  [on_grid [expr {$x + $sx2}]] [on_grid [expr {$y + $sy2}]]]
    }
}

proc row_width {row} {
    return [lindex $row 1]
}

# ------------------------------------------------------------------------------
# Finger patterns
# ------------------------------------------------------------------------------

# Columns and gates of an island whose real fingers share source columns, with
# one dummy at each end tied to the source. units lists {drain gate} for each
# drain column, which has a finger on either side.
proc shared_source {source units} {
    set columns [list $source $source]
    set gates [list $source]
    foreach unit $units {
        lassign $unit drain gate
        lappend columns $drain $source
        lappend gates $gate $gate
    }
    lappend columns $source
    lappend gates $source
    return [list $columns $gates]
}

proc repeat {count item} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $item
    }
    return $result
}

# Alternating columns a b a ... a under one gate, with a dummy at each end tied
# to a
proc alternating {a b fingers gate} {
    set columns [list $a $a]
    set gates [list $a]
    for {set k 0} {$k < $fingers} {incr k} {
        lappend columns [expr {$k % 2 ? $a : $b}]
        lappend gates $gate
    }
    lappend columns $a
    lappend gates $a
    return [list $columns $gates]
}

proc drain_units {count drain gate} {
    return [repeat $count [list $drain $gate]]
}


# ------------------------------------------------------------------------------
# Resistors and the capacitor
# ------------------------------------------------------------------------------

# Bounding box of one layer in the current cell, or of its part in a window
proc layer_box {layer {window {-200000 -200000 200000 200000}}} {
    box values {*}$window
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# A generator resistor placed with the lower left corner of its box at (x, y),
# upright, upside down (v) or turned to lie along x with its heads on the right
# (270). Returns its two heads in um, the first being the left one of a snake
# or the bottom one of a straight resistor, as drawn upright.
proc resistor {name model params x y {orient ""}} {
    load $name -silent
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set mid_x [expr {($bx1 + $bx2) / 2}]
    set mid_y [expr {($by1 + $by2) / 2}]
    set snake [expr {[dict exists $params nx] && [dict get $params nx] > 1}]
    if {$snake} {
        set heads [list [layer_box xpc [list $bx1 $by1 $mid_x $by2]] [layer_box xpc [list $mid_x $by1 $bx2 $by2]]]
    } else {
        set heads [list [layer_box xpc [list $bx1 $by1 $bx2 $mid_y]] [layer_box xpc [list $bx1 $mid_y $bx2 $by2]]]
    }

    # the generator leaves a snake's heads without mcon and m1
    if {$snake} {
        foreach head $heads {
            lassign $head hx1 hy1 hx2 hy2
            set hx1 [to_um $hx1]; set hy1 [to_um $hy1]; set hx2 [to_um $hx2]; set hy2 [to_um $hy2]
            rect mcon [expr {$hx1 + 0.06}] [expr {$hy1 + 0.1}] [expr {$hx2 - 0.06}] [expr {$hy2 - 0.1}]
            rect metal1 $hx1 $hy1 $hx2 $hy2
        }
    }

    load $::layout_cell -silent
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $name
    } else {
        getcell $name $orient
    }

    set placed {}
    foreach head $heads {
        set corners {}
        foreach {px py} [list [lindex $head 0] [lindex $head 1] [lindex $head 2] [lindex $head 3]] {
            set px [to_um $px]; set py [to_um $py]
            set fx1 [to_um $bx1]; set fy1 [to_um $by1]; set fx2 [to_um $bx2]; set fy2 [to_um $by2]
            switch -- $orient {
                ""  { lappend corners [expr {$x + $px - $fx1}] [expr {$y + $py - $fy1}] }
                v   { lappend corners [expr {$x + $px - $fx1}] [expr {$y + $fy2 - $py}] }
                270 { lappend corners [expr {$x + $fy2 - $py}] [expr {$y + $px - $fx1}] }
            }
        }
        lassign $corners ax ay bx by
        lappend placed [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
    }
    return $placed
}

proc centre_of {head} {
    lassign $head x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# m1 joint between two heads at their common height; returns its centre
proc joint {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set y1 [expr {max($ay1, $by1) + 0.1}]
    set y2 [expr {min($ay2, $by2) - 0.1}]
    rect metal1 [expr {min($ax1, $bx1)}] $y1 [expr {max($ax2, $bx2)}] $y2
    return [list [expr {(min($ax2, $bx2) + max($ax1, $bx1)) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# x offset that centres a row on x = 0
proc centred {row} {
    return [expr {-[row_width $row] / 2.0}]
}

# m3 stub from an m2 pad or strap at y_from to y_end, with its via2
proc m3_stub {x y_from y_end} {
    rect metal3 [expr {$x - 0.3}] [expr {min($y_from - 0.3, $y_end)}] [expr {$x + 0.3}] [expr {max($y_from + 0.3, $y_end)}]
    via2_box [expr {$x - 0.2}] [expr {$y_from - 0.2}] [expr {$x + 0.2}] [expr {$y_from + 0.2}]
}

# Top plate of a MIM taken out past its box edge on m4 and down to m3 by a
# via3. The m3 keeps 1.4 um from the box, for the spacing of unrelated m3 to
# the capacitor. Returns the y of the m3 end.
proc plate_exit {x edge inward} {
    set out [expr {-$inward}]
    rect metal4 [expr {$x - 0.3}] [expr {$edge + 0.6 * $inward}] [expr {$x + 0.3}] [expr {$edge + 2.05 * $out}]
    set via_near [expr {$edge + 1.5 * $out}]
    set via_far  [expr {$edge + 1.9 * $out}]
    via3_box [expr {$x - 0.2}] [expr {min($via_near, $via_far)}] [expr {$x + 0.2}] [expr {max($via_near, $via_far)}]
    rect metal3 [expr {$x - 0.3}] [expr {min($edge + 1.4 * $out, $edge + 2.0 * $out)}] \
                [expr {$x + 0.3}] [expr {max($edge + 1.4 * $out, $edge + 2.0 * $out)}]
    return [expr {$edge + 1.4 * $out}]
}

# A generator MIM capacitor of w x l um placed with the lower left corner of its
# box at (x, y), turned over left to right where flip is set. Returns its box,
# its top plate (mimcap) and the m4 over the plate contact, in um.
proc mim {name w l x y {flip 0}} {
    load $name -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set plate [layer_box mimcap]
    set contact [layer_box mimcapcontact]
    load $::layout_cell -silent
    box values [um $x] [um $y] [um $x] [um $y]
    # a flipped cell lands by its fixed box, narrower than the capacitor's
    # m3, so it is moved back onto the wanted corner
    if {$flip} {
        getcell $name h
        move to [um $x] [um $y]
    } else {
        getcell $name
    }
    set width [to_um [expr {$bx2 - $bx1}]]
    set placed [list [list $x $y [expr {$x + $width}] [expr {$y + [to_um [expr {$by2 - $by1}]]}]]]
    foreach part [list $plate $contact] {
        lassign $part px1 py1 px2 py2
        set left  [to_um [expr {$px1 - $bx1}]]
        set right [to_um [expr {$px2 - $bx1}]]
        if {$flip} {
            lassign [list [expr {$width - $right}] [expr {$width - $left}]] left right
        }
        lappend placed [list [expr {$x + $left}] [expr {$y + [to_um [expr {$py1 - $by1}]]}] \
                             [expr {$x + $right}] [expr {$y + [to_um [expr {$py2 - $by1}]]}]]
    }
    return $placed
}

# Every strap net not yet labelled gets its name on its first strap
proc label_straps {labelled} {
    global straps
    foreach entry $straps {
        lassign $entry net x1 y1 x2 y2
        if {[lsearch $labelled $net] >= 0} continue
        lappend labelled $net
        label_at $net metal2 [expr {$x1 + 0.12}] [expr {($y1 + $y2) / 2.0}]
    }
}
