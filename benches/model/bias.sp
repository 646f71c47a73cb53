KEDRI model fit, beta-multiplier and m DAC
* =============================================================================
* bias.sp          V(rtop), I_bm and m at each code bit over temperature
* =============================================================================
* One m DAC sinks from its own source at vref, where node N sits, and is
* stepped through the base (code -8) and the four codes that add one bit to
* it. It has its own diode at dac_ref, so it must not be copied onto one
* dac_ref. ibias sinks from a source near the OTA's diode, and vsense reads
* I_bm in series with the core's composite.

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
vdiode   diode 0    dc {vdd - 0.6}
vsense   rtop rbm   dc 0
xbias    vdd 0 rtop diode nbias vbc hi hold dac_ref kedri_bias
xrbm     rbm 0 0                     kedri_rcomp

* -----------------------------------------------------------------------------
* m DAC
* -----------------------------------------------------------------------------
* en through 1 kOhm; the control block sets each code pin's level
vhigh    high_src 0  dc {vdd} pwl(0 0 10u {vdd})
rhigh    high_src hi 1k
vtc0     tc0 0      dc 0
vtc1     tc1 0      dc 0
vtc2     tc2 0      dc 0
vtc3     tc3 0      dc {vdd} pwl(0 0 10u {vdd})

vnitc    nitc 0     dc {vref}
xdac     vdd 0 dac_ref nitc tc0 tc1 tc2 tc3  kedri_mdac

btemp    tsense 0  v={temper}

.csparam vhigh = {vdd}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save tsense vdd rtop vsense#branch vsupply#branch vnitc#branch
tran 50n 60u
linearize
let last = length(time) - 1
let first = last - 200
let settle_temp = mean(v(tsense)[$&first,$&last])
let settle_vrtop = mean(v(rtop)[$&first,$&last])
echo "temp vrtop" > settle.dat
echo "$&settle_temp $&settle_vrtop" >> settle.dat

* base, then one bit on top of it at a time
dc temp -40 85 12.5
let vrtop = v(rtop)
let ibm = vsense#branch
let m_base = -vnitc#branch/ibm
let idd = -vsupply#branch
set base_plot = $curplot

alter vtc0 dc = $&vhigh
dc temp -40 85 12.5
let m_code0 = -vnitc#branch/vsense#branch
set bit0_plot = $curplot

alter vtc0 dc = 0
alter vtc1 dc = $&vhigh
dc temp -40 85 12.5
let m_code1 = -vnitc#branch/vsense#branch
set bit1_plot = $curplot

alter vtc1 dc = 0
alter vtc2 dc = $&vhigh
dc temp -40 85 12.5
let m_code2 = -vnitc#branch/vsense#branch
set bit2_plot = $curplot

alter vtc2 dc = 0
alter vtc3 dc = 0
dc temp -40 85 12.5
let m_code3 = -vnitc#branch/vsense#branch
let m_code0 = {$bit0_plot}.m_code0
let m_code1 = {$bit1_plot}.m_code1
let m_code2 = {$bit2_plot}.m_code2
let m_base = {$base_plot}.m_base
let vrtop = {$base_plot}.vrtop
let ibm = {$base_plot}.ibm
let idd = {$base_plot}.idd
wrdata bias.dat vrtop ibm m_base m_code0 m_code1 m_code2 m_code3 idd

alter vtc3 dc = $&vhigh
dc vsupply 1.62 1.98 0.02
let vrtop = v(rtop)
wrdata bias_supply.dat vrtop
.endc
.end
