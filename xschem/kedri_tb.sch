v {xschem version=3.4.7 file_version=1.2
* =============================================================================
* kedri_tb.sch          KEDRI power-up testbench, settled output currents
* =============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Supply and output load} 0 -820 0 0 0.4 0.4 {}
T {Reference and enable} 0 -620 0 0 0.4 0.4 {}
T {TC code from tcode} 0 -420 0 0 0.4 0.4 {}
T {Output current sense} 1600 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/corner.sym} 0 -1100 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code_shown.sym} 200 -1140 0 0 {name=CONDITIONS only_toplevel=true value=".param vdd   = 1.8
.param vref  = 0.45
.param vout  = 0.9
.param tcode = 0
.temp 27

* two's complement code, tc3 the sign bit
.param tcode_b = \{tcode + 8\}
.param tc_bit0 = \{tcode_b - 2*floor(tcode_b/2)\}
.param tc_bit1 = \{floor(tcode_b/2) - 2*floor(tcode_b/4)\}
.param tc_bit2 = \{floor(tcode_b/4) - 2*floor(tcode_b/8)\}
.param tc_bit3 = \{1 - floor(tcode_b/8)\}"}
C {devices/code_shown.sym} 720 -1140 0 0 {name=CELLS only_toplevel=true
format="tcleval( @value )"
value=".include $::kedri_cells/kedri.spice
.include $::kedri_cells/kedri_ota.spice
.include $::kedri_cells/kedri_pass.spice
.include $::kedri_cells/kedri_rcomp.spice
.include $::kedri_cells/kedri_bias.spice
.include $::kedri_cells/kedri_mdac.spice
.include $::kedri_cells/kedri_bypass.spice
.include $::kedri_cells/kedri_mirror.spice
.include $::kedri_cells/kedri_qdac.spice"}
C {devices/code_shown.sym} 1160 -1140 0 0 {name=POWERUP only_toplevel=true value=".control
save vo1#branch vo2#branch vo3#branch vo4#branch
tran 50n 60u

* settled values, the mean of the last 10 us
linearize
let last  = length(time) - 1
let first = last - 200
let iout1_ua = mean(vo1#branch[$&first,$&last])*1e6
let iout2_ua = mean(vo2#branch[$&first,$&last])*1e6
let iout3_ua = mean(vo3#branch[$&first,$&last])*1e6
let iout4_ua = mean(vo4#branch[$&first,$&last])*1e6
echo iout_ua = $&iout1_ua
echo iout_ua = $&iout2_ua
echo iout_ua = $&iout3_ua
echo iout_ua = $&iout4_ua
.endc"}
C {devices/vsource.sym} 0 -700 0 0 {name=vsupply value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 -730 0 0 {name=l1 lab=vsupply}
C {devices/gnd.sym} 0 -670 0 0 {name=l2 lab=0}
C {devices/res.sym} 240 -700 0 0 {name=rsupply value=1 m=1}
C {devices/lab_pin.sym} 240 -730 0 0 {name=l3 lab=vsupply}
C {devices/lab_pin.sym} 240 -670 0 0 {name=l4 lab=vdd}
C {devices/vsource.sym} 480 -700 0 0 {name=vload value="pwl(0 0 10u \{vout\})" savecurrent=false}
C {devices/lab_pin.sym} 480 -730 0 0 {name=l5 lab=vload}
C {devices/gnd.sym} 480 -670 0 0 {name=l6 lab=0}
C {devices/vsource.sym} 0 -500 0 0 {name=vvref value=\{vref\} savecurrent=false}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l7 lab=vref_src}
C {devices/gnd.sym} 0 -470 0 0 {name=l8 lab=0}
C {devices/res.sym} 240 -500 0 0 {name=rvref value=10k m=1}
C {devices/lab_pin.sym} 240 -530 0 0 {name=l9 lab=vref_src}
C {devices/lab_pin.sym} 240 -470 0 0 {name=l10 lab=vref}
C {devices/vsource.sym} 560 -500 0 0 {name=ven value="dc \{vdd\} pwl(0 0 10u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 560 -530 0 0 {name=l11 lab=en_src}
C {devices/gnd.sym} 560 -470 0 0 {name=l12 lab=0}
C {devices/res.sym} 920 -500 0 0 {name=ren value=1k m=1}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l13 lab=en_src}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l14 lab=en}
C {devices/vsource.sym} 0 -300 0 0 {name=vtc0 value="dc \{tc_bit0*vdd\} pwl(0 0 10u \{tc_bit0*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l15 lab=tc0_src}
C {devices/gnd.sym} 0 -270 0 0 {name=l16 lab=0}
C {devices/res.sym} 360 -300 0 0 {name=rtc0 value=1k m=1}
C {devices/lab_pin.sym} 360 -330 0 0 {name=l17 lab=tc0_src}
C {devices/lab_pin.sym} 360 -270 0 0 {name=l18 lab=tc0}
C {devices/vsource.sym} 560 -300 0 0 {name=vtc1 value="dc \{tc_bit1*vdd\} pwl(0 0 10u \{tc_bit1*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 560 -330 0 0 {name=l19 lab=tc1_src}
C {devices/gnd.sym} 560 -270 0 0 {name=l20 lab=0}
C {devices/res.sym} 920 -300 0 0 {name=rtc1 value=1k m=1}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l21 lab=tc1_src}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l22 lab=tc1}
C {devices/vsource.sym} 1120 -300 0 0 {name=vtc2 value="dc \{tc_bit2*vdd\} pwl(0 0 10u \{tc_bit2*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l23 lab=tc2_src}
C {devices/gnd.sym} 1120 -270 0 0 {name=l24 lab=0}
C {devices/res.sym} 1480 -300 0 0 {name=rtc2 value=1k m=1}
C {devices/lab_pin.sym} 1480 -330 0 0 {name=l25 lab=tc2_src}
C {devices/lab_pin.sym} 1480 -270 0 0 {name=l26 lab=tc2}
C {devices/vsource.sym} 1680 -300 0 0 {name=vtc3 value="dc \{tc_bit3*vdd\} pwl(0 0 10u \{tc_bit3*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 1680 -330 0 0 {name=l27 lab=tc3_src}
C {devices/gnd.sym} 1680 -270 0 0 {name=l28 lab=0}
C {devices/res.sym} 2040 -300 0 0 {name=rtc3 value=1k m=1}
C {devices/lab_pin.sym} 2040 -330 0 0 {name=l29 lab=tc3_src}
C {devices/lab_pin.sym} 2040 -270 0 0 {name=l30 lab=tc3}
C {kedri.sym} 1300 -580 0 0 {name=xdut}
C {devices/lab_pin.sym} 1300 -740 0 0 {name=l31 lab=vdd}
C {devices/gnd.sym} 1300 -420 0 0 {name=l32 lab=0}
C {devices/lab_pin.sym} 1180 -680 0 0 {name=l33 lab=vref}
C {devices/lab_pin.sym} 1180 -640 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l35 lab=tc0}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l36 lab=tc1}
C {devices/lab_pin.sym} 1180 -520 0 0 {name=l37 lab=tc2}
C {devices/lab_pin.sym} 1180 -480 0 0 {name=l38 lab=tc3}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=l39 lab=iout1}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l40 lab=iout2}
C {devices/lab_pin.sym} 1420 -560 0 1 {name=l41 lab=iout3}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=l42 lab=iout4}
C {devices/vsource.sym} 1600 -580 0 0 {name=vo1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1600 -610 0 0 {name=l43 lab=iout1}
C {devices/lab_pin.sym} 1600 -550 0 0 {name=l44 lab=vload}
C {devices/vsource.sym} 1760 -580 0 0 {name=vo2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1760 -610 0 0 {name=l45 lab=iout2}
C {devices/lab_pin.sym} 1760 -550 0 0 {name=l46 lab=vload}
C {devices/vsource.sym} 1920 -580 0 0 {name=vo3 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1920 -610 0 0 {name=l47 lab=iout3}
C {devices/lab_pin.sym} 1920 -550 0 0 {name=l48 lab=vload}
C {devices/vsource.sym} 2080 -580 0 0 {name=vo4 value=0 savecurrent=false}
C {devices/lab_pin.sym} 2080 -610 0 0 {name=l49 lab=iout4}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l50 lab=vload}
