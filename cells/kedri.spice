* =============================================================================
* kedri.spice          KEDRI bias-current reference, top level
* =============================================================================
* Wiring only. Every device and wire load sits in a leaf block.

.subckt kedri vdd vss vref iout1 iout2 iout3 iout4

* -----------------------------------------------------------------------------
* Reference loop
* -----------------------------------------------------------------------------
xota    vdd vss vref n_top gate ibias                       kedri_ota
xpass   mirror_in gate n_top vss                            kedri_pass
xrref   n_top vss vss                                       kedri_rcomp

* -----------------------------------------------------------------------------
* PTAT correction
* -----------------------------------------------------------------------------
xbias   vdd vss rtop ibias n_top vbc                        kedri_bias
xrbm    rtop vss vss                                        kedri_rcomp

* -----------------------------------------------------------------------------
* Output mirror
* -----------------------------------------------------------------------------
xmirror vdd mirror_in vbc iout1 iout2 iout3 iout4 n_top     kedri_mirror

.ends kedri
