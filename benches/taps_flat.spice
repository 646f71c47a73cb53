* =============================================================================
* taps_flat.spice          tap map for the flattened macro
* =============================================================================
* Written by python3 -m kedri.taps flat from benches/taps.spice. Edit that
* file and write this one again.

* -----------------------------------------------------------------------------
* Top level
* -----------------------------------------------------------------------------
etap_vdd         tap_vdd         0  vdd                     0  1
etap_vref        tap_vref        0  vref                    0  1
etap_n_top       tap_n_top       0  xdut.n_top              0  1
etap_gate        tap_gate        0  xdut.gate               0  1
etap_mirror_in   tap_mirror_in   0  xdut.mirror_in          0  1
etap_vbc         tap_vbc         0  xdut.vbc                0  1
etap_out1        tap_out1        0  iout1                   0  1
etap_out2        tap_out2        0  iout2                   0  1
etap_out3        tap_out3        0  iout3                   0  1
etap_out4        tap_out4        0  iout4                   0  1

* -----------------------------------------------------------------------------
* OTA
* -----------------------------------------------------------------------------
etap_tail        tap_tail        0  xdut.xota_tail          0  1
etap_stage1      tap_stage1      0  xdut.xota_stage1        0  1
etap_load        tap_load        0  xdut.xota_load          0  1

* -----------------------------------------------------------------------------
* Output mirror
* -----------------------------------------------------------------------------
etap_mid_in      tap_mid_in      0  xdut.xmirror_mid_in     0  1
etap_mid1        tap_mid1        0  xdut.xmirror_mid1       0  1
etap_mid2        tap_mid2        0  xdut.xmirror_mid2       0  1
etap_mid3        tap_mid3        0  xdut.xmirror_mid3       0  1
etap_mid4        tap_mid4        0  xdut.xmirror_mid4       0  1
