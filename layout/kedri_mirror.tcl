# =============================================================================
# kedri_mirror.tcl          Cascoded PMOS output mirror, common-centroid
# =============================================================================

set cell   kedri_mirror
set device sky130::sky130_fd_pr__pfet_01v8_lvt

# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------
# The generator takes w per finger, so the 60 um cascode is drawn as 4 x 15.

set main_params {w 6.5 l 8.5 nf 1}
set casc_params {w 15  l 1   nf 4}

# stripe and gate-pad centres of the generated units, from their own origin
set main_stripe_x   4.395
set main_stripe_h   3.25
set main_pad_y      3.57
set casc_stripe_x   1.29
set casc_stripe_h   7.50
set casc_pad_y      7.82
set casc_pad_x      2.415

# -----------------------------------------------------------------------------
# Placement maps
# -----------------------------------------------------------------------------
# Main array, top row first. Groups I and 1 to 4, D for a dummy. 25 units
# fill 27 inner slots, and the two free slots are dummies one column either
# side of the centre, so the input and the four outputs each sum exactly to
# the centre. Units of one group rarely touch, and every group has about the
# same spread about the centre.

set main_map {
    {D D D D D D D D D D D}
    {D 1 4 3 I 2 1 I 4 2 D}
    {D 2 3 1 D 4 D 3 3 I D}
    {D I 4 2 I 3 1 2 4 1 D}
    {D D D D D D D D D D D}
}

set casc_top    {D I I I I I D 1 1 1 1 1 D}
set casc_bottom {D 2 2 2 2 2 3 3 3 3 3 4 4 4 4 4 D}

array set drain_net {I mid_in 1 mid1 2 mid2 3 mid3 4 mid4}
array set out_net   {I in     1 out1 2 out2 3 out3 4 out4}

