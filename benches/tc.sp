KEDRI output TC over -40 to 85 C
* =============================================================================
* tc.sp          output currents swept over temperature
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice
.include benches/en.spice
.include benches/code.spice

vsupply  vsupply 0  dc {vdd}  pwl(0 0 10u {vdd})
vload    vload 0    dc {vout} pwl(0 0 10u {vout})

* The sweep is checked against a power-up transient at the corner, because
* a DC solution of a self-biased circuit can land in another state.
btemp    tsense 0  v={temper}

* Tight tolerances, because a 0.01 % error over 125 C is 1 ppm/C.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save tsense vsupply vsupply#branch vo1#branch vo2#branch vo3#branch vo4#branch

* The power-up check holds the sweep to 0.2 %, so the transient runs at a
* looser reltol. Its settled value is the mean of the last 10 us.
option reltol=1e-4
tran 200n 40u
linearize
let last = length(time) - 1
let first = last - 50
let settle_temp = mean(v(tsense)[$&first,$&last])
let settle_vdd = mean(v(vsupply)[$&first,$&last])
let settle1 = mean(vo1#branch[$&first,$&last])
let settle2 = mean(vo2#branch[$&first,$&last])
let settle3 = mean(vo3#branch[$&first,$&last])
let settle4 = mean(vo4#branch[$&first,$&last])
echo "temp vdd iout1 iout2 iout3 iout4" > settle.dat
echo "$&settle_temp $&settle_vdd $&settle1 $&settle2 $&settle3 $&settle4" >> settle.dat
option reltol=1e-6
dc temp -40 85 2.5
let iout1 = vo1#branch
let iout2 = vo2#branch
let iout3 = vo3#branch
let iout4 = vo4#branch
let idd = -vsupply#branch
wrdata tc.dat iout1 iout2 iout3 iout4 idd
.endc
.end
