# ==============================================================================
# bba_bias.tcl   Layout of the bias generator
# ==============================================================================

set layout_cell bba_bias_build
source [file join [file dirname [info script]] draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8


# ==============================================================================
# Row builders
# ==============================================================================

# Columns and gates of count fingers alternating source and drain
proc fingers {source drain gate count} {
    set columns [list $source]
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns [expr {$k % 2 ? $source : $drain}]
        lappend gates $gate
    }
    return [list $columns $gates]
}

# One dummy at each end, tied to the outer column
proc dummied {island} {
    lassign $island columns gates
    set first [lindex $columns 0]
    set last [lindex $columns end]
    return [list [concat [list $first] $columns [list $last]] [concat [list $first] $gates [list $last]]]
}

# Straps spread over the diffusion height
proc inner_straps {nets w} {
    set count [llength $nets]
    if {$count == 0} {
        return {}
    }
    set low 0.25
    set span [expr {$w - 0.5}]
    set height [expr {min(0.8, ($span - ($count - 1) * 0.35) / $count)}]
    set gap [expr {$count > 1 ? ($span - $count * $height) / ($count - 1) : 0.0}]
    set result {}
    set k 0
    foreach net $nets {
        set from [on_grid [expr {$low + $k * ($height + $gap)}]]
        lappend result [list $net $from [on_grid [expr {$from + $height}]]]
        incr k
    }
    return $result
}

# Straps below the diffusion, reached by running the columns out
proc outer_straps {nets} {
    set result {}
    set k 0
    foreach net $nets {
        set to [expr {-0.5 - 0.7 * $k}]
        lappend result [list $net [expr {$to - 0.4}] $to]
        incr k
    }
    return $result
}

proc gate_bands {nets} {
    set result {}
    set k 0
    foreach net $nets {
        lappend result [list $net [expr {0.3 + 0.9 * $k}] [expr {0.9 + 0.9 * $k}]]
        incr k
    }
    return $result
}

# A row with its gates on top and its tap line below. Returns the row, its
# tie length and its extent above and below the diffusion bottom.
proc make_row {name model w l islands inner outer gates tie_net} {
    set tie [expr {[llength $outer] ? 0.8 + 0.7 * [llength $outer] : 0.7}]
    set straps [concat [inner_straps $inner $w] [outer_straps $outer]]
    set row [mos_row $name $model $w $l top $islands $straps [gate_bands $gates] [list [list $tie_net $tie]] 0.0]
    lassign [lindex $row 0] bx1 by1 bx2 by2
    set kind [expr {[string match *pfet* $model] ? "n" : "p"}]
    return [list $name $row $tie [to_um $by2] $kind $tie_net]
}


# ==============================================================================
# Rows
# ==============================================================================

# ------------------------------------------------------------------------------
# Beta-multiplier core and replicas, L = 1.8 um
# ------------------------------------------------------------------------------

# M2 in two halves about M1, each island with its own dummies
set m2_half [dummied [fingers rs pb nb 4]]
set m1_unit [dummied [fingers vss nb nb 2]]
set row_core [make_row row_core $nfet 6.66 1.8 [list $m2_half $m1_unit $m2_half] \
    {rs pb nb} {} {nb} vss]

set row_replica [make_row row_replica $nfet 6.66 1.8 \
    [list [dummied [fingers vx vcm_in vcm_in 2]] [dummied [fingers vxr vref vref 1]] \
          [dummied [fingers vss td nf 5]]] \
    {vx vcm_in vxr vref td} {} {vcm_in vref nf} vss]

set row_m26 [make_row row_m26 $nfet 3.33 1.8 [list {{nf vss} {nf}}] {nf} {} {nf} vss]
set row_m43 [make_row row_m43 $nfet 5 1.8 [list {{pg vss pg} {nf nf}}] {pg} {} {nf} vss]

# ------------------------------------------------------------------------------
# Fast-settle buffer, L = 1 um
# ------------------------------------------------------------------------------

# M38 with its reference M33 at the end, M34 and M35 sharing vss, and the
# input pair M29, M30 on one tail in a row of its own
set sink [list [concat vss vss [lrange [lindex [fingers vss vcm_in fa 16] 0] 1 end] fa fa] \
               [concat vss [lindex [fingers vss vcm_in fa 16] 1] fa fa]]
