* =============================================================================
* kedri_bias.spice          beta-multiplier bias with start-up
* =============================================================================

.subckt kedri_bias vdd vss rtop ibias nbias vbc en hold dac_ref

* -----------------------------------------------------------------------------
* PMOS mirror
* -----------------------------------------------------------------------------
xp1      p2      p2    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 2 uA, L=8 for output resistance
xp2      nbias   p2    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 2 uA, matched to xp1
xp3      vcn     p2    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 2 uA into the cascode bias
xp4      dac_ref p2    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=8   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 2 uA into the m DAC's own diode

* -----------------------------------------------------------------------------
* NMOS core
* -----------------------------------------------------------------------------
* Both bulks go to vss, so V(rtop) follows from K = 16 and the subthreshold
* slope. It is 1.25 times UT ln K in the kit's model, not UT ln K.
xmn1     nbias   nbias vss    vss  sky130_fd_pr__nfet_01v8     w=10   l=2 m=4  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 2 uA, W/L=20 for weak inversion
xmn2     c2      nbias rtop   vss  sky130_fd_pr__nfet_01v8     w=10   l=2 m=64 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 2 uA, K=16 sets V(rtop)

* The cascode holds the drain of mn2 still. Without it DIBL in mn2 moves
* V(rtop) by 3 % from 1.62 to 1.98 V.
xmcas    p2      vcn   c2     vss  sky130_fd_pr__nfet_01v8     w=10   l=1 m=8  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 2 uA, W/L=80 so c2 sits 0.2 V up
xmcasb   vcn     vcn   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=4      ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 2 uA, strong inversion sets vcn near 0.82 V

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* msuinj pulls p2 into nbias only while nbias is low. Its gate falls to a few
* mV once the core runs, so its leakage stays far below the core current.
* Node hold is the detector's output. It is high from power-up and while en
* is low, and falls once the core carries about a fifth of its current.
xmsupu1  su1     en_n  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20     ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak pull-up, 0.4 uA at tt, cut while en is low
xmsupu2  su2     en_n  su1    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20     ad=0.122 as=0.122 pd=1.42  ps=1.42   $ three in series for a long channel
xmsupu3  hold    en_n  su2    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20     ad=0.122 as=0.122 pd=1.42  ps=1.42   $ three in series for a long channel
xmsudet  hold    nbias vss    vss  sky130_fd_pr__nfet_01v8     w=10   l=2 m=4  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ copy of mn1, overpowers the pull-up
xmsuinj  p2      hold  inject vss  sky130_fd_pr__nfet_01v8     w=1    l=1      ad=0.29  as=0.29  pd=2.58  ps=2.58   $ start-up injection
xmsuen   inject  en    nbias  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ cuts the injection while en is low, wide so msuinj sets its current

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
* With en low the core, the OTA bias and the cascode replica are pulled to
* their off rails, and hold is pulled up so that the OTA output and vbc stay
* at vss. Every pull is a long, narrow device, so its leakage in normal
* operation is a few pA against microamps.
xeninv_n en_n    en    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum inverter, drives four gates
xeninv_p en_n    en    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15   ad=0.244 as=0.244 pd=2.26  ps=2.26   $ twice the nfet
xpdhold  hold    en    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ holds the detector high, msudet is off with nbias low
xpdnbias nbias   en_n  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ nbias to vss, the core and both DAC arrays off
xpdp2    p2      en    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS mirror gates to vdd
xpdibias ibias   en    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ OTA bias line to vdd

* -----------------------------------------------------------------------------
* OTA bias
* -----------------------------------------------------------------------------
xmibias  ibias   nbias vss    vss  sky130_fd_pr__nfet_01v8     w=10   l=2 m=3  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 1.5 uA, 0.75 I_bm for the OTA

* -----------------------------------------------------------------------------
* Mirror cascode bias
* -----------------------------------------------------------------------------
* Replica of one kedri_mirror branch. Two main units in series act as the
* main device and a diode-connected cascode unit copies the cascode's Vsg and
* body effect, so vbc tracks the units' threshold from ss cold to ff hot. The
* sink of 0.725 I_bm splits the window between the main devices at ss cold
* and the input cascode at fs hot, which leaves each at least 68 mV above
* Vdsat over the corners and crossings.
* While hold is high the replica is cut at its top and vbc is held at vss,
* so every cascode is fully on. A cascode bias left high while the core
* starts starves the mirror's input branch, the OTA then winds up, and the
* outputs overshoot once vbc comes down. The switch's drop lowers vbc by
* about 2 mV.
xmvbcs   vbc     nbias vss    vss  sky130_fd_pr__nfet_01v8     w=7.25 l=2 m=4  ad=2.10  as=2.10  pd=15.08 ps=15.08  $ 1.45 uA, 0.725 I_bm
xrepsw   reptop  hold  vdd    vdd  sky130_fd_pr__pfet_01v8     w=10   l=0.5    ad=2.9   as=2.9   pd=20.58 ps=20.58  $ series switch, W/L=20 for a small drop at ss, not lvt to keep its off leakage low
xrepm1   stack1  vbc   reptop vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5  l=8.5    ad=1.885 as=1.885 pd=13.58 ps=13.58  $ mirror main unit
xrepm2   stack2  vbc   stack1 vdd  sky130_fd_pr__pfet_01v8_lvt w=6.5  l=8.5    ad=1.885 as=1.885 pd=13.58 ps=13.58  $ mirror main unit
xrepc    vbc     vbc   stack2 vdd  sky130_fd_pr__pfet_01v8_lvt w=60   l=1 nf=4 ad=8.7   as=13.05 pd=61.16 ps=91.74  $ mirror cascode unit
xholdvbc vbc     hold  vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ discharges the cascode gates, about 14 pF, within 0.1 us

.ends kedri_bias
