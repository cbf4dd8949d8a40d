# ==============================================================================
# bba_ota.tcl   Layout of the two-stage OTA with its CMFB
# ==============================================================================

set layout_cell bba_ota_build
source [file join [file dirname [info script]] draw.tcl]

# ==============================================================================
# Procedures of this cell
# ==============================================================================

# Units of one drain column each from a pattern of letters
proc units_of {pattern table} {
    set result {}
    foreach letter [split $pattern ""] {
        lappend result [dict get $table $letter]
    }
    return $result
}

# An island of shared-source units whose dummy at one end gives way to a
# single finger on its own drain column, for a device of odd finger count
proc with_single {island end drain gate} {
    lassign $island columns gates
    set index [expr {$end eq "left" ? 0 : "end"}]
    lset columns $index $drain
    lset gates $index $gate
    return [list $columns $gates]
}

# ==============================================================================
# Rows
# ==============================================================================

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# ------------------------------------------------------------------------------
# NMOS
# ------------------------------------------------------------------------------

# Each device keeps the finger width of its schematic, since the model bin
# follows it: the tail MT, then MCT about the reference MB, then the bleeds,
# ABBA in units of one drain column
set row_tail [mos_row row_tail $nfet 6 1 top \
    [list [shared_source vss {{tail ib_ota} {tail ib_ota}}]] \
    {{tail 1.0 2.5}} {{ib_ota 0.25 0.85}} {{vss 1.65}} 0.3]
set row_reference [mos_row row_reference $nfet 4 1 top \
    [list {{vss vss ctail vss ib_ota ib_ota} {vss ib_ota ib_ota ib_ota ib_ota}}] \
    {{ctail 0.4 1.2} {ib_ota 2.0 2.8}} {{ib_ota 0.25 0.85}} {{vss 3.65}} 0.3]
set row_bleed [mos_row row_bleed $nfet 1.6 1 top \
    [list [shared_source vss [units_of ABBA {A {o1p ib_ota} B {o1n ib_ota}}]]] \
    {{o1p -1.0 -0.5} {o1n -1.8 -1.3}} {{ib_ota 0.25 0.85}} {{vss 6.05}} 0.3]

# Input pair, ABBA BAAB in units of one drain column
set row_pair [mos_row row_pair $nfet 7 0.7 bottom \
    [list [shared_source tail [units_of ABBABAAB {A {o1p inp} B {o1n inn}}]]] \
    {{tail 0.3 1.5} {o1p 2.2 3.4} {o1n 4.1 5.3}} {{inp 0.3 0.9} {inn 1.2 1.8}} {} 0.5]

# CMFB pair, one MC1 finger at each end about the two fingers of MC2
set row_cmfb [mos_row row_cmfb $nfet 4 0.5 bottom \
    [list {{ctail ctail pc1} {ctail vcs}} {{pc2 ctail pc2} {vcm vcm}} {{pc1 ctail ctail} {vcs ctail}}] \
    {{ctail 0.3 1.0} {pc1 1.5 2.2} {pc2 2.7 3.4}} {{vcs 0.3 0.9} {vcm 1.2 1.8}} {} 0.3]

# Second-stage sinks: class-AB M7 and CMFB M8, each P unit mirrored by an N
# unit about the axis
set row_sink [mos_row row_sink $nfet 2 0.5 top \
    [list [shared_source vss [units_of ACBDABCADB {A {outp g7p} B {outn g7n} C {outp cm_i} D {outn cm_i}}]]] \
    {{outn 0.2 0.8} {outp 1.2 1.8}} {{cm_i 0.25 0.85} {g7p 1.15 1.75} {g7n 2.05 2.65}} {{vss 1.75}} 1.0]

# MD beside them, its gate tied to its drain, with a dummy on the vss side
set row_diode [mos_row row_diode $nfet 2 0.5 top [list {{vss vss cm_i} {vss cm_i}}] \
    {{cm_i -1.0 -0.5}} {} {{vss 1.75}} 0.3]

