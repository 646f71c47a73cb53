KEDRI model fit, beta-multiplier and m DAC
* =============================================================================
* bias.sp          V(rtop), I_bm and m at each code bit over temperature
* =============================================================================
* Five copies of the m DAC share nbias, each at a code that adds one bit to
* the base of code -8, and each sinks from its own source at vref, where
* node N sits. The gates draw no current, so the copies leave the bias
* unchanged. ibias sinks from a source near the OTA's diode, and vsense reads
* I_bm in series with the core's composite.

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
vdiode   diode 0    dc {vdd - 0.6}
vsense   rtop rbm   dc 0
xbias    vdd 0 rtop diode nbias vbc hi hold  kedri_bias
xrbm     rbm 0 0                     kedri_rcomp

* -----------------------------------------------------------------------------
* m DAC copies
* -----------------------------------------------------------------------------
* code levels through 1 kOhm; pins in the order tc0 tc1 tc2 tc3
vhigh    high_src 0  dc {vdd} pwl(0 0 10u {vdd})
rhigh    high_src hi 1k
rlow     lo 0        1k

vnbase   nbase 0    dc {vref}
vnbit0   nbit0 0    dc {vref}
vnbit1   nbit1 0    dc {vref}
vnbit2   nbit2 0    dc {vref}
vnbit3   nbit3 0    dc {vref}
xmbase   vdd 0 nbias nbase  lo lo lo hi  kedri_mdac
xmbit0   vdd 0 nbias nbit0  hi lo lo hi  kedri_mdac
xmbit1   vdd 0 nbias nbit1  lo hi lo hi  kedri_mdac
xmbit2   vdd 0 nbias nbit2  lo lo hi hi  kedri_mdac
xmbit3   vdd 0 nbias nbit3  lo lo lo lo  kedri_mdac

btemp    tsense 0  v={temper}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save tsense vdd rtop vsense#branch vsupply#branch vnbase#branch vnbit0#branch vnbit1#branch vnbit2#branch vnbit3#branch
tran 50n 60u
linearize
let last = length(time) - 1
let first = last - 200
let settle_temp = mean(v(tsense)[$&first,$&last])
let settle_vrtop = mean(v(rtop)[$&first,$&last])
echo "temp vrtop" > settle.dat
echo "$&settle_temp $&settle_vrtop" >> settle.dat

dc temp -40 85 12.5
let vrtop = v(rtop)
let ibm = vsense#branch
let m_base = -vnbase#branch/ibm
let m_code0 = -vnbit0#branch/ibm
let m_code1 = -vnbit1#branch/ibm
let m_code2 = -vnbit2#branch/ibm
let m_code3 = -vnbit3#branch/ibm
let idd = -vsupply#branch
wrdata bias.dat vrtop ibm m_base m_code0 m_code1 m_code2 m_code3 idd

dc vsupply 1.62 1.98 0.02
let vrtop = v(rtop)
wrdata bias_supply.dat vrtop
.endc
.end
