KEDRI supply rejection of the output currents
* =============================================================================
* psrr.sp          output current ripple per volt of supply ripple
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice
.include benches/en.spice
.include benches/code.spice

vsupply  vsupply 0  dc {vdd}  pwl(0 0 10u {vdd})  ac 1
vload    vload 0    dc {vout} pwl(0 0 10u {vout})

.control
set wr_singlescale
set wr_vecnames

* -----------------------------------------------------------------------------
* Power-up reference
* -----------------------------------------------------------------------------
* The AC operating point is checked against a power-up transient, because a
* DC solution of a self-biased circuit can land in another state.
save vo1#branch vo2#branch vo3#branch vo4#branch
tran 50n 60u
linearize
let last = length(time) - 1
let first = last - 200
let settle1 = mean(vo1#branch[$&first,$&last])
let settle2 = mean(vo2#branch[$&first,$&last])
let settle3 = mean(vo3#branch[$&first,$&last])
let settle4 = mean(vo4#branch[$&first,$&last])
echo "iout1 iout2 iout3 iout4" > settle.dat
echo "$&settle1 $&settle2 $&settle3 $&settle4" >> settle.dat

* -----------------------------------------------------------------------------
* Operating point
* -----------------------------------------------------------------------------
op
let point1 = vo1#branch
let point2 = vo2#branch
let point3 = vo3#branch
let point4 = vo4#branch
echo "iout1 iout2 iout3 iout4" > op.dat
echo "$&point1 $&point2 $&point3 $&point4" >> op.dat

* The AC plot cannot see vectors of the op plot, so the currents are carried
* over in variables.
set idc1 = $&point1
set idc2 = $&point2
set idc3 = $&point3
set idc4 = $&point4

* -----------------------------------------------------------------------------
* Supply ripple
* -----------------------------------------------------------------------------
* vsupply carries 1 V of AC, so each column is 100 |i_out| / I_out in %/V,
* against the output's own current at the operating point.
ac dec 20 10 100meg
let iout1 = 100 * mag(vo1#branch) / $idc1
let iout2 = 100 * mag(vo2#branch) / $idc2
let iout3 = 100 * mag(vo3#branch) / $idc3
let iout4 = 100 * mag(vo4#branch) / $idc4
wrdata psrr.dat iout1 iout2 iout3 iout4
.endc
.end
