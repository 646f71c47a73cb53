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
* margins read on the first unit of each group of identical parallel units
save ut vref_src xdut.rtop xdut.n_top vo1#branch vo2#branch vo3#branch vo4#branch
save @m.xdut.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xmain_in1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xmain_in1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xcasc_in1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xcasc_in1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xmain1_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xmain1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xcasc1_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xcasc1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xmain2_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xmain2_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xcasc2_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xcasc2_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xmain3_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xmain3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xcasc3_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xcasc3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xmain4_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xmain4_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xcasc4_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xcasc4_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xmain_q.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xmain_q.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmirror.xcasc_q.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmirror.xcasc_q.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xpass.xpass1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xpass.xpass1.msky130_fd_pr__nfet_01v8[vdsat]
tran 50n 60u

* settled values, the mean of the last 10 us
linearize
let last = length(time) - 1
let first = last - 200
let iout1_ua = mean(vo1#branch[$&first,$&last])*1e6
let iout2_ua = mean(vo2#branch[$&first,$&last])*1e6
let iout3_ua = mean(vo3#branch[$&first,$&last])*1e6
let iout4_ua = mean(vo4#branch[$&first,$&last])*1e6
let vrtop_mv = mean(v(xdut.rtop)[$&first,$&last])*1e3
let utlnk_mv = mean(v(ut)[$&first,$&last])*ln(16)*1e3
let ntop_error_mv = mean(v(xdut.n_top)[$&first,$&last]-v(vref_src)[$&first,$&last])*1e3
echo "iout_ua = $&iout1_ua"
echo "iout_ua = $&iout2_ua"
echo "iout_ua = $&iout3_ua"
echo "iout_ua = $&iout4_ua"
echo "vrtop_mv = $&vrtop_mv"
echo "utlnk_mv = $&utlnk_mv"
echo "ntop_error_mv = $&ntop_error_mv"

* saturation margins, |Vds| - Vdsat
let margin = (abs(@m.xdut.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "pair_margin_mv = $&margin"
let margin = (abs(@m.xdut.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "pair_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xmain_in1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xmain_in1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xcasc_in1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xcasc_in1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xmain1_1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xmain1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xcasc1_1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xcasc1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xmain2_1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xmain2_1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xcasc2_1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xcasc2_1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xmain3_1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xmain3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xcasc3_1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xcasc3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xmain4_1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xmain4_1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xcasc4_1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xcasc4_1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xmain_q.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xmain_q.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xdut.xmirror.xcasc_q.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xdut.xmirror.xcasc_q.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (@m.xdut.xpass.xpass1.msky130_fd_pr__nfet_01v8[vds][$&last]-@m.xdut.xpass.xpass1.msky130_fd_pr__nfet_01v8[vdsat][$&last])*1e3
echo "pass_margin_mv = $&margin"
.endc
.end
