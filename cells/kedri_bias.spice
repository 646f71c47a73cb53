* =============================================================================
* kedri_bias.spice          beta-multiplier bias with start-up
* =============================================================================

.subckt kedri_bias vdd vss rtop ibias itc vbc

* -----------------------------------------------------------------------------
* PMOS mirror
* -----------------------------------------------------------------------------
* L=8 keeps the copy into nbias within 0.1 % over the supply range.
xp1     p2    p2   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2     nbias p2   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp3     vcn   p2   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* -----------------------------------------------------------------------------
* NMOS core
* -----------------------------------------------------------------------------
* Both bulks go to vss, so V(rtop) is set by the width ratio K = 16 and the
* subthreshold slope, not by the body-effect factor. W/L=20 for mn1 keeps it
* in weak inversion at 2 uA, and L=2 keeps TC of V(rtop) near 1/T.
xmn1    nbias nbias vss vss  sky130_fd_pr__nfet_01v8 w=10 l=2 m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2    c2    nbias rtop vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=64 ad=2.9 as=2.9 pd=20.58 ps=20.58

* The cascode holds the drain of mn2 still. Without it DIBL in mn2 moves V(rtop)
* by 3 % from 1.62 to 1.98 V.
xmcas   p2    vcn  c2   vss  sky130_fd_pr__nfet_01v8 w=10 l=1 m=8  ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcasb  vcn   vcn  vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=4      ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* msuinj pulls p2 down into nbias only while nbias is low. Its gate falls to
* a few mV once the core runs, so its leakage stays far below the core current.
xmsupu1 su1   vss  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsupu2 su2   vss  su1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsupu3 st    vss  su2  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsudet st    nbias vss vss  sky130_fd_pr__nfet_01v8 w=10 l=2 m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsuinj p2    st   nbias vss sky130_fd_pr__nfet_01v8 w=1  l=1      ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Output sinks
* -----------------------------------------------------------------------------
* itc carries m I_bm into node N. m=1 (4 units against 4 in mn1).
xmitc   itc   nbias vss vss  sky130_fd_pr__nfet_01v8 w=10 l=2 m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58
xmibias ibias nbias vss vss  sky130_fd_pr__nfet_01v8 w=10 l=2 m=3  ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Mirror cascode bias
* -----------------------------------------------------------------------------
xmvbcs  vbc   nbias vss vss  sky130_fd_pr__nfet_01v8 w=10 l=2 m=4  ad=2.9 as=2.9 pd=20.58 ps=20.58
xmvbcd  vbc   vbc  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cw_p2    p2    vss 5f
cw_nbias nbias vss 10f
cw_c2    c2    vss 5f
cw_vcn   vcn   vss 3f
cw_st    st    vss 2f
cw_rtop  rtop  vss 5f
cw_itc   itc   vss 5f
cw_ibias ibias vss 5f
cw_vbc   vbc   vss 5f

.ends kedri_bias
