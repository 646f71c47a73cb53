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

* -----------------------------------------------------------------------------
* Shadow copies of the mirror devices
* -----------------------------------------------------------------------------
* The mirror may be simulated from its extracted netlist, whose devices are
* renumbered, so its Vdsat cannot be probed. Each shadow is a unit of the
* same size whose terminals follow the mirror's nets through unity buffers,
* so it has the unit's bias without loading any net.
ecp_vdd    cp_vdd    0  vdd                    0  1
ecp_in     cp_in     0  xdut.mirror_in         0  1
ecp_vbc    cp_vbc    0  xdut.vbc               0  1
ecp_mid_in cp_mid_in 0  xdut.xmirror.mid_in    0  1
ecp_mid1   cp_mid1   0  xdut.xmirror.mid1      0  1
ecp_mid2   cp_mid2   0  xdut.xmirror.mid2      0  1
ecp_mid3   cp_mid3   0  xdut.xmirror.mid3      0  1
ecp_mid4   cp_mid4   0  xdut.xmirror.mid4      0  1
ecp_mid_q  cp_mid_q  0  xdut.xmirror.mid_q     0  1
ecp_out1   cp_out1   0  iout1                  0  1
ecp_out2   cp_out2   0  iout2                  0  1
ecp_out3   cp_out3   0  iout3                  0  1
ecp_out4   cp_out4   0  iout4                  0  1
ecp_outq   cp_outq   0  xdut.n_top             0  1

xsh_main_in  cp_mid_in cp_in  cp_vdd    cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc_in  cp_in     cp_vbc cp_mid_in cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xsh_main1    cp_mid1   cp_in  cp_vdd    cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc1    cp_out1   cp_vbc cp_mid1   cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xsh_main2    cp_mid2   cp_in  cp_vdd    cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc2    cp_out2   cp_vbc cp_mid2   cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xsh_main3    cp_mid3   cp_in  cp_vdd    cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc3    cp_out3   cp_vbc cp_mid3   cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xsh_main4    cp_mid4   cp_in  cp_vdd    cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc4    cp_out4   cp_vbc cp_mid4   cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xsh_main_q   cp_mid_q  cp_in  cp_vdd    cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc_q   cp_outq   cp_vbc cp_mid_q  cp_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74

.control
* margins of the OTA pair and the pass device read on their first unit, and
* of the mirror on its shadow devices
save ut vref_src xdut.rtop xdut.n_top vo1#branch vo2#branch vo3#branch vo4#branch
save @m.xdut.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xinp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xota.xinn1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_main_in.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_main_in.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_casc_in.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_casc_in.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_main1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_main1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_casc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_casc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_main2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_main2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_casc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_casc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_main3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_main3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_casc3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_casc3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_main4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_main4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_casc4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_casc4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_main_q.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_main_q.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_casc_q.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_casc_q.msky130_fd_pr__pfet_01v8_lvt[vdsat]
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
let margin = (abs(@m.xsh_main_in.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_main_in.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_casc_in.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_casc_in.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_main1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_main1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_casc1.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_casc1.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_main2.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_main2.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_casc2.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_casc2.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_main3.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_main3.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_casc3.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_casc3.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_main4.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_main4.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_casc4.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_casc4.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_main_q.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_main_q.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (abs(@m.xsh_casc_q.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_casc_q.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "mirror_margin_mv = $&margin"
let margin = (@m.xdut.xpass.xpass1.msky130_fd_pr__nfet_01v8[vds][$&last]-@m.xdut.xpass.xpass1.msky130_fd_pr__nfet_01v8[vdsat][$&last])*1e3
echo "pass_margin_mv = $&margin"
.endc
.end
