KEDRI m DAC, m at every code for sizing
* =============================================================================
* mdac_codes.sp          m = I(itc)/I_bm at every code, for sizing
* =============================================================================
* itc is held at vref, the level of node N, and ibias near vdd - 0.6 V, where
* the OTA's diode would hold it. vsense, in series with the core's composite,
* reads I_bm.

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
vdiode   diode 0    dc {vdd - 0.6}
vsense   rtop rbm   dc 0
xbias    vdd 0 rtop diode nbias vbc en hold dac_ref kedri_bias
* en held high with the supply through 1 kOhm
ven      en_src 0   dc {vdd} pwl(0 0 10u {vdd})
ren      en_src en  1k
xrbm     rbm 0 0                        kedri_rcomp

vnode    itc 0      dc {vref}
xdac     vdd 0 dac_ref itc tc0 tc1 tc2 tc3 kedri_mdac

* -----------------------------------------------------------------------------
* Code inputs
* -----------------------------------------------------------------------------
* Every run powers up at code 0 and steps to its code at 20 us. The control
* block sets the high levels with alter.
vcode0   drive0 0   dc 0 pwl(0 0 20u 0 20.1u 0)
vcode1   drive1 0   dc 0 pwl(0 0 20u 0 20.1u 0)
vcode2   drive2 0   dc 0 pwl(0 0 20u 0 20.1u 0)
vcode3   drive3 0   dc 0 pwl(0 0 20u 0 20.1u 0)
rcode0   drive0 tc0 1k
rcode1   drive1 tc1 1k
rcode2   drive2 tc2 1k
rcode3   drive3 tc3 1k

btemp    tsense 0   v={temper}

.csparam vhigh = {vdd}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save tsense rtop vsense#branch vnode#branch
save xdac.bit0 xdac.bit1 xdac.bit2 xdac.bit3

* -----------------------------------------------------------------------------
* Power-up and every code
* -----------------------------------------------------------------------------
setplot const
let m_code = vector(16)
let ibm_code = vector(16)
let drains = vector(4)
let powered = vector(16)
let settle_temp = vector(16)
let index = 0
while index < 16
  let code = index - 8
  let offset = code + 16*(code lt 0)
  let level0 = vhigh*(offset - 2*floor(offset/2))
  let level1 = vhigh*(floor(offset/2) - 2*floor(offset/4))
  let level2 = vhigh*(floor(offset/4) - 2*floor(offset/8))
  let level3 = vhigh*(floor(offset/8) - 2*floor(offset/16))
  alter @vcode0[pwl] = [ 0 0 20u 0 20.1u $&level0 ]
  alter @vcode1[pwl] = [ 0 0 20u 0 20.1u $&level1 ]
  alter @vcode2[pwl] = [ 0 0 20u 0 20.1u $&level2 ]
  alter @vcode3[pwl] = [ 0 0 20u 0 20.1u $&level3 ]
  tran 50n 40u

* settled values, the mean of the last 5 us, and the powered-up state from
* 17 to 19.9 us, before the step
  linearize
  let last = length(time) - 1
  let first = last - 100
  let powered[index] = -mean(vnode#branch[340,398])/mean(vsense#branch[340,398])
  let ibm_code[index] = mean(vsense#branch[$&first,$&last])
  let m_code[index] = -mean(vnode#branch[$&first,$&last])/ibm_code[index]
  let settle_temp[index] = mean(v(tsense)[$&first,$&last])

* unit drains with every unit on
  if index = 15
    let drains[0] = v(xdac.bit0)[last]
    let drains[1] = v(xdac.bit1)[last]
    let drains[2] = v(xdac.bit2)[last]
    let drains[3] = v(xdac.bit3)[last]
  end
  destroy
  let index = index + 1
end

let index = 0
while index < 16
  let value = m_code[index]
  echo m = $&value
  let index = index + 1
end

* -----------------------------------------------------------------------------
* Summary
* -----------------------------------------------------------------------------
let steps = m_code[1,15] - m_code[0,14]
let m_base = m_code[0]
let m_lsb = (m_code[15] - m_code[0])/15
let m_step_min = vecmin(steps)
let m_step_max = vecmax(steps)
let ibm_ua = ibm_code[8]*1e6
let unit_vds_min_mv = vecmin(drains)*1e3
echo m_base = $&m_base
echo m_lsb = $&m_lsb
echo m_step_min = $&m_step_min
echo m_step_max = $&m_step_max
echo ibm_ua = $&ibm_ua
echo unit_vds_min_mv = $&unit_vds_min_mv

* Every run must power up to the state in which code 0 settles.
let powerup_spread_pct = 100*vecmax(abs(powered/m_code[8] - 1))
echo powerup_spread_pct = $&powerup_spread_pct

* -----------------------------------------------------------------------------
* Operating point against the transient
* -----------------------------------------------------------------------------
* A DC solution of the self-biased core can land in another state, so the op
* and the temperature sweep at code 0 are compared with its transient.
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let m_op = -vnode#branch/vsense#branch
let m_op_shift_pct = 100*(m_op/const.m_code[8] - 1)
echo m_op_shift_pct = $&m_op_shift_pct
destroy

* -----------------------------------------------------------------------------
* Temperature at codes -8, 0 and +7
* -----------------------------------------------------------------------------
* tc1 is the end-point slope from -40 to 85 C over m at 27 C.
alter vcode3 dc = $&vhigh
dc temp -40 85 1
let m_low = -vnode#branch/vsense#branch
let tc1_code_m8 = (m_low[125] - m_low[0])/(125*m_low[67])
echo tc1_code_m8 = $&tc1_code_m8
wrdata mdac_temp_m8.dat m_low

alter vcode3 dc = 0
dc temp -40 85 1
let m_mid = -vnode#branch/vsense#branch
let tc1_code_0 = (m_mid[125] - m_mid[0])/(125*m_mid[67])
echo tc1_code_0 = $&tc1_code_0
let corner_index = floor(const.settle_temp[8] + 40.5)
let m_dc_shift_pct = 100*(m_mid[corner_index]/const.m_code[8] - 1)
echo m_dc_shift_pct = $&m_dc_shift_pct
wrdata mdac_temp_0.dat m_mid

alter vcode0 dc = $&vhigh
alter vcode1 dc = $&vhigh
alter vcode2 dc = $&vhigh
dc temp -40 85 1
let m_high = -vnode#branch/vsense#branch
let tc1_code_p7 = (m_high[125] - m_high[0])/(125*m_high[67])
echo tc1_code_p7 = $&tc1_code_p7
wrdata mdac_temp_p7.dat m_high
.endc
.end