# Power-down switches to vss. Two 0.15 um fingers in one island have their
# gate contacts staggered, so every switch is an island of its own.
set row_switch_n [mos_row row_switch_n $nfet 0.42 0.15 top \
    [list {{pd vss} {pd_b}} {{vss ib_ota} {pd}} {{cm_i vss} {pd}} {{vss outp} {pd}} {{outn vss} {pd}}] \
    {{ib_ota -0.9 -0.5} {pd -1.5 -1.1} {cm_i -2.1 -1.7} {outp -2.7 -2.3} {outn -3.3 -2.9}} \
    {{pd_b 0.25 0.85} {pd 1.15 1.75}} {{vss 3.95}} 0.8]

# ------------------------------------------------------------------------------
# PMOS
# ------------------------------------------------------------------------------

# Second stage M6 about the loads M3, in two islands that meet at the axis:
# M6 PNPN, M3 PN and a single M6P finger, then a single M6N finger, M3 NP and
# M6 NPNP. M6 has 9 fingers a side, so its odd finger takes the inner end of
# each island in place of a dummy and each device keeps its units mirrored
# about the axis.
set load_units {A {outp o1p} C {outn o1n} B {o1p vc1} D {o1n vc1}}
set load_left [with_single [shared_source vdd [units_of ACACBD $load_units]] right outp o1p]
set load_right [with_single [shared_source vdd [units_of DBCACA $load_units]] left outn o1n]
set row_load [mos_row row_load $pfet 7 0.5 bottom \
    [list $load_left $load_right] \
    {{o1p 0.3 1.4} {o1n 1.8 2.9} {outp 3.3 4.4} {outn 4.8 5.9}} \
    {{vc1 0.3 0.9} {o1p 1.2 1.8} {o1n 2.1 2.7}} {{vdd 1.1}} 0.3]

# CMFB mirror: MP3 beside MP1, whose gate is tied to its drain; MP2 alone
set row_mirror [mos_row row_mirror $pfet 4 0.5 bottom \
    [list {{cm_o vdd pc1} {pc1 pc1}} {{vdd pc2} {pc2}}] \
    {{pc1 0.3 1.1} {pc2 1.5 2.3} {cm_o 2.7 3.5}} {{pc1 0.3 0.9}} {{vdd 2.3}} 0.4]

# Power-down switches to vdd, and the inverter's PMOS
set row_switch_p [mos_row row_switch_p $pfet 0.42 0.15 bottom \
    [list {{vc1 vdd} {pd_b}} {{vdd pc1} {pd_b}} {{pc2 vdd} {pd_b}}] \
    {{vc1 0.7 1.1} {pc1 1.3 1.7} {pc2 1.9 2.3}} {{pd_b 0.3 0.9}} {{vdd 5.9}} 0.3]
set row_inverter [mos_row row_inverter $pfet 1 0.15 bottom [list {{vdd pd} {pd_b}}] \
    {{pd 1.3 1.7}} {{pd_b 0.3 0.9}} {{vdd 5.3}} 0.4]

# ==============================================================================
# Placement
# ==============================================================================

load bba_ota_build -silent

# diffusion bottoms; the three rows of the bottom band share their top
set y_tail      2.0
set y_reference 4.0
set y_bleed     6.4
set y_switch    4.3
set y_pair      12.9
set y_sink      22.7
set y_load      33.2
set y_pmos      35.0
set y_passive   44.2
set y_miller    72.9

place_row row_tail      $row_tail      [centred $row_tail] $y_tail
place_row row_reference $row_reference -12.0  $y_reference
place_row row_bleed     $row_bleed     5.3    $y_bleed
place_row row_switch_n  $row_switch_n  -21.2  $y_switch
place_row row_pair      $row_pair      [centred $row_pair] $y_pair
place_row row_cmfb      $row_cmfb      10.9   $y_pair
place_row row_sink      $row_sink      [centred $row_sink] $y_sink
place_row row_diode     $row_diode     10.4   $y_sink
place_row row_load      $row_load      [centred $row_load] $y_load
place_row row_mirror    $row_mirror    16.0   $y_pmos
place_row row_switch_p  $row_switch_p  -21.1  $y_pmos
place_row row_inverter  $row_inverter  -16.2  $y_pmos

