# =============================================================================
# kedri_qdac.tcl          q DAC, common-centroid sources and steering
# =============================================================================

set cell kedri_qdac
set lvt  sky130::sky130_fd_pr__pfet_01v8_lvt

# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------
# The generator takes w per finger, so the 15.16 um base cascode is 2 x 7.58.
# Every width is a multiple of 0.01 um, so that a device's centre falls on
# the 0.005 um grid.

set unit_params      {w 1.17 l 8.5 nf 1}
set base_params      {w 3.24 l 8.5 nf 1}
set casc_params      {w 5.93 l 1   nf 1}
set casc_base_params {w 7.58 l 1   nf 2}

# stripe and gate-pad geometry of the generated units, from their own origin;
# a stripe is half the finger width high and the gate pad sits 0.32 um above
set main_stripe_x    4.395
set main_pad_x       4.23
foreach {kind params} [list unit $unit_params base $base_params casc $casc_params casc_base $casc_base_params] {
    set stripe_h($kind) [expr {[dict get $params w] / 2.0}]
    set pad_y($kind)    [expr {$stripe_h($kind) + 0.32}]
}
array set pad_x      {casc 0.48 casc_base 1.125}
array set stripe_x   {casc 0.645 casc_base 1.29}

# -----------------------------------------------------------------------------
# Placement maps
# -----------------------------------------------------------------------------
# Main array, top row first, one entry per device. Two neighbouring entries
# of a bit make one unit, its two devices in series. B is the base, 0 to 3
# the bits and D a dummy. The base devices are taller, so they take a row of
# their own at the centre, filled out with dummies of their size. Bits 1 to 3
# are point-symmetric about the centre. Bit 0 is a single unit and sits next
# to the centre, with a dummy unit in the mirrored slot. Units below the base
# are drawn mirrored, so that the upper and lower devices of every bit share
# the centroid too.

set main_map {
    {D D D D D D D D D D}
    {D 3 3 2 2 2 2 3 3 D}
    {D 3 3 1 1 0 0 3 3 D}
    {D D D D B B D D D D}
    {D 3 3 D D 1 1 3 3 D}
    {D 3 3 2 2 2 2 3 3 D}
    {D D D D D D D D D D}
}
set base_row 3

# Cascode row, dummies at both ends. The base cascode is taller, so the row
# is aligned on its top edge, where every gate pad then lies on one line.
set casc_map {D B 0 1 1 2 2 2 2 3 3 3 3 3 3 3 3 D}

array set mid_net   {B mid_base 0 mid0 1 mid1 2 mid2 3 mid3}
array set drain_net {B out 0 steer0 1 steer1 2 steer2 3 steer3}

# -----------------------------------------------------------------------------
# Steering, sign inverter and power-down
# -----------------------------------------------------------------------------
# name, generator, parameters, then the nets of the left stripe, the gate and
# the right stripe. Each group abuts, and its ring is tied to its rail at the
# group's outer end.

set pmos_list {
    {xpdin  sky130_fd_pr__pfet_01v8     {w 0.42 l 1    nf 1} vdd en   in}
    {xinvp  sky130_fd_pr__pfet_01v8     {w 0.84 l 0.15 nf 1} vdd tc3  tc3n}
    {xdump3 sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1} vss tc3n steer3}
    {xdump2 sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1} vss tc2  steer2}
    {xdump1 sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1} vss tc1  steer1}
    {xdump0 sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1} vss tc0  steer0}
}
set nmos_list {
    {xsw3   sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 nf 1} steer3 tc3n out}
    {xsw2   sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 nf 1} steer2 tc2  out}
    {xsw1   sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 nf 1} steer1 tc1  out}
    {xsw0   sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 nf 1} steer0 tc0  out}
    {xinvn  sky130_fd_pr__nfet_01v8     {w 0.42 l 0.15 nf 1} vss    tc3  tc3n}
}

# gate-pad half width and centre, by w/l
array set small_pad_x {0.42/1 0.48 0.84/0.15 0.145 0.42/0.35 0.155 0.42/0.15 0.145}
array set small_pad_y {0.42/1 0.53 0.84/0.15 0.74  0.42/0.35 0.53  0.42/0.15 0.485}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------
# Main rows: the first two slots land on the stripes, the others on metal1
# run out from the stripe beside the lower gate pad. The cascode band carries
# the sources and drains of the cascodes and the steering devices, and the
# bank below it every net that only the small devices use.

set unit_slots  {0.22 -0.22 -0.835 -1.30}
set base_slots  {0.50 -0.50}
set direct      2
set casc_tracks {vdd mid_base mid0 mid1 mid2 mid3 out steer0 steer1 steer2 steer3}
set bank_tracks {tc0 tc1 tc2 tc3 tc3n en in vss}

