* =============================================================================
* kedri_ota.spice            Two-stage Miller OTA for the regulation loop
* =============================================================================

.subckt kedri_ota vdd vss inp inn out ibias hold

* -----------------------------------------------------------------------------
* Bias mirror
* -----------------------------------------------------------------------------
* Each unit is w=8 l=4 and carries I_bm/4 (0.4 uA at tt). The 15 units are
* placed in one row with the diodes in the middle and a dummy at each end.

* diode at ibias
xbias1    ibias  ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, wide for low Vdsat
xbias2    ibias  ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit
xbias3    ibias  ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit
xbias4    ibias  ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit

* tail source
xtail1    tail   ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, saturated with 0.25 V at ss
xtail2    tail   ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit
xtail3    tail   ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit
xtail4    tail   ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit

* second-stage source
xsource1  out    ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, saturated up to out=1.45 V
xsource2  out    ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit
xsource3  out    ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit
xsource4  out    ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit
xsource5  out    ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit
xsource6  out    ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit
xsource7  out    ibias  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=4   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.4 uA, mirror unit

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* The n-well is tied to vdd, not to tail. Body effect lifts tail by about
* 0.2 V, which keeps the pair saturated above the load Vgs at ff, 85 C.
* The four devices are placed common-centroid (ABBA) in one n-well with
* dummies at both ends. inp and inn are sensitive and must be shielded from
* out and stage1.

xinp1     stage1 inp    tail  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12 l=10  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 0.4 uA, 120 um2 for offset
xinp2     stage1 inp    tail  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12 l=10  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 0.4 uA, 120 um2 for offset
xinn1     load   inn    tail  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12 l=10  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 0.4 uA, 120 um2 for offset
xinn2     load   inn    tail  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12 l=10  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ 0.4 uA, 120 um2 for offset

* -----------------------------------------------------------------------------
* First-stage load
* -----------------------------------------------------------------------------
* Common-centroid (ABBA), matched among themselves only.

xloadp1   stage1 load   vss   vss  sky130_fd_pr__nfet_01v8      w=3  l=12  ad=0.87  as=0.87  pd=6.58   ps=6.58    $ 0.4 uA, 36 um2 for offset
xloadp2   stage1 load   vss   vss  sky130_fd_pr__nfet_01v8      w=3  l=12  ad=0.87  as=0.87  pd=6.58   ps=6.58    $ 0.4 uA, 36 um2 for offset
xloadn1   load   load   vss   vss  sky130_fd_pr__nfet_01v8      w=3  l=12  ad=0.87  as=0.87  pd=6.58   ps=6.58    $ 0.4 uA, 36 um2 for offset
xloadn2   load   load   vss   vss  sky130_fd_pr__nfet_01v8      w=3  l=12  ad=0.87  as=0.87  pd=6.58   ps=6.58    $ 0.4 uA, 36 um2 for offset

* -----------------------------------------------------------------------------
* Second stage
* -----------------------------------------------------------------------------
* The driver runs at the current density of the load (W/L = 1/4 at 0.4 uA)
* to hold stage1 at the load Vgs, which keeps the systematic offset near
* 0.1 mV. Its shorter gate keeps the capacitance on stage1 low.

xdrive1   out    stage1 vss   vss  sky130_fd_pr__nfet_01v8      w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 0.4 uA, load density, short gate
xdrive2   out    stage1 vss   vss  sky130_fd_pr__nfet_01v8      w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 0.4 uA, load density, short gate
xdrive3   out    stage1 vss   vss  sky130_fd_pr__nfet_01v8      w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 0.4 uA, load density, short gate
xdrive4   out    stage1 vss   vss  sky130_fd_pr__nfet_01v8      w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 0.4 uA, load density, short gate
xdrive5   out    stage1 vss   vss  sky130_fd_pr__nfet_01v8      w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 0.4 uA, load density, short gate
xdrive6   out    stage1 vss   vss  sky130_fd_pr__nfet_01v8      w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 0.4 uA, load density, short gate
xdrive7   out    stage1 vss   vss  sky130_fd_pr__nfet_01v8      w=1  l=4   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 0.4 uA, load density, short gate

* -----------------------------------------------------------------------------
* Miller compensation
* -----------------------------------------------------------------------------
* The bottom plate (c1, met3) goes on out, the low-impedance side.

xnull     stage1 comp   vss   sky130_fd_pr__res_high_po   w=0.69 l=60                                       $ 28.8 kOhm, about 1.2/gm of the driver
xmiller   comp   out          sky130_fd_pr__cap_mim_m3_1  w=32   l=32                                       $ 2.1 pF, loop unity gain near 0.6 MHz

* -----------------------------------------------------------------------------
* Output hold
* -----------------------------------------------------------------------------
* hold is high while en is low and until the bias core has started. The pass
* gate then sits at vss and the loop starts from there, instead of from
* wherever the unbiased output has drifted during the supply ramp.
xhold     out    hold   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, pA of leakage at out in operation

.ends kedri_ota
