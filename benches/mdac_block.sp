KEDRI m DAC alone, least bit at the code extremes
* =============================================================================
* mdac_block.sp          m DAC least bit against the diode's current
* =============================================================================
* An ideal 2 uA source from vdd stands in for the bias block's copy of I_bm
* into dac_ref, and itc is held at 0.45 V, where node N sits. The source
* ramps with the supply, as the bias block's mirror does.

.include cells/kedri_mdac.spice

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
iref     vdd dac_ref pwl(0 0 10u 2u)
vnode    itc 0      dc 0.45

* -----------------------------------------------------------------------------
* Code inputs and the DAC
* -----------------------------------------------------------------------------
* The supply comes up at code 0, and the code arrives on a 100 ns edge at
* 20 us, as in mdac.sp.

vcode0   drive0 0   pwl(0 0 20u 0 20.1u 0)
vcode1   drive1 0   pwl(0 0 20u 0 20.1u 0)
vcode2   drive2 0   pwl(0 0 20u 0 20.1u 0)
vcode3   drive3 0   pwl(0 0 20u 0 20.1u 0)
rcode0   drive0 tc0 1k
rcode1   drive1 tc1 1k
rcode2   drive2 tc2 1k
rcode3   drive3 tc3 1k

xdac     vdd 0 dac_ref itc tc0 tc1 tc2 tc3  kedri_mdac

* The two currents differ by 15 least bits of about 9 % each; reltol is
* tightened so that the difference carries no solver noise.
.options reltol=1e-5

.control
save vnode#branch

* made before the first analysis, so that they stay visible from both plots
let vhigh = @vsupply[dc]
let settled = vector(2)

* code -8, two's complement 1000, so tc3 is high and the rest low
alter @vcode3[pwl] = [ 0 0 20u 0 20.1u $&vhigh ]
tran 50n 40u
linearize
let last = length(time) - 1
let first = last - 100
let settled[0] = -mean(vnode#branch[$&first,$&last])

* code +7, two's complement 0111, so tc3 is low and the rest high
alter @vcode0[pwl] = [ 0 0 20u 0 20.1u $&vhigh ]
alter @vcode1[pwl] = [ 0 0 20u 0 20.1u $&vhigh ]
alter @vcode2[pwl] = [ 0 0 20u 0 20.1u $&vhigh ]
alter @vcode3[pwl] = [ 0 0 20u 0 20.1u 0 ]
tran 50n 40u
linearize
let last = length(time) - 1
let first = last - 100
let settled[1] = -mean(vnode#branch[$&first,$&last])

let m_low  = settled[0] / 2e-6
let m_high = settled[1] / 2e-6
let m_lsb  = (settled[1] - settled[0]) / 15 / 2e-6
echo "m_low = $&m_low"
echo "m_high = $&m_high"
echo "m_lsb = $&m_lsb"
.endc
.end