set track_width   0.30
set track_pitch   0.46
set via1_size     0.26
set via2_size     0.28
set strap_width   0.80
set strap_pitch   1.60
set strap_gap     2.00
set track_overrun 0.40
set row_gap       0.45
set small_gap     2.00
set group_gap     1.00
set straps        {vdd in mid_base mid0 mid1 mid2 mid3}
set ports         {vdd vss in vbc out en tc0 tc1 tc2 tc3}
set inner_labels  {mid_base mid0 mid1 mid2 mid3 steer0 steer1 steer2 steer3 tc3n}

# =============================================================================
# Procedures
# =============================================================================

proc internal {value} {
    return [expr {round($value * 200.0)}]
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

proc size_of {device params} {
    set size [place $device probe $params 0 0]
    select cell probe
    delete
    return $size
}

# Tie a dummy's gate pad to one stripe, and that stripe to vdd. One bar
# covers the via's pad too, since the two would leave a notch on a short
# stripe (met1.2).
proc tie_dummy {stripe side y pad_top vdd_y} {
    global via1_size
    set outer [expr {$stripe + $side * 0.13}]
    set inner [expr {$stripe - $side * 0.165}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$vdd_y - 0.19}] [expr {max($inner, $outer)}] [expr {$y + $pad_top}]
    via via1 $stripe $vdd_y $via1_size
}

# A main stripe reaches a low slot through metal1 beside the gate pad. side
# is -1 for a left stripe and 1 for a right one.
proc stripe_via {x side y slot_y slot} {
    global main_stripe_x main_pad_x direct via1_size
    if {$slot < $direct} {
        via via1 [expr {$x + $side * $main_stripe_x}] $slot_y $via1_size
        return
    }
    set inner [expr {$x + $side * ($main_pad_x + 0.14)}]
    set outer [expr {$x + $side * ($main_pad_x + 0.40)}]
    rect metal1 $inner [expr {$slot_y - 0.16}] $outer $y
    via via1 [expr {($inner + $outer) / 2.0}] $slot_y $via1_size
}

# Vertical metal1 from a small device's terminal to its track, ending in a
# via. Stripe stubs run 0.23 um wide beside the gate pad, clear of the ring
# metal at a group's end; gate stubs run down from the lower pad. The via
# sits against the stub's inner edge.
proc stub {inner side from to} {
    global via1_size
    set outer [expr {$inner + $side * 0.23}]
    set x1 [expr {min($inner, $outer)}]
    set x2 [expr {max($inner, $outer)}]
    if {$to < $from} {
        rect metal1 $x1 [expr {$to - 0.16}] $x2 $from
    } else {
        rect metal1 $x1 $from $x2 [expr {$to + 0.16}]
    }
    via via1 [expr {$inner + $side * $via1_size / 2.0}] $to $via1_size
}

proc group_nets {map} {
    global mid_net
    set nets {}
    foreach slot $map {
        if {[info exists mid_net($slot)]} { lappend nets $mid_net($slot) }
    }
    return [lsort -unique $nets]
}

# =============================================================================
# Drawing
# =============================================================================

snap internal
cellname create $cell
load $cell

# pitches from the generator's own abutment boxes
lassign [size_of $lvt $unit_params]      main_pitch_x unit_pitch_y
lassign [size_of $lvt $base_params]      base_pitch_x base_pitch_y
lassign [size_of $lvt $casc_params]      casc_pitch_x casc_pitch_y
lassign [size_of $lvt $casc_base_params] casc_base_pitch_x casc_base_pitch_y

set main_rows    [llength $main_map]
set main_columns [llength [lindex $main_map 0]]
set left_edge    [expr {-$main_pitch_x / 2.0}]
set main_right   [expr {$left_edge + $main_columns * $main_pitch_x}]
set bus_left     [expr {$left_edge - $strap_gap - [llength $straps] * $strap_pitch}]

# row centres, bottom up; the base row is taller
set y [expr {-$unit_pitch_y / 2.0}]
for {set row 0} {$row < $main_rows} {incr row} {
    set index [expr {$main_rows - 1 - $row}]
    set height [expr {$index == $base_row ? $base_pitch_y : $unit_pitch_y}]
    lappend row_y [expr {$y + $height / 2.0}]
    set y [expr {$y + $height}]
}
set array_bottom [expr {-$unit_pitch_y / 2.0}]
set array_top    $y

# -----------------------------------------------------------------------------
# Main array
# -----------------------------------------------------------------------------

