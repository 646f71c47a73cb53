* =============================================================================
* kedri_rseries.spice        simple series poly pair for the skew comparison
* =============================================================================
* R_A + R_B built from the units of kedri_rcomp and sized for its TC at 27 C,
* by eq. 2 of "Process-Independent Resistor Temperature-Coefficients using
* Series/Parallel and Parallel/Series Composite Resistors" (section III.A) and
* the series pair of "First order temperature independent resistors in analog
* and mixed signal IC design". Only the comparison bench uses it. The unit
* counts come from make sizing (kedri/sizing.py) for a TC of +553 ppm/C, and
* that command checks this file against the device lines it writes. The
* schematic gives 44.52 kOhm and +558.7 ppm/C at 27 C at tt, 5.6 ppm/C above
* kedri_rcomp because the units are whole.

.subckt kedri_rseries top bot sub

* -----------------------------------------------------------------------------
* R_A, res_generic_po
* -----------------------------------------------------------------------------
* The units of kedri_rcomp, so that the comparison differs only in topology.
xrgen1    top    gen1        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen2    gen1   gen2        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen3    gen2   gen3        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen4    gen3   gen4        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen5    gen4   gen5        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen6    gen5   gen6        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen7    gen6   gen7        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen8    gen7   gen8        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen9    gen8   gen9        sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen10   gen9   gen10       sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit
xrgen11   gen10  mid         sky130_fd_pr__res_generic_po  w=2.0   l=27.92  $ 10 uA, R_A unit

* -----------------------------------------------------------------------------
* R_B, res_high_po
* -----------------------------------------------------------------------------
* Every body goes to sub.
xrhigh1   mid    high1  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh2   high1  high2  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh3   high2  high3  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh4   high3  high4  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh5   high4  high5  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh6   high5  high6  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh7   high6  high7  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh8   high7  high8  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh9   high8  high9  sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh10  high9  high10 sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit
xrhigh11  high10 bot    sub  sky130_fd_pr__res_high_po     w=2.85  l=28.2   $ 10 uA, R_B unit

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cw_top    top    sub  5f
cw_mid    mid    sub  2f
cw_bot    bot    sub  3f
cw_gen1   gen1   sub  2f
cw_gen2   gen2   sub  2f
cw_gen3   gen3   sub  2f
cw_gen4   gen4   sub  2f
cw_gen5   gen5   sub  2f
cw_gen6   gen6   sub  2f
cw_gen7   gen7   sub  2f
cw_gen8   gen8   sub  2f
cw_gen9   gen9   sub  2f
cw_gen10  gen10  sub  2f
cw_high1  high1  sub  2f
cw_high2  high2  sub  2f
cw_high3  high3  sub  2f
cw_high4  high4  sub  2f
cw_high5  high5  sub  2f
cw_high6  high6  sub  2f
cw_high7  high7  sub  2f
cw_high8  high8  sub  2f
cw_high9  high9  sub  2f
cw_high10 high10 sub  2f

.ends kedri_rseries
