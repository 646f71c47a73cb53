KEDRI output currents after power-up
* =============================================================================
* dc.sp          output currents and operating margins at the corner
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice
.include benches/en.spice
.include benches/code.spice
.include benches/taps.spice
.include benches/operating.spice
.end
