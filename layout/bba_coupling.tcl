# ==============================================================================
# bba_coupling.tcl   Layout of the input coupling network
# ==============================================================================

set layout_cell bba_coupling_build
source [file join [file dirname [info script]] draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# ==============================================================================
# Procedures of this block
# ==============================================================================

# via4 from an m4 strip or pad to an m5 trunk
proc via4_at {x y1 y2} {
    rect via4 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2
}

# via2 from an m3 strip to an m2 trunk
proc via2_at {x y1 y2} {
    rect via2 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}

# m3 down to an m1 tap line at (x, y)
proc m3_to_m1 {x y} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via1_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    via2_box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# m2 pad on the end of a column run-out, reached by an m1 jog
proc jog_pad {net column_x jog_x y} {
    if {$column_x > $jog_x} {
        rect metal1 [expr {$jog_x - 0.2}] [expr {$y - 0.2}] [expr {$column_x + 0.115}] [expr {$y + 0.2}]
    } else {
        rect metal1 [expr {$column_x - 0.115}] [expr {$y - 0.2}] [expr {$jog_x + 0.2}] [expr {$y + 0.2}]
    }
    head_pad $net $jog_x $y
}

# ==============================================================================
# Coupling capacitor array
# ==============================================================================

# Units at a pitch of 33.2 um by 38.0 um, with the top-plate contact on the
# middle fifth of each unit, which cuts the via3 count of the array by five.
# The generator's bottom plate runs 1.66 um past the capacitor on the right,
# and met3 keeps 1.34 um from an unrelated capacitor (capm.11), which sets the
# column gap.
set pitch_x 33.2
set pitch_y 38.0
set channel 8.0

# the gp and gn strips of a channel stand 2 um apart, which cuts their coupling
# by a third
set y_upper 5.0
set rows 8
set columns 11

proc unit_x {column} {
    return [expr {($column - 5) * $::pitch_x}]
}

proc unit_y {row} {
    return [expr {$::channel + 15.0 + $row * $::pitch_y}]
}

# C1 (gp over inp) on the even squares of a checkerboard whose upper half is
# shifted by one column, so both sides are symmetric about both axes
proc side_of {row column} {
    set shift [expr {$row >= $::rows / 2 ? 1 : 0}]
    return [expr {($row + $column + $shift) % 2 ? "B" : "A"}]
}

load mim_unit -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 30 l 30 ccov 20}]
select top cell
lassign [box values] unit_x1 unit_y1 unit_x2 unit_y2
lassign [layer_box mimcap] cap_x1 cap_y1 cap_x2 cap_y2
set unit_dx [to_um [expr {$cap_x1 - $unit_x1}]]
set unit_dy [to_um [expr {$cap_y1 - $unit_y1}]]

load bba_coupling_build -silent

proc place_unit {xc yc} {
    set x [expr {$xc - 15.0 - $::unit_dx}]
    set y [expr {$yc - 15.0 - $::unit_dy}]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell mim_unit
}

# Strips of each routing channel: gp over inp low, gn over inn high
set strip_left  [expr {[unit_x 0] - 15.2}]
set strip_right [expr {[unit_x 10] + 16.66}]

proc channel_strip {net_top net_bottom level k} {
    set base [expr {$k * $::pitch_y}]
    if {$level eq "low"} {
        set y1 [expr {$base + 1.4}]
    } else {
        set y1 [expr {$base + $::y_upper}]
    }
    set y2 [expr {$y1 + 1.6}]
    rect metal3 $::strip_left $y1 $::strip_right $y2
    rect metal4 $::strip_left $y1 $::strip_right $y2
    lappend ::plate_strips [list $net_top $net_bottom $y1 $y2]
}

set plate_strips {}
for {set k 0} {$k <= $rows} {incr k} {
    if {$k > 0} {
        channel_strip gp inp low $k
    }
    if {$k < $rows} {
        channel_strip gn inn high $k
    }
}

