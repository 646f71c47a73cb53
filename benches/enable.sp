KEDRI start-up from en at codes -8, 0 and +7
* =============================================================================
* enable.sp          output currents after en rises
* =============================================================================

.include cells/kedri.spice
.include benches/harness_codes.spice

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})

* en is held low for 20 us after the supply is up
.param en_rise = 30u
.param en_edge = 5n
ven      en_src 0   pwl(0 0 {en_rise} 0 {en_rise+en_edge} {vdd})

* A pulse 10 to 25 ns wide at half height enters every output 75 to 150 ns
* after en rises at tt and ff. Each corner of vmark is a time point that the
* simulator must land on, so its 25 periods hold the step to 10 ns over the
* first microsecond after en rises, and the record holds the simulator's own
* points. Corners every 2 ns move the pulse's peak by under 0.5 %.
vmark    mark 0     pulse(0 1 {en_rise} 10n 10n 10n 40n 25)
rmark    mark 0     1meg

* At the default reltol the trapezoidal rule lets the sense currents ring and
* drift by a few percent at ff after power-down.
*
* Every node gets 1 fF to ground. The nodes between the start-up's series
* pull-ups float while en is low and carry about 0.3 fF in the extracted bias
* block, and without the shunt the time step collapses as en_n falls.
.options method=gear reltol=1e-4 cshunt=1e-15

.control
set wr_singlescale
set wr_vecnames
save en_zero
save vo1_low#branch vo2_low#branch vo3_low#branch vo4_low#branch
save vo1_zero#branch vo2_zero#branch vo3_zero#branch vo4_zero#branch
save vo1_high#branch vo2_high#branch vo3_high#branch vo4_high#branch
* Outside vmark's microsecond the step is at most 50 ns, as in
* benches/startup.sp, which resolves the start-up peak.
tran 50n 65u

* code 0 keeps the plain names
let en = v(en_zero)
let iout1 = vo1_zero#branch
let iout2 = vo2_zero#branch
let iout3 = vo3_zero#branch
let iout4 = vo4_zero#branch
let iout1_low = vo1_low#branch
let iout2_low = vo2_low#branch
let iout3_low = vo3_low#branch
let iout4_low = vo4_low#branch
let iout1_high = vo1_high#branch
let iout2_high = vo2_high#branch
let iout3_high = vo3_high#branch
let iout4_high = vo4_high#branch
wrdata enable.dat en iout1 iout2 iout3 iout4 iout1_low iout2_low iout3_low iout4_low iout1_high iout2_high iout3_high iout4_high
.endc
.end
