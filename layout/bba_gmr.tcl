# ==============================================================================
# bba_gmr.tcl   Layout of the gm-R core
# ==============================================================================

# Magic runs in the output folder, where every file is written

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

    load bba_gmr_build -silent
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

# ==============================================================================
# Rows
# ==============================================================================

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8


# ------------------------------------------------------------------------------
# Main column
# ------------------------------------------------------------------------------

# Tail M8 with its reference M7 and the CMFB tails M17, M27, source vss. The
# two rows face each other across one ib_gmr gate strap.
set tail_upper [shared_source vss [concat [drain_units 9 tail ib_gmr] [drain_units 1 ib_gmr ib_gmr] [drain_units 9 tail ib_gmr]]]
set tail_lower [shared_source vss [concat [drain_units 8 tail ib_gmr] [drain_units 1 ct1 ib_gmr] \
                                          [drain_units 1 ct2 ib_gmr] [drain_units 8 tail ib_gmr]]]
set row_tail_upper [mos_row row_tail_upper $nfet 5 1 bottom [list $tail_upper] \
    {{tail 1.0 2.4} {ib_gmr 2.8 4.2}} {{ib_gmr 0.25 0.85}} {{vss 0.7}} 1.5]
set row_tail_lower [mos_row row_tail_lower $nfet 5 1 top [list $tail_lower] \
    {{ct1 0.4 1.3} {ct2 1.7 2.6} {tail 3.0 4.6}} {{ib_gmr 0.25 0.85}} {{vss 0.7}} 1.5]

# Input pair, ABBA over BAAB, in units of four drain columns (eight fingers).
# Each drain is nearer the gates in one row and farther in the other.
proc pair_units {pattern} {
    set result {}
    foreach side [split $pattern ""] {
        if {$side eq "A"} {
            set result [concat $result [drain_units 4 d1 gp]]
        } else {
            set result [concat $result [drain_units 4 d2 gn]]
        }
    }
    return $result
}
set row_pair_upper [mos_row row_pair_upper $nfet 10.625 2 bottom \
    [list [shared_source tail [pair_units ABBA]]] \
    {{tail 0.4 3.0} {d1 3.6 6.2} {d2 6.8 9.4}} {{gp 0.3 0.9} {gn 1.2 1.8}} {} 2.0]
set row_pair_lower [mos_row row_pair_lower $nfet 10.625 2 top \
    [list [shared_source tail [pair_units BAAB]]] \
    {{d1 1.225 3.825} {d2 4.425 7.025} {tail 7.625 10.225}} {{gn 0.3 0.9} {gp 1.2 1.8}} {} 2.0]

# Cascodes, M3 at both ends and M4 in the middle
set row_cascode [mos_row row_cascode $nfet 7.5 0.5 top \
    [list [shared_source d1 [drain_units 8 xn ncas]] [shared_source d2 [drain_units 16 xp ncas]] \
          [shared_source d1 [drain_units 8 xn ncas]]] \
    {{d1 0.3 1.8} {d2 2.1 3.6} {xn 3.9 5.4} {xp 5.7 7.2}} {{ncas 0.3 0.9}} {} 1.0]

# PMOS sources, drains ABBA ABBA ABBA ABBA with A = M5 (xn) and B = M6 (xp)
set source_units {}
foreach side [split ABBAABBAABBAABBA ""] {
    lappend source_units [expr {$side eq "A" ? {xn cm_i} : {xp cm_i}}]
}
set row_source [mos_row row_source $pfet 25 2 bottom [list [shared_source vdd $source_units]] \
    {{xn 2.0 5.0} {xp 6.0 9.0}} {{cm_i 0.3 1.1}} {{vdd 0.7}} 1.0]

# ------------------------------------------------------------------------------
# Bias and power-down devices, left column
# ------------------------------------------------------------------------------

set row_m9 [mos_row row_m9 $nfet 4 1 top [list {{vss pcb} {ib_gmr}}] \
    {{pcb 0.4 2.8}} {{ib_gmr 0.25 0.85}} {{vss 0.7}} 0.3]