# Units: A reaches up to the strips above its row, B down to those below
for {set row 0} {$row < $rows} {incr row} {
    set yc [unit_y $row]
    for {set column -1} {$column <= $columns} {incr column} {
        set xc [unit_x $column]
        place_unit $xc $yc
        if {$column < 0 || $column >= $columns} {
            # dummy, top plate shorted to the bottom plate's via3 column
            rect metal4 [expr {$xc - 14.805}] [expr {$yc - 14.805}] [expr {$xc + 16.64}] [expr {$yc + 14.805}]
            continue
        }
        if {[side_of $row $column] eq "A"} {
            set far [expr {($row + 1) * $pitch_y + 3.0}]
            rect metal3 [expr {$xc - 3}] [expr {$yc + 15.0}] [expr {$xc + 3}] $far
            rect metal4 [expr {$xc - 3}] [expr {$yc + 14.5}] [expr {$xc + 3}] $far
        } else {
            set far [expr {$row * $pitch_y + $y_upper}]
            rect metal3 [expr {$xc - 3}] $far [expr {$xc + 3}] [expr {$yc - 15.0}]
            rect metal4 [expr {$xc - 3}] $far [expr {$xc + 3}] [expr {$yc - 14.5}]
        }
    }
}
set array_top [expr {$rows * $pitch_y + $channel}]

# ------------------------------------------------------------------------------
# Plate trunks on the axis
# ------------------------------------------------------------------------------

# Top plates on m5, bottom plates on m2, one trunk a net
set x_gp -2.4
set x_gn  2.4
set x_inp -6.0
set x_inn  6.0
set y_pad_low -2.6
set y_pad_high -1.2

foreach entry $plate_strips {
    lassign $entry net_top net_bottom y1 y2
    set x_top [set x_$net_top]
    set x_bottom [set x_$net_bottom]
    via4_at $x_top [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]
    via2_at $x_bottom [expr {$y1 + 0.3}] [expr {$y2 - 0.3}]
}
set top_gp [expr {$rows * $pitch_y + 3.0}]
set top_gn [expr {($rows - 1) * $pitch_y + $y_upper + 1.6}]
rect metal5 [expr {$x_gp - 0.8}] [expr {$y_pad_low - 0.1}] [expr {$x_gp + 0.8}] $top_gp
rect metal5 [expr {$x_gn - 0.8}] [expr {$y_pad_low - 0.1}] [expr {$x_gn + 0.8}] $top_gn
rect metal2 [expr {$x_inp - 0.5}] [expr {$pitch_y + 1.4}] [expr {$x_inp + 0.5}] [expr {$array_top + 1.0}]
rect metal2 [expr {$x_inn - 0.5}] $y_upper [expr {$x_inn + 0.5}] [expr {$array_top + 1.0}]

# gp and gn leave the array on m4 pads for the risers below
foreach net {gp gn} {
    set x [set x_$net]
    track $net [expr {$x - 0.8}] $y_pad_low [expr {$x + 0.8}] $y_pad_high
    via4_at $x [expr {$y_pad_low + 0.1}] [expr {$y_pad_high - 0.1}]
}

# ==============================================================================
# Switches and pull-downs on the axis
# ==============================================================================

# Every device at L = 0.15 um is an island of its own: the generator staggers
# the gate contacts of neighbouring fingers to both ends, where they would meet
# the column run-outs. M1 and M2 are mirrored about M3, which sits on the axis.
set row_switch [mos_row row_switch $nfet 4 0.15 bottom \
    [list {{vcm_in gp} {boot}} {{gp gn} {boot}} {{gn vcm_in} {boot}}] \
    {{vcm_in 1.4 2.6}} {{boot 0.25 0.85}} {{gp 1.2} {gn 1.2}} 3.5]
set row_pulldown [mos_row row_pulldown $nfet 0.42 0.5 top [list {{gp vss} {pd}} {{vss gn} {pd}}] \
    {} {{pd 0.25 0.85}} {{gp 1.0} {gn 1.0} {vss 2.3}} 0.0]

# ==============================================================================
# Bootstrap
# ==============================================================================

