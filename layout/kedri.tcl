# =============================================================================
# kedri.tcl          KEDRI macro, leaf placement and top wiring
# =============================================================================

set cell kedri

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
# Instance, leaf, orientation as getcell takes it, and the lower-left corner
# of the placed leaf in um. The leaves stand 2 um apart. The two composites
# are mirrored about their common edge, and the pass device sits in the free
# corner of the mirror beside its input.

set placement {
    xrbm     kedri_rcomp   0     0.00    0.00
    xrref    kedri_rcomp   h    92.71    0.00
    xmdac    kedri_mdac    90  185.42    0.00
    xota     kedri_ota     90  291.84    0.00
    xbypass  kedri_bypass  90  331.37    0.00
    xqdac    kedri_qdac    90  331.37   58.05
    xbias    kedri_bias    90    0.00   76.54
    xmirror  kedri_mirror  0   164.61   84.88
    xpass    kedri_pass    0   268.00  146.50
}

set width  364.42
set height 171.27

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------
# Every net runs on one metal5 track across the leaves, and each leaf port
# reaches it by a via stack and a straight metal4 drop. The leaves use metal4
# only over their MIM capacitors, at the bottom of the OTA and the filter.
# Net, track height and width in um. A track that ends at the right edge
# carries the net's pin there. The two supply straps run the full width and
# are pins along their whole length. They are 5 um wide, far more than the
# macro's 0.1 mA needs, so that they drop under 0.25 mV from end to end.

set tracks {
    vdd_sign   45.00  1.6
    vss        60.50  5.0
    iout2      66.00  1.6
    iout3      69.20  1.6
    iout4      72.40  1.6
    tc0        92.00  1.6
    tc1        95.20  1.6
    tc2        98.40  1.6
    tc3       101.60  1.6
    en        104.80  1.6
    n_top     108.00  1.6
    vbc       111.20  1.6
    hold      116.80  1.6
    mirror_in 120.00  1.6
    ibias     123.20  1.6
    gate      126.40  1.6
    rtop      129.60  1.6
    vref      129.60  1.6
    dac_ref   132.80  1.6
    iout1     163.00  1.6
    vdd       168.50  5.0
}

set edge_pins {vref iout1 iout2 iout3 iout4 en tc0 tc1 tc2 tc3}

# -----------------------------------------------------------------------------
# Drops
# -----------------------------------------------------------------------------
# Net, leaf port, the port's layer, and the drop point in um on the port's
# metal. Where the point lies on the net's track the stack goes straight up
# to metal5. The last two columns give the drop's width and the offset of
# its metal5 via from the drop line, which the four code bits of the m DAC
# need, since their tracks are 0.7 um apart.

