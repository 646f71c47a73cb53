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
*
* The 500 um body is drawn as 20 equal segments of 25 um in series, so that it
* folds beside the capacitor. Every segment brings its own heads, which are
* kept here so that the schematic simulates as drawn.
xrfilt1   vdd    filt1  vss  sky130_fd_pr__res_high_po   w=0.35 l=25  $ 517 kOhm in all with the heads at tt, corner near 150 kHz with xcfilt
xrfilt2   filt1  filt2  vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt3   filt2  filt3  vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt4   filt3  filt4  vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt5   filt4  filt5  vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt6   filt5  filt6  vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt7   filt6  filt7  vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt8   filt7  filt8  vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt9   filt8  filt9  vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt10  filt9  filt10 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt11  filt10 filt11 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt12  filt11 filt12 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt13  filt12 filt13 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt14  filt13 filt14 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt15  filt14 filt15 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt16  filt15 filt16 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt17  filt16 filt17 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt18  filt17 filt18 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt19  filt18 filt19 vss  sky130_fd_pr__res_high_po   w=0.35 l=25
xrfilt20  filt19 quiet  vss  sky130_fd_pr__res_high_po   w=0.35 l=25

xcfilt    quiet  vss          sky130_fd_pr__cap_mim_m3_1  w=32   l=32    $ 2.1 pF, about 25 times the switch gates it charges

.ends kedri_bypass
