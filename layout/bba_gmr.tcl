# ==============================================================================
# bba_gmr.tcl   Layout of the gm-R core
# ==============================================================================

set layout_cell bba_gmr_build
source [file join [file dirname [info script]] draw.tcl]


# ==============================================================================
# Rows
# ==============================================================================

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8


# ------------------------------------------------------------------------------
# Main column
# ------------------------------------------------------------------------------

# Tail halves M8 (A, tail1) and M28 (B, tail2) with their reference M7 and the
# CMFB tails M17, M27, source vss. The two rows face each other across one
# ib_gmr gate strap. Each row holds as many A as B units, alternating, and
# the right half of a row is its left half mirrored with A and B swapped.
proc tail_units {pattern} {
    set result {}
    foreach side [split $pattern ""] {
        lappend result [expr {$side eq "A" ? {tail1 ib_gmr} : {tail2 ib_gmr}}]
    }
    return $result
}
set tail_upper [shared_source vss [concat [tail_units ABABABABA] [drain_units 1 ib_gmr ib_gmr] [tail_units BABABABAB]]]
set tail_lower [shared_source vss [concat [tail_units BABABABA] [drain_units 1 ct1 ib_gmr] \
                                          [drain_units 1 ct2 ib_gmr] [tail_units BABABABA]]]
set row_tail_upper [mos_row row_tail_upper $nfet 5 1 bottom [list $tail_upper] \
    {{tail1 0.4 1.3} {tail2 1.7 2.6} {ib_gmr 2.9 4.2}} {{ib_gmr 0.25 0.85}} {{vss 0.7}} 1.5]
set row_tail_lower [mos_row row_tail_lower $nfet 5 1 top [list $tail_lower] \
    {{ct1 0.4 1.3} {ct2 1.7 2.6} {tail1 2.9 3.7} {tail2 4.0 4.8}} {{ib_gmr 0.25 0.85}} {{vss 0.7}} 1.5]

# Input pair, AA BB over BB AA, in units of four drain columns (eight fingers),
# each side on its own tail half so in islands of its own. Each drain is
# nearer the gates in one row and farther in the other.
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
    [list [shared_source tail1 [pair_units AA]] [shared_source tail2 [pair_units BB]]] \
    {{tail1 0.4 1.9} {tail2 2.3 3.8} {d1 4.4 6.6} {d2 7.2 9.4}} {{gp 0.3 0.9} {gn 1.2 1.8}} {} 1.0]
set row_pair_lower [mos_row row_pair_lower $nfet 10.625 2 top \
    [list [shared_source tail2 [pair_units BB]] [shared_source tail1 [pair_units AA]]] \
    {{d1 1.225 3.425} {d2 4.025 6.225} {tail1 6.825 8.325} {tail2 8.725 10.225}} {{gn 0.3 0.9} {gp 1.2 1.8}} {} 1.0]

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
# Degeneration switches and the 30 dB decode, below the tail
# ------------------------------------------------------------------------------

# Each switch alternates its two terminals under one gate, a b a ... a, so that
# both sides of the axis see the same columns. At L = 0.15 the generator puts
# the gate contacts of neighbouring fingers on opposite sides, so the rows
# have no end dummies and their upper contacts are joined after placement.
# The straps of M13 and M14 run out to the resistor heads on either side.
proc switch_island {a b fingers gate} {
    set columns [list $a]
    for {set k 0} {$k < $fingers} {incr k} {
        lappend columns [expr {$k % 2 ? $a : $b}]
    }
    return [list $columns [repeat $fingers $gate]]
}
set row_m29 [mos_row row_m29 $nfet 5 0.15 bottom [list [switch_island tail1 tail2 48 g30]] \
    {{tail1 0.6 1.8} {tail2 3.0 4.2}} {{g30 0.3 0.9}} {} 1.6]
set row_m13 [mos_row row_m13 $nfet 5 0.15 bottom [list [switch_island s24p s24n 24 g24]] \
    {{s24p 0.6 1.8} {s24n 3.0 4.2}} {{g24 0.3 0.9}} {} 13.3]
set row_m14 [mos_row row_m14 $nfet 5 0.15 bottom [list [switch_island s18p s18n 8 g18]] \
    {{s18p 0.6 1.8} {s18n 3.0 4.2}} {{g18 0.3 0.9}} {} 24.1]