set row_buffer [make_row row_buffer $nfet 5 1 [list $sink {{fb fb vss md md} {fb fb fb md}}] \
    {vcm_in fa fb md} {} {fa fb} vss]
set row_input [make_row row_input $nfet 5 1 [list [dummied {{tail fa tail fb tail} {vref vref vcm_in vcm_in}}]] \
    {tail fa fb} {} {vref vcm_in} vss]

# ------------------------------------------------------------------------------
# PMOS rows
# ------------------------------------------------------------------------------

# Every copy of pb in one row, the mirror M3, M4 as ABBA at its centre and
# M25's single finger at the right end
set copy_units {}
foreach drain {vref ib_gmr ib_ota vcm_in ib_gmr nb pb pb nb ib_gmr vcm_in ib_ota ib_gmr ib_gmr} {
    lappend copy_units [list $drain pb]
}
lassign [shared_source vdd $copy_units] copy_columns copy_gates
set copy_island [list [concat [lrange $copy_columns 0 end-1] nf nf] [concat [lrange $copy_gates 0 end-1] pb nf]]
set row_copies [make_row row_copies $pfet 5 2 [list $copy_island] \
    {nb pb ib_gmr ib_ota vcm_in vref} {nf} {pb} vdd]

# Fold sources M27 (fa) and M28 (fb) as ABBA ABBA AB, then the diode M45
set fold_units {}
foreach drain {fa fb fb fa fa fb fb fa fa fb pf} {
    lappend fold_units [list $drain pf]
}
lassign [shared_source vdd $fold_units] fold_columns fold_gates
set fold_island [list [concat [lrange $fold_columns 0 end-1] pf pf] [concat [lrange $fold_gates 0 end-1] pf pf]]
set row_fold [make_row row_fold $pfet 5 2 [list $fold_island] {fa fb pf} {} {pf} vdd]

# Output mirror M37 with its diode M36 at the centre
set mirror_units [concat [drain_units 8 vcm_in md] [drain_units 1 md md] [drain_units 8 vcm_in md]]
set row_mirror [make_row row_mirror $pfet 4 1 [list [shared_source vdd $mirror_units]] \
    {vcm_in md} {} {md} vdd]

# ------------------------------------------------------------------------------
# Switches and start-up
# ------------------------------------------------------------------------------

# The generator staggers the gate contacts of short fingers, so every
# L = 0.15 um switch is an island of one finger

set row_pd [make_row row_pd $nfet 1 0.15 [list {{vss nb} {pd}} {{vss ib_gmr} {pd}} {{vss ib_ota} {pd}} {{vss vcm_in} {pd}}] \
    {} {nb ib_gmr ib_ota vcm_in} {pd} vss]
set row_inv [make_row row_inv $nfet 0.5 0.15 [list {{vss pd} {pd_b}} {{vss fs_b} {fs}}] \
    {} {pd fs_b} {pd_b fs} vss]
set row_small [make_row row_small $nfet 0.42 0.15 \
    [list {{vss sx} {pd}} {{vss vref} {pd}} {{vss nf} {pd}} {{vss fa} {fs_b}} {{vss fb} {fs_b}}] \
    {} {sx nf vref fa fb} {pd fs_b} vss]
set row_m44 [make_row row_m44 $nfet 2 0.15 [list {{pf pg} {fs}}] {pf pg} {} {fs} vss]
set row_m31 [make_row row_m31 $nfet 4 0.15 [list {{tail td} {fs}}] {tail td} {} {fs} vss]
set row_m6 [make_row row_m6 $nfet 4 1 [list {{sx vss} {nb}}] {sx} {} {nb} vss]
set row_m7 [make_row row_m7 $nfet 1 0.5 [list {{pb vss} {sx}}] {} {pb} {sx} vss]

set row_pswitch [make_row row_pswitch $pfet 1 0.15 \
    [list {{vdd pd} {pd_b}} {{vdd pb} {pd_b}} {{vdd fs_b} {fs}} {{vdd md} {fs}} {{vdd pf} {fs}}] \
    {} {pb pd fs_b md pf} {pd_b fs} vdd]
set row_m42 [make_row row_m42 $pfet 2 0.5 [list {{vdd vt} {pd}}] {vt} {} {pd} vdd]
set row_m5 [make_row row_m5 $pfet 0.42 12 [list {{vdd sx} {pd}}] {} {sx} {pd} vdd]


# ==============================================================================
# Placement
# ==============================================================================

load bba_bias_build -silent