# M5, M12, M11, M9, M10 and the four fingers of M7
set row_boot_n [mos_row row_boot_n $nfet 1 0.15 top \
    [concat [list {{bottom vss} {fs_b}} {{vss boot_mid} {fs_b}} {{boot_mid boot} {vdd}} \
                  {{bottom pgate} {fs}} {{pgate bottom} {boot}}] [repeat 4 {{bottom vcm_in} {boot}}]] \
    {{bottom -0.6 -0.3} {pgate -1.1 -0.8} {vcm_in -1.6 -1.3} {boot -2.1 -1.8} {boot_mid -2.6 -2.3}} \
    {{fs_b 0.3 0.9} {fs 1.2 1.8} {boot 2.1 2.7} {vdd 3.0 3.6}} {{vss 3.1}} 13.0]
# M14, M16
set row_inverter_n [mos_row row_inverter_n $nfet 0.5 0.15 top [list {{fs_b vss} {fs}} {{vss pd} {pd_b}}] \
    {{fs_b -0.6 -0.3} {pd -1.1 -0.8}} {{fs 0.3 0.9} {pd_b 1.2 1.8}} {{vss 1.6}} 13.0]
# M8, M13, M15
set row_inverter_p [mos_row row_inverter_p $pfet 1 0.15 top [list {{pgate vdd} {fs}} {{vdd fs_b} {fs}} {{pd vdd} {pd_b}}] \
    {{pgate -0.6 -0.3} {fs_b -1.1 -0.8} {pd -1.6 -1.3}} {{fs 0.3 0.9} {pd_b 1.2 1.8}} {{vdd 2.1}} 13.0]
# M4 and the two fingers of M6
set row_boot_p [mos_row row_boot_p $pfet 2 0.15 top [list {{vdd top} {boot}} {{top boot} {pgate}} {{boot top} {pgate}}] \
    {{top 0.2 0.6} {boot 0.8 1.2} {vdd 1.4 1.8}} {{boot 0.3 0.9} {pgate 1.2 1.8}} {} 13.0]

# ==============================================================================
# Placement below the array
# ==============================================================================

load bba_coupling_build -silent

set y_switch   -9.0
set y_pulldown -12.4
set y_tap_1    -15.0
set y_boot_n   -20.6
set y_tap_2    [expr {$y_boot_n - 3.5}]
set y_inverter_n -27.2
set y_tap_3    [expr {$y_inverter_n - 2.0}]
set y_inverter_p -32.9
set y_boot_p   -40.5
set x_rows     18.0

place_row row_switch $row_switch [centred $row_switch] $y_switch
place_row row_pulldown $row_pulldown [centred $row_pulldown] $y_pulldown
place_row row_boot_n $row_boot_n $x_rows $y_boot_n
place_row row_inverter_n $row_inverter_n $x_rows $y_inverter_n
place_row row_inverter_p $row_inverter_p $x_rows $y_inverter_p
place_row row_boot_p $row_boot_p $x_rows $y_boot_p

tap_line p -217.0 $y_tap_1 218.5 [expr {$y_tap_1 + 0.5}]
tap_line p [expr {$x_rows - 1.0}] $y_tap_2 [expr {$x_rows + [row_width $row_boot_n] + 1.0}] [expr {$y_tap_2 + 0.5}]
tap_line p [expr {$x_rows - 1.0}] $y_tap_3 [expr {$x_rows + [row_width $row_boot_n] + 1.0}] [expr {$y_tap_3 + 0.5}]
tap_line p [expr {$x_rows + [row_width $row_boot_n] + 0.5}] $y_tap_3 [expr {$x_rows + [row_width $row_boot_n] + 1.0}] [expr {$y_tap_1 + 0.5}]

# n-wells: vdd for the inverters, top for the bootstrap devices
set width_inverter_p [row_width $row_inverter_p]
set width_boot_p [row_width $row_boot_p]
set well_vdd [list [expr {$x_rows - 1.2}] [expr {$y_inverter_p - 2.8}] \
                   [expr {$x_rows + $width_inverter_p + 1.2}] [expr {$y_inverter_p + 1.6}]]
set well_top [list [expr {$x_rows - 1.2}] [expr {$y_boot_p - 1.5}] \
                   [expr {$x_rows + $width_boot_p + 1.2}] [expr {$y_boot_p + 2.6}]]
