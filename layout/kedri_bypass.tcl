# =============================================================================
# kedri_bypass.tcl          RC supply filter, folded resistor and MIM
# =============================================================================

set cell kedri_bypass

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# The generator's MIM stops at 30 um unless its own limits are raised.

set res_params {w 0.35 l 25 nx 20 viagb 100}
set cap_params {w 32 l 32 wmax 32 lmax 32}

# head pads and ring of the resistor, from its own origin
set segments     20
set head_pitch   0.83
set head_first  -7.885
set head_half    0.125
set ring_y      -15.145

# left edge of the capacitor's metal3 and top plate, from its own origin
set cap_m3_left  -16.93
set cap_m4_left  -16.535

set cap_gap      4.0
set strap_span   {13.0 14.0}
set link_y       13.5
set via1_size    0.26
set via2_size    0.40
set via3_size    0.40
set pad_size     0.80
set wire_width   0.80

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

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The head pads are narrower than a via1, so its metal1 runs 0.03 um past
# the contact at both ends (via.5a).
proc via1 {x y} {
    global via1_size
    set half [expr {$via1_size / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    square via1 $x $y $via1_size
}

# via stack from metal1 up to metal3 or metal4
proc stack {x y top} {
    global via2_size via3_size pad_size
    via1 $x $y
    square metal2 $x $y $pad_size
    square via2 $x $y $via2_size
    square metal3 $x $y $pad_size
    if {$top eq "metal4"} {
        square via3 $x $y $via3_size
        square metal4 $x $y $pad_size
    }
}

# Place one generated device with its abutment box centred on (x, y).
proc place {device name params x y} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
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

proc head_x {segment} {
    global head_first head_pitch
    return [expr {$head_first + ($segment - 1) * $head_pitch}]
}

proc pin {name layer x y} {
    square $layer $x $y 0.20
    label $name c $layer
}

# =============================================================================
# Drawing
# =============================================================================

snap internal
cellname create $cell
load $cell

# -----------------------------------------------------------------------------
# Resistor
# -----------------------------------------------------------------------------
# Twenty segments in one guard ring, joined in series by metal1 straps over
# their heads, bottom and top in turn, so that both ends come out on top.

set res_size [place sky130_fd_pr__res_high_po_0p35 xrfilt $res_params 0 0]
set res_right [expr {[lindex $res_size 0] / 2.0}]

lassign $strap_span inner outer
for {set segment 1} {$segment < $segments} {incr segment} {
    set x1 [expr {[head_x $segment] - $head_half}]
    set x2 [expr {[head_x [expr {$segment + 1}]] + $head_half}]
    if {$segment % 2 == 1} {
        rect metal1 $x1 -$outer $x2 -$inner
    } else {
        rect metal1 $x1 $inner $x2 $outer
    }
}

# -----------------------------------------------------------------------------
# Capacitor
# -----------------------------------------------------------------------------

set cap_x [expr {$res_right + $cap_gap - $cap_m3_left}]
place sky130_fd_pr__cap_mim_m3_1 xcfilt $cap_params $cap_x 0

# quiet, from the last head up to the top plate on metal4
set quiet_x [head_x $segments]
stack $quiet_x $link_y metal4
set half [expr {$wire_width / 2.0}]
rect metal4 $quiet_x [expr {$link_y - $half}] [expr {$cap_x + $cap_m4_left + 1.0}] [expr {$link_y + $half}]

# vss, from the ring's bottom side across to the bottom plate on metal3
set vss_x [expr {$quiet_x + 0.4}]
stack $vss_x $ring_y metal3
rect metal3 $vss_x [expr {$ring_y - $half}] [expr {$cap_x + $cap_m3_left + 1.0}] [expr {$ring_y + $half}]

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------

pin vdd metal1 [head_x 1] $link_y
port make 1
pin vss metal3 [expr {$res_right + $cap_gap / 2.0}] $ring_y
port make 2
pin quiet metal4 [expr {$res_right + $cap_gap / 2.0}] $link_y
port make 3

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
