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
* 354 um2 of gate on in, against 1381 um2 for the mirror's 25 units.
*
* The base is always on and carries a quarter of q at code 0, so it is one
* wide unit. The least bit moves by -5.4 % at ss and +3.8 % at ff against tt
* (qdac_block bench, extracted).
xmain_base_a  st_base   in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=3.24 l=8.5       ad=0.940 as=0.940 pd=7.06  ps=7.06   $ 0.51 uA, width set on the tcode bench for q_min = 0.051
xmain_base_b  mid_base  in   st_base   vdd sky130_fd_pr__pfet_01v8_lvt w=3.24 l=8.5       ad=0.940 as=0.940 pd=7.06  ps=7.06   $ 0.51 uA, lower half of the stack
xcasc_base    out       vbc  mid_base  vdd sky130_fd_pr__pfet_01v8_lvt w=15.16 l=1   nf=2 ad=2.20  as=4.40  pd=15.74 ps=31.48  $ 0.51 uA, the mirror cascode's current per um

* -----------------------------------------------------------------------------
* Bit 0, 1 unit
* -----------------------------------------------------------------------------
* One LSB unit. The q path moves I_ref by q/(1+q) of its own error, about a
* sixth, so a unit of 19.9 um2, a third of the mirror unit, is enough for
* matching. Every unit is its own instance so that it draws its own mismatch,
* and all of them belong in one array with the base and a dummy ring.
xmain0_1a     st0_1     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain0_1b     mid0      in   st0_1     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack

xcasc0_1      steer0    vbc  mid0      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um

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
xmain1_1a     st1_1     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain1_1b     mid1      in   st1_1     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain1_2a     st1_2     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain1_2b     mid1      in   st1_2     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack

xcasc1_1      steer1    vbc  mid1      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc1_2      steer1    vbc  mid1      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um

xsw1          out       tc1  steer1    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into node N while the bit is set
xdump1        vss       tc1  steer1    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into vss while the bit is clear

* -----------------------------------------------------------------------------
* Bit 2, 4 units
* -----------------------------------------------------------------------------
xmain2_1a     st2_1     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain2_1b     mid2      in   st2_1     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain2_2a     st2_2     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain2_2b     mid2      in   st2_2     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain2_3a     st2_3     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain2_3b     mid2      in   st2_3     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain2_4a     st2_4     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain2_4b     mid2      in   st2_4     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack

xcasc2_1      steer2    vbc  mid2      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc2_2      steer2    vbc  mid2      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc2_3      steer2    vbc  mid2      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc2_4      steer2    vbc  mid2      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um

xsw2          out       tc2  steer2    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into node N while the bit is set
xdump2        vss       tc2  steer2    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into vss while the bit is clear

* -----------------------------------------------------------------------------
* Bit 3, 8 units
* -----------------------------------------------------------------------------
xmain3_1a     st3_1     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain3_1b     mid3      in   st3_1     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain3_2a     st3_2     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain3_2b     mid3      in   st3_2     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain3_3a     st3_3     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain3_3b     mid3      in   st3_3     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain3_4a     st3_4     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain3_4b     mid3      in   st3_4     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain3_5a     st3_5     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain3_5b     mid3      in   st3_5     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain3_6a     st3_6     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain3_6b     mid3      in   st3_6     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain3_7a     st3_7     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain3_7b     mid3      in   st3_7     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack
xmain3_8a     st3_8     in   vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, width set on the tcode bench for q_lsb
xmain3_8b     mid3      in   st3_8     vdd sky130_fd_pr__pfet_01v8_lvt w=1.17 l=8.5       ad=0.339 as=0.339 pd=2.92  ps=2.92   $ 0.196 uA, lower half of the stack

xcasc3_1      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc3_2      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc3_3      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc3_4      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc3_5      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc3_6      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc3_7      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um
xcasc3_8      steer3    vbc  mid3      vdd sky130_fd_pr__pfet_01v8_lvt w=5.93 l=1         ad=1.72  as=1.72  pd=12.44 ps=12.44  $ 0.196 uA, the mirror cascode's current per um

* tc3n closes this pair, since bit 3 is set when tc3 is low.
xsw3          out       tc3n steer3    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into node N while the bit is set
xdump3        vss       tc3n steer3    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35      ad=0.122 as=0.122 pd=1.42  ps=1.42   $ into vss while the bit is clear

.ends kedri_qdac
