KEDRI line regulation over 1.62 to 1.98 V
* =============================================================================
* line.sp          output currents swept over the supply range
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice

vsupply  vsupply 0  {vdd}
vload    vload 0    {vout}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save vo1#branch vo2#branch vo3#branch vo4#branch
dc vsupply 1.62 1.98 0.02
let iout1 = vo1#branch
let iout2 = vo2#branch
let iout3 = vo3#branch
let iout4 = vo4#branch
wrdata line.dat iout1 iout2 iout3 iout4
.endc
.end