# Every strap is claimed by the stack whose channel routes it
set claimed 0
set owners {}
proc claim {stack} {
    global straps claimed owners
    while {$claimed < [llength $straps]} {
        lappend owners $stack
        incr claimed
    }
}

# Strap of a net along a tap line, with via1 every 4 um or so
proc tap_strap {net x1 y1 x2 y2} {
    set span [expr {$x2 - $x1 - 0.9}]
    set count [expr {max(0, int($span / 4.0))}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x1 + 0.45 + ($count ? $k * $span / $count : $span / 2.0)}]
        via1_box [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
    strap $net [expr {$x1 + 0.15}] [expr {$y1 + 0.1}] [expr {$x2 - 0.15}] [expr {$y2 - 0.1}]
}

proc strapped_tap {kind net x1 y1 x2 y2} {
    tap_line $kind $x1 $y1 $x2 $y2
    tap_strap $net $x1 $y1 $x2 $y2
}

# Rows stacked upward from y, left edge at x. Returns the top.
proc stack_rows {stack x y names} {
    foreach name $names {
        global $name
        lassign [set $name] cell row tie top kind net
        set y_row [expr {$y + 0.5 + $tie}]
        strapped_tap $kind $net [expr {$x - 0.3}] $y [expr {$x + [row_width $row] + 0.3}] [expr {$y + 0.5}]
        place_row $cell $row $x $y_row
        set y [expr {$y_row + $top + 0.5}]
        claim $stack
    }
    return $y
}

set gap_stack 1.5

# ------------------------------------------------------------------------------
# Stack A: core, replicas, buffer and the PMOS rows
# ------------------------------------------------------------------------------

set x_a 2.5
set width_a [row_width [lindex $row_copies 1]]
set channel_a 13.5
set x_b [expr {$x_a + $width_a + $channel_a + $gap_stack}]
set width_b [row_width [lindex $row_m5 1]]
set channel_b 15.5
set x_c [expr {$x_b + $width_b + $channel_b + $gap_stack}]

set top_a [stack_rows A $x_a 2.0 {row_core row_replica row_buffer row_input row_m43 row_m26 row_pd}]
set top_b [stack_rows B $x_b 2.0 {row_inv row_small row_m44 row_m31 row_m6 row_m7}]

# n-well over stacks A and B with its tap ring
set well_x1 [expr {$x_a - 1.6}]
set well_x2 [expr {$x_c - 1.0}]
set well_y1 [expr {max($top_a, $top_b) + 1.0}]
set y_p [expr {$well_y1 + 1.5}]
set top_pa [stack_rows A $x_a $y_p {row_mirror row_fold row_copies}]
set top_pb [stack_rows B $x_b $y_p {row_pswitch row_m42 row_m5}]
set well_y2 [expr {max($top_pa, $top_pb) + 1.2}]
rect nwell $well_x1 $well_y1 $well_x2 $well_y2
tap_ring n [expr {$well_x1 + 0.2}] [expr {$well_y1 + 0.2}] [expr {$well_x2 - 0.2}] [expr {$well_y2 - 0.2}]

# ------------------------------------------------------------------------------
# Stack C: resistors
# ------------------------------------------------------------------------------

# Rs as four strips with a dummy at each end, in series R1, R6, R7, R8 from
# rs to vss
set y_rs_tap 2.0
strapped_tap p vss [expr {$x_c - 0.3}] $y_rs_tap [expr {$x_c + 11.7}] [expr {$y_rs_tap + 0.5}]
set y_rs [expr {$y_rs_tap + 1.6}]
set rs_heads {}
foreach index {0 1 2 3 4 5} {
    set x [expr {$x_c + 0.3 + 2.0 * $index}]
    lappend rs_heads [resistor rs_$index sky130_fd_pr__res_high_po_1p41 {w 1.41 l 4.955 guard 0} $x $y_rs]
}
proc rs_head {index which} {
    global rs_heads
    return [lindex [lindex $rs_heads $index] [expr {$which eq "top" ? 1 : 0}]]
}
foreach index {0 5} {
    lassign [rs_head $index top] hx1 hy1 hx2 hy2
    set x [expr {($hx1 + $hx2) / 2.0}]
    rect metal1 [expr {$x - 0.3}] [expr {$y_rs_tap + 0.4}] [expr {$x + 0.3}] $hy2
}
lassign [rs_head 4 bottom] hx1 hy1 hx2 hy2
rect metal1 [expr {($hx1 + $hx2) / 2.0 - 0.3}] [expr {$y_rs_tap + 0.4}] [expr {($hx1 + $hx2) / 2.0 + 0.3}] $hy2
set joint_rs1 [joint [rs_head 1 top] [rs_head 2 top]]
set joint_rs2 [joint [rs_head 2 bottom] [rs_head 3 bottom]]
set joint_rs3 [joint [rs_head 3 top] [rs_head 4 top]]
head_pad rs {*}[centre_of [rs_head 1 bottom]]
claim C

