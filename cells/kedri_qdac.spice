* =============================================================================
* kedri_qdac.spice          q DAC, cascoded PMOS source into node N
* =============================================================================
.subckt kedri_qdac vdd vss in vbc out en tc0 tc1 tc2 tc3

* -----------------------------------------------------------------------------
* Sign bit
* -----------------------------------------------------------------------------
xinvn         tc3n      tc3  vss       vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ offset-binary bit 3, drives two minimum gates
xinvp         tc3n      tc3  vdd       vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26  ps=2.26   $ offset-binary bit 3, twice the NMOS width

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------
* With en low the mirror's gate line is pulled to vdd, so the mirror and
* every unit here carry only leakage.
xpdin         in        en   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1         ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long channel, off in operation

* -----------------------------------------------------------------------------
* Base
* -----------------------------------------------------------------------------
* Every main device is half of a two-device series stack with the mirror
* unit's L of 8.5 um, so it shares the mirror unit's model bin and row pitch.
* The stack doubles the width that one device of that L would need for the
* same current. Width sets how well a unit tracks the mirror over process,
* and the gate area on in grows with its square. The main devices put
* 328 um2 of gate on in, against 1381 um2 for the mirror's 25 units.
*
* The base is always on and carries 30 % of q at code 0, so it is one wide
* unit. Against tt it moves by -1.1 % at ss and +0.3 % at ff, and an LSB unit
* by -5.8 % and +4.3 % (qdac bench, extracted mirror).
xmain_base_a  st_base   in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=3.85 l=8.5       ad=1.117 as=1.117 pd=8.28  ps=8.28   $ 0.60 uA, width set on the qdac bench for q_min = 0.0599
xmain_base_b  mid_base  in   st_base   vdd sky130_fd_pr__pfet_01v8_lvt w=3.85 l=8.5       ad=1.117 as=1.117 pd=8.28  ps=8.28   $ 0.60 uA, lower half of the stack
xcasc_base    out       vbc  mid_base  vdd sky130_fd_pr__pfet_01v8_lvt w=18   l=1    nf=2 ad=2.61  as=5.22  pd=18.58 ps=37.16  $ 0.60 uA, the mirror cascode's current per um

* -----------------------------------------------------------------------------
* Bit 0, 1 unit
* -----------------------------------------------------------------------------
* One LSB unit. The q path moves I_ref by q/(1+q) of its own error, about a
* sixth, so a unit of 17.5 um2, a third of the mirror unit, is enough for
* matching. Every unit is its own instance so that it draws its own mismatch,
* and all of them belong in one array with the base and a dummy ring.
xmain0_1a     st0_1     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain0_1b     mid0      in   st0_1     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack

xcasc0_1      steer0    vbc  mid0      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um

* The bit's current is steered, never stopped. A high control turns on the
* NMOS into out with at least 1.17 V from gate to node N, where a PMOS could
* not turn on at ss, -40 C. A low control sends the current through the lvt
* PMOS into vss, which holds steer about |Vth| above vss instead of letting
* it float to vdd. The units of an off bit keep their current, so in and the
* mid nodes do not move with the code, and the load on in is the same at
* every code. With the PMOS a code change moved in by 0.1 mV at most, and
* without it by 3.4 to 6.8 mV (qdac bench, in_kick_mv at tt, ss and ff,
* extracted mirror).
xsw0          out       tc0  steer0    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into node N while the bit is set
xdump0        vss       tc0  steer0    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into vss while the bit is clear

* -----------------------------------------------------------------------------
* Bit 1, 2 units
* -----------------------------------------------------------------------------
xmain1_1a     st1_1     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain1_1b     mid1      in   st1_1     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain1_2a     st1_2     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain1_2b     mid1      in   st1_2     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack

xcasc1_1      steer1    vbc  mid1      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc1_2      steer1    vbc  mid1      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um

xsw1          out       tc1  steer1    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into node N while the bit is set
xdump1        vss       tc1  steer1    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into vss while the bit is clear

* -----------------------------------------------------------------------------
* Bit 2, 4 units
* -----------------------------------------------------------------------------
xmain2_1a     st2_1     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain2_1b     mid2      in   st2_1     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain2_2a     st2_2     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain2_2b     mid2      in   st2_2     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain2_3a     st2_3     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain2_3b     mid2      in   st2_3     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain2_4a     st2_4     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain2_4b     mid2      in   st2_4     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack

xcasc2_1      steer2    vbc  mid2      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc2_2      steer2    vbc  mid2      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc2_3      steer2    vbc  mid2      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc2_4      steer2    vbc  mid2      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um

xsw2          out       tc2  steer2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into node N while the bit is set
xdump2        vss       tc2  steer2    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into vss while the bit is clear

* -----------------------------------------------------------------------------
* Bit 3, 8 units
* -----------------------------------------------------------------------------
xmain3_1a     st3_1     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain3_1b     mid3      in   st3_1     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain3_2a     st3_2     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain3_2b     mid3      in   st3_2     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain3_3a     st3_3     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain3_3b     mid3      in   st3_3     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain3_4a     st3_4     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain3_4b     mid3      in   st3_4     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain3_5a     st3_5     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain3_5b     mid3      in   st3_5     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain3_6a     st3_6     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain3_6b     mid3      in   st3_6     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain3_7a     st3_7     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain3_7b     mid3      in   st3_7     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack
xmain3_8a     st3_8     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, width set on the qdac bench for q_lsb
xmain3_8b     mid3      in   st3_8     vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=8.5       ad=0.299 as=0.299 pd=2.64  ps=2.64   $ 0.175 uA, lower half of the stack

xcasc3_1      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc3_2      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc3_3      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc3_4      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc3_5      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc3_6      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc3_7      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um
xcasc3_8      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.24 l=1         ad=1.52  as=1.52  pd=11.06 ps=11.06  $ 0.175 uA, the mirror cascode's current per um

* tc3n closes this pair, since bit 3 is set when tc3 is low.
xsw3          out       tc3n steer3    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into node N while the bit is set
xdump3        vss       tc3n steer3    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into vss while the bit is clear

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cw_in         in        vss  20f
cw_vbc        vbc       vss  10f
cw_out        out       vss  10f
cw_en         en        vss  2f
cw_tc0        tc0       vss  3f
cw_tc1        tc1       vss  3f
cw_tc2        tc2       vss  3f
cw_tc3        tc3       vss  3f
cw_tc3n       tc3n      vss  3f
cw_st_base    st_base   vss  1f
cw_mid_base   mid_base  vss  2f
cw_st0_1      st0_1     vss  1f
cw_mid0       mid0      vss  2f
cw_steer0     steer0    vss  2f
cw_st1_1      st1_1     vss  1f
cw_st1_2      st1_2     vss  1f
cw_mid1       mid1      vss  3f
cw_steer1     steer1    vss  3f
cw_st2_1      st2_1     vss  1f
cw_st2_2      st2_2     vss  1f
cw_st2_3      st2_3     vss  1f
cw_st2_4      st2_4     vss  1f
cw_mid2       mid2      vss  5f
cw_steer2     steer2    vss  4f
cw_st3_1      st3_1     vss  1f
cw_st3_2      st3_2     vss  1f
cw_st3_3      st3_3     vss  1f
cw_st3_4      st3_4     vss  1f
cw_st3_5      st3_5     vss  1f
cw_st3_6      st3_6     vss  1f
cw_st3_7      st3_7     vss  1f
cw_st3_8      st3_8     vss  1f
cw_mid3       mid3      vss  8f
cw_steer3     steer3    vss  6f

.ends kedri_qdac
