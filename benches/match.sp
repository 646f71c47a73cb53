KEDRI output mismatch, one sample
* =============================================================================
* match.sp          relative difference of outputs 1 and 4
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})

.control
save vo1#branch vo4#branch
tran 50n 50u
meas tran m_i1 avg vo1#branch from=40u to=50u
meas tran m_i4 avg vo4#branch from=40u to=50u
let mismatch_pct = 200*(m_i1-m_i4)/(m_i1+m_i4)
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