set count 0
for {set row 0} {$row < $main_rows} {incr row} {
    set index  [expr {$main_rows - 1 - $row}]
    set map    [lindex $main_map $index]
    set y      [lindex $row_y $row]
    set kind   [expr {$index == $base_row ? "base" : "unit"}]
    set params [expr {$index == $base_row ? $base_params : $unit_params}]
    set slots  [expr {$index == $base_row ? $base_slots : $unit_slots}]
    set flip   [expr {$index > $base_row}]
    set top    $stripe_h($kind)
    set pad    [expr {$y + $pad_y($kind)}]

    # tracks of this row, vdd first
    array unset slot_of
    set slot 0
    foreach net [concat vdd [group_nets $map]] {
        set slot_of($net) $slot
        track $net [expr {$y + [lindex $slots $slot]}] $bus_left [expr {$main_right + $track_overrun}] $track_width
        incr slot
    }
    if {[llength [group_nets $map]] > 0} {
        track in $pad $bus_left [expr {$main_right + $track_overrun}] $track_width
    }
    set vdd_y [expr {$y + [lindex $slots 0]}]

    # devices
    set open -1
    for {set column 0} {$column < $main_columns} {incr column} {
        set group [lindex $map $column]
        set x [expr {$column * $main_pitch_x}]
        if {$group eq "D"} {
            set dummy_params $params
            if {$column == 0} { lappend dummy_params viagl 100 }
            if {$column == $main_columns - 1} { lappend dummy_params viagr 100 }
            place $lvt xdummy_main_${row}_$column $dummy_params $x $y
            set pad_top [expr {$pad_y($kind) + 0.115}]
            tie_dummy [expr {$x - $main_stripe_x}] -1 $y $pad_top $vdd_y
            tie_dummy [expr {$x + $main_stripe_x}] 1 $y $pad_top $vdd_y
            if {$column == 0} { via via1 [expr {$x - $main_pitch_x / 2.0}] $vdd_y $via1_size }
            if {$column == $main_columns - 1} { via via1 [expr {$x + $main_pitch_x / 2.0}] $vdd_y $via1_size }
            set open -1
            continue
        }

        # first or second device of its unit
        set second [expr {$open == $column - 1 && [lindex $map $open] eq $group}]
        set open [expr {$second ? -1 : $column}]
        incr count
        place $lvt xmain_$count $params $x $y
        lappend centres($group) [list $x $y]
        via via1 $x $pad $via1_size

        # The outer stripe carries vdd on the upper device and the mid net
        # on the lower one; the inner stripes meet across the ring.
        set side  [expr {$second ? 1 : -1}]
        set upper [expr {$second == $flip}]
        set net   [expr {$upper ? "vdd" : $mid_net($group)}]
        stripe_via $x $side $y [expr {$y + [lindex $slots $slot_of($net)]}] $slot_of($net)
        if {$second} {
            set inner [expr {$main_stripe_x - 0.115}]
            rect metal1 [expr {$x - $main_pitch_x + $inner}] [expr {$y - $top}] [expr {$x - $inner}] [expr {$y + $top}]
        }
    }
}

# The ring metal of the outer dummy columns stops short of the next row's,
# so one metal1 bar joins it from the bottom ring to the top ring (met1.2).
foreach edge [list $left_edge $main_right] {
    rect metal1 [expr {$edge - 0.115}] $array_bottom [expr {$edge + 0.115}] $array_top
}

# -----------------------------------------------------------------------------
# Cascode row
# -----------------------------------------------------------------------------

set casc_top [expr {$array_bottom - $row_gap}]
set casc_y   [expr {$casc_top - $casc_pitch_y / 2.0}]

set half [expr {($track_pitch * ([llength $casc_tracks] - 1)) / 2.0}]
set index 0
foreach net $casc_tracks {
    set band_y($net) [expr {$casc_y - $half + $index * $track_pitch}]
    incr index
}
set index 0
foreach net $bank_tracks {
    set band_y($net) [expr {$casc_y - $pad_y(casc) - $index * $track_pitch}]
    incr index
}
set band_y(vbc) [expr {$casc_y + $pad_y(casc)}]