set drops {
    vdd_sign   xmdac.vdd       metal2  185.62   45.00  0.6  0.0
    vdd_sign   xbypass.quiet   metal4  361.07   39.40  0.8  0.0

    vss        xrbm.bot        metal2   82.27    1.60  0.6  0.0
    vss        xrref.bot       metal2  101.15    1.60  0.6  0.0
    vss        xbias.vss       metal3    5.00  170.47  0.6  0.0
    vss        xmdac.vss       metal3  250.00   82.08  0.6  0.0
    vss        xota.vss        metal3  322.00   44.26  0.6  0.0
    vss        xbypass.vss     metal3  332.43   37.00  0.6  0.0
    vss        xqdac.vss       metal2  331.53   89.60  0.6  0.0

    iout1      xmirror.out1    metal2  255.00  158.74  0.6  0.0
    iout2      xmirror.out2    metal2  284.00   95.78  0.6  0.0
    iout3      xmirror.out3    metal2  282.00   98.08  0.6  0.0
    iout4      xmirror.out4    metal2  280.00  100.38  0.6  0.0

    tc0        xmdac.tc0       metal2  198.53   81.00  0.4  0.5
    tc1        xmdac.tc1       metal2  197.83   80.00  0.4  0.5
    tc2        xmdac.tc2       metal2  197.13   81.00  0.4  0.5
    tc3        xmdac.tc3       metal2  195.73   80.00  0.4  0.5
    tc0        xqdac.tc0       metal2  334.75   92.00  0.6  0.0
    tc1        xqdac.tc1       metal2  334.29   95.20  0.6  0.0
    tc2        xqdac.tc2       metal2  333.83   98.40  0.6  0.0
    tc3        xqdac.tc3       metal2  333.37  101.60  0.6  0.0

    en         xbias.en        metal3  160.00  154.47  0.6  0.0
    en         xqdac.en        metal2  332.45  104.80  0.6  0.0

    n_top      xrref.top       metal2  103.50   37.50  0.6  0.0
    n_top      xmdac.itc       metal3  230.00   78.88  0.6  0.0
    n_top      xpass.source    metal2  270.00  149.50  0.6  0.0
    n_top      xota.inn        metal2  302.73  108.00  0.6  0.0
    n_top      xqdac.out       metal2  338.50  108.00  0.6  0.0

    vbc        xbias.vbc       metal3  150.00  156.07  0.6  0.0
    vbc        xmirror.vbc     metal3  168.61  111.20  0.6  0.0
    vbc        xqdac.vbc       metal2  341.32  111.20  0.6  0.0

    hold       xbias.hold      metal3  154.00  162.47  0.6  0.0
    hold       xota.hold       metal2  324.96  116.80  0.6  0.0

    mirror_in  xmirror.in      metal3  167.01  120.00  0.6  0.0
    mirror_in  xpass.drain     metal2  275.00  155.50  0.6  0.0
    mirror_in  xqdac.in        metal3  345.00  168.55  0.6  0.0

    ibias      xbias.ibias     metal3  152.00  160.87  0.6  0.0
    ibias      xota.ibias      metal3  299.60   42.66  0.6  0.0

    gate       xota.out        metal3  310.00   36.20  0.6  0.0
    gate       xpass.gate      metal1  272.00  158.00  0.6  0.0

    rtop       xbias.rtop      metal3   74.00  167.27  0.6  0.0
    rtop       xrbm.top        metal2   78.50   37.50  0.6  0.0

    vref       xota.inp        metal2  315.37  129.60  0.6  0.0

    dac_ref    xbias.dac_ref   metal2  134.67  132.80  0.6  0.0
    dac_ref    xmdac.dac_ref   metal3  240.00   80.48  0.6  0.0

    vdd        xbias.vdd       metal3  140.00  168.87  0.6  0.0
    vdd        xqdac.vdd       metal3  350.00  170.15  0.6  0.0
    vdd        xmirror.vdd     metal3  165.41  151.90  0.6  0.0
    vdd        xota.vdd        metal3  306.00   45.86  0.6  0.0
    vdd        xbypass.vdd     metal1  361.05   55.30  0.6  0.0
}

# Two ports end on a metal1 bar narrower than a via1 with its enclosure, so
# a short metal1 tab widens the bar under the drop: the pass device's gate
# bar and the filter resistor's last head.
set tabs {
    271.80  157.655  272.20  158.30
    360.60   54.975  361.50   55.55
}

# -----------------------------------------------------------------------------
# Metal
# -----------------------------------------------------------------------------

set via1_size 0.26
set via2_size 0.28
set via3_size 0.34
set via4_size 1.20
set pad_size  0.60
set pin_depth 3.00

# port order, direction and use, as in cells/kedri.spice
set ports {
    vdd   inout   power
    vss   inout   ground
    vref  input   signal
    iout1 output  signal
    iout2 output  signal
    iout3 output  signal
    iout4 output  signal
    en    input   signal
    tc0   input   signal
    tc1   input   signal
    tc2   input   signal
    tc3   input   signal
}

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

# getcell's orientations as x' = a x + b y, y' = c x + d y
array set orientation {
    0   {1 0 0 1}
    90  {0 1 -1 0}
    180 {-1 0 0 -1}
    270 {0 -1 1 0}
    h   {-1 0 0 1}
    v   {1 0 0 -1}
}

# Bounding box of a leaf in its own internal units. Magic gives no
# abutment box for some leaves placed by getcell, so each leaf is loaded
# once and measured.
proc leaf_box {leaf} {
    load $leaf
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# Place a leaf with the lower-left corner of its bounding box at (x, y). The
# new instance is named leaf_0 until it is renamed.
proc place {name leaf orient x y} {
    global orientation bbox
    lassign $orientation($orient) a b c d
    lassign $bbox($leaf) x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {u v} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        lappend xs [expr {$a * $u + $b * $v}]
        lappend ys [expr {$c * $u + $d * $v}]
    }
    set origin_x [expr {[internal $x] - [tcl::mathfunc::min {*}$xs]}]
    set origin_y [expr {[internal $y] - [tcl::mathfunc::min {*}$ys]}]
    set options [expr {$orient eq "0" ? {} : [list $orient]}]
    box 0 0 0 0
    getcell $leaf {*}$options child 0 0 parent $origin_x $origin_y
    if {[instance list exists ${leaf}_0] eq ""} {
        error "getcell placed no $leaf"
    }
    select cell ${leaf}_0
    identify $name
    select clear
}