# track order, bottom up; vdd sits between the gate line in and the outputs
set main_tracks {vdd mid_in mid1 mid2 mid3 mid4}
set casc_tracks {in mid_in vdd mid1 mid2 mid3 mid4 out1 out2 out3 out4}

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
set row_gap       0.45
set straps        {vdd in vbc mid_in mid1 mid2 mid3 mid4}
set ports         {vdd in vbc out1 out2 out3 out4}
set inner_labels  {mid_in mid1 mid2 mid3 mid4}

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
proc place {name params x y} {
    global device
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

# Spread one row's tracks evenly over +-half about y, the first at the bottom.
proc spread_tracks {nets y half right} {
    global bus_left track_width
    set step [expr {[llength $nets] > 1 ? 2.0 * $half / ([llength $nets] - 1) : 0}]
    set placed {}
    set index 0
    foreach net $nets {
        set track [expr {$y - $half + $index * $step}]
        track $net $track $bus_left $right $track_width
        lappend placed $net $track
        incr index
    }
    return $placed
}

proc group_nets {map} {
    global drain_net
    set nets {}
    foreach slot $map {
        if {[info exists drain_net($slot)]} { lappend nets $slot }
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
set main_size [place probe_main $main_params 0 0]
set casc_size [place probe_casc $casc_params 0 0]
select cell probe_main
delete
select cell probe_casc
delete
lassign $main_size main_pitch_x main_pitch_y
lassign $casc_size casc_pitch_x casc_pitch_y

set main_rows    [llength $main_map]
set main_columns [llength [lindex $main_map 0]]
set left_edge    [expr {-$main_pitch_x / 2.0}]
set main_right   [expr {$left_edge + $main_columns * $main_pitch_x}]
set bus_left     [expr {$left_edge - $strap_gap - [llength $straps] * $strap_pitch}]

# -----------------------------------------------------------------------------
# Main array
# -----------------------------------------------------------------------------

set count 0
for {set row 0} {$row < $main_rows} {incr row} {
    set map [lindex $main_map [expr {$main_rows - 1 - $row}]]
    set y   [expr {$row * $main_pitch_y}]

    # tracks of this row
    set present [group_nets $map]
    set nets {}
    foreach net $main_tracks {
        foreach group $present {
            if {$drain_net($group) eq $net} { lappend nets $net }
        }
        if {$net eq "vdd"} { lappend nets vdd }
    }
    array unset track_y
    array set track_y [spread_tracks $nets $y [expr {$main_stripe_h - 0.35}] [expr {$main_right + $track_overrun}]]
    if {[llength $present] > 0} {
        track in [expr {$y + $main_pad_y}] $bus_left [expr {$main_right + $track_overrun}] $gate_width
    }

    # units
    for {set column 0} {$column < $main_columns} {incr column} {
        set slot [lindex $map $column]
        set x    [expr {$column * $main_pitch_x}]
        set left  [expr {$x - $main_stripe_x}]
        set right [expr {$x + $main_stripe_x}]
        if {$slot eq "D"} {
            set params $main_params
            if {$column == 0} { lappend params viagl 100 }
            if {$column == $main_columns - 1} { lappend params viagr 100 }
            place xdummy_main_${row}_$column $params $x $y

            # gate pad tied to both stripes
            set top [expr {$y + $main_pad_y + 0.115}]
            rect metal1 [expr {$left - 0.115}] [expr {$y + $main_stripe_h - 0.05}] [expr {$left + 0.165}] $top
            rect metal1 [expr {$right - 0.165}] [expr {$y + $main_stripe_h - 0.05}] [expr {$right + 0.115}] $top
            via via1 $left $track_y(vdd) $via1_size
            if {$column == 0} { via via1 [expr {$x - $main_pitch_x / 2.0}] $track_y(vdd) $via1_size }
            if {$column == $main_columns - 1} { via via1 [expr {$x + $main_pitch_x / 2.0}] $track_y(vdd) $via1_size }
        } else {
            incr count
            place xmain_$count $main_params $x $y
            lappend centres($slot) [list $x $y]
            via via1 $left $track_y(vdd) $via1_size
            via via1 $right $track_y($drain_net($slot)) $via1_size
            via via1 $x [expr {$y + $main_pad_y}] $via1_size
        }
    }
}

# The ring metal of the outer dummy columns stops short of the next row's,
# so one metal1 bar joins it from the bottom ring to the top ring (met1.2).
set array_bottom [expr {-$main_pitch_y / 2.0}]
set array_top    [expr {($main_rows - 0.5) * $main_pitch_y}]
foreach edge [list $left_edge $main_right] {
    rect metal1 [expr {$edge - 0.115}] $array_bottom [expr {$edge + 0.115}] $array_top
}

# -----------------------------------------------------------------------------
# Cascode rows
# -----------------------------------------------------------------------------

# The cascode rings stand row_gap clear of the main array's ring, so that
# contacts of unequal pitch never overlap while the n-wells still merge.
set casc_offset [expr {($main_pitch_y + $casc_pitch_y) / 2.0 + $row_gap}]
set casc_rows [list \
    [list $casc_bottom [expr {-$casc_offset}]] \
    [list $casc_top    [expr {($main_rows - 1) * $main_pitch_y + $casc_offset}]]]

set count 0
set row 0
foreach entry $casc_rows {
    lassign $entry map y
    set columns [llength $map]
    set right_edge [expr {$left_edge + $columns * $casc_pitch_x}]

    # tracks of this row
    set present [group_nets $map]
    set nets {}
    foreach net $casc_tracks {
        if {$net eq "vdd"} { lappend nets vdd; continue }
        foreach group $present {
            if {$drain_net($group) eq $net || $out_net($group) eq $net} { lappend nets $net }
        }
    }
    array unset track_y
    array set track_y [spread_tracks $nets $y [expr {$casc_stripe_h - 0.6}] [expr {$right_edge + $track_overrun}]]
    track vbc [expr {$y + $casc_pad_y}] $bus_left [expr {$right_edge + $track_overrun}] $gate_width

    # units
    for {set column 0} {$column < $columns} {incr column} {
        set slot [lindex $map $column]
        set x [expr {$left_edge + ($column + 0.5) * $casc_pitch_x}]
        set pad [expr {$y + $casc_pad_y}]
        rect metal1 [expr {$x - $casc_pad_x}] [expr {$pad - 0.115}] [expr {$x + $casc_pad_x}] [expr {$pad + 0.115}]
        if {$slot eq "D"} {
            set params $casc_params
            if {$column == 0} { lappend params viagl 100 }
            if {$column == $columns - 1} { lappend params viagr 100 }
            place xdummy_casc_${row}_$column $params $x $y

            # gate bar tied to the first stripe, every stripe on vdd
            set first [expr {$x - 2 * $casc_stripe_x}]
            rect metal1 [expr {$first - 0.115}] [expr {$y + $casc_stripe_h - 0.05}] [expr {$first + 0.165}] [expr {$pad + 0.115}]
            for {set stripe -2} {$stripe <= 2} {incr stripe} {
                via via1 [expr {$x + $stripe * $casc_stripe_x}] $track_y(vdd) $via1_size
            }
            if {$column == 0} { via via1 [expr {$x - $casc_pitch_x / 2.0}] $track_y(vdd) $via1_size }
            if {$column == $columns - 1} { via via1 [expr {$x + $casc_pitch_x / 2.0}] $track_y(vdd) $via1_size }
        } else {
            incr count
            place xcasc_$count $casc_params $x $y
            via via1 $x $pad $via1_size
            for {set stripe -2} {$stripe <= 2} {incr stripe} {
                if {$stripe % 2 == 0} { set net $drain_net($slot) } else { set net $out_net($slot) }
                via via1 [expr {$x + $stripe * $casc_stripe_x}] $track_y($net) $via1_size
            }
        }
    }
    incr row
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
set centre_y [expr {($main_rows - 1) * $main_pitch_y / 2.0}]
foreach group {I 1 2 3 4} {
    set sum_x 0.0
    set sum_y 0.0
    foreach point $centres($group) {
        set sum_x [expr {$sum_x + [lindex $point 0]}]
        set sum_y [expr {$sum_y + [lindex $point 1]}]
    }
    set units [llength $centres($group)]
    puts [format "centroid %-6s %d units  dx %+.3f um  dy %+.3f um" $drain_net($group) $units \
        [expr {$sum_x / $units - $centre_x}] [expr {$sum_y / $units - $centre_y}]]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
