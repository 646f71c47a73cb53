# =============================================================================
# kedri_ota.tcl          Two-stage Miller OTA, matched rows
# =============================================================================

set cell kedri_ota
set pfet sky130::sky130_fd_pr__pfet_01v8_lvt
set nfet sky130::sky130_fd_pr__nfet_01v8

# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------

array set unit_params {
    bias   {w 8    l 4  nf 1}
    pair   {w 12   l 10 nf 1}
    load   {w 3    l 12 nf 1}
    drive  {w 1    l 4  nf 1}
    hold   {w 0.42 l 1  nf 1}
}

# The MIM generator stops at 30 um unless its limits are raised. No rule
# bounds the plate's size.
set miller_params {w 32 l 32 wmax 32 lmax 32}
set null_params   {w 0.69 l 60 viagl 100}

# -----------------------------------------------------------------------------
# Placement maps
# -----------------------------------------------------------------------------
# D is a dummy on the row's rail. The pair and its load are ABBA. The bias
# row has the diodes in the middle, split by the seventh source unit, so that
# diodes, tail and sources all share the row's centre.

set bias_map  {D S S S T T B B S B B T T S S S D}
set pair_map  {D P N N P D}
set load_map  {D P N N P D}
set drive_map {X X X X X X X}

# group: instance prefix, left stripe, right stripe, gate, gate pad
array set group {
    bias,B  {xbias   vdd  ibias  ibias  top}
    bias,T  {xtail   vdd  tail   ibias  top}
    bias,S  {xsource vdd  out    ibias  top}
    pair,P  {xinp    tail stage1 inp    top}
    pair,N  {xinn    tail load   inn    bottom}
    load,P  {xloadp  vss  stage1 load   top}
    load,N  {xloadn  vss  load   load   top}
    drive,X {xdrive  vss  out    stage1 top}
}

array set rail {bias vdd pair vdd load vss drive vss}

# Stripe tracks of each row, from the row's centre. vdd and tail flank the
# inp and inn gate lines, and out keeps to the far side of the bias row.
# Every via stays 0.16 um inside the end of its stripe.
array set row_tracks {
    bias  {out -3.0  tail -1.0  ibias 1.0  vdd 3.0}
    pair  {tail -4.5  load -1.5  stage1 1.5  vdd 4.5}
    load  {vss -1.0  stage1 0.0  load 1.0}
    drive {vss -0.25  out 0.25}
}

# the driver's stripes are 1 um long, so its two tracks are narrower
array set track_width {bias 0.40 pair 0.40 load 0.40 drive 0.30}

# -----------------------------------------------------------------------------
# Metal
# -----------------------------------------------------------------------------

set gate_width    0.30
set step_width    0.36
set via1_size     0.26
set via2_size     0.40
set via3_size     0.40
set strap_width   0.80
set strap_pitch   1.60
set strap_gap     2.00
set track_overrun 0.40
set label_gap     1.00
set row_gap       0.45
set well_gap      2.00
set null_gap      1.00
set miller_gap    2.00
set comp_width    0.80
set straps        {vdd vss ibias tail load stage1 out}
set ports         {vdd vss inp inn out ibias hold}
set inner_labels  {tail stage1 load}

# terminal and ring centres of the resistor, from its own centre
set null_pad      31.0
set null_ring     0.91
set miller_rise   2.00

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

