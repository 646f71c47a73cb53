# =============================================================================
# kedri_bias.tcl          beta-multiplier bias, start-up and power-down
# =============================================================================

set cell kedri_bias
set nfet sky130::sky130_fd_pr__nfet_01v8
set pfet sky130::sky130_fd_pr__pfet_01v8
set plvt sky130::sky130_fd_pr__pfet_01v8_lvt

# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------

set core_params    {w 10   l 2}
set vbcs_params    {w 7.25 l 2}
set cascode_params {w 10   l 1}
set mirror_params  {w 16   l 8}

# replica of one output branch; the 60 um cascode is drawn as 4 x 15
set repsw_params   {w 10   l 0.5}
set repmain_params {w 6.5  l 8.5 nf 2}
set repcasc_params {w 15   l 1   nf 4}

# Devices of the jumper rows have no pad under the channel, so that their
# stripes can drop to the tracks below.
set pullup_params  {w 0.42 l 20   nf 3 botc 0}
set inverter_n_params {w 0.42 l 0.15 botc 0}
set inverter_p_params {w 0.84 l 0.15 botc 0}
set pulldown_n_params {w 0.42 l 1    botc 0}
set pulldown_p_params {w 0.42 l 1    botc 0}
set inject_params  {w 1    l 1    botc 0}
set enable_params  {w 2    l 0.5  botc 0}
set holdvbc_params {w 1    l 0.5  botc 0}
set cascb_params   {w 1    l 4    botc 0}

# Generator offsets, from its own origin. A gate pad sits 0.275 um (nfet) or
# 0.32 um (pfet) above the channel, and without a bottom pad the channel sits
# 0.155 um (nfet) or 0.18 um (pfet) below the ring's centre.
set finger_extra 0.29
array set pad_offset   {nfet 0.275 pfet 0.32}
array set centre_shift {nfet -0.155 pfet -0.18}

# -----------------------------------------------------------------------------
# Placement maps
# -----------------------------------------------------------------------------
# Core array, top row first. A is mn1, B mn2, S the start-up detector, I the
# OTA bias sink and D a dummy. mn1 sits round the centre, which holds one
# unit of I, and every group is mirrored through the centre.

set core_map {
    {D D D D D D D D D D D D D D D D D}
    {D B B B S B B B I B B B S B B B D}
    {D B B B B B B B A B B B B B B B D}
    {D B B B B B B A I A B B B B B B D}
    {D B B B B B B B A B B B B B B B D}
    {D B B B S B B B I B B B S B B B D}
    {D D D D D D D D D D D D D D D D D}
}
set vbcs_map    {D V V V V D}
set cascode_map {D C C C C C C C C D}

# PMOS mirror: the diode p1 between p2 and the m DAC's copy p4
set mirror_map  {D 3 2 1 4 D}

# group: instance, drain, source
array set group {
    A {xmn1  nbias   vss}
    B {xmn2  c2      rtop}
    S {xmsudet hold  vss}
    I {xmibias ibias vss}
    V {xmvbcs vbc    vss}
    C {xmcas p2      c2}
    1 {xp1   p2      vdd}
    2 {xp2   nbias   vdd}
    3 {xp3   vcn     vdd}
    4 {xp4   dac_ref vdd}
}

# track order in the map rows, bottom up
set track_order {vss vdd rtop c2 nbias hold ibias vbc p2 vcn dac_ref}

# Replica row: device, instance, parameters, stripes, gate. Its tracks sit
# inside the units, the gate lines at the pads.
set replica_units {
    {pfet xrepsw   repsw   {reptop vdd}                  hold}
    {plvt xrepm    repmain {reptop stack1 stack2}        vbc}
    {plvt xrepc    repcasc {stack2 vbc stack2 vbc stack2} vbc}
}
set replica_tracks {
    {stack2 -2.60 0.40}
    {stack1 -1.30 0.40}
    {reptop  0.00 0.40}
    {vdd     1.30 0.40}
    {vbc     3.57 0.30}
    {hold    5.32 0.30}
    {vbc     7.82 0.30}
}

