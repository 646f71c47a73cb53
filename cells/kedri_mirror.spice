* =============================================================================
* kedri_mirror.spice        Wide-swing cascoded PMOS output mirror
* =============================================================================
.subckt kedri_mirror vdd in vbc out1 out2 out3 out4

* -----------------------------------------------------------------------------
* Input branch
* -----------------------------------------------------------------------------
* Every main unit (input, out1 to out4) is matched and placed in one
* common-centroid array with a dummy ring, and the input and each output are
* centred on the array. The dummies are drawn but not listed here, because
* LVS drops them as shorted devices.
xmain_in1   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA of 10 uA, 55 um2 unit for matching at Vov 0.28 V
xmain_in2   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA of 10 uA, 55 um2 unit for matching at Vov 0.28 V
xmain_in3   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA of 10 uA, 55 um2 unit for matching at Vov 0.28 V
xmain_in4   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA of 10 uA, 55 um2 unit for matching at Vov 0.28 V
xmain_in5   mid_in in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA of 10 uA, 55 um2 unit for matching at Vov 0.28 V

* Node in is the shared gate line of 25 main units, about 8 pF, and its
* pole lies inside the OTA loop. Shield it and keep it clear of the outputs.
xcasc_in1   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, wide and short so Vov stays below 0.12 V
xcasc_in2   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, wide and short so Vov stays below 0.12 V
xcasc_in3   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, wide and short so Vov stays below 0.12 V
xcasc_in4   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, wide and short so Vov stays below 0.12 V
xcasc_in5   in     vbc mid_in vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, wide and short so Vov stays below 0.12 V

* -----------------------------------------------------------------------------
* Output 1
* -----------------------------------------------------------------------------
xmain1_1    mid1   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain1_2    mid1   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain1_3    mid1   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain1_4    mid1   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain1_5    mid1   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1

xcasc1_1    out1   vbc mid1   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc1_2    out1   vbc mid1   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc1_3    out1   vbc mid1   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc1_4    out1   vbc mid1   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc1_5    out1   vbc mid1   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd

* -----------------------------------------------------------------------------
* Output 2
* -----------------------------------------------------------------------------
xmain2_1    mid2   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain2_2    mid2   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain2_3    mid2   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain2_4    mid2   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain2_5    mid2   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1

xcasc2_1    out2   vbc mid2   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc2_2    out2   vbc mid2   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc2_3    out2   vbc mid2   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc2_4    out2   vbc mid2   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc2_5    out2   vbc mid2   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd

* -----------------------------------------------------------------------------
* Output 3
* -----------------------------------------------------------------------------
xmain3_1    mid3   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain3_2    mid3   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain3_3    mid3   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain3_4    mid3   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain3_5    mid3   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1

xcasc3_1    out3   vbc mid3   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc3_2    out3   vbc mid3   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc3_3    out3   vbc mid3   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc3_4    out3   vbc mid3   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc3_5    out3   vbc mid3   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd

* -----------------------------------------------------------------------------
* Output 4
* -----------------------------------------------------------------------------
xmain4_1    mid4   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain4_2    mid4   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain4_3    mid4   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain4_4    mid4   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1
xmain4_5    mid4   in  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 2 uA, matched to xmain_in, five units for 1:1

xcasc4_1    out4   vbc mid4   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc4_2    out4   vbc mid4   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc4_3    out4   vbc mid4   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc4_4    out4   vbc mid4   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd
xcasc4_5    out4   vbc mid4   vdd sky130_fd_pr__pfet_01v8_lvt w=60  l=1   nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ 2 uA, matched to xcasc_in for equal main Vsd

.ends kedri_mirror
