* tap test deck
.include cells.spice
.subckt top vdd out
x1 vdd out leaf
x2 vdd out flat
c1 out 0 1f
.ends top
xdut vdd out top
etap_mid   tap_mid   0  xdut.x1.mod     0  1
etap_flat  tap_flat  0  xdut.x2.x1_mid  0  1
etap_port  tap_port  0  xdut.x1.b       0  1
etap_top   tap_top   0  xdut.out        0  1
.control
save xdut.x1.nosuch
.endc
.end
