# ==============================================================================
# bba_filter_rc.tcl   Layout of the multiple-feedback and kickback network
# ==============================================================================

set layout_cell bba_filter_rc_build
source [file join [file dirname [info script]] draw.tcl]

load bba_filter_rc_build -silent

# ==============================================================================
# Procedures of this cell
# ==============================================================================

# m1 stub from a resistor head to an m2 track, with its via1
proc head_stub {head y_track} {
    lassign [centre_of $head] x y
    rect metal1 [expr {$x - 0.2}] [expr {min($y, $y_track - 0.25)}] [expr {$x + 0.2}] [expr {max($y, $y_track + 0.25)}]
    via1_box [expr {$x - 0.15}] [expr {$y_track - 0.15}] [expr {$x + 0.15}] [expr {$y_track + 0.15}]
}

# ==============================================================================
# Resistor array
# ==============================================================================

# Strips 1 to 16 at a 2 um pitch, P and N alternating and the right half the
# mirror of the left, so that both sides and every resistor share one
# centroid. Strips 0 and 17 are dummies. Each entry is the unit and the nets of
# its bottom and top heads.
set units {
    {dummy vss  vss}
    {R1PA  r1p  xp}    {R1NB  r1n  mn}    {R2PD  r2pc ota_n}  {R2NA  r2na mn}
    {R2PC  r2pc r2pb}  {R2NB  r2na r2nb}  {R3PA  sp   mp}    {R3NA  sn   mn}
    {R3NB  sn   mn}    {R3PB  sp   mp}    {R2NC  r2nc r2nb}  {R2PB  r2pa r2pb}
    {R2ND  r2nc ota_p}  {R2PA  r2pa mp}    {R1NA  r1n  xn}    {R1PB  r1p  mp}
    {dummy vss  vss}
}
set pitch 2.0
set unit_length 42.18

# ------------------------------------------------------------------------------
# Vertical plan
# ------------------------------------------------------------------------------

set y_c2        1.5
set y_kick      2.0
set y_array     25.5
set y_heads_top [expr {$y_array + 46.34}]
set y_c1        [expr {$y_heads_top + 7.0}]

# m2 tracks below and above the array, nearest first
proc bottom_track {k} { return [expr {$::y_array - 0.9 - $k * 1.0}] }
proc top_track {k}    { return [expr {$::y_heads_top + 0.9 + $k * 1.0}] }

set bottom_rows {r1p 0 r1n 1 r2pc 2 sp 2 r2pa 2 r2na 3 sn 3 r2nc 3}
set top_rows    {ota_n 0 r2pb 0 ota_p 0 r2nb 1 mn 2 mp 3}

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

set heads {}
set spans {}
set index 0
foreach entry $units {
    lassign $entry unit bottom_net top_net
    set x [expr {($index - 8.5) * $pitch}]
    set placed [resistor unit_$index sky130_fd_pr__res_high_po_1p41 \
        [list w 1.41 l $unit_length guard 0] [expr {$x - 0.705}] $y_array]
    lassign $placed bottom_head top_head
    dict set heads $index $placed
    foreach {net head rows} [list $bottom_net $bottom_head $bottom_rows $top_net $top_head $top_rows] {
        if {![dict exists $rows $net]} continue
        dict lappend spans $net $x
    }
    incr index
}

# Dummies: both heads on one m1 bar, tied to the side of the ring
foreach index {0 17} side {-1 1} {
    lassign [dict get $heads $index] bottom_head top_head
    lassign [centre_of $bottom_head] x y
    rect metal1 [expr {$x - 0.3}] [expr {$y_array + 0.5}] [expr {$x + 0.3}] [expr {$y_heads_top - 0.5}]
    rect metal1 [expr {$x - 0.3 * $side}] [expr {$y_array + 0.5}] [expr {22.8 * $side}] [expr {$y_array + 1.5}]
}

# ==============================================================================
# Capacitors
# ==============================================================================

# C1 halves side by side in their two plate orders, C2 halves below the
# array; the right-hand capacitor of each pair is the mirror of the left
lassign [mim c1a 18.96 18.96 -21.32 $y_c1 0] c1a_box - c1a_plate
lassign [mim c1b 18.96 18.96 0.5 $y_c1 1] c1b_box - c1b_plate
lassign [mim c2p 16.51 16.51 -18.87 $y_c2 0] c2p_box - c2p_plate
lassign [mim c2n 16.51 16.51 0.5 $y_c2 1] c2n_box - c2n_plate
set y_c2_top [lindex $c2p_box 3]

