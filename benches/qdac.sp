KEDRI q DAC, q at every code
* =============================================================================
* qdac.sp          q DAC ratio at each of the 16 codes
* =============================================================================
* The mirror alone, fed as in mirror.sp: a 10 uA sink from the input and vbc
* from a replica of two main units under a diode-connected cascode carrying
* 1.45 uA, outputs at 0.9 V. The q DAC shares in and vbc, and its output is
* held at 0.45 V, where node N sits.

.include cells/kedri_mirror.spice
.include cells/kedri_qdac.spice

vsupply  vdd 0     dc {vdd}   pwl(0 0 10u {vdd})
iin      in 0      dc 10u     pwl(0 0 10u 10u)
ivbc     vbc 0     dc 1.45u   pwl(0 0 10u 1.45u)
xrepm1   stack1 vbc vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xrepm2   stack2 vbc stack1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xrepc    vbc    vbc stack2 vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74

vo1      out1 0    dc 0.9
vo2      out2 0    dc 0.9
vo3      out3 0    dc 0.9
vo4      out4 0    dc 0.9

xmirror  vdd in vbc out1 out2 out3 out4  kedri_mirror

* -----------------------------------------------------------------------------
* Code inputs and the DAC
* -----------------------------------------------------------------------------
* The supply comes up with every code input low (code 0). The control loop
* sets each source's level, and the code arrives on a 100 ns edge at 25 us.
vtc0     tc0_drive 0  dc 0  pwl(0 0 25u 0 25.1u 0)
vtc1     tc1_drive 0  dc 0  pwl(0 0 25u 0 25.1u 0)
vtc2     tc2_drive 0  dc 0  pwl(0 0 25u 0 25.1u 0)
vtc3     tc3_drive 0  dc 0  pwl(0 0 25u 0 25.1u 0)
rtc0     tc0_drive tc0  1k
rtc1     tc1_drive tc1  1k
rtc2     tc2_drive tc2  1k
rtc3     tc3_drive tc3  1k

vqdac    qout 0    dc 0.45

xdac     vdd 0 in vbc qout en tc0 tc1 tc2 tc3  kedri_qdac

* en held high with the supply through 1 kOhm
ven      en_src 0   dc {vdd} pwl(0 0 10u {vdd})
ren      en_src en  1k


* Without a starting guess for in, the operating point at ss, -40 C lands on
* a false solution (in near -4e5 V) and reports no error.
.nodeset v(in)={vdd-0.8}

* The steps of the DAC differ by less than the default reltol of 1e-3.
.options reltol=1e-5

.control
save vqdac#branch v(in)

* results gathered over many plots are made before the first analysis, where
* they land in the constants plot and stay visible from every later one
let vhigh = @vsupply[dc]
let q_tran = vector(16)
let q_op = vector(16)
let in_kick = vector(16)
let index = 0

* power-up at code 0
tran 50n 40u
linearize
let last = length(time) - 1
let first = last - 100
let q_powerup = mean(vqdac#branch[$&first,$&last])/10e-6
echo "q_powerup = $&q_powerup"

* Each code gets a transient of its own, from power-up through the code edge,
* and an operating point at the same code. q is the mean of the last 5 us.
* index is the offset-binary code b = code + 8, so the codes run from -8.
while index < 16
  let b = index
  let bit3 = floor(b/8)
  let b = b - 8*bit3
  let bit2 = floor(b/4)
  let b = b - 4*bit2
  let bit1 = floor(b/2)
  let bit0 = b - 2*bit1

  * tc3 is bit 3 of b inverted
  let level0 = vhigh*bit0
  let level1 = vhigh*bit1
  let level2 = vhigh*bit2
  let level3 = vhigh*(1 - bit3)
  alter vtc0 dc = $&level0
  alter vtc1 dc = $&level1
  alter vtc2 dc = $&level2
  alter vtc3 dc = $&level3
  alter @vtc0[pwl] = [ 0 0 25u 0 25.1u $&level0 ]
  alter @vtc1[pwl] = [ 0 0 25u 0 25.1u $&level1 ]
  alter @vtc2[pwl] = [ 0 0 25u 0 25.1u $&level2 ]
  alter @vtc3[pwl] = [ 0 0 25u 0 25.1u $&level3 ]

  tran 50n 40u
  linearize
  let last = length(time) - 1
  let first = last - 100
  * sample 500 is the code edge at 25 us
  let edge = 500
  let settled = mean(vqdac#branch[$&first,$&last])/10e-6
  let in_settled = mean(v(in)[$&first,$&last])
  let q_tran[index] = settled
  let in_kick[index] = vecmax(abs(v(in)[$&edge,$&last] - in_settled))
  op
  let q_op[index] = vqdac#branch/10e-6
  let index = index + 1
end

* figures in code order, -8 to +7
let index = 0
while index < 16
  let q = q_tran[index]
  echo "q = $&q"
  let index = index + 1
end

let steps = q_tran[1,15] - q_tran[0,14]
let q_base = q_tran[0]
let q_lsb = (q_tran[15] - q_tran[0])/15
let q_step_min = vecmin(steps)
let q_step_max = vecmax(steps)
let q_op_error_pct = vecmax(abs(q_op/q_tran - 1))*100
let in_kick_mv = vecmax(in_kick)*1e3
echo "q_base = $&q_base"
echo "q_lsb = $&q_lsb"
echo "q_step_min = $&q_step_min"
echo "q_step_max = $&q_step_max"
echo "q_op_error_pct = $&q_op_error_pct"
echo "in_kick_mv = $&in_kick_mv"
.endc
.end
