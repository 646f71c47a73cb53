# =============================================================================
# kedri_rcomp.tcl          composite poly resistor, two matched rows
# =============================================================================

# Every length is in nm and a multiple of 5, so that it lands exactly on
# Magic's internal grid of 5 nm.

# -----------------------------------------------------------------------------
# Units and floorplan
# -----------------------------------------------------------------------------

set cell        kedri_rcomp

# Ring centres and metal1 end pads are where the generator draws them for
# these lengths, and must be read again from its cells if a length changes.

# res_generic_po row, R_A
set genW        2.0
set genL        27.92
set genUnits    25
set genPitch    3130
set genRing     16675
set genPad      {13985 16090}

# res_high_po row, R_B interleaved with alpha R_B
set highW       2.85
set highL       28.2
set highUnits   9
set compUnits   10
set highPitch   3980
set highRing    16745
set highPad     {14075 16120}

# metal2 bands over the high row's end pads, inner and outer
set innerBand   {14175 14875}
set outerBand   {15325 16025}

set rowGap      4000
set railHalf    115
set tieHalf     400
set strapWidth  1000
set strapSpace  1000
set wireHalf    350
set viaHalf     200
set routeSpace  1500

set genCount    [expr {$genUnits + 2}]
set highCount   [expr {$highUnits + $compUnits + 2}]
set genY        [expr {$highRing + $rowGap + $genRing}]
set gapY        [expr {$highRing + $rowGap / 2}]
set leftEdge    [expr {-max($genCount * $genPitch, $highCount * $highPitch) / 2}]
set strapX      [expr {$leftEdge - $strapSpace - $strapWidth / 2}]
set midX        [expr {$strapX - $strapWidth / 2 - $routeSpace - $wireHalf}]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2) / 5}]
    set xb [expr {max($x1, $x2) / 5}]
    set ya [expr {min($y1, $y2) / 5}]
    set yb [expr {max($y1, $y2) / 5}]
    box ${xa}i ${ya}i ${xb}i ${yb}i
    paint $layer
}

proc via1 {x y} {
    global viaHalf wireHalf
    rect metal2 [expr {$x - $wireHalf}] [expr {$y - $wireHalf}] \
        [expr {$x + $wireHalf}] [expr {$y + $wireHalf}]
    rect via1 [expr {$x - $viaHalf}] [expr {$y - $viaHalf}] \
        [expr {$x + $viaHalf}] [expr {$y + $viaHalf}]
}

proc wire2 {x1 y1 x2 y2} {
    global wireHalf
    rect metal2 [expr {$x1 - $wireHalf}] [expr {$y1 - $wireHalf}] \
        [expr {$x2 + $wireHalf}] [expr {$y2 + $wireHalf}]
}

# The generator reports no failure of its own, so every placed unit is
# checked against the pitch before anything is written.
proc place {device name x y width height params} {
    set left   [expr {($x - $width / 2) / 5}]
    set bottom [expr {($y - $height / 2) / 5}]
    box ${left}i ${bottom}i ${left}i ${bottom}i
    magic::gencell sky130::$device $name {*}$params
    set bounds [instance list abutment $name]
    if {[llength $bounds] != 4} {
        error "$name: the generator placed no cell"
    }
    lassign $bounds x1 y1 x2 y2
    if {($x1 + $x2) * 5 != 2 * $x || ($y1 + $y2) * 5 != 2 * $y
        || ($x2 - $x1) * 5 != $width || ($y2 - $y1) * 5 != $height} {
        error "$name: placed at $bounds, not centred on $x $y"
    }
}

proc genX {position} {
    global genPitch genCount
    return [expr {(2 * $position - $genCount + 1) * $genPitch / 2}]
}

proc highX {position} {
    global highPitch highCount
    return [expr {(2 * $position - $highCount + 1) * $highPitch / 2}]
}

# end pad of a unit, on side 1 (top) or -1 (bottom) of its row
proc padSpan {centre side span} {
    lassign $span inner outer
    return [list [expr {$centre + $side * $inner}] [expr {$centre + $side * $outer}]]
}

# series strap between neighbours of the generic row, on metal1 over the pads
proc genStrap {from to side} {
    global genY genPad
    lassign [padSpan $genY $side $genPad] y1 y2
    rect metal1 [genX $from] $y1 [genX $to] $y2
}

# series strap that skips a neighbour in the high row, on a metal2 band
proc highStrap {from to side band} {
    lassign [padSpan 0 $side $band] y1 y2
    set y [expr {($y1 + $y2) / 2}]
    via1 [highX $from] $y
    via1 [highX $to] $y
    wire2 [highX $from] $y [highX $to] $y
}

proc padMiddle {span} {
    lassign $span inner outer
    return [expr {($inner + $outer) / 10 * 5}]
}

proc bandY {side band} {
    lassign $band inner outer
    return [expr {$side * ($inner + $outer) / 2}]
}

