KEDRI model fit, beta-multiplier and correction sink
* =============================================================================
* bias.sp          V(rtop), I_bm and the itc sink over temperature and supply
* =============================================================================
* itc sinks from a source at vref, where node N sits, and ibias from one near
* the OTA's diode. vsense reads I_bm in series with the core's composite.

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
vnode    node 0     dc {vref}
vdiode   diode 0    dc {vdd - 0.6}
vsense   rtop rbm   dc 0
xbias    vdd 0 rtop diode node vbc  kedri_bias
xrbm     rbm 0 0                    kedri_rcomp

btemp    tsense 0  v={temper}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save tsense vdd rtop vsense#branch vnode#branch vsupply#branch
tran 50n 60u
linearize
let last = length(time) - 1
let first = last - 200
let settle_temp = mean(v(tsense)[$&first,$&last])
let settle_vrtop = mean(v(rtop)[$&first,$&last])
echo "temp vrtop" > settle.dat
echo "$&settle_temp $&settle_vrtop" >> settle.dat

dc temp -40 85 2.5
let vrtop = v(rtop)
let ibm = vsense#branch
let itc = -vnode#branch
let idd = -vsupply#branch
wrdata bias.dat vrtop ibm itc idd

dc vsupply 1.62 1.98 0.02
let vrtop = v(rtop)
wrdata bias_supply.dat vrtop
.endc
.end