set row_m22 [mos_row row_m22 $nfet 1 0.15 top [list {{vss ib_gmr} {pd}} {{vss ncas} {pd}}] \
    {{ib_gmr -0.6 -0.3} {ncas -1.1 -0.8}} {{pd 0.25 0.85}} {{vss 1.8}} 0.8]
set row_m21 [mos_row row_m21 $nfet 0.5 0.15 top [list {{vss pd} {pd_b}}] \
    {{pd -0.6 -0.3}} {{pd_b 0.25 0.85}} {{vss 1.3}} 0.8]
set row_m12 [mos_row row_m12 $nfet 4 0.5 top [list {{ncr ncas} {ncas}}] \
    {{ncr 0.3 1.5} {ncas 2.5 3.7}} {{ncas 0.25 0.85}} {} 0.9]
set row_m10 [mos_row row_m10 $pfet 4 1 bottom [list {{pcb vdd ncas} {pcb pcb}}] \
    {{pcb 0.3 1.5} {ncas 2.5 3.7}} {{pcb 0.25 0.85}} {{vdd 0.7}} 0.8]
set row_m20 [mos_row row_m20 $pfet 1 0.15 top [list {{vdd pd} {pd_b}} {{vdd pcb} {pd_b}}] \
    {{pd -0.6 -0.3} {pcb -1.1 -0.8}} {{pd_b 0.25 0.85}} {{vdd 1.8}} 0.8]

# ------------------------------------------------------------------------------
# CMFB amplifier, right column
# ------------------------------------------------------------------------------

# M15 on both sides of M16, sources apart for the degeneration R8
set cmfb_side [shared_source ct1 {{d15 ctap}}]
set cmfb_middle [shared_source ct2 {{cm_o cmref} {cm_o cmref}}]
set row_cmfb [mos_row row_cmfb $nfet 10 1 top [list $cmfb_side $cmfb_middle $cmfb_side] \
    {{ct1 0.4 1.3} {ct2 1.7 2.6} {d15 3.1 5.3} {cm_o 5.7 7.9}} {{ctap 0.3 0.9} {cmref 1.2 1.8}} {} 0.8]
set row_mirror [mos_row row_mirror $pfet 8 1 bottom [list [shared_source vdd {{d15 d15} {cm_o d15}}]] \
    {{d15 1.0 3.0} {cm_o 4.0 6.0}} {{d15 0.25 0.85}} {{vdd 0.7}} 0.3]
set row_m25 [mos_row row_m25 $pfet 1 0.15 top [list {{vdd cm_o} {pd_b}} {{vdd cm_i} {pd_b}}] \
    {{cm_o -0.6 -0.3} {cm_i -1.1 -0.8}} {{pd_b 0.25 0.85}} {{vdd 2.8}} 1.6]

# ------------------------------------------------------------------------------
# Tap switches, in the deep n-well
# ------------------------------------------------------------------------------

set row_m14 [mos_row row_m14 $nfet 16 0.35 top [list [alternating t18p t18n 40 g18]] \
    {{t18p 1.5 6.5} {t18n 9.5 14.5}} {{g18 0.3 0.9}} {} 1.0]
set row_m13 [mos_row row_m13 $nfet 10 0.35 bottom [list [alternating t24p t24n 36 g24]] \
    {{t24n 1.5 4.5} {t24p 6.0 9.0}} {{g24 1.2 1.8}} {} 1.0]

# ==============================================================================
# Placement
# ==============================================================================

load bba_gmr_build -silent

proc centred {row} {
    return [expr {-[row_width $row] / 2.0}]
}

# ------------------------------------------------------------------------------
# Vertical stack of the main column, each y a diffusion bottom
# ------------------------------------------------------------------------------