# Place one generated cell, turned clockwise by rotation degrees, with its
# abutment box centred on (x, y).
proc place {device name params x y {rotation 0}} {
    box 0 0 0 0
    magic::gencell $device $name {*}$params
    if {[instance list celldef $name] eq ""} {
        error "generator drew nothing for $name"
    }
    if {$rotation != 0} {
        select cell $name
        rotate $rotation
        select clear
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

proc param {params key} {
    return [dict get $params $key]
}

# Stripe, gate-pad and gate-via offsets of a one-finger unit. The nfet's pad
# sits 0.045 um lower than the pfet's, so its via is raised to keep the via's
# metal1 0.16 um clear of the stripe.
proc geometry {device params} {
    set w [param $params w]
    set l [param $params l]
    set stripe [expr {$l / 2.0 + 0.145}]
    set pad    [expr {$w / 2.0 + ([string match *pfet* $device] ? 0.32 : 0.275)}]
    set gate   [expr {$w / 2.0 + 0.32}]
    return [list $stripe $pad $gate [expr {$w / 2.0}]]
}

# A dummy's gate pad tied to both stripes, and its left stripe to the rail.
proc tie_dummy {x y geometry rail_y} {
    global via1_size
    lassign $geometry stripe pad gate half
    set left  [expr {$x - $stripe}]
    set right [expr {$x + $stripe}]
    set top   [expr {$y + $pad + 0.115}]
    rect metal1 [expr {$left - 0.115}] [expr {$y + $half - 0.05}] [expr {$left + 0.165}] $top
    rect metal1 [expr {$right - 0.165}] [expr {$y + $half - 0.05}] [expr {$right + 0.115}] $top
    via via1 $left $rail_y $via1_size
}

# Draw one matched row centred on (0, y). Returns its edges and the gate vias'
# x, by net.
proc draw_row {row map device y} {
    global unit_params group rail row_tracks track_y gate_y via1_size count
    set params $unit_params($row)
    lassign [size_of $device $params] pitch height
    set geometry [geometry $device $params]
    lassign $geometry stripe pad gate
    set columns [llength $map]
    set left [expr {-$columns * $pitch / 2.0}]
    foreach {net offset} $row_tracks($row) { set track_y($row,$net) [expr {$y + $offset}] }
    set rail_y $track_y($row,$rail($row))

    for {set column 0} {$column < $columns} {incr column} {
        set slot [lindex $map $column]
        set x [expr {$left + ($column + 0.5) * $pitch}]
        set unit $params
        if {$column == 0 && $slot eq "D"} { lappend unit viagl 100 }
        if {$column == $columns - 1} { lappend unit viagr 100 }

        if {$slot eq "D"} {
            place $device xdummy_${row}_$column $unit $x $y
            tie_dummy $x $y $geometry $rail_y
        } else {
            lassign $group($row,$slot) prefix left_net right_net gate_net side
            set name $prefix[incr count($prefix)]
            place $device $name $unit $x $y
            via via1 [expr {$x - $stripe}] $track_y($row,$left_net) $via1_size
            via via1 [expr {$x + $stripe}] $track_y($row,$right_net) $via1_size
            set gate_y($gate_net) [expr {$side eq "top" ? $y + $gate : $y - $gate}]
            via via1 $x $gate_y($gate_net) $via1_size
            lappend gate_x($gate_net) $x
        }
    }

    # ring to the rail at both ends
    set right [expr {-$left}]
    if {[lindex $map 0] eq "D"} {
        via via1 $left $rail_y $via1_size
    }
    via via1 $right $rail_y $via1_size
    return [list $left $right [array get gate_x]]
}

proc pin {net layer x y} {
    box [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net c $layer
}

# =============================================================================
# Drawing
# =============================================================================

snap internal
cellname create $cell
load $cell

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# Bias row at the bottom, then the pair, its load and the second stage. The
# two PMOS rows stand row_gap apart so that their n-wells merge.

set bias_height  [lindex [size_of $pfet $unit_params(bias)] 1]
set pair_height  [lindex [size_of $pfet $unit_params(pair)] 1]
set load_height  [lindex [size_of $nfet $unit_params(load)] 1]
set drive_height [lindex [size_of $nfet $unit_params(drive)] 1]
set hold_width   [lindex [size_of $nfet $unit_params(hold)] 0]

set bias_y  0.0
set pair_y  [expr {$bias_y + ($bias_height + $pair_height) / 2.0 + $row_gap}]
set load_y  [expr {$pair_y + ($pair_height + $load_height) / 2.0 + $well_gap}]
set drive_y [expr {$load_y + ($load_height + $drive_height) / 2.0 + $row_gap}]

foreach {row map device y} [list \
        bias  $bias_map  $pfet $bias_y \
        pair  $pair_map  $pfet $pair_y \
        load  $load_map  $nfet $load_y \
        drive $drive_map $nfet $drive_y] {
    lassign [draw_row $row $map $device $y] row_left($row) row_right($row) gates
    array set gate_x $gates
}

# -----------------------------------------------------------------------------
# Output hold
# -----------------------------------------------------------------------------
# The hold unit is narrower than a driver, so it is centred on the out track
# at the row's left end, its ring row_gap clear of the drivers' ring. Its
# source reaches the vss track through a short metal2 step, and the out
# track stops at its drain.

lassign [geometry $nfet $unit_params(hold)] hold_stripe hold_pad hold_gate
set hold_x [expr {$row_left(drive) - $row_gap - $hold_width / 2.0}]
set hold_y $track_y(drive,out)
place $nfet xhold [concat $unit_params(hold) viagl 100] $hold_x $hold_y
set hold_source [expr {$hold_x - $hold_stripe}]
set hold_drain  [expr {$hold_x + $hold_stripe}]
via via1 $hold_source $hold_y $via1_size
via via1 $hold_drain  $hold_y $via1_size
rect metal2 [expr {$hold_source - $step_width / 2.0}] $track_y(drive,vss) \
    [expr {$hold_source + $step_width / 2.0}] [expr {$hold_y + 0.16}]
set gate_y(hold) [expr {$hold_y + $hold_gate}]
via via1 $hold_x $gate_y(hold) $via1_size
set row_left(drive) [expr {$hold_x - $hold_width / 2.0}]
via via1 $row_left(drive) $track_y(drive,vss) $via1_size

# -----------------------------------------------------------------------------
# Nulling resistor
# -----------------------------------------------------------------------------
# Turned on its side along the top of the second stage, so that the block is
# no taller than its rows. Its stage1 end lies over the first driver and is
# joined to that driver's gate pad on metal1. The ring's metal1 side is then
# on top.

set null_y [expr {$drive_y + $drive_height / 2.0 + $null_gap + $null_ring}]
set first_drive [lindex [lsort -real $gate_x(stage1)] 0]
set null_x [expr {$first_drive + $null_pad}]
set null_length [lindex [place sky130::sky130_fd_pr__res_high_po_0p69 xnull $null_params $null_x $null_y 90] 0]

set stage1_end [expr {$null_x - $null_pad}]
set comp_end   [expr {$null_x + $null_pad}]
rect metal1 [expr {$stage1_end - 0.15}] [expr {$gate_y(stage1) - 0.16}] [expr {$stage1_end + 0.15}] $null_y

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

set bus_left [expr {max($row_right(bias), $row_right(pair), $row_right(load), $row_right(drive), \
    $null_x + $null_length / 2.0) + $strap_gap}]
set index 0
foreach net $straps {
    set strap_x($net) [expr {$bus_left + ($index + 0.5) * $strap_pitch}]
    incr index
}

# The out track of the second stage starts at the hold device's drain.
foreach row {bias pair load drive} {
    foreach {net offset} $row_tracks($row) {
        set start [expr {$row_left($row) - $track_overrun}]
        if {$row eq "drive" && $net eq "out"} { set start [expr {$hold_drain - 0.2}] }
        track $net $track_y($row,$net) $start [expr {$strap_x($net) + $track_overrun}] $track_width($row)
    }
}

# gate lines
foreach net {ibias load stage1} {
    set x1 [expr {[lindex [lsort -real $gate_x($net)] 0] - 0.3}]
    track $net $gate_y($net) $x1 [expr {$strap_x($net) + $track_overrun}] $gate_width
}
foreach net {inp inn} {
    set x2 [expr {[lindex [lsort -real $gate_x($net)] end] + 0.3}]
    track $net $gate_y($net) [expr {$row_left(pair) - $label_gap - 0.3}] $x2 $gate_width
}
track hold $gate_y(hold) [expr {$row_left(drive) - $label_gap - 0.3}] [expr {$hold_x + 0.3}] $gate_width

# -----------------------------------------------------------------------------
# Resistor ends
# -----------------------------------------------------------------------------
# The ring is tied to the vss strap from its top side. comp rises to metal4
# at the resistor and runs to the MIM's top plate.

set ring_y [expr {$null_y + $null_ring}]
via via1 $comp_end $ring_y $via1_size
track vss $ring_y [expr {$comp_end - 0.3}] [expr {$strap_x(vss) + $track_overrun}] $track_width(load)

via via1 $comp_end $null_y $via1_size
rect metal2 [expr {$comp_end - 0.3}] [expr {$null_y - 0.3}] [expr {$comp_end + 0.3}] [expr {$null_y + 0.3}]
via via2 $comp_end $null_y $via2_size
rect metal3 [expr {$comp_end - 0.3}] [expr {$null_y - 0.3}] [expr {$comp_end + 0.3}] [expr {$null_y + 0.3}]
via via3 $comp_end $null_y $via3_size

# -----------------------------------------------------------------------------
# Miller capacitor
# -----------------------------------------------------------------------------
# The top plate (metal4) takes comp at its left edge, and the bottom plate
# (metal3, c1) takes out from the out strap.

set miller_left [expr {$strap_x(out) + $strap_width / 2.0 + $miller_gap}]
set miller_size [size_of sky130::sky130_fd_pr__cap_mim_m3_1 $miller_params]
set miller_half [expr {[lindex $miller_size 0] / 2.0}]
set miller_y    [expr {$null_y + $miller_rise - $miller_half}]
place sky130::sky130_fd_pr__cap_mim_m3_1 xmiller $miller_params [expr {$miller_left + $miller_half}] $miller_y

set half [expr {$comp_width / 2.0}]
rect metal4 [expr {$comp_end - 0.3}] [expr {$null_y - $half}] [expr {$miller_left + 2.0}] [expr {$null_y + $half}]

set stub_y $track_y(drive,out)
rect metal3 $strap_x(out) [expr {$stub_y - 1.0}] [expr {$miller_left + 0.1}] [expr {$stub_y + 1.0}]

# -----------------------------------------------------------------------------
# Vertical straps
# -----------------------------------------------------------------------------

foreach net $straps {
    set x $strap_x($net)
    set ys [lsort -real $track_list($net)]
    set half [expr {$strap_width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - $half}] [expr {$x + $half}] [expr {[lindex $ys end] + $half}]
    foreach y $ys { via via2 $x $y $via2_size }
}

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------

proc mark {net} {
    global strap_x track_list gate_y row_left label_gap
    if {[info exists strap_x($net)]} {
        pin $net metal3 $strap_x($net) [lindex [lsort -real $track_list($net)] 0]
    } elseif {$net eq "hold"} {
        pin $net metal2 [expr {$row_left(drive) - $label_gap}] $gate_y($net)
    } else {
        pin $net metal2 [expr {$row_left(pair) - $label_gap}] $gate_y($net)
    }
}

set index 1
foreach net $ports {
    mark $net
    port make $index
    incr index
}
foreach net $inner_labels { mark $net }
pin comp metal4 [expr {$comp_end + 1.0}] $null_y

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
