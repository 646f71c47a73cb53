KEDRI supply current in power-down
* =============================================================================
* pd.sp          supply current with en held low
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice
.include benches/code.spice

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})
ven      en_src 0   dc 0
ren      en_src en  1k     $ logic drive

* The default gmin of 1 pS across every junction adds about 85 pA to the
* output mirror's own 22 pA of leakage at tt, so it is lowered with abstol.
* The trapezoidal rule rings by tens of nA once the step grows.
.options abstol=1e-15 gmin=1e-15 method=gear

.control
set wr_singlescale
set wr_vecnames
save en vsupply#branch
tran 100n 50u
let en = v(en)
let idd = -vsupply#branch
linearize en idd
wrdata pd.dat en idd
.endc
.end