# ------------------------------------------------------------------------------
# Taps and the n-well
# ------------------------------------------------------------------------------

# the inner tap lines stop at the core, short of the class-AB columns
set x_core 23.6
set x_edge 44.2
tap_line p -14.0 9.8 $x_core 10.3
tap_line p -$x_core 20.6 $x_core 21.1
tap_line p -$x_core 42.4 $x_core 42.9

# the lines reach the ring on m1, over the RG snakes
foreach {y1 y2} {9.8 10.3 20.6 21.1 42.4 42.9} {
    rect metal1 [expr {$x_core - 0.2}] [expr {$y1 + 0.1}] $x_edge [expr {$y2 - 0.1}]
    if {$y1 > 10.0} {
        rect metal1 -$x_edge [expr {$y1 + 0.1}] [expr {0.2 - $x_core}] [expr {$y2 - 0.1}]
    }
}

rect nwell -22.3 29.0 22.3 41.8
tap_ring n -22.1 29.2 22.1 41.6

# ------------------------------------------------------------------------------
# Passives, the right-hand device of each pair the mirror of the left
# ------------------------------------------------------------------------------

# CM sense snakes about the axis; even strip counts put both heads at the
# bottom. l is set so that Magic extracts 105 and 160 um.
set rs_heads {}
set rc_heads {}
foreach {side x_rs x_rc} {p -3.64 -10.3 n 0.8 5.8} {
    dict set rs_heads $side [resistor rs$side sky130_fd_pr__res_high_po_0p35 \
        {w 0.35 l 27.19 nx 4 snake 1 guard 0} $x_rs $y_passive]
    dict set rc_heads $side [resistor rc$side sky130_fd_pr__res_high_po_0p35 \
        {w 0.35 l 27.25 nx 6 snake 1 guard 0} $x_rc $y_passive]
}

# Nulling resistors, o1 at the bottom head and z at the top
set rz_heads {}
foreach {side x} {p -13.3 n 11.89} {
    dict set rz_heads $side [resistor rz$side sky130_fd_pr__res_high_po_1p41 \
        {w 1.41 l 7 guard 0} $x $y_passive]
}

lassign [mim csp 5 5 -20.6 [expr {$y_passive + 3.0}] 0] csp_box - csp_plate
lassign [mim csn 5 5 13.74 [expr {$y_passive + 3.0}] 1] csn_box - csn_plate
lassign [mim ccp 17 17 -20.36 $y_miller 0] ccp_box - ccp_plate
lassign [mim ccn 17 17 1.5 $y_miller 1] ccn_box - ccn_plate

# ------------------------------------------------------------------------------
# Class-AB drive, one column at each side
# ------------------------------------------------------------------------------

# RG snakes with both heads at the bottom, g7 on the outer head; CG above,
# its top plate (g7) taken out on the outer side
set y_gate_snake 11.0
set rg_heads {}
foreach {side x} {p -41.7 n 33.3} {
    dict set rg_heads $side [resistor rg$side sky130_fd_pr__res_high_po_0p35 \
        {w 0.35 l 28.561 nx 12 snake 1 guard 0} $x $y_gate_snake]
}
lassign [mim cgp 15.5 15.5 -43.3 $y_passive 0] cgp_box - cgp_plate
lassign [mim cgn 15.5 15.5 26.0 $y_passive 1] cgn_box - cgn_plate

set y_top [expr {[lindex $ccp_box 3] + 1.3}]
tap_ring p -$x_edge 0 $x_edge $y_top

# ==============================================================================
# Routing
# ==============================================================================

# ------------------------------------------------------------------------------
# Joins in m2
# ------------------------------------------------------------------------------

# ib_ota gate straps of the bottom band meet
set y_bias_band [expr {8.0 + 0.39 + 0.25}]
strap ib_ota -5.2 $y_bias_band -4.1 [expr {$y_bias_band + 0.6}]
strap ib_ota 4.1 $y_bias_band 5.2 [expr {$y_bias_band + 0.6}]

