KEDRI controller RTL beside the reference on transistors
* =============================================================================
* mixed.sp          controller RTL driving the reference through cells
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply  vsupply 0  pwl(0 0 10u {vdd})
vload    vload 0    pwl(0 0 10u {vout})

* -----------------------------------------------------------------------------
* Controller inputs
* -----------------------------------------------------------------------------
* The clock rises on every whole microsecond. Every other input changes half
* a cycle away from a rising edge, and tc_load is high across exactly one.
.param edge      = 5n
.param reset_off = 12.5u
.param enable_on = 15.5u
.param code_up   = 58.5u
.param load_up   = 60.5u
.param code_down = 103.5u
.param load_down = 105.5u

vclk       clk_src 0        pulse(0 {vdd} 1u {edge} {edge} {0.5u-edge} 1u)
vrst       rst_src 0        pwl(0 0 {reset_off} 0 {reset_off+edge} {vdd})
ven_req    en_req_src 0     pwl(0 0 {enable_on} 0 {enable_on+edge} {vdd})
vtc_in0    tc_in0_src 0     pwl(0 0 {code_up} 0 {code_up+edge} {vdd} {code_down} {vdd} {code_down+edge} 0)
vtc_in1    tc_in1_src 0     pwl(0 0 {code_up} 0 {code_up+edge} {vdd} {code_down} {vdd} {code_down+edge} 0)
vtc_in2    tc_in2_src 0     pwl(0 0 {code_up} 0 {code_up+edge} {vdd} {code_down} {vdd} {code_down+edge} 0)
vtc_in3    tc_in3_src 0     pwl(0 0 {code_down} 0 {code_down+edge} {vdd})
vtc_load   tc_load_src 0    pwl(0 0 {load_up} 0 {load_up+edge} {vdd} {load_up+1u} {vdd} {load_up+1u+edge} 0
+                                {load_down} 0 {load_down+edge} {vdd} {load_down+1u} {vdd} {load_down+1u+edge} 0)
vtie_high  tie_high_src 0   dc {vdd}
vtie_low   tie_low_src 0    dc 0

rclk       clk_src clk          1k
rrst       rst_src rst_n        1k
ren_req    en_req_src en_req    1k
rtc_in0    tc_in0_src tc_in0    1k
rtc_in1    tc_in1_src tc_in1    1k
rtc_in2    tc_in2_src tc_in2    1k
rtc_in3    tc_in3_src tc_in3    1k
rtc_load   tc_load_src tc_load  1k
rtie_high  tie_high_src tie_high 1k
rtie_low   tie_low_src tie_low   1k

* in_low equals in_high, so no edge passes through an unknown state that
* Icarus would count as a second edge.
aclk       [clk rst_n en_req tc_in3 tc_in2 tc_in1 tc_in0 tc_load tie_high tie_low]
+          [clk_d rst_n_d en_req_d tc_in3_d tc_in2_d tc_in1_d tc_in0_d tc_load_d tie_high_d tie_low_d]
+          logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* -----------------------------------------------------------------------------
* Controller
* -----------------------------------------------------------------------------
* settle_cycles is 20 (000000010100), tied MSB first.
actrl      [clk_d rst_n_d en_req_d tc_in3_d tc_in2_d tc_in1_d tc_in0_d tc_load_d
+           tie_low_d tie_low_d tie_low_d tie_low_d tie_low_d tie_low_d tie_low_d
+           tie_high_d tie_low_d tie_high_d tie_low_d tie_low_d]
+          [en_d tc3_d tc2_d tc1_d tc0_d ready_d]
+          kedri_ctrl_model
.model kedri_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kedri_ctrl.vvp"]

* -----------------------------------------------------------------------------
* Output drivers
* -----------------------------------------------------------------------------
aout       [en_d tc3_d tc2_d tc1_d tc0_d ready_d]
+          [en_cell tc3_cell tc2_cell tc1_cell tc0_cell ready_cell]
+          logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n

xbuf_en    en_cell    0 0 vdd vdd en     sky130_fd_sc_hd__buf_2
xbuf_tc0   tc0_cell   0 0 vdd vdd tc0    sky130_fd_sc_hd__buf_2
xbuf_tc1   tc1_cell   0 0 vdd vdd tc1    sky130_fd_sc_hd__buf_2
xbuf_tc2   tc2_cell   0 0 vdd vdd tc2    sky130_fd_sc_hd__buf_2
xbuf_tc3   tc3_cell   0 0 vdd vdd tc3    sky130_fd_sc_hd__buf_2
xbuf_ready ready_cell 0 0 vdd vdd ready  sky130_fd_sc_hd__buf_2

* At the default reltol the trapezoidal rule lets the sense currents ring and
* drift by a few percent at ff after power-down.
*
* Every node gets 1 fF to ground. The nodes between the start-up's series
* pull-ups float while en is low and carry about 0.3 fF in the extracted bias
* block, and without the shunt the time step collapses as en_n falls.
.options method=gear reltol=1e-4 cshunt=1e-15

.control
set wr_singlescale
set wr_vecnames
save vdd ready en tc0 tc1 tc2 tc3 vo1#branch vo2#branch vo3#branch vo4#branch
tran 50n 151u
let iout1 = vo1#branch
let iout2 = vo2#branch
let iout3 = vo3#branch
let iout4 = vo4#branch
linearize vdd ready en tc0 tc1 tc2 tc3 iout1 iout2 iout3 iout4
wrdata mixed.dat vdd ready en tc0 tc1 tc2 tc3 iout1 iout2 iout3 iout4
.endc
.end
