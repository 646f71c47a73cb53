* =============================================================================
* map.spice          small tap map for the flattening tests
* =============================================================================

* top level
etap_out         tap_out         0  xdut.out                0  1
etap_vdd         tap_vdd         0  vdd                     0  1

* leaves
etap_mid         tap_mid         0  xdut.x1.mid             0  1
etap_deep        tap_deep        0  xdut.x2.x1.mid          0  1