# NOR of g24 and g18: M30, M31 in series from vdd, M32, M33 to vss, one
# finger an island
set row_nor_p [mos_row row_nor_p $pfet 2 0.15 bottom [list {{vdd g30m} {g24}} {{g30m g30} {g18}}] \
    {{g30m 0.25 0.75} {g30 1.15 1.65}} {{g24 0.3 0.9} {g18 1.2 1.8}} {{vdd 0.7}} 2.0]
set row_nor_n [mos_row row_nor_n $nfet 1 0.15 top [list {{g30 vss} {g24}} {{vss g30} {g18}}] \
    {{g30 0.25 0.75}} {{g24 0.3 0.9} {g18 1.2 1.8}} {{vss 0.7}} 2.0]

# ==============================================================================
# Placement
# ==============================================================================

load bba_gmr_build -silent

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

foreach {name y} [list row_tail_lower $y_tail_lower row_tail_upper $y_tail_upper \
                     row_pair_lower $y_pair_lower row_pair_upper $y_pair_upper \
                     row_cascode $y_cascode row_source $y_source] {
    place_row $name [set $name] [centred [set $name]] $y
}

# ------------------------------------------------------------------------------
# Degeneration band below the tail, each y a diffusion bottom
# ------------------------------------------------------------------------------

set y_m29     -5.7
set y_m13     -12.8
set y_m14     -19.9
set y_bottom  -22.7
set y_nor_n   [expr {$y_bottom + 0.5 + 0.7}]
set y_nor_p   -15.0
set x_nor     44.0

# Upper gate contacts of an nfet row joined to its lower gate bar around both
# row ends; the pads sit 0.16 to 0.39 um beyond the diffusion
proc join_gate_contacts {row x y height} {
    set x2 [expr {$x + [row_width $row]}]
    set top [expr {$y + $height}]
    rect metal1 [expr {$x + 0.2}] [expr {$top + 0.16}] [expr {$x2 - 0.2}] [expr {$top + 0.39}]
    foreach {outer inner} [list [expr {$x - 0.6}] [expr {$x + 0.3}] [expr {$x2 + 0.6}] [expr {$x2 - 0.3}]] {
        rect metal1 [expr {min($outer, $inner)}] [expr {$top + 0.16}] [expr {max($outer, $inner)}] [expr {$top + 0.39}]
        rect metal1 [expr {min($outer, $inner)}] [expr {$y - 0.39}] [expr {max($outer, $inner)}] [expr {$y - 0.16}]
        rect metal1 [expr {$outer - 0.12}] [expr {$y - 0.39}] [expr {$outer + 0.12}] [expr {$top + 0.39}]
    }
}
foreach {name y} [list row_m29 $y_m29 row_m13 $y_m13 row_m14 $y_m14] {
    place_row $name [set $name] [centred [set $name]] $y
    join_gate_contacts [set $name] [centred [set $name]] $y 5
}
place_row row_nor_n $row_nor_n $x_nor $y_nor_n
place_row row_nor_p $row_nor_p $x_nor $y_nor_p

# ------------------------------------------------------------------------------
# Outline, substrate ring and the n-well band
# ------------------------------------------------------------------------------

set x_left   -62.0
set x_right   70.5
set y_top    [expr {$y_well_top + 39.35}]
set main_edge 42.0

tap_ring p $x_left $y_bottom $x_right $y_top
tap_line p $x_left 0 $x_right 0.5
tap_line p $x_left $y_tap_1 $x_right [expr {$y_tap_1 + 0.5}]
tap_line p -$main_edge $y_tap_2 $main_edge [expr {$y_tap_2 + 0.5}]
tap_line p $x_left $y_tap_3 $x_right [expr {$y_tap_3 + 0.5}]

set well_left  [expr {$x_left + 1.6}]
set well_right [expr {$x_right - 1.6}]
rect nwell $well_left [expr {$y_well_tap_1 - 0.2}] $well_right $y_well_top
tap_ring n [expr {$well_left + 0.2}] $y_well_tap_1 [expr {$well_right - 0.2}] [expr {$y_well_tap_2 + 0.5}]

# n-well of the NOR, tapped above its pfets
set nor_width [row_width $row_nor_p]
set y_nor_tap [expr {$y_nor_p + 2 + 0.7}]
rect nwell [expr {$x_nor - 1.0}] [expr {$y_nor_p - 0.6}] [expr {$x_nor + $nor_width + 1.0}] [expr {$y_nor_tap + 0.7}]
tap_line n [expr {$x_nor - 0.6}] $y_nor_tap [expr {$x_nor + $nor_width + 0.6}] [expr {$y_nor_tap + 0.5}]

