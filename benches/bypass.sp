KEDRI sign inverter supply filter, attenuation
* =============================================================================
* bypass.sp          supply filter attenuation from vdd to quiet
* =============================================================================

.include cells/kedri_bypass.spice

vsupply  vdd 0  dc {vdd} ac 1
xdut     vdd 0 quiet  kedri_bypass

.control
save quiet
ac dec 20 1k 100meg
meas ac gain_db find vdb(quiet) at=1meg
let atten_db = -gain_db
echo "atten_db = $&atten_db"
.endc
.end
