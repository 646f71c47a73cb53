* resistor sheet parameters in the kit's form, for the skew tests
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*45.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_rp1 = {48.2+corner_factor*7.4} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rp1_dw = {0.0+corner_factor*0.0}