# ------------------------------------------------------------------------------
# Left column
# ------------------------------------------------------------------------------

place_row row_m9  $row_m9  -58.3 1.2
place_row row_m22 $row_m22 -54.5 2.3
place_row row_m21 $row_m21 -49.8 1.8
place_row row_m12 $row_m12 -46.5 1.2
place_row row_m10 $row_m10 -58.3 [expr {$y_well_tap_2 - 0.7 - 4}]
place_row row_m20 $row_m20 -58.3 [expr {$y_well_tap_1 + 0.5 + 1.8}]

# ------------------------------------------------------------------------------
# Right column
# ------------------------------------------------------------------------------

place_row row_cmfb   $row_cmfb   46.0 1.2
place_row row_mirror $row_mirror 51.0 [expr {$y_well_tap_2 - 0.7 - 8}]
place_row row_m25    $row_m25    56.0 [expr {$y_well_tap_1 + 0.5 + 2.8}]

set r8_heads [resistor r8 sky130_fd_pr__res_high_po_1p41 {w 1.41 l 22.1 nx 4 snake 1 guard 0} 46.0 15.5]

# Common-mode reference divider, top right
set y_divider [expr {$y_resistor + 0.15}]
set r10_heads [resistor r10 sky130_fd_pr__res_high_po_0p69 {w 0.69 l 27.5 nx 6 snake 1 guard 0} 47.0 $y_divider]
set r11_heads [resistor r11 sky130_fd_pr__res_high_po_0p69 {w 0.69 l 27.5 nx 6 snake 1 guard 0} 54.5 $y_divider]
set r9_heads  [resistor r9  sky130_fd_pr__res_high_po_0p69 {w 0.69 l 30 nx 6 snake 1 guard 0} 62.0 $y_divider]

# ------------------------------------------------------------------------------
# Degeneration resistors and the cascode bias return
# ------------------------------------------------------------------------------

# Strips from the axis outwards: R3 or R4, R5 or R6, a dummy of R5's length.
# Tops are aligned and carry the tail halves; the bottoms go to the switches.
set y_strip_top -1.2
set degeneration_heads {}
foreach {name x l} {R3 -21.5 1.81  R5 -28.5 7.96  dummy_left -35.5 7.96
                    R4 15.77 1.81  R6 22.77 7.96  dummy_right 29.77 7.96} {
    set height [expr {$l + 4.16}]
    set heads [resistor degeneration_$name sky130_fd_pr__res_high_po_5p73 [list w 5.73 l $l guard 0] \
        $x [expr {$y_strip_top - $height}]]
    dict set degeneration_heads $name $heads
    # a dummy's heads are tied together and down to the ring
    if {[string match dummy* $name]} {
        lassign [lindex $heads 0] hx1 hy1
        lassign [lindex $heads 1] - - - hy2
        rect metal1 [expr {$hx1 + 2.5}] $y_bottom [expr {$hx1 + 3.2}] $hy2
    }
}

proc degeneration_head {name which} {
    global degeneration_heads
    return [centre_of [lindex [dict get $degeneration_heads $name] [expr {$which eq "top" ? 1 : 0}]]]
}

# R7 and R12, heads at the bottom, mirrored about the axis
set r7_heads  [resistor r7  sky130_fd_pr__res_high_po_0p35 {w 0.35 l 16.2 nx 4 snake 1 guard 0} -39.34 -18.2]
set r12_heads [resistor r12 sky130_fd_pr__res_high_po_0p35 {w 0.35 l 16.2 nx 4 snake 1 guard 0} 36.5 -18.2]

# ------------------------------------------------------------------------------
# Gain resistor about the centre tap
# ------------------------------------------------------------------------------

