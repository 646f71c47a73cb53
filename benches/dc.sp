KEDRI output currents after power-up
* =============================================================================
* dc.sp          output currents and operating margins at the corner
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})

* thermal voltage, for comparing V(rtop) with UT ln K
but      ut 0  v={8.617333e-5*(temper+273.15)}

.control
save vdd ut vref_src xdut.rtop xdut.n_top vo1#branch vo2#branch vo3#branch vo4#branch
tran 50n 60u

* settled currents
meas tran m_i1 avg vo1#branch from=50u to=60u
meas tran m_i2 avg vo2#branch from=50u to=60u
meas tran m_i3 avg vo3#branch from=50u to=60u
meas tran m_i4 avg vo4#branch from=50u to=60u
meas tran m_rtop avg xdut.rtop from=50u to=60u
meas tran m_ntop avg xdut.n_top from=50u to=60u
meas tran m_ut avg ut from=50u to=60u
meas tran m_vref avg vref_src from=50u to=60u

let iout1_ua = m_i1*1e6
let iout2_ua = m_i2*1e6
let iout3_ua = m_i3*1e6
let iout4_ua = m_i4*1e6
let vrtop_mv = m_rtop*1e3
let utlnk_mv = m_ut*ln(16)*1e3
let ntop_error_mv = (m_ntop-m_vref)*1e3
echo "iout_ua = $&iout1_ua"
echo "iout_ua = $&iout2_ua"
echo "iout_ua = $&iout3_ua"
echo "iout_ua = $&iout4_ua"
echo "vrtop_mv = $&vrtop_mv"
echo "utlnk_mv = $&utlnk_mv"
echo "ntop_error_mv = $&ntop_error_mv"
.endc
.end