# ==============================================================================
# Routing
# ==============================================================================

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# A net's track runs over all of its heads and on to where it leaves the
# channel
set reach {
    ota_n {-20.5} ota_p {20.5}
    mp {-4.0 8.0} mn {4.0 -8.0}
    sp {-4.0} sn {4.0}
}
foreach {rows track_y} {bottom_rows bottom_track top_rows top_track} {
    foreach {net k} [set $rows] {
        set xs [dict get $spans $net]
        if {[dict exists $reach $net]} {
            set xs [concat $xs [dict get $reach $net]]
        }
        set y [$track_y $k]
        strap $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.25}] \
                   [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.25}]
    }
}

foreach index [dict keys $heads] {
    if {$index == 0 || $index == 17} continue
    lassign [lindex $units $index] unit bottom_net top_net
    lassign [dict get $heads $index] bottom_head top_head
    head_stub $bottom_head [bottom_track [dict get $bottom_rows $bottom_net]]
    if {[dict exists $top_rows $top_net]} {
        head_stub $top_head [top_track [dict get $top_rows $top_net]]
    } else {
        # the inputs end on a pad at their head
        head_pad $top_net {*}[centre_of $top_head]
    }
}

# ------------------------------------------------------------------------------
# C1: mp on the top plate of C1A and the bottom of C1B, mn the other way
# ------------------------------------------------------------------------------

set c1_bottom [lindex $c1a_box 1]
foreach {net x} {mp -4.0 mn 4.0} {
    set y_end [plate_exit $x $c1_bottom 1]
    m3_stub $x [top_track [dict get $top_rows $net]] $y_end
}
foreach {net x} {mn -8.0 mp 8.0} {
    m3_stub $x [top_track [dict get $top_rows $net]] [expr {$c1_bottom + 1.0}]
}

# ------------------------------------------------------------------------------
# C2: sp and sn on the top plates, the outputs on the bottom plates
# ------------------------------------------------------------------------------

foreach {net x} {sp -4.0 sn 4.0} {
    set y_end [plate_exit $x $y_c2_top -1]
    m3_stub $x [bottom_track [dict get $bottom_rows $net]] $y_end
}

# Outputs down the sides of the array into the bottom plates
set y_c2_middle [expr {($y_c2 + $y_c2_top) / 2.0}]
foreach {net x plate_edge} [list ota_n -20.5 [lindex $c2p_box 0] ota_p 20.5 [lindex $c2n_box 2]] {
    m3_stub $x [top_track 0] $y_c2_middle
    set inner [expr {$plate_edge - 0.5 * ($x < 0 ? -1 : 1)}]
    rect metal3 [expr {min($x, $inner)}] [expr {$y_c2_middle - 0.3}] [expr {max($x, $inner)}] [expr {$y_c2_middle + 0.3}]
}

# ==============================================================================
# Kickback network
# ==============================================================================

# RK outside the inner ring below CK, the OTA output on the lower head
set rk_heads {}
foreach {side x} {n -33.0 p 33.0} {
    dict set rk_heads $side [resistor rk$side sky130_fd_pr__res_high_po_1p41 \
        {w 1.41 l 3.2 guard 0} [expr {$x - 0.705}] $y_kick]
}

# CK as two blocks of four units beside the network, CKN on the left and CKP
# its mirror on the right. Top plates (the output) and bottom plates (vss) meet
# on m4 and m3 in the channel between the two rows of a block.
load ck_probe -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 30 l 30}]
select top cell
lassign [box values] probe_x1 probe_y1 probe_x2 probe_y2
lassign [layer_box mimcap] cap_x1 cap_y1 cap_x2 cap_y2
set cap_dx [to_um [expr {$cap_x1 - $probe_x1}]]
set cap_dy [to_um [expr {$cap_y1 - $probe_y1}]]
set cap_dx_flipped [to_um [expr {$probe_x2 - $cap_x2}]]
load bba_filter_rc_build -silent