rect nwell {*}$well_vdd
rect nwell {*}$well_top
set y_tap_vdd [expr {$y_inverter_p - 2.5}]
set y_tap_top [expr {$y_boot_p - 1.2}]
tap_line n [expr {$x_rows - 0.9}] $y_tap_vdd [expr {$x_rows + $width_inverter_p + 0.9}] [expr {$y_tap_vdd + 0.5}]
tap_line n [expr {$x_rows - 0.9}] $y_tap_top [expr {$x_rows + $width_boot_p + 0.9}] [expr {$y_tap_top + 0.5}]

# ==============================================================================
# Bias resistors
# ==============================================================================

# Twelve strips of 34.05 um and two dummies at a 2.5 um pitch, ABBA ABBA ABBA,
# A for the gn chain and B for the gp chain. The chains end on the two strips
# beside the axis, gp left and gn right.
set strip_pitch 2.5
set y_resistor_top -16.5
set resistor_heads {}
for {set index 0} {$index <= 13} {incr index} {
    set x [expr {($index - 11.5) * $strip_pitch}]
    set heads [resistor rb_$index sky130_fd_pr__res_high_po_0p69 {w 0.69 l 34.05 guard 0} \
        [expr {$x - 0.345}] [expr {$y_resistor_top - 38.21}]]
    lappend resistor_heads $heads
}
proc rb_head {index which} {
    return [lindex [lindex $::resistor_heads $index] [expr {$which eq "top" ? 1 : 0}]]
}
set y_resistor_bottom [expr {$y_resistor_top - 38.21}]

