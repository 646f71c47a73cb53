KEDRI output settling after TC code steps
* =============================================================================
* codestep.sp          code -8 to +7 and back, outputs after each step
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice
.include benches/en.spice

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})

* -----------------------------------------------------------------------------
* TC code
* -----------------------------------------------------------------------------
* Code -8 (tc3 high) rises with the supply. Every bit flips at 30 us to +7
* and back at 60 us, with 5 ns edges, through 1 kOhm into each pin.
.param step_up   = 30u
.param step_down = 60u
.param edge      = 5n

vtc0     tc0_src 0  pwl(0 0 {step_up} 0 {step_up+edge} {vdd} {step_down} {vdd} {step_down+edge} 0)
vtc1     tc1_src 0  pwl(0 0 {step_up} 0 {step_up+edge} {vdd} {step_down} {vdd} {step_down+edge} 0)
vtc2     tc2_src 0  pwl(0 0 {step_up} 0 {step_up+edge} {vdd} {step_down} {vdd} {step_down+edge} 0)
vtc3     tc3_src 0  pwl(0 0 10u {vdd} {step_up} {vdd} {step_up+edge} 0 {step_down} 0 {step_down+edge} {vdd})
rtc0     tc0_src tc0  1k
rtc1     tc1_src tc1  1k
rtc2     tc2_src tc2  1k
rtc3     tc3_src tc3  1k

.control
set wr_singlescale
set wr_vecnames
save vo1#branch vo2#branch vo3#branch vo4#branch
tran 100n 90u
let iout1 = vo1#branch
let iout2 = vo2#branch
let iout3 = vo3#branch
let iout4 = vo4#branch
linearize iout1 iout2 iout3 iout4
wrdata codestep.dat iout1 iout2 iout3 iout4
.endc
.end
