KEDRI model fit, resistor units and composite over temperature
* =============================================================================
* units.sp          one unit of each poly type and the composite
* =============================================================================
* gen_w, gen_l, high_w and high_l come from the composite's own cell.

vgen     gen 0     dc 0.45
vhigh    high 0    dc 0.45
vcomp    comp 0    dc 0.45
xgen     gen 0     sky130_fd_pr__res_generic_po w={gen_w} l={gen_l}
xhigh    high 0 0  sky130_fd_pr__res_high_po w={high_w} l={high_l}
xcomp    comp 0 0  kedri_rcomp

.options reltol=1e-7

.control
set wr_singlescale
set wr_vecnames
dc temp -40 85 2.5
let r_gen = -v(gen)/vgen#branch
let r_high = -v(high)/vhigh#branch
let r_comp = -v(comp)/vcomp#branch
wrdata units.dat r_gen r_high r_comp
.endc
.end
