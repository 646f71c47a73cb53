* =============================================================================
* kedri_bypass.spice          supply filter of the m DAC sign inverter
* =============================================================================

.subckt kedri_bypass vdd vss quiet

* -----------------------------------------------------------------------------
* Sign inverter supply
* -----------------------------------------------------------------------------
* At code 0 the sign inverter of kedri_mdac holds the eight bit-3 switch
* gates at its supply, and their gate capacitance couples that supply into
* node N. Above the loop's unity-gain frequency this current reaches the
* outputs through the pass device and the mirror. The inverter draws no
* static current, so the filter drops no voltage.
xrfilt    vdd    quiet  vss  sky130_fd_pr__res_high_po   w=0.35 l=500   $ 500 kOhm, corner near 150 kHz with xcfilt
xcfilt    quiet  vss         sky130_fd_pr__cap_mim_m3_1  w=32   l=32    $ 2.1 pF, about 25 times the switch gates it charges

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cw_quiet  quiet  vss  3f

.ends kedri_bypass