# Via stack from the port's layer up to a metal4 pad.
proc stack {layer x y drop_width} {
    global via1_size via2_size via3_size pad_size
    set levels {metal1 metal2 metal3 metal4}
    set start [lsearch $levels $layer]
    if {$start < 0} { error "no stack from $layer" }
    if {$start <= 0} {
        square via1 $x $y $via1_size
        square metal2 $x $y $pad_size
    }
    if {$start <= 1} {
        square via2 $x $y $via2_size
        square metal3 $x $y $pad_size
    }
    if {$start <= 2} {
        square via3 $x $y $via3_size
        square metal4 $x $y $drop_width
    }
}

# Metal4 drop from the port to the track, and the via onto metal5 there.
proc drop {layer x y track drop_width offset} {
    global via4_size
    stack $layer $x $y $drop_width
    set half [expr {$drop_width / 2.0}]
    set low  [expr {min($y, $track) - $half}]
    set high [expr {max($y, $track) + $half}]
    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    set via_x [expr {$x + $offset}]
    if {$offset != 0} {
        rect metal4 [expr {$x - $half}] [expr {$track - $via4_size / 2.0}] $via_x [expr {$track + $via4_size / 2.0}]
    }
    square via4 $via_x $track $via4_size
    return $via_x
}

proc pin {name layer x1 y1 x2 y2 direction use index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $direction
    port use $use
}

# =============================================================================
# Drawing
# =============================================================================

snap internal
foreach {name leaf orient x y} $placement {
    if {![info exists bbox($leaf)]} { set bbox($leaf) [leaf_box $leaf] }
}
cellname create $cell
load $cell

# -----------------------------------------------------------------------------
# Leaves
# -----------------------------------------------------------------------------

foreach {name leaf orient x y} $placement {
    place $name $leaf $orient $x $y
}

# -----------------------------------------------------------------------------
# Drops
# -----------------------------------------------------------------------------

foreach {x1 y1 x2 y2} $tabs {
    rect metal1 $x1 $y1 $x2 $y2
}

foreach {net y track_width} $tracks {
    set track_y($net) $y
    set track_w($net) $track_width
}

foreach {net port layer x y drop_width offset} $drops {
    if {![info exists track_y($net)]} { error "$port: no track for $net" }
    lappend via_xs($net) [drop $layer $x $y $track_y($net) $drop_width $offset]
}

# -----------------------------------------------------------------------------
# Tracks and pins
# -----------------------------------------------------------------------------

foreach {net y track_width} $tracks {
    if {![info exists via_xs($net)]} { error "track $net has no drop" }
    set xs [lsort -real $via_xs($net)]
    set x1 [expr {[lindex $xs 0] - $via4_size}]
    set x2 [expr {[lindex $xs end] + $via4_size}]
    if {$track_width > 1.6} {
        set x1 0
        set x2 $width
    } elseif {[lsearch $edge_pins $net] >= 0} {
        set x2 $width
    }
    set half [expr {$track_width / 2.0}]
    rect metal5 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    set pin_box($net) [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
}

# Signal pins are the last few um of their tracks at the right edge, and the
# supply pins are the whole straps.
set index 1
foreach {net direction use} $ports {
    if {![info exists pin_box($net)]} { error "port $net has no track" }
    lassign $pin_box($net) x1 y1 x2 y2
    if {$use eq "signal"} { set x1 [expr {$x2 - $pin_depth}] }
    pin $net metal5 $x1 $y1 $x2 $y2 $direction $use $index
    incr index
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
# Only the top cell is saved, since the leaves belong to their own scripts.

select top cell
property FIXED_BBOX "0 0 [internal $width] [internal $height]"
save $cell
gds write $cell.gds
lef write $cell.lef -hide

# The LEF is committed as the macro's abstract, so it names its generator.
set channel [open $cell.lef r]
set abstract [read $channel]
close $channel
set channel [open $cell.lef w]
puts $channel "# kedri.lef, abstract of the KEDRI macro"
puts $channel "# Written by layout/kedri.tcl (Magic, lef write -hide). Do not edit."
puts -nonewline $channel $abstract
close $channel
quit -noprompt