set y_upper_row    70.0
set y_lower_row    32.0
set y_channel_low  49.5
set y_channel_high 52.5
set x_edge         93.0
set index 0
foreach {side sign} {n -1 p 1} {
    foreach xc [list [expr {76.2 * $sign}] [expr {43.0 * $sign}]] {
        foreach yc [list $y_upper_row $y_lower_row] {
            set flip [expr {$sign > 0}]
            set dx [expr {$flip ? $cap_dx_flipped : $cap_dx}]
            mim ck$index 30 30 [expr {$xc - 15.0 - $dx}] [expr {$yc - 15.0 - $cap_dy}] $flip
            incr index
            if {$yc > $y_channel_high} {
                rect metal3 [expr {$xc - 3}] $y_channel_low [expr {$xc + 3}] [expr {$yc - 15.0}]
                rect metal4 [expr {$xc - 3}] $y_channel_low [expr {$xc + 3}] [expr {$yc - 14.5}]
            } else {
                rect metal3 [expr {$xc - 3}] [expr {$yc + 15.0}] [expr {$xc + 3}] $y_channel_high
                rect metal4 [expr {$xc - 3}] [expr {$yc + 14.5}] [expr {$xc + 3}] $y_channel_high
            }
        }
    }
    set x_near [expr {38.5 * $sign}]
    set x_far  [expr {80.5 * $sign}]
    rect metal4 [expr {min($x_near, $x_far)}] $y_channel_low [expr {max($x_near, $x_far)}] $y_channel_high

    # bottom plates out to the side of the ring on m3, down to its m1
    set x_inner [expr {26.0 * $sign}]
    set x_outer [expr {($x_edge - 0.05) * $sign}]
    rect metal3 [expr {min($x_inner, $x_outer)}] $y_channel_low [expr {max($x_inner, $x_outer)}] $y_channel_high
    set x [expr {($x_edge - 0.25) * $sign}]
    foreach y [list [expr {$y_channel_low + 0.7}] [expr {$y_channel_high - 0.7}]] {
        via1_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        via2_box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# RK's lower head from the output trunk, its upper head onto the top plate of
# the lower inner unit above it
set y_cap_bottom [expr {$y_lower_row - 15.0}]
set y_c2_middle  [expr {($y_c2 + [lindex $c2p_box 3]) / 2.0}]
foreach {side sign} {n -1 p 1} {
    lassign [dict get $rk_heads $side] lower upper
    lassign [centre_of $lower] x y
    head_pad ota_$side $x $y
    m3_stub $x $y $y
    set x_trunk [expr {20.5 * $sign}]
    rect metal3 [expr {min($x, $x_trunk) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $x_trunk) + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x_trunk - 0.3}] [expr {$y - 0.3}] [expr {$x_trunk + 0.3}] [expr {$y_c2_middle + 0.3}]
    lassign [centre_of $upper] x y
    head_pad out$side $x $y
    set y_end [plate_exit $x $y_cap_bottom 1]
    m3_stub $x $y $y_end
}

# ==============================================================================
# Substrate ring
# ==============================================================================

# the inner ring holds the network's dummies; the outer one takes in CK
set y_top [expr {[lindex $c1a_box 3] + 1.3}]
tap_ring p -23.1 0 23.1 $y_top
tap_ring p -$x_edge 0 $x_edge $y_top

# ==============================================================================
# Output
# ==============================================================================

flatten bba_filter_rc
load bba_filter_rc

# ports, in the schematic's order
label_at xp   metal2 {*}[centre_of [lindex [dict get $heads 1] 1]]
label_at xn   metal2 {*}[centre_of [lindex [dict get $heads 15] 1]]
label_at sp   metal2 -2.0 [bottom_track 2]
label_at sn   metal2 2.0 [bottom_track 3]
label_at ota_p metal3 20.5 [expr {$y_c2_top + 2.0}]
label_at ota_n metal3 -20.5 [expr {$y_c2_top + 2.0}]
label_at outp metal4 60.0 [expr {($y_channel_low + $y_channel_high) / 2.0}]
label_at outn metal4 -60.0 [expr {($y_channel_low + $y_channel_high) / 2.0}]
label_at vss  metal1 0.0 0.25

# inner nets on their tracks
foreach {net k} [concat $bottom_rows $top_rows] {
    if {$net in {sp sn ota_p ota_n}} continue
    set y [expr {[dict exists $bottom_rows $net] ? [bottom_track $k] : [top_track $k]}]
    label_at $net metal2 [lindex [dict get $spans $net] 0] $y
}

gds write bba_filter_rc.gds
save bba_filter_rc
