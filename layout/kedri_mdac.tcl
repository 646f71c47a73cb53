# =============================================================================
# kedri_mdac.tcl          m DAC stack array, switches and sign inverter
# =============================================================================

set cell kedri_mdac
set nfet sky130::sky130_fd_pr__nfet_01v8
set pfet sky130::sky130_fd_pr__pfet_01v8

# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------
# Every stack is three fingers of one generated nfet on shared diffusion. The
# inner stripes are the stack's own nodes and stay unconnected.

array set stack_width {
    R   9.75
    B   7.88
    0   11.33
    1   11.33
    2   11.33
    3   11.33
}
set stack_length 2.15

set switch_params {w 1    l 1    botc 0}
set invert_n     {w 0.42 l 0.15 botc 0}
set invert_p     {w 0.84 l 0.15 botc 0}

# Generator offsets, from its own origin. A gate pad sits 0.275 um (nfet) or
# 0.32 um (pfet) above the channel, and without a bottom pad the channel sits
# 0.155 um (nfet) or 0.18 um (pfet) below the ring's centre. The ring stands
# ring_spacing beyond the pads unless set_y_to_guard says otherwise.
set finger_extra 0.29
set nfet_pad     0.275
set pfet_pad     0.32
set nfet_shift   -0.155
set pfet_shift   -0.18
set ring_spacing 0.345

# -----------------------------------------------------------------------------
# Placement map
# -----------------------------------------------------------------------------
# Top row first. R is the diode, B the base, 0 to 3 the bits and D a dummy.
# Every pair of slots mirrored through the centre holds one group, except the
# pair left and right of the centre, which holds a base stack and bit 0. So
# every group but those two has its centroid exactly at the centre.

set array_map {
    {D D D D D D D D}
    {D R 3 2 R 3 B D}
    {D 3 R 1 3 R 2 D}
    {D R R B 0 R R D}
    {D 2 R 3 1 R 3 D}
    {D B 3 R 2 3 R D}
    {D D D D D D D D}
}

array set drain_net {R dac_ref B itc 0 bit0 1 bit1 2 bit2 3 bit3}
array set instance  {R xdiode B xbase 0 xbit0 1 xbit1 2 xbit2 3 xbit3}

# track order, bottom up
set array_tracks {vss dac_ref itc bit0 bit1 bit2 bit3}

# switch row, left to right: group, drain, source, gate
set switches {
    {0 itc bit0 tc0}
    {1 itc bit1 tc1} {1 itc bit1 tc1}
    {2 itc bit2 tc2} {2 itc bit2 tc2} {2 itc bit2 tc2} {2 itc bit2 tc2}
    {3 itc bit3 tc3_n} {3 itc bit3 tc3_n} {3 itc bit3 tc3_n} {3 itc bit3 tc3_n}
    {3 itc bit3 tc3_n} {3 itc bit3 tc3_n} {3 itc bit3 tc3_n} {3 itc bit3 tc3_n}
}

# switch row tracks, top down
set gate_tracks  {tc0 tc1 tc2 tc3_n tc3}
set lower_tracks {itc bit0 bit1 bit2 bit3 tc3_n vss vdd}

# -----------------------------------------------------------------------------
# Metal
# -----------------------------------------------------------------------------

set track_width   0.40
set gate_width    0.30
set via1_size     0.26
set via2_size     0.40
set strap_width   0.80
set strap_pitch   1.60
set strap_gap     2.00
set track_overrun 0.40
set track_margin  0.35
set gate_pitch    0.70
set lower_pitch   0.90
set row_gap       0.60
set well_gap      2.00
set straps        {vss dac_ref itc bit0 bit1 bit2 bit3 tc3_n}
set ports         {vdd vss dac_ref itc tc0 tc1 tc2 tc3}
set inner_labels  {bit0 bit1 bit2 bit3 tc3_n}

# =============================================================================
# Procedures
# =============================================================================

proc internal {value} {
    return [expr {round($value * 200.0)}]
}

proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

