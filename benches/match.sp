KEDRI output mismatch, one sample
* =============================================================================
* match.sp          relative difference of outputs 1 and 4
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice
.include benches/en.spice
.include benches/code.spice

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})

.control
save vo1#branch vo4#branch
tran 200n 40u

* settled currents, the mean of the last 10 us
linearize
let last = length(time) - 1
let first = last - 50
let current1 = mean(vo1#branch[$&first,$&last])
let current4 = mean(vo4#branch[$&first,$&last])
let mismatch_pct = 200*(current1-current4)/(current1+current4)
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