# Snakes lie along x with their heads on the right. The extracted length of
# a snake falls short of nx * l, so l is set for the schematic's length.
proc snake {name model width strip count y first second} {
    global x_c
    set heads [resistor $name $model [list w $width l $strip nx $count snake 1 guard 0] $x_c $y 270]
    lassign [lsort -real -index 1 $heads] low high
    head_pad $first {*}[centre_of $low]
    head_pad $second {*}[centre_of $high]
    claim C
    load $name
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    load $::layout_cell -silent
    return [expr {$y + [to_um [expr {$bx2 - $bx1}]]}]
}
set y [expr {$y_rs + 9.12 + 2.0}]
set y [expr {[snake r2 sky130_fd_pr__res_high_po_1p41 1.41 32.9 4 $y vx vss] + 1.5}]
set y [expr {[snake r3 sky130_fd_pr__res_high_po_1p41 1.41 33.16 8 $y vxr vss] + 1.5}]
set y [expr {[snake r4 sky130_fd_pr__res_high_po_0p35 0.35 30.14 16 $y vt vcm] + 1.5}]
set top_c [expr {[snake r5 sky130_fd_pr__res_high_po_0p35 0.35 30.14 16 $y vcm vss] + 1.0}]
set width_c 36.0
set channel_c 3.5

# ------------------------------------------------------------------------------
# Outline and substrate ring
# ------------------------------------------------------------------------------

set x_right [expr {$x_c + $width_c + $channel_c + 1.0}]
set y_top [expr {max($well_y2 + 1.2, $top_c)}]
tap_ring p 0 0 $x_right $y_top

# vss on the ring and vdd on the well ring, picked up in each channel
set channels [dict create \
    A [list [expr {$x_a + $width_a + 0.3}] [expr {$x_a + $width_a + $channel_a}]] \
    B [list [expr {$x_b + $width_b + 0.3}] [expr {$x_b + $width_b + $channel_b}]] \
    C [list [expr {$x_c + $width_c + 0.3}] [expr {$x_c + $width_c + $channel_c}]]]
foreach stack {A B C} {
    lassign [dict get $channels $stack] cx1 cx2
    tap_strap vss $cx1 0 $cx2 0.5
    if {$stack ne "C"} {
        tap_strap vdd $cx1 [expr {$well_y1 + 0.2}] $cx2 [expr {$well_y1 + 0.7}]
    }
    claim $stack
}


# ==============================================================================
# Routing
# ==============================================================================

# The supply trunks stand between the trunks of the core's nets and those that
# swing at the fs and pd_b edges, and their tracks keep 3 um apart. An edge on pf once reached the start-up
# node sx through 3.7 fF of neighbouring trunks and kept ib_gmr out of its
# band for 1.6 us at ss_cold.
proc net_group {net} {
    if {$net in {vss vdd}} {
        return supply
    }
    if {$net in {fs fs_b pf md fa fb pg tail td pd pd_b}} {
        return switched
    }
    return quiet
}

