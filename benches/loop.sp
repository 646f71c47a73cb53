KEDRI reference loop gain and phase margin
* =============================================================================
* loop.sp          loop gain broken at the OTA output
* =============================================================================
* kedri_loop is the top level of cells/kedri.spice with the OTA output and the
* pass gate brought out, so that a probe can be inserted between them. Two
* copies run side by side, one for each injection, because alterparam does not
* work with the kit's models.

.subckt kedri_loop vdd vss vref iout1 iout2 iout3 iout4 en tc0 tc1 tc2 tc3 ota_out pass_gate
xota    vdd vss vref n_top ota_out ibias hold               kedri_ota
xpass   mirror_in pass_gate n_top vss                       kedri_pass
xrref   n_top vss vss                                       kedri_rcomp
xbias   vdd vss rtop ibias nbias vbc en hold dac_ref        kedri_bias
xrbm    rtop vss vss                                        kedri_rcomp
xmdac   vdd_sign vss dac_ref n_top tc0 tc1 tc2 tc3          kedri_mdac
xbypass vdd vss vdd_sign                                    kedri_bypass
xmirror vdd mirror_in vbc iout1 iout2 iout3 iout4           kedri_mirror
xqdac   vdd vss mirror_in vbc n_top en tc0 tc1 tc2 tc3      kedri_qdac
.ends kedri_loop

* -----------------------------------------------------------------------------
* Voltage injection
* -----------------------------------------------------------------------------
xvolt    vdd_v 0 vref_v o1_v o2_v o3_v o4_v en tc0 tc1 tc2 tc3 ota_v gate_v    kedri_loop
vinj_v   gate_v ota_v    dc 0 ac 1
rsup_v   vsupply vdd_v   1
rref_v   vref_src vref_v 10k
vo1_v    o1_v vload 0
vo2_v    o2_v vload 0
vo3_v    o3_v vload 0
vo4_v    o4_v vload 0

* -----------------------------------------------------------------------------
* Current injection
* -----------------------------------------------------------------------------
xcurr    vdd_i 0 vref_i o1_i o2_i o3_i o4_i eni tci0 tci1 tci2 tci3 ota_i gate_i   kedri_loop
vinj_i   gate_i ota_i    dc 0
iinj_i   0 ota_i         dc 0 ac 1
rsup_i   vsupply vdd_i   1
rref_i   vref_src vref_i 10k
vo1_i    o1_i vload 0
vo2_i    o2_i vload 0
vo3_i    o3_i vload 0
vo4_i    o4_i vload 0
rtci0    tc0_src tci0 1k
rtci1    tc1_src tci1 1k
rtci2    tc2_src tci2 1k
rtci3    tc3_src tci3 1k
reni     en_src eni   1k

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------
vsupply  vsupply 0   dc {vdd}  pwl(0 0 10u {vdd})
vvref    vref_src 0  {vref}
vload    vload 0     dc {vout} pwl(0 0 10u {vout})

* TC code bits of .param tcode and en, with their 1 kOhm into the voltage
* copy; the current copy has its own resistors above
.include benches/code.spice
.include benches/en.spice

.control
set wr_singlescale
set wr_vecnames

* The operating point is checked against a power-up transient, because a DC
* solution of a self-biased circuit can land in another state.
save vo1_v#branch vo2_v#branch vo3_v#branch vo4_v#branch
tran 200n 40u
linearize
let last = length(time) - 1
let first = last - 50
let settle1 = mean(vo1_v#branch[$&first,$&last])
let settle2 = mean(vo2_v#branch[$&first,$&last])
let settle3 = mean(vo3_v#branch[$&first,$&last])
let settle4 = mean(vo4_v#branch[$&first,$&last])
echo "iout1 iout2 iout3 iout4" > settle.dat
echo "$&settle1 $&settle2 $&settle3 $&settle4" >> settle.dat
op
let point1 = vo1_v#branch
let point2 = vo2_v#branch
let point3 = vo3_v#branch
let point4 = vo4_v#branch
echo "iout1 iout2 iout3 iout4" > op.dat
echo "$&point1 $&point2 $&point3 $&point4" >> op.dat

save ota_v gate_v vinj_i#branch
ac dec 40 10 1g
let tv = -v(ota_v)/v(gate_v)
let ti = (1 + vinj_i#branch)/(-vinj_i#branch)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
