* =============================================================================
* operating.spice          output currents and margins after power-up
* =============================================================================
* The dc benches of the leaves and of the whole macro share this body. Each
* deck includes its own map of taps before it.

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})

* thermal voltage, for comparing V(rtop) with UT ln K
but      ut 0  v={8.617333e-5*(temper+273.15)}

* -----------------------------------------------------------------------------
* Shadow devices
* -----------------------------------------------------------------------------
* Every margin is read on a shadow: a device of the same size whose terminals
* follow the real device's nets through the taps, so it has the same bias and
* loads no net. The blocks may be simulated from their extracted netlists,
* whose devices are renumbered and cannot be probed.

* OTA input pair, first unit of each side
xsh_inp      tap_stage1 tap_vref   tap_tail   tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=12  l=10       ad=3.48  as=3.48  pd=24.58 ps=24.58
xsh_inn      tap_load   tap_n_top  tap_tail   tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=12  l=10       ad=3.48  as=3.48  pd=24.58 ps=24.58

* pass device, one of its four units
xsh_pass     tap_mirror_in tap_gate tap_n_top 0        sky130_fd_pr__nfet_01v8     w=10  l=1        ad=2.9   as=2.9   pd=20.58 ps=20.58

* output mirror, one main and one cascode unit of each branch
xsh_main_in  tap_mid_in tap_mirror_in tap_vdd   tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc_in  tap_mirror_in tap_vbc tap_mid_in   tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xsh_main1    tap_mid1   tap_mirror_in tap_vdd   tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc1    tap_out1   tap_vbc tap_mid1        tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xsh_main2    tap_mid2   tap_mirror_in tap_vdd   tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc2    tap_out2   tap_vbc tap_mid2        tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xsh_main3    tap_mid3   tap_mirror_in tap_vdd   tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc3    tap_out3   tap_vbc tap_mid3        tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xsh_main4    tap_mid4   tap_mirror_in tap_vdd   tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsh_casc4    tap_out4   tap_vbc tap_mid4        tap_vdd  sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74

.control
save ut vref_src xdut.rtop xdut.n_top vo1#branch vo2#branch vo3#branch vo4#branch
save @m.xsh_inp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_inp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_inn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsh_inn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsh_pass.msky130_fd_pr__nfet_01v8[vds] @m.xsh_pass.msky130_fd_pr__nfet_01v8[vdsat]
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

* saturation margins of the shadows, |Vds| - Vdsat
let margin = (abs(@m.xsh_inp.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_inp.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "pair_margin_mv = $&margin"
let margin = (abs(@m.xsh_inn.msky130_fd_pr__pfet_01v8_lvt[vds][$&last])-@m.xsh_inn.msky130_fd_pr__pfet_01v8_lvt[vdsat][$&last])*1e3
echo "pair_margin_mv = $&margin"
let margin = (abs(@m.xsh_pass.msky130_fd_pr__nfet_01v8[vds][$&last])-@m.xsh_pass.msky130_fd_pr__nfet_01v8[vdsat][$&last])*1e3
echo "pass_margin_mv = $&margin"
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
.endc
