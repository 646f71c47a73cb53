KEDRI output TC over -40 to 85 C
* =============================================================================
* tc.sp          output currents swept over temperature
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice

vsupply  vsupply 0  {vdd}
vload    vload 0    {vout}

* Tight tolerances, because a 0.01 % error over 125 C is 1 ppm/C.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save vo1#branch vo2#branch vo3#branch vo4#branch
dc temp -40 85 2.5
let iout1 = vo1#branch
let iout2 = vo2#branch
let iout3 = vo3#branch
let iout4 = vo4#branch
wrdata tc.dat iout1 iout2 iout3 iout4
.endc
.end
