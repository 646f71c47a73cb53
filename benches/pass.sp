KEDRI pass device, gate voltage for 10 uA
* =============================================================================
* pass.sp          pass gate voltage at the loop's operating point
* =============================================================================
* The pass device alone, biased as in the loop: node N at 0.45 V on the
* source and the mirror input at 0.63 V on the drain. The gate is swept up to
* the supply. A gate that never draws 10 uA leaves the measure unset, and the
* run is voided.

.include cells/kedri_pass.spice

vdrain   drain 0   dc 0.63
vsource  source 0  dc 0.45
vgate    gate 0    dc 0

xdut     drain gate source 0  kedri_pass

.csparam supply = {vdd}

.control
save v(gate) vdrain#branch
dc vgate 0 $&supply 1m

* the branch current flows into the source's positive node
let drain_current = -vdrain#branch
if vecmax(drain_current) < 10e-6
  echo "error: the drain current stays below 10 uA up to the supply"
end
meas dc gate_v find v(gate) when drain_current=10e-6 cross=1
.endc
.end
