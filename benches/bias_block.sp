KEDRI bias block alone, settling after the supply ramp
* =============================================================================
* bias_block.sp          beta-multiplier current after power-up
* =============================================================================
* The core's composite is an ideal 44.55 kOhm here, read by vsense. ibias is
* held near vdd - 0.6 V, where the OTA's diode would hold it, and dac_ref
* feeds a diode of the m DAC's current, written as one kit nfet.

.include cells/kedri_bias.spice

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
vdiode   ibias 0    dc {vdd - 0.6}
vsense   rtop rbm   dc 0
rbm      rbm 0      44.55k

* en held high with the supply through 1 kOhm
ven      en_src 0   dc {vdd} pwl(0 0 10u {vdd})
ren      en_src en  1k

xdiode   dac_ref dac_ref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

xdut     vdd 0 rtop ibias nbias vbc en hold dac_ref  kedri_bias

.control
save vsense#branch vsupply#branch
tran 50n 60u

* final values, the mean of the last 5 us; 20 us is point 400
linearize
let last = length(time) - 1
let first = last - 100
let ibm_final = mean(vsense#branch[$&first,$&last])
let ibm_late = vsense#branch[400]
let settle_pct = 100*abs(ibm_late/ibm_final - 1)
let ibm_ua = ibm_final*1e6
let idd_ua = -mean(vsupply#branch[$&first,$&last])*1e6
echo "settle_pct = $&settle_pct"
echo "ibm_ua = $&ibm_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