# The base cascode stands row_gap clear of its neighbours, so that ring
# contacts of unequal height never overlap (licon.2) while the n-wells merge.
set x $left_edge
set columns [llength $casc_map]
for {set column 0} {$column < $columns} {incr column} {
    set group [lindex $casc_map $column]
    set kind  [expr {$group eq "B" ? "casc_base" : "casc"}]
    set pitch [expr {$group eq "B" ? $casc_base_pitch_x : $casc_pitch_x}]
    if {$group eq "B"} { set x [expr {$x + $row_gap}] }
    set cell_y [expr {$group eq "B" ? $casc_top - $casc_base_pitch_y / 2.0 : $casc_y}]
    set x [expr {$x + $pitch / 2.0}]
    set stripe $stripe_x($kind)

    # gate pad bar, which also joins the two pads of the base cascode
    rect metal1 [expr {$x - $pad_x($kind)}] [expr {$band_y(vbc) - 0.115}] [expr {$x + $pad_x($kind)}] [expr {$band_y(vbc) + 0.115}]

    if {$group eq "D"} {
        set params $casc_params
        if {$column == 0} { lappend params viagl 100 }
        if {$column == $columns - 1} { lappend params viagr 100 }
        place $lvt xdummy_casc_$column $params $x $cell_y
        tie_dummy [expr {$x - $stripe}] -1 $cell_y [expr {$pad_y(casc) + 0.115}] $band_y(vdd)
        via via1 [expr {$x + $stripe}] $band_y(vdd) $via1_size
        if {$column == 0} { via via1 [expr {$x - $pitch / 2.0}] $band_y(vdd) $via1_size }
        if {$column == $columns - 1} { via via1 [expr {$x + $pitch / 2.0}] $band_y(vdd) $via1_size }
    } else {
        incr count
        place $lvt xcasc_$count [expr {$group eq "B" ? $casc_base_params : $casc_params}] $x $cell_y
        via via1 $x $band_y(vbc) $via1_size
        via via1 [expr {$x - $stripe}] $band_y($mid_net($group)) $via1_size
        if {$group eq "B"} {
            # two fingers: the middle stripe is the drain
            via via1 [expr {$x + $stripe}] $band_y(mid_base) $via1_size
            via via1 $x $band_y(out) $via1_size
        } else {
            via via1 [expr {$x + $stripe}] $band_y($drain_net($group)) $via1_size
        }
    }
    set x [expr {$x + $pitch / 2.0}]
    if {$group eq "B"} { set x [expr {$x + $row_gap}] }
}
set casc_right $x

# -----------------------------------------------------------------------------
# Steering, sign inverter and power-down
# -----------------------------------------------------------------------------

proc small_row {list x body_net body_side} {
    global band_y casc_y small_pad_x small_pad_y
    set first 1
    foreach entry $list {
        lassign $entry name device params left gate right
        set size "[dict get $params w]/[dict get $params l]"
        if {$first && $body_side < 0} { lappend params viagl 100 }
        if {$entry eq [lindex $list end] && $body_side > 0} { lappend params viagr 100 }
        set width [lindex [size_of sky130::$device $params] 0]
        set x [expr {$x + $width / 2.0}]
        place sky130::$device $name $params $x $casc_y

        set pad_half $small_pad_x($size)
        set pad_low  [expr {$casc_y - $small_pad_y($size)}]
        set pad_high [expr {$casc_y + $small_pad_y($size)}]
        foreach side {-1 1} net [list $left $right] {
            stub [expr {$x + $side * ($pad_half + 0.14)}] $side $casc_y $band_y($net)
        }
        stub [expr {$x - 0.115}] 1 $pad_low $band_y($gate)

        # The upper gate pad alone is below the minimum area (met1.6).
        rect metal1 [expr {$x - $pad_half}] [expr {$pad_high - 0.115}] [expr {$x + $pad_half}] [expr {$pad_high + 0.215}]

        # body tie from the ring's metal1 at the group's end, held clear of
        # the outer stripe's stub
        if {($first && $body_side < 0) || ($entry eq [lindex $list end] && $body_side > 0)} {
            set ring [expr {$x + $body_side * $width / 2.0}]
            stub [expr {$ring - $body_side * 0.05}] $body_side $casc_y $band_y($body_net)
        }
        set x [expr {$x + $width / 2.0}]
        set first 0
    }
    return $x
}

set x [small_row $pmos_list [expr {$casc_right + $small_gap}] vdd -1]
set small_right [small_row $nmos_list [expr {$x + $group_gap}] vss 1]

# band and bank tracks, under the cascodes and over the small devices
foreach net [concat $casc_tracks $bank_tracks vbc] {
    track $net $band_y($net) $bus_left [expr {$small_right + $track_overrun}] $track_width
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

set centre_x [expr {($main_columns - 1) * $main_pitch_x / 2.0}]
set centre_y [lindex $row_y [expr {$main_rows - 1 - $base_row}]]
foreach group {B 0 1 2 3} {
    set sum_x 0.0
    set sum_y 0.0
    foreach point $centres($group) {
        set sum_x [expr {$sum_x + [lindex $point 0]}]
        set sum_y [expr {$sum_y + [lindex $point 1]}]
    }
    set devices [llength $centres($group)]
    puts [format "centroid %-8s %2d devices  dx %+.3f um  dy %+.3f um" $mid_net($group) $devices \
        [expr {$sum_x / $devices - $centre_x}] [expr {$sum_y / $devices - $centre_y}]]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