# Jumper rows: device, instance, parameters, stripes, gate. Stripes drop to
# the tracks below the row and gates rise to the lines above it. "-" is a
# stack's own node.
set logic_n_units {
    {nfet xeninv_n  inverter_n {en_n vss}   en}
    {nfet xpdnbias  pulldown_n {nbias vss}  en_n}
    {nfet xmsuinj   inject     {p2 inject}  hold}
    {nfet xmsuen    enable     {inject nbias} en}
    {nfet xholdvbc  holdvbc    {vbc vss}    hold}
    {nfet xmcasb    cascb      {vcn vss}    vcn}
}
set logic_n_lower {en_n nbias p2 inject vbc vcn vss}
set logic_n_gates {en en_n hold vcn}

set logic_p_units {
    {plvt xmsupu    pullup     {vdd - - hold} en_n}
    {pfet xeninv_p  inverter_p {en_n vdd}   en}
    {pfet xpdhold   pulldown_p {hold vdd}   en}
    {pfet xpdp2     pulldown_p {p2 vdd}     en}
    {pfet xpdibias  pulldown_p {ibias vdd}  en}
}
set logic_p_lower {ibias p2 hold en_n vdd}
set logic_p_gates {en_n en}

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
set lower_pitch   0.90
set gate_pitch    0.70
set track_gap     0.80
set row_gap       0.45
set unit_gap      0.60
set well_gap      2.00
set straps        {vss vdd rtop nbias c2 hold ibias p2 vcn vbc en en_n}
set ports         {vdd vss rtop ibias nbias vbc en hold dac_ref}
set inner_labels  {p2 vcn c2 en_n}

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

proc track {net y x2 width} {
    global track_list bus_left
    set half [expr {$width / 2.0}]
    rect metal2 $bus_left [expr {$y - $half}] $x2 [expr {$y + $half}]
    lappend track_list($net) $y
}

# vertical metal1 from a stripe, pad or ring to a track outside the unit
proc jumper {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
    via via1 $x $y2 0.26
}

