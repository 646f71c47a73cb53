* =============================================================================
* kedri_rcomp.spice          parallel/series composite poly resistor, 44.6 kOhm
* =============================================================================
* R_A || R_B + alpha R_B, with A res_generic_po and B res_high_po. This is the
* parallel/series form of "Process-Independent Resistor Temperature-Coefficients
* using Series/Parallel and Parallel/Series Composite Resistors" (Gregoire and
* Moon, section IV.B). Of the compensated forms it needs the least poly, 1.84
* times its resistance. The unit counts and lengths come from make sizing
* (kedri/sizing.py) for a TC of +553 ppm/C at 27 C, and that command checks
* this file against the device lines it writes. The schematic gives 44.55 kOhm
* and +553.1 ppm/C at 27 C at tt. 44.56 kOhm rather than 45 kOhm centres the
* output at 10.0 uA, because the correction ratio m sits 5 % low to put the
* output's zero TC near 22 C.
*
* beta is 0.574, not the 0.730 of the paper's eq. 9. The head of res_high_po
* has no TC and does not follow the body sheet, so the unit's TC falls as its
* body sheet falls. At 0.574 the composite's TC has no first derivative
* against opposite sheet skew with the heads included.

.subckt kedri_rcomp top bot sub
* top is node N in the reference copy, the loop's summing node. Its wiring
* stays short and away from the output lines.

* -----------------------------------------------------------------------------
* Parallel leg R_A, res_generic_po
* -----------------------------------------------------------------------------
* 25 units of 692 Ohm. l=27.92 is close to the length of the high units, so
* both types share one row height. The count sets beta. Common-centroid row
* with a dummy at each end.
xrgen1    top    gen1        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen2    gen1   gen2        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen3    gen2   gen3        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen4    gen3   gen4        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen5    gen4   gen5        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen6    gen5   gen6        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen7    gen6   gen7        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen8    gen7   gen8        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen9    gen8   gen9        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen10   gen9   gen10       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen11   gen10  gen11       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen12   gen11  gen12       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen13   gen12  gen13       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen14   gen13  gen14       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen15   gen14  gen15       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen16   gen15  gen16       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen17   gen16  gen17       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen18   gen17  gen18       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen19   gen18  gen19       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen20   gen19  gen20       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen21   gen20  gen21       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen22   gen21  gen22       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen23   gen22  gen23       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen24   gen23  gen24       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit
xrgen25   gen24  mid         sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 6.4 uA, R_A unit

* -----------------------------------------------------------------------------
* Parallel leg R_B and compensation alpha R_B, res_high_po
* -----------------------------------------------------------------------------
* 3355 Ohm units. w=2.85 is a width that Magic's generator draws, and l=28.2
* keeps the 115 Ohm head at 3.4 % of the unit. alpha = 10/9 rests on the match
* of these 19 units, so they interleave in one common-centroid row (comp, high,
* comp, ..., comp) with a dummy at each end. Every body goes to sub.
xrhigh1   top    high1  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 3.7 uA, R_B unit
xrhigh2   high1  high2  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 3.7 uA, R_B unit
xrhigh3   high2  high3  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 3.7 uA, R_B unit
xrhigh4   high3  high4  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 3.7 uA, R_B unit
xrhigh5   high4  high5  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 3.7 uA, R_B unit
xrhigh6   high5  high6  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 3.7 uA, R_B unit
xrhigh7   high6  high7  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 3.7 uA, R_B unit
xrhigh8   high7  high8  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 3.7 uA, R_B unit
xrhigh9   high8  mid    sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 3.7 uA, R_B unit

xrcomp1   mid    comp1  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit
xrcomp2   comp1  comp2  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit
xrcomp3   comp2  comp3  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit
xrcomp4   comp3  comp4  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit
xrcomp5   comp4  comp5  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit
xrcomp6   comp5  comp6  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit
xrcomp7   comp6  comp7  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit
xrcomp8   comp7  comp8  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit
xrcomp9   comp8  comp9  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit
xrcomp10  comp9  bot    sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10.1 uA, alpha R_B unit

.ends kedri_rcomp