# cm_i gate strap of the sinks on to the diode row
set y_sink_band [expr {$y_sink + 2 + 0.39 + 0.25}]
strap cm_i 9.5 $y_sink_band 11.2 [expr {$y_sink_band + 0.6}]

# pd_b gate straps of the two PMOS switch rows
set y_pmos_band [expr {$y_pmos - 0.435 - 0.9}]
strap pd_b -17.8 $y_pmos_band -16.3 [expr {$y_pmos_band + 0.6}]

# ------------------------------------------------------------------------------
# Tracks in m4
# ------------------------------------------------------------------------------

set y_low_outp [expr {$y_pair + 3.1}]
set y_high      [expr {$y_load + 4.8}]
set y_top_track [expr {$y_passive - 1.6}]
foreach {net y x1 x2} [list \
    ib_ota  7.0                          -17.85  -11.5 \
    cm_i    8.0                          -18.8   10.6 \
    ctail   10.0                          -6.0   12.0 \
    outp    $y_low_outp                  -21.65  -7.0 \
    outn    [expr {$y_low_outp + 1.0}]   -20.7    7.0 \
    o1p     [expr {$y_low_outp + 2.6}]    -2.0    6.0 \
    o1n     [expr {$y_low_outp + 3.5}]     2.0    9.0 \
    vc1     $y_high                      -20.9    0.0 \
    pc1     [expr {$y_high + 0.9}]       -19.95  17.0 \
    pc2     [expr {$y_high + 1.8}]       -19.0   16.0 \
    outp    $y_top_track                 -22.2   -7.0 \
    outn    $y_top_track                   7.0   22.2 \
    o1p     [expr {$y_top_track + 0.9}]  -12.595 -2.0 \
    o1n     [expr {$y_top_track + 0.9}]    2.0   12.595 \
] {
    track $net [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
}

# ------------------------------------------------------------------------------
# Trunks in m3
# ------------------------------------------------------------------------------

set y_pad [expr {$y_passive + 0.5}]
set y_vcs [expr {$y_passive + 1.6}]
set y_load_band  [expr {$y_load - 0.435 - 0.9}]
set y_pmos_band  [expr {$y_pmos - 0.435 - 0.9}]
set y_cmfb_band  [expr {$y_pair - 0.39 - 0.9}]

foreach {net x y1 y2} [list \
    tail     -3.0   2.95 [expr {$y_pair + 1.55}] \
    tail      3.0   2.95 [expr {$y_pair + 1.55}] \
    ctail    -6.0   4.35 10.35 \
    ctail    12.0   9.65 [expr {$y_pair + 1.05}] \
    ib_ota  -11.5   5.95 [expr {$y_bias_band + 0.65}] \
    ib_ota  -17.85  3.35 7.35 \
    cm_i    -18.8   2.15 8.35 \
    cm_i     10.6   7.65 [expr {$y_sink_band + 0.65}] \
    outp    -21.65  1.55 [expr {$y_low_outp + 0.35}] \
    outp     -7.0  [expr {$y_low_outp - 0.35}] [expr {$y_top_track + 0.35}] \
    outn    -20.7   0.95 [expr {$y_low_outp + 1.35}] \
    outn      7.0  [expr {$y_low_outp + 0.65}] [expr {$y_top_track + 0.35}] \
    o1p       6.0   5.35 [expr {$y_low_outp + 2.95}] \
    o1p      -2.0  [expr {$y_pair + 2.15}] [expr {$y_top_track + 1.25}] \
    o1n       9.0   4.55 [expr {$y_low_outp + 3.85}] \
    o1n       2.0  [expr {$y_pair + 4.05}] [expr {$y_top_track + 1.25}] \
    pd      -15.8   2.75 [expr {$y_pmos + 1.75}] \
    pd_b    -19.75  5.31 [expr {$y_pmos_band + 0.65}] \
    vc1       0.0  [expr {$y_load_band - 0.05}] [expr {$y_pad + 0.25}] \
    vc1     -20.9  [expr {$y_pmos + 0.65}] [expr {$y_high + 0.35}] \
    pc1      17.0  [expr {$y_pair + 1.45}] [expr {$y_high + 1.25}] \
    pc1     -19.95 [expr {$y_pmos + 1.25}] [expr {$y_high + 1.25}] \
    pc2      16.0  [expr {$y_pair + 2.65}] [expr {$y_high + 2.15}] \
    pc2     -19.0  [expr {$y_pmos + 1.85}] [expr {$y_high + 2.15}] \
    vcs      14.9  [expr {$y_cmfb_band - 0.05}] [expr {$y_vcs + 0.25}] \
] {
    trunk $net $x 0.6 $y1 $y2
}

# ------------------------------------------------------------------------------
# Passive band
# ------------------------------------------------------------------------------

# sense resistor heads: o1 outside, vc1 joined across the axis
foreach side {p n} {
    lassign [dict get $rs_heads $side] left right
    set outer [expr {$side eq "p" ? $left : $right}]
    set inner [expr {$side eq "p" ? $right : $left}]
    set x_outer [lindex [centre_of $outer] 0]
    head_pad o1$side $x_outer $y_pad
    trunk o1$side $x_outer 0.6 [expr {$y_top_track + 0.6}] [expr {$y_pad + 0.25}]
    head_pad vc1 [lindex [centre_of $inner] 0] $y_pad
}
strap vc1 -1.4 [expr {$y_pad - 0.25}] 1.4 [expr {$y_pad + 0.25}]

# CMFB sense heads: the output outside, vcs inside on one strap
strap vcs -17.3 [expr {$y_vcs - 0.25}] 17.3 [expr {$y_vcs + 0.25}]
foreach side {p n} {
    lassign [dict get $rc_heads $side] left right
    set outer [expr {$side eq "p" ? $left : $right}]
    set inner [expr {$side eq "p" ? $right : $left}]
    set x_outer [lindex [centre_of $outer] 0]
    head_pad out$side $x_outer $y_pad
    trunk out$side $x_outer 0.6 [expr {$y_top_track - 0.3}] [expr {$y_pad + 0.25}]
    head_pad vcs [lindex [centre_of $inner] 0] $y_vcs
}

# nulling resistors: o1 from its track, z up to the Miller capacitor
foreach side {p n} {
    lassign [dict get $rz_heads $side] bottom top
    lassign [centre_of $bottom] x
    head_pad o1$side $x $y_pad
    trunk o1$side $x 0.6 [expr {$y_top_track + 0.6}] [expr {$y_pad + 0.25}]
    lassign [centre_of $top] x y
    head_pad z$side $x $y
    set y_end [plate_exit $x $y_miller 1]
    m3_stub $x $y $y_end
}

# CS: vcs on the bottom plates, the outputs on the top plates
foreach side {p n} sign {-1 1} box [list $csp_box $csn_box] plate [list $csp_plate $csn_plate] {
    set x [expr {17.0 * $sign}]
    m3_stub $x $y_vcs [expr {[lindex $box 1] + 0.5}]
    set y_plate [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}]
    if {$sign < 0} {
        track out$side -22.5 [expr {$y_plate - 0.3}] [expr {[lindex $plate 0] + 0.6}] [expr {$y_plate + 0.3}]
    } else {
        track out$side [expr {[lindex $plate 2] - 0.6}] [expr {$y_plate - 0.3}] 22.5 [expr {$y_plate + 0.3}]
    }
}