# Place one generated unit with its abutment box centred on (x, y).
proc place {device name params x y} {
    global nfet pfet plvt
    box 0 0 0 0
    magic::gencell [set $device] $name {*}$params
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

proc unit_size {device params} {
    set size [place $device probe $params 0 0]
    select cell probe
    delete
    select clear
    return $size
}

proc kind {device} {
    return [expr {$device eq "nfet" ? "nfet" : "pfet"}]
}

proc fingers {params} {
    return [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
}

# stripe or gate k of an nf-finger unit of length l, from the unit's centre;
# gates are at the half-integer positions
proc stripe_x {k nf length} {
    global finger_extra
    return [expr {($k - $nf / 2.0) * ($length + $finger_extra)}]
}

# metal1 bar over the gate pads of a multi-finger unit
proc pad_bar {x pad params} {
    set nf [fingers $params]
    set length [dict get $params l]
    set half [expr {$length / 2.0 - 0.02}]
    rect metal1 [expr {$x + [stripe_x 0.5 $nf $length] - $half}] [expr {$pad - 0.115}] \
        [expr {$x + [stripe_x [expr {$nf - 0.5}] $nf $length] + $half}] [expr {$pad + 0.115}]
}

# Spread tracks evenly over +-half about y, the first at the bottom.
proc spread_tracks {nets y half right} {
    global track_width
    set step [expr {[llength $nets] > 1 ? 2.0 * $half / ([llength $nets] - 1) : 0}]
    set placed {}
    set index 0
    foreach net $nets {
        set track [snapped [expr {$y - $half + $index * $step}]]
        track $net $track $right $track_width
        lappend placed [list $net $track]
        incr index
    }
    return $placed
}

# the track of net within +-reach of y, or exactly at y when reach is 0
proc find_track {tracks net y reach} {
    foreach entry $tracks {
        lassign $entry name ty
        if {$name ne $net} continue
        if {($reach == 0 && abs($ty - $y) < 0.001) || ($reach > 0 && abs($ty - $y) <= $reach)} {
            return $ty
        }
    }
    error "no track of $net near $y"
}

# tallest ring and the widths of a row of listed units
proc row_extent {units} {
    global unit
    set height 0.0
    foreach entry $units {
        lassign $entry device name key
        lassign [unit_size $device $unit($key)] x y
        set height [expr {max($height, $y)}]
        lappend widths $x
    }
    return [list $height $widths]
}

# One unit with its tracks inside: stripes and the gate pad are tied by via1
# to the row's tracks. A gate of "-" makes a dummy, tied with its stripes to
# the rail.
proc inner_unit {device name params x y stripes gate tracks rail} {
    global pad_offset via1_size
    place $device $name $params $x $y
    set nf     [fingers $params]
    set length [dict get $params l]
    set width  [dict get $params w]
    set pad    [expr {$y + $width / 2.0 + $pad_offset([kind $device])}]
    set reach  [expr {$width / 2.0 - 0.3}]
    set first  [stripe_x 0 $nf $length]
    if {$nf > 1} { pad_bar $x $pad $params }
    if {$gate eq "-"} {
        set stripes [lrepeat [expr {$nf + 1}] $rail]
        set pad_left [expr {$first + 0.165}]
        rect metal1 [expr {$x + $first - 0.115}] [expr {$y + $width / 2.0 - 0.05}] [expr {$x + $pad_left}] [expr {$pad + 0.115}]
    } else {
        via via1 [expr {$x + [stripe_x 0.5 $nf $length]}] [find_track $tracks $gate $pad 0] $via1_size
    }
    set k 0
    foreach net $stripes {
        if {$net ne "-"} {
            via via1 [expr {$x + [stripe_x $k $nf $length]}] [find_track $tracks $net $y $reach] $via1_size
        }
        incr k
    }
}

# One unit of a jumper row: stripes drop to the lower tracks, the gate rises
# to its line.
proc jumper_unit {device name params x y stripes gate} {
    global pad_offset centre_shift lower_track gate_track
    place $device $name $params $x $y
    set nf     [fingers $params]
    set length [dict get $params l]
    set width  [dict get $params w]
    set centre [expr {$y + $centre_shift([kind $device])}]
    set pad    [expr {$centre + $width / 2.0 + $pad_offset([kind $device])}]
    if {$nf > 1} { pad_bar $x $pad $params }
    set k 0
    foreach net $stripes {
        if {$net ne "-"} {
            jumper [expr {$x + [stripe_x $k $nf $length]}] $centre $lower_track($net)
        }
        incr k
    }
    jumper [expr {$x + [stripe_x 0.5 $nf $length]}] $pad $gate_track($gate)
}

# One row from a placement map, abutted from the left edge, with the drain,
# source and gate lines of its groups. Returns the row's track entries.
proc map_row {device params map y gate rail name} {
    global group track_order track_margin gate_width track_overrun pad_offset
    global via1_size left_edge count centres
    lassign [unit_size $device $params] pitch
    set width  [dict get $params w]
    set length [dict get $params l]
    set right  [expr {$left_edge + [llength $map] * $pitch + $track_overrun}]

    set present {}
    foreach slot $map {
        if {$slot ne "D"} { lappend present {*}[lrange $group($slot) 1 2] }
    }
    set nets {}
    foreach net $track_order {
        if {$net eq $rail || [lsearch $present $net] >= 0} { lappend nets $net }
    }
    set tracks [spread_tracks $nets $y [expr {$width / 2.0 - $track_margin}] $right]
    if {[llength $present] > 0} {
        set pad [snapped [expr {$y + $width / 2.0 + $pad_offset([kind $device])}]]
        track $gate $pad $right $gate_width
        lappend tracks [list $gate $pad]
    }

    set columns [llength $map]
    for {set column 0} {$column < $columns} {incr column} {
        set slot [lindex $map $column]
        set x [expr {$left_edge + ($column + 0.5) * $pitch}]
        if {$slot eq "D"} {
            set unit_params $params
            if {$column == 0} { lappend unit_params viagl 100 }
            if {$column == $columns - 1} { lappend unit_params viagr 100 }
            inner_unit $device xdummy_${name}_$column $unit_params $x $y {} - $tracks $rail
            set rail_y [find_track $tracks $rail $y $width]
            if {$column == 0} { via via1 [expr {$x - $pitch / 2.0}] $rail_y $via1_size }
            if {$column == $columns - 1} { via via1 [expr {$x + $pitch / 2.0}] $rail_y $via1_size }
        } else {
            lassign $group($slot) instance drain source
            incr count($instance)
            inner_unit $device ${instance}_$count($instance) $params $x $y [list $drain $source] $gate $tracks $rail
            lappend centres($slot) [list $x $y]
        }
    }
    return $tracks
}

# =============================================================================
# Drawing
# =============================================================================

snap internal
cellname create $cell
load $cell

set left_edge 0.0
set bus_left  [expr {$left_edge - $strap_gap - [llength $straps] * $strap_pitch}]

# unit parameters by short name
foreach name {inverter_n inverter_p pulldown_n pulldown_p inject enable holdvbc cascb pullup repsw repmain repcasc} {
    set unit($name) [set ${name}_params]
}

# heights of the rows, from the generator's abutment boxes
lassign [unit_size nfet $core_params]    core_pitch_x core_pitch_y
lassign [unit_size nfet $vbcs_params]    vbcs_pitch vbcs_height
lassign [unit_size nfet $cascode_params] cascode_pitch cascode_height
lassign [unit_size plvt $mirror_params]  mirror_pitch mirror_height

# -----------------------------------------------------------------------------
# Logic row, nfets
# -----------------------------------------------------------------------------

lassign [row_extent $logic_n_units] logic_n_height logic_n_widths
set lower_top [expr {([llength $logic_n_lower] - 1) * $lower_pitch}]
set logic_n_y [snapped [expr {$lower_top + $track_width / 2.0 + $track_gap + $logic_n_height / 2.0}]]
set x $left_edge
foreach width $logic_n_widths { set x [expr {$x + $width + $unit_gap}] }
set logic_n_right [expr {$x + $track_overrun}]

set index 0
foreach net $logic_n_lower {
    set lower_track($net) [snapped [expr {$lower_top - $index * $lower_pitch}]]
    track $net $lower_track($net) $logic_n_right $track_width
    incr index
}
set index 0
set gate_bottom [expr {$logic_n_y + $logic_n_height / 2.0 + $track_gap}]
foreach net $logic_n_gates {
    set gate_track($net) [snapped [expr {$gate_bottom + $index * $gate_pitch}]]
    track $net $gate_track($net) $logic_n_right $gate_width
    incr index
}

set x $left_edge
foreach entry $logic_n_units width $logic_n_widths {
    lassign $entry device name key stripes gate
    set params $unit($key)
    if {$x == $left_edge} { lappend params viagl 100 }
    jumper_unit $device $name $params [expr {$x + $width / 2.0}] $logic_n_y $stripes $gate
    set x [expr {$x + $width + $unit_gap}]
}
jumper $left_edge $logic_n_y $lower_track(vss)

# -----------------------------------------------------------------------------
# Core array
# -----------------------------------------------------------------------------

set core_rows   [llength $core_map]
set core_bottom [snapped [expr {$gate_track([lindex $logic_n_gates end]) + $gate_width / 2.0 + $track_gap}]]
for {set row 0} {$row < $core_rows} {incr row} {
    set y [expr {$core_bottom + ($row + 0.5) * $core_pitch_y}]
    map_row nfet $core_params [lindex $core_map [expr {$core_rows - 1 - $row}]] $y nbias vss core_$row
}
set core_top   [expr {$core_bottom + $core_rows * $core_pitch_y}]
set core_right [expr {$left_edge + [llength [lindex $core_map 0]] * $core_pitch_x}]

# The ring metal of the outer dummy columns stops short of the next row's,
# so one metal1 bar joins it from the bottom ring to the top ring (met1.2).
foreach edge [list $left_edge $core_right] {
    rect metal1 [expr {$edge - 0.115}] $core_bottom [expr {$edge + 0.115}] $core_top
}

# -----------------------------------------------------------------------------
# Cascode bias sink and cascode
# -----------------------------------------------------------------------------

set vbcs_y    [snapped [expr {$core_top + $row_gap + $vbcs_height / 2.0}]]
map_row nfet $vbcs_params $vbcs_map $vbcs_y nbias vss vbcs
set cascode_y [snapped [expr {$vbcs_y + $vbcs_height / 2.0 + $row_gap + $cascode_height / 2.0}]]
map_row nfet $cascode_params $cascode_map $cascode_y vcn vss cascode

# -----------------------------------------------------------------------------
# PMOS mirror
# -----------------------------------------------------------------------------

set mirror_y [snapped [expr {$cascode_y + $cascode_height / 2.0 + $well_gap + $mirror_height / 2.0}]]
map_row plvt $mirror_params $mirror_map $mirror_y p2 vdd mirror

# -----------------------------------------------------------------------------
# Cascode replica
# -----------------------------------------------------------------------------
# The units stand row_gap apart, so that their n-wells merge.

lassign [row_extent $replica_units] replica_height replica_widths
set replica_y [snapped [expr {$mirror_y + $mirror_height / 2.0 + $row_gap + $replica_height / 2.0}]]
set x $left_edge
foreach width $replica_widths { set x [expr {$x + $width + $row_gap}] }
set replica_right [expr {$x + $track_overrun}]

set tracks {}
foreach entry $replica_tracks {
    lassign $entry net offset width
    set y [snapped [expr {$replica_y + $offset}]]
    track $net $y $replica_right $width
    lappend tracks [list $net $y]
}

set x $left_edge
foreach entry $replica_units width $replica_widths {
    lassign $entry device name key stripes gate
    set params $unit($key)
    if {$x == $left_edge} { lappend params viagl 100 }
    inner_unit $device $name $params [expr {$x + $width / 2.0}] $replica_y $stripes $gate $tracks vdd
    set x [expr {$x + $width + $row_gap}]
}
via via1 $left_edge [find_track $tracks vdd $replica_y 2.0] $via1_size

# -----------------------------------------------------------------------------
# Logic row, pfets and the start-up pull-up
# -----------------------------------------------------------------------------

lassign [row_extent $logic_p_units] logic_p_height logic_p_widths
set lower_bottom [snapped [expr {$replica_y + $replica_height / 2.0 + $track_gap + $track_width / 2.0}]]
set lower_top    [expr {$lower_bottom + ([llength $logic_p_lower] - 1) * $lower_pitch}]
set logic_p_y    [snapped [expr {$lower_top + $track_width / 2.0 + $track_gap + $logic_p_height / 2.0}]]
set x $left_edge
foreach width $logic_p_widths { set x [expr {$x + $width + $row_gap}] }
set logic_p_right [expr {$x + $track_overrun}]

array unset lower_track
array unset gate_track
set index 0
foreach net $logic_p_lower {
    set lower_track($net) [snapped [expr {$lower_bottom + $index * $lower_pitch}]]
    track $net $lower_track($net) $logic_p_right $track_width
    incr index
}
set index 0
set gate_bottom [expr {$logic_p_y + $logic_p_height / 2.0 + $track_gap}]
foreach net $logic_p_gates {
    set gate_track($net) [snapped [expr {$gate_bottom + $index * $gate_pitch}]]
    track $net $gate_track($net) $logic_p_right $gate_width
    incr index
}

set x $left_edge
foreach entry $logic_p_units width $logic_p_widths {
    lassign $entry device name key stripes gate
    set params $unit($key)
    if {$x == $left_edge} { lappend params viagl 100 }
    jumper_unit $device $name $params [expr {$x + $width / 2.0}] $logic_p_y $stripes $gate
    set x [expr {$x + $width + $row_gap}]
}
jumper $left_edge $logic_p_y $lower_track(vdd)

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

set centre_x [expr {($left_edge + $core_right) / 2.0}]
set centre_y [expr {($core_bottom + $core_top) / 2.0}]
foreach slot {A B S I} {
    set sum_x 0.0
    set sum_y 0.0
    foreach point $centres($slot) {
        set sum_x [expr {$sum_x + [lindex $point 0]}]
        set sum_y [expr {$sum_y + [lindex $point 1]}]
    }
    set units [llength $centres($slot)]
    puts [format "centroid %-8s %2d units  dx %+.3f um  dy %+.3f um" [lindex $group($slot) 0] $units \
        [expr {$sum_x / $units - $centre_x}] [expr {$sum_y / $units - $centre_y}]]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
