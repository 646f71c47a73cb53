KEDRI model fit, q DAC
* =============================================================================
* qdac.sp          q at each code bit over temperature, and its compliance
* =============================================================================
* The mirror and its bias run as in mirror.sp. Five copies of the q DAC share
* the gate line and vbc, each at a code that adds one bit to the base of code
* -8, and each sources into its own source at node N's voltage. The gates
* draw no current, so the copies leave the mirror's bias unchanged. q is
* smooth in temperature, so its sweep takes 12.5 C steps, and its output
* conductance is read within 0.2 V of node N's voltage.

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
vdiode   diode 0    dc {vdd - 0.6}
xbias    vdd 0 rtop diode nbias vbc hi hold dac_ref kedri_bias
xrbm     rtop 0 0                    kedri_rcomp

* The input sink fades out below 0.2 V. A plain current source lets the DC
* operating point pull the input far below ground with the bias block off.
bin      in 0       i = {i_ref} * tanh(max(v(in), 0) / 0.05)
vload    load 0     dc {vout}
vo1      out1 load  dc 0
vo2      out2 load  dc 0
vo3      out3 load  dc 0
vo4      out4 load  dc 0
xmirror  vdd in vbc out1 out2 out3 out4  kedri_mirror

* -----------------------------------------------------------------------------
* q DAC copies
* -----------------------------------------------------------------------------
* code levels through 1 kOhm; pins in the order tc0 tc1 tc2 tc3
vhigh    high_src 0  dc {vdd} pwl(0 0 10u {vdd})
rhigh    high_src hi 1k
rlow     lo 0        1k

vqbase   qbase 0    dc {vref}
vqbit0   qbit0 0    dc {vref}
vqbit1   qbit1 0    dc {vref}
vqbit2   qbit2 0    dc {vref}
vqbit3   qbit3 0    dc {vref}
xqbase   vdd 0 in vbc qbase hi  lo lo lo hi  kedri_qdac
xqbit0   vdd 0 in vbc qbit0 hi  hi lo lo hi  kedri_qdac
xqbit1   vdd 0 in vbc qbit1 hi  lo hi lo hi  kedri_qdac
xqbit2   vdd 0 in vbc qbit2 hi  lo lo hi hi  kedri_qdac
xqbit3   vdd 0 in vbc qbit3 hi  lo lo lo lo  kedri_qdac

btemp    tsense 0  v={temper}

.csparam out_low  = {vref - 0.2}
.csparam out_high = {vref + 0.2}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save tsense vqbase#branch vqbit0#branch vqbit1#branch vqbit2#branch vqbit3#branch
tran 50n 60u
linearize
let last = length(time) - 1
let first = last - 200
let settle_temp = mean(v(tsense)[$&first,$&last])
let settle_q = mean(vqbit3#branch[$&first,$&last])
echo "temp q_code3" > settle.dat
echo "$&settle_temp $&settle_q" >> settle.dat

dc temp -40 85 12.5
let q_base = vqbase#branch
let q_code0 = vqbit0#branch
let q_code1 = vqbit1#branch
let q_code2 = vqbit2#branch
let q_code3 = vqbit3#branch
wrdata qdac.dat q_base q_code0 q_code1 q_code2 q_code3

* output conductance of q at code 0
dc vqbit3 $&out_low $&out_high 0.025
let q = vqbit3#branch
wrdata qdac_out.dat q
.endc
.end
