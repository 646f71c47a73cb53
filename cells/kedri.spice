* =============================================================================
* kedri.spice          KEDRI bias-current reference, top level
* =============================================================================
* Wiring only. Every device and wire load sits in a leaf block.

.subckt kedri vdd vss vref iout1 iout2 iout3 iout4 en tc0 tc1 tc2 tc3

* -----------------------------------------------------------------------------
* Reference loop
* -----------------------------------------------------------------------------
xota    vdd vss vref n_top gate ibias hold                  kedri_ota
xpass   mirror_in gate n_top vss                            kedri_pass
xrref   n_top vss vss                                       kedri_rcomp

* -----------------------------------------------------------------------------
* PTAT correction
* -----------------------------------------------------------------------------
xbias   vdd vss rtop ibias nbias vbc en hold dac_ref        kedri_bias
xrbm    rtop vss vss                                        kedri_rcomp
xmdac   vdd_sign vss dac_ref n_top tc0 tc1 tc2 tc3          kedri_mdac
xbypass vdd vss vdd_sign                                    kedri_bypass

* -----------------------------------------------------------------------------
* Output mirror and q feedback
* -----------------------------------------------------------------------------
xmirror vdd mirror_in vbc iout1 iout2 iout3 iout4           kedri_mirror
xqdac   vdd vss mirror_in vbc n_top en tc0 tc1 tc2 tc3      kedri_qdac

.ends kedri
