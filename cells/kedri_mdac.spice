* =============================================================================
* kedri_mdac.spice          correction sink m I_bm set by the TC code
* =============================================================================

.subckt kedri_mdac vdd vss dac_ref itc tc0 tc1 tc2 tc3

* -----------------------------------------------------------------------------
* Diode
* -----------------------------------------------------------------------------
* The DAC mirrors its units from a diode of its own, fed with I_bm at dac_ref
* by a copy of the core's PMOS mirror. Diode and units are one structure, three
* nfets of l=2.15 in series in the kit's bin of w >= 7, l = 2 to 4, so m is a
* width ratio that holds while I_bm moves with the sheet skew. Units mirrored
* from the core's own diode of 10/2 moved m with I_bm and tripled the skew
* change of the output TC.
xdiode_1a    dac_ref        dac_ref  diode_1_upper  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_1b    diode_1_upper  dac_ref  diode_1_lower  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_1c    diode_1_lower  dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_2a    dac_ref        dac_ref  diode_2_upper  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_2b    diode_2_upper  dac_ref  diode_2_lower  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_2c    diode_2_lower  dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_3a    dac_ref        dac_ref  diode_3_upper  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_3b    diode_3_upper  dac_ref  diode_3_lower  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_3c    diode_3_lower  dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_4a    dac_ref        dac_ref  diode_4_upper  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_4b    diode_4_upper  dac_ref  diode_4_lower  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_4c    diode_4_lower  dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_5a    dac_ref        dac_ref  diode_5_upper  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_5b    diode_5_upper  dac_ref  diode_5_lower  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_5c    diode_5_lower  dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_6a    dac_ref        dac_ref  diode_6_upper  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_6b    diode_6_upper  dac_ref  diode_6_lower  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_6c    diode_6_lower  dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_7a    dac_ref        dac_ref  diode_7_upper  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_7b    diode_7_upper  dac_ref  diode_7_lower  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_7c    diode_7_lower  dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_8a    dac_ref        dac_ref  diode_8_upper  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_8b    diode_8_upper  dac_ref  diode_8_lower  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_8c    diode_8_lower  dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_9a    dac_ref        dac_ref  diode_9_upper  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_9b    diode_9_upper  dac_ref  diode_9_lower  vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_9c    diode_9_lower  dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_10a   dac_ref        dac_ref  diode_10_upper vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_10b   diode_10_upper dac_ref  diode_10_lower vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_10c   diode_10_lower dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_11a   dac_ref        dac_ref  diode_11_upper vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_11b   diode_11_upper dac_ref  diode_11_lower vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_11c   diode_11_lower dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_12a   dac_ref        dac_ref  diode_12_upper vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ I_bm/12
xdiode_12b   diode_12_upper dac_ref  diode_12_lower vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit
xdiode_12c   diode_12_lower dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=9.75   l=2.15  ad=2.8275  as=2.8275  pd=20.080  ps=20.080   $ same unit

* -----------------------------------------------------------------------------
* Unit array
* -----------------------------------------------------------------------------
* Base and bits form one array with the diode and a dummy ring, every stack on
* shared diffusion in the same orientation. The widths are set on the mdac
* bench at tt.

* base, 0.202 I_bm
* It drains straight into itc. An always-on switch to match the bits' drain
* voltage moved m_base by only 0.007 % in the mdac bench.
xbase_1a     itc            dac_ref  base_1_upper   vss  sky130_fd_pr__nfet_01v8  w=7.88   l=2.15  ad=2.2852  as=2.2852  pd=16.340  ps=16.340   $ 0.0674 I_bm
xbase_1b     base_1_upper   dac_ref  base_1_lower   vss  sky130_fd_pr__nfet_01v8  w=7.88   l=2.15  ad=2.2852  as=2.2852  pd=16.340  ps=16.340   $ same unit
xbase_1c     base_1_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=7.88   l=2.15  ad=2.2852  as=2.2852  pd=16.340  ps=16.340   $ same unit
xbase_2a     itc            dac_ref  base_2_upper   vss  sky130_fd_pr__nfet_01v8  w=7.88   l=2.15  ad=2.2852  as=2.2852  pd=16.340  ps=16.340   $ 0.0674 I_bm
xbase_2b     base_2_upper   dac_ref  base_2_lower   vss  sky130_fd_pr__nfet_01v8  w=7.88   l=2.15  ad=2.2852  as=2.2852  pd=16.340  ps=16.340   $ same unit
xbase_2c     base_2_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=7.88   l=2.15  ad=2.2852  as=2.2852  pd=16.340  ps=16.340   $ same unit
xbase_3a     itc            dac_ref  base_3_upper   vss  sky130_fd_pr__nfet_01v8  w=7.88   l=2.15  ad=2.2852  as=2.2852  pd=16.340  ps=16.340   $ 0.0674 I_bm
xbase_3b     base_3_upper   dac_ref  base_3_lower   vss  sky130_fd_pr__nfet_01v8  w=7.88   l=2.15  ad=2.2852  as=2.2852  pd=16.340  ps=16.340   $ same unit
xbase_3c     base_3_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=7.88   l=2.15  ad=2.2852  as=2.2852  pd=16.340  ps=16.340   $ same unit

