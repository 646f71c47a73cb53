# =============================================================================
# kedri_pass.tcl          NMOS pass device, four units in a ring
# =============================================================================

set cell   kedri_pass
set device sky130::sky130_fd_pr__nfet_01v8

# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------
# The abutted rings of the four units form one p-tap guard ring on sub, with
# metal1 along its outer sides.

set unit_params {w 10 l 1 nf 1}
set units       4

# stripe and gate-pad centres and the pad's half length, from the unit's origin
set stripe_x    0.645
set pad_y       5.275
set pad_x       0.48

# -----------------------------------------------------------------------------
# Metal
# -----------------------------------------------------------------------------

set track_width 0.80
set via1_size   0.26
set gate_width  0.23
set source_y    -3.0
set drain_y     3.0
set overrun     1.50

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
proc via {x y size} {
    set half [expr {$size / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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
# Units
# -----------------------------------------------------------------------------
# Sources on the left stripes, drains on the right.

lassign [place probe $unit_params 0 0] pitch height
select cell probe
delete

set centres {}
for {set index 1} {$index <= $units} {incr index} {
    set params $unit_params
    if {$index == 1} { lappend params viagl 100 }
    if {$index == $units} { lappend params viagr 100 }
    set x [expr {($index - ($units + 1) / 2.0) * $pitch}]
    place xpass$index $params $x 0
    lappend centres $x
    via [expr {$x - $stripe_x}] $source_y $via1_size
    via [expr {$x + $stripe_x}] $drain_y $via1_size
}

set left  [expr {[lindex $centres 0] - $pitch / 2.0}]
set right [expr {[lindex $centres end] + $pitch / 2.0}]

# -----------------------------------------------------------------------------
# Straps
# -----------------------------------------------------------------------------

foreach y [list $source_y $drain_y] {
    set half [expr {$track_width / 2.0}]
    rect metal2 [expr {$left - $overrun}] [expr {$y - $half}] $right [expr {$y + $half}]
}

# gate pads joined on metal1 over the inner ring edges, which carry no metal1
set half [expr {$gate_width / 2.0}]
rect metal1 [expr {[lindex $centres 0] - $pad_x}] [expr {$pad_y - $half}] [expr {[lindex $centres end] + $pad_x}] [expr {$pad_y + $half}]

# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------

pin drain  metal2 [expr {$left - $overrun + 0.3}] $drain_y
port make 1
pin gate   metal1 [lindex $centres 0] $pad_y
port make 2
pin source metal2 [expr {$left - $overrun + 0.3}] $source_y
port make 3
pin sub    metal1 $left 0
port make 4

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