# outputs up the sides to the bottom plates of CC
set y_cc_middle [expr {$y_miller + 8.7}]
foreach side {p n} sign {-1 1} box [list $ccp_box $ccn_box] {
    set x [expr {22.2 * $sign}]
    trunk out$side $x 0.6 [expr {$y_top_track - 0.3}] [expr {$y_cc_middle + 0.3}]
    set edge [expr {$sign < 0 ? [lindex $box 0] + 0.5 : [lindex $box 2] - 0.5}]
    rect metal3 [expr {min($x, $edge)}] [expr {$y_cc_middle - 0.3}] [expr {max($x, $edge)}] [expr {$y_cc_middle + 0.3}]
}

# ------------------------------------------------------------------------------
# Class-AB columns
# ------------------------------------------------------------------------------

set y_g7p_band [expr {$y_sink + 2 + 0.39 + 1.45}]
set y_g7n_band [expr {$y_sink + 2 + 0.39 + 2.35}]
set y_o1_track [expr {$y_top_track + 0.9}]
foreach side {p n} sign {-1 1} box [list $cgp_box $cgn_box] {
    lassign [dict get $rg_heads $side] left right
    set outer [expr {$sign < 0 ? $left : $right}]
    set inner [expr {$sign < 0 ? $right : $left}]
    lassign [centre_of $outer] x_gate y_head
    lassign [centre_of $inner] x_cm

    # g7 from the outer head up the column to the band and the top plate
    set y_band [set y_g7${side}_band]
    head_pad g7$side $x_gate $y_head
    strap g7$side [expr {min(8.0 * $sign, $x_gate + 0.45 * $sign)}] [expr {$y_band - 0.3}] \
                  [expr {max(8.0 * $sign, $x_gate + 0.45 * $sign)}] [expr {$y_band + 0.3}]
    set y_exit [plate_exit $x_gate [lindex $box 1] 1]
    trunk g7$side $x_gate 0.6 [expr {$y_head - 0.25}] $y_exit

    # cm_i from its track to the inner head
    head_pad cm_i $x_cm $y_head
    m3_stub $x_cm $y_head 7.7
    via3_box [expr {$x_cm - 0.2}] 7.8 [expr {$x_cm + 0.2}] 8.2

    # o1 from its track into the bottom plate
    set x_plate [expr {$sign < 0 ? [lindex $box 2] - 2.0 : [lindex $box 0] + 2.0}]
    rect metal3 [expr {$x_plate - 0.3}] [expr {$y_o1_track - 0.3}] [expr {$x_plate + 0.3}] [expr {[lindex $box 1] + 1.0}]
    via3_box [expr {$x_plate - 0.2}] [expr {$y_o1_track - 0.2}] [expr {$x_plate + 0.2}] [expr {$y_o1_track + 0.2}]
    if {$sign < 0} {
        track o1p [expr {$x_plate - 0.3}] [expr {$y_o1_track - 0.3}] -12.295 [expr {$y_o1_track + 0.3}]
        track cm_i [expr {$x_cm - 0.3}] 7.7 -18.5 8.3
    } else {
        track o1n 12.295 [expr {$y_o1_track - 0.3}] [expr {$x_plate + 0.3}] [expr {$y_o1_track + 0.3}]
        track cm_i 10.3 7.7 [expr {$x_cm + 0.3}] 8.3
    }
}

draw_trunks

# ==============================================================================
# Output
# ==============================================================================

flatten bba_ota
load bba_ota

# ports, in the schematic's order
label_at vdd    metal1 0.0 29.45
label_at vss    metal1 0.0 0.25
label_at pd_b   metal3 -19.75 16.0
label_at inp    metal2 0.0 [expr {$y_pair - 0.39 - 0.6}]
label_at inn    metal2 0.0 [expr {$y_pair - 0.39 - 1.5}]
label_at outp   metal3 -22.2 [expr {$y_passive + 12.0}]
label_at outn   metal3 22.2 [expr {$y_passive + 12.0}]
label_at ib_ota metal2 -8.0 [expr {$y_reference + 2.4}]
label_at vcm    metal2 14.5 [expr {$y_pair - 0.39 - 1.5}]
label_at cm_o   metal2 17.5 [expr {$y_pmos + 3.1}]
label_at cm_i   metal2 11.2 [expr {$y_sink - 0.75}]

# inner nets, named as in the schematic, on their first strap
label_straps {vdd vss pd_b inp inn outp outn ib_ota vcm cm_o cm_i}

gds write bba_ota.gds
save bba_ota