# dummy ends to the ring's metal1 on both sides
proc tieDummy {x centre pad ring} {
    global railHalf tieHalf
    foreach side {1 -1} {
        lassign [padSpan $centre $side $pad] y1 y2
        rect metal1 [expr {$x - $tieHalf}] $y1 [expr {$x + $tieHalf}] \
            [expr {$centre + $side * ($ring + $railHalf)}]
    }
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

snap internal
cellname create $cell
load $cell

set genParams  [list w $genW l $genL viagt 100 viagb 100]
set highParams [list w $highW l $highL viagt 100 viagb 100]
set genHeight  [expr {2 * $genRing}]
set highHeight [expr {2 * $highRing}]

# -----------------------------------------------------------------------------
# Generic row, R_A
# -----------------------------------------------------------------------------
# gen1 sits at the right end, next to the high row's high1, so that node top
# stays short.

for {set position 0} {$position < $genCount} {incr position} {
    set unit [expr {$genUnits + 1 - $position}]
    if {$position == 0 || $position == $genCount - 1} {
        set name xdgen$position
    } else {
        set name xrgen$unit
    }
    place sky130_fd_pr__res_generic_po $name [genX $position] $genY \
        $genPitch $genHeight $genParams
}

tieDummy [genX 0] $genY $genPad $genRing
tieDummy [genX [expr {$genCount - 1}]] $genY $genPad $genRing

# series straps, first one on top
set side 1
for {set unit 1} {$unit < $genUnits} {incr unit} {
    set position [expr {$genUnits + 1 - $unit}]
    genStrap $position [expr {$position - 1}] $side
    set side [expr {-$side}]
}

# -----------------------------------------------------------------------------
# High row, R_B and alpha R_B
# -----------------------------------------------------------------------------
# comp, high, comp, ..., comp between two dummies, so that both strings share
# one centroid. high1 is at the right, comp1 at the left.

proc highPosition {unit} {
    global highUnits
    return [expr {2 * ($highUnits + 1 - $unit)}]
}

proc compPosition {unit} {
    return [expr {2 * $unit - 1}]
}

for {set position 0} {$position < $highCount} {incr position} {
    if {$position == 0 || $position == $highCount - 1} {
        set name xdhigh$position
    } elseif {$position % 2 == 0} {
        set name xrhigh[expr {$highUnits + 1 - $position / 2}]
    } else {
        set name xrcomp[expr {($position + 1) / 2}]
    }
    place sky130_fd_pr__res_high_po_2p85 $name [highX $position] 0 \
        $highPitch $highHeight $highParams
}

tieDummy [highX 0] 0 $highPad $highRing
tieDummy [highX [expr {$highCount - 1}]] 0 $highPad $highRing

# R_B on the outer bands, first strap at the bottom
set side -1
for {set unit 1} {$unit < $highUnits} {incr unit} {
    highStrap [highPosition $unit] [highPosition [expr {$unit + 1}]] $side $outerBand
    set side [expr {-$side}]
}

# alpha R_B on the inner bands, first strap on top
set side 1
for {set unit 1} {$unit < $compUnits} {incr unit} {
    highStrap [compPosition $unit] [compPosition [expr {$unit + 1}]] $side $innerBand
    set side [expr {-$side}]
}

# -----------------------------------------------------------------------------
# Substrate rails and straps
# -----------------------------------------------------------------------------

set rightStrapX [expr {-$strapX}]
foreach {centre ring} [list $genY $genRing 0 $highRing] {
    foreach side {1 -1} {
        set y [expr {$centre + $side * $ring}]
        rect metal1 $strapX [expr {$y - $railHalf}] $rightStrapX [expr {$y + $railHalf}]
    }
}
set strapTop    [expr {$genY + $genRing + $railHalf}]
set strapBottom [expr {-$highRing - $railHalf}]
set strapHalf   [expr {$strapWidth / 2}]
foreach x [list $strapX $rightStrapX] {
    rect metal1 [expr {$x - $strapHalf}] $strapBottom [expr {$x + $strapHalf}] $strapTop
}

# -----------------------------------------------------------------------------
# Terminals
# -----------------------------------------------------------------------------

# top, from gen1's bottom pad across the row gap to high1's top pad
set genTopX  [genX [expr {$genCount - 2}]]
set highTopX [highX [highPosition 1]]
set genViaY  [expr {$genY - [padMiddle $genPad]}]
via1 $genTopX $genViaY
via1 $highTopX [bandY 1 $outerBand]
wire2 $highTopX [bandY 1 $outerBand] $highTopX $gapY
wire2 $highTopX $gapY $genTopX $gapY
wire2 $genTopX $gapY $genTopX $genViaY

# mid, from gen25's top pad round the left strap to high9 and comp1
set midTopY   [expr {$genY + $genRing + $routeSpace}]
set midRowY   [bandY -1 $innerBand]
set genMidX   [genX 1]
set genMidY   [expr {$genY + [padMiddle $genPad]}]
via1 $genMidX $genMidY
via1 [highX [highPosition $highUnits]] $midRowY
via1 [highX [compPosition 1]] $midRowY
wire2 $genMidX $genMidY $genMidX $midTopY
wire2 $midX $midTopY $genMidX $midTopY
wire2 $midX $midRowY $midX $midTopY
wire2 $midX $midRowY [highX [highPosition $highUnits]] $midRowY

# bot, from comp10's bottom pad down below the block
set botX [highX [compPosition $compUnits]]
set botY [expr {-$highRing - $routeSpace}]
via1 $botX [bandY -1 $outerBand]
wire2 $botX $botY $botX [bandY -1 $outerBand]

# -----------------------------------------------------------------------------
# Labels and ports
# -----------------------------------------------------------------------------

proc pin {name layer x y} {
    rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    label $name c $layer
}

pin top metal2 $genTopX $gapY
port make 1
pin bot metal2 $botX $botY
port make 2
pin sub metal1 $strapX 0
port make 3
pin mid metal2 $midX 0

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------

select top cell
writeall force
gds write $cell.gds
quit -noprompt