# A via1 gets a metal1 pad 0.03 um longer than the contact at both ends,
# since the stripes under it are narrower than the contact (via.5a).
proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    if {$layer eq "via1"} {
        rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc track {net y x1 x2 width} {
    global track_list
    set half [expr {$width / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    lappend track_list($net) $y
}

# vertical metal1 from a stripe or pad to a track outside the unit's ring
proc jumper {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
    via via1 $x $y2 0.26
}

# Place one generated unit with its abutment box centred on (x, y).
proc place {device name params x y} {
    box 0 0 0 0
    magic::gencell $device $name {*}$params
    if {[instance list celldef $name] eq ""} {
        error "generator drew nothing for $name"
    }
    lassign [instance list abutment $name] llx lly urx ury
    set dx [expr {[internal $x] - ($llx + $urx) / 2}]
    set dy [expr {[internal $y] - ($lly + $ury) / 2}]
    select cell $name
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select clear
    return [list [expr {($urx - $llx) / 200.0}] [expr {($ury - $lly) / 200.0}]]
}

proc remove {name} {
    select cell $name
    delete
    select clear
}

# Spread one row's tracks evenly over +-half about y, the first at the bottom.
proc spread_tracks {nets y half right} {
    global bus_left track_width
    set step [expr {[llength $nets] > 1 ? 2.0 * $half / ([llength $nets] - 1) : 0}]
    set placed {}
    set index 0
    foreach net $nets {
        set track [snapped [expr {$y - $half + $index * $step}]]
        track $net $track $bus_left $right $track_width
        lappend placed $net $track
        incr index
    }
    return $placed
}

# stripe k of an nf-finger unit of length l, from the unit's centre
proc stripe_x {k nf length} {
    global finger_extra
    return [expr {($k - $nf / 2.0) * ($length + $finger_extra)}]
}

# Every stack's ring gets the height of the widest one, through the
# generator's set_y_to_guard, so that stacks of all widths abut in one grid.
proc stack_params {group} {
    global stack_width stack_length widest ring_spacing
    set width $stack_width($group)
    set spacing [snapped [expr {$ring_spacing + ($widest - $width) / 2.0}]]
    return [list w $width l $stack_length nf 3 set_y_to_guard $spacing]
}

# =============================================================================
# Drawing
# =============================================================================

snap internal
cellname create $cell
load $cell

set widest 0.0
foreach group [array names stack_width] {
    set widest [expr {max($widest, $stack_width($group))}]
}
set stack_width(D) $widest

# pitches from the generator's own abutment boxes
set stack_size    [place $nfet probe_stack [stack_params D] 0 0]
set switch_size   [place $nfet probe_switch $switch_params 0 0]
set invert_n_size [place $nfet probe_invert_n $invert_n 0 0]
set invert_p_size [place $pfet probe_invert_p $invert_p 0 0]
foreach probe {probe_stack probe_switch probe_invert_n probe_invert_p} { remove $probe }
lassign $stack_size pitch_x pitch_y
lassign $switch_size switch_pitch switch_height

set rows        [llength $array_map]
set columns     [llength [lindex $array_map 0]]
set left_edge   [expr {-$pitch_x / 2.0}]
set array_right [expr {$left_edge + $columns * $pitch_x}]
set bus_left    [expr {$left_edge - $strap_gap - [llength $straps] * $strap_pitch}]

set narrowest $widest
foreach group [array names stack_width] {
    set narrowest [expr {min($narrowest, $stack_width($group))}]
}
set track_half [expr {$narrowest / 2.0 - $track_margin}]
set gate_y     [expr {$widest / 2.0 + $nfet_pad}]
set pad_half   [expr {$stack_length / 2.0 - 0.02}]
set stripe_0   [stripe_x 0 3 $stack_length]
set stripe_3   [stripe_x 3 3 $stack_length]
set pad_left   [expr {[stripe_x 0.5 3 $stack_length] - $pad_half}]
set pad_right  [expr {[stripe_x 2.5 3 $stack_length] + $pad_half}]

# -----------------------------------------------------------------------------
# Stack array
# -----------------------------------------------------------------------------

for {set row 0} {$row < $rows} {incr row} {
    set map [lindex $array_map [expr {$rows - 1 - $row}]]
    set y   [expr {$row * $pitch_y}]

    # tracks of this row
    set present {}
    foreach slot $map {
        if {$slot ne "D"} { lappend present $drain_net($slot) }
    }
    set nets {}
    foreach net $array_tracks {
        if {$net eq "vss" || [lsearch $present $net] >= 0} { lappend nets $net }
    }
    array unset track_y
    array set track_y [spread_tracks $nets $y $track_half [expr {$array_right + $track_overrun}]]
    if {[llength $present] > 0} {
        track dac_ref [expr {$y + $gate_y}] $bus_left [expr {$array_right + $track_overrun}] $gate_width
    }

    # units
    for {set column 0} {$column < $columns} {incr column} {
        set slot [lindex $map $column]
        set x    [expr {$column * $pitch_x}]
        set params [stack_params $slot]
        set pad [expr {$y + $stack_width($slot) / 2.0 + $nfet_pad}]
        if {$slot eq "D"} {
            if {$column == 0} { lappend params viagl 100 }
            if {$column == $columns - 1} { lappend params viagr 100 }
            place $nfet xdummy_${row}_$column $params $x $y

            # gate pads tied to the first stripe, every stripe on vss
            rect metal1 [expr {$x + $pad_left}] [expr {$pad - 0.115}] [expr {$x + $pad_right}] [expr {$pad + 0.115}]
            rect metal1 [expr {$x + $stripe_0 - 0.115}] [expr {$pad - $nfet_pad - 0.05}] [expr {$x + $pad_left}] [expr {$pad + 0.115}]
            for {set stripe 0} {$stripe <= 3} {incr stripe} {
                via via1 [expr {$x + [stripe_x $stripe 3 $stack_length]}] $track_y(vss) $via1_size
            }
            if {$column == 0} { via via1 [expr {$x - $pitch_x / 2.0}] $track_y(vss) $via1_size }
            if {$column == $columns - 1} { via via1 [expr {$x + $pitch_x / 2.0}] $track_y(vss) $via1_size }
        } else {
            incr count($slot)
            place $nfet $instance($slot)_$count($slot) $params $x $y
            lappend centres($slot) [list $x $y]

            # gate pads joined and lifted to the gate line
            rect metal1 [expr {$x + $pad_left}] [expr {$pad - 0.115}] [expr {$x + $pad_right}] [expr {$y + $gate_y + 0.115}]
            via via1 $x [expr {$y + $gate_y}] $via1_size
            via via1 [expr {$x + $stripe_0}] $track_y($drain_net($slot)) $via1_size
            via via1 [expr {$x + $stripe_3}] $track_y(vss) $via1_size
        }
    }
}

# The ring metal of the outer dummy columns stops short of the next row's,
# so one metal1 bar joins it from the bottom ring to the top ring (met1.2).
set array_bottom [expr {-$pitch_y / 2.0}]
set array_top    [expr {($rows - 0.5) * $pitch_y}]
foreach edge [list $left_edge $array_right] {
    rect metal1 [expr {$edge - 0.115}] $array_bottom [expr {$edge + 0.115}] $array_top
}

# -----------------------------------------------------------------------------
# Switch row and sign inverter
# -----------------------------------------------------------------------------
# Gates rise to their lines between the row and the array, and drains and
# sources drop to the tracks below the row. No pad is drawn under the
# channel, so that the drops clear the gate.

set first_gate   [expr {$array_bottom - 0.8}]
set last_gate    [expr {$first_gate - ([llength $gate_tracks] - 1) * $gate_pitch}]
set switch_y     [expr {$last_gate - $gate_width / 2.0 - $row_gap - $switch_height / 2.0}]
set first_lower  [expr {$switch_y - $switch_height / 2.0 - 0.8}]
set invert_left  [expr {$left_edge + [llength $switches] * $switch_pitch + $row_gap}]
set invert_p_x   [expr {$invert_left + [lindex $invert_n_size 0] + $well_gap + [lindex $invert_p_size 0] / 2.0}]
set invert_n_x   [expr {$invert_left + [lindex $invert_n_size 0] / 2.0}]
set row_right    [expr {max($array_right, $invert_p_x + [lindex $invert_p_size 0] / 2.0) + $track_overrun}]

array unset track_y
set index 0
foreach net $gate_tracks {
    set y [snapped [expr {$first_gate - $index * $gate_pitch}]]
    track $net $y $bus_left $row_right $gate_width
    set gate_track($net) $y
    incr index
}
set index 0
foreach net $lower_tracks {
    set y [snapped [expr {$first_lower - $index * $lower_pitch}]]
    track $net $y $bus_left $row_right $track_width
    set lower_track($net) $y
    incr index
}

# one unit of a jumper row: stripes drop to their tracks, the gate rises
proc small_unit {device name params x y shift pad_offset source drain gate} {
    global lower_track gate_track
    place $device $name $params $x $y
    set length [dict get $params l]
    set width  [dict get $params w]
    set centre [expr {$y + $shift}]
    jumper [expr {$x + [stripe_x 0 1 $length]}] $centre $lower_track($drain)
    jumper [expr {$x + [stripe_x 1 1 $length]}] $centre $lower_track($source)
    jumper $x [expr {$centre + $width / 2.0 + $pad_offset}] $gate_track($gate)
}

set index 0
foreach entry $switches {
    lassign $entry group drain source gate
    set x [expr {$left_edge + ($index + 0.5) * $switch_pitch}]
    set params $switch_params
    if {$index == 0} { lappend params viagl 100 }
    incr switch_count($group)
    small_unit $nfet xswitch${group}_$switch_count($group) $params $x $switch_y $nfet_shift $nfet_pad $source $drain $gate
    incr index
}

# ring of the switch row to vss
set ring_x [expr {$left_edge}]
rect metal1 [expr {$ring_x - 0.115}] $lower_track(vss) [expr {$ring_x + 0.115}] $switch_y
via via1 $ring_x $lower_track(vss) $via1_size

small_unit $nfet xinvert_n [concat $invert_n viagr 100] $invert_n_x $switch_y $nfet_shift $nfet_pad vss tc3_n tc3
small_unit $pfet xinvert_p [concat $invert_p viagr 100] $invert_p_x $switch_y $pfet_shift $pfet_pad vdd tc3_n tc3

# inverter rings to their rails
foreach {x half net} [list $invert_n_x [expr {[lindex $invert_n_size 0] / 2.0}] vss \
                           $invert_p_x [expr {[lindex $invert_p_size 0] / 2.0}] vdd] {
    set ring_x [expr {$x + $half}]
    rect metal1 [expr {$ring_x - 0.115}] $lower_track($net) [expr {$ring_x + 0.115}] $switch_y
    via via1 $ring_x $lower_track($net) $via1_size
}

# -----------------------------------------------------------------------------
# Vertical straps
# -----------------------------------------------------------------------------

set index 0
foreach net $straps {
    set x [expr {$bus_left + ($index + 0.5) * $strap_pitch}]
    set ys [lsort -real $track_list($net)]
    set half [expr {$strap_width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - $half}] [expr {$x + $half}] [expr {[lindex $ys end] + $half}]
    foreach y $ys { via via2 $x $y $via2_size }
    set strap_x($net) $x
    incr index
}

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------

proc mark {net} {
    global strap_x track_list bus_left
    set y [lindex [lsort -real $track_list($net)] 0]
    if {[info exists strap_x($net)]} {
        set x $strap_x($net)
        box [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.1}]]
        label $net c metal3
    } else {
        set x [expr {$bus_left + 0.3}]
        box [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.1}]]
        label $net c metal2
    }
}

set index 1
foreach net $ports {
    mark $net
    port make $index
    incr index
}
foreach net $inner_labels { mark $net }

# -----------------------------------------------------------------------------
# Centroids
# -----------------------------------------------------------------------------

set centre_x [expr {($columns - 1) * $pitch_x / 2.0}]
set centre_y [expr {($rows - 1) * $pitch_y / 2.0}]
foreach group {R B 0 1 2 3} {
    set sum_x 0.0
    set sum_y 0.0
    foreach point $centres($group) {
        set sum_x [expr {$sum_x + [lindex $point 0]}]
        set sum_y [expr {$sum_y + [lindex $point 1]}]
    }
    set units [llength $centres($group)]
    puts [format "centroid %-7s %2d stacks  dx %+.3f um  dy %+.3f um" $drain_net($group) $units \
        [expr {$sum_x / $units - $centre_x}] [expr {$sum_y / $units - $centre_y}]]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
