KEDRI m DAC, correction sink under sheet skew
* =============================================================================
* mdac.sp          m = I(itc)/I_bm under skew, codes -8, 0 and +7
* =============================================================================
* itc is held at vref, the level of node N, and ibias near vdd - 0.6 V, where
* the OTA's diode would hold it. vsense, in series with the core's composite,
* reads I_bm. escale scales the composite's resistance by 1 + gain without
* touching its TC, which moves I_bm as opposite sheet skew does.

vsupply  vdd 0      dc {vdd} pwl(0 0 10u {vdd})
vdiode   diode 0    dc {vdd - 0.6}
vsense   rtop rscale dc 0
escale   rscale rbm rbm 0 0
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
* The control block sets each pin's level with alter.
vcode0   tc0 0      dc 0
vcode1   tc1 0      dc 0
vcode2   tc2 0      dc 0
vcode3   tc3 0      dc 0

btemp    tsense 0   v={temper}

.csparam vhigh = {vdd}
.csparam vnode = {vref}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save tsense rtop vsense#branch vnode#branch

* -----------------------------------------------------------------------------
* Power-up at code 0
* -----------------------------------------------------------------------------
* The temperature sweeps below are checked against this transient, because a
* DC solution of the self-biased core can land in another state.
tran 50n 20u
linearize
let last = length(time) - 1
let first = last - 60
let settle_temp = mean(v(tsense)[$&first,$&last])
let settle_m = -mean(vnode#branch[$&first,$&last])/mean(vsense#branch[$&first,$&last])
echo "temp m" > mdac_settle.dat
echo "$&settle_temp $&settle_m" >> mdac_settle.dat
destroy

* -----------------------------------------------------------------------------
* Composite scaled as by opposite sheet skew
* -----------------------------------------------------------------------------
* 0.859 and 1.123 are the composite's resistance under opposite 20 % skew of
* the two sheets, each way. m and V(rtop) are written for codes -8, 0 and +7
* at the nominal and both scaled values; kedri.post turns them into the
* change of the output TC, m_base and m_lsb.
echo "vnode" > mdac_node.dat
echo "$&vnode" >> mdac_node.dat

* code -8
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $&vhigh
foreach scale 1 0.859 1.123
  let gain = $scale - 1
  alter escale gain = $&gain
  dc temp -40 85 5
  let m = -vnode#branch/vsense#branch
  let vrtop = v(rtop)
  wrdata mdac_skew_m8_{$scale}.dat m vrtop
  destroy
end

* code 0
alter vcode3 dc = 0
foreach scale 1 0.859 1.123
  let gain = $scale - 1
  alter escale gain = $&gain
  dc temp -40 85 5
  let m = -vnode#branch/vsense#branch
  let vrtop = v(rtop)
  wrdata mdac_skew_0_{$scale}.dat m vrtop
  destroy
end

* code +7
alter vcode0 dc = $&vhigh
alter vcode1 dc = $&vhigh
alter vcode2 dc = $&vhigh
foreach scale 1 0.859 1.123
  let gain = $scale - 1
  alter escale gain = $&gain
  dc temp -40 85 5
  let m = -vnode#branch/vsense#branch
  let vrtop = v(rtop)
  wrdata mdac_skew_p7_{$scale}.dat m vrtop
  destroy
end
.endc
.end
