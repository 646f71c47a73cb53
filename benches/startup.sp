KEDRI start-up from a 10 us supply ramp
* =============================================================================
* startup.sp          output currents and supply current after power-up
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice
.include benches/en.spice
.include benches/code.spice

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})

.control
set wr_singlescale
set wr_vecnames
save vo1#branch vo2#branch vo3#branch vo4#branch vsupply#branch
tran 20n 80u
let iout1 = vo1#branch
let iout2 = vo2#branch
let iout3 = vo3#branch
let iout4 = vo4#branch
let idd = -vsupply#branch
linearize iout1 iout2 iout3 iout4 idd
wrdata startup.dat iout1 iout2 iout3 iout4 idd
.endc
.end
