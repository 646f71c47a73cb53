KEDRI composite resistor over -40 to 85 C
* =============================================================================
* rcomp.sp          composite resistance and TC at 27 C
* =============================================================================

.include cells/kedri_rcomp.spice

vsupply  vdd 0  dc {vdd}
itest    vdd top  dc 10u
xdut     top 0 0  kedri_rcomp

* Tight tolerances, because a 0.01 % error over 2 C is 50 ppm/C.
.options reltol=1e-7 abstol=1e-15 vntol=1e-10

.control
save top
dc temp -40 85 1

* 1 C steps from -40 C, so 26, 27 and 28 C are points 66, 67 and 68
let vtop = v(top)
let r27_kohm = vtop[67] / 10e-6 / 1e3
let tc27_ppm = (vtop[68] - vtop[66]) / 2 / vtop[67] * 1e6
echo "r27_kohm = $&r27_kohm"
echo "tc27_ppm = $&tc27_ppm"
.endc
.end