* bit 0, 0.097 I_bm
xbit0_1a     bit0           dac_ref  bit0_1_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit0_1b     bit0_1_upper   dac_ref  bit0_1_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit0_1c     bit0_1_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit

* bit 1, 0.194 I_bm
xbit1_1a     bit1           dac_ref  bit1_1_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit1_1b     bit1_1_upper   dac_ref  bit1_1_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit1_1c     bit1_1_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit1_2a     bit1           dac_ref  bit1_2_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit1_2b     bit1_2_upper   dac_ref  bit1_2_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit1_2c     bit1_2_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit

* bit 2, 0.387 I_bm
xbit2_1a     bit2           dac_ref  bit2_1_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit2_1b     bit2_1_upper   dac_ref  bit2_1_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit2_1c     bit2_1_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit2_2a     bit2           dac_ref  bit2_2_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit2_2b     bit2_2_upper   dac_ref  bit2_2_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit2_2c     bit2_2_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit2_3a     bit2           dac_ref  bit2_3_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit2_3b     bit2_3_upper   dac_ref  bit2_3_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit2_3c     bit2_3_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit2_4a     bit2           dac_ref  bit2_4_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit2_4b     bit2_4_upper   dac_ref  bit2_4_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit2_4c     bit2_4_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit

* bit 3, 0.775 I_bm
xbit3_1a     bit3           dac_ref  bit3_1_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit3_1b     bit3_1_upper   dac_ref  bit3_1_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_1c     bit3_1_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_2a     bit3           dac_ref  bit3_2_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit3_2b     bit3_2_upper   dac_ref  bit3_2_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_2c     bit3_2_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_3a     bit3           dac_ref  bit3_3_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit3_3b     bit3_3_upper   dac_ref  bit3_3_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_3c     bit3_3_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_4a     bit3           dac_ref  bit3_4_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit3_4b     bit3_4_upper   dac_ref  bit3_4_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_4c     bit3_4_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_5a     bit3           dac_ref  bit3_5_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit3_5b     bit3_5_upper   dac_ref  bit3_5_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_5c     bit3_5_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_6a     bit3           dac_ref  bit3_6_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit3_6b     bit3_6_upper   dac_ref  bit3_6_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_6c     bit3_6_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_7a     bit3           dac_ref  bit3_7_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit3_7b     bit3_7_upper   dac_ref  bit3_7_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_7c     bit3_7_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_8a     bit3           dac_ref  bit3_8_upper   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ 0.0968 I_bm
xbit3_8b     bit3_8_upper   dac_ref  bit3_8_lower   vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit
xbit3_8c     bit3_8_lower   dac_ref  vss            vss  sky130_fd_pr__nfet_01v8  w=11.33  l=2.15  ad=3.2857  as=3.2857  pd=23.240  ps=23.240   $ same unit

* -----------------------------------------------------------------------------
* Drain switches
* -----------------------------------------------------------------------------
* One w=1 l=1 switch per unit gives every bit the same drop. The units keep
* 448 mV or more at ss and ff (mdac bench, schematic).
xswitch0     itc            tc0      bit0           vss  sky130_fd_pr__nfet_01v8  w=1     l=1 m=1  ad=0.29   as=0.29   pd=2.58  ps=2.58    $ bit 0
xswitch1     itc            tc1      bit1           vss  sky130_fd_pr__nfet_01v8  w=1     l=1 m=2  ad=0.29   as=0.29   pd=2.58  ps=2.58    $ bit 1
xswitch2     itc            tc2      bit2           vss  sky130_fd_pr__nfet_01v8  w=1     l=1 m=4  ad=0.29   as=0.29   pd=2.58  ps=2.58    $ bit 2
xswitch3     itc            tc3_n    bit3           vss  sky130_fd_pr__nfet_01v8  w=1     l=1 m=8  ad=0.29   as=0.29   pd=2.58  ps=2.58    $ bit 3, on while tc3 is low

* -----------------------------------------------------------------------------
* Sign inverter
* -----------------------------------------------------------------------------
xinvert_n    tc3_n          tc3      vss            vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ minimum size, pulls the bit 3 gates to vss
xinvert_p    tc3_n          tc3      vdd            vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ twice the nfet, pulls them to vdd

.ends kedri_mdac