set y_tail_lower   1.2
set y_tail_upper   [expr {$y_tail_lower + 5 + 2 * 0.39 + 0.25 + 0.85}]
set y_tap_1        [expr {$y_tail_upper + 5 + 0.7}]
set y_pair_lower   [expr {$y_tap_1 + 0.5 + 0.7}]
set y_pair_upper   [expr {$y_pair_lower + 10.625 + 2 * 2.24 + 0.4}]
set y_tap_2        [expr {$y_pair_upper + 10.625 + 0.7}]
set y_cascode      [expr {$y_tap_2 + 0.5 + 0.7}]
set y_tap_3        [expr {$y_cascode + 7.5 + 0.39 + 0.95 + 0.7}]
set y_source       [expr {$y_tap_3 + 4.2}]
set y_well_tap_1   [expr {$y_source - 2.5}]
set y_well_tap_2   [expr {$y_source + 25 + 0.7}]
set y_well_top     [expr {$y_well_tap_2 + 1.2}]
set y_resistor     [expr {$y_well_top + 2.2}]
set y_deep         [expr {$y_well_top + 4.9}]

foreach {name y} [list row_tail_lower $y_tail_lower row_tail_upper $y_tail_upper \
                     row_pair_lower $y_pair_lower row_pair_upper $y_pair_upper \
                     row_cascode $y_cascode row_source $y_source] {
    place_row $name [set $name] [centred [set $name]] $y
}

# ------------------------------------------------------------------------------
# Outline, substrate ring and the n-well band
# ------------------------------------------------------------------------------

set x_left   -62.0
set x_right   70.5
set y_top    [expr {$y_deep + 39.5}]
set main_edge 42.0

tap_ring p $x_left 0 $x_right $y_top
tap_line p $x_left $y_tap_1 $x_right [expr {$y_tap_1 + 0.5}]
tap_line p -$main_edge $y_tap_2 $main_edge [expr {$y_tap_2 + 0.5}]
tap_line p $x_left $y_tap_3 $x_right [expr {$y_tap_3 + 0.5}]

set well_left  [expr {$x_left + 1.6}]
set well_right [expr {$x_right - 1.6}]
rect nwell $well_left [expr {$y_well_tap_1 - 0.2}] $well_right $y_well_top
tap_ring n [expr {$well_left + 0.2}] $y_well_tap_1 [expr {$well_right - 0.2}] [expr {$y_well_tap_2 + 0.5}]

# ------------------------------------------------------------------------------
# Left column
# ------------------------------------------------------------------------------

place_row row_m9  $row_m9  -58.3 1.2
place_row row_m22 $row_m22 -54.5 2.3
place_row row_m21 $row_m21 -49.8 1.8
place_row row_m12 $row_m12 -46.5 1.2
place_row row_m10 $row_m10 -58.3 [expr {$y_well_tap_2 - 0.7 - 4}]
place_row row_m20 $row_m20 -58.3 [expr {$y_well_tap_1 + 0.5 + 1.8}]

# R7 lies along x under the first tap line, heads on the right
set r7_heads [resistor r7 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 17.0 nx 2 snake 1 guard 0} -60.0 8.0 270]

# ------------------------------------------------------------------------------
# Right column
# ------------------------------------------------------------------------------

place_row row_cmfb   $row_cmfb   46.0 1.2
place_row row_mirror $row_mirror 51.0 [expr {$y_well_tap_2 - 0.7 - 8}]
place_row row_m25    $row_m25    56.0 [expr {$y_well_tap_1 + 0.5 + 2.8}]

set r8_heads [resistor r8 sky130_fd_pr__res_high_po_1p41 {w 1.41 l 22.1 nx 4 snake 1 guard 0} 46.0 15.5]

# Common-mode reference divider, top right beside the tap switches
set y_divider [expr {$y_resistor + 0.15}]
set r10_heads [resistor r10 sky130_fd_pr__res_high_po_0p69 {w 0.69 l 27.5 nx 6 snake 1 guard 0} 47.0 $y_divider]
set r11_heads [resistor r11 sky130_fd_pr__res_high_po_0p69 {w 0.69 l 27.5 nx 6 snake 1 guard 0} 54.5 $y_divider]
set r9_heads  [resistor r9  sky130_fd_pr__res_high_po_0p69 {w 0.69 l 30 nx 6 snake 1 guard 0} 62.0 $y_divider]

# ------------------------------------------------------------------------------
# Gain resistor, interleaved about the centre tap
# ------------------------------------------------------------------------------

