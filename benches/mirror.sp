KEDRI output mirror, ratios of one sample
* =============================================================================
* mirror.sp          output-to-output mismatch and copy gain
* =============================================================================
* The mirror alone, fed as the bias block feeds it: a 10 uA sink from the
* input, and vbc from a replica of two main units under a diode-connected
* cascode carrying 1.45 uA. Outputs sit at 0.9 V. The sinks ramp with the
* supply, as the bias block's do; a full sink from a dead supply drives the
* input far below ground and the mirror may not recover.

.include cells/kedri_mirror.spice

vsupply  vdd 0     pwl(0 0 10u {vdd})
iin      in 0      pwl(0 0 10u 10u)
ivbc     vbc 0     pwl(0 0 10u 1.45u)
xrepm1   stack1 vbc vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xrepm2   stack2 vbc stack1 vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5      ad=1.885 as=1.885 pd=13.58 ps=13.58
xrepc    vbc    vbc stack2 vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74

vo1      out1 0    dc 0.9
vo2      out2 0    dc 0.9
vo3      out3 0    dc 0.9
vo4      out4 0    dc 0.9

xdut     vdd in vbc out1 out2 out3 out4  kedri_mirror

.control
save vo1#branch vo4#branch
tran 50n 60u

* settled currents, the mean of the last 10 us; a source's branch current
* flows into its positive node, so the output currents read positive
linearize
let last = length(time) - 1
let first = last - 200
let current1 = mean(vo1#branch[$&first,$&last])
let current4 = mean(vo4#branch[$&first,$&last])
let mismatch_pct = 200*(current1-current4)/(current1+current4)
let gain_pct = 100*((current1+current4)/2/10e-6 - 1)
echo "mismatch_pct = $&mismatch_pct"
echo "gain_pct = $&gain_pct"
.endc
.end
