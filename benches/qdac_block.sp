KEDRI q DAC alone, least bit at the code extremes
* =============================================================================
* qdac_block.sp          q DAC least bit against the input branch
* =============================================================================
* The mirror's input branch is written here in kit devices of its own sizes:
* five main units under five cascodes, fed by a 10 uA sink from in. vbc comes
* from the replica of qdac.sp, fed by 1.45 uA. The output is held at 0.45 V,
* where node N sits. The sinks ramp with the supply, as in mirror.sp.

.include cells/kedri_qdac.spice

vsupply  vdd 0     dc {vdd}   pwl(0 0 10u {vdd})
iin      in 0      pwl(0 0 10u 10u)
ivbc     vbc 0     pwl(0 0 10u 1.45u)

* -----------------------------------------------------------------------------
* Input branch and cascode bias
* -----------------------------------------------------------------------------

xmain1   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xmain2   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xmain3   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xmain4   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xmain5   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xcasc1   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xcasc2   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xcasc3   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xcasc4   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74
xcasc5   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74

xrepm1   stack1 vbc vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xrepm2   stack2 vbc stack1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xrepc    vbc    vbc stack2 vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74

* -----------------------------------------------------------------------------
* Code inputs and the DAC
* -----------------------------------------------------------------------------
* The supply comes up at code 0, and the code arrives on a 100 ns edge at
* 25 us, as in qdac.sp. Each current is the mean of the last 5 us of its own
* transient.

vtc0     tc0_drive 0  pwl(0 0 25u 0 25.1u 0)
vtc1     tc1_drive 0  pwl(0 0 25u 0 25.1u 0)
vtc2     tc2_drive 0  pwl(0 0 25u 0 25.1u 0)
vtc3     tc3_drive 0  pwl(0 0 25u 0 25.1u 0)
rtc0     tc0_drive tc0  1k
rtc1     tc1_drive tc1  1k
rtc2     tc2_drive tc2  1k
rtc3     tc3_drive tc3  1k

ven      en_src 0   pwl(0 0 10u {vdd})
ren      en_src en  1k

vqdac    qout 0    dc 0.45

xdac     vdd 0 in vbc qout en tc0 tc1 tc2 tc3  kedri_qdac

.control
save vqdac#branch

* made before the first analysis, so that they stay visible from both plots
let vhigh = @vsupply[dc]
let settled = vector(2)

* code -8, offset-binary 0000, so tc3 is high and the rest low
alter @vtc3[pwl] = [ 0 0 25u 0 25.1u $&vhigh ]
tran 50n 40u
linearize
let last = length(time) - 1
let first = last - 100
let settled[0] = mean(vqdac#branch[$&first,$&last])

* code +7, offset-binary 1111, so tc3 is low and the rest high
alter @vtc0[pwl] = [ 0 0 25u 0 25.1u $&vhigh ]
alter @vtc1[pwl] = [ 0 0 25u 0 25.1u $&vhigh ]
alter @vtc2[pwl] = [ 0 0 25u 0 25.1u $&vhigh ]
alter @vtc3[pwl] = [ 0 0 25u 0 25.1u 0 ]
tran 50n 40u
linearize
let last = length(time) - 1
let first = last - 100
let settled[1] = mean(vqdac#branch[$&first,$&last])

let q_min = settled[0] / 10e-6
let q_max = settled[1] / 10e-6
let q_lsb = (settled[1] - settled[0]) / 15 / 10e-6
echo "q_min = $&q_min"
echo "q_max = $&q_max"
echo "q_lsb = $&q_lsb"
.endc
.end