# m2 jumper between two heads, over the strips between them
proc jumper {net first second which} {
    lassign [centre_of [rb_head $first $which]] x1 y
    lassign [centre_of [rb_head $second $which]] x2 y
    head_pad $net $x1 $y
    head_pad $net $x2 $y
    strap $net $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# gn chain: strips 1 4 5 8 9 12
set joints {}
jumper rbn1 1 4 bottom
lappend joints rbn2 [joint [rb_head 4 top] [rb_head 5 top]]
jumper rbn3 5 8 bottom
lappend joints rbn4 [joint [rb_head 8 top] [rb_head 9 top]]
jumper rbn5 9 12 bottom
# gp chain: strips 2 3 6 7 10 11
lappend joints rbp1 [joint [rb_head 2 bottom] [rb_head 3 bottom]]
jumper rbp2 3 6 top
lappend joints rbp3 [joint [rb_head 6 bottom] [rb_head 7 bottom]]
jumper rbp4 7 10 top
lappend joints rbp5 [joint [rb_head 10 bottom] [rb_head 11 bottom]]

set joint_vcm [joint [rb_head 1 top] [rb_head 2 top]]
head_pad vcm_in {*}$joint_vcm

lassign [centre_of [rb_head 11 top]] x_end_gp y_end
lassign [centre_of [rb_head 12 top]] x_end_gn y_end
head_pad gp $x_end_gp $y_end
head_pad gn $x_end_gn $y_end
strap gp [expr {$x_gp - 0.45}] [expr {$y_end - 0.25}] $x_end_gp [expr {$y_end + 0.25}]
strap gn $x_end_gn [expr {$y_end - 0.25}] [expr {$x_gn + 0.45}] [expr {$y_end + 0.25}]

# dummies shorted on m1 down to the substrate ring
set y_bottom -57.5
foreach index {0 13} {
    set x [expr {($index - 11.5) * $strip_pitch}]
    rect metal1 [expr {$x - 0.3}] [expr {$y_bottom + 0.1}] [expr {$x + 0.3}] [lindex [rb_head $index top] 3]
}

# ==============================================================================
# Bootstrap capacitor
# ==============================================================================

lassign [mim c3 22 22 46.0 -45.0] c3_box c3_plate
lassign $c3_box c3_x1 c3_y1 c3_x2 c3_y2
lassign $c3_plate plate_x1 plate_y1 plate_x2 plate_y2

# ==============================================================================
# Routing
# ==============================================================================

# ------------------------------------------------------------------------------
# gp and gn, mirrored about the axis
# ------------------------------------------------------------------------------

set width_switch [row_width $row_switch]
set width_pulldown [row_width $row_pulldown]
set x_switch [centred $row_switch]
set x_pulldown [centred $row_pulldown]

# the jogs join the inner columns of M1 and M3 (gp), of M3 and M2 (gn)
set y_jog_switch [expr {$y_switch + 4.0 + 1.0}]
jog_pad gp [expr {$x_switch + $width_switch / 2.0 - 0.24}] $x_gp $y_jog_switch
jog_pad gn [expr {$x_switch + $width_switch / 2.0 + 0.24}] $x_gn $y_jog_switch
set y_jog_pulldown [expr {$y_pulldown - 0.8}]
jog_pad gp [expr {$x_pulldown + 0.145}] $x_gp $y_jog_pulldown
jog_pad gn [expr {$x_pulldown + $width_pulldown - 0.145}] $x_gn $y_jog_pulldown

foreach net {gp gn} {
    trunk $net [set x_$net] 0.6 [expr {$y_end - 0.3}] [expr {$y_pad_high + 0.05}]
}

# ------------------------------------------------------------------------------
# Bootstrap nets, one trunk each between the resistors and the rows
# ------------------------------------------------------------------------------

set trunk_x [dict create boot 5.6 vcm_in 6.8 pgate 8.0 bottom 9.2 fs 10.4 fs_b 11.6 pd 12.8 pd_b 14.0 top 15.2 vdd 16.4]

# switch row band and strap, and the pull-down gates, out to their trunks
set y_switch_band [expr {$y_switch - 0.39 - 0.85}]
strap boot [expr {$x_switch + $width_switch + 3.0}] $y_switch_band [expr {[dict get $trunk_x boot] + 0.4}] [expr {$y_switch_band + 0.6}]
strap vcm_in [expr {$x_switch + $width_switch + 3.0}] [expr {$y_switch + 1.4}] [expr {[dict get $trunk_x vcm_in] + 0.4}] [expr {$y_switch + 2.6}]
set x_vcm_left [lindex $joint_vcm 0]
strap vcm_in [expr {$x_vcm_left - 0.4}] [expr {$y_switch + 1.4}] [expr {$x_switch - 3.0}] [expr {$y_switch + 2.6}]
set y_pulldown_band [expr {$y_pulldown + 0.42 + 0.39 + 0.25}]
strap pd [expr {$x_pulldown + $width_pulldown - 0.2}] $y_pulldown_band [expr {[dict get $trunk_x pd] + 0.4}] [expr {$y_pulldown_band + 0.6}]
rect metal2 [expr {$x_gp - 0.6}] $y_pulldown_band [expr {$x_pulldown + 0.2}] [expr {$y_pulldown_band + 0.6}]

# boot falls by about 2.6 V when fs is released, so every boot wire beside a
# riser has its mirror image beside the other: 0.2 fF of imbalance moves the
# wake-up offset by 0.2 mV. The stub left of the axis mirrors the boot trunk.
set x_boot [dict get $trunk_x boot]
rect metal2 [expr {-$x_boot - 0.4}] $y_switch_band [expr {$x_switch - 3.0}] [expr {$y_switch_band + 0.6}]
rect metal3 [expr {-$x_boot - 0.3}] [expr {$y_end - 0.3}] [expr {-$x_boot + 0.3}] [expr {$y_switch_band + 0.65}]
via2_box [expr {-$x_boot - 0.24}] $y_switch_band [expr {-$x_boot + 0.24}] [expr {$y_switch_band + 0.6}]

# trunks of the bootstrap nets
set y_boot_n_band [expr {$y_boot_n + 1.39}]
set y_inverter_n_band [expr {$y_inverter_n + 0.89}]
set y_inverter_p_band [expr {$y_inverter_p + 1.435}]
set y_boot_p_band [expr {$y_boot_p + 2.435}]
foreach {net y1 y2} [list \
    boot   [expr {$y_boot_p + 0.75}] [expr {$y_switch_band + 0.65}] \
    vcm_in [expr {$y_boot_n - 1.65}] [expr {$y_switch + 2.65}] \
    pgate  [expr {$y_boot_p_band + 1.15}] [expr {$y_boot_n - 0.75}] \
    bottom -43.25 [expr {$y_boot_n - 0.25}] \
    fs     [expr {$y_inverter_p_band + 0.25}] [expr {$y_boot_n_band + 1.85}] \
    fs_b   [expr {$y_inverter_p - 1.15}] [expr {$y_boot_n_band + 0.95}] \
    pd     [expr {$y_inverter_p - 1.65}] [expr {$y_pulldown_band + 0.65}] \
    pd_b   [expr {$y_inverter_p_band + 1.15}] [expr {$y_inverter_n_band + 1.85}] \
    top    [expr {$y_tap_top - 0.05}] [expr {$y_boot_p + 0.65}] \
    vdd    [expr {$y_boot_p + 1.35}] [expr {$y_boot_n_band + 3.65}]] {
    trunk $net [dict get $trunk_x $net] 0.6 $y1 $y2
}
trunk vcm_in $x_vcm_left 0.6 [expr {$y_end - 0.3}] [expr {$y_switch + 2.65}]

# wells to their trunks
head_pad vdd [expr {$x_rows - 0.4}] [expr {$y_tap_vdd + 0.25}]
strap vdd [expr {[dict get $trunk_x vdd] - 0.4}] [expr {$y_tap_vdd}] [expr {$x_rows - 0.4}] [expr {$y_tap_vdd + 0.5}]
head_pad top [expr {$x_rows - 0.4}] [expr {$y_tap_top + 0.25}]
strap top [expr {[dict get $trunk_x top] - 0.4}] [expr {$y_tap_top}] [expr {$x_rows - 0.4}] [expr {$y_tap_top + 0.5}]

# bootstrap capacitor: top plate on m4, bottom plate reached on m3 from the left
track top [expr {[dict get $trunk_x top] - 0.3}] [expr {$y_tap_top}] [expr {$plate_x1 + 1.0}] [expr {$y_tap_top + 0.5}]
strap bottom [expr {[dict get $trunk_x bottom] - 0.4}] -43.2 [expr {$c3_x1 - 0.4}] -42.6
rect metal3 [expr {$c3_x1 - 1.0}] -43.2 [expr {$c3_x1 + 0.5}] -42.6
via2_box [expr {$c3_x1 - 0.85}] -43.1 [expr {$c3_x1 - 0.45}] -42.7

# ------------------------------------------------------------------------------
# Substrate ring and the dummy capacitors
# ------------------------------------------------------------------------------

set x_left  -217.0
set x_right  218.5
set y_top [expr {$array_top + 3.5}]
tap_ring p $x_left $y_bottom $x_right $y_top

foreach column {-1 11} {
    set xc [unit_x $column]
    set x1 [expr {$xc - 15.2}]
    set x2 [expr {$xc + 16.66}]
    rect metal3 $x1 [expr {$y_bottom + 0.05}] $x2 $array_top
    for {set x [expr {$x1 + 2.0}]} {$x < $x2 - 1.0} {set x [expr {$x + 4.0}]} {
        m3_to_m1 $x [expr {$y_bottom + 0.25}]
    }
}

draw_trunks

# ==============================================================================
# Output
# ==============================================================================

flatten bba_coupling
load bba_coupling

# ports, in the schematic's order
label_at vdd    metal1 [expr {$x_rows + 1.0}] [expr {$y_tap_vdd + 0.25}]
label_at vss    metal1 0.0 [expr {$y_bottom + 0.25}]
label_at pd_b   metal3 [dict get $trunk_x pd_b] [expr {$y_inverter_n_band + 1.5}]
label_at fs     metal3 [dict get $trunk_x fs] [expr {$y_boot_n - 3.0}]
label_at inp    metal2 $x_inp [expr {$array_top + 0.5}]
label_at inn    metal2 $x_inn [expr {$array_top + 0.5}]
label_at gp     metal5 $x_gp 0.0
label_at gn     metal5 $x_gn 0.0
label_at vcm_in metal3 [dict get $trunk_x vcm_in] [expr {$y_switch - 4.0}]

# inner nets, named as in the schematic, on their first strap
label_straps {vdd vss pd_b fs inp inn gp gn vcm_in}

foreach {net centre} $joints {
    label_at $net metal1 {*}$centre
}

gds write bba_coupling.gds
save bba_coupling