# Strips from left to right: dummy, R6 .. R1, dummy, bottoms aligned. xp and
# xn are the bottoms of R1 and R6; the taps are joined in m1 between strips.
set gain_strips {
    {dummy -7 2.5}  {R6 -5 2.5}  {R5 -3 2.9}  {R4 -1 7.95}
    {R3 1 7.95}     {R2 3 2.9}   {R1 5 2.5}   {dummy 7 2.5}
}
tap_line p $x_left [expr {$y_resistor - 1.5}] $x_right [expr {$y_resistor - 1.0}]
set gain_heads {}
set index 0
foreach strip $gain_strips {
    lassign $strip name x l
    set heads [resistor gain_$index sky130_fd_pr__res_high_po_1p41 [list w 1.41 l $l guard 0] \
        [expr {$x - 0.705}] $y_resistor]
    dict set gain_heads $name$index $heads
    if {$name eq "dummy"} {
        lassign [lindex $heads 0] hx1 hy1 hx2 hy2
        lassign [lindex $heads 1] tx1 ty1 tx2 ty2
        rect metal1 [expr {$x - 0.3}] [expr {$y_resistor - 1.1}] [expr {$x + 0.3}] $ty2
    }
    incr index
}

proc gain_head {name which} {
    global gain_heads
    foreach key [dict keys $gain_heads] {
        if {[string match $name* $key]} {
            return [lindex [dict get $gain_heads $key] [expr {$which eq "top" ? 1 : 0}]]
        }
    }
    error "no strip $name"
}