# Every strap runs right into its stack's channel, where one m3 trunk for
# each net joins its straps. Trunks of one channel share a column where their
# spans are apart. A net in more than one stack gets an m4 track across the
# channels at a height of its own.
proc route {} {
    global straps owners channels y_top
    set pieces [dict create]
    foreach entry $straps owner $owners {
        lassign $entry net x1 y1 x2 y2
        dict lappend pieces $net [list $owner $x1 $y1 $x2 $y2]
    }

    # track heights
    set track_y [dict create]
    dict for {net list} $pieces {
        set stacks [lsort -unique [lmap piece $list {lindex $piece 0}]]
        if {[llength $stacks] < 2} continue
        set sum 0.0
        foreach piece $list {
            set sum [expr {$sum + [lindex $piece 2] + [lindex $piece 4]}]
        }
        set wanted [on_grid [expr {$sum / (2.0 * [llength $list]) - 0.3}]]
        for {set k 0} {$k < 2000} {incr k} {
            set y [on_grid [expr {$wanted + ($k % 2 ? 1 : -1) * ($k / 2) * 0.1}]]
            if {$y < 1.0 || $y > $y_top - 1.6} continue
            set free 1
            dict for {other other_y} $track_y {
                set apart 1.2
                if {"supply" ni [list [net_group $net] [net_group $other]] && [net_group $net] ne [net_group $other]} {
                    set apart 3.0
                }
                if {abs($other_y - $y) < $apart} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        dict set track_y $net $y
    }

    # spans, packed into columns stack by stack
    set spans [dict create]
    dict for {net list} $pieces {
        if {[llength $list] < 2} {
            puts "bba_bias: $net has one strap and no trunk"
            continue
        }
        foreach piece $list {
            lassign $piece stack x1 y1 x2 y2
            set key [list $stack $net]
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] low high
                dict set spans $key [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
            } else {
                dict set spans $key [list $y1 $y2]
            }
        }
        if {[dict exists $track_y $net]} {
            set y [dict get $track_y $net]
            foreach key [dict keys $spans [list * $net]] {
                lassign [dict get $spans $key] low high
                dict set spans $key [list [expr {min($low, $y)}] [expr {max($high, $y + 0.6)}]]
            }
        }
    }
    set column_x [dict create]
    foreach stack [dict keys $channels] {
        lassign [dict get $channels $stack] cx1 cx2
        set entries {}
        foreach key [dict keys $spans [list $stack *]] {
            lappend entries [concat [lindex $key 1] [dict get $spans $key]]
        }
        set used 0
        foreach group {quiet supply switched} {
            set ends {}
            foreach entry [lsort -real -index 1 $entries] {
                lassign $entry net low high
                if {[net_group $net] ne $group} continue
                set index 0
                while {$index < [llength $ends] && [lindex $ends $index] > $low - 0.7} {
                    incr index
                }
                if {$index == [llength $ends]} {
                    lappend ends $high
                } else {
                    lset ends $index $high
                }
                set x [expr {$cx1 + 0.45 + ($used + $index) * 1.0}]
                if {$x > $cx2 - 0.3} {
                    error "channel $stack is too narrow for [expr {$used + [llength $ends]}] columns"
                }
                dict set column_x [list $stack $net] $x
            }
            incr used [llength $ends]
        }
        puts "bba_bias: channel $stack holds $used columns"
    }

    # straps run on to their trunks
    foreach entry $straps owner $owners {
        lassign $entry net x1 y1 x2 y2
        set key [list $owner $net]
        if {![dict exists $column_x $key]} continue
        set x [dict get $column_x $key]
        if {$x2 < $x + 0.3} {
            strap $net [expr {$x2 - 0.05}] $y1 [expr {$x + 0.3}] $y2
        }
    }

    # tracks, then trunks
    dict for {net y} $track_y {
        set xs [lmap key [dict keys $column_x [list * $net]] {dict get $column_x $key}]
        track $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.6}]
    }
    set first_trunk [dict create]
    dict for {key x} $column_x {
        lassign [dict get $spans $key] low high
        set net [lindex $key 1]
        trunk $net $x 0.6 [expr {$low - 0.05}] [expr {$high + 0.05}]
        if {![dict exists $first_trunk $net]} {
            dict set first_trunk $net [list $x $low $high]
        }
    }
    draw_trunks
    return $first_trunk
}

set trunk_of [route]


# ==============================================================================
# Output
# ==============================================================================

flatten bba_bias
load bba_bias

# ports, in the schematic's order
label_at vdd metal1 [expr {$well_x1 + 3.0}] [expr {$well_y1 + 0.45}]
label_at vss metal1 [expr {$x_a + 3.0}] 0.25
foreach net {pd_b fs ib_gmr ib_ota vcm_in vcm} {
    lassign [dict get $trunk_of $net] x low high
    label_at $net metal3 $x [expr {($low + $high) / 2.0}]
}

# inner nets, named as in the schematic, on their first strap
label_straps {vdd vss pd_b fs ib_gmr ib_ota vcm_in vcm}
foreach net {rs1 rs2 rs3} {
    label_at $net metal1 {*}[set joint_$net]
}

gds write bba_bias.gds
save bba_bias
