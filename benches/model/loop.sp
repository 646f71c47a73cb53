KEDRI model fit, offset of the reference loop
* =============================================================================
* loop.sp          node N against vref over temperature and supply
* =============================================================================
* The pass device drains into a source near the mirror's input voltage, so
* the loop runs without the mirror and the q DAC. The m DAC sinks at code 0.

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
rvref    vref_src vref  10k
vvref    vref_src 0     dc {vref}
vdrain   drain 0    dc {vdd - 0.75}
xota     vdd 0 vref n_top gate ibias hold  kedri_ota
xpass    drain gate n_top 0            kedri_pass
xrref    n_top 0 0                     kedri_rcomp
xbias    vdd 0 rtop ibias nbias vbc en hold dac_ref kedri_bias
xrbm     rtop 0 0                      kedri_rcomp
xmdac    vdd 0 dac_ref n_top lo lo lo lo  kedri_mdac
rlow     lo 0  1k
* en held high with the supply through 1 kOhm
ven      en_src 0   dc {vdd} pwl(0 0 10u {vdd})
ren      en_src en  1k

btemp    tsense 0  v={temper}

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save tsense n_top vref vsupply#branch
tran 50n 60u
linearize
let last = length(time) - 1
let first = last - 200
let settle_temp = mean(v(tsense)[$&first,$&last])
let settle_offset = mean(v(n_top)[$&first,$&last] - v(vref)[$&first,$&last])
echo "temp offset" > settle.dat
echo "$&settle_temp $&settle_offset" >> settle.dat

dc temp -40 85 12.5
let offset = v(n_top) - v(vref)
let idd = -vsupply#branch
wrdata loop.dat offset idd

dc vsupply 1.62 1.98 0.02
let offset = v(n_top) - v(vref)
wrdata loop_supply.dat offset
.endc
.end