# Strips from left to right: dummy, R2, R1, dummy, bottoms aligned. xn and xp
# are the bottoms of R2 and R1; the centre tap joins their tops in m1.
set gain_strips {{dummy -3} {R2 -1} {R1 1} {dummy 3}}
tap_line p $x_left [expr {$y_resistor - 1.5}] $x_right [expr {$y_resistor - 1.0}]
set gain_heads {}
set index 0
foreach strip $gain_strips {
    lassign $strip name x
    set heads [resistor gain_$index sky130_fd_pr__res_high_po_1p41 {w 1.41 l 16.1 guard 0} \
        [expr {$x - 0.705}] $y_resistor]
    dict set gain_heads $name$index $heads
    if {$name eq "dummy"} {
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

set joint_ctap [joint [gain_head R2 top] [gain_head R1 top]]
head_pad ctap {*}$joint_ctap
head_pad xp {*}[centre_of [gain_head R1 bottom]]
head_pad xn {*}[centre_of [gain_head R2 bottom]]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

set cap_x -52.5
set cap_y [expr {$y_resistor + 1.2}]
lassign [mim capacitor 30 30 $cap_x $cap_y] cap_box plate_box
lassign $cap_box - - cap_right cap_top
lassign $plate_box mx1 - mx2 plate_top
set plate_x [expr {($mx1 + $mx2) / 2.0}]

# C2 from the centre tap to vss, right of the gain resistor
set c2_x 12.0
set c2_y [expr {$y_resistor + 2.6}]
lassign [mim centre_capacitor 30 30 $c2_x $c2_y] c2_box c2_plate_box
lassign $c2_box c2_left c2_bottom c2_right c2_top
lassign $c2_plate_box cx1 c2_plate_bottom cx2 -
set c2_plate_x [expr {($cx1 + $cx2) / 2.0}]

# ==============================================================================
# Routing
# ==============================================================================

# ------------------------------------------------------------------------------
# Main column
# ------------------------------------------------------------------------------

set y_track_d1 [expr {$y_cascode + 3.5}]
set y_track_d2 [expr {$y_track_d1 + 0.9}]
set y_track_tail [expr {$y_strip_top - 1.8}]

# tail1 and tail2 alternate, mirrored with the sides swapped
foreach {net x} {tail1 -18 tail2 -6 tail1 6 tail2 18} {
    set y_from [expr {abs($x) < 10 ? $y_m29 + 0.55 : $y_track_tail - 0.35}]
    trunk $net $x 0.6 $y_from [expr {$y_pair_upper + 3.85}]
}
foreach x {-24 -12} {
    trunk d1 $x 0.6 [expr {$y_pair_lower + 1.1}] [expr {$y_track_d1 + 0.7}]
}
foreach x {12 24} {
    trunk d2 $x 0.6 [expr {$y_pair_lower + 3.95}] [expr {$y_track_d2 + 0.7}]
}
foreach x {-20 -8} {
    trunk xn $x 0.6 [expr {$y_cascode + 3.8}] [expr {$y_source + 5.1}]
}
foreach x {8 20} {
    trunk xp $x 0.6 [expr {$y_cascode + 5.6}] [expr {$y_source + 9.1}]
}

set pair_half [expr {[row_width $row_pair_upper] / 2.0}]
set x_gate_trunk [expr {$pair_half - 1.0}]
trunk gp -$x_gate_trunk 0.6 [expr {$y_pair_lower + 10.625}] $y_pair_upper
trunk gn $x_gate_trunk 0.6 [expr {$y_pair_lower + 10.625}] $y_pair_upper

# ib_gmr joins the tail rows' gate strap to M7's drain at the left end
set tail_half [expr {[row_width $row_tail_upper] / 2.0}]
trunk ib_gmr [expr {-$tail_half - 0.8}] 0.6 [expr {$y_tail_lower + 5.5}] [expr {$y_tail_upper + 4.3}]

# ------------------------------------------------------------------------------
# Degeneration band
# ------------------------------------------------------------------------------

# Tail halves: the strip tops in m2, R7 and R12 on m4 tracks
foreach {net outer inner x_trunk} {tail1 R5 R3 -18 tail2 R6 R4 18} {
    lassign [degeneration_head $outer top] outer_x head_y
    lassign [degeneration_head $inner top] inner_x head_y
    head_pad $net $outer_x $head_y
    head_pad $net $inner_x $head_y
    set far [expr {$x_trunk < 0 ? $outer_x - 0.45 : $outer_x + 0.45}]
    strap $net $far [expr {$head_y - 0.25}] [expr {$x_trunk + ($x_trunk < 0 ? 0.5 : -0.5)}] [expr {$head_y + 0.25}]
}
lassign [centre_of [lindex $r7_heads 0]] r7_ncr_x r7_head_y
lassign [centre_of [lindex $r7_heads 1]] r7_tail_x r7_head_y
lassign [centre_of [lindex $r12_heads 0]] r12_tail_x r12_head_y
lassign [centre_of [lindex $r12_heads 1]] r12_ncr_x r12_head_y
head_pad ncr   $r7_ncr_x   $r7_head_y
head_pad tail1 $r7_tail_x  $r7_head_y
head_pad tail2 $r12_tail_x $r12_head_y
head_pad ncr   $r12_ncr_x  $r12_head_y
track tail1 [expr {$r7_tail_x - 0.3}] [expr {$y_track_tail - 0.3}] -17.7 [expr {$y_track_tail + 0.3}]
track tail2 17.7 [expr {$y_track_tail - 0.3}] [expr {$r12_tail_x + 0.3}] [expr {$y_track_tail + 0.3}]
trunk tail1 $r7_tail_x 0.6 [expr {$r7_head_y - 0.3}] [expr {$y_track_tail + 0.35}]
trunk tail2 $r12_tail_x 0.6 [expr {$r12_head_y - 0.3}] [expr {$y_track_tail + 0.35}]

# ncr from M12 down to both resistors
set y_track_ncr [expr {$y_bottom + 2.2}]
track ncr -45.3 [expr {$y_track_ncr - 0.3}] [expr {$r12_ncr_x + 0.3}] [expr {$y_track_ncr + 0.3}]
trunk ncr -45.0 0.6 [expr {$y_track_ncr - 0.35}] 2.75
trunk ncr $r7_ncr_x 0.6 [expr {$y_track_ncr - 0.35}] [expr {$r7_head_y + 0.3}]
trunk ncr $r12_ncr_x 0.6 [expr {$y_track_ncr - 0.35}] [expr {$r12_head_y + 0.3}]

# Strip bottoms down to the straps of their switch
foreach {net name row_y} [list s24p R3 $y_m13 s24n R4 $y_m13 s18p R5 $y_m14 s18n R6 $y_m14] {
    lassign [degeneration_head $name bottom] head_x head_y
    head_pad $net $head_x $head_y
    set strap_bottom [expr {[string match *p $net] ? $row_y + 0.6 : $row_y + 3.0}]
    trunk $net $head_x 0.6 [expr {$strap_bottom - 0.05}] [expr {$head_y + 0.3}]
}

# Gates: g30 from the NOR, g24 and g18 to the NOR inputs
set y_track_g30 [expr {$y_m29 + 1.4}]
set y_track_g24 [expr {$y_m13 - 2.0}]
set y_track_g18 [expr {$y_bottom + 1.1}]
set x_nor_g24 [expr {$x_nor - 1.3}]
set x_nor_g30 [expr {$x_nor + $nor_width / 2.0}]
set x_nor_g18 [expr {$x_nor + $nor_width + 1.3}]
set x_nor_vdd [expr {$x_nor + $nor_width + 1.3}]
track g30 12.3 [expr {$y_track_g30 - 0.3}] [expr {$x_nor_g30 + 0.3}] [expr {$y_track_g30 + 0.3}]
track g24 17.7 [expr {$y_track_g24 - 0.3}] [expr {$x_nor_g24 + 0.3}] [expr {$y_track_g24 + 0.3}]
track g18 24.9 [expr {$y_track_g18 - 0.3}] [expr {$x_nor_g18 + 0.3}] [expr {$y_track_g18 + 0.3}]
trunk g30 12.6 0.6 [expr {$y_m29 - 1.35}] [expr {$y_track_g30 + 0.35}]
trunk g24 18.0 0.6 [expr {$y_track_g24 - 0.35}] [expr {$y_m13 - 0.6}]
trunk g18 25.2 0.6 [expr {$y_track_g18 - 0.35}] [expr {$y_m14 - 0.6}]
trunk g30 $x_nor_g30 0.6 [expr {$y_nor_n + 0.2}] [expr {$y_track_g30 + 0.35}]
trunk g24 $x_nor_g24 0.6 [expr {$y_nor_n + 1 + 0.39 + 0.25}] [expr {$y_track_g24 + 0.35}]
trunk g18 $x_nor_g18 0.6 [expr {$y_track_g18 - 0.35}] [expr {$y_nor_p - 0.39 - 1.1}]

# vdd for the NOR, down from the n-well band
set y_track_vdd [expr {$y_nor_tap + 1.6}]
strap vdd [expr {$x_nor + $nor_width - 0.25}] $y_nor_tap [expr {$x_nor_vdd + 0.4}] [expr {$y_nor_tap + 0.5}]
via1_box [expr {$x_nor + $nor_width + 0.1}] [expr {$y_nor_tap + 0.1}] [expr {$x_nor + $nor_width + 0.4}] [expr {$y_nor_tap + 0.4}]
strap vdd 29.55 $y_well_tap_1 30.45 [expr {$y_well_tap_1 + 0.5}]
via1_box 29.85 [expr {$y_well_tap_1 + 0.1}] 30.15 [expr {$y_well_tap_1 + 0.4}]
track vdd 29.7 [expr {$y_track_vdd - 0.3}] [expr {$x_nor_vdd + 0.3}] [expr {$y_track_vdd + 0.3}]
trunk vdd 30.0 0.6 [expr {$y_track_vdd - 0.35}] [expr {$y_well_tap_1 + 0.55}]
trunk vdd $x_nor_vdd 0.6 $y_nor_tap [expr {$y_track_vdd + 0.35}]

# ------------------------------------------------------------------------------
# Left column
# ------------------------------------------------------------------------------

set y_track_ib   9.8
set y_track_pd   10.8
set y_track_ncas 11.8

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
# Top: gain resistor and capacitors
# ------------------------------------------------------------------------------

trunk xp 1 0.6 [expr {$y_source + 5.9}] [expr {[lindex [centre_of [gain_head R1 bottom]] 1] + 0.3}]
trunk xn -1 0.6 [expr {$y_source + 1.9}] [expr {[lindex [centre_of [gain_head R2 bottom]] 1] + 0.3}]

set y_track_ctap [expr {$y_resistor + 1.4}]
track ctap 46.1 $y_track_ctap [expr {$cap_right - 0.45}] [expr {$y_track_ctap + 0.6}]
trunk ctap 0 0.6 $y_track_ctap [expr {[lindex $joint_ctap 1] + 0.3}]
trunk ctap 45.7 0.6 11.85 [expr {$y_track_ctap + 0.65}]

# top plate of C1 up to the cm_o track, of C2 down to the ctap track
rect metal4 [expr {$plate_x - 0.5}] [expr {$plate_top - 1.0}] [expr {$plate_x + 0.5}] [expr {$y_top_track + 0.6}]
rect metal4 [expr {$c2_plate_x - 0.5}] $y_track_ctap [expr {$c2_plate_x + 0.5}] [expr {$c2_plate_bottom + 1.0}]

# bottom plate of C2 up to the substrate ring
set x_c2_vss [expr {($c2_left + $c2_right) / 2.0}]
rect metal3 [expr {$x_c2_vss - 0.3}] [expr {$c2_top - 0.1}] [expr {$x_c2_vss + 0.3}] [expr {$y_top - 0.05}]
via2_box [expr {$x_c2_vss - 0.2}] [expr {$y_top - 0.45}] [expr {$x_c2_vss + 0.2}] [expr {$y_top - 0.05}]
rect metal2 [expr {$x_c2_vss - 0.3}] [expr {$y_top - 0.5}] [expr {$x_c2_vss + 0.3}] $y_top
via1_box [expr {$x_c2_vss - 0.15}] [expr {$y_top - 0.4}] [expr {$x_c2_vss + 0.15}] [expr {$y_top - 0.1}]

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
label_at g24    metal2 [expr {$x_nor - 1.85}] [expr {$y_nor_n + 1 + 0.39 + 0.6}]
label_at g18    metal2 [expr {$x_nor - 1.85}] [expr {$y_nor_n + 1 + 0.39 + 1.5}]
label_at gp     metal3 -$x_gate_trunk [expr {$y_pair_lower + 12.0}]
label_at gn     metal3 $x_gate_trunk [expr {$y_pair_lower + 12.0}]
label_at xp     metal3 1 [expr {$y_well_top + 1.0}]
label_at xn     metal3 -1 [expr {$y_well_top + 1.0}]
label_at ib_gmr metal4 -40.0 [expr {$y_track_ib + 0.3}]
label_at cm_o   metal3 58.0 [expr {$y_well_top + 1.9}]
label_at cm_i   metal2 50.0 [expr {$y_source_band - 0.7}]

# inner nets, named as in the schematic, on their first strap
label_straps {vdd vss pd_b g24 g18 gp gn xp xn ib_gmr cm_o cm_i}

gds write bba_gmr.gds
save bba_gmr
