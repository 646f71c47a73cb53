KEDRI start-up from a 10 us supply ramp at codes -8, 0 and +7
* =============================================================================
* startup.sp          output and supply currents after power-up
* =============================================================================

.include cells/kedri.spice
.include benches/harness_codes.spice

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})
ven      en_src 0   pwl(0 0 10u {vdd})

* At the default reltol the trapezoidal rule lets the sense currents ring by
* a few tenths of a percent, which reads as overshoot.
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save vo1_low#branch vo2_low#branch vo3_low#branch vo4_low#branch
save vo1_zero#branch vo2_zero#branch vo3_zero#branch vo4_zero#branch vsup_zero#branch
save vo1_high#branch vo2_high#branch vo3_high#branch vo4_high#branch
* A 50 ns step holds the peak within 0.1 % of a 25 ns run at ss.
tran 50n 35u

* code 0 keeps the plain names
let iout1 = vo1_zero#branch
let iout2 = vo2_zero#branch
let iout3 = vo3_zero#branch
let iout4 = vo4_zero#branch
let idd = vsup_zero#branch
let iout1_low = vo1_low#branch
let iout2_low = vo2_low#branch
let iout3_low = vo3_low#branch
let iout4_low = vo4_low#branch
let iout1_high = vo1_high#branch
let iout2_high = vo2_high#branch
let iout3_high = vo3_high#branch
let iout4_high = vo4_high#branch
linearize iout1 iout2 iout3 iout4 idd iout1_low iout2_low iout3_low iout4_low iout1_high iout2_high iout3_high iout4_high
wrdata startup.dat iout1 iout2 iout3 iout4 idd iout1_low iout2_low iout3_low iout4_low iout1_high iout2_high iout3_high iout4_high
.endc
.end
