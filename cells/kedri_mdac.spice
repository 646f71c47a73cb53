* =============================================================================
* kedri_mdac.spice          correction sink m I_bm set by the TC code
* =============================================================================

.subckt kedri_mdac vdd vss nbias itc tc0 tc1 tc2 tc3

* -----------------------------------------------------------------------------
* Unit array
* -----------------------------------------------------------------------------
* Each unit is three nfets in series under nbias, all in the kit's bin of
* xmn1 (w >= 7, l = 2 to 4). A single l=2 unit would be 3.5 um wide and sit
* in the 3 to 5 um bin. In a sweep of units against kedri_bias (schematic)
* such a unit lost 8 % at ss, gained 6 % at ff and gave m a tc1 of 6.4e-4 /C.
* A stack's tc1 falls as its length grows. At l=2.15 the three-stack gives
* 1.65e-4 /C (mdac bench, tt), near the 1.74e-4 /C of a single l=2 device.
* A two-stack reaches that tc1 only at l=2.12, where even w=7 carries
* 0.0878 I_bm, so three are stacked and the width sets the weight.
*
* Base and bits form one common-centroid array with a dummy ring, every
* unit a three-gate stack on shared diffusion in the same orientation.

* base, 0.248 I_bm
* 0.248 is 2.85 lsb, so the base is three units at 0.95 of the bit width.
* It drains straight into itc. An always-on switch to match the bits' drain
* voltage moved m_base by only 0.007 % in the mdac bench.
xbase_1a     itc           nbias  base_1_upper  vss  sky130_fd_pr__nfet_01v8  w=9.68  l=2.15    ad=2.8072 as=2.8072 pd=19.94  ps=19.94   $ 0.0827 I_bm, w trimmed in the mdac bench at tt
xbase_1b     base_1_upper  nbias  base_1_lower  vss  sky130_fd_pr__nfet_01v8  w=9.68  l=2.15    ad=2.8072 as=2.8072 pd=19.94  ps=19.94   $ same unit
xbase_1c     base_1_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=9.68  l=2.15    ad=2.8072 as=2.8072 pd=19.94  ps=19.94   $ same unit
xbase_2a     itc           nbias  base_2_upper  vss  sky130_fd_pr__nfet_01v8  w=9.68  l=2.15    ad=2.8072 as=2.8072 pd=19.94  ps=19.94   $ 0.0827 I_bm, w trimmed in the mdac bench at tt
xbase_2b     base_2_upper  nbias  base_2_lower  vss  sky130_fd_pr__nfet_01v8  w=9.68  l=2.15    ad=2.8072 as=2.8072 pd=19.94  ps=19.94   $ same unit
xbase_2c     base_2_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=9.68  l=2.15    ad=2.8072 as=2.8072 pd=19.94  ps=19.94   $ same unit
xbase_3a     itc           nbias  base_3_upper  vss  sky130_fd_pr__nfet_01v8  w=9.68  l=2.15    ad=2.8072 as=2.8072 pd=19.94  ps=19.94   $ 0.0827 I_bm, w trimmed in the mdac bench at tt
xbase_3b     base_3_upper  nbias  base_3_lower  vss  sky130_fd_pr__nfet_01v8  w=9.68  l=2.15    ad=2.8072 as=2.8072 pd=19.94  ps=19.94   $ same unit
xbase_3c     base_3_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=9.68  l=2.15    ad=2.8072 as=2.8072 pd=19.94  ps=19.94   $ same unit

* bit 0, 0.087 I_bm
xbit0_1a     bit0          nbias  bit0_1_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit0_1b     bit0_1_upper  nbias  bit0_1_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit0_1c     bit0_1_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit

* bit 1, 0.174 I_bm
xbit1_1a     bit1          nbias  bit1_1_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit1_1b     bit1_1_upper  nbias  bit1_1_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit1_1c     bit1_1_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit1_2a     bit1          nbias  bit1_2_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit1_2b     bit1_2_upper  nbias  bit1_2_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit1_2c     bit1_2_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit

* bit 2, 0.348 I_bm
xbit2_1a     bit2          nbias  bit2_1_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit2_1b     bit2_1_upper  nbias  bit2_1_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit2_1c     bit2_1_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit2_2a     bit2          nbias  bit2_2_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit2_2b     bit2_2_upper  nbias  bit2_2_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit2_2c     bit2_2_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit2_3a     bit2          nbias  bit2_3_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit2_3b     bit2_3_upper  nbias  bit2_3_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit2_3c     bit2_3_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit2_4a     bit2          nbias  bit2_4_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit2_4b     bit2_4_upper  nbias  bit2_4_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit2_4c     bit2_4_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit

* bit 3, 0.696 I_bm
xbit3_1a     bit3          nbias  bit3_1_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit3_1b     bit3_1_upper  nbias  bit3_1_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_1c     bit3_1_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_2a     bit3          nbias  bit3_2_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit3_2b     bit3_2_upper  nbias  bit3_2_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_2c     bit3_2_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_3a     bit3          nbias  bit3_3_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit3_3b     bit3_3_upper  nbias  bit3_3_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_3c     bit3_3_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_4a     bit3          nbias  bit3_4_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit3_4b     bit3_4_upper  nbias  bit3_4_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_4c     bit3_4_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_5a     bit3          nbias  bit3_5_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit3_5b     bit3_5_upper  nbias  bit3_5_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_5c     bit3_5_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_6a     bit3          nbias  bit3_6_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit3_6b     bit3_6_upper  nbias  bit3_6_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_6c     bit3_6_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_7a     bit3          nbias  bit3_7_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit3_7b     bit3_7_upper  nbias  bit3_7_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_7c     bit3_7_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_8a     bit3          nbias  bit3_8_upper  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ 0.087 I_bm, w trimmed in the mdac bench at tt
xbit3_8b     bit3_8_upper  nbias  bit3_8_lower  vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit
xbit3_8c     bit3_8_lower  nbias  vss           vss  sky130_fd_pr__nfet_01v8  w=10.18 l=2.15    ad=2.9522 as=2.9522 pd=20.94  ps=20.94   $ same unit

* -----------------------------------------------------------------------------
* Drain switches
* -----------------------------------------------------------------------------
* One w=1 l=1 switch per unit gives every bit the same drop. The units keep
* 448 mV or more at ss and ff, and the off switches leak 1e-4 of an lsb at
* ff (mdac bench).
xswitch0     itc           tc0    bit0          vss  sky130_fd_pr__nfet_01v8  w=1     l=1 m=1   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ bit 0
xswitch1     itc           tc1    bit1          vss  sky130_fd_pr__nfet_01v8  w=1     l=1 m=2   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ bit 1
xswitch2     itc           tc2    bit2          vss  sky130_fd_pr__nfet_01v8  w=1     l=1 m=4   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ bit 2
xswitch3     itc           tc3_n  bit3          vss  sky130_fd_pr__nfet_01v8  w=1     l=1 m=8   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ bit 3, on while tc3 is low

* -----------------------------------------------------------------------------
* Sign inverter
* -----------------------------------------------------------------------------
xinvert_n    tc3_n         tc3    vss           vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum size, pulls the bit 3 gates to vss
xinvert_p    tc3_n         tc3    vdd           vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15    ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ twice the nfet, pulls them to vdd

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* The nodes inside a unit are shared diffusion and carry no wire.
cw_nbias  nbias   vss  20f
cw_itc    itc     vss  5f
cw_bit0   bit0    vss  1f
cw_bit1   bit1    vss  2f
cw_bit2   bit2    vss  3f
cw_bit3   bit3    vss  5f
cw_tc0    tc0     vss  2f
cw_tc1    tc1     vss  2f
cw_tc2    tc2     vss  2f
cw_tc3    tc3     vss  2f
cw_tc3_n  tc3_n   vss  2f

.ends kedri_mdac
