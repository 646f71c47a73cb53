KEDRI model fit, output mirror
* =============================================================================
* mirror.sp          copy ratio and compliance of the output mirror
* =============================================================================
* The bias block supplies vbc as in the circuit. The input is sunk at i_ref
* and the outputs sit at vout. The load sweep stops at the top of the supply
* range, since a control block cannot read vdd.

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
vdiode   diode 0    dc {vdd - 0.6}
xbias    vdd 0 rtop diode nbias vbc en hold dac_ref kedri_bias
* en held high with the supply through 1 kOhm
ven      en_src 0   dc {vdd} pwl(0 0 10u {vdd})
ren      en_src en  1k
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

btemp    tsense 0  v={temper}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save tsense vo1#branch vo2#branch vo3#branch vo4#branch
tran 50n 60u
linearize
let last = length(time) - 1
let first = last - 200
let settle_temp = mean(v(tsense)[$&first,$&last])
let settle_copy = mean(vo1#branch[$&first,$&last])
echo "temp copy" > settle.dat
echo "$&settle_temp $&settle_copy" >> settle.dat

dc temp -40 85 5
let copy = (vo1#branch + vo2#branch + vo3#branch + vo4#branch) / 4
wrdata mirror.dat copy

dc vload 0 1.98 0.02
let copy = (vo1#branch + vo2#branch + vo3#branch + vo4#branch) / 4
wrdata mirror_load.dat copy
.endc
.end