# m1 joint between two heads at their common height
proc joint {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set y1 [expr {max($ay1, $by1) + 0.1}]
    set y2 [expr {min($ay2, $by2) - 0.1}]
    rect metal1 [expr {min($ax1, $bx1)}] $y1 [expr {max($ax2, $bx2)}] $y2
    return [list [expr {(min($ax2, $bx2) + max($ax1, $bx1)) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

set joint_t18p [joint [gain_head R1 top] [gain_head R2 top]]
set joint_t24p [joint [gain_head R2 bottom] [gain_head R3 bottom]]
set joint_ctap [joint [gain_head R3 top] [gain_head R4 top]]
set joint_t24n [joint [gain_head R4 bottom] [gain_head R5 bottom]]
set joint_t18n [joint [gain_head R5 top] [gain_head R6 top]]
foreach net {t18p t24p ctap t24n t18n} {
    head_pad $net {*}[set joint_$net]
}
head_pad xp {*}[centre_of [gain_head R1 bottom]]
head_pad xn {*}[centre_of [gain_head R6 bottom]]

# ------------------------------------------------------------------------------
# Tap switches in a deep n-well, their p-well on the centre tap
# ------------------------------------------------------------------------------

# The deep n-well keeps 4.5 um from the n-well band below it
set x_deep 28.0
set deep_left [expr {$x_deep - 17.5}]
set deep_right [expr {$x_deep + 17.5}]
set deep_top [expr {$y_deep + 37.0}]
rect dnwell $deep_left $y_deep $deep_right $deep_top
foreach {x1 y1 x2 y2} [list \
    [expr {$deep_left - 0.4}] [expr {$y_deep - 0.4}] [expr {$deep_right + 0.4}] [expr {$y_deep + 1.03}] \
    [expr {$deep_left - 0.4}] [expr {$deep_top - 1.03}] [expr {$deep_right + 0.4}] [expr {$deep_top + 0.4}] \
    [expr {$deep_left - 0.4}] [expr {$y_deep - 0.4}] [expr {$deep_left + 1.03}] [expr {$deep_top + 0.4}] \
    [expr {$deep_right - 1.03}] [expr {$y_deep - 0.4}] [expr {$deep_right + 0.4}] [expr {$deep_top + 0.4}]] {
    rect nwell $x1 $y1 $x2 $y2
}
tap_ring n [expr {$deep_left + 0.1}] [expr {$y_deep + 0.1}] [expr {$deep_right - 0.1}] [expr {$deep_top - 0.1}]
tap_ring p [expr {$deep_left + 1.5}] [expr {$y_deep + 1.5}] [expr {$deep_right - 1.5}] [expr {$deep_top - 1.5}]

set y_m14 [expr {$y_deep + 2.9}]
set y_m13 [expr {$y_m14 + 16 + 5.3}]
place_row row_m14 $row_m14 [expr {$x_deep + [centred $row_m14]}] $y_m14
place_row row_m13 $row_m13 [expr {$x_deep + [centred $row_m13]}] $y_m13

# The rows are too tall for the ring alone to keep every diffusion within
# 15 um of a p-well tap, so a tap line runs between them
tap_line p [expr {$deep_left + 1.5}] [expr {$y_m14 + 16 + 2.4}] [expr {$deep_right - 1.5}] [expr {$y_m14 + 16 + 2.9}]

# n-well ring to vdd, p-well ring to the centre tap
foreach x [list [expr {$x_deep - 16.8}] [expr {$x_deep + 16.8}]] {
    rect metal2 [expr {$x - 0.3}] [expr {$y_well_tap_2 + 0.05}] [expr {$x + 0.3}] [expr {$y_deep + 0.55}]
    via1_box [expr {$x - 0.15}] [expr {$y_well_tap_2 + 0.1}] [expr {$x + 0.15}] [expr {$y_well_tap_2 + 0.4}]
    via1_box [expr {$x - 0.15}] [expr {$y_deep + 0.2}] [expr {$x + 0.15}] [expr {$y_deep + 0.5}]
}
head_pad ctap [expr {$deep_left + 3.5}] [expr {$y_deep + 1.75}]

# ------------------------------------------------------------------------------
# Miller capacitor
# ------------------------------------------------------------------------------

load capacitor -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 30 l 30}]
select top cell
lassign [box values] cbx1 cby1 cbx2 cby2
lassign [layer_box mimcap] mx1 my1 mx2 my2
load bba_gmr_build -silent
set cap_x -52.5
set cap_y [expr {$y_resistor + 1.2}]
box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
getcell capacitor
set cap_right [expr {$cap_x + [to_um [expr {$cbx2 - $cbx1}]]}]
set cap_top [expr {$cap_y + [to_um [expr {$cby2 - $cby1}]]}]
set plate_x [expr {$cap_x + [to_um [expr {($mx1 + $mx2) / 2 - $cbx1}]]}]
set plate_top [expr {$cap_y + [to_um [expr {$my2 - $cby1}]]}]

# ==============================================================================
# Routing
# ==============================================================================

# ------------------------------------------------------------------------------
# Main column
# ------------------------------------------------------------------------------

set y_track_d1 [expr {$y_cascode + 3.5}]
set y_track_d2 [expr {$y_track_d1 + 0.9}]

foreach x {-18 -6 6 18} {
    trunk tail $x 0.6 [expr {$y_tail_lower + 2.9}] [expr {$y_pair_upper + 3.1}]
}
foreach x {-24 -12} {
    trunk d1 $x 0.6 [expr {$y_pair_lower + 1.1}] [expr {$y_track_d1 + 0.7}]
}
foreach x {12 24} {
    trunk d2 $x 0.6 [expr {$y_pair_lower + 4.3}] [expr {$y_track_d2 + 0.7}]
}
foreach x {-20 -8} {
    trunk xn $x 0.6 [expr {$y_cascode + 3.8}] [expr {$y_source + 5.1}]
}
foreach x {8 20} {
    trunk xp $x 0.6 [expr {$y_cascode + 5.6}] [expr {$y_source + 9.1}]
}

set pair_half [expr {[row_width $row_pair_upper] / 2.0}]
trunk gp [expr {-$pair_half - 1.0}] 0.6 [expr {$y_pair_lower + 10.625}] $y_pair_upper
trunk gn [expr {$pair_half + 1.0}] 0.6 [expr {$y_pair_lower + 10.625}] $y_pair_upper

# ib_gmr joins the tail rows' gate strap to M7's drain at the left end
set tail_half [expr {[row_width $row_tail_upper] / 2.0}]
trunk ib_gmr [expr {-$tail_half - 0.8}] 0.6 [expr {$y_tail_lower + 5.5}] [expr {$y_tail_upper + 4.3}]

# ------------------------------------------------------------------------------
# Left column
# ------------------------------------------------------------------------------

set y_track_tail 8.6
set y_track_ib   9.8
set y_track_pd   10.8
set y_track_ncas 11.8

lassign [centre_of [lindex $r7_heads 0]] ncr_x ncr_y
lassign [centre_of [lindex $r7_heads 1]] tail_x tail_y
set r7_end [lindex [lindex $r7_heads 1] 2]
head_pad ncr [expr {$r7_end - 1.9}] $ncr_y
head_pad tail [expr {$r7_end - 0.6}] $tail_y
track tail [expr {$r7_end - 0.9}] [expr {$tail_y - 0.3}] -17.7 [expr {$tail_y + 0.3}]
trunk tail [expr {$r7_end - 0.6}] 0.6 [expr {$tail_y - 0.35}] [expr {$tail_y + 0.35}]

set y_cascode_band [expr {$y_cascode + 7.5 + 0.39}]
strap ncas -44.0 [expr {$y_cascode_band + 0.3}] -29.0 [expr {$y_cascode_band + 0.9}]
set y_m10 [expr {$y_well_tap_2 - 0.7 - 4}]
track ncas -55.5 [expr {$y_m10 + 2.75}] -43.0 [expr {$y_m10 + 3.35}]

track ib_gmr -58.6 $y_track_ib [expr {-$tail_half - 0.4}] [expr {$y_track_ib + 0.6}]
track pd     -56.1 $y_track_pd -49.7 [expr {$y_track_pd + 0.6}]
track ncas   -53.3 $y_track_ncas -43.0 [expr {$y_track_ncas + 0.6}]
set y_track_pd_b [expr {$y_well_top + 0.35}]
track pd_b -58.9 $y_track_pd_b 59.5 [expr {$y_track_pd_b + 0.6}]

trunk ib_gmr -58.25 0.6 5.8 [expr {$y_track_ib + 0.65}]
trunk ib_gmr -54.9  0.6 1.65 [expr {$y_track_ib + 0.65}]
trunk pcb    -56.9  0.6 1.55 [expr {$y_m10 + 1.6}]
trunk ncas   -53.0  0.6 1.15 [expr {$y_track_ncas + 0.65}]
trunk ncas   -46.0  0.6 3.65 [expr {$y_track_ncas + 0.65}]
trunk pd     -52.0  0.6 3.9 [expr {$y_track_pd + 0.65}]
trunk pd     -50.0  0.6 1.15 [expr {$y_track_pd + 0.65}]
trunk pd     -55.8  0.6 [expr {$y_track_pd - 0.05}] [expr {$y_well_tap_1 + 2.1}]
trunk pd_b   -48.8  0.6 2.9 [expr {$y_track_pd_b + 0.65}]
trunk pd_b   -58.6  0.6 [expr {$y_well_tap_1 + 3.6}] [expr {$y_track_pd_b + 0.65}]
trunk ncr    [expr {$r7_end - 1.9}] 0.6 1.45 [expr {$ncr_y + 0.3}]
trunk ncas   -43.3  0.6 [expr {$y_track_ncas - 0.05}] [expr {$y_m10 + 3.4}]
trunk ncas   -55.2  0.6 [expr {$y_m10 + 2.4}] [expr {$y_m10 + 3.8}]

# ------------------------------------------------------------------------------
# Right column
# ------------------------------------------------------------------------------

# ct1 and ct2 run straight from the tail row to the CMFB sources
set tail_lower_end [expr {[row_width $row_tail_lower] / 2.0 + 1.5}]
strap ct1 [expr {$tail_lower_end - 0.1}] [expr {$y_tail_lower + 0.4}] 45.3 [expr {$y_tail_lower + 1.3}]
strap ct2 [expr {$tail_lower_end - 0.1}] [expr {$y_tail_lower + 1.7}] 45.3 [expr {$y_tail_lower + 2.6}]

lassign [centre_of [lindex $r8_heads 0]] r8_left_x r8_y
lassign [centre_of [lindex $r8_heads 1]] r8_right_x r8_y
head_pad ct1 $r8_left_x $r8_y
head_pad ct2 $r8_right_x $r8_y
trunk ct1 $r8_left_x 0.6 1.5 [expr {$r8_y + 0.3}]
trunk ct2 $r8_right_x 0.6 2.8 [expr {$r8_y + 0.3}]

# divider heads: R10 d1 and cmref, R11 cmref and d2, R9 cmref and vdd
lassign [centre_of [lindex $r10_heads 0]] d1_x head_y
lassign [centre_of [lindex $r11_heads 1]] d2_x head_y
joint [lindex $r10_heads 1] [lindex $r11_heads 0]
lassign [centre_of [lindex $r11_heads 0]] cmref_x head_y
lassign [centre_of [lindex $r9_heads 0]] cmref_far_x head_y
lassign [centre_of [lindex $r9_heads 1]] vdd_x head_y
set y_cmref [expr {$head_y - 0.5}]
head_pad d1 $d1_x [expr {$head_y + 0.3}]
head_pad d2 $d2_x [expr {$head_y + 0.3}]
head_pad cmref $cmref_x $y_cmref
head_pad cmref $cmref_far_x $y_cmref
strap cmref [expr {$cmref_x - 0.45}] [expr {$y_cmref - 0.25}] 67.0 [expr {$y_cmref + 0.25}]
track d1 -24.3 [expr {$y_track_d1 - 0.3}] [expr {$d1_x + 0.3}] [expr {$y_track_d1 + 0.3}]
track d2 11.7 [expr {$y_track_d2 - 0.3}] [expr {$d2_x + 0.3}] [expr {$y_track_d2 + 0.3}]
trunk d1 $d1_x 0.6 [expr {$y_track_d1 - 0.35}] [expr {$head_y + 0.6}]
trunk d2 $d2_x 0.6 [expr {$y_track_d2 - 0.35}] [expr {$head_y + 0.6}]
trunk cmref 66.5 0.6 12.75 [expr {$y_cmref + 0.3}]

# vdd head of R9 down to the n-well tap
rect metal1 [expr {$vdd_x - 0.2}] [expr {$head_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$head_y + 0.2}]
via1_box [expr {$vdd_x - 0.15}] [expr {$head_y - 0.15}] [expr {$vdd_x + 0.15}] [expr {$head_y + 0.15}]
rect metal2 [expr {$vdd_x - 0.3}] [expr {$y_well_tap_2 + 0.05}] [expr {$vdd_x + 0.3}] [expr {$head_y + 0.3}]
via1_box [expr {$vdd_x - 0.15}] [expr {$y_well_tap_2 + 0.1}] [expr {$vdd_x + 0.15}] [expr {$y_well_tap_2 + 0.4}]

# cm_i from the PMOS gate strap to M26
set y_source_band [expr {$y_source - 0.435}]
strap cm_i 39.0 [expr {$y_source_band - 1.1}] 56.5 [expr {$y_source_band - 0.3}]
trunk cm_i 55.9 0.6 [expr {$y_source_band - 1.15}] [expr {$y_well_tap_1 + 3.3 - 0.75}]

set y_top_track [expr {$y_top - 2.2}]
track cm_o [expr {$plate_x - 0.5}] $y_top_track 58.3 [expr {$y_top_track + 0.6}]
trunk cm_o 58.0 0.6 6.85 [expr {$y_top_track + 0.65}]
trunk d15 57.0 0.6 4.25 [expr {$y_well_tap_2 - 0.7 - 4.9}]
trunk pd_b 59.2 0.6 [expr {$y_well_tap_1 + 4.1}] [expr {$y_track_pd_b + 0.65}]

# ------------------------------------------------------------------------------
# Top: gain resistor, switches and capacitor
# ------------------------------------------------------------------------------

trunk xp 5 0.6 [expr {$y_source + 5.9}] [expr {[lindex [centre_of [gain_head R1 bottom]] 1] + 0.3}]
trunk xn -5 0.6 [expr {$y_source + 1.9}] [expr {[lindex [centre_of [gain_head R6 bottom]] 1] + 0.3}]
# taps of the gain resistor across to the switches, one m4 track each
set y_track_tap [expr {[lindex [gain_head R3 top] 3] + 0.6}]
foreach {net switch_x strap_top} [list t18p 16.0 [expr {$y_m14 + 6.6}] t18n 18.0 [expr {$y_m14 + 14.6}] \
                                      t24p 20.0 [expr {$y_m13 + 9.1}] t24n 22.0 [expr {$y_m13 + 4.6}]] {
    lassign [set joint_$net] joint_x joint_y
    track $net [expr {$joint_x - 0.3}] $y_track_tap [expr {$switch_x + 0.3}] [expr {$y_track_tap + 0.6}]
    trunk $net $joint_x 0.6 [expr {$joint_y - 0.3}] [expr {$y_track_tap + 0.65}]
    if {[string match t18* $net]} {
        trunk $net $switch_x 0.6 [expr {$y_m14 + 0.9}] [expr {max($strap_top, $y_track_tap + 0.65)}]
    } else {
        trunk $net $switch_x 0.6 [expr {$y_track_tap - 0.05}] $strap_top
    }
    set y_track_tap [expr {$y_track_tap + 1.0}]
}

set y_track_ctap [expr {$y_resistor + 1.4}]
track ctap 46.1 $y_track_ctap [expr {$cap_right - 0.45}] [expr {$y_track_ctap + 0.6}]
trunk ctap 0 0.6 $y_track_ctap [expr {[lindex $joint_ctap 1] + 0.3}]
trunk ctap [expr {$deep_left + 3.5}] 0.6 [expr {$y_track_ctap - 0.05}] [expr {$y_deep + 2.05}]
trunk ctap 45.7 0.6 11.85 [expr {$y_track_ctap + 0.65}]

# top plate of C1 up to the cm_o track
rect metal4 [expr {$plate_x - 0.5}] [expr {$plate_top - 1.0}] [expr {$plate_x + 0.5}] [expr {$y_top_track + 0.6}]

draw_trunks

# ==============================================================================
# Output
# ==============================================================================

flatten bba_gmr
load bba_gmr

# ports, in the schematic's order
label_at vdd    metal1 -30.0 [expr {$y_well_tap_2 + 0.25}]
label_at vss    metal1 0.0 0.25
label_at pd_b   metal4 -40.0 [expr {$y_track_pd_b + 0.3}]
set m14_band [expr {$y_m14 + 16 + 0.39 + 0.6}]
set m13_band [expr {$y_m13 - 0.39 - 1.5}]
label_at g24    metal2 [expr {$x_deep - [row_width $row_m13] / 2.0 - 0.5}] $m13_band
label_at g18    metal2 [expr {$x_deep - [row_width $row_m14] / 2.0 - 0.5}] $m14_band
label_at gp     metal3 [expr {-$pair_half - 1.0}] [expr {$y_pair_lower + 12.0}]
label_at gn     metal3 [expr {$pair_half + 1.0}] [expr {$y_pair_lower + 12.0}]
label_at xp     metal3 5 [expr {$y_well_top + 1.0}]
label_at xn     metal3 -5 [expr {$y_well_top + 1.0}]
label_at ib_gmr metal4 -40.0 [expr {$y_track_ib + 0.3}]
label_at cm_o   metal3 58.0 [expr {$y_deep - 3.0}]
label_at cm_i   metal2 50.0 [expr {$y_source_band - 0.7}]

# inner nets, named as in the schematic, on their first strap
set labelled {vdd vss pd_b g24 g18 gp gn xp xn ib_gmr cm_o cm_i}
foreach entry $straps {
    lassign $entry net x1 y1 x2 y2
    if {[lsearch $labelled $net] >= 0} continue
    lappend labelled $net
    label_at $net metal2 [expr {$x1 + 0.12}] [expr {($y1 + $y2) / 2.0}]
}

gds write bba_gmr.gds
save bba_gmr
