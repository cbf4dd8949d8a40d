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

set cap_x -52.5
set cap_y [expr {$y_resistor + 1.2}]
lassign [mim capacitor 30 30 $cap_x $cap_y] cap_box plate_box
lassign $cap_box - - cap_right cap_top
lassign $plate_box mx1 - mx2 plate_top
set plate_x [expr {($mx1 + $mx2) / 2.0}]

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
label_straps {vdd vss pd_b g24 g18 gp gn xp xn ib_gmr cm_o cm_i}

gds write bba_gmr.gds
save bba_gmr
